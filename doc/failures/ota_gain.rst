Opamp gain of the simple two-stage Miller circuit
=================================================

What failed
-----------

The first babra_ota was a PMOS pair with an NMOS mirror load and a common-source
NMOS output stage, with 296 uA in all. An open-loop AC run at tt_1v00_27, with
3 pF of load and the output held at 0.5 V, gave 46 dB of DC gain against the 54
dB target. Longer devices raised it to 50 dB only.

Cause
-----

The pair's drains sit at the mirror's VGS, about 0.36 V, and its sources at
about 0.5 V, so the pair has only 0.15 V of VDS and an output conductance of 56
uS at 76 uA. The NMOS load is no better: at these levels the kit's lv NMOS has
an early voltage of about 2 V even at L = 1 um. Each stage gave a gain of 12 to
17. A cascoded load does not fit, because the pair's drain may not rise above
about 0.4 V.

Fix
---

The first stage is now a folded cascode. The pair drains into NMOS sinks at
about 0.15 V, so the pair gets 0.35 V of VDS, and NMOS cascodes carry about
20 uA each to a PMOS mirror. The output stage became a PMOS common source,
which suits the high first-stage output, with a capacitively coupled NMOS sink
for class-AB pull-down. The same open-loop run gives 63 dB, and 63 to 64 dB at
ss_0v95_m20 and ff_1v10_85, for 337 uA at tt.
