Comparator offset after output offset storage, with the common-mode step and CMP0's long hold

.include ../spice/babra_bias.spice
.include ../spice/babra_cmp.spice

.param cm={0.8*vdd-0.3}
.param x2=-0.1 x4=0 x6=0 x0=0

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VRP vrp_src 0 0.2
VRN vrn_src 0 0
VCMR vcmr_src 0 0.1
RRP vrp_src vrp 100
RRN vrn_src vrn 100
RCMR vcmr_src vcmr 100
XBIAS vb vdd 0 babra_bias
* reference lines across the converter, as its top level loads them; bare, the 100 ohm source left vrp
* a sub-picosecond node, and the run at ff, 0.95 V, -20 C stopped on 'timestep too small' at 813 ns
XCWRP vrp 0 cparasitic c=60f
XCWRN vrn 0 cparasitic c=60f
XCWCM vcmr 0 cparasitic c=60f

* CLOCKS
* PH1 is high in even half cycles, 2 ns gaps either side. PH2 drives nothing here.
VPH1 ph1_src 0 pulse(0 {vdd} 0.9n 0.2n 0.2n 60.3n 125n)
XBPH1 ph1 ph1_src vdd 0 sg13g2_buf_2
XLAT1 lat1 ph1 vdd 0 sg13g2_inv_1

* Stage-1 reset A1RST: h0 and h1, PH2 of h3 to h13, then h14 onwards
VA1RST a1rst_src 0 pwl(0 {vdd} 124.4n {vdd} 124.6n 0 188.9n 0 189.1n {vdd} 249.4n {vdd} 249.6n 0
+ 313.9n 0 314.1n {vdd} 374.4n {vdd} 374.6n 0 438.9n 0 439.1n {vdd} 499.4n {vdd} 499.6n 0
+ 563.9n 0 564.1n {vdd} 624.4n {vdd} 624.6n 0 688.9n 0 689.1n {vdd} 749.4n {vdd} 749.6n 0 813.9n 0 814.1n {vdd})
XBA1RST a1rst a1rst_src vdd 0 sg13g2_buf_2

* SMP reset SRST: held from the start as after RSTN, released when PH1 rises in h2
VSRST srst_src 0 pwl(0 {vdd} 126.2n {vdd} 126.4n 0)
XBSRST srst srst_src vdd 0 sg13g2_buf_2

* STAGE-1 OUTPUTS
* Each side stands for an opamp output: a ramp of 5 ns through 300 ohm. The opamp is at its 0.1 V reset
* level in h0, h1 and h3, and at the residue in h2 and h4. In h5 the store is taken at the residue
* common mode instead, for the steady-common-mode figure compared in h6.
VS1P s1p_src 0 pwl(0 0.1 125n 0.1 130n {cm+(0.2+x2)/2} 189n {cm+(0.2+x2)/2} 191n 0.1
+ 250n 0.1 255n {cm+(0.2+x4)/2} 314n {cm+(0.2+x4)/2} 316n {cm} 375n {cm} 380n {cm+(0.2+x6)/2}
+ 439n {cm+(0.2+x6)/2} 441n 0.1)
VS1N s1n_src 0 pwl(0 0.1 125n 0.1 130n {cm-(0.2+x2)/2} 189n {cm-(0.2+x2)/2} 191n 0.1
+ 250n 0.1 255n {cm-(0.2+x4)/2} 314n {cm-(0.2+x4)/2} 316n {cm} 375n {cm} 380n {cm-(0.2+x6)/2}
+ 439n {cm-(0.2+x6)/2} 441n 0.1)
RS1P s1p_src s1p 300
RS1N s1n_src s1n 300
XCW1P s1p 0 cparasitic c=10f
XCW1N s1n 0 cparasitic c=10f

* SMP OUTPUTS
* Clamped to VCMR in h1, then back to the track level over 100 ns, held there until the end of the next h0.
VS0P s0p_src 0 pwl(0 {cm} 62n {cm} 64n 0.1 126.5n 0.1 226.5n {cm+x0/2})
VS0N s0n_src 0 pwl(0 {cm} 62n {cm} 64n 0.1 126.5n 0.1 226.5n {cm-x0/2})
RS0P s0p_src s0p 300
RS0N s0n_src s0n 300
XCW0P s0p 0 cparasitic c=10f
XCW0N s0n 0 cparasitic c=10f

* COMPARATORS
* CMP1P, threshold +h, on its own supply for the power figure
XCMP1 s1p s1n vrp vrn vrn vrp vcmr a1rst lat1 q1 q1b vb vdda 0 babra_cmp
* CMP0, threshold zero
XCMP0 s0p s0n vcmr vcmr vcmr vcmr vcmr srst lat1 q0 q0b vb vdd 0 babra_cmp
* Sequencer inputs and their wires
XLQ1 q1_seq q1 vdd 0 sg13g2_inv_1
XLQ1B q1b_seq q1b vdd 0 sg13g2_inv_1
XLQ0 q0_seq q0 vdd 0 sg13g2_inv_1
XLQ0B q0b_seq q0b vdd 0 sg13g2_inv_1
XCWQ1 q1 0 cparasitic c=5f
XCWQ1B q1b 0 cparasitic c=5f
XCWQ0 q0 0 cparasitic c=5f
XCWQ0B q0b 0 cparasitic c=5f

* Storage plates float while their switches are open, and 1 Tohm on every node keeps the KLU matrix well conditioned.
.option klu rshunt=1e12
* A latch that evaluates while its comparator stores starts from balanced inputs and regenerates slowly.
* With reltol at 1e-4 that stopped one or two of 30 mismatch samples on 'timestep too small' at ss_0v95_m20,
* also with steps held to 1 ns or 0.5 ns, so this deck runs at 5e-5.
.option reltol=5e-5

.control
save v(q1) v(q0) v(lat1) v(vdda) i(vdda)
echo "+h comparator: stored at 0.1 V in h3, compared in h4 at the residue common mode (offset_mv)"
echo "+h comparator: stored and compared at the residue common mode in h5 and h6 (offset_steady_mv)"
echo "CMP0: stored in h1, compared at the end of the next h0 (offset0_mv)"
echo "Each comparator input is driven through 300 ohm by a source with 5 ns ramps."

* BISECTION
* Every search runs over +-20 mV around its threshold, 8 steps in all three at once, to 0.16 mV. A search counts only
* if it met both decisions on the way, which puts the trip point inside the range.
set lo4 = -0.02
set hi4 = 0.02
set lo6 = -0.02
set hi6 = 0.02
set lo0 = -0.02
set hi0 = 0.02
set up4 = 0
set down4 = 0
set up6 = 0
set down6 = 0
set up0 = 0
set down0 = 0
set step = 0
while $step < 8
  let mid = ($lo4 + $hi4)/2
  set mid4 = "$&mid"
  let mid = ($lo6 + $hi6)/2
  set mid6 = "$&mid"
  let mid = ($lo0 + $hi0)/2
  set mid0 = "$&mid"
  alterparam x4 = $mid4
  alterparam x6 = $mid6
  alterparam x0 = $mid0
  reset
  tran 1n 1068n 0 5n
  meas tran q4 find v(q1) at=318n
  meas tran q6 find v(q1) at=443n
  meas tran q0 find v(q0) at=1067n
  if q4 > 0.5
    set hi4 = $mid4
    set up4 = 1
  else
    set lo4 = $mid4
    set down4 = 1
  end
  if q6 > 0.5
    set hi6 = $mid6
    set up6 = 1
  else
    set lo6 = $mid6
    set down6 = 1
  end
  if q0 > 0.5
    set hi0 = $mid0
    set up0 = 1
  else
    set lo0 = $mid0
    set down0 = 1
  end
  let next = $step + 1
  set step = "$&next"
end
echo "high and low decisions met: step $up4 $down4, steady $up6 $down6, cmp0 $up0 $down0"

* RESULTS
let offset_mv = 500 * ($lo4 + $hi4)
let offset_steady_mv = 500 * ($lo6 + $hi6)
let offset0_mv = 500 * ($lo0 + $hi0)
let found4 = $up4 + $down4
let found6 = $up6 + $down6
let found0 = $up0 + $down0
if found4 = 2
  print offset_mv
end
if found6 = 2
  print offset_steady_mv
end
if found0 = 2
  print offset0_mv
end

* DECISION TIME AND POWER
* One more run 1 mV past each +h trip point: Q rises at the end of h4 and falls at the end of h6.
let both = found4 + found6
if both = 4
  let x = ($lo4 + $hi4)/2 + 1m
  set x = "$&x"
  alterparam x4 = $x
  let x = ($lo6 + $hi6)/2 - 1m
  set x = "$&x"
  alterparam x6 = $x
  reset
  tran 1n 1068n 0 5n
  let half = 0.5 * v(vdda)[0]
  set half = "$&half"
  meas tran rise_s trig v(lat1) val=$half td=300n rise=1 targ v(q1) val=$half td=300n rise=1
  meas tran fall_s trig v(lat1) val=$half td=420n rise=1 targ v(q1) val=$half td=420n fall=1
  meas tran supply_a avg i(vdda) from=62.5n to=1062.5n
  let decision_ns = 1e9 * rise_s
  if fall_s > rise_s
    let decision_ns = 1e9 * fall_s
  end
  let power_uw = -1e6 * supply_a * v(vdda)[0]
  echo "decision time at 1 mV overdrive, the slower of both edges, from LAT rising to Q crossing half supply"
  print decision_ns
  echo "power of the +h comparator over one conversion"
  print power_uw
end

* RUN TIME
rusage everything
.endc

.end
