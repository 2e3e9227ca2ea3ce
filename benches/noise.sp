Input-referred noise from .noise runs in the static switch setting of each sampling event
.include ../spice/babra_bias.spice
.include ../spice/babra_ota.spice
.include ../spice/babra_smp.spice
.include ../spice/babra_mdac1.spice
.include ../spice/babra_mdac2.spice
.include ../spice/babra_cmp.spice

* KLU breaks .noise, so the Sparse solver is asked for by name.
.option sparse
* At tt_1v00_27 residue2 needs more than the default 100 Newton steps at each gmin step. With fewer, ngspice
* falls back to a transient operating point that ends before the 1 Mohm SMP path has settled.
.option itl1=1000
* Comparator input and storage plates float while their switches are open, so every node gets 1 Tohm.
.option rshunt=1e12

.param vres={0.8*vdd-0.3}
.param srst=0 cinc=1 capa=0 a2rst=1 t2g=0 t2h=0 a1rst=1 t1g=0 t1h=0

* SUPPLY, REFERENCES AND INPUT
Vdd vdd 0 {vdd}
Vrp vrp_src 0 0.2
Vrn vrn_src 0 0
Vcmr vcmr_src 0 0.1
Rrp vrp_src vrp 100
Rrn vrn_src vrn 100
Rcmr vcmr_src vcmr 100
* The source resistors are noiseless, because their noise is the signal source's and not the converter's.
Vinp inp_src 0 dc 0.5 ac 1
Vinn inn_src 0 dc 0.5
Rinp inp_src vinp 100 noisy=0
Rinn inn_src vinn 100 noisy=0

* STATIC CONTROLS
* A closed switch has its control at VDD and an open one at 0. The latches are held in reset, so that
* none sits at its metastable point.
Vsrst srst 0 {srst*vdd}
Vcinc cinc 0 {cinc*vdd}
Vcapa capa 0 {capa*vdd}
Va2rst a2rst 0 {a2rst*vdd}
Vt2g t2g 0 {t2g*vdd}
Vt2h t2h 0 {t2h*vdd}
Vt2l t2l 0 0
Va1rst a1rst 0 {a1rst*vdd}
Vt1g t1g 0 {t1g*vdd}
Vt1h t1h 0 {t1h*vdd}
Vt1l t1l 0 0
Vt1z t1z 0 0
Vlat lat 0 0

* CONVERTER
Xbias vb vdd 0 babra_bias
Xsmp vinp vinn x0p x0n srst vcmr vb vdd 0 babra_smp
Xstg2 a1p a1n x0p x0n a2p a2n vrp vrn vcmr a2rst t2g t2h t2l capa cinc vb vdd 0 babra_mdac2
Xstg1 a2p a2n a1p a1n vrp vrn vcmr a1rst t1g t1h t1l t1z vb vdd 0 babra_mdac1
Xcmp0 x0p x0n vcmr vcmr vcmr vcmr vcmr srst lat c0 c0b vb vdd 0 babra_cmp
Xcmp1p a1p a1n vrp vrn vrn vrp vcmr a1rst lat c1p c1pb vb vdd 0 babra_cmp
Xcmp1n a1p a1n vrn vrp vrp vrn vcmr a1rst lat c1n c1nb vb vdd 0 babra_cmp
Xcmp2p a2p a2n vrp vrn vrn vrp vcmr a2rst lat c2p c2pb vb vdd 0 babra_cmp
Xcmp2n a2p a2n vrn vrp vrp vrn vcmr a2rst lat c2n c2nb vb vdd 0 babra_cmp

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

* DC PATHS
* Summing, top-plate, CM2 and offset-storage nodes float while their stage amplifies. Noiseless 1 Mohm
* paths give them their level and act below about 50 kHz only. Each G node is fed from its own output less
* a battery, which closes the opamp loop at DC with the output at the residue common mode. The SMP summing
* node takes XP less the track-phase drop across C1 in the same way.
Rdc1 xstg1.sump vcmr 1meg noisy=0
Rdc2 xstg1.sumn vcmr 1meg noisy=0
Rdc3 xstg1.topp vcmr 1meg noisy=0
Rdc4 xstg1.topn vcmr 1meg noisy=0
Rdc5 xstg2.xnet.sump vcmr 1meg noisy=0
Rdc6 xstg2.xnet.sumn vcmr 1meg noisy=0
Rdc7 xstg2.xnet.topp vcmr 1meg noisy=0
Rdc8 xstg2.xnet.topn vcmr 1meg noisy=0
Rdc9 xstg2.xnet.m2p vcmr 1meg noisy=0
Rdc10 xstg2.xnet.m2n vcmr 1meg noisy=0
Rdc11 xstg2.xnet.cip vcmr 1meg noisy=0
Rdc12 xstg2.xnet.cin vcmr 1meg noisy=0
Vbat1 a1p bat1 {vres-0.1}
Vbat2 a1n bat2 {vres-0.1}
Vbat3 a2p bat3 {vres-0.1}
Vbat4 a2n bat4 {vres-0.1}
Rdc13 bat1 xstg1.gp 1meg noisy=0
Rdc14 bat2 xstg1.gn 1meg noisy=0
Rdc15 bat3 xstg2.gp 1meg noisy=0
Rdc16 bat4 xstg2.gn 1meg noisy=0
Vbat5 xsmp.xp bat5 {0.15+vres/2}
Vbat6 xsmp.xn bat6 {0.15+vres/2}
Rdc17 bat5 xsmp.sump 1meg noisy=0
Rdc18 bat6 xsmp.sumn 1meg noisy=0

* OPERATING POINT START
* Without these the operating point of residue1 and residue2 falls back to a transient run that ends unsettled.
.nodeset v(x0p)={0.1+(1-srst)*(vres-0.1)} v(x0n)={0.1+(1-srst)*(vres-0.1)}
.nodeset v(a1p)={0.1+t1g*(vres-0.1)} v(a1n)={0.1+t1g*(vres-0.1)}
.nodeset v(a2p)={0.1+(t2g+capa)*(vres-0.1)} v(a2n)={0.1+(t2g+capa)*(vres-0.1)}
.nodeset v(xstg1.gp)=0.1 v(xstg1.gn)=0.1 v(xstg2.gp)=0.1 v(xstg2.gn)=0.1 v(xsmp.sump)=0.1 v(xsmp.sumn)=0.1
.nodeset v(xsmp.xp)={0.25+vres/2} v(xsmp.xn)={0.25+vres/2}
* MDAC opamps: bias and folding nodes at their levels at rest, without which residue2 falls back to a
* transient operating point
.nodeset v(xstg1.xap.nb)=0.4 v(xstg1.xan.nb)=0.4 v(xstg2.xap.nb)=0.4 v(xstg2.xan.nb)=0.4
.nodeset v(xstg1.xap.nc)=0.65 v(xstg1.xan.nc)=0.65 v(xstg2.xap.nc)=0.65 v(xstg2.xan.nc)=0.65
.nodeset v(xstg1.xap.f1)=0.27 v(xstg1.xan.f1)=0.27 v(xstg2.xap.f1)=0.27 v(xstg2.xan.f1)=0.27
.nodeset v(xstg1.xap.f2)=0.27 v(xstg1.xan.f2)=0.27 v(xstg2.xap.f2)=0.27 v(xstg2.xan.f2)=0.27
.nodeset v(xstg1.xap.tail)={vdd-0.41} v(xstg1.xan.tail)={vdd-0.41} v(xstg2.xap.tail)={vdd-0.41} v(xstg2.xan.tail)={vdd-0.41}
* SMP amplifier outputs: X0 in track, and in reset a start level between the clamped X0 and XP
.nodeset v(xsmp.ampp)={0.1+(1-srst)*(vres-0.1)+srst*0.86*(vdd-0.1)}
.nodeset v(xsmp.ampn)={0.1+(1-srst)*(vres-0.1)+srst*0.86*(vdd-0.1)}

* PROBES
* Each probe is the charge that a sampling event leaves, as a differential voltage across the sampling
* capacitor: bottom plate less top plate, plus the reset island of the stage whose reset opens at the same
* instant. Charge conservation through the next amplify phase weighs the island's summing node by 1, its
* output by (CM1 - CM2)/Cs and its offset-storage node G by -(B (1 + Cg/Coff) + Cg)/Cs, where B is the
* summing-node capacitance in that phase. In the capture, Cin stands for Cs and CM2 is cut off.
.param cu=40.6f coff=2.95p cg=0.25p cp=0.05p $ unit, Coff, opamp input with wire, summing-node wiring
.param wo={22/40} wg={((80*cu+cp)*(1+cg/coff)+cg)/(40*cu)}
.param wocap=1 wgcap={((62*cu+cp)*(1+cg/coff)+cg)/(31*cu)}
* The SMP keeps C1 (XP - SUM) + C2 (XP - L2) when its reset opens, and its output then moves by twice
* that over C1 + C2 (5.59 pF and 6.39 pF).
.param c1share={5.59/(5.59+6.39)} c2share={6.39/(5.59+6.39)}

* capture: stage-2 island, then Cin
Ecap1 capi1 0 xstg2.xnet.sump xstg2.xnet.sumn 1
Ecap2 capi2 capi1 a2p a2n {wocap}
Ecap3 capisland capi2 xstg2.gn xstg2.gp {wgcap}
Ecap4 capc1 capisland x0p xstg2.xnet.cip 1
Ecap5 capall capc1 xstg2.xnet.cin x0n 1
* hold and later stage-1 samples: stage-1 island, then stage-1 Cs
Ehold1 holdi1 0 xstg1.sump xstg1.sumn 1
Ehold2 holdi2 holdi1 a1p a1n {wo}
Ehold3 holdisland holdi2 xstg1.gn xstg1.gp {wg}
Ehold4 holdc1 holdisland a2p xstg1.topp 1
Ehold5 holdall holdc1 xstg1.topn a2n 1
* residues sampled by stage 2: stage-2 island, then stage-2 Cs
Eres1 resi1 0 xstg2.xnet.sump xstg2.xnet.sumn 1
Eres2 resi2 resi1 a2p a2n {wo}
Eres3 resisland resi2 xstg2.gn xstg2.gp {wg}
Eres4 resc1 resisland a1p xstg2.xnet.topp 1
Eres5 resall resc1 xstg2.xnet.topn a1n 1
* SMP island, as the differential SMP output
Esmp1 smpi1 0 xsmp.xn xsmp.sumn {2*c1share}
Esmp2 smpi2 smpi1 xsmp.xn xsmp.xnn.l2 {2*c2share}
Esmp3 smpi3 smpi2 xsmp.sump xsmp.xp {2*c1share}
Esmp4 smpisland smpi3 xsmp.xnp.l2 xsmp.xp {2*c2share}

.control
set failed = 0
echo "* noise runs, each integrated from 1 kHz until its last decade adds less than 2 %" > noise.txt
echo "method: one .noise run for each sampling event, in its static switch setting, from 1 kHz up"
echo "method: a reset island (summing node, output and G node of the stage whose reset opens with the"
echo "method: sample) is weighed by charge conservation in the same probe as the sampling capacitor, so"
echo "method: the two add with their correlation. The SMP island, taken in the hold setting, is added"
echo "method: to the capture of the next conversion. measure/noise.py refers each run to the input."

* EVENTS
* capture: end of h0, SMP tracking, Cin top plates on VCMR, both stages in reset
* hold: end of h1, SMP clamped, stage 2 amplifying Cin, stage 1 sampling
* residue1: end of h2, stage 1 amplifying, stage 2 sampling
* residue2: end of h3 (and every later odd half cycle), stage 2 amplifying Cs, stage 1 sampling
foreach event 1 2 3 4
  if $event = 1
    set name = capture
    set probes = ( capall capisland )
    set tracking = ( x0p x0n )
    set resetting = ( a1p a1n a2p a2n )
    set atvcmr = ( xstg1.gp xstg1.gn xstg2.gp xstg2.gn xsmp.sump xsmp.sumn xsmp.xnp.l2 xsmp.xnn.l2 )
    set atvrp = ( )
    set atvrn = ( )
    set atvdd = ( )
    alterparam srst=0
    alterparam cinc=1
    alterparam capa=0
    alterparam a2rst=1
    alterparam t2g=0
    alterparam t2h=0
    alterparam a1rst=1
    alterparam t1g=0
    alterparam t1h=0
  end
  if $event = 2
    set name = hold
    set probes = ( holdall holdisland smpisland )
    set tracking = ( a2p a2n )
    set resetting = ( a1p a1n x0p x0n )
    set atvcmr = ( xstg1.gp xstg1.gn xsmp.sump xsmp.sumn )
    set atvrp = ( xstg1.topp )
    set atvrn = ( xstg1.topn )
    set atvdd = ( xsmp.xnp.l2 xsmp.xnn.l2 )
    alterparam srst=1
    alterparam cinc=0
    alterparam capa=1
    alterparam a2rst=0
    alterparam t2g=0
    alterparam t2h=0
    alterparam a1rst=1
    alterparam t1g=0
    alterparam t1h=1
  end
  if $event = 3
    set name = residue1
    set probes = ( resall resisland )
    set tracking = ( x0p x0n a1p a1n )
    set resetting = ( a2p a2n )
    set atvcmr = ( xstg2.gp xstg2.gn xsmp.sump xsmp.sumn xsmp.xnp.l2 xsmp.xnn.l2 )
    set atvrp = ( xstg2.xnet.topp )
    set atvrn = ( xstg2.xnet.topn )
    set atvdd = ( )
    alterparam srst=0
    alterparam cinc=1
    alterparam capa=0
    alterparam a2rst=1
    alterparam t2g=0
    alterparam t2h=1
    alterparam a1rst=0
    alterparam t1g=1
    alterparam t1h=0
  end
  if $event = 4
    set name = residue2
    set probes = ( holdall holdisland )
    set tracking = ( x0p x0n a2p a2n )
    set resetting = ( a1p a1n )
    set atvcmr = ( xstg1.gp xstg1.gn xsmp.sump xsmp.sumn xsmp.xnp.l2 xsmp.xnn.l2 )
    set atvrp = ( xstg1.topp )
    set atvrn = ( xstg1.topn )
    set atvdd = ( )
    alterparam srst=0
    alterparam cinc=1
    alterparam capa=0
    alterparam a2rst=0
    alterparam t2g=1
    alterparam t2h=0
    alterparam a1rst=1
    alterparam t1g=0
    alterparam t1h=1
  end
  reset

* OPERATING POINT
* Outputs that amplify or track sit at the residue common mode, and outputs in reset or clamped near VCMR.
* The inner nodes that the probes and DC paths reach by name are checked where a wrong name would leave
* them at another level.
  op
  let working = 0.8*v(vdd) - 0.3
  foreach net $tracking
    let level = v($net)
    echo $name: $net at $&level V
    if abs(level - working) > 0.06
      echo error: $net is at $&level V in $name, away from the residue common mode
      set failed = 1
    end
  end
  foreach net $resetting
    let level = v($net)
    echo $name: $net at $&level V
    if abs(level - 0.1) > 0.1
      echo error: $net is at $&level V in $name, away from its reset level
      set failed = 1
    end
  end
  foreach net $atvcmr
    let level = v($net)
    if abs(level - 0.1) > 0.05
      echo error: $net is at $&level V in $name, away from VCMR
      set failed = 1
    end
  end
  foreach net $atvrp
    let level = v($net)
    if abs(level - 0.2) > 0.05
      echo error: $net is at $&level V in $name, away from VRP
      set failed = 1
    end
  end
  foreach net $atvrn
    let level = v($net)
    if abs(level) > 0.05
      echo error: $net is at $&level V in $name, away from VRN
      set failed = 1
    end
  end
  foreach net $atvdd
    let level = v($net)
    if level < v(vdd) - 0.2
      echo error: $net is at $&level V in $name, below its reset level near VDD
      set failed = 1
    end
  end
  destroy all

* NOISE
* Each probe is integrated from 1 kHz to one decade more at a time, until the last decade adds less than
* 2 % of its power. The integrated plot of that run holds each device's share.
  if $failed = 0
    foreach probe $probes
      noise v($probe) vinp dec 20 1k 1e7 1
      let previous = onoise_total^2
      set last = "$&previous"
      destroy all
      set open = 1
      foreach stop 1e8 1e9 1e10 1e11
        if $open = 1
          noise v($probe) vinp dec 20 1k $stop 1
          let power = onoise_total^2
          let share = (power - $last)/power
          if share < 0.02
            set open = 0
          end
          if $stop = 1e11
            set open = 0
          end
          if $open = 0
            echo "event $name $probe" >> noise.txt
            echo "stop_hz = $stop" >> noise.txt
            echo "last_decade_share = $&share" >> noise.txt
            print all >> noise.txt
          end
          set last = "$&power"
          destroy all
        end
      end
    end
  end
end
rusage time totiter
.endc
.end
