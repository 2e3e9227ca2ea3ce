Design review
=============

Two reviews of the plan, made from the specification and the plan alone,
found the cases below. Each row gives the failing case, its severity, what we
changed and the bench or run that covers it. R1 to R13 come from the first
review (BABRA plan review), C1 to C5 from the second, which simulated nothing.
D1 to D10 come from the review of the first transistor cut, which read its
netlists, waveforms and CI run, and P1 to P5 from one more review of the plan
as changed after it. E1 to E11 come from a third review (Review of the
corners-and-layout landing), which read the landed netlists, layout,
extraction and CI run, and Q1 to Q5 from one more review of the plan as
changed after it. S1 comes from our own mismatch runs at every corner, S2
from our own run of the whole converter at the slow corner, S3 from the
sequencer testbench read against the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Forcing a stage by holding its source opamp in reset leaves the bottom
       plates at 0.1 V; the forced residue sits on the 0.1 V reset level, one
       side clips, and the radix reads about 1.3.
     - high
     - Forced frames run at zero input through the normal sampler, capture
       and hold. Stage 2 is forced after stage 1 samples X1 with both top
       plates on VCMR (T1Z).
     - radix (ra1, ra2 and min_out_v at every corner), adc forced words
   * - R2
     - A few-MHz sampler cannot slew to its reset level in h1, so X1 loses
       signal and CMP0 stores a signal-dependent level.
     - high
     - The sampler's output stage is off in h1 and NMOS clamps pull both
       outputs to VCMR.
     - thd prints the sampler output at the end of h1
   * - R3
     - The noise budget counted kT/C alone; with the opamp noise sampled in
       the settling bandwidth the total reached about 300 uV at the fast hot
       corner.
     - high
     - Each share counts kT/C and opamp noise; the input pair gm is about
       1.6 mS.
     - noise prints the kT/C and opamp parts apart
   * - R4
     - 0.8 mA of opamp current settled in 48 to 54 ns, and a pair sized for
       noise took the total to 2.1 mW.
     - medium
     - Class-AB output stage with about 130 uA quiescent; 1.6 mW design
       target.
     - settle at every corner, adc power_mw at typical
   * - R5
     - A 13 us whole-converter run with 150 cells did not fit the CI time.
     - medium
     - Ten frames, a small sequencer, short forced frames in the model bench.
     - every bench logs its analysis time and step count (rusage); the adc
       run at typical takes about 47 minutes, so adc_runtime stays pending
   * - R6
     - Breaking one opamp of a pair reads 62 deg while the common-mode loop
       through CM2 has 52 deg.
     - medium
     - Each pair is broken at both outputs, driven in phase and in
       antiphase, in amplify and reset.
     - stab, and the phase-margin test on a two-pole loop
   * - R7
     - One forced pair gives one update, which leaves 2.7 LSB of error.
     - medium
     - Benches iterate on their own forced words until a step is below
       2^-16. The engine runs a fixed count sized for the slowest rate, 256
       updates a stage.
     - adc prints cal_iterations; calbench checks both radices against their
       bounds at true radices of 1.75 to 1.90
   * - R8
     - A free gain fits an inverted converter.
     - medium
     - The fit holds the gain within 5 % of 6590 codes per volt and prints
       it.
     - adc gain_cpv; the err_lsb tests feed an inverted converter and one
       10 % off in gain and expect both to fail
   * - R9
     - A lookahead comparator stores at the 0.1 V reset level and compares at
       about 0.5 V, so its stored offset does not hold.
     - medium
     - cmpos stores at the reset level and compares at the residue common
       mode through the real input network, by a search over frames.
     - cmpos offset_mv, offset0_mv and offset_steady_mv
   * - R10
     - After power-up the level shifters charge only in the first h1, after
       the first capture.
     - medium
     - While RSTN is low the sequencer parks in h1 with the sampler and both
       stages in reset. RSTN must stay low for 2 us after the supply is up,
       while the bias settles.
     - adc starts from a supply ramp, releases RSTN 2 us later and prints
       first_frame_codes
   * - R11
     - At ra = 1.90 the code wraps a 13-bit integer part, and at ra = 1.75
       the stage-2 update rate is 3.3 %.
     - medium
     - 14-bit signed integer part, 16 fractional bits, update count sized
       for 3.3 %.
     - calbench finds every code within its bound at true radices of 1.75 to
       1.90, over-range inputs of +-0.41 V included
   * - R12
     - Residues reach +-0.444 V when the decision budget is spent.
     - low
     - Opamp swing and settling are sized for +-0.444 V.
     - settle uses +-0.44 V residues; adc prints residue_max_v
   * - R13
     - The residue common mode follows the supply (0.46 V to 0.59 V).
     - low
     - Levels are set from 0.8 VDD - 0.3 V.
     - thd prints the track and reset levels; settle, cmpos and radix use
       their corner's common mode
   * - C1
     - The calibrated code scales with ra1^6 ra2^6, so a good part at radix
       1.80 reads 12 % below 6590 codes per volt.
     - medium
     - The code is multiplied by 1.82^12 / (ra1^6 ra2^6) before the fit; the
       unscaled code still forms the calibration error.
     - adc (scaled code and gain bound); babra_cal scales its code the same
       way, and calbench checks each code against 1.82^12 Vin / h
   * - C2
     - Sampler offset at zero input can push a stage-2 forced residue out of
       range at ra = 1.90.
     - medium
     - The zero-input offset at X1 must stay within 5 mV at 3 sigma (the
       window of P2). The radix bench runs the real sampler and prints it
       from the stage-2 forced frames. The row is missed (-6.93 to +7.01 mV
       at tt_1v00_27).
     - radix smp_offset_mv, project row sampler_offset over 10 samples
       (pending sampler_offset)
   * - C3
     - The first word after reset could come from an unsettled sampler.
     - medium
     - The sequencer parks in h1 and continues with h2, so the first h0
       follows 14 half cycles of tracking, and RDY waits for a frame that
       started after release. The sampler output settles with 85 ns, so the
       first capture does not keep the kick of the first track.
     - adc first_frame_codes, and the first word is in err_lsb
   * - C4
     - The engine could pair words of different forcing, because its clock
       has no stated relation to the frame.
     - medium
     - The engine discards the first word after any change of FEN, FSTG or
       FBIT, and takes RAW at most three clk periods after RDY rises. RAW
       holds from the end of h13 until bit 1 opens in the next h1, three half
       cycles.
     - calbench, with clk at 19.98 MHz and unrelated to PH1 and PH2
   * - C5
     - Nothing zeroes the input during calibration.
     - medium
     - No zeroing switch (see D7): the nodes ahead of the capture sit near
       0.5 V, where any switch floats. The controller presents a zero within
       +-5 mV, and the engine rejects a pair that a bad input spoils.
     - adc forced frames at +5 mV; calbench rejects +30 mV at ra = 1.82,
       +15 mV at ra = 1.90 and 1 V, with the radices kept
   * - D1
     - The opamp's folded-cascode sinks sit in triode and starve the cascodes
       at ss_0v95_m20 (8 uA each), so the capture loop rings for the whole
       half cycle: ra1 1.643 to 2.172, settle 56.1 ns, err_lsb 4.78.
     - high
     - Sinks ratioed to the tail from the same reference, saturated with
       50 mV of margin at the slow corner, and a decoupled replica bias for
       the cascode gate.
     - radix at every corner with 10 samples, settle at every corner with
       the recovery of F1 and F2, stab prints the saturation margins at rest
   * - D2
     - Noise is 922 uV against 250 uV. The reset output of the previous stage
       is the bottom-plate level of the stage that amplifies, and the reset
       divider gives its noise a gain of 3.
     - high
     - A per-event noise budget with its conditions. Done so far: sinks
       ratioed to the tail, decoupled bias nodes, Coff of 3 pF. Not yet: the
       reset level with a noise gain of 1 (the unity-gain reset rang), Cc of
       1.6 pF (1.35 pF holds settling at ss_0v95_m20), a sampler near
       90 uV (C1 and C2 doubled took it from 185 to 171 uV at tt_1v00_27).
     - noise at every corner prints each event's share and the last
       decade's part, and fails while a probe has not converged (pending)
   * - D3
     - Forced frames measure the reference gain (1.851), which the top-plate
       parasitics lift above the signal gain that calibration converges on
       (1.812).
     - high
     - ra1 and ra2 are slopes between two D = 0 frames through the real
       sampler, capture and hold; the forced frames' gains print beside them
       as ra1_ref and ra2_ref. Stage 2 carries a copy of stage 1's zero
       switch, which holds its top plates on VCMR in the capture, and a
       top-plate wire estimate for the drawn stage 1's wiring. In both
       stages two of the 40 input units go straight to the summing node
       (Cx), which balances that wiring, so the ratio of reference gain to
       signal gain is 1.0145 to 1.0211 in stage 1 and 1.0097 in stage 2
       (signoff sim radix, tt_1v00_27, 2 samples, commit deb9f7d).
     - radix prints ra1, ra2, ra1_ref, ra2_ref and their ratios
   * - D4
     - THD was judged on the sampler output with a resistor standing in for
       stage 2, while the held sample X1 at ff_1v10_85 showed about -63 dB of
       third harmonic.
     - high
     - thd_db is taken from X1 at the end of h1 with the real stages and
       comparators. The clamp's ramp first cut the third harmonic at ff to
       about -78 dB. At ss_0v95_m20 the stage-2 hold then rang through h1,
       because X0 floats while the clamp ramps and the capture loop's
       feedback factor rose to about 0.9. 1.2 pF from each capture top plate
       to VSS and an earlier clamp bypass mend it (stage-2 hold note).
     - thd at every corner, with the amplitude of X1 printed and checked
   * - D5
     - The settle bench reached residues of 0.35 to 0.43 V and read its final
       value at the end of the phase.
     - medium
     - Residues of 0.44 V are reached or the bench fails, and the final
       value comes from an amplify phase held two more half cycles.
     - settle prints the residue it reached
   * - D6
     - The adc run took 38 to 41 minutes in CI, and the sequencer's 98 cells
       are three quarters of each step.
     - medium
     - Whole-converter rows first in the lock, KLU in the transient decks,
       idle comparator latches in the radix bench, a thd bench that switches
       only in h0 and h1, faults on short checks. A sequencer of 83 cells
       is not taken in, because it pulses T1H and T2H at phase starts.
     - every deck logs its analysis time; adc_runtime stays pending until
       the run takes 20 minutes alone
   * - D7
     - Forced frames cannot be zeroed inside the converter, and a rail left
       on the input corrupts ra1.
     - medium
     - No zeroing switch. The controller presents a zero within +-5 mV, and
       the engine rejects a pair outside a widened radix interval (from the
       fifth pair of each stage) or one whose forced word never changes its
       later decisions.
     - adc runs its forced frames at +5 mV; calbench accepts +-5 mV and
       rejects +15 mV and +30 mV with the radices kept
   * - D8
     - The first word after RSTN was 42 codes off the second at
       ss_0v95_m20.
     - medium
     - Mended with the capture ringing of D1 and the stage-2 hold, and at
       ss_0v95_m20 by stage 2's zero switches, which now hold its floating
       top plates on VCMR in the capture. The two words must agree within 5
       codes at every corner. They differ by 0 codes at tt_1v00_27 and 1.74
       at ss_0v95_m20 (make test on ec8e40e); the deck stopped at
       ff_1v10_85 (pending).
     - adc first_frame_codes, project row first_frame
   * - D9
     - residue_max_v took the peak over all time, switching spikes included.
     - low
     - The largest residue is read at the end of each amplify half cycle.
     - adc residue_max_v
   * - D10
     - The sampler's bootstrapped pull-up did nothing.
     - low
     - Removed, with the plain pull-up kept.
     - thd and the adc bench's first word
   * - P1
     - A D = 0 ratio at one input includes the stage offset, so a true 1.82
       could read 1.72 to 1.92.
     - high
     - Two D = 0 frames at about +60 mV and -60 mV; the slope is the gain
       and the intercept the offset.
     - radix prints ra1, ra2, offset1_mv and offset2_mv
   * - P2
     - A zero window of +-30 mV lets a stage-2 forced residue clip at
       ra = 1.82.
     - high
     - A +-5 mV window, a project row that holds the sampler offset to 5 mV
       at 3 sigma (missed, see E7), and a reject on forced words whose later
       decisions never change.
     - radix smp_offset_mv with the project row sampler_offset (pending);
       calbench rejects +30 mV at ra = 1.82 and +15 mV at ra = 1.90
   * - P3
     - A reject bound drawn at 1.75 and 1.90 rejects half of the good pairs
       at those radices.
     - high
     - The bound is 2 W(k+1) [ra_est - 1.95, ra_est - 1.70] widened by 16
       codes. It applies from the fifth pair of each stage, because from
       1.82 at true radices of 1.90 the first stage-1 error lies up to 1.3
       codes outside it.
     - calbench accepts every pair at true radices of 1.75 and 1.90; its
       model adds no noise
   * - P4
     - A quarter of a pair side cannot keep the cascodes on while the output
       slews 0.62 V.
     - medium
     - The cascodes may cut off while slewing, but F1 and F2 recover within
       15 ns and the loop does not ring afterwards.
     - settle prints the recovery of F1 and F2 after the largest step at
       every corner (pending f12_recovery)
   * - P5
     - The noise table's opamp terms were below their own formula.
     - medium
     - The budget uses gamma nf kT/(beta Cc) for every opamp term, about
       225 uV in all.
     - noise prints each event's share beside the budget
   * - E1
     - The opamp term counted one pair device with gamma of 2/3 and nf of
       1.5. With two devices, gamma near 1.13 and nf of 1.99 the hand
       analysis gives the bench's 630 uV at tt_1v00_27, and the kT/C,
       sampler and reference part alone exceeds 250 uV.
     - high
     - Not built: noise splits each event into kT/C and opamp parts, with
       no split by opamp in amplify and in reset, and no attempt on the
       levers is recorded. The row stays missed (pending noise_in).
     - noise at every corner prints each event's kT/C and opamp parts, but
       gives no figure while a probe has not converged
   * - E2
     - With the divider the opamp's reset noise enters the island charge at
       -0.71, with a unity-gain reset at -1.81. On stage 2 with a 3.2 pF
       reset-only capacitor the capture event rose from 232 to 316 uV.
     - medium
     - The divider stays in both stages, at a reset feedback factor of 0.4 in
       stage 2. The note "Unity-gain reset with a reset-only capacitor at F2"
       records that trial's settling and loop figures, not its noise.
     - noise at every corner, which has no figure yet (pending noise_in)
   * - E3
     - The kit's PSP cards carry induced gate noise with no roll-off and
       cap_cmim a noisy 55 mohm resistance, so eight probes never converge.
       Extracted stage-1 devices count as kT/C, and the capture probe leaves
       out the 1.2 pF shunts.
     - high
     - Not built: noise.sp runs the kit's cards as they are (swign on, MIM
       resistance noisy), judges each probe instead of the summed figure,
       books devices by name and leaves out the shunts (pending noise_in,
       noise_split_stg1).
     - noise at every corner to 100 GHz; a unit test refuses probes whose
       last decade adds 2.1 %, and none feeds a summed record
   * - E4
     - Extracted, SUMN couples 13.9 fF to VB and 6.5 fF to VDD, against 0.2
       and 1.1 fF on SUMP. A 20 mV supply step in amplify at ss_0v95_m20
       moves the residue 0.43 mV, and every bench has an ideal supply.
     - medium
     - Not built: layout/babra_mdac1.py still runs VB and VRN along SUMN but
       VRP and VCMR along SUMP, the input pair is drawn as two separate
       devices, and settle has no supply-step case.
     - none; no bench steps the supply
   * - E5
     - Settling at ss_0v95_m20 read 48.8 to 49.0 ns, 1 ns inside the row, on
       a bench without the 40 fF wire load on each stage output that the
       converter carries (49.01 ns with it).
     - medium
     - settle now holds the converter's wire loads and the sequencer's gate
       netlist. Not built: stage 2's estimates from the drawn stage 1 (E8),
       and F1 and F2 still recover in 29.7 to 31.3 ns at ss_0v95_m20 (pending
       f12_recovery).
     - settle at every corner with stage 1 extracted, 48.76 ns at
       ss_0v95_m20 (make test on 2ba579f)
   * - E6
     - In reset the output sink XM6 has 100 mV of VDS against a saturation
       voltage of 150 to 253 mV, and the reset loop gain falls to 42 to
       58 dB. At ff_1v10_85 the input pair is 11 to 15 mV inside triode.
     - medium
     - XM6 in reset stands as an exception with its figures (note "Output
       sink of the opamp in reset"). Not built: the input pair at ff_1v10_85
       is neither resized nor stated as an exception.
     - stab prints the least margin at rest in amplify, reset and capture,
       and sat_margin_mv, at every corner
   * - E7
     - The sampler-offset row reads X1 in stage-2 forced frames, which
       carries stage 2's reset level. 5 mV at a stage-2 opamp input moved X1
       by 15.5 mV but the stage-1 residue by 0.9 mV, so 97 % cancels.
     - medium
     - Not built: radix still takes smp_offset_mv as the mean X1 of the
       stage-2 forced frames, not X2/ra1, so the row reads stage 2's reset
       level (pending sampler_offset).
     - radix smp_offset_mv, project row sampler_offset over 10 samples
   * - E8
     - Stage 2 assumes 15 fF on its summing node and 30 fF on its output,
       where the drawn stage 1 shows about 100 fF on the summing node and
       88 fF from OUTP to VSS, so radix and adc are optimistic.
     - medium
     - Not built: babra_mdac2 still carries 15 fF on each summing node and
       30 fF on each output. Only its 75 fF top-plate estimate follows the
       drawn stage 1. No pending row holds it.
     - none yet; radix, settle and adc take stage 2 from its schematic
   * - E9
     - The adc run took 4777 s at tt_1v00_27 and 5401 s at ss_0v95_m20, and
       CI about 100 of its 120 minutes. The sequencer's 1042 transistors were
       about 60 % of the cost.
     - medium
     - Not built: no seqtime bench exists, and adc runs the sequencer's gate
       netlist for ten frames instead of its RTL through d_cosim. The run
       took 3134 to 3548 s at reltol 5e-5 (pending adc_runtime).
     - adc logs its analysis time at every corner; make test took 117
       minutes on 8 cores on 20a2e1c (note "Planted faults sharing the
       workers")
   * - E10
     - At ff_1v10_85 the adc deck stopped at 5.635 us, 4.9 ns after PH1 rose,
       with every PSP instance NaN, while FBIT fell through 1 kohm. A capture
       deck with the forcing held stopped the same way at ss_0v95_m20.
     - high
     - At reltol 5e-5 the deck runs through at all three corners. Not built:
       FEN, FSTG and FBIT still ramp over 10 ns through 1 kohm, and the
       instance that first returns NaN is not found (note "Whole-converter
       run stopping at the slow corner").
     - adc at every corner, err_lsb 0.151, 0.182 and 0.153 (make test on
       2ba579f)
   * - E11
     - In the gate netlist at tt the controls switch 1.3 to 2 ns into the
       gap, and T1G, T2G and CINC carry pulses of 0.8 to 1.2 ns. With a 2 ns
       drop of A1RST they move X1 by about 0.3 mV.
     - medium
     - Not built: T1G, T2G, CINC, A1RST and the reference controls are still
       decoded from count windows and the phases. A2RST alone follows PH1
       through kit cells. No seqtime bench exists.
     - none; the sequencer testbench runs the RTL and the gate netlist
       without delays
   * - Q1
     - T1H, T1L, T2H and T2L are the phase and-ed with the comparator's
       latch, which still holds the previous bit as the phase starts, so at
       ss_0v95_m20 about half the words close the wrong reference switch
       first.
     - medium
     - Not built: the four controls are still the phase and-ed with the
       decision, with no wait for a valid comparator output, and no seqtime
       bench prints the comparator-to-switch delay.
     - none; no bench times the reference switches against the comparators
   * - Q2
     - One delay per phase in a co-simulation moves A1RST, T1G and CAPA
       together at the end of h1, which brings back the sampling race that
       was mended, and benches share no results to take delays from.
     - high
     - Not built: no co-simulation, delay table or seqtime bench, so adc
       keeps the gate netlist's own delays. Local break-before-make gates
       keep TG in both MDACs, and CAP in stage 2, open until RST has fallen.
     - none; the sequencer testbench checks the windows, not their delays
   * - Q3
     - Without the 1.2 pF capture shunts the capture loop runs at a feedback
       factor near 0.9 until the clamp bypass closes, and rang at 120 MHz
       (-50.5 dB). A capacitor switched at F2 leaves its plate floating near
       -0.45 V.
     - high
     - The shunts stay at 1.2 pF and no capacitor is switched at F2, so no
       plate floats. Not built: a stab capture case with SP and SN on the
       clamp's current source. stab drives them through 100 ohm.
     - thd at every corner, -83.8, -79.8 and -76.2 dB (make test on
       2ba579f); stab's stage-2 capture loops
   * - Q4
     - The noise levers add in power, so all of them give 471 uV at
       ff_1v10_85 only with 0.17 mW where 0.12 mW is left. Without that, ff
       reads 487 to 508 uV and SNDR 54.85 to 55.2 dB.
     - medium
     - Not built: no lever is taken and no measured power breakdown or noise
       split by opamp exists. The model bench carries the noise bench's
       estimate, and sndr_cal misses at every corner (pending sndr_cal).
       power_mw holds the sequencer, because adc still runs its gate netlist.
     - adc power_mw, 1.82 mW at tt_1v00_27 (make test on 2ba579f); noise
       without a figure (pending noise_in)
   * - Q5
     - The plan's own factors give 1452 s at tt and 1641 s at ss, over 20
       minutes, from base times taken three runs at once. The CM2 fault,
       aimed at the whole model bench, costs three more model runs.
     - low
     - adc_runtime stays pending until the run takes 20 minutes alone. The
       CM2 fault is aimed at modelgain, which runs the stage-2 block run of
       the model bench alone, under the project row model_gain_stg2 in
       signoff/babra_gain.toml.
     - adc logs its analysis time; modelgain with the CM2 patch reads a
       stage-2 gain of 2.10 at tt_1v00_27
   * - S1
     - At ff_1v10_85 the comparator offset spans -10.1 to +8.6 mV (3 sigma).
     - high
     - CML of 0.30 to 0.37 V, larger preamp sinks, 114 kohm loads.
     - cmp_offset at all three corners, 30 samples
   * - S2
     - At ss_0v95_m20 the whole converter settles stage 1 in 51.2 ns, since
       A2RST rose 2.5 ns after PH1.
     - low
     - A2RST from PH1 through kit cells, stage-2 reset factor 0.4.
     - settle with the sequencer's gate netlist, X1 of 0.37 and 0.48 V
   * - S3
     - The datasheet gave no RSTN timing against the clock, and gave RDY one
       half cycle too long.
     - medium
     - Datasheet: RSTN rises while PH2 is high; RDY is high for three half
       cycles.
     - sequencer testbench, RDY checked every half cycle
