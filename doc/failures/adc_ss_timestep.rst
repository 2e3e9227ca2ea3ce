Whole-converter run stopping at the slow corner
===============================================

What failed
-----------

With the redesigned opamp and sampler, the adc deck at ss_0v95_m20 stops on
'timestep too small' before its first word:

- with KLU, at 3.13 us on node vrp, 3 ns into h0 of the first frame after
  RSTN, after 21 minutes (the CI run of commit f7352c0);
- with the Sparse solver, at 87 ns on node rstn, on the supply ramp (signoff
  sim adc at ss_0v95_m20 on commit d21a969).

The first cut ran at ss_0v95_m20 with Sparse, and the radix deck, which holds
the same stages and sampler without the sequencer and the top-level wire
loads, runs at ss_0v95_m20 with KLU and 1 Tohm on every node.

Cause
-----

Not found yet. Node vrp is fed from the bench's 100 ohm source and carries
60 fF of wire and the junctions of every reference switch, so it is the
fastest node of the deck; the same node stopped the radix deck and the cmpos
deck at a crossing before their floating plates got 1 Tohm and their
reference lines their wire load. Two variants were started on copies of the
deck, kept outside the project: method=trap stopped at 55 ns on node vrp,
while the supply and references ramped over 1 us instead of 100 ns, and 2 pF
at each reference pin, both ran past 3.13 us. The 1 us ramp ran to the end at
ss_0v95_m20: err_lsb 4.98, first_frame_codes 15.4, ra1 calibrated to 1.817 and
ra2 to 1.793 against 1.817 from the radix bench, and 1.18 mW. So the circuit
misses the function row at the slow corner even where the deck runs, through
the stage-2 hold that still rings in h1 (as in the thd bench at the same
corner).

Later runs
----------

Copies of the signoff deck at ss_0v95_m20 on commit f3e7fef, with every node
saved up to the stop, kept outside the project:

- The stop repeats at exactly 3.13279 us, 2.8 ns after PH1 rises, while the
  latches of CMP2P and CMP2N regenerate. The last accepted steps are about
  0.5 ns, and then the step falls to 1.25e-20 s at once. No node is outside
  the rails.
- With 1 Tohm shunts instead of 1 Gohm the deck stops earlier, at 1.196 us,
  4 ns after a PH2 edge, while the CMP1P and CMP1N latches regenerate.
- With itl4=100 instead of 10 it stops at the same 3.13279 us.
- With reltol 1e-4 instead of 2e-4 it ran through: err_lsb 4.70,
  ra1 calibrated to 1.825 and ra2 to 1.831, 1.18 mW, 5148 s of analysis
  and 50,110 time points. That circuit still had the ringing stage-2 hold.

Node vrp is the first node of the deck that no source fixes, and a step that
fails however small it gets points to a device evaluation rather than to step
control, so vrp is probably only where the convergence test first looks.

On the tree of commit d5ed06e (the stage-2 hold and opamp changes, stage 1
from its schematic) with the deck at reltol 1e-4, signoff sim adc at
tt_1v00_27 stopped the same way at 6.636 us, 5.6 ns after a PH1 edge so the tighter
tolerance is no mend, and the deck was put back to 2e-4.

In the run of make test on commit ec8e40e (the Cx units and stage 2's zero
switches in the capture) the deck ran through at tt_1v00_27 and ss_0v95_m20
but stopped at ff_1v10_85 at 5.635 us on node vrp, 4.9 ns after PH1 rises and
while FBIT falls, after 2026 s of analysis.

Status
------

The function and first_frame rows have no figure at the corner where the
deck stops (ff_1v10_85 on commit ec8e40e), and stand in signoff/pending.
Neither variant is taken into the deck, because neither explains the stop.

The ringing of the stage-2 hold is mended on commit c24e935 (stage-2 hold
note). The thd bench at ss_0v95_m20 then puts the first frame's X1 within
0.12 mV of the later frames. The stop itself is not explained, and the device
whose evaluation fails has not been found.
