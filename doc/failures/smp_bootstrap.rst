Bootstrapped XP pull-up
=======================

What failed
-----------

The sampler carried a bootstrapped pull-up for XP (XCB, XMT, XMTX, XMB, XMG,
XMH and XMP) beside the plain one. In a copy of the thd deck cut at 2.45 us at
ff_1v10_85 (netlist of commit 330e15d, kept outside the project) XP reached
1.090 V within 0.3 ns of RSTI rising, which is the plain pull-up alone, and the
bootstrap only added load and a node driven below ground.

Cause
-----

The plain pull-up had been widened to 24 um so that the long reset under RSTN
leaves the same level shift as the short one (see the first-frame note). From
then on it set XP alone.

Fix
---

The seven devices and the capacitor are removed, and the plain pull-up stays.
The same cut deck with the netlist of commit d603ed6 gives XP at 1.090 V at the
same instant and 1.097 V at the end of h1, as before, and the stored level
shift (XP less the summing node at the end of h1) of 0.9919 V against 0.9925 V.
