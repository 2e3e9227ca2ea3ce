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
* 2 us after the supply ramp, then the sampler tracks for h2 to h15 and 21 frames follow. Only h0 and h1
* switch, and stage 1 takes the bit that CMP0 would give in h1 from the generator.
Xbsrst srst srst_src vdd 0 sg13g2_buf_2
Xbcinc cinc cinc_src vdd 0 sg13g2_buf_2
Xbcapa capa capa_src vdd 0 sg13g2_buf_2
Xba2rst a2rst a2rst_src vdd 0 sg13g2_buf_2
Xba1rst a1rst a1rst_src vdd 0 sg13g2_buf_2
Xbt1h t1h t1h_src vdd 0 sg13g2_buf_2
Xbt1l t1l t1l_src vdd 0 sg13g2_buf_2
Xblat1 lat1 lat1_src vdd 0 sg13g2_buf_2
Xblat2 lat2 lat2_src vdd 0 sg13g2_buf_2

* CONVERTER
* the sampler on a supply of its own for its current
Vdds vdds 0 pwl(0 0 100n {vdd})
Xbias vb vdd 0 babra_bias
Xsmp vinp vinn x0p x0n srst vcmr vb vdds 0 babra_smp
Xstg2 a1p a1n x0p x0n a2p a2n vrp vrn vcmr a2rst 0 0 0 capa cinc vb vdd 0 babra_mdac2
Xstg1 a2p a2n a1p a1n vrp vrn vcmr a1rst 0 t1h t1l 0 vb vdd 0 babra_mdac1
Xcmp0 x0p x0n vcmr vcmr vcmr vcmr vcmr srst lat1 c0 c0b vb vdd 0 babra_cmp
Xcmp1p a1p a1n vrp vrn vrn vrp vcmr a1rst lat1 c1p c1pb vb vdd 0 babra_cmp
Xcmp1n a1p a1n vrn vrp vrp vrn vcmr a1rst lat1 c1n c1nb vb vdd 0 babra_cmp
Xcmp2p a2p a2n vrp vrn vrn vrp vcmr a2rst lat2 c2p c2pb vb vdd 0 babra_cmp
Xcmp2n a2p a2n vrn vrp vrp vrn vcmr a2rst lat2 c2n c2nb vb vdd 0 babra_cmp
* the sequencer's inputs load the comparators as in the converter
Xlc0 c0_load c0 vdd 0 sg13g2_inv_1
Xlc1p c1p_load c1p vdd 0 sg13g2_inv_1
Xlc1n c1n_load c1n vdd 0 sg13g2_inv_1
Xlc2p c2p_load c2p vdd 0 sg13g2_inv_1
Xlc2n c2n_load c2n vdd 0 sg13g2_inv_1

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
XCW17 a1rst 0 cparasitic c=30f
XCW19 t1h 0 cparasitic c=20f
XCW20 t1l 0 cparasitic c=20f
XCW22 lat1 0 cparasitic c=30f
XCW23 lat2 0 cparasitic c=30f
XCW24 c0 0 cparasitic c=10f
XCW25 c1p 0 cparasitic c=10f
XCW26 c1n 0 cparasitic c=10f
XCW27 c2p 0 cparasitic c=10f
XCW28 c2n 0 cparasitic c=10f

* Every top-plate switch is open from h2 to h15, so the top plates of both stages float for most of each
* frame. A 1 Tohm path on every node keeps the KLU matrix well conditioned, as in the radix deck, and
* leaks under 1 pA.
.option klu rshunt=1e12

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(x0p) v(x0n) v(a2p) v(a2n) v(a1p) v(a1n) v(cinc) v(capa) i(vdds) i(vdd)
+ v(xstg2.xnet.sump) v(xstg2.xnet.sumn) v(xstg2.xnet.cip) v(xstg2.xnet.cin)
* Steps of up to 5 ns while the controls rest, in which the input moves by 0.16 % of its amplitude at most.
tran 2n 24.005u 0 5n uic
rusage time traniter tranpoints accept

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
