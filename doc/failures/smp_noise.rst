Sampler noise
=============

What failed
-----------

The noise bench at tt_1v00_27 gives the sampler a share of 182.2 uV (input
referred, all events), where the plan allows about 90 uV. Nearly all of it
enters in two events: the capture, where X0 is sampled on Cin, and the hold,
where the clamped X0 is the reference of the held sample.

The table gives each device's share in uV. The first column is the first cut
(commit 330e15d, run smp_n0_tt). Removing the bootstrapped pull-up alone gave
the same figures to four digits. The second column is commit d603ed6 with the
rate-limited clamp (run smp_n1_tt). Its residue1 operating point fell back to a
transient one and failed the bench's level check, so only the capture and hold
events ran, which carry all but 0.6 uV of the sampler's share. The third column
adds the clamp bypass below (run smp_n2_tt), and every event ran.

=============================  ==========  ==========  ==========
Device                         330e15d     d603ed6     bypass
=============================  ==========  ==========  ==========
amplifier, both halves         118.4       118.4       118.2
XRS                            78.2        79.2        78.0
XMR2                           73.7        73.7        73.7
XMR0                           47.4        47.4        47.4
XMC (hard clamp)               41.8
XMBP, XMBN (clamp bypass)                              37.4
XMLP, XMLN (clamp sources)                 71.0        12.6
XMCP, XMCN (clamp switches)                25.3        4.8
XR2                            41.3        41.3        41.2
XR1                            41.1        41.1        41.1
XMS2                           11.4        11.4        11.4
XMPCA, XMPCB, XMQA to XMQC     10.7        10.7        10.7
total                          182.2       193.1       181.6
=============================  ==========  ==========  ==========

In the amplifier the input pair gives 97 uV (about 35 uV for each of the eight
10 um fingers) and the loads XM3 and XM4 give 65 uV.

Cause
-----

- XRS carries the kT/C of the capture load on X0 (about 1.3 pF, 80 uV
  differential at 27 C), whatever its value, because it lies outside the loop.
- XMR2 and XMR0 leave their reset noise on C1 and C2, which scales with
  1/sqrt(C1 + C2).
- The amplifier runs its pair at 10 uA a side, and its loads have about half the
  pair's gm.
- The rate-limited clamp ends h1 with its source in triode, at several times the
  hard clamp's 200 ohm, so its noise reaches X1 in a band close to that of the
  stage-2 loop, where the hard clamp put most of its noise above it.

Fix
---

Plain switches now bypass the clamp sources once the ramp is over, timed by a
VB current into 0.3 pF. In a copy of the thd deck cut at 2.45 us at ff_1v10_85
the bypass closes 25 ns into h1, after X0 has come within 40 mV of its level,
and the summing nodes stay above +23 mV. This takes the sampler back to
181.6 uV.

Later attempts
--------------

Once residue2 converged at tt_1v00_27 (noise_residue2_start), we took the
sampler's share from the same bench with ``signoff sim signoff/babra.toml
noise --corner tt_1v00_27``. The bench still gives no vn_uv, because the
island probes have not converged (mdac_noise), so these shares are
integrated to 100 GHz like the rest of that run. The sampler's own probe
(smpisland) adds 5.6 to 8 % in its last decade, and the capture probe, which
carries most of the sampler's share, 11 to 12 %. The rows are grouped as
above, plus the series resistance that the kit's cap_cmim model puts in
front of C1 and C2.

================================  =========  =========  =========  =========
Device                            88c9198    f66c884    9b33864    8e5e88c
================================  =========  =========  =========  =========
amplifier, both halves            119.1      102.0      114.0      113.9
XRS                               78.1       78.1       78.1       78.0
XMR2                              74.6       74.6       52.8       52.8
XMR0                              47.7       47.4       34.5       34.5
XMBP, XMBN (clamp bypass)         41.0       41.0       41.0       31.3
XMLP, XMLN (clamp sources)        13.8       13.8       13.8       7.2
XMCP, XMCN (clamp switches)       5.3        5.3        5.3        2.8
XR2                               41.2       39.8       41.4       41.3
XR1                               41.1       39.6       41.3       41.2
XMS2                              11.4       10.9       11.4       11.4
XMPCA, XMPCB, XMQA to XMQC        23.0       23.9       14.4       14.4
XC1, XC2 (series resistance)      18.9       18.9       19.0       19.0
total                             185.5      174.4      170.5      167.8
================================  =========  =========  =========  =========

The runs are noise-itl-tt_1v00_27, noise-smp1-tt, noise-smp2-tt and
noise-smp3-tt, in that order.

- 88c9198 is the sampler of the first cut with the bypass, and the bench
  with the residue2 start.
- f66c884 doubles the amplifier's tail to 40 uA and its Cc to 2 pF, so the
  band would stay where it was (the loop was not checked). The pair's thermal
  noise fell by about a third in power, and its flicker and the loads' flicker
  did not move, so the amplifier went from 119 to 102 uV. The thd bench at
  ff_1v10_85 then gave no figure, because the held sample X1 reached 0.3865 V,
  under the bench's 0.39 V (0.3920 V on 88c9198). We did not find the cause
  and took the change back.
- 9b33864 doubles C1 and C2 in their ratio (5.59 and 6.39 pF) and widens XMR0
  and XMR2 to keep their reset time constants. XMR2, XMR0 and the pull-ups
  fell by about the square root of two, as expected.
- 8e5e88c widens the clamp bypass switches to 8 um, which gives 129 ohm at
  tt_1v00_27 in the hold setting. Their share fell from 41.0 to 31.3 uV, and
  the clamp sources and switches beside them fell too. The stage-2 opamp noise
  of the hold rose from 363.7 to 372.3 uV, which we put down to the lower
  resistance under the Cin bottom plates (not checked), so the whole estimate
  went from 621.1 to 625.5 uV. Commit 822a8ef takes the bypass back to 4 um
  and keeps the circuit of 9b33864.

On 822a8ef the sampler reads 150.9 uV at ss_0v95_m20 and 195.2 uV at
ff_1v10_85 (runs noise-smp4-ss and noise-smp4-ff), against 163.6 uV at
ss_0v95_m20 on 88c9198 (run noise-itl-ss_0v95_m20). The whole estimate reads
550.0 and 709.9 uV there, against 553.6 uV at ss_0v95_m20 before.

The thd bench (``signoff sim signoff/babra.toml thd --corner C``) on the
same commits:

=========  ===========  ==============================  ===========
Commit     Corner       thd_db, X1 amplitude            SMP supply
=========  ===========  ==============================  ===========
88c9198    ff_1v10_85   -78.08 dB, 0.3920 V             204.9 uA
f66c884    ss_0v95_m20  no figure, 0.3869 V
f66c884    ff_1v10_85   no figure, 0.3865 V
9b33864    ss_0v95_m20  no figure, 0.3879 V
9b33864    ff_1v10_85   -77.68 dB, 0.3920 V             207.5 uA
8e5e88c    ss_0v95_m20  no figure, 0.3872 V
8e5e88c    ff_1v10_85   -77.62 dB, 0.3920 V             207.5 uA
=========  ===========  ==============================  ===========

At ss_0v95_m20 the row had no figure before these changes either (0.388 V on
commit f7352c0, because stage 2 still rings in h1). The wider bypass took X1
there from 0.3879 to 0.3872 V, further from the bench's level. The supply
current is the thd bench's own measure of the sampler. The power row and the
sampler_offset row (radix bench, ten mismatch samples) were not run for these
commits.

Status
------

The sampler stays well above the 90 uV of its budget. XRS alone is 78 uV and
is the kT/C of the capture, which the BABRA architecture (Budgets, Noise)
books under the capture on Cin, so the sampler's
own part at 9b33864 (and 822a8ef) is about 151 uV. The amplifier is the
largest term left. A larger pair current with the same band lowered it but
lost amplitude at X1, and its flicker noise, with that of the loads, does not
scale with current.