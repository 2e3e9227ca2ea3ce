Operating point of residue1 in the noise bench
==============================================

What failed
-----------

At tt_1v00_27 the noise bench stopped at its level check in residue1, with both
SMP outputs at 0.420 V against a residue common mode of 0.50 V. In capture and
residue2, where the SMP is in the same track setting, they sat at 0.499 V. The
runs at ss_0v95_m20 and ff_1v10_85 passed.

Cause
-----

The 0.420 V level is not a DC solution. Newton iteration, gmin stepping and
source stepping all failed in residue1, and ngspice fell back to its transient
operating point, which runs for 10 us. The SMP summing node gets its DC level
through a 1 Mohm path across C1 + C2 (about 6 pF, so about 6 us), and the run
ended with XP at 0.461 V and 39 nA still flowing in that path. With a 100 us
transient the outputs reached 0.499 V, and from that solution as a start
Newton converged directly at 0.499 V.

The SMP amplifier outputs had no node set. Only X0 did, and X0 sits behind the
128 kohm XRS, which carries no DC current. A node set on the L2 plates instead
fixed residue1 but sent residue2 into the same fallback (0.397 V), so the
start was fragile.

Fix
---

We set the SMP amplifier outputs to X0's level in track, and in reset to the
level that XR2 and XRS give between XP and the clamped X0. Every setting
(hold included, which at tt had also fallen back to a transient) now converges
by gmin stepping at the three corners. The tt run gives 918.5 uV, and ss
(873.8 uV) and ff (1011 uV) are unchanged.
