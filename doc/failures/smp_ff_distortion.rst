SMP distortion at the fast corner
=================================

What failed
-----------

With the output load biased from VB, the thd bench at ff_1v10_85 gave
thd_db = -65.1 against -78 at ss_0v95_m20, with the third harmonic at 212 uV. A
DC sweep of one closed half showed the loop gain falling at both ends of the
swing, with a static HD3 estimate of -65.6 dB.

Cause
-----

Two headroom limits met at this corner. The output load ran at the overdrive of
the VB diode, about 0.24 V at ff_1v10_85, while only 0.29 V is left above the
0.81 V top of the swing. The input pair, with its well on the tail, sat at a
VSG of 0.35 V, so XM2 kept only 0.15 V of VDS above the first-stage output.
More output current made it worse (-55.8 dB with 60 uA), because the header
drop grew.

Fix
---

The output load now takes its gate from a local diode at a quarter of the VB
current density (VBO, 5 uA), which lowers its overdrive to about 0.1 V. The
pair's well went back to VDD, so the body effect lifts the tail by about 0.1 V.
The output NMOS was doubled to bring the first-stage output down near 0.3 V.
The static HD3 estimate at ff_1v10_85 went to -78 dB, and thd_db to -76.4 dB
with the 5 uA bias stand-in and -79.9 dB with babra_bias.
