Comparator storage plates pulled below ground
=============================================

What failed
-----------

In the first cut of ``babra_cmp`` the latch-side plates of the output storage
caps were held at VSS while storing, and the StrongARM had PMOS inputs. In the
``cmpos`` deck at tt_1v00_27 with the +h comparator 1 mV above its threshold,
the latch inputs sat 10 mV apart at the end of the compare half cycle,
although the preamp outputs differed by only 3.4 mV. That is about 5 mV of
error referred to the comparator input.

Cause
-----

When the comparator leaves storage, the threshold caps switch at once while
the opamp output still ramps towards the residue, so the preamp saturates for
a few nanoseconds. Its sinks pull one output below ground, and the latch-side
plate follows it through the storage cap to about -0.35 V. The NMOS storage
switch on that plate, with its gate at 0 V, then turns on and removes charge.
The stored offset is lost for the rest of the half cycle. A large residue far
from the threshold does the same, so it is not a corner case.

Fix
---

We store the latch-side plates at CML, about 0.27 V from a local NMOS diode
fed by a VB mirror and decoupled by two unit caps. The plates can now fall by
more than 0.5 V before a switch conducts. The same transient afterwards showed
the latch inputs 3.1 mV apart for 3.4 mV at the preamp, and the lowest plate
level during the saturation was -0.03 V, far from turning a switch on.
