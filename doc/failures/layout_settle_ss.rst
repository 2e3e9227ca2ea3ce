Stage-1 settling of the redrawn MDAC at the slow corner
=======================================================

What failed
-----------

The settle bench on the extracted layout of commit 1d1d2eb misses the 50 ns
row at ss_0v95_m20, and at tt_1v00_27 its post step stops because a residue
falls short of the 0.44 V the bench must exercise.

===========  ============  ================  =======  =========================
Corner       ts_ns         residue_v         radix    Run
===========  ============  ================  =======  =========================
tt_1v00_27   35.68, 35.59  0.4352, -0.4267   1.7226   build/runs/layout2_settle_tt
ss_0v95_m20  50.08, 50.54  -0.4635, 0.472    1.7367   build/runs/layout2_settle_ss
===========  ============  ================  =======  =========================

Both runs were made with `signoff sim signoff/babra_mdac1.toml settle --corner
CORNER --out build/runs/NAME`. The tt figures come from the post log, because
the bench gives no value there. The schematic gives 35.5 ns at tt and 48.4 ns
at ss.

Cause
-----

The schematic estimates its wiring with the eight cparasitic loads (15 fF on
each top plate and summing node, 30 fF on each output). The extraction of the
same commit gives:

======  =============  =================================
Net     Wiring (fF)    Largest parts (fF)
======  =============  =================================
TOPP    124.8          VSS 36.4, INP 30.9, SUMP 24.4
TOPN    118.2          VSS 32.3, INN 30.9, SUMN 23.8
SUMP    171.9          VSS 60.7, TOPP 24.4, OUTP 24.3
SUMN    168.8          VSS 55.0, OUTN 24.4, TOPN 23.8
OUTP    204.1          VSS 88.0, OUTN 44.0, SUMP 24.3
OUTN    224.0          VSS 79.9, OUTP 44.0, VDD 27.0
======  =============  =================================

The summing-node load lowers the feedback factor and the output load slows the
opamp, which costs about 2 ns at ss. The top-plate load lowers the signal gain
against the reference gain (see layout_top_plate_load.rst), so at tt the
residues of a 0.48 V input end at 0.435 V and -0.427 V.

Status
------

Open. The bench input (vin in benches/settle.sp) must grow by about 3 % for
the extracted cell at tt, and the ss corner needs about 0.6 ns more margin,
either from the opamp or from less output and summing-node wiring. The 44 fF
between OUTP and OUTN counts twice for a differential step, so it is the first
part to cut.
