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

This is the first cut: the whole converter runs in transistors and converts at
typical, and every transistor row has its bench. Figures are from the
schematic with junction areas and estimated wire loads (no layout is drawn
yet), each from the `signoff sim` runs named below the table. The model, the
calibration engine and the layout are not built; their rows stand in
`signoff/pending`, with every figure below that misses.

| Row (limit) | tt_1v00_27 | ss_0v95_m20 | ff_1v10_85 | Bench, figure | Status |
|---|---|---|---|---|---|
| Largest conversion error, 10-bit LSB (1 at most) | 0.81 | 4.78 | 0.61 | adc, err_lsb | missed at ss |
| Power, mW (2 at most, typical only) | 1.49 | | | adc, power_mw | met |
| Stage-1 radix (1.75 to 1.90, 10 mismatch samples a corner) | 1.851 to 1.853 | 1.643 to 2.172 | 1.851 to 1.854 | radix, ra1 | missed at ss |
| Stage-2 radix (1.75 to 1.90, 10 samples a corner) | 1.849 to 1.851 | 1.819 to 1.873 | 1.850 to 1.852 | radix, ra2 | met |
| Stage-1 settling to 0.1 %, ns (50 at most) | 49.0 | 56.1 | 38.2 | settle, ts_ns | missed at ss |
| Sampler THD, dB (-66 at most) | -85.1 | -83.2 | -79.3 | thd, thd_db | met |
| Comparator offset, mean +-3 sigma, mV (+-8) | -4.6 to +3.5 (30 samples) | | | cmpos, offset_mv | met |
| Input-referred noise, uV rms (250 at most) | 922 | 877 | 1016 | noise, vn_uv | missed |
| Phase margin, worst loop, deg (60 at least) | 67.4 | 62.1 | 64.2 | stab, pm_deg | met |
| Bias start-up, % of working point (95 to 105) | 99.95 to 100.0 | 99.93 to 100.0 | 99.97 to 100.0 | startup, iref_pct | met |
| Calibrated SNDR and SFDR, model radix agreement, calibration engine rows | | | | model, cal benches | not built |

Each figure comes from `signoff sim signoff/babra.toml BENCH --corner CORNER` on
the circuits and decks of the commit that carries this table; only the
logging line of the adc and radix decks changed after those runs. Other figures the
benches print: the calibrated radices of the adc bench at typical are ra1 1.812
and ra2 1.813 with 6347 codes per volt, the first two words at +0.3 V differ
by 5.2 codes, and the sampler's track level is 0.517 V at typical (0.473 V at
ss, 0.604 V at ff). The adc run at typical took 47 minutes and 33,799 steps
while three other runs shared the machine.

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
