* BABRA stage radices from forced frames at zero input
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_cmp.spice
.include ../spice/babra_bias.spice
.include radix_controls.spice

* four frames of h0 to h3, each followed by h14 and h15 in reset:
* stage 1 forced to 1 and 0 (h0 at 2130 ns and 2505 ns), stage 2 forced to 1 and 0 (2880 ns, 3255 ns)
* The frames start 2 us after the supply ramp, as the start-up row allows the bias: at ss_0v95_m20 VB
* settles with about 0.4 us, and frames at 0.3 us ran the opamps at a fraction of their current.

* SUPPLY AND REFERENCES
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vrp vrp_src 0 0.2
Vrn vrn_src 0 0
Vcmr vcmr_src 0 0.1
Rrp vrp_src vrp 100
Rrn vrn_src vrn 100
Rcmr vcmr_src vcmr 100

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
Xbcapa capa capa_src vdd 0 sg13g2_buf_2
Xbcinc cinc cinc_src vdd 0 sg13g2_buf_2
Xblat1 lat1 lat1_src vdd 0 sg13g2_buf_2
Xblat2 lat2 lat2_src vdd 0 sg13g2_buf_2

* SAMPLER STAND-IN
* zero differential input at the sampler's track level, clamped to VCMR in h1
Rsp smp_src sp 100
Rsn smp_src sn 100

* CIRCUIT
Xbias vb vdd 0 babra_bias
Xstg2 a1p a1n sp sn a2p a2n vrp vrn vcmr a2rst t2g t2h t2l capa cinc vb vdd 0 babra_mdac2
Xstg1 a2p a2n a1p a1n vrp vrn vcmr a1rst t1g t1h t1l t1z vb vdd 0 babra_mdac1
Xcmp1p a1p a1n vrp vrn vrn vrp vcmr a1rst lat1 c1p c1pb vb vdd 0 babra_cmp
Xcmp1n a1p a1n vrn vrp vrp vrn vcmr a1rst lat1 c1n c1nb vb vdd 0 babra_cmp
Xcmp2p a2p a2n vrp vrn vrn vrp vcmr a2rst lat2 c2p c2pb vb vdd 0 babra_cmp
Xcmp2n a2p a2n vrn vrp vrp vrn vcmr a2rst lat2 c2n c2nb vb vdd 0 babra_cmp
* the sampler's CMP0 and the sequencer's inputs load the nets as in the converter
Xcmp0 sp sn vcmr vcmr vcmr vcmr vcmr srst lat1 c0 c0b vb vdd 0 babra_cmp
Xlc1p c1p_load c1p vdd 0 sg13g2_inv_1
Xlc1n c1n_load c1n vdd 0 sg13g2_inv_1
Xlc2p c2p_load c2p vdd 0 sg13g2_inv_1
Xlc2n c2n_load c2n vdd 0 sg13g2_inv_1
Xlc0 c0_load c0 vdd 0 sg13g2_inv_1

* WIRE LOADS
XCW1 a1p 0 cparasitic c=40f
XCW2 a1n 0 cparasitic c=40f
XCW3 a2p 0 cparasitic c=40f
XCW4 a2n 0 cparasitic c=40f
XCW5 sp 0 cparasitic c=40f
XCW6 sn 0 cparasitic c=40f
XCW7 vrp 0 cparasitic c=60f
XCW8 vrn 0 cparasitic c=60f
XCW9 vcmr 0 cparasitic c=60f

.save v(a1p) v(a1n) v(a2p) v(a2n)

.control
tran 0.5n 3630n uic

* residues at the end of each forced half cycle, 1 ns before its phase falls
let res1 = v(a1p) - v(a1n)
let res2 = v(a2p) - v(a2n)
meas tran x2_forced1 find res1 at=2314.5n
meas tran x2_forced0 find res1 at=2689.5n
meas tran x3_forced1 find res2 at=3127n
meas tran x3_forced0 find res2 at=3502n

* lowest single-ended output in those half cycles
meas tran low1p_f1 min v(a1p) from=2255n to=2315.5n
meas tran low1n_f1 min v(a1n) from=2255n to=2315.5n
meas tran low1p_f0 min v(a1p) from=2630n to=2690.5n
meas tran low1n_f0 min v(a1n) from=2630n to=2690.5n
meas tran low2p_f1 min v(a2p) from=3067.5n to=3128n
meas tran low2n_f1 min v(a2n) from=3067.5n to=3128n
meas tran low2p_f0 min v(a2p) from=3442.5n to=3503n
meas tran low2n_f0 min v(a2n) from=3442.5n to=3503n
let low_stage1 = low1p_f1
if low1n_f1 < low_stage1
  let low_stage1 = low1n_f1
end
if low1p_f0 < low_stage1
  let low_stage1 = low1p_f0
end
if low1n_f0 < low_stage1
  let low_stage1 = low1n_f0
end
let low_stage2 = low2p_f1
if low2n_f1 < low_stage2
  let low_stage2 = low2n_f1
end
if low2p_f0 < low_stage2
  let low_stage2 = low2p_f0
end
if low2n_f0 < low_stage2
  let low_stage2 = low2n_f0
end
print x2_forced1 x2_forced0 x3_forced1 x3_forced0 low_stage1 low_stage2 > radix.txt
print x2_forced1 x2_forced0 x3_forced1 x3_forced0 low_stage1 low_stage2
rusage time totiter accept
.endc
