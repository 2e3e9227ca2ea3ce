Stage-1 residue settling with stage 2, the comparators and the sequencer around it
.include ../spice/babra_bias.spice
.include ../spice/babra_ota.spice
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_cmp.spice
.include ../spice/babra_seq.spice

.param vdd=1.0
.param edge=0.1n stretch=300n
.param vcm={0.8*vdd-0.3}
* Frame input, first the near-full-scale case with X1 at about 0.37 V
.param vin=0.375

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

* CLOCKS AND RESET
* The sequencer rests in h1 while RSTN is low, and RSTN rises early in the first PH2, so the next PH1 is h2,
* where stage 1 amplifies. That PH1 is stretched, and the residue at its normal end plus two half cycles is
* the final value.
Vph1 ph1_src 0 pwl(0 0 1n 0 {1n+edge} {vdd} 61.5n {vdd} {61.5n+edge} 0
+ 126n 0 {126n+edge} {vdd} {186.5n+stretch} {vdd} {186.5n+stretch+edge} 0)
Vph2 ph2_src 0 pwl(0 0 63.5n 0 {63.5n+edge} {vdd} 124n {vdd} {124n+edge} 0)
Vrstn rstn_src 0 pwl(0 0 65n 0 {65n+edge} {vdd})
Xph1a ph1_b ph1_src vdd 0 sg13g2_inv_2
Xph1b ph1 ph1_b vdd 0 sg13g2_inv_2
Xph2a ph2_b ph2_src vdd 0 sg13g2_inv_2
Xph2b ph2 ph2_b vdd 0 sg13g2_inv_2
Xrsta rstn_b rstn_src vdd 0 sg13g2_inv_2
Xrstb rstn rstn_b vdd 0 sg13g2_inv_2

* SAMPLER STAND-IN
* Holds the input at the residue common mode while stage 2's input caps track it in PH1, and steps to VCMR once
* the capture has begun. In h2 it comes back to the common mode over the half cycle with no differential step,
* as the sampler's output does. A step back at the start of h2 reached stage 2's summing nodes before the capture
* switches opened and sped up its reset.
Vsmpp smpp_src 0 pwl(0 {vcm+vin/2} 67n {vcm+vin/2} 67.2n 0.1 127n 0.1 187n {vcm})
Vsmpn smpn_src 0 pwl(0 {vcm-vin/2} 67n {vcm-vin/2} 67.2n 0.1 127n 0.1 187n {vcm})
Rsmpp smpp_src x0p 100
Rsmpn smpn_src x0n 100

* STAGES, COMPARATORS AND SEQUENCER, WIRED AS IN THE CONVERTER
XS2 a1p a1n x0p x0n a2p a2n vrp vrn vcmr a2rst t2g t2h t2l capa cinc vb vdd 0 babra_mdac2
XS1 a2p a2n a1p a1n vrp vrn vcmr a1rst t1g t1h t1l t1z vb vdd 0 babra_mdac1
Xcmp0 x0p x0n vcmr vcmr vcmr vcmr vcmr srst lat1 c0_cmp c0_cmpb vb vdd 0 babra_cmp
Xcmp1p a1p a1n vrp vrn vrn vrp vcmr a1rst lat1 c1p c1pb vb vdd 0 babra_cmp
Xcmp1n a1p a1n vrn vrp vrp vrn vcmr a1rst lat1 c1n c1nb vb vdd 0 babra_cmp
Xcmp2p a2p a2n vrp vrn vrn vrp vcmr a2rst lat2 c2p c2pb vb vdd 0 babra_cmp
Xcmp2n a2p a2n vrn vrp vrp vrn vcmr a2rst lat2 c2n c2nb vb vdd 0 babra_cmp
Xseq ph1 ph2 rstn 0 0 0 c0 c1p c1n c2p c2n srst cinc capa a2rst t2g t2h t2l
+ a1rst t1g t1h t1l t1z lat1 lat2
+ raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 rdy vdd 0 babra_seq

* DECISION OF CMP0
* CMP0 stores all through the reset, so its latch decides on nothing here. It stays as the load of X0 and LAT1,
* and the sign of the input, which it would give at the end of h0, comes from the bench.
Vc0 c0_src 0 {vin > 0 ? vdd : 0}
Xc0a c0_b c0_src vdd 0 sg13g2_inv_2
Xc0b c0 c0_b vdd 0 sg13g2_inv_2

* WIRE LOADS BETWEEN BLOCKS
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
XCW21 t1z 0 cparasitic c=20f
XCW22 lat1 0 cparasitic c=30f
XCW23 lat2 0 cparasitic c=30f
XCW24 c0 0 cparasitic c=10f
XCW25 c1p 0 cparasitic c=10f
XCW26 c1n 0 cparasitic c=10f
XCW27 c2p 0 cparasitic c=10f
XCW28 c2n 0 cparasitic c=10f

.control
set wr_vecnames
set wr_singlescale
save vdd smpp_src smpn_src ph1 ph2 t1g a2rst a1p a1n a2p a2n xs1.xap.f1 xs1.xap.f2 xs1.xan.f1 xs1.xan.f2

* NEAR FULL SCALE
tran 50p 320n 0 0.2n
let residue = v(a1p) - v(a1n)
let held = v(a2p) - v(a2n)
let fold_p1 = v(xs1.xap.f1)
let fold_p2 = v(xs1.xap.f2)
let fold_n1 = v(xs1.xan.f1)
let fold_n2 = v(xs1.xan.f2)
wrdata settle_near.txt v(ph1) v(ph2) v(t1g) v(a2rst) residue held fold_p1 fold_p2 fold_n1 fold_n2
let input = v(smpp_src) - v(smpn_src)
meas tran near_in find input at=10n
meas tran near_x1 find held when v(ph2)=0.45 fall=1
meas tran near_res find residue at=311n
meas tran supply find v(vdd) at=10n
rusage time totiter traniter accept

* LARGEST STEP
* The input of the full-step frames is a first guess, raised where the near case's slope says that the residue
* would fall short of 0.465 V. The slope is taken as if the reference gain equalled the signal gain, and is then
* low by their difference, so the input comes out a little larger than needed, never smaller.
let full_in = 0.48
if supply > 1
  let full_in = 0.48 + 0.5 * (supply - 1)
end
let slope = near_res / (near_x1 - 0.2) * near_x1 / near_in
if slope > 0
  let short = 0.465 - (near_res + slope * (full_in - near_in))
  if short > 0
    let full_in = full_in + short / slope
  end
end
echo "input_v = $&full_in"
let down_in = -full_in
set full_up = "$&full_in"
set full_down = "$&down_in"
alterparam vin = $full_up
reset
tran 50p 320n 0 0.2n
let residue = v(a1p) - v(a1n)
let held = v(a2p) - v(a2n)
let fold_p1 = v(xs1.xap.f1)
let fold_p2 = v(xs1.xap.f2)
let fold_n1 = v(xs1.xan.f1)
let fold_n2 = v(xs1.xan.f2)
wrdata settle_full_up.txt v(ph1) v(ph2) v(t1g) v(a2rst) residue held fold_p1 fold_p2 fold_n1 fold_n2
rusage time totiter traniter accept

alterparam vin = $full_down
reset
tran 50p 320n 0 0.2n
let residue = v(a1p) - v(a1n)
let held = v(a2p) - v(a2n)
let fold_p1 = v(xs1.xap.f1)
let fold_p2 = v(xs1.xap.f2)
let fold_n1 = v(xs1.xan.f1)
let fold_n2 = v(xs1.xan.f2)
wrdata settle_full_down.txt v(ph1) v(ph2) v(t1g) v(a2rst) residue held fold_p1 fold_p2 fold_n1 fold_n2
rusage time totiter traniter accept
.endc
.end
