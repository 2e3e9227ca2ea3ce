Output offset from unequal opamp-input wiring
=============================================

What failed
-----------

The signoff run of commit d20eb1c put the settle bench's residues at +0.4029 V
and -0.3538 V for held inputs of +0.4267 V and -0.4232 V at tt_1v00_27. A
straight line through both frames gives a gain of 1.682 and a differential
output offset of 21.6 mV, where the schematic gives 1.778 and 0.1 mV. The
residues at ss_0v95_m20 (+0.4231 V, -0.3811 V) and ff_1v10_85 (+0.3507 V,
-0.2984 V) showed offsets of the same size, against a decision redundancy of
+-24 mV.

Cause
-----

Both opamps were drawn alike, but their inputs did not see the same wiring.
GP ran from the Coff of its side, next to the array, to the first opamp, and GN
to the second opamp 180 um further on, each on its own track. On that commit GP
carried 42.7 fF and GN 50.0 fF. GN had 7.4 fF to its own output and 3.3 fF to
the other output, where GP had 5.0 fF and none. RST coupled 3.3 fF into GP and
1.4 fF into GN, so the reset edge left different charges on the two offset
storage nodes.

Fix
---

Each opamp group now holds its own Coff and its G reset switches (MRO, MRG),
and the second group is a copy of the first that shares its channel tracks
(GN on the track of GP, AN_X on that of AP_X). On commit 4c8f4ed GP and GN carry
29.1 and 28.7 fF, RST couples 1.42 and 1.39 fF into them, and `signoff sim
signoff/babra_mdac1.toml settle --corner tt_1v00_27` gives residues of
+0.3861 V and -0.3809 V for +0.4267 V and -0.4236 V, which is a gain of 1.703
and an offset under 0.1 mV. The summing nets grew from 144 to 172 fF, because
SUMN now runs to the second group.
