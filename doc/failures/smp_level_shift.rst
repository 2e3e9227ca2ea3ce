SMP level shift after a reset from power-up
===========================================

What failed
-----------

The first babra_smp took the paper's own level shift: C1 shorted on XP in reset,
C2 charged from the bootstrap capacitor of the XP pull-up, and both placed
between XP and the amplifier input in track. The thd bench at tt_1v00_27 starts
from a single reset, and the stored shift (XP less the summing node) read 296 mV,
381 mV, 396 mV and 398 mV at the captures of frames 2 to 5, against 398 mV in
steady state. The first captures after a reset were therefore far off.

Cause
-----

The shift is shared out between C2 and the bootstrap capacitor, which is only
charged in track. Each frame carries about one sixth of the previous error, and
during a long reset (RSTN low) nothing is charged at all, so the first frame
after RSTN would capture with an empty level shift.

Fix
---

C1 now stays between XP and the summing node and stores XP less VCMR in every
reset. C2 is shorted on XP in reset, so it samples XP rather than VDD, and the
shift is C1 (XP - VCMR)/(C1 + C2) with no memory of earlier frames. The reset
drop of XP below VDD enters the shift with the weight C1/(C1 + C2) = 0.47,
where C2 switched to VDD would give it full weight, and XMPC makes most of it
common to both halves. A plain PMOS pull-up beside the bootstrapped one holds
XP up in the first reset, before the bootstrap capacitor has charge. In the same
run the first frame now stores 385 mV against 410 mV in steady state, because
XMQ alone leaves XP lower, and from the second frame on the shift is within
1 mV. The first capture keeps its differential value but has a common mode about
50 mV low.
