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

The bench now switches only in the two half cycles that shape X1. In h0 the
sampler tracks, stage 2 captures X0 on Cin and CMP0 latches at the end. In h1
stage 2 holds X1, stage 1 samples it with its bit on the top plates, and the
sampler resets. From the gap after h1 to the gap before the next h0 every
control rests at the level it has between the phases of h14: both stages in
reset, every top-plate switch open and both latch clocks high. The reset after
the supply ramp rests in the same state with SRST high. Frames stay 1 us long,
with 2 us of reset, one discarded frame and 20 measured frames, so the
measurement and measure/thd.py are unchanged.

We also made these changes:

- Stage 1 takes its bit in h1 from benches/thd_controls.py instead of from
  CMP0 through the lookahead cells, which are gone. The bit is the one CMP0
  gives, the sign of X0, which is the opposite of the input's sign at the
  capture because the sampler inverts.
- The top plates float while both stages rest, so every node gets 1 Tohm
  (rshunt=1e12), as in the radix deck.
- The step is held to 5 ns at most. Between the edges the solver takes about
  12 steps a half cycle, and h0 and h1 take roughly 300 each.
- The controls are rebuilt by `make controls`, and signoff compares the
  committed benches/thd_controls.spice against the rebuilt one.

Results
-------

The first three runs (thd_tt, thd_ff and thd_ss) are from commit 87e0e36 at
the signoff corners. The others are the runs of tests/crossings/crossings.toml
named after their corner, from commit 0625830 with the same deck.

==================  ========  ============  =============  ===========
Run and corner      thd_db    X1 amplitude  Analysis time  Accepted
                    (dB)      (V)           (s)            time points
==================  ========  ============  =============  ===========
tt_1v00_27          -85.2     0.3929        654            17,148
ff_1v10_85          -78.1     0.3920        620            16,552
ss_0v95_m20         (-50.5)   0.3880        567            18,103
ss_0v95_85          -76.1     0.3920        480            15,495
ff_0v95_m20         -83.1     0.3929        406            17,109
sf_0v95_m20         -73.2     0.3927        416            17,400
fs_0v95_m20         -75.4     0.3930        493            17,259
ss_0v95_m20_rcbcs   -78.9     0.3919        500            17,129
ff_1v10_85_rcwcs    -75.6     0.3930        540            17,168
==================  ========  ============  =============  ===========

Every run now takes at most 11 minutes. At ss_0v95_m20 the post script
rejects X1 (0.3880 V, below 0.39 V), so thd_db is given in parentheses from
the same record with the amplitude check off. X0 is clean there (-92 dB),
but stage 2 rings through most of h1 and is still 3 to 5 mV away from its
final value when X1 is read. The X1/X0 gain is 0.987 and HD3 reaches
-53 dB. At tt_1v00_27 the same frame is settled within 1 mV over the
last 20 ns of h1. The controls of h14, h15, h0 and h1 are those of the
converter, so we take this for a settling problem of stage 2 at the slow, cold
corner rather than of the bench. Its signoff corner carries the worst-case
resistors and capacitors (wcs). With the best-case ones (ss_0v95_m20_rcbcs)
the same devices give -78.9 dB and 0.3919 V.
