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

The whole converter runs in transistors at three corners, the opamp, sampler
and benches have been redesigned after the review of the first cut, and the
stage-1 MDAC is drawn. Figures are from `make test` on a clean clone of commit
f7352c0 (the schematic, with junction areas and estimated wire loads) unless a
row names another run; the commits after it change documents only. Every miss
stands in `signoff/pending` with its reason.

| Row (limit) | tt_1v00_27 | ss_0v95_m20 | ff_1v10_85 | Bench, figure | Status |
|---|---|---|---|---|---|
| Largest conversion error, 10-bit LSB (1 at most) | 0.12 | run stops at 3.13 us | 1.75 | adc, err_lsb | missed at ss and ff |
| Power, mW (2 at most, typical only) | 1.81 | | | adc, power_mw | met |
| First word against the second, codes (5 at most, project row) | 0 | run stops | 12.4 | adc, first_frame_codes | missed at ss and ff |
| Stage-1 signal gain (1.75 to 1.90, 10 samples a corner) | 1.816 to 1.818 | 1.815 to 1.819 | 1.814 to 1.817 | radix, ra1 | met |
| Stage-2 signal gain (1.75 to 1.90, 10 samples a corner) | 1.815 to 1.818 | 1.816 to 1.818 | 1.814 to 1.816 | radix, ra2 | met |
| Sampler offset at X1, mean +-3 sigma, mV (+-5, project row) | -13.5 to +12.8 | sigma 3.9 | sigma 4.7 | radix, smp_offset_mv | missed |
| Stage-1 settling to 0.1 %, ns (50 at most), schematic | 34.6 | 47.1 | 35.3 | settle, ts_ns (signoff sim on commit a8ec6b0) | met |
| Stage-1 settling, ns, extracted layout (signoff sim, commit ef30813, opamp before a8ec6b0) | 35.75 | 50.47 | 26.86 | settle in babra_mdac1.toml | missed at ss |
| Sampler THD on X1, dB (-66 at most) | -82.6 | -80.0 | -76.8 | thd, thd_db (signoff sim on commit a8ec6b0) | met |
| Comparator offset, mean +-3 sigma, mV (+-8, 30 samples) | -4.64 to +3.56 | | | cmpos, offset_mv | met |
| Input-referred noise, uV rms (250 at most) | operating point fails | 554, not converged | 715, not converged | noise, vn_uv | missed |
| Phase margin, worst loop, deg (60 at least) | 65.6 | 70.6 | 62.4 | stab, pm_deg (signoff sim on commit a8ec6b0) | met |
| Bias start-up, % of working point (95 to 105) | 99.9 to 100.0 | 99.9 to 100.0 | 99.9 to 100.0 | startup, iref_pct | met |
| Calibrated SNDR and SFDR, model radix agreement, calibration engine rows | | | | model, cal benches | not built |

Other figures of the same run: stage 2's forced frames give a reference gain
of 1.854 to 1.859, 2.2 % above its signal gain, as the top-plate parasitics
predict; stage 1's spread wider (1.831 to 1.902), because its forced frames
are the first after reset. The adc bench calibrates to ra1 1.817 and ra2 1.816
at typical, within 0.1 % of the radix bench, with 6354 codes per volt and a
largest settled residue of 0.387 V. The planted comparator fault is caught by
cmp_offset. Before commit c24e935 the thd run at ss_0v95_m20 read -50.5 dB
with its amplitude check off, because stage 2 rang in h1 (stage-2 hold note).
The adc run at typical took 77 minutes of analysis and 35,419 time
points, and the whole of `make test` 89 minutes on 8 cores, both with other
runs on the machine.

The drawn stage 1 (layout/babra_mdac1.py, 891.6 x 176.8 um, 1910 fF of
wiring on commit ef30813) has no DRC error and matches its schematic in
signoff's LVS. `signoff run signoff/babra_mdac1.toml -j 2` on commit dd208bd
ends SIGNOFF OPEN, with settle_stg1 missed only at ss_0v95_m20. From that commit on, every bench of the converter that holds
stage 1 simulates its extracted netlist, and its schematic has no estimated
wire loads. The schematic figures in the table above are from the earlier
full run and have not been repeated on the extracted stage at every corner.

Each bench that holds stage 1 was run once at tt_1v00_27 on commit ef30813
with `signoff sim signoff/babra.toml BENCH --corner tt_1v00_27`, with and
without `--schematic` (radix on its first mismatch sample only). The adc bench
was only started, to see that its deck reads the extracted netlist. The
extracted stage makes every run slower:

| Bench | Extracted | Schematic | Time, extracted | Time, schematic |
|---|---|---|---|---|
| settle | ts_ns 35.76, 35.59 | ts_ns 35.31, 34.57 | 375 s | 207 s |
| radix | ra1 1.8087, ra1_ref 1.9368, ra2 1.8170 | ra1 1.8168, ra1_ref 1.8596, ra2 1.8171 | 505 s | 295 s |
| thd | thd_db -86.1 | thd_db -83.9 | 683 s | 493 s |
| stab | pm_deg 60.24 at least | pm_deg 60.93 at least | 5.0 min | 2.6 min |
| noise | stops: the residue2 operating point leaves X0 at 0.399 V | no value: 8 probes not converged | 10.4 min | 3.3 min |

Times are the analysis times in the logs, or the wall time where a log gives
none, with one other run of ours and other users' runs on the machine. The
stab bench still breaks stage 1 on its schematic network, so only stage 2's
loops see the extracted stage, as their load.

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
tests, draws the stage-1 MDAC, then runs `signoff run` on both configurations,
signoff/babra.toml for the converter and signoff/babra_mdac1.toml for the drawn
stage 1, and prints `signoff/pending`. The other targets are:

| Command | What it does |
|---|---|
| `make sim CORNER=ss_0v95_m20` | every bench of the converter at one corner |
| `make layout` | draws build/layout/babra_mdac1.gds with layout/babra_mdac1.py, runs the kit's KLayout DRC on one thread, then LVS and extraction through `signoff extract` |
| `make cal`, `make model-check`, `make sndr` | not built yet; they stop with a message |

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
| rtl/, syn/ | the sequencer in SystemVerilog, its Yosys script and the writer of its SPICE netlist |
| layout/ | the klayout.db script that draws the stage-1 MDAC |
| benches/ | ngspice decks, one a bench, and the generators of their control waveforms |
| measure/ | measurement scripts run after the decks |
| tests/ | tests of the measurements, the sequencer testbench, the planted faults and the crossed corners |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the crossed corners, the layout picture and notes on design failures |
