* BABRA whole converter: supply ramp, reset release, normal, forced and level frames
.include ../spice/babra_adc.spice

* frame i starts with PH1 of its h0 at 3130 ns + i us, and its capture ends 61 ns later

* SUPPLY AND REFERENCES
* the references come up with the supply, as on the chip
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vrp vrp_src 0 pwl(0 0 100n 0.2)
Vrn vrn_src 0 0
Vcmr vcmr_src 0 pwl(0 0 100n 0.1)
Rrp vrp_src vrp 100
Rrn vrn_src vrn 100
Rcmr vcmr_src vcmr 100

* CLOCKS
* 8 MHz, 200 ps edges, 2 ns gaps
* RSTN rises in a PH2, 2 us after the supply ramp, the time the bias is given to start
Vph1 ph1_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 60.3n 125n)
Vph2 ph2_src 0 pulse(0 {vdd} 67.5n 0.2n 0.2n 60.3n 125n)
Rph1 ph1_src ph1 50
Rph2 ph2_src ph2 50
Vrstn rstn_src 0 pwl(0 0 2222n 0 2222.2n {vdd})
Rrstn rstn_src rstn 1k

* INPUT
* frames 0 and 1 at +0.3 V, frames 2 to 5 forced at +5 mV, the edge of the zero window that calibration
* allows, then four levels within 95 % of full scale, each level set in h1 of the frame before it
Vinp vinp 0 pwl(0 0.650 4230n 0.650 4250n 0.5025 8230n 0.5025 8250n 0.690 9230n 0.690 9250n 0.475
+ 10230n 0.475 10250n 0.310 11230n 0.310 11250n 0.525)
Vinn vinn 0 pwl(0 0.350 4230n 0.350 4250n 0.4975 8230n 0.4975 8250n 0.310 9230n 0.310 9250n 0.525
+ 10230n 0.525 10250n 0.690 11230n 0.690 11250n 0.475)
Rinp vinp inp 100
Rinn vinn inn 100

* FORCING
* set in the middle of the frame before; taken at the end of its h15
Vfen fen_src 0 pwl(0 0 4630n 0 4640n {vdd} 8630n {vdd} 8640n 0)
Vfstg fstg_src 0 pwl(0 0 6630n 0 6640n {vdd} 8630n {vdd} 8640n 0)
Vfbit fbit_src 0 pwl(0 0 4630n 0 4640n {vdd} 5630n {vdd} 5640n 0 6630n 0 6640n {vdd} 7630n {vdd} 7640n 0)
Rfen fen_src fen 1k
Rfstg fstg_src fstg 1k
Rfbit fbit_src fbit 1k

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

.save v(ph1) v(ph2) v(rdy) v(raw12) v(raw11) v(raw10) v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(fen) v(fstg) v(fbit) v(vinp) v(vinn) v(vdd) i(vsupply)
+ v(xadc.a1p) v(xadc.a1n) v(xadc.a2p) v(xadc.a2n) v(xadc.x0p) v(xadc.x0n)

* Tighter step control than the other benches, as in the cmpos deck, whose
* stops fell where a latch regenerates slowly from balanced inputs while its
* comparator stores. At reltol 2e-4 this run stopped on 'timestep too small'
* at 4.635 us at tt_1v00_27. Every node has 1 Gohm to ground, which leaks under
* 30 uV from a 1 pF node at 0.5 V in a half cycle, and the references come up
* with the supply. With 10 Gohm the ramp at ss_0v95_m20 stopped on 'timestep
* too small' at 87 ns.
.option reltol=5e-5 rshunt=1e9 klu

.control
set wr_vecnames
set wr_singlescale
tran 10n 13.2u uic

* power over the four level frames, supply current only
meas tran supply_a avg i(vsupply) from=9130n to=13130n
meas tran supply_v avg v(vdd) from=9130n to=13130n
let power_mw = -supply_a * supply_v * 1000

print power_mw
rusage time totiter accept

let res1 = v(xadc.a1p) - v(xadc.a1n)
let res2 = v(xadc.a2p) - v(xadc.a2n)
linearize v(ph1) v(ph2) res1 res2 v(rdy) v(raw12) v(raw11) v(raw10) v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0) v(fen) v(fstg) v(fbit) v(vinp) v(vinn)
wrdata adc.txt v(ph1) v(ph2) res1 res2 v(rdy) v(raw12) v(raw11) v(raw10) v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0) v(fen) v(fstg) v(fbit) v(vinp) v(vinn)
.endc
