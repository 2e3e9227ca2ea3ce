.subckt babra_ota INP INN OUT VB VDD VSS

* BIAS
XMBN NB VB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 VB units
XMSR NB NB VSS VSS sg13_lv_nmos w=3.45u l=2u ng=1 as=1.17p ad=1.17p ps=7.58u pd=7.58u $ sink replica
XMBC NC VB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 VB units
XMCR NC NC RC VSS sg13_lv_nmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ cascode replica at high density
* The drop across XRC scales with the bias current, which the constant-gm bias sets by rppd, so F1 follows
* the sinks' saturation voltage over the corners.
XRC RC VSS VSS rppd w=0.5u l=4u b=0
XCNB NB VSS cap_cmim w=25.6u l=25.6u $ 1 pF
XCNC NC VSS cap_cmim w=18.1u l=18.1u $ 0.5 pF

* INPUT STAGE
* Fingers stay near 5 um, because the model reads a threshold about 0.3 V higher on fingers much wider than 10 um.
XM5 TAIL VB VDD VDD sg13_lv_pmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.4u pd=87.6u $ 40 VB units
* The pair's bulk on VDD lifts TAIL, which the pair needs above F1 at ff_1v10_85.
XM1 F1 INN TAIL VDD sg13_lv_pmos w=160u l=0.4u ng=32 as=25.6p ad=24.8p ps=171.2u pd=169.6u $ weak inversion, 1.7 mS at tt_1v00_27
XM2 F2 INP TAIL VDD sg13_lv_pmos w=160u l=0.4u ng=32 as=25.6p ad=24.8p ps=171.2u pd=169.6u
XM3 F1 NB VSS VSS sg13_lv_nmos w=44u l=2u ng=8 as=7.92p ad=7.48p ps=54.52u pd=50.16u $ 23 replica units, 0.3 of a pair side in the cascode
XM4 F2 NB VSS VSS sg13_lv_nmos w=44u l=2u ng=8 as=7.92p ad=7.48p ps=54.52u pd=50.16u
XM14 D1 NC F1 VSS sg13_lv_nmos w=36u l=0.3u ng=6 as=7.14p ad=6.12p ps=47.6u pd=40.8u $ 36 um with CB at 0.4 pF, for 60 deg in the common-mode loop at ff_1v10_85
XM15 X NC F2 VSS sg13_lv_nmos w=36u l=0.3u ng=6 as=7.14p ad=6.12p ps=47.6u pd=40.8u
XM16 D1 D1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=4.68p ad=4.08p ps=31.56u pd=28.72u
XM17 X D1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=4.68p ad=4.08p ps=31.56u pd=28.72u

* CLASS-AB OUTPUT STAGE
XM7 OUT X VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 as=11.6p ad=10.4p ps=79.5u pd=69.3u $ wide, so X sits high enough for XM15
XM6 OUT NG VSS VSS sg13_lv_nmos w=41.4u l=2u ng=8 as=7.45p ad=7.04p ps=51.5u pd=47.3u $ 12 replica units at rest
* X drives the sink through CB, and RB gives NG its DC level from NB. RB with CB alone is 0.16 us, long against a
* half cycle, and the gate of XM6 adds to it.
XCB X NG cap_cmim w=16.2u l=16.2u $ 0.4 pF, since 1 pF loaded X and cost 3 deg at ff_1v10_85
XRB NB NG VSS rppd w=0.5u l=800u b=0 $ about 400 kohm

* COMPENSATION
* Cascode compensation into F2 keeps the second pole clear of the common-mode loop.
XCC F2 OUT cap_cmim w=30.2u l=30.2u $ 1.35 pF, for 60 deg in the common-mode loop at tt_1v00_27
.ends babra_ota
