Converter gain with the extracted stage 1
=========================================

What failed
-----------

The first whole run with stage 1 simulated from its layout (make test on a
clean clone of commit 5b9a776) missed function_tt with 12.88 LSB at
tt_1v00_27, where the schematic stage 1 had read 0.12 LSB at the last stop.
The function row read 9.07 LSB at ss_0v95_m20 and 18.19 LSB at ff_1v10_85.

Cause
-----

The error is a gain error. The fit bounds the gain to 5 % of the nominal
6590 codes per volt, and a free fit of the same words gives:

===========  ==============  ===================  =========================
Corner       codes per volt  under the nominal    largest error, free gain
===========  ==============  ===================  =========================
tt_1v00_27   6128            7.0 %                0.26 LSB
ss_0v95_m20  6142            6.8 %                2.92 LSB (first word)
ff_1v10_85   6076            7.8 %                0.20 LSB
===========  ==============  ===================  =========================

The drawn array puts about 125 fF on each stage-1 top plate (signoff
extract). The reference is driven onto the top plates, while the signal
reaches them through the unit capacitors, so the parasitic lifts the
reference gain above the signal gain. The radix bench at tt_1v00_27 read the
ratio as 1.071 on the extracted stage against 1.024 on its schematic (commit
ef30813, mismatch sample 1). Forced frames weigh each decision by the
reference step, so the calibrated code comes out smaller than the input by
that ratio.

With stage 2's top plates at their old 15 fF estimate the two stages would
have calibrated with different ratios. We raised stage 2's estimate to 75 fF
so both stand at about 1.059 (1.0591 and 1.0598, signoff sim radix at
tt_1v00_27 on commit e56f9e4; 120 fF gave 1.088). The calibrated radices then
agree with the signal gains (ra1 1.809 and ra2 1.818 at tt_1v00_27, against
1.808 and 1.816 from the radix bench) and the code stays linear, but its gain
is about 7 % low.

Fix
---

Shielding did not help in the extraction. A test cell of one unit under
Magic, as signoff extract runs it, keeps 0.40 fF from the unit's TopMetal1 to
the substrate even on a Metal5 plate of its own bottom net 10 um wider on
every side, and 0.51 fF over a wide Metal4 plate. A Metal4 plate of the
bottom net under each Cs column of the array took the substrate part of TOPP
from 36.4 to 33.8 fF only, so we dropped it.

The ratio is now set by design. In each MDAC two of the 40 units on the input
are wired straight to the summing node (Cx) instead of to the switched top
plate. They carry the signal like Cs but no reference, so 38 units of Cs and
2 of Cx give the same signal gain and common-mode gain as before, while the
80 fF of Cx balances the top plate's wiring and switches. In the array the Cx
units sit at the end of two Cs columns, under the bus of their summing net,
which moved to the outer rows (SUMN row 0, SUMP row 9), so no Cs strip is cut.

On commit deb9f7d `make layout` gives TOPP 121.5 fF and TOPN 117.1 fF, and
signoff sim radix at tt_1v00_27 (2 mismatch samples) reads ra1 1.8075 to
1.8084, ra2 1.8169 to 1.8171, and a ratio of reference to signal gain of
1.0145 to 1.0211 for stage 1 and 1.0097 for stage 2 (1.059 on both before).
Stage 2 keeps its 75 fF top-plate estimate.

The whole converter then meets function_tt with 0.47 LSB at tt_1v00_27, with
6449.5 codes per volt (2.1 % under the nominal) and a first word 3.6 codes
from the second (``signoff sim signoff/babra.toml adc --corner tt_1v00_27``,
run gain-adc-tt, commit deb9f7d).
