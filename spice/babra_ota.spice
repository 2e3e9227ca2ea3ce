.subckt babra_ota INP INN OUT VB VDD VSS

* BIAS
XM11 NB VB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA, twice the VB diode
XM10 NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit for the sinks and XM6
XM12 NC VB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA
XM13 NC NC VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow and long, so F1 and F2 sit near 0.15 V

* INPUT STAGE
* Fingers stay at 5 um or less, because the model reads a threshold about 0.3 V higher on fingers much wider than 10 um.
XM5 TAIL VB VDD VDD sg13_lv_pmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 160 uA, 32 VB units
* The pair sits in its own well on TAIL, so body effect does not eat the tail's headroom at 0.95 V.
XM1 F1 INN TAIL TAIL sg13_lv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ weak inversion, 1.2 mS
XM2 F2 INP TAIL TAIL sg13_lv_pmos w=80u l=0.4u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XM3 F1 NB VSS VSS sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ about 100 uA at 0.15 V
XM4 F2 NB VSS VSS sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XM14 D1 NC F1 VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ folded cascode, about 20 uA
XM15 X NC F2 VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM16 D1 D1 VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ long, for output resistance
XM17 X D1 VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* CLASS-AB OUTPUT STAGE
XM7 OUT X VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 120 uA, pulls up from the reset level
XM6 OUT NG VSS VSS sg13_lv_nmos w=48u l=1u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 NB units at rest
* X drives the sink through CB, and RB gives NG its DC level from NB with a time constant of about 0.5 us.
XCB X NG cap_cmim w=25.6u l=25.6u $ 1 pF against 0.4 pF of XM6 gate
XRB NB NG VSS rppd w=0.5u l=800u b=0 $ about 400 kohm

* COMPENSATION
* Cascode (indirect) compensation into F2 keeps the second pole clear of the common-mode loop.
XCC F2 OUT cap_cmim w=26u l=26u $ 1.03 pF, common-mode loop at 60 deg or more
.ends babra_ota
