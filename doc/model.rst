Model bench
===========

The real-number model (rtl/babra_adc_model.sv) takes its parameters from
block runs at the corner, and is checked against the whole transistor
converter on the stage-1 signal gain. The model bench
(benches/model_bench.py, bench ``model``) does both in one command at each
corner, then calibrates the model with the engine (rtl/babra_cal.sv) in Icarus
and converts a full-scale sine.

Block runs
----------

Each block run is one of the project's decks, written out with the corner's
header and netlist from signoff and measured by the deck's own post script.
The drawn stage 1 comes from its extraction, whose inner nets are named
``xap_nb`` where the schematic has ``xap.nb``, so the bench renames those
probes and nodesets.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - What it gives
     - Plusargs
   * - radix
     - benches/radix.sp
     - each stage's gain from two D = 0 frames at +-60 mV, its intercept,
       its reference gain from forced frames, X1 of the stage-2 forced frames
     - ra1, ra2, os1, os2, gref1, gref2, smp_os
   * - settle
     - benches/settle.sp
     - stage 1's residue at the end of amplify against its final value,
       three steps up to 0.44 V
     - set1, set2
   * - noise
     - benches/noise.sp
     - sampled noise power of each event
     - nx1, n1, n2
   * - thd
     - benches/thd.sp
     - X1 over one period of the 50 kHz sine
     - k2, k3
   * - converter
     - benches/model_adc.sp
     - the converter's stage-1 gain (below)
     - none, it is the reference

The parameters are mapped as follows:

- The model takes the settling share off the whole residue, while the radix
  deck reads its residues at the end of amplify. The radices and offsets are
  therefore divided by 1 - set, so the model's stage gain equals the
  measured one.
- The largest settling share of the three settle steps is used for both
  stages, because no deck measures stage 2's settling alone.
- nx1 is the capture, the sampler island and the hold together, n1 the
  residue that stage 1 makes (residue1, resall) and n2 the residue that
  stage 2 makes (residue2, holdall). All three are scaled up together when
  needed, so the model's input-referred noise over residues 2 to 11 with its
  own radices is never below the noise deck's vn_uv. Where the noise deck
  refuses to sum because the last decade is too large, we use its estimate
  integrated to 100 GHz, and the bench prints noise_converged = 0.
- k2 and k3 come from the second and third harmonics of X1. Each keeps its
  full magnitude, and its sign is that of its part in phase with the
  fundamental.
- os_cmp stays 0, since the bench runs no comparator offset deck.

Whole converter
---------------

The converter deck starts from an operating point with RSTN low, so the bias
and every reset level are settled at once. RSTN rises in the first PH2
(97.5 ns) with FEN and FSTG high, so the first h15 latches a stage-2 forced
frame and stage 1 samples X1 with D = 0 in the two frames that follow. The
input is +20 mV for the first capture and -20 mV from h2 of the first frame.
The run stops at 2191 ns, after h2 of the second frame. X1 is read 1 ns
before the end of h1 and X2 1 ns before the end of h2, and
ra1_conv = (X2+ - X2-)/(X1+ - X1-).

Model
-----

The model's own stage-1 gain is fitted in the same way, from the same two
frames (+mode=gain in benches/model_tb.sv), with its noise off because the
converter's transient is noiseless. ra1_agree_pct is
100 |ra1_model - ra1_conv| / ra1_conv. The testbench reads the stage
outputs inside the model (out2 at the end of h1, out1 after it).

For the spectrum, the engine calibrates the model at zero input (start is
held until done), four codes are dropped, and 16384 codes of a 0.399 V peak
differential sine at 819/16384 MHz (49.99 kHz) are recorded. The record is
coherent, so no window is used. With 4096 codes the noise in a single bin
moved the third harmonic by about 2 dB at ff_1v10_85 (SFDR 71.5 dB against
73.8 dB with 16384 codes). SNDR counts every bin but DC and the tone,
and SFDR takes the largest of them. The noise seed is the corner's sample
seed, 1 without mismatch.

``make sndr CORNER=...`` runs the same conversion on 65536 codes at 3277
cycles (50.003 kHz) with the parameters of the last model-check at that
corner, adds a code-density DNL and INL on a 10-bit grid of the sine's own
range, and records the figures or the failure in doc/sndr/CORNER.txt. The
circuit noise blurs the histogram near the sine's peaks, so 1 % of the bins
at each end are left out and the INL is taken from its best-fit line.
``MODEL_LOG=...`` points it at a saved model-check log, because every
``signoff sim`` of the model bench empties the bench's folder.

``modelgain`` runs the radix deck alone and prints gain2, the stage-2 gain
that the model takes. The planted fault tests/faults/cm2_units.patch gives
stage 2 twelve CM2 units, and the project row model_gain_stg2 (1.75 to 1.90)
catches it.

Results
-------

The model bench ran at each corner through ``signoff sim`` with its five
ngspice runs three at once (MODEL_JOBS=3 at tt_1v00_27 and ss_0v95_m20, 2 at
ff_1v10_85). The ss_0v95_m20 and ff_1v10_85 runs recorded 4096 codes, so
their 16384-code figures below come from the model step alone
(``--parameters``) with the parameters that those runs printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v00_27
     - ss_0v95_m20
     - ff_1v10_85
   * - Converter stage-1 gain, ra1_conv
     - 1.80813
     - 1.80946
     - 1.80414
   * - Model stage-1 gain, ra1_model
     - 1.80792
     - 1.80923
     - 1.80455
   * - ra1_agree_pct (0.3 at most)
     - 0.0113
     - 0.0130
     - 0.0225
   * - Noise deck, uV (not converged, to 100 GHz)
     - 632.0
     - 559.5
     - 728.0
   * - sndr_db, 16384 codes (55 at least)
     - 52.90
     - 53.95
     - 51.67
   * - sfdr_db, 16384 codes (72, stretch)
     - 77.46
     - 79.61
     - 73.82
   * - sndr_db and sfdr_db, 65536 codes (make sndr)
     - 52.92, 80.96
     - 53.96, 83.47
     - 51.69, 76.37
   * - DNL and INL, 10-bit LSB (make sndr)
     - 0.76, 0.54
     - 0.65, 0.50
     - 0.61, 0.56
   * - gain2 (project row, 1.75 to 1.90)
     - 1.8162
     - 1.8169
     - 1.8138

The SNDR row is missed at every corner, because the model carries the noise
deck's estimate, which alone keeps a full-scale sine below 55 dB. CPU time of
the ngspice runs, in seconds:

.. list-table::
   :header-rows: 1

   * - Run
     - tt_1v00_27
     - ss_0v95_m20
     - ff_1v10_85
   * - converter
     - 530.9
     - 617.0
     - 521.2
   * - noise
     - 332.5
     - 505.6
     - 90.0
   * - thd
     - 259.8
     - 300.0
     - 233.4
   * - radix
     - 169.8
     - 183.8
     - 194.3
   * - settle
     - 215.4
     - 255.2
     - 228.0
   * - Total
     - 1508.4
     - 1861.6
     - 1266.9

In make test on a clean clone of commit 20a2e1c, with every bench of the
converter beside it, the bench gave the same ra1_agree_pct, sndr_db and
sfdr_db at all three corners as the table (16384 codes), and took 1645 s,
1902 s and 1371 s of ngspice CPU time at tt_1v00_27, ss_0v95_m20 and
ff_1v10_85, the converter run 582 s, 630 s and 577 s of them.

The model step in Icarus took 32.8 s at tt_1v00_27 with 16384 codes, and
make sndr took about 110 s a corner. modelgain took 197 s at tt_1v00_27
(gain2 1.8162), and 199 s with the CM2 fault applied to a copy (gain2 2.1025,
so model_gain_stg2 is missed).
