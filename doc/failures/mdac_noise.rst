Sampled noise of the MDAC path
==============================

The noise bench runs one .noise analysis for each sampling event and probe,
refers each to the input and adds the powers. Each probe is now integrated
from 1 kHz up one decade at a time until the last decade adds less than 2 %
of its power, and the post script prints that share for every probe, the kT/C
and opamp parts of each event, and fails while any probe has not converged.

What failed
-----------

No probe that holds a reset island converges by 100 GHz. At tt_1v00_27
(signoff sim noise on commit 5ccb739) the last decade to 100 GHz added:

=====================  ===================
Probe                  last decade share
=====================  ===================
capture capall         12.4 %
capture capisland      19.1 %
hold holdall           4.1 %
hold holdisland        19.1 %
hold smpisland         5.5 %
residue1 resall        3.7 %
residue1 resisland     31.5 %
=====================  ===================

The same run then stopped in residue2, where the operating point fell back
to a transient and left the sampler outputs at 0.398 V. The bench now sets
the bias and folding nodes of the four MDAC opamps as a start.

Each event's share at tt_1v00_27 from that run, integrated to 100 GHz, input
referred (the later residues were not reached):

==========  =========  ===========  ============
Event       Share      kT/C part    opamp part
==========  =========  ===========  ============
capture     273 uV     208 uV       177 uV
hold        402 uV     171 uV       364 uV
residue1    337 uV     105 uV       320 uV
==========  =========  ===========  ============

The runs at ss_0v95_m20 and ff_1v10_85 did not fit in this round.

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
