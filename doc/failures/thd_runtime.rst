THD bench run time
==================

What failed
-----------

The thd bench on the held sample (both stages, five comparators and the
lookahead cells, 21 frames of 1 us) did not finish at ff_1v10_85 within the
30 minutes that signoff gives a bench by default (run smp_b1_ff, the deck of
commit d603ed6 with the hard clamp).

Cause
-----

A copy of the same deck cut at 2.45 us took 10,313 time points in 332 s at
ff_1v10_85, about 200 points in every half cycle, whether the stages amplify
or sit in reset. Every half cycle carries the phase, latch and register edges
of the controls and the regeneration of the comparators, and the circuit costs
about 30 ms a point on this machine with four workers. 384 half cycles then
take about 75,000 points.

Fix
---

The 50 kHz input needs 20 frames for one coherent period, and the first frame
after reset is left out, so the run cannot be shortened without changing the
measurement. The bench entry needs `minutes = 90`, as the adc bench has. Until
then the runs are made with a copy of the configuration that sets it.
