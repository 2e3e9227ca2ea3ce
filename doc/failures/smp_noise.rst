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
adds the clamp bypass below (run smp_n2_tt, the netlist committed with this
table), and every event ran.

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
181.6 uV. Doubling C1 and C2 (keeping their ratio, which the noise bench's
weights assume) should take XMR2 and XMR0 to about 52 and 34 uV. XRS alone
leaves only about 43 uV for every other device within 90 uV, so the budget
needs XRS inside the loop (or a larger load on X0) as well as a quieter
amplifier.
