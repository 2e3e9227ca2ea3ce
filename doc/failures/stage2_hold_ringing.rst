Stage-2 hold ringing at the slow corner
=======================================

What failed
-----------

The thd bench at ss_0v95_m20 gave no figure on commit f7352c0. The held
sample X1 reached 0.388 V, under the bench's 0.39 V level, and with that check
off it read -50.5 dB. The adc deck at the same corner, run with a 1 us supply
ramp, read 4.98 LSB with ra2 calibrated to 1.793 and the first word 15.4 codes
off the second (adc_ss_timestep.rst). tt_1v00_27 read -85.2 dB and ff_1v10_85
-78.1 dB.

Cause
-----

We ran copies of the thd deck cut at 6.2 us (three measured frames) with the
stage-2 opamp nodes, the capture and summing nodes, the sampler clamp nodes
and the bypass gate saved (kept outside the project). At
ss_0v95_m20 the frame at 5 us showed:

- The side with the larger clamp step (X0P from 0.68 V to VCMR) rang at about
  120 MHz for the whole half cycle. Its opamp input G swung from 0.01 to
  0.14 V, so the input pair switched fully each half period, F1 rose to
  0.54 V (cascode cut off) and F2 fell to 0.17 V (sink briefly in triode).
  These follow from the slewing and do not start it. The other side, with a
  0.17 V step, settled.
- X0P moved with the capture top plate CIP in every cycle. While the clamp
  pulls X0 down through its current source (smp_clamp_rate.rst), X0 is a
  floating node: Cin then sits in series with about 0.1 pF of wire and
  junctions and no longer loads the summing node. The capture loop runs at a
  feedback factor of about 0.9 instead of the 0.5 that the stab bench sees
  with a low-impedance source, and rings.
- The bypass switches closed only 57 ns into h1 (35 ns at tt_1v00_27, 22 ns
  at ff_1v10_85), because their delay is a VB current into XCD. They stepped
  X0P from 0.124 V and X0N from 0.121 V to 0.107 V, 4 ns before X1 is read,
  and the loop had not settled from that step when it was read.

X1 at the end of h1 less X0 at the capture was -2.6 mV in the first frame and
-4.0 to -4.8 mV in the next three, against -0.27 to -0.32 mV at tt_1v00_27.
The 2 mV difference between the first frame and the later ones is about
13 codes, most of the 15.4 codes between the first two words of the adc copy.

The common-mode loop plays no part. In the capture CM2 is cut off, so each
half is a loop of its own. No CMFB node exists in babra_ota.

Attempts
--------

Each row is the cut deck at ss_0v95_m20 on the working tree of commit f3e7fef
with only the change named, then the full 24 us deck read by measure/thd.py
where one was run.

==========================================  =========================  ===========
Change                                      X1 - X0, frames 3 to 6     thd_db
==========================================  =========================  ===========
none                                        -2.6 to -4.8 mV            -50.5 (1)
XCD 0.3 to 0.2 pF (bypass at 41 ns)         -0.80 to +0.16 mV          not run
0.6 pF from each Cin top plate to VSS       -3.0 to -3.5 mV            not run
both, 0.6 pF                                -0.58 to -0.86 mV          -73.8
both, 1.2 pF                                -0.65 to -0.72 mV          -77.9
both, 0.6 pF, bypass switches 8 um          -0.55 to -0.82 mV          not run
==========================================  =========================  ===========

(1) With the amplitude check off, signoff sim thd on commit 0625830.

The earlier bypass alone still left the side at the top of the swing ringing
by 5 mV after it closed, with X0P moving by about 4 mV with CIP, and bypass
switches of twice the width did not change that. The shunt capacitor alone
damps the ringing but keeps the late bypass step.

With both and 1.2 pF the full deck gave -77.4 dB at ff_1v10_85 and -82.5 dB at
tt_1v00_27. The first frame's X1 differs from the later ones by 0.05 mV at
ss_0v95_m20 (under a code).

Fix
---

- babra_mdac2: XCDP and XCDN, 1.2 pF of cap_cmim from each capture top plate
  to VSS. They hold the capture feedback factor between 0.33 (X0 driven) and
  0.5 (X0 floating).
- babra_smp: XCD from 0.3 to 0.2 pF, so the bypass closes 41 ns into h1 at
  ss_0v95_m20, 25 ns at tt_1v00_27 and 17 ns at ff_1v10_85. At ff_1v10_85 X0
  is then within 0.1 V of VCMR, so the bypass step is small.

The shunt capacitors are charged to VCMR with Cin and add their kT/C to the
capture. Per side that part grows from sqrt(kT Cin)/CM1 = 58 uV to
sqrt(kT (Cin + 1.2 pF))/CM1 = 81 uV at 27 C. The probes of the noise bench
weigh the charge on Cin only, so they do not count it yet.

Results
-------

``signoff sim`` on commit a8ec6b0, which also holds the opamp change of the
compensation note (CB at 0.4 pF, 36 um cascodes), schematic:

=============================  ===========  ===========  ===========
Figure                         tt_1v00_27   ss_0v95_m20  ff_1v10_85
=============================  ===========  ===========  ===========
thd thd_db                     -82.6 dB     -80.0 dB     -76.8 dB
thd x1_amplitude_v             0.3928 V     0.3926 V     0.3917 V
thd summing_min_v              0.053 V      0.032 V      0.057 V
stab pm_deg, worst loop        65.6 deg     70.6 deg     62.4 deg
settle ts_ns, worse frame      34.6 ns      47.1 ns      35.3 ns
=============================  ===========  ===========  ===========

The radix bench at ss_0v95_m20 with 10 mismatch samples on the same commit
gives ra1 from 1.8153 to 1.8185 and ra2 from 1.8159 to 1.8183. The sampler
offset at X1 has a sigma of 2.5 mV there, and its mean plus or minus 3 sigma
spans -7.3 to +7.8 mV, so the project row sampler_offset still misses.

The first-frame question at ff_1v10_85, where the adc bench read the first
word 12.4 codes off the second, is not this mechanism. In the record of the thd run above at ff_1v10_85,
the first capture after RSTN gives X0 and X1 within 0.02 mV of a sine fitted
to the 20 later frames (about 0.15 code), so the difference arises after X1,
in the stage residues or the decisions of the first frame. It was not
followed further here. At ss_0v95_m20 the first frame's X1 now sits 0.12 mV
off the fit, where the cut deck before the fix put it about 2 mV away from
the later frames.
