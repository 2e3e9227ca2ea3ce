Stage-1 settling late in the whole converter at the slow corner
===============================================================

What failed
-----------

With opamp-reset switching, stage 2's reset is the step that stage 1
amplifies. In the whole converter at ss_0v95_m20 the sequencer raised A2RST
2.47 ns after PH1, and stage 1's residue settled to 0.1 % in 51.21 ns, against
the specification's 50 ns. The run was a deck of babra_adc written by hand on
commit 189e7c7 (stage 1 extracted, supply ramp, RSTN released in PH2, input
+0.39 V through 1 kohm, X1 = 0.367 V, the h2 of the first full frame
stretched by 300 ns, steps of 0.2 ns at most; build/inv/conv/conv2). With
ideal references it read 50.66 ns.

The settle bench had passed (48.80 ns at X1 = 0.37 V) for two reasons. It
drove the switches from PWL sources, with stage 2's reset 0.2 ns after PH1.
Its sampler stand-in also stepped back to the input at the start of h2, before
stage 2's capture switches opened, and that step kicked stage 2's summing
nodes toward its reset level. The real sampler leaves VCMR slowly.

The bench now takes its controls from the sequencer's gate netlist and ramps
the stand-in back over h2. On commit 189e7c7 at ss_0v95_m20 it reads 51.15 ns
at X1 = 0.37 V and 51.77 and 51.61 ns at X1 = +-0.48 V
(`signoff sim signoff/babra.toml settle --corner ss_0v95_m20`).

Cause
-----

A2RST came from an o21ai_1 whose PH1 input was LAT1, the inverted clock that
also drives the three comparator latches, and whose output rose through two
series PMOS into stage 2's reset switches and the storage switches of two
comparators. Stage 2's reset loop crosses at 27.5 MHz at ss_0v95_m20, so
stage 1's residue follows a ramp of some 20 ns, and each nanosecond of delay
before it starts costs about a nanosecond of settling.

Fix
---

- A2RST is now a NAND of PH1 and the window, a NAND with the reset window, and
  an 8x buffer, all kit cells instantiated in the RTL. It rises 0.92 ns after
  PH1 at ss_0v95_m20.
- Stage 2's reset divider has XMRG at 6 um, a feedback factor of about 0.4
  instead of 1/3. The differential reset loop now crosses at 32.5 MHz with
  72.9 deg at ss_0v95_m20 and at 33.6 MHz with 77.5 deg at ff_1v10_85 (stab),
  and the reset level carries 2.5 opamp offsets instead of 3.

Trials on copies of the bench deck, run by hand with ngspice, at ss_0v95_m20, X1 = 0.37 V, with the
ramping stand-in (51.15 ns as built):

=======================================================  =====================
Change                                                   ts_ns
=======================================================  =====================
A2RST from a PWL source 0.2 ns after PH1                 48.51
buffer_8 after the mapped o21ai_1 (A2RST at 1.32 ns)     49.40
NAND, NAND and buffer_8 from PH1 (A2RST at 0.78 ns)      48.81
the same, divider feedback factor 0.4, 0.45 and 0.5      48.05, 48.08, 48.28
reset switches XMRO and XMRG twice and four times wider  52.44, 60.45
summing-node reset switch twice and four times wider     51.67, 52.03
=======================================================  =====================

Wider reset switches sped the first part of the reset but left a slower tail.
On the first version of the deck, whose stand-in stepped back (49.28 ns), T1G
closing 1.6 ns before PH1 gave 49.39 ns, and A2RST rising 1.5 ns before PH1
moved the final residue by 0.5 mV, because stage 1 had not yet sampled X1.

Result
------

On the repaired circuit, `signoff sim signoff/babra.toml settle --corner
ss_0v95_m20` reads 48.24, 48.76 and 48.56 ns. The whole-converter deck reads
48.61 ns, with X1 and the final residue unchanged (build/inv/conv/conv3). The
listed misses do not grow: at tt_1v00_27 the noise bench's estimate is
632.0 uV (634.1 uV before), and the sampler offset of the radix bench over 10
samples spans -6.93 to +7.01 mV (-7.82 to +7.86 mV before), from `signoff sim`
of each bench at that corner.
