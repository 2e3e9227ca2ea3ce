SMP THD at 50 kHz, 0.8 Vpp, on the held sample X1 of stage 2 with stage 1 and the comparators as loads
.include ../spice/babra_smp.spice
.include ../spice/babra_bias.spice
.include ../spice/babra_ota.spice
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_cmp.spice
.include thd_controls.spice

* SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrp vrp_src 0 0.2
Vrn vrn_src 0 0
Vcmr vcmr_src 0 0.1
Rrp vrp_src vrp 100
Rrn vrn_src vrn 100
Rcmr vcmr_src vcmr 100

* INPUT, ONE PERIOD IN 20 FRAMES
Vsp sp 0 SIN(0.5 0.2 50k)
Vsn sn 0 SIN(0.5 -0.2 50k)
Rsp sp vinp 100
Rsn sn vinn 100

* CONTROLS
* Sequencer timing from thd_controls.spice, through kit buffers as its cells drive them. RSTN is low for
* 2 us after the supply ramp, then the sampler tracks for h2 to h15 and 21 frames follow.
Xbsrst srst srst_src vdd 0 sg13g2_buf_2
Xbcinc cinc cinc_src vdd 0 sg13g2_buf_2
Xbcapa capa capa_src vdd 0 sg13g2_buf_2
Xba2rst a2rst a2rst_src vdd 0 sg13g2_buf_2
Xbt2g t2g t2g_src vdd 0 sg13g2_buf_2
Xba1rst a1rst a1rst_src vdd 0 sg13g2_buf_2
Xbt1g t1g t1g_src vdd 0 sg13g2_buf_2
Xblat1 lat1 lat1_src vdd 0 sg13g2_buf_2
Xblat2 lat2 lat2_src vdd 0 sg13g2_buf_2
Xbw1 w1 w1_src vdd 0 sg13g2_buf_2
Xbw2 w2 w2_src vdd 0 sg13g2_buf_2
Xbfirst first first_src vdd 0 sg13g2_buf_2
Xbodd odd odd_src vdd 0 sg13g2_buf_2
Xbgap gap gap_src vdd 0 sg13g2_buf_2
Xbrun run run_src vdd 0 sg13g2_buf_2
Vt1z t1z 0 0

* LOOKAHEAD DECISIONS
* as in the sequencer: CMP0 in h1, otherwise the watching pair picked by the last decision
Xmla lookahead c2n c2p c1n c1p previous odd vdd 0 sg13g2_mux4_1
Xmdec decision lookahead c0 first vdd 0 sg13g2_mux2_1
Xprev previous gap decision run vdd 0 sg13g2_dfrbpq_1
Xidec decisionb decision vdd 0 sg13g2_inv_1
Xa1h t1h w1 decision vdd 0 sg13g2_and2_1
Xa1l t1l w1 decisionb vdd 0 sg13g2_and2_1
Xa2h t2h w2 decision vdd 0 sg13g2_and2_1
Xa2l t2l w2 decisionb vdd 0 sg13g2_and2_1

* CONVERTER
* the sampler on a supply of its own for its current
Vdds vdds 0 pwl(0 0 100n {vdd})
Xbias vb vdd 0 babra_bias
Xsmp vinp vinn x0p x0n srst vcmr vb vdds 0 babra_smp
Xstg2 a1p a1n x0p x0n a2p a2n vrp vrn vcmr a2rst t2g t2h t2l capa cinc vb vdd 0 babra_mdac2
Xstg1 a2p a2n a1p a1n vrp vrn vcmr a1rst t1g t1h t1l t1z vb vdd 0 babra_mdac1
Xcmp0 x0p x0n vcmr vcmr vcmr vcmr vcmr srst lat1 c0 c0b vb vdd 0 babra_cmp
Xcmp1p a1p a1n vrp vrn vrn vrp vcmr a1rst lat1 c1p c1pb vb vdd 0 babra_cmp
Xcmp1n a1p a1n vrn vrp vrp vrn vcmr a1rst lat1 c1n c1nb vb vdd 0 babra_cmp
Xcmp2p a2p a2n vrp vrn vrn vrp vcmr a2rst lat2 c2p c2pb vb vdd 0 babra_cmp
Xcmp2n a2p a2n vrn vrp vrp vrn vcmr a2rst lat2 c2n c2nb vb vdd 0 babra_cmp

* WIRE LOADS
XCW1 x0p 0 cparasitic c=40f
XCW2 x0n 0 cparasitic c=40f
XCW3 a1p 0 cparasitic c=40f
XCW4 a1n 0 cparasitic c=40f
XCW5 a2p 0 cparasitic c=40f
XCW6 a2n 0 cparasitic c=40f
XCW7 vrp 0 cparasitic c=60f
XCW8 vrn 0 cparasitic c=60f
XCW9 vcmr 0 cparasitic c=60f
XCW10 srst 0 cparasitic c=20f
XCW11 cinc 0 cparasitic c=20f
XCW12 capa 0 cparasitic c=20f
XCW13 a2rst 0 cparasitic c=30f
XCW14 t2g 0 cparasitic c=20f
XCW15 t2h 0 cparasitic c=20f
XCW16 t2l 0 cparasitic c=20f
XCW17 a1rst 0 cparasitic c=30f
XCW18 t1g 0 cparasitic c=20f
XCW19 t1h 0 cparasitic c=20f
XCW20 t1l 0 cparasitic c=20f
XCW22 lat1 0 cparasitic c=30f
XCW23 lat2 0 cparasitic c=30f
XCW24 c0 0 cparasitic c=10f
XCW25 c1p 0 cparasitic c=10f
XCW26 c1n 0 cparasitic c=10f
XCW27 c2p 0 cparasitic c=10f
XCW28 c2n 0 cparasitic c=10f

.option klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(x0p) v(x0n) v(a2p) v(a2n) v(a1p) v(a1n) v(cinc) v(capa) i(vdds) i(vdd)
+ v(xstg2.xnet.sump) v(xstg2.xnet.sumn) v(xstg2.xnet.cip) v(xstg2.xnet.cin)
tran 2n 24.005u uic
rusage time traniter tranpoints

* supply currents over the 20 frames that are measured
meas tran smp_idd avg i(vdds) from=4.005u to=24.005u
meas tran all_idd avg i(vdd) from=4.005u to=24.005u
let smp_supply_ua = -1e6 * smp_idd
let other_supply_ua = -1e6 * all_idd

* lowest stage-2 summing and capture top-plate levels, in the same frames
meas tran sump_min min v(xstg2.xnet.sump) from=4.005u to=24.005u
meas tran sumn_min min v(xstg2.xnet.sumn) from=4.005u to=24.005u
meas tran cip_min min v(xstg2.xnet.cip) from=4.005u to=24.005u
meas tran cin_min min v(xstg2.xnet.cin) from=4.005u to=24.005u
let summing_min_v = sump_min
if sumn_min < summing_min_v
  let summing_min_v = sumn_min
end
let capture_top_min_v = cip_min
if cin_min < capture_top_min_v
  let capture_top_min_v = cin_min
end
print smp_supply_ua other_supply_ua summing_min_v capture_top_min_v
wrdata thd.txt v(x0p) v(x0n) v(a2p) v(a2n) v(cinc) v(capa)
.endc
.end
