Sampler first frame after a long reset
======================================

What failed
-----------

The whole-converter bench at tt_1v00_27 read the first word after RSTN 42
codes (about 6.7 mV) below the second, at the same +0.3 V input. A sampler
alone, held in reset for 255 ns and then run with the normal h1 resets, showed
the same: the first capture of a 0.38 V input was 5.7 mV below the later ones.

Cause
-----

While RSTN is low the sampler sits in one long reset, and its bootstrap
capacitor XCB, which charges only while tracking, is empty. The 1 um plain
pull-up alone then sets XP, and its drop follows each half's input current
through R1, so the two level shifts differ by a signal-dependent amount.

Fix
---

The plain pull-up is now 24 um and the differential reset switch 16 um, so the
long reset and the short one leave nearly the same level shift. The same
sampler run gives 0.36 mV between the first and later captures; THD at
tt_1v00_27 stays at -85 dB (thd bench).
