.subckt babra_adc VDD VSS VINP VINN VRP VRN VCMR PH1 PH2 RSTN FEN FSTG FBIT
+ RAW12 RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 RDY

* BIAS AND SAMPLER
Xbias VB VDD VSS babra_bias
Xsmp VINP VINN X0P X0N SRST VCMR VB VDD VSS babra_smp

* STAGES
* stage 2 captures the sampler and alternates with stage 1
Xstg2 A1P A1N X0P X0N A2P A2N VRP VRN VCMR A2RST T2G T2H T2L CAPA CINC VB VDD VSS babra_mdac2
Xstg1 A2P A2N A1P A1N VRP VRN VCMR A1RST T1G T1H T1L T1Z VB VDD VSS babra_mdac1

* COMPARATORS
* threshold by wiring of the reference caps: +h stores on VRP and compares on VRN at the P side
Xcmp0 X0P X0N VCMR VCMR VCMR VCMR VCMR SRST LAT1 C0 C0B VB VDD VSS babra_cmp
Xcmp1p A1P A1N VRP VRN VRN VRP VCMR A1RST LAT1 C1P C1PB VB VDD VSS babra_cmp
Xcmp1n A1P A1N VRN VRP VRP VRN VCMR A1RST LAT1 C1N C1NB VB VDD VSS babra_cmp
Xcmp2p A2P A2N VRP VRN VRN VRP VCMR A2RST LAT2 C2P C2PB VB VDD VSS babra_cmp
Xcmp2n A2P A2N VRN VRP VRP VRN VCMR A2RST LAT2 C2N C2NB VB VDD VSS babra_cmp

* SEQUENCER
Xseq PH1 PH2 RSTN FEN FSTG FBIT C0 C1P C1N C2P C2N SRST CINC CAPA A2RST T2G T2H T2L
+ A1RST T1G T1H T1L T1Z LAT1 LAT2
+ RAW12 RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 RDY VDD VSS babra_seq

* WIRE LOADS BETWEEN BLOCKS
* residue and sampler nets cross the core, reference and control lines run along it
XCW1 X0P VSS cparasitic c=40f
XCW2 X0N VSS cparasitic c=40f
XCW3 A1P VSS cparasitic c=40f
XCW4 A1N VSS cparasitic c=40f
XCW5 A2P VSS cparasitic c=40f
XCW6 A2N VSS cparasitic c=40f
XCW7 VRP VSS cparasitic c=60f
XCW8 VRN VSS cparasitic c=60f
XCW9 VCMR VSS cparasitic c=60f
XCW10 SRST VSS cparasitic c=20f
XCW11 CINC VSS cparasitic c=20f
XCW12 CAPA VSS cparasitic c=20f
XCW13 A2RST VSS cparasitic c=30f
XCW14 T2G VSS cparasitic c=20f
XCW15 T2H VSS cparasitic c=20f
XCW16 T2L VSS cparasitic c=20f
XCW17 A1RST VSS cparasitic c=30f
XCW18 T1G VSS cparasitic c=20f
XCW19 T1H VSS cparasitic c=20f
XCW20 T1L VSS cparasitic c=20f
XCW21 T1Z VSS cparasitic c=20f
XCW22 LAT1 VSS cparasitic c=30f
XCW23 LAT2 VSS cparasitic c=30f
XCW24 C0 VSS cparasitic c=10f
XCW25 C1P VSS cparasitic c=10f
XCW26 C1N VSS cparasitic c=10f
XCW27 C2P VSS cparasitic c=10f
XCW28 C2N VSS cparasitic c=10f
.ends babra_adc
