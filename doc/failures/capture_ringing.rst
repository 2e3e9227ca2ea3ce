Stage-2 capture ringing in the stage-1 radix
============================================

What failed
-----------

The radix bench at ss_0v95_m20 with 10 mismatch samples gave ra1 from 1.743
to 2.725, 5 samples outside 1.75 to 1.90 (sample 10: x2_forced1 = -0.582 V,
x2_forced0 = +0.508 V). ra2 stayed within 1.838 to 1.887, and the nominal ss
models at the same timing gave ra1 = 2.09 as well.

Cause
-----

Stage 1 samples X1, the output of stage 2 in its capture half cycle, which
should be near zero differential with zero input. The sampler clamp moves both
capture inputs by 0.36 V in 2 ns, and at ss the capture loop of stage 2 rang
for the whole half cycle. In sample 10, a2p and a2n swung between 0.3 and
0.55 V with a period of about 25 ns, and X1 at the end of capture was
-0.109 V in the forced-1 frame and +0.075 V in the forced-0 frame. Times 1.82
that is the excess of the two residues. The error changes sign with the forced
bit because stage 1 loads the two halves unequally while it samples, so it
adds to both residues instead of cancelling.

Two things made the loop ring:

- The bench ran the stage-1 frames 0.3 us after the supply ramp, while VB at
  ss settles with about 0.4 us. In sample 10 the cascode diode XM16 of the
  OTA had 0.496 V VSG against 0.540 V settled, about a fifth of its current.
- The folded cascodes of the OTA carry only the sink current less the pair's
  (12 NB units, about 100 uA, against 80 uA from each side of the pair), a
  small difference that mismatch can nearly cancel.

Fix
---

The radix and adc benches now hold every stage in reset for 2 us after the
supply ramp, the time that the start-up row gives the bias, and the datasheet
asks for RSTN to stay low that long. With this alone the radix bench at
ss_0v95_m20 (`signoff sim`, 10 samples) gave ra1 from 1.643 to 2.172, 4 of 10 samples outside (sample 10
still rang by 0.09 V 40 ns into capture), and at tt_1v00_27 ra1 from 1.8505
to 1.8528.

The OTA is not fixed yet. A trial with 16-unit sinks (XM3, XM4), run only on
the radix bench at ss_0v95_m20 with 10 samples and not kept, gave ra1 from 1.843 to 1.846, but it pulls F1
and F2 down to about 0.05 V at ss, near the edge of saturation for the sinks,
and it was not run on the settle, stab, noise or adc benches. The cascodes
need a current source of their own, so radix_stg1 at ss stays on the pending
list.

The same ringing sets the conversion error at ss. A copy of the adc deck at
ss_0v95_m20 with more nodes saved (kept outside the project) showed the
sampler output at each capture within 0.1 mV of its expected value, while the
stage-2 output at the end of h1 was 4.9 mV low to 3.8 mV high against it, and
6.3 mV apart between the first two frames at the same input. The adc bench
reads 4.78 LSB there, and that row stays pending with radix_stg1.
