Sampled noise of the MDAC path
==============================

The noise bench runs one .noise analysis for each sampling event and probe,
refers each to the input and adds the powers. Each probe is now integrated
from 1 kHz up one decade at a time until the last decade adds less than 2 %
of its power, and the post script prints that share for every probe, the kT/C
and opamp parts of each event, and fails while any probe has not converged.

What failed
-----------

No probe that holds a reset island converges by 100 GHz. The first full run
(signoff sim noise at tt_1v00_27 on commit 35fee04) reads 624 uV with every
probe integrated to 100 GHz, and the last decade still added:

=====================  ===================
Probe                  last decade share
=====================  ===================
capture capall         11.0 %
capture capisland      17.2 %
hold holdall           3.8 %
hold holdisland        18.9 %
hold smpisland         5.5 %
residue1 resall        3.2 %
residue1 resisland     30.3 %
residue2 holdall       1.7 %
residue2 holdisland    19.0 %
=====================  ===================

An earlier run on commit 5ccb739 stopped in residue2, where the operating
point fell back to a transient and left the sampler outputs at 0.398 V. The
bench now sets the bias and folding nodes of the four MDAC opamps as a start.

Each event's share, integrated to 100 GHz and input referred (signoff sim
noise on commit 35fee04):

========  ==========================  ===========================
Event     tt_1v00_27 (all, kT/C, op)  ss_0v95_m20 (all, kT/C, op)
========  ==========================  ===========================
capture   269, 204, 175 uV            249, 181, 171 uV
hold      398, 165, 362 uV            336, 148, 301 uV
residue1  333, 101, 317 uV            302, 93, 288 uV
later     219, 65, 209 uV             198, 60, 189 uV
total     624, 289, 553 uV            553, 258, 488 uV
========  ==========================  ===========================

At ff_1v10_85 on the same commit the total reads 714 uV (kT/C 326 uV, opamps
635 uV), with capture 301 uV, hold 470 uV, residue1 372 uV and the later
residues 246 uV, and the island probes again add 19 to 31 % in their last
decade. These figures include the part that has not converged, so they are
upper readings of the model rather than the noise of the circuit.

Cause
-----

The islands are weighed by the G node, which carries the input pair's
induced gate noise (igig in PSP). That noise current rises with the square of
frequency, and the kit's model has no non-quasi-static roll-off, so the
voltage it leaves on the G node is flat with frequency and its integral grows
by a decade each decade. The largest island terms are the divider switches
XMRG and XMRO and the pair's igig. A probe written as the charge of the Coff,
CM1, CM2 and wiring capacitors, with the G island taken through Coff alone,
is the same sum of node voltages as the present one, so it does not remove
the gate term.

The opamp parts come mostly from the amplifying opamp of each event, and the
reset level with the divider's noise gain of 3. The largest single devices
are the input pairs of stage 2 (110 to 170 uV each, input referred).

Status
------

The excess factor of the opamp is about 1.7, Cc is 1.35 pF instead of 1.6 pF
and the reset still has the divider, so three of the conditions of the noise
budget are not met. The unity-gain reset is described in reset_unity_gain.
