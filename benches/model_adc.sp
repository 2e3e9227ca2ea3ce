* BABRA whole converter: stage-1 signal gain from two stage-2 forced frames at +20 mV and -20 mV
.include ../spice/babra_adc.spice

* The run starts from an operating point with RSTN low, so the bias and the reset levels are settled at
* once. RSTN rises in the first PH2 (h1), the sequencer runs h2 to h15 with FEN and FSTG high, and the two
* frames that follow are stage-2 forced frames: stage 1 samples X1 with D = 0. The run stops after h2 of
* the second frame.

* SUPPLY AND REFERENCES
Vsupply vdd 0 {vdd}
Vrp vrp_src 0 0.2
Vrn vrn_src 0 0
Vcmr vcmr_src 0 0.1
Rrp vrp_src vrp 100
Rrn vrn_src vrn 100
Rcmr vcmr_src vcmr 100

* CLOCKS AND RESET
Vph1 ph1_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.3n 125n)
Vph2 ph2_src 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.3n 125n)
Rph1 ph1_src ph1 50
Rph2 ph2_src ph2 50
Vrstn rstn_src 0 pwl(0 0 97.5n 0 97.7n {vdd})
Rrstn rstn_src rstn 1k

* FORCING
* held from the start, so the first h15 latches a stage-2 forced frame with FBIT low
Vfen fen_src 0 {vdd}
Vfstg fstg_src 0 {vdd}
Vfbit fbit_src 0 0
Rfen fen_src fen 1k
Rfstg fstg_src fstg 1k
Rfbit fbit_src fbit 1k

* INPUT
* +20 mV for the first capture (end of h0 at 1065.5 ns), -20 mV from h2 of the first frame
Vinp vinp 0 pwl(0 0.510 1130n 0.510 1131n 0.490)
Vinn vinn 0 pwl(0 0.490 1130n 0.490 1131n 0.510)
Rinp vinp inp 100
Rinn vinn inn 100

* CONVERTER
Xadc vdd 0 inp inn vrp vrn vcmr ph1 ph2 rstn fen fstg fbit
+ raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 rdy babra_adc
Cout12 raw12 0 5f
Cout11 raw11 0 5f
Cout10 raw10 0 5f
Cout9 raw9 0 5f
Cout8 raw8 0 5f
Cout7 raw7 0 5f
Cout6 raw6 0 5f
Cout5 raw5 0 5f
Cout4 raw4 0 5f
Cout3 raw3 0 5f
Cout2 raw2 0 5f
Cout1 raw1 0 5f
Cout0 raw0 0 5f
Crdy rdy 0 5f

.save v(ph1) v(ph2) v(rstn) v(xadc.a1p) v(xadc.a1n) v(xadc.a2p) v(xadc.a2n) v(xadc.t1z)

* Step control and shunts as in the adc deck, which stopped on 'timestep too small' at reltol 2e-4.
.option reltol=5e-5 rshunt=1e9 klu

.control
set wr_vecnames
set wr_singlescale
tran 0.5n 2191n
rusage time totiter traniter accept
let res1 = v(xadc.a1p) - v(xadc.a1n)
let res2 = v(xadc.a2p) - v(xadc.a2n)
wrdata model_adc.txt v(ph1) v(ph2) v(rstn) v(xadc.t1z) res1 res2
.endc
.end
