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

Status
------

The function and first_frame rows have no figure at ss_0v95_m20 in the
signed-off deck, and stand in signoff/pending. Neither variant is taken into
the deck, because neither explains the stop.

The ringing of the stage-2 hold is mended on commit c24e935 (stage-2 hold
note). The thd bench at ss_0v95_m20 then puts the first frame's X1 within
0.12 mV of the later frames, but the adc deck has not been run since.
