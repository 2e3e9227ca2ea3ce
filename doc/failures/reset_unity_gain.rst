Unity-gain reset with a reset-only capacitor at F2
==================================================

What failed
-----------

The reset divider gives the reset level a noise gain of 3. A unity-gain
reset (output to G directly) with a compensation capacitor switched in at F2
during reset only was tried on edited copies of the settle and stab decks,
kept outside the project, on the opamp of commit 93d4c44:

=============================  ==================  ==============
Reset capacitor and switch     stab, reset dm/cm   settle at tt
=============================  ==================  ==============
1.6 pF, 4 um                   not run             60.3 ns
1.6 pF, 16 um                  not run             60.3 ns
3.2 pF, 4 um                   not run             59.9 ns
3.2 pF, 16 um                  17 deg / 67 deg     60.0 ns
4.8 pF, 4 um                   not run             59.3 ns
=============================  ==================  ==============

With 3.2 pF the differential reset loop crossed at 98 MHz and the common-mode
one at 54 MHz. In every case the stage-2 reset output rang at about 110 MHz
with 30 to 40 mV differential through the whole stage-1 amplify half cycle,
and stage 1 carried it into the residue. The divider at the same time gave
45.7 ns at tt_1v00_27.

Cause
-----

The differential reset loop crosses near 100 MHz, where the reset-only
capacitor no longer sets the band, while the common-mode loop is slower. We
did not find the pole that takes its phase.

The capacitor must reach F2, which lies inside ``babra_ota``. Its port list
(INP INN OUT VB VDD VSS) is fixed, and signoff accepts in an MDAC only the
subcircuits of its own file or of a listed cell. A reset-capable opamp needs
either a new cell with an RST port (listed in signoff/babra.toml) or a copy of
the opamp inside each MDAC file.

Status
------

The divider stays, with XMRO at 4 um and XMRG at 8 um, so its ratio is kept
and the G pole with 3 pF of Coff stays near 300 MHz. The unity-gain reset
waits for the opamp cell with an RST port and for the differential reset loop
to be understood.
