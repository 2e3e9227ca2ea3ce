.subckt babra_smp VINP VINN OUTP OUTN SRST VCMR VB VDD VSS
* NON-OVERLAPPING RESET AND TRACK
* Minimum-length gates. The last inverters drive about 30 um of switch gate, so they are 4 um and 2 um.
XMI1 sb SRST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 sb SRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 r0 sb rs VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR4 rs TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR5 r0 sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR6 r0 TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT3 t0 SRST ts VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 ts RSTI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT5 t0 SRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMT6 t0 RSTI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR7 RSTIB r0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR8 RSTIB r0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR9 RSTI RSTIB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR10 RSTI RSTIB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT7 TRKB t0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT8 TRKB t0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT9 TRK TRKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT10 TRK TRKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT STAGE BIAS
XBO VB VBO VDD VSS babra_smp_bias

* HALVES
* network and amplifier apart, so that the stability bench can break the loop between them
XNP VINP OUTN XP SUMP AMPP RSTI RSTIB TRK TRKB VCMR VDD VSS babra_smp_net
XAP SUMP VCMR AMPP RSTI VB VBO VDD VSS babra_smp_amp
XNN VINN OUTP XN SUMN AMPN RSTI RSTIB TRK TRKB VCMR VDD VSS babra_smp_net
XAN SUMN VCMR AMPN RSTI VB VBO VDD VSS babra_smp_amp
XMPCA XP RSTIB XN VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 16 um, ties the two reset levels against the input currents
XMPCB XP RSTIB XN VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CLAMPS
* Each output is pulled to VCMR by a current source, so that X0 falls slowly enough for the stage-2 capture
* loop to follow. A plain switch stepped X0 by 0.5 V in 0.6 ns, drove the stage-2 summing nodes below
* ground, and their open switches then leaked signal charge.
XMCB1 VBC VB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
XMCB2 VBC VBC VCMR VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP OUTP RSTI CP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLP CP VBC VCMR VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 diode units
XMCN OUTN RSTI CN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLN CN VBC VCMR VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CLAMP BYPASS
* Plain switches close once the ramp is over, so that the clamp ends h1 at about 200 ohm. The current
* sources alone left about 70 uV of noise on X1. The delay comes from a VB current into XCD, as the ramp does.
XMD1 DS VB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
XMD2 DLY RSTIB DS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 DLY RSTIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD DLY VSS cap_cmim w=11.4u l=11.4u $ 0.2 pF, so the bypass closes 41 ns into h1 at ss_0v95_m20; 0.3 pF closed it 4 ns before X1 is read
XMD4 DLB DLY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5 DLB DLY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD6 BYP DLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD7 BYP DLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP OUTP BYP VCMR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN OUTN BYP VCMR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
XCW1 OUTP VSS cparasitic c=10f
XCW2 OUTN VSS cparasitic c=10f
XCW3 RSTI VSS cparasitic c=10f
XCW4 TRK VSS cparasitic c=10f
XCW5 XP VSS cparasitic c=10f
XCW6 XN VSS cparasitic c=10f
.ends babra_smp

.subckt babra_smp_amp INN INP OUT RSTI VB VBO VDD VSS
* INPUT STAGE
XM5 tail VB VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4x the 5 uA reference, 20 uA tail
* Every wide device is split into fingers of 10 um or less, since single fingers of 32 um and more give wrong currents in this model.
XM1A d1 INN tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 80 um2 a side for flicker noise, well on VDD to lift the tail above XM2 drain
XM1B d1 INN tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1C d1 INN tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1D d1 INN tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2A v1 INP tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2B v1 INP tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2C v1 INP tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2D v1 INP tail VDD sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 d1 d1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ long, keeps its noise below the pair's
XM4 v1 d1 VSS VSS sg13_lv_nmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* OUTPUT STAGE
XM8A head RSTI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ header, 40 um for a few mV of drop
XM8B head RSTI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM8C head RSTI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM8D head RSTI VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM7A OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 x 5 uA from VBO, four times the peak current into R2
XM7B OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7C OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7D OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7E OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7F OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7G OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7H OUT VBO head VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6A OUT v1 VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 40 uA near 0.3 V, leaves the pair headroom
XM6B OUT v1 VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM9 v1 RSTI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds XM6 off in reset

* MILLER COMPENSATION
XCC mid v1 cap_cmim w=25.7u l=25.7u $ 1 pF, about 8 MHz loop crossover at 80 deg
XRZ mid OUT VSS rppd w=1u l=8u b=0 $ about 2.2 kohm, above 1/gm of XM6 so the zero stays left
.ends babra_smp_amp

.subckt babra_smp_net IN OUT XP SUM AMP RSTI RSTIB TRK TRKB VCMR VDD VSS
* RESISTORS
* XRS and the capture load limit the noise band, so the loop itself can stay fast. In reset XRS also leaves AMP
* high, so at release the summing node dips about 20 mV below ground instead of 0.3 V.
XR1 IN XP VSS rppd w=1u l=76u b=0 $ 20 kohm, noise against output current
XR2 XP AMP VSS rppd w=1u l=76u b=0 $ equal to XR1 for unity gain
XRS AMP OUT VSS rppd w=0.5u l=122u b=0 $ 64 kohm, 85 ns with the capture load, so X0 forgets its start within the track

* LEVEL SHIFT
XC1 XP SUM cap_cmim w=61u l=61u $ 5.59 pF, C1/(C1 + C2) = 0.466 puts the track level near 0.8 VDD - 0.3
XC2 XP L2 cap_cmim w=65.2u l=65.2u $ 6.39 pF, twice the first cut for the reset noise of XMR0 and XMR2
XMS2 L2 TRK SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ near 0.1 V with full gate drive, 1 um is ample
XMR2 L2 RSTIB XP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ C2 takes XP, not VDD, which halves the pull of the reset drop; 4 um for the 6.4 pF of C2
XMR0 SUM RSTI VCMR VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, for little leakage in track; 2 um for the 5.6 pF of C1

* PULL-UP
* Wide, because the long reset under RSTN must leave the same level shift as the short one. With 1 um the
* first word after a long reset came out 1.6 % low.
XMQA XP RSTIB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 24 um in three fingers, about 150 ohm
XMQB XP RSTIB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMQC XP RSTIB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends babra_smp_net

.subckt babra_smp_bias VB VBO VDD VSS
* The output loads run from a gate of their own at about 0.1 V overdrive, because VB leaves them too little headroom at the top of the swing.
XMO1 nb VB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
XMO2 nb nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 mirror
XMO3 VBO nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO4 VBO VBO VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 5 uA at a quarter of the VB density
.ends babra_smp_bias
