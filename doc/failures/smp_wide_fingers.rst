Single MOS fingers of 32 um and more
====================================

What failed
-----------

An SMP amplifier with a 80 um / 2 um input pair and a 64 um / 1 um output load,
each one finger (ng=1), gave an output stuck near 0.3 V in the DC linearity run
at ss_0v95_m20, with the summing node 0.2 V below VCMR. The load carried 0.14 uA
where its 8 um reference diode carried 5 uA at the same gate voltage.

Cause
-----

A width sweep at ss_0v95_m20 with VSG = 0.52 V shows that the lv PMOS model
scales with width up to 16 um but gives 1.7 uA at 32 um and 0.13 uA at 64 um,
against 9.1 uA at 16 um. The model reports a threshold of 0.63 V for the wide
finger and 0.42 V for the narrow one. Earlier noise and distortion runs with the
80 um pair were therefore wrong.

Fix
---

Every device in babra_smp is now built from fingers of 10 um or less, each its
own instance with ng=1: the input pair from four 10 um / 2 um devices a side, the
output load from eight 8 um / 1 um devices, the header from four 10 um devices.
