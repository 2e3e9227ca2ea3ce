First word at the slow corner
=============================

What failed
-----------

The adc row of the run of make test on commit 5b9a776 read the first word after
RSTN 9.99 codes away from the second at ss_0v95_m20, against the row's 5 codes.
Both words convert the same +0.3 V input. tt_1v00_27 read 0 codes and
ff_1v10_85 1.0.

We ran a copy of the adc deck that stops at 5.16 us, after the second word, and
saves the sampler, stage, opamp, comparator and bias nodes. The deck was written
by `signoff sim signoff/babra.toml adc --corner CORNER --out build/runs/NAME`,
stopped once its deck was there, and the copy was run as
`HOME=build/runs/NAME/spice ngspice -b short.sp` in the corner's folder. With
only two normal words the post script cannot calibrate, so the codes below use
the nominal radix 1.82 on both stages.

===========  =========  ===============  ===============  ==========
Corner       Commit     Word at 4005 ns  Word at 5005 ns  Codes
===========  =========  ===============  ===============  ==========
ss_0v95_m20  1d08e6b    1101011011000    1101011001111    9.68
tt_1v00_27   1d08e6b    1101011010100    1101011010100    0
===========  =========  ===============  ===============  ==========

The runs are build/runs/first-adc-ss and build/runs/first-adc-tt.

Cause
-----

We compared every saved node at the end of each half cycle of the first frame
(h0 at 3130 ns) with the same half cycle one frame later. At ss_0v95_m20 the
held sample X1 at the end of h1 was 1.65 mV larger in the first frame, and the
error then grew by about ra1 ra2 every two half cycles along the residues.
Everything that sets X1 was the same in both frames:

- X0 at the end of h0 within 0.16 mV, and at the end of h1 within 0.01 mV
- the stage-2 summing nodes, G nodes and Cin top plates within 0.1 mV
- VB within 0.17 mV (352.05 mV at 3130 ns, 351.88 mV at 4130 ns)

The stage-2 Cs top plates (TOPP, TOPN) were not. No switch holds them from the
end of h12 to the end of h1. They are left on VRP or VRN while stage 1 amplifies
X12, and when stage 1 resets, its output steps down to about 0.1 V and takes the
top plates with it, by nearly as much as the last residue was above the reset
level.
In h1 stage 2 captures X0, so its summing nodes are virtual grounds at about
0.1 V, and an off XMTG whose top-plate side is 0.25 to 0.3 V below ground
conducts from the summing node into the top plate.

===========  =====  ======  ======  ===================================
Corner       Frame  TOPP    TOPN    Output rise / X0 step (P, N)
===========  =====  ======  ======  ===================================
ss_0v95_m20  0      +99 mV  -69 mV  1.0245, 1.0568
ss_0v95_m20  1      -247    -302    1.0250, 1.0660
tt_1v00_27   0      -27     +62     1.0233, 1.0488
tt_1v00_27   1      -198    -199    1.0292, 1.0615
===========  =====  ======  ======  ===================================

The levels are at the end of h1. Between RSTN and the first frame the stages
run once on what the clamped sampler leaves, so their last residue, and with it
the top-plate levels, differ from those after a conversion of +0.3 V. At
tt_1v00_27 both halves leaked alike in the second frame (each output about 3 mV
higher), which cancels in X1. At ss_0v95_m20 TOPN sat 55 mV lower than TOPP.
The leakage of the off switch rises steeply with that voltage, so the N half
took far more charge and gained 0.9 % where the P half gained 0.05 %, and X1
moved by 1.65 mV. Because the top-plate levels follow the previous
conversion's last residue, the same leakage also reaches every later word.

Fix
---

Stage 2 already carries a zero switch (XMTZ, 2 um) on each top plate, as a dummy
of stage 1's zero switch so that both stages have the same top-plate load. Its
gate now takes CAP instead of VSS, so the top plates are held on VCMR through
the capture and the off XMTG sees no voltage across it. CAP falls half a
nanosecond into the gap after h1, and TH and TL first close in the PH1 of h2.
The switch, and with it the top-plate load, is unchanged.

===========  =========  ===============  ===============  ==========  ================
Corner       Commit     Word at 4005 ns  Word at 5005 ns  Codes       X1, frame 0 - 1
===========  =========  ===============  ===============  ==========  ================
ss_0v95_m20  6260fa2    1101011011000    1101011011000    0           -0.17 mV
tt_1v00_27   6260fa2    1101011010100    1101011010100    0           -0.07 mV
ff_1v10_85   6260fa2    1101011001100    1101011001100    0           -0.03 mV
===========  =========  ===============  ===============  ==========  ================

The runs are build/runs/first-fix1-ss, first-fix1-tt and first-fix1-ff, made the
same way as those above. With the fix the top plates end h1 at 102.5 mV at
ss_0v95_m20 in both frames, and the second frame's X1 is 294.5 mV, where it
was 292.7 mV before.

The thd bench, whose X1 is read at the end of the same capture, gave -80.17 dB
at ss_0v95_m20 and -76.41 dB at ff_1v10_85 with the fix (`signoff sim
signoff/babra.toml thd --corner CORNER --out build/runs/first-fix1-thd-ss` and
first-fix1-thd-ff, commit 6260fa2), against -80.3 dB and -76.4 dB in the run of
make test on commit 5b9a776.

Whole converter
---------------

The run of make test on commit ec8e40e, which holds the fix together with the
Cx units of both MDACs, read the calibrated first word 0 codes from the second
at tt_1v00_27 and 1.74 codes at ss_0v95_m20, with err_lsb 0.224 and 0.214 LSB.
The adc deck stopped on 'timestep too small' at ff_1v10_85 (adc_ss_timestep
note), so that corner has no figure. The break-before-make between CAP falling
and TH and TL closing was taken from the sequencer and not measured.
