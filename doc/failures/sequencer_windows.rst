Sequencer windows at the slow corner
====================================

The sequencer moves its state at the start of each 2 ns non-overlap gap, and
the first cut assumed that every window decoded from that state settles inside
the gap.

What failed
-----------

A transistor-level run of the gate netlist alone at ss, 0.95 V and -20 C
(1.4 us, PH1 and PH2 through kit buffers) showed T1G rising and A1RST falling
about 2.8 ns after PH2 fell at the end of h1, that is 0.8 ns after PH1 had
risen for h2. Stage 2 was already resetting, and the opening of stage 1's reset
raced the closing of its top-plate switch, so Cs could lose charge into VCMR.

Cause
-----

The path from the gap to a switch control is a NOR for the gap clock, a flop,
a two-input window decode and the output gate. The kit's cells are
characterised at 1.08 V and above; at 0.95 V and -20 C this path takes about
3 ns.

Fix
---

Every reset that must open at a sampling instant now opens with its phase:
A1RST is the window h14 to h0 or PH2 in h1 to h13, so it falls with PH2 at the
end of h1, and T1G closes only when its window arrives, later. A2RST's window
now starts at h12, where its late start follows stage 1's sample. The
testbench tests/seq/babra_seq_tb.sv checks the new windows.

A second fault showed while the radix bench's control patterns were written:
SRST and CAPA were the window h1 to h2 gated by not-PH1, which rose for half a
nanosecond at the end of h2, when stage 2 samples X2. They are now the window
h1 alone, which ends just after stage 1 samples X1.
