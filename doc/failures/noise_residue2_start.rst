Operating point of residue2 in the noise bench
==============================================

What failed
-----------

At tt_1v00_27 the noise bench stopped at its level check in residue2, with
both SMP outputs at 0.422 V against a residue common mode of 0.50 V (``signoff
sim signoff/babra.toml noise --corner tt_1v00_27`` on commit f3e7fef, run
noise-base-tt). Capture, hold and residue1 had converged and run.

Cause
-----

Dynamic gmin stepping, true gmin stepping and source stepping all failed in
residue2, so ngspice fell back to its 10 us transient operating point. That
run ends before the 1 Mohm path to the SMP summing node has charged C1 and C2,
as in residue1 before (noise_residue1_start). The node sets were not the
problem. In a copy of the deck that ran residue2 alone, extra node sets on the
MDAC opamps' X and NG nodes, and 100 spice3 gmin steps of 300 Newton steps
each, both still fell back to the transient, while a limit of 1000 Newton
steps for each gmin step let dynamic gmin stepping converge, with X0 at
0.4993 V.

Fix
---

The deck sets ``itl1=1000``. The same commands on commit 88c9198 (runs
noise-itl-tt_1v00_27 and noise-itl-ss_0v95_m20) converge by dynamic gmin
stepping in every setting, and residue2 puts X0 at 0.4993 V at tt_1v00_27 and
0.4603 V at ss_0v95_m20, the same levels as capture and residue1. At
ff_1v10_85 the first run with the option was on commit 8e5e88c, with the
sampler changes of smp_noise (run noise-smp3-ff), and put X0 at 0.5765 V.
Every probe now prints a value at the three corners. The bench still gives no
figure, because the island probes have not converged (mdac_noise).
