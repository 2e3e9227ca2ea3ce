* BABRA stage radices: signal gains from D = 0 frames, reference gains from forced frames
.include ../spice/babra_smp.spice
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_cmp.spice
.include ../spice/babra_bias.spice
.include radix_controls.spice

* Six frames of h0 to h3, each followed by h14 and h15 in reset, from 2 us after the supply ramp:
* stage 1 forced to 1 and 0, stage 2 forced to 1 and 0, all at zero input, then two frames with both
* stages sampling on D = 0 at +60 mV and -60 mV. The D = 0 pair gives each stage's signal gain as a
* slope, so its offset drops out.

* SUPPLY AND REFERENCES
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vrp vrp_src 0 0.2
Vrn vrn_src 0 0
Vcmr vcmr_src 0 0.1
Rrp vrp_src vrp 100
Rrn vrn_src vrn 100
Rcmr vcmr_src vcmr 100

* INPUT
Rinp inp_src inp 100
Rinn inn_src inn 100

* CONTROLS
* the sequencer's timing, through kit buffers as its cells drive them
Xbsrst srst srst_src vdd 0 sg13g2_buf_2
Xba1rst a1rst a1rst_src vdd 0 sg13g2_buf_2
Xbt1g t1g t1g_src vdd 0 sg13g2_buf_2
Xbt1h t1h t1h_src vdd 0 sg13g2_buf_2
Xbt1l t1l t1l_src vdd 0 sg13g2_buf_2
Xbt1z t1z t1z_src vdd 0 sg13g2_buf_2
Xba2rst a2rst a2rst_src vdd 0 sg13g2_buf_2
Xbt2g t2g t2g_src vdd 0 sg13g2_buf_2
Xbt2h t2h t2h_src vdd 0 sg13g2_buf_2
Xbt2l t2l t2l_src vdd 0 sg13g2_buf_2
Xbt2z t2z t2z_src vdd 0 sg13g2_buf_2
Xbcapa capa capa_src vdd 0 sg13g2_buf_2
Xbcinc cinc cinc_src vdd 0 sg13g2_buf_2
Xblat1 lat1 lat1_src vdd 0 sg13g2_buf_2
Xblat2 lat2 lat2_src vdd 0 sg13g2_buf_2

* CIRCUIT
Xbias vb vdd 0 babra_bias
Xsmp inp inn x0p x0n srst vcmr vb vdd 0 babra_smp
Xstg2 a1p a1n x0p x0n a2p a2n vrp vrn vcmr a2rst t2g t2h t2l capa cinc vb vdd 0 babra_mdac2
Xstg1 a2p a2n a1p a1n vrp vrn vcmr a1rst t1g t1h t1l t1z vb vdd 0 babra_mdac1
Xcmp0 x0p x0n vcmr vcmr vcmr vcmr vcmr srst lat1 c0 c0b vb vdd 0 babra_cmp
Xcmp1p a1p a1n vrp vrn vrn vrp vcmr a1rst lat1 c1p c1pb vb vdd 0 babra_cmp
Xcmp1n a1p a1n vrn vrp vrp vrn vcmr a1rst lat1 c1n c1nb vb vdd 0 babra_cmp
Xcmp2p a2p a2n vrp vrn vrn vrp vcmr a2rst lat2 c2p c2pb vb vdd 0 babra_cmp
Xcmp2n a2p a2n vrn vrp vrp vrn vcmr a2rst lat2 c2n c2nb vb vdd 0 babra_cmp
* the sequencer's inputs load the comparators as in the converter
Xlc1p c1p_load c1p vdd 0 sg13g2_inv_1
Xlc1n c1n_load c1n vdd 0 sg13g2_inv_1
Xlc2p c2p_load c2p vdd 0 sg13g2_inv_1
Xlc2n c2n_load c2n vdd 0 sg13g2_inv_1
Xlc0 c0_load c0 vdd 0 sg13g2_inv_1

* STAGE-2 ZERO
* The converter never puts stage 2 on D = 0, so the bench adds the switches that do, the size of stage 1's.
XMT2ZP xstg2.xnet.topp t2z vcmr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2ZN xstg2.xnet.topn t2z vcmr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCW1 a1p 0 cparasitic c=40f
XCW2 a1n 0 cparasitic c=40f
XCW3 a2p 0 cparasitic c=40f
XCW4 a2n 0 cparasitic c=40f
XCW5 x0p 0 cparasitic c=40f
XCW6 x0n 0 cparasitic c=40f
XCW7 vrp 0 cparasitic c=60f
XCW8 vrn 0 cparasitic c=60f
XCW9 vcmr 0 cparasitic c=60f

* Top plates, comparator plates and capture plates float while their switches are open. With KLU a
* 1 Tohm path on every node keeps the matrix well conditioned: without it the run at ss_0v95_m20
* stopped on 'timestep too small' at 198 ns. It leaks under 1 pA from a 0.5 V node.
.option klu rshunt=1e12
.save v(a1p) v(a1n) v(a2p) v(a2n)

.control
set wr_vecnames
set wr_singlescale
tran 0.5n 4380n uic
rusage time totiter traniter accept
wrdata radix.txt v(a1p) v(a1n) v(a2p) v(a2n)
.endc
.end
