Compensation capacitor against settling at the slow corner
==========================================================

What failed
-----------

The noise budget asks for Cc of about 1.6 pF. With the ratioed sinks and Cc
at 1.6 pF the settle bench at ss_0v95_m20 read 60.5 ns, the residue still
outside 0.1 % at the end of the half cycle. At 1.3 pF it read 48.8 ns, but the
common-mode amplify loops fell to 53.8 deg at tt_1v00_27.

Every run below is ``signoff sim`` on the working tree after the commit named,
with only the parts in the first two columns changed.

=======  =======  ======================  ==================  =======
Cc       Cascode  settle at ss_0v95_m20   stab at tt_1v00_27  after
=======  =======  ======================  ==================  =======
1.6 pF   12 um    60.5 ns (NC on 150 fF)  64.8 deg            330e15d
1.3 pF   12 um    53.9 ns (NC on 2 pF)    not run             330e15d
1.3 pF   12 um    48.8 ns                 53.8 deg            93d4c44
1.45 pF  12 um    56.8 ns                 59.1 deg            f2e8edc
1.55 pF  12 um    not run                 62.5 deg            f2e8edc
1.3 pF   24 um    46.5 ns                 59.6 deg            f2e8edc
1.35 pF  24 um    48.4 ns                 61.0 deg            5ccb739
=======  =======  ======================  ==================  =======

Cause
-----

The common-mode loop has a feedback factor of 40/80 against 22/80 for the
differential one, so it crosses near 95 MHz and sets Cc, while the residue
settles through the differential loop at about 40 MHz. The second pole comes
from F2, where the 160 um pair and the 2 um sinks add their drain capacitance,
and the 0.1 % time is sensitive to the last wiggle of the step. Wider
cascodes lower the impedance at F2 and bought about 6 deg at the same Cc.

Phase margin at the fast corner
-------------------------------

The common-mode amplify loops of both stages read 57.4 deg at ff_1v10_85 at
92 MHz with the values above. We tried the class-AB coupling capacitor CB,
which loads X, the cascodes, and a resistor in series with Cc. Every run is
``signoff sim`` of stab (and settle where named) on a copy of the tree at
commit f3e7fef with only the change named, kept outside the project.

=============================  ===========  ===========  ======================
Change                         ff_1v10_85   ss_0v95_m20  settle at ss_0v95_m20
=============================  ===========  ===========  ======================
none                           57.37 deg    67.79 deg    48.4 ns
CB 1 to 2 pF                   55.81 deg    66.58 deg    not run
1 kohm rppd in series with Cc  37.53 deg    42.64 deg    not run
CB 1 to 0.6 pF                 58.94 deg    69.07 deg    not run
cascodes 24 to 36 um           59.12 deg    69.04 deg    not run
CB 0.6 pF, cascodes 36 um      60.49 deg    not run      not run
CB 0.4 pF                      60.32 deg    not run      48.9 ns
CB 0.4 pF, cascodes 36 um      61.70 deg    not run      46.7 ns
=============================  ===========  ===========  ======================

CB drives the NMOS output device from X, and at 1 pF its load on X brought
the non-dominant pole down more than its drive of the sink helped. The wider
cascodes lower the impedance at F2 again, as in the table above. We keep CB
at 0.4 pF and cascodes of 36 um (XM14, XM15, six fingers of 6 um). Cc stays at
1.35 pF. The signed-off figures at the three corners are below.

Status
------

We keep Cc at 1.35 pF with 36 um cascodes and CB at 0.4 pF. On commit
a8ec6b0 (``signoff sim`` of stab and settle, schematic) the worst loop reads
65.6 deg at tt_1v00_27, 70.6 deg at ss_0v95_m20 and 62.4 deg at ff_1v10_85,
so the stability row is met, and the settle bench reads 34.6, 47.1 and
35.3 ns. Settling at ff_1v10_85 grew from 26.2 ns, still well inside the
row. The 45 ns aim at ss is not met, and the noise budget's 1.6 pF is not
reached, so the opamp noise stays about 9 % above the budget's formula.

During the largest step the cascodes cut off, and F1 and F2 come back within
10 mV of their rest level 22 ns after the amplify half cycle starts at
tt_1v00_27, 30 ns at ss_0v95_m20 and 15 ns at ff_1v10_85 (settle bench,
commit a8ec6b0), against 15 ns asked for. The residue does not ring afterwards.
