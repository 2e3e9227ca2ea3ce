Settle bench short of its residue level on the extracted stage
==============================================================

What failed
-----------

The settle bench must exercise residues of 0.44 V or more. Its input was a
fixed 0.48 V, growing by half the supply excess above 1 V, chosen on the
schematic. On the extracted stage 1 the residues fell short at two corners, so
the post step gave no figure.

===========  ==========  ==========  ================  ================================
Corner       Input (V)   X1 (V)      Residues (V)      Run
===========  ==========  ==========  ================  ================================
tt_1v00_27   0.48        0.4520      0.4352, -0.4267   lay3-settle0-tt_1v00_27
ff_1v10_85   0.53                    -0.431            make test, commit f7352c0
===========  ==========  ==========  ================  ================================

The tt run is `signoff sim signoff/babra_mdac1.toml settle --corner tt_1v00_27
--out build/runs/lay3-settle0-tt_1v00_27` on commit f3e7fef.

Cause
-----

The input was sized from the gains that the schematic showed. The capture in
stage 2 leaves X1 6 % short of the input at tt_1v00_27, and the drawn stage 1
has a lower signal gain against its reference gain than the schematic, because
its top plates carry about 120 fF that takes reference charge only (see the
note 'Top-plate load of the drawn array'). Each of these moves with the corner
and with any change to the opamp.

Fix
---

The deck now sets its own input. A first run of the first frame alone (315 ns)
measures the input, the held X1 and the residue at the end of the amplify half
cycle, then raises the input until the residue reaches 0.465 V. The slope is
taken as if the reference gain equalled the signal gain. It is then low by
their difference, so the input comes out a little large, never small. The input
is never lowered. The second frame's residue has been up to 9 mV below the
first in the runs below and in those before the change, so 0.465 V leaves it
above 0.44 V. The first run adds about 50 s of analysis to the bench's 5 to 6
minutes.

Runs of `signoff sim signoff/babra_mdac1.toml settle --corner CORNER --out
build/runs/lay3-settle1-CORNER` on commit ef30813, first frame then second:

===========  ===========  ===============  ==========  ================  ============
Corner       First guess  First residue    Input (V)   Residues (V)      ts_ns
===========  ===========  ===============  ==========  ================  ============
tt_1v00_27   0.48         0.4344           0.4989      0.4641, -0.4561   35.75, 35.55
ss_0v95_m20  0.48         0.4716           0.48        0.4715, -0.4641   50.47, 50.11
ff_1v10_85   0.53         0.4319           0.5527      0.4641, -0.4642   26.86, 26.58
===========  ===========  ===============  ==========  ================  ============
