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

Status
------

We keep 1.35 pF and 24 um cascodes: 61.0 deg at tt_1v00_27 and 48.4 ns at
ss_0v95_m20. The stab bench reads 67.8 deg at ss_0v95_m20 (commit 5ccb739) but
57.4 deg at ff_1v10_85 (commit cc1d478, same netlists), in the common-mode
amplify loops at 92 MHz, so the stability row misses at ff. The first cut had
64.2 deg there with 1.03 pF, against a pair of half the width and sinks of
half the length. The 45 ns aim at ss is not met, and the noise budget's 1.6 pF
is not reached, so the opamp noise stays about 9 % above the budget's formula.

During the largest step the cascodes cut off, and F1 and F2 come back within
10 mV of their rest level 22 ns after the amplify half cycle starts at
tt_1v00_27, 31 ns at ss_0v95_m20 and 15 ns at ff_1v10_85 (settle bench),
against 15 ns asked for. The residue does not ring afterwards.
