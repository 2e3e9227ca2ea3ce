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

The residue level at tt is mended in the bench (see the note 'Settle bench
short of its residue level on the extracted stage'). The slow corner still
misses by about 0.5 ns. On commit ef30813 `signoff sim signoff/babra_mdac1.toml
settle --corner ss_0v95_m20` gives 50.47 and 50.11 ns
(build/runs/lay3-settle1-ss_0v95_m20).

We edited copies of the extracted netlist from the run on commit f3e7fef
(build/runs/lay3-settle0-ss_0v95_m20, 50.54 ns on the first frame) and ran that
run's deck by hand with ngspice, first frame only:

==================================================================  ==========
Extracted netlist                                                   ts_ns
==================================================================  ==========
as extracted                                                        50.54
the 44 fF between OUTP and OUTN moved to VSS on each side           50.61
every wiring capacitance of OUTP and OUTN removed                   50.81
the VSS parts of TOPP, TOPN, SUMP and SUMN halved (48 fF a side)    50.17
every wiring capacitance of TOP, SUM and G removed                  48.86
==================================================================  ==========

The coupling between the outputs is not what costs the time. At ss_0v95_m20 the
outputs step by about 0.36 V in common mode, which this capacitance does not
load, and removing all output wiring made the stage slower, partly because its
residue grew with the 24 fF from each output to its summing node. What matters
is the capacitance of the summing node in the amplify half cycle, where each
top plate joins it. TOPP and SUMP carry 125 and 172 fF of wiring, 24 fF of it
between them, and it lowers the feedback factor by about 7 ps of settling for
each fF a side. The cross couplings between the P and N plate nets (SUMP to
SUMN 18.8 fF, TOPP to TOPN 7.3 fF, 4.9 fF each across) count twice for the
differential step. The array and its risers hold most of them, and the rest is
the summing-node track of about 410 um, which runs to the Coff of the second
opamp group.

Trials on the array alone (Magic on a clip of the flat GDS) gave small gains:

- a gap 5 um wider at each of the five column boundaries between a P and an N
  net cut the P to N couplings from 35.0 to 23.4 fF, but raised the substrate
  part of the plate nets by 13.7 fF;
- the CM2 bottom-plate lines on Metal2 cut OUTP to OUTN from 43.9 to 31.4 fF,
  with 13 fF more to the substrate on each output.

Neither was kept. About 0.7 ns would need some 40 % of the plate-net wiring
gone, more than the array can give, so most of it would have to come from the
summing-node route, for example with both Coff placed next to the switches.
That changes the matching of GP and GN in the note 'Output offset from unequal
opamp-input wiring'. The opamp itself is being changed at the same time, so the row stays
pending until the new opamp is drawn and extracted.
