Reset loop without the feedback-factor switch
=============================================

What failed
-----------

To speed up the reset of stage 2 we removed the switch from G to VCMR, so that
the opamp is in unity feedback while reset. The stab bench at tt_1v00_27 gave
22 deg in the differential and 24 deg in the common-mode reset loop, at 46 and
38 MHz.

Cause
-----

In reset the opamp drives Coff, CM1 and CM2 to the grounded summing node, and
the next stage's Cs, about 4 pF in all, with a feedback factor of one. The
second pole is then below the crossover.

Fix
---

The switch is back (the feedback-factor control of the Sub-1-V paper, Section
IV-B), at twice the width of the output-to-G switch, which sets a reset
feedback factor of about 1/3. A weaker divider (1.5 um) lifted the reset
crossover to 46 MHz but left 54 deg, so 2 um was kept.
