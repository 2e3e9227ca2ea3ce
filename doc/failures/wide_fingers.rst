Wide single-finger devices in the opamp
=======================================

What failed
-----------

The first input pair was one finger of 160 um per side. A DC run of that device
alone at tt_1v00_27, with its gate at VCMR and 80 uA in it, put its source at
0.80 V. Split into 32 fingers of 5 um, the same device carried the same current
at a source of 0.51 V. With 0.80 V on the tail node the tail mirror has no
headroom at 0.95 V.

Cause
-----

In the kit's model the threshold depends on the finger width, not only on the
total width. Going from ng=1 to ng=8 at the same total width moves the source
by 0.27 V, and from 10 um a finger down the source stays put. We did not trace
the model parameter behind it, and the kit's own cells use fingers well under
10 um.

Fix
---

Every opamp device now has fingers of 5 um or less (ng up to 16), with
junction areas and perimeters from the kit's own formulas for ng fingers. The
input pair is in its own well on the tail node, so the tail keeps 0.3 V of
headroom at ss_0v95_m20.
