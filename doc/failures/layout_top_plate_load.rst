Top-plate load of the drawn array
=================================

What failed
-----------

The settle bench on the extracted stage 1 reads a lower radix than on the
schematic, because the measured figure uses both the signal and the reference
step. At tt_1v00_27:

=======================================  =============  ===============  =======
Run                                      ts_ns          residue_v        radix
=======================================  =============  ===============  =======
schematic, ``--schematic``, de9f399      49.01, 49.03   0.403, -0.397    1.778
extracted, signoff run, d20eb1c          50.12, 50.91   0.403, -0.354    1.682
=======================================  =============  ===============  =======

At ss_0v95_m20 the extracted cell gives 56.23 and 58.22 ns (radix 1.694), and at
ff_1v10_85 39.50 and 40.75 ns (radix 1.653), from the same signoff run.

Cause
-----

Each top-plate net carries about 95 fF besides its coupling to its own bottom
plates (TOPP 125.9 fF of wiring, 30.8 fF of it to INP), where the schematic
estimates 15 fF. That charge follows the reference but not the signal, so the
reference gain is about 6 % above the signal gain. The largest parts on commit
d20eb1c are:

- 36 fF from TopMetal1 to the substrate. Magic does not count the plates under
  the stripes as a shield, so the PCell's own TopMetal1 over each unit sets most
  of it, whatever the routing.
- 25 fF to the summing net of the same side, from neighbouring columns, the
  risers and the TopMetal2 bus crossings.
- 15 fF to VRP, VRN and VCMR, mostly from the switch drains and the channel.

Status
------

Column gaps of 4.96 um, spread risers and a symmetric column order brought the
cross couplings down, but the substrate part stays. On commit 4c8f4ed TOPP
carries 121.7 fF (30.8 fF of it to INP) and TOPN 116.5 fF, and the signoff run
of that commit reads a radix of 1.704 at tt_1v00_27, 1.716 at ss_0v95_m20 and
1.677 at ff_1v10_85. Stage 2 must carry the same top-plate load, so its
schematic estimate (and the one of stage 1 while it is simulated as a
schematic) should be about 90 fF, not 15 fF.

On commit f3e7fef the two plates still differed by 6.6 fF (TOPP 124.8 fF, TOPN
118.2 fF). In the channel TOPP had the VSS track two places above it and VRP
beside it, over its whole length, while the VDD and VRN tracks beside TOPN
began further right. On commit ef30813 VDD and VRN are drawn over the same
length as VSS and VRP, and `make layout` gives TOPP 125.0 fF and TOPN 120.6 fF.
The 4.4 fF left is 1.4 fF to the supplies, 1.1 fF to the reference beside each
plate and 0.7 fF to VCMR, which we have not traced further.
