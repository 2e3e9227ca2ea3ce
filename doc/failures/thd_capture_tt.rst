Held sample at the typical corner
=================================

What failed
-----------

The thd bench on X1 at tt_1v00_27 (run smp_c2_tt, deck of commit 43f11d8, post
script of commit 0add893) gives thd_db = -51.2 dB, with HD2 at -61.6 dB and HD3
at -59.3 dB, while X0 read at the same captures gives -82.0 dB. The lowest
summing node is -5 mV, so the clamp does not cause it.

Cause
-----

X1 at the end of h1 differs from the captured X0 by -3.0 mV to +3.0 mV from
frame to frame, with no smooth dependence on the input. At ff_1v10_85 the same
difference stays within 0.31 mV. This is the stage-2 capture loop of the first
MDAC cut, which does not settle in h1 (as in the capture-ringing note), and not
the sampler.

Fix
---

Left to the opamp redesign. The thd row at tt_1v00_27 must be run again on the
new babra_ota and babra_mdac2.
