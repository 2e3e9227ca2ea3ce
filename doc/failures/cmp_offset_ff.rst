Comparator offset at the fast corner
====================================

What failed
-----------

The cmp_offset row was first run with mismatch at every corner on commit
7770506 (`signoff sim signoff/babra.toml cmpos --corner ff_1v10_85`, 30
samples). At ff_1v10_85 the step case read -10.12 to +8.56 mV (mean -0.78 mV,
sigma 3.11 mV) against the specification's 8 mV. The case that stores and
compares at the residue common mode read sigma 4.98 mV there.

Cause
-----

We copied the deck and turned the kit's mismatch off (mm_ok = 0) in groups of
devices, 12 samples a group at ff_1v10_85. The storage switches gave a sigma of
0.1 mV and the capacitors 0.55 mV, so leakage and charge injection of the
switches are not the cause. The latch gave 2.6 mV and the preamp 1.9 mV.

- The latch-side plates were stored at CML, which the weak-inversion diode set
  to 0.199 V at ff_1v10_85. When the latch resets and the threshold capacitors
  switch, the plates fall by up to 0.42 V (to -0.056 V and -0.216 V in the
  nominal run), and the latch decided with one input at 0.03 V. A CML of
  0.37 V lowered the latch group's sigma from 2.6 to 1.66 mV with the same
  draws.
- The preamp's share is larger when it stores at 0.1 V and compares at the
  residue common mode (pair 1.2 mV, sinks 0.84 mV) than when it does both at
  one level (0.70 and 0.56 mV). While storing, its gates sit at 0.1 V, where
  the pair keeps only 0.14 V across it at ff_1v10_85, and it compares with
  them 0.28 V higher. The worst sample of the row (16) has its two sinks at
  -2.3 and +1.9 sigma of the kit's threshold mismatch.

Fix
---

- XMCD is 2 um by 2 um, so CML is 0.30, 0.33 and 0.37 V at ff, tt and ss. A
  higher level made the slow corner's decisions slower (5.39 ns at 0.42 V).
- The sinks and their diode are 2.4 um by 4 um, four times the area at the
  same current.
- The loads are 220 um, about 114 kohm, so the preamp gain is 8.1 at tt, 7.6
  at ss and 8.3 at ff (from the gates to the outputs, no mismatch), and the
  outputs sit 32 to 43 mV lower.

With these, a shortened copy of the deck (the +h comparator's search alone,
every device's draw as in signoff) read -6.85 to +6.24 mV at ff_1v10_85.
Larger latch devices at the old CML, a 200 um load and wider latch NMOS did
not help.

The row at ss_0v95_m20 also needed the cmpos deck to run. With reltol at
1e-4, one or two of 30 samples stopped on 'timestep too small' there, on the
old circuit too (sample 10), at moments when a comparator that stores with its
latch evaluating regenerates slowly from balanced inputs. Steps held to 1 ns
or 0.5 ns moved the stop to other samples. The deck now runs at reltol 5e-5,
which ran the five stopped cases and all 90 samples below. The adc deck, at
reltol 2e-4, stopped on 'timestep too small' at tt_1v00_27 on the new circuit
(4.635 us, node ph2, make test on 6821f40). At 5e-5 it ran through at all three corners
in make test on a2bb92f.

Result
------

`signoff sim signoff/babra.toml cmpos --corner CORNER`, 30 samples, on
commit a99ab61. Decision time is at 1 mV overdrive.

=============  =====================  ===========  ============
Corner         offset_mv, 3 sigma     sigma        decision_ns
=============  =====================  ===========  ============
tt_1v00_27     -4.24 to +3.48 mV      1.29 mV      1.65 to 1.81
ss_0v95_m20    -5.54 to +2.32 mV      1.31 mV      4.11 to 4.56
ff_1v10_85     -6.92 to +6.24 mV      2.19 mV      0.96 to 1.04
=============  =====================  ===========  ============

On 7770506 the nominal decision took 3.80 ns at ss_0v95_m20 and 1.63 ns at
tt_1v00_27. The comparator's power is about 15 uW at tt_1v00_27, as before.
