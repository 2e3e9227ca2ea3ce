Loop gain of both MDAC pairs, broken at both opamp outputs
.include ../spice/babra_bias.spice
.include ../spice/babra_ota.spice
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_smp.spice
.include ../spice/babra_cmp.spice

.param vdd=1.0
.param vcm={0.8*vdd-0.3}
.param vinj=0 iinj=0 ph=0 sinj=0 sinji=0
.param a_rst=0 a_tg=1 a_th=0 an_rst=1 an_tg=0 an_th=1
.param b_rst=0 b_tg=1 b_th=0 b_cap=0 b_cinc=1 bn_rst=1 bn_tg=0 bn_th=1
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

* STATIC CONTROLS
Va_rst a_rst 0 {a_rst*vdd}
Va_tg a_tg 0 {a_tg*vdd}
Va_th a_th 0 {a_th*vdd}
Van_rst an_rst 0 {an_rst*vdd}
Van_tg an_tg 0 {an_tg*vdd}
Van_th an_th 0 {an_th*vdd}
Vb_rst b_rst 0 {b_rst*vdd}
Vb_tg b_tg 0 {b_tg*vdd}
Vb_th b_th 0 {b_th*vdd}
Vb_cap b_cap 0 {b_cap*vdd}
Vb_cinc b_cinc 0 {b_cinc*vdd}
Vbn_rst bn_rst 0 {bn_rst*vdd}
Vbn_tg bn_tg 0 {bn_tg*vdd}
Vbn_th bn_th 0 {bn_th*vdd}

* STAGE 1 BROKEN AT BOTH OUTPUTS, STAGE 2 AS ITS LOAD
XNA ina inna outa outna gpa gna topa topna suma sumna vrp vrn vcmr a_rst a_tg a_th 0 0 0 babra_mdac1_net
* wiring of the drawn stage 1, each net's total from signoff extract, all to ground
XCWtopa topa 0 cparasitic c=121f
XCWtopna topna 0 cparasitic c=117f
XCWsuma suma 0 cparasitic c=173f
XCWsumna sumna 0 cparasitic c=170f
XCWoa outa 0 cparasitic c=203f
XCWona outna 0 cparasitic c=226f
XCWgpa gpa 0 cparasitic c=47f
XCWgna gna 0 cparasitic c=47f
XAPA vcmr gpa oapa vb vdd 0 babra_ota
XANA vcmr gna oana vb vdd 0 babra_ota
Vzpa outa oapa dc 0 ac {vinj} 0
Vzna outna oana dc 0 ac {vinj} {ph}
Izpa 0 outa dc 0 ac {iinj} 0
Izna 0 outna dc 0 ac {iinj} {ph}
XLA outa outna smpa smpa ina inna vrp vrn vcmr an_rst an_tg an_th 0 0 vdd vb vdd 0 babra_mdac2
Vsmpa smpa 0 {vcm}
XCMPAP outa outna vrp vrn vrn vrp vcmr a_rst 0 cap1 capb1 vb vdd 0 babra_cmp
XCMPAN outa outna vrn vrp vrp vrn vcmr a_rst 0 can1 canb1 vb vdd 0 babra_cmp

* STAGE 2 BROKEN AT BOTH OUTPUTS, STAGE 1 AS ITS LOAD
XNB inb innb smpb smpnb outb outnb gpb gnb vrp vrn vcmr b_rst b_tg b_th 0 b_cap b_cinc 0 babra_mdac2_net
XAPB vcmr gpb oapb vb vdd 0 babra_ota
XANB vcmr gnb oanb vb vdd 0 babra_ota
Vzpb outb oapb dc 0 ac {vinj} 0
Vznb outnb oanb dc 0 ac {vinj} {ph}
Izpb 0 outb dc 0 ac {iinj} 0
Iznb 0 outnb dc 0 ac {iinj} {ph}
XLB outb outnb inb innb vrp vrn vcmr bn_rst bn_tg bn_th 0 0 vb vdd 0 babra_mdac1
Vsmpb smpb_src 0 {0.1+(1-b_cap)*(vcm-0.1)}
Rsmpb smpb_src smpb 100
Rsmpnb smpb_src smpnb 100
XCMPBP outb outnb vrp vrn vrn vrp vcmr b_rst 0 cbp1 cbpb1 vb vdd 0 babra_cmp
XCMPBN outb outnb vrn vrp vrp vrn vcmr b_rst 0 cbn1 cbnb1 vb vdd 0 babra_cmp

* SAMPLER HALF BROKEN BETWEEN ITS NETWORK AND ITS AMPLIFIER, TRACKING INTO THE CAPTURE CAPS
* The halves share no loop while they track, so one half is enough.
Vsin vsin_src 0 0.5
Rsin vsin_src vsin 100
XSBIAS vb svbo vdd 0 babra_smp_bias
XSN vsin sout sxp ssum snet 0 vdd vdd 0 vcmr vdd 0 babra_smp_net
XSA ssum vcmr samp 0 vb svbo vdd 0 babra_smp_amp
Vzs snet samp dc 0 ac {sinj} 0
Izs 0 snet dc 0 ac {sinji} 0
XSL sout vcmr scap
* CMP0's input caps, on VCMR as its storage switches hold them
XCMPS1 sout vcmr cap_cmim w=5.11u l=5.11u
XCMPS2 sout vcmr cap_cmim w=5.11u l=5.11u

* DC PATHS FOR THE FLOATING NODES
* They close the loops below 20 kHz only and hold each output at the residue common mode while it amplifies.
Vbatpa outa batpa {vcm-0.1}
Vbatna outna batna {vcm-0.1}
Rbatpa batpa gpa 10meg
Rbatna batna gna 10meg
Rspa xna.sump vcmr 10meg
Rsna xna.sumn vcmr 10meg
Vbatpb outb batpb {vcm-0.1}
Vbatnb outnb batnb {vcm-0.1}
Rbatpb batpb gpb 10meg
Rbatnb batnb gnb 10meg
Rspb xnb.sump vcmr 10meg
Rsnb xnb.sumn vcmr 10meg
* The level shift stands as a source through 100 Mohm, which closes the sampler loop at DC only.
Vsshift sxp sshift {0.466*(vdd-0.1)}
Rsshift sshift ssum 100meg
* Started from its working levels, the sampler half keeps its loop closed at the slow corner.
.nodeset v(ssum)=0.1 v(sxp)={0.1+0.466*(vdd-0.1)} v(samp)={0.932*(vdd-0.1)-0.3} v(sout)={0.932*(vdd-0.1)-0.3}
Rtpb xnb.topp vcmr 10meg
Rtnb xnb.topn vcmr 10meg
Rmpb xnb.m2p vcmr 10meg
Rmnb xnb.m2n vcmr 10meg

* The capture caps of one side with their top plates on VCMR, and CMP0's input
.subckt scap out vcmr
XC0 out vcmr cap_cmim w=5.11u l=5.11u
XC1 out vcmr cap_cmim w=5.11u l=5.11u
XC2 out vcmr cap_cmim w=5.11u l=5.11u
XC3 out vcmr cap_cmim w=5.11u l=5.11u
XC4 out vcmr cap_cmim w=5.11u l=5.11u
XC5 out vcmr cap_cmim w=5.11u l=5.11u
XC6 out vcmr cap_cmim w=5.11u l=5.11u
XC7 out vcmr cap_cmim w=5.11u l=5.11u
XC8 out vcmr cap_cmim w=5.11u l=5.11u
XC9 out vcmr cap_cmim w=5.11u l=5.11u
XC10 out vcmr cap_cmim w=5.11u l=5.11u
XC11 out vcmr cap_cmim w=5.11u l=5.11u
XC12 out vcmr cap_cmim w=5.11u l=5.11u
XC13 out vcmr cap_cmim w=5.11u l=5.11u
XC14 out vcmr cap_cmim w=5.11u l=5.11u
XC15 out vcmr cap_cmim w=5.11u l=5.11u
XC16 out vcmr cap_cmim w=5.11u l=5.11u
XC17 out vcmr cap_cmim w=5.11u l=5.11u
XC18 out vcmr cap_cmim w=5.11u l=5.11u
XC19 out vcmr cap_cmim w=5.11u l=5.11u
XC20 out vcmr cap_cmim w=5.11u l=5.11u
XC21 out vcmr cap_cmim w=5.11u l=5.11u
XC22 out vcmr cap_cmim w=5.11u l=5.11u
XC23 out vcmr cap_cmim w=5.11u l=5.11u
XC24 out vcmr cap_cmim w=5.11u l=5.11u
XC25 out vcmr cap_cmim w=5.11u l=5.11u
XC26 out vcmr cap_cmim w=5.11u l=5.11u
XC27 out vcmr cap_cmim w=5.11u l=5.11u
XC28 out vcmr cap_cmim w=5.11u l=5.11u
XC29 out vcmr cap_cmim w=5.11u l=5.11u
XC30 out vcmr cap_cmim w=5.11u l=5.11u
.ends


.control
set wr_vecnames
set wr_singlescale
save oapa outa oapb outb vzpa#branch vzpb#branch samp snet vzs#branch
echo "* setting opamp device margin" > saturation.txt

* CONFIGURATIONS
* Each set holds the switches of the stage under test and of its neighbour. While a stage amplifies, its neighbour
* samples it (reset, top plates on the references). While a stage is reset, its neighbour stands for the amplifying
* stage with its top plates on VCMR. Stage 1 is circuit a and stage 2 is circuit b.
foreach set 1 2 3
  if $set = 1
    set name = amplify
    alterparam a_rst=0
    alterparam a_tg=1
    alterparam a_th=0
    alterparam an_rst=1
    alterparam an_tg=0
    alterparam an_th=1
    alterparam b_rst=0
    alterparam b_tg=1
    alterparam b_th=0
    alterparam b_cap=0
    alterparam b_cinc=1
    alterparam bn_rst=1
    alterparam bn_tg=0
    alterparam bn_th=1
  end
  if $set = 2
    set name = reset
    alterparam a_rst=1
    alterparam a_tg=0
    alterparam a_th=1
    alterparam an_rst=1
    alterparam an_tg=1
    alterparam an_th=0
    alterparam b_rst=1
    alterparam b_tg=0
    alterparam b_th=1
    alterparam b_cap=0
    alterparam b_cinc=1
    alterparam bn_rst=1
    alterparam bn_tg=1
    alterparam bn_th=0
  end
  if $set = 3
    set name = capture
    alterparam b_rst=0
    alterparam b_tg=0
    alterparam b_th=0
    alterparam b_cap=1
    alterparam b_cinc=0
    alterparam bn_rst=1
    alterparam bn_tg=0
    alterparam bn_th=1
  end

* SATURATION AT REST
* Each opamp of the stage under test at the levels of this setting, its margin as |VDS| - |VDSsat| for
* every device of the signal path.
  alterparam vinj=0
  alterparam iinj=0
  reset
  op
  if $set < 3
    set amps = ( xapa xana xapb xanb )
  else
    set amps = ( xapb xanb )
  end
  foreach amp $amps
    foreach dev xm3 xm4 xm14 xm15 xm6
      let margin = abs(@n.{$amp}.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.{$amp}.{$dev}.nsg13_lv_nmos[vdss])
      echo "$name $amp $dev $&margin" >> saturation.txt
    end
    foreach dev xm1 xm2 xm16 xm17 xm5 xm7
      let margin = abs(@n.{$amp}.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.{$amp}.{$dev}.nsg13_lv_pmos[vdss])
      echo "$name $amp $dev $&margin" >> saturation.txt
    end
  end
  destroy all

* MIDDLEBROOK DOUBLE INJECTION
* The N side is driven in phase for the common-mode loop and in antiphase for the differential one, and the P side
* is read. Tv is -v(opamp side)/v(network side) under voltage injection, Ti is -i(opamp)/i(network) under current
* injection, and T = (Tv Ti - 1)/(Tv + Ti + 2) is the loop gain with both loadings kept.
  foreach ph 0 180
    alterparam ph=$ph
    if $ph = 0
      set mode = cm
    else
      set mode = dm
    end

    alterparam vinj=1
    alterparam iinj=0
    reset
    ac dec 40 100k 10g
    let tva = -v(oapa)/v(outa)
    let tvb = -v(oapb)/v(outb)
    set vplot = $curplot

    alterparam vinj=0
    alterparam iinj=1
    reset
    ac dec 40 100k 10g
    let ila = -i(Vzpa)
    let ilb = -i(Vzpb)
    let tia = -ila/(ila+1)
    let tib = -ilb/(ilb+1)
    let ta = ({$vplot}.tva*tia - 1)/({$vplot}.tva + tia + 2)
    let tb = ({$vplot}.tvb*tib - 1)/({$vplot}.tvb + tib + 2)

    let re = real(ta)
    let im = imag(ta)
    if $set < 3
      wrdata loop_stage1_{$name}_{$mode}.txt re im
    end
    let re = real(tb)
    let im = imag(tb)
    wrdata loop_stage2_{$name}_{$mode}.txt re im
  end
end

* SAMPLER LOOP
alterparam vinj=0
alterparam iinj=0
alterparam sinj=1
alterparam sinji=0
reset
ac dec 40 10k 10g
let tvs = -v(samp)/v(snet)
set splot = $curplot
alterparam sinj=0
alterparam sinji=1
reset
ac dec 40 10k 10g
let ils = -i(Vzs)
let tis = -ils/(ils+1)
let ts = ({$splot}.tvs*tis - 1)/({$splot}.tvs + tis + 2)
let re = real(ts)
let im = imag(ts)
wrdata loop_smp_track.txt re im

rusage time totiter
.endc
.end
