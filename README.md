# BABRA

BABRA is a telemetry ADC for the 1.0 V always-on rail of an IHP SG13G2
power-management chip. It is a two-stage pseudodifferential algorithmic
converter: 1 MS/s from an 8 MHz two-phase clock, 13 decisions of nominal radix
1.82, 0.8 Vpp differential full scale, 0.95 to 1.10 V and -20 to 85 C. No switch
in it is boosted or floating. Every opamp output drives the next stage's
sampling capacitors directly and is reset to VCMR instead of being disconnected
(opamp-reset switching), and each stage is a half-reference MDAC, so input and
reference see the same capacitor and one radix describes the stage. The two
radices are measured with forced frames and the code is rebuilt with them.

```
           +---------+ X0   +---------------------+  X1, X3, ...  +---------------------+
 VINP ---->|   SMP   |----->| stage 2 (mdac2)     |-------------->| stage 1 (mdac1)     |
 VINN ---->| R input |      | captures X0 on Cin  |<--------------|                     |
           +---------+      +---------------------+  X2, X4, ...  +---------------------+
               |                  |  A2 out                              | A1 out
             CMP0            CMP2P, CMP2N                           CMP1P, CMP1N
               |                  |                                      |
               +----------------> babra_seq (PH1, PH2, RSTN, FEN, FSTG, FBIT) ---> RAW[12:0], RDY
   babra_bias (constant gm with start-up) feeds every opamp and preamp
```

## Results

The whole converter runs in transistors at three corners, with stage 1
simulated from the extraction of its layout and the other blocks from their
schematics (junction areas and estimated wire loads). Figures are from
`make test` on a clean clone of commit 20a2e1c (117 minutes on 8 cores, see
adc_runtime in `signoff/pending`). The commits after it change documents, the
calibration testbenches' shared include (calbench reran with no failure), a
spectrum plot, calflow's time limit, and move the CM2 fault with its row to
signoff/babra_gain.toml, which passed on its own (SIGNOFF PASS, 6.5 minutes on
3 cores). Every miss stands in `signoff/pending` with its reason.

| Row (limit) | tt_1v00_27 | ss_0v95_m20 | ff_1v10_85 | Bench, figure | Status |
|---|---|---|---|---|---|
| Largest conversion error, 10-bit LSB (1 at most) | 0.151 | 0.182 | 0.153 | adc, err_lsb | met |
| Power, mW (2 at most, typical only) | 1.82 | | | adc, power_mw | met |
| First word against the second, codes (5 at most, project row) | 0 | 1.75 | 0.33 | adc, first_frame_codes | met |
| Stage-1 signal gain (1.75 to 1.90, 10 samples a corner) | 1.807 to 1.809 | 1.808 to 1.810 | 1.803 to 1.805 | radix, ra1 | met |
| Stage-2 signal gain (1.75 to 1.90, 10 samples a corner) | 1.815 to 1.818 | 1.816 to 1.818 | 1.812 to 1.815 | radix, ra2 | met |
| Sampler offset at X1, mean +-3 sigma, mV (+-5, project row) | -6.93 to +7.01 | -6.52 to +6.83 | -7.81 to +7.03 | radix, smp_offset_mv | missed (signoff judges tt; ss and ff from the same run's samples) |
| Stage-1 settling to 0.1 %, ns (50 at most), extracted | 33.53 | 48.76 | 34.46 | settle, ts_ns | met |
| Sampler THD on X1, dB (-66 at most) | -83.8 | -79.8 | -76.2 | thd, thd_db | met |
| Comparator offset, mean +-3 sigma, mV (+-8, 30 samples a corner) | -4.24 to +3.48 | -5.54 to +2.32 | -6.92 to +6.24 | cmpos, offset_mv | met |
| Input-referred noise, uV rms (250 at most) | no figure | no figure | no figure | noise, vn_uv | missed (632, 560 and 728 uV to 100 GHz, not converged) |
| Phase margin, worst loop, deg (60 at least) | 64.6 | 69.8 | 61.5 | stab, pm_deg | met |
| Bias start-up, % of working point (95 to 105) | | 99.93 (least) | | startup, iref_pct | met at every corner |
| Model stage-1 gain against the whole converter, % (0.3 at most) | 0.0113 | 0.0130 | 0.0225 | model, ra1_agree_pct | met |
| Calibrated SNDR, 50 kHz full-scale sine, dB (55 at least), model | 52.90 | 53.95 | 51.67 | model, sndr_db | missed (the noise estimate alone keeps it below 55 dB) |
| Calibrated SFDR, dB (72, stretch), model | 77.46 | 79.61 | 73.82 | model, sfdr_db | met (stretch, gates nothing) |
| Stage-2 gain that the model takes (1.75 to 1.90, project row) | 1.8162 | 1.8169 | 1.8138 | modelgain, gain2 | met |
| Calibration testbench failures (0) | 0 | | | calbench, failures | met |
| Engine outputs unknown after reset (0) | 0 | | | calreset, unknown_outputs | met |
| Engine after the stock OpenROAD flow: route violations (0), worst setup and hold slack at the slow and fast corners with a 5 % derate, ns | 0, +8.29, +0.109 | | | calflow | met |

The calibration engine (rtl/babra_cal.sv) and the real-number model
(rtl/babra_adc_model.sv) are described in the datasheet's Calibration section
and in doc/model.rst. The model bench takes every parameter from block runs at
its corner, and the converter's stage-1 gain from two stage-2 forced frames of
the whole transistor converter. The calibrated SNDR misses its row at every
corner, because the model carries the noise bench's estimate (632 uV at
tt_1v00_27), which alone keeps a full-scale sine below 55 dB. The planted
update-sign fault of the engine is caught by cal_bench, and twelve CM2 units
in stage 2 by model_gain_stg2 (signoff/babra_gain.toml).

Each MDAC now sends two of the 40 units on its input straight to the summing
node (Cx). They carry the signal but no reference, so they balance the
charge that the top plates' wiring and switches take from the reference, and
the ratio of reference gain to signal gain fell from 1.059 to about 1.01. The
calibrated code has 6456 codes per volt at typical (6590 nominal), where it
had 6128. The planted comparator fault is caught by cmp_offset.

The comparator stores its latch-side plates at 0.30 to 0.37 V and has larger
preamp sinks, so its offset holds at every corner (note "Comparator offset at
the fast corner").
The cmpos deck runs at reltol 5e-5, because at 1e-4 a latch that
regenerates slowly from balanced inputs while its comparator stores stopped
single runs on 'timestep too small'. The adc deck, which stopped at
tt_1v00_27 at 2e-4, runs at 5e-5 as well. The adc runs took 3087 s
(tt), 3495 s (ss) and 3051 s (ff) of analysis, three at once beside the
other benches.

The settle bench drives stage 1's controls from the sequencer's gate netlist
and runs a residue near 0.37 V beside the largest ones. Stage 2's reset,
which the mapped netlist let rise 2.5 ns into PH1 at ss_0v95_m20, now follows
PH1 through kit cells within 0.26 to 0.92 ns, and stage 2's reset feedback is
0.4 (note "Stage-1 settling late in the whole converter at the slow
corner").

The drawn stage 1 (layout/babra_mdac1.py, 878.2 x 176.8 um) has no DRC
error and matches its schematic in signoff's LVS, its extracted settling is
met at every corner (33.51, 48.63 and 34.68 ns in
signoff/babra_mdac1.toml), and the planted open is caught by LVS.

![Stage-1 MDAC layout](doc/layout.png)

## Use

Set-up needs the tools of this machine on the path (ngspice 45, Yosys with
read_slang, Icarus Verilog, Python 3 with NumPy, and a Python with the klayout
module in `$PYTHON_EXE`) and the ihp-sg13g2 kit under `$PDK_ROOT`. The check of
the whole project, which CI runs, is:

```
make test
```

It rebuilds the sequencer netlist from its RTL, runs the sequencer's
self-checking testbench on the RTL and the gate netlist, runs the measurement
tests, draws the stage-1 MDAC, then runs `signoff run` on every configuration:
signoff/babra.toml for the converter, and on two cores beside it, one after the
other, signoff/babra_gain.toml for the stage-2 gain that the model takes with
its planted CM2 fault, and signoff/babra_mdac1.toml for the drawn stage 1. It
prints `signoff/pending` last. The other targets are:

| Command | What it does |
|---|---|
| `make sim CORNER=ss_0v95_m20` | every bench of the converter at one corner |
| `make layout` | draws build/layout/babra_mdac1.gds with layout/babra_mdac1.py, runs the kit's KLayout DRC on one thread, then LVS and extraction through `signoff extract` |
| `make cal` | calibrates the model with the engine in Icarus and prints the converged radices; `PLUSARGS="+ra1=1.76 +ra2=1.88 +vin=0.003"` sets the model and its held input |
| `make model-check CORNER=ff_1v10_85` | the model bench at one corner: block runs, the converter's stage-1 gain, the model calibrated by the engine, SNDR and SFDR |
| `make sndr CORNER=ff_1v10_85` | a 65536-point model spectrum and a code-density DNL and INL, recorded in doc/sndr/CORNER.txt, failures too |
| `make doc/sndr/ff_1v10_85.png` | the spectrum of the last `make sndr` at that corner, drawn with matplotlib (`python3 -m pip install matplotlib`) |
| `make calflow` | the engine through the stock OpenROAD flow into build/calflow, with its slack and violations (about 13 minutes on 2 cores) |

The crossed corners (ss at 85 C, ff at -20 C and 0.95 V, sf, fs, and the
resistor and capacitor corners against the opposite MOS corner) are run by hand
with `signoff sim tests/crossings/crossings.toml BENCH --corner NAME`; their
results are in doc/crossings.rst.

`signoff` is the sign-off tool this project needs; it is installed on the
machine and is not part of the project. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level babra_adc |
| rtl/, syn/ | the sequencer, the calibration engine and the real-number model in SystemVerilog, the sequencer's Yosys script and SPICE writer, the engine's OpenROAD flow |
| layout/ | the klayout.db script that draws the stage-1 MDAC |
| benches/ | ngspice decks, one a bench, and the generators of their control waveforms |
| measure/ | measurement scripts run after the decks |
| tests/ | tests of the measurements, the sequencer and calibration testbenches, the planted faults and the crossed corners |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the model bench, the crossed corners, the model spectra, the layout pictures and notes on design failures |
