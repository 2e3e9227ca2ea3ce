Stage-1 residue settling with stage 2 and the comparators as its load
.include ../spice/babra_bias.spice
.include ../spice/babra_ota.spice
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_cmp.spice

.param vdd=1.0
.param half=62.5n edge=0.2n
.param vcm={0.8*vdd-0.3}
* Stage-1 input of each frame, a first guess that the first run below raises where the residue falls short
.param vin={0.48+0.5*max(vdd-1,0)}
* Half cycles by which stage 1 amplifies longer in each frame, 2 in the records of the final values
.param holda=0 holdb=0
* Start of h0 in the two frames, each after at least two half cycles of reset
.param fa=125n fb=500n

* Top plates and CM2 plates float while their switches are open, so every node gets 1 Tohm for the operating point.
.option rshunt=1e12

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vcmr vcmr_src 0 0.1
Rcmr vcmr_src vcmr 100
Vrp vrp_src 0 0.2
Rrp vrp_src vrp 100
Vrn vrn_src 0 0
Rrn vrn_src vrn 100
XBIAS vb vdd 0 babra_bias

* SMP STAND-IN
* Tracks the frame input at the residue common mode and is clamped to VCMR in h1
Vsmpp smpp_src 0 pwl(0 {vcm+vin/2}
+ {fa+half-0.5n} {vcm+vin/2} {fa+half-0.3n} 0.1 {fa+2*half+1n} 0.1 {fa+2*half+1.2n} {vcm-vin/2}
+ {fb+half-0.5n} {vcm-vin/2} {fb+half-0.3n} 0.1 {fb+2*half+1n} 0.1 {fb+2*half+1.2n} {vcm-vin/2})
Vsmpn smpn_src 0 pwl(0 {vcm-vin/2}
+ {fa+half-0.5n} {vcm-vin/2} {fa+half-0.3n} 0.1 {fa+2*half+1n} 0.1 {fa+2*half+1.2n} {vcm+vin/2}
+ {fb+half-0.5n} {vcm+vin/2} {fb+half-0.3n} 0.1 {fb+2*half+1n} 0.1 {fb+2*half+1.2n} {vcm+vin/2})
Rsmpp smpp_src smpp 100
Rsmpn smpn_src smpn 100

* CLOCKS
Vph1 ph1_in 0 pulse(0 {vdd} 1n {edge} {edge} 60.3n {2*half})
Vph2 ph2_in 0 pulse(0 {vdd} 63.5n {edge} {edge} 60.3n {2*half})
Xbph1 ph1 ph1_in vdd 0 sg13g2_buf_2
Xbph2 ph2 ph2_in vdd 0 sg13g2_buf_2

* STAGE-2 CONTROLS
Vrst2 rst2_in 0 pwl(0 {vdd}
+ {fa+half-0.5n} {vdd} {fa+half-0.3n} 0 {fa+2*half+1n} 0 {fa+2*half+1.2n} {vdd}
+ {fb+half-0.5n} {vdd} {fb+half-0.3n} 0 {fb+2*half+1n} 0 {fb+2*half+1.2n} {vdd})
Vcinc cinc_in 0 pwl(0 {vdd}
+ {fa+half-1n} {vdd} {fa+half-0.8n} 0 {fa+2*half+1n} 0 {fa+2*half+1.2n} {vdd}
+ {fb+half-1n} {vdd} {fb+half-0.8n} 0 {fb+2*half+1n} 0 {fb+2*half+1.2n} {vdd})
Vcap cap_in 0 pwl(0 0
+ {fa+half-0.5n} 0 {fa+half-0.3n} {vdd} {fa+2*half+1n} {vdd} {fa+2*half+1.2n} 0
+ {fb+half-0.5n} 0 {fb+half-0.3n} {vdd} {fb+2*half+1n} {vdd} {fb+2*half+1.2n} 0)
* Decision on X1 for the sample that stage 2 takes in h2: b = 1 in the first frame, b = 0 in the second
Vth2 th2_in 0 pwl(0 0 {fa+2*half+1n} 0 {fa+2*half+1.2n} {vdd} {fa+(3+holda)*half-1n} {vdd} {fa+(3+holda)*half-0.8n} 0)
Vtl2 tl2_in 0 pwl(0 0 {fb+2*half+1n} 0 {fb+2*half+1.2n} {vdd} {fb+(3+holdb)*half-1n} {vdd} {fb+(3+holdb)*half-0.8n} 0)
Xbrst2 rst2 rst2_in vdd 0 sg13g2_buf_2
Xbcinc cinc cinc_in vdd 0 sg13g2_buf_2
Xbcap cap cap_in vdd 0 sg13g2_buf_2
Xbth2 th2 th2_in vdd 0 sg13g2_buf_2
Xbtl2 tl2 tl2_in vdd 0 sg13g2_buf_2

* STAGE-1 CONTROLS
Vrst1 rst1_in 0 pwl(0 {vdd}
+ {fa+2*half-0.5n} {vdd} {fa+2*half-0.3n} 0 {fa+(3+holda)*half+1n} 0 {fa+(3+holda)*half+1.2n} {vdd}
+ {fb+2*half-0.5n} {vdd} {fb+2*half-0.3n} 0 {fb+(3+holdb)*half+1n} 0 {fb+(3+holdb)*half+1.2n} {vdd})
Vtg1 tg1_in 0 pwl(0 0
+ {fa+2*half-0.5n} 0 {fa+2*half-0.3n} {vdd} {fa+(3+holda)*half+1n} {vdd} {fa+(3+holda)*half+1.2n} 0
+ {fb+2*half-0.5n} 0 {fb+2*half-0.3n} {vdd} {fb+(3+holdb)*half+1n} {vdd} {fb+(3+holdb)*half+1.2n} 0)
* Decision on X1 in h1: subtract h in the first frame, add it in the second
Vth1 th1_in 0 pwl(0 0 {fa+half+1n} 0 {fa+half+1.2n} {vdd} {fa+2*half-1n} {vdd} {fa+2*half-0.8n} 0)
Vtl1 tl1_in 0 pwl(0 0 {fb+half+1n} 0 {fb+half+1.2n} {vdd} {fb+2*half-1n} {vdd} {fb+2*half-0.8n} 0)
Xbrst1 rst1 rst1_in vdd 0 sg13g2_buf_2
Xbtg1 tg1 tg1_in vdd 0 sg13g2_buf_2
Xbth1 th1 th1_in vdd 0 sg13g2_buf_2
Xbtl1 tl1 tl1_in vdd 0 sg13g2_buf_2

* STAGES IN THEIR LOOP
XS2 out1p out1n smpp smpn out2p out2n vrp vrn vcmr rst2 0 th2 tl2 cap cinc vb vdd 0 babra_mdac2
XS1 out2p out2n out1p out1n vrp vrn vcmr rst1 tg1 th1 tl1 0 vb vdd 0 babra_mdac1
* each output drives its +h and -h comparators, latched at the phase ends as the sequencer clocks them
Xlat1 lat1 ph1 vdd 0 sg13g2_inv_1
Xlat2 lat2 ph2 vdd 0 sg13g2_inv_1
XCMP1P out1p out1n vrp vrn vrn vrp vcmr rst1 lat1 c1p c1pb vb vdd 0 babra_cmp
XCMP1N out1p out1n vrn vrp vrp vrn vcmr rst1 lat1 c1n c1nb vb vdd 0 babra_cmp
XCMP2P out2p out2n vrp vrn vrn vrp vcmr rst2 lat2 c2p c2pb vb vdd 0 babra_cmp
XCMP2N out2p out2n vrn vrp vrp vrn vcmr rst2 lat2 c2n c2nb vb vdd 0 babra_cmp


.control
set wr_vecnames
set wr_singlescale
save ph1 ph2 tg1 out1p out1n out2p out2n smpp_src smpn_src xs1.xap.f1 xs1.xap.f2 xs1.xan.f1 xs1.xan.f2

* INPUT LEVEL
* The first frame alone sets the input, so that its residue ends at 0.465 V or more and the second, up to
* 10 mV smaller, still passes 0.44 V. The slope is taken as if the reference gain equalled the signal gain.
* It is then low by their difference, so the input comes out a little larger than needed, never smaller.
tran 50p 315n 0 0.2n
let input = v(smpp_src) - v(smpn_src)
let held = v(out2p) - v(out2n)
let residue = v(out1p) - v(out1n)
meas tran level_in find input at=10n
meas tran level_x1 find held when v(ph2)=0.45 fall=2
meas tran level_res find residue when v(ph1)=0.45 fall=3
let level_new = level_in
let level_slope = level_res / (level_x1 - 0.2) * level_x1 / level_in
if level_res < 0.465
  if level_slope > 0
    let level_new = level_in + (0.465 - level_res) / level_slope
  end
end
echo "input_v = $&level_new"
rusage time totiter traniter accept
alterparam vin = $&level_new
reset

* FRAMES
tran 50p 690n 0 0.2n
let residue = v(out1p) - v(out1n)
let held = v(out2p) - v(out2n)
let fold_p1 = v(xs1.xap.f1)
let fold_p2 = v(xs1.xap.f2)
let fold_n1 = v(xs1.xan.f1)
let fold_n2 = v(xs1.xan.f2)
wrdata settle.txt v(ph1) v(ph2) v(tg1) residue held fold_p1 fold_p2 fold_n1 fold_n2
rusage time totiter traniter accept

* FINAL VALUES
* The same frames with stage 1 amplifying two more half cycles, whose residue is the final value. Each
* frame is held in a run of its own, because a held first frame changes the capture of the second by 1 %.
alterparam holda=2
reset
tran 50p 445n 0 0.2n
let residue = v(out1p) - v(out1n)
let held = v(out2p) - v(out2n)
wrdata settle_held_first.txt v(ph1) v(ph2) v(tg1) residue held
rusage time totiter traniter accept
alterparam holda=0
alterparam holdb=2
reset
tran 50p 815n 0 0.2n
let residue = v(out1p) - v(out1n)
let held = v(out2p) - v(out2n)
wrdata settle_held_second.txt v(ph1) v(ph2) v(tg1) residue held
rusage time totiter traniter accept
.endc
.end
