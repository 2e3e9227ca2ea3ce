.subckt babra_mdac2 INP INN SP SN OUTP OUTN VRP VRN VCMR RST TG TH TL CAP CINC VB VDD VSS
XNET INP INN SP SN OUTP OUTN GP GN VRP VRN VCMR RST TGI TH TL CAPI CINC VSS babra_mdac2_net
* BREAK BEFORE MAKE
* The top plates reach the summing nodes only once the reset gate is below about 0.25 V. Both edges come
* from the sequencer in the same gap, and a top plate that meets a summing node still tied to VCMR pours
* its reference charge into VCMR, which showed as a 2.7 % short reference step in the whole converter.
XMIBTGP TGB TG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBTGN TGB TG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGPTG1 TGM TGB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-up, drives 20 um of switch gate
XMGPTG2 TGI RST TGM VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGNTG1 TGI TGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGNTG2 TGI RST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so RST pulls the gate down from about 0.25 V
* the capture caps likewise
XMIBCAPP CAPB CAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIBCAPN CAPB CAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGPCAP1 CAPM CAPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pull-up, drives 20 um of switch gate
XMGPCAP2 CAPI RST CAPM VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMGNCAP1 CAPI CAPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGNCAP2 CAPI RST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, so RST pulls the gate down from about 0.25 V
XAP VCMR GP OUTP VB VDD VSS babra_ota
XAN VCMR GN OUTN VB VDD VSS babra_ota
.ends babra_mdac2

* The capacitors and switches form a subcircuit of their own, so that the stab bench can break both loops
* at the opamp outputs.
.subckt babra_mdac2_net INP INN SP SN OUTP OUTN GP GN VRP VRN VCMR RST TG TH TL CAP CINC VSS

* P HALF
* Cs, 38 units, so that (Cs + Cx)/(CM1 - CM2) = 1.818
XCSP0 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP1 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP2 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP3 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP4 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP5 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP6 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP7 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP8 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP9 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP10 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP11 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP12 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP13 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP14 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP15 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP16 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP17 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP18 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP19 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP20 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP21 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP22 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP23 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP24 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP25 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP26 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP27 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP28 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP29 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP30 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP31 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP32 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP33 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP34 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP35 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP36 TOPP INP cap_cmim w=5.11u l=5.11u
XCSP37 TOPP INP cap_cmim w=5.11u l=5.11u
* Cx, 2 units from the input straight to the summing node. They carry the signal but no reference,
* and so balance the reference charge that the top plates' wiring and switches hold.
XCXP0 SUMP INP cap_cmim w=5.11u l=5.11u
XCXP1 SUMP INP cap_cmim w=5.11u l=5.11u
* CM1, 31 units from the own output
XCM1P0 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P1 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P2 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P3 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P4 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P5 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P6 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P7 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P8 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P9 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P10 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P11 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P12 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P13 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P14 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P15 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P16 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P17 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P18 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P19 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P20 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P21 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P22 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P23 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P24 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P25 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P26 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P27 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P28 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P29 SUMP OUTP cap_cmim w=5.11u l=5.11u
XCM1P30 SUMP OUTP cap_cmim w=5.11u l=5.11u
* CM2, 9 units from the other output, cut off the summing node in the capture half cycle
XCM2P0 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P1 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P2 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P3 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P4 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P5 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P6 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P7 M2P OUTN cap_cmim w=5.11u l=5.11u
XCM2P8 M2P OUTN cap_cmim w=5.11u l=5.11u
* Cin, 31 units, so that the capture gain is 31/31 in both modes
XCIP0 CIP SP cap_cmim w=5.11u l=5.11u
XCIP1 CIP SP cap_cmim w=5.11u l=5.11u
XCIP2 CIP SP cap_cmim w=5.11u l=5.11u
XCIP3 CIP SP cap_cmim w=5.11u l=5.11u
XCIP4 CIP SP cap_cmim w=5.11u l=5.11u
XCIP5 CIP SP cap_cmim w=5.11u l=5.11u
XCIP6 CIP SP cap_cmim w=5.11u l=5.11u
XCIP7 CIP SP cap_cmim w=5.11u l=5.11u
XCIP8 CIP SP cap_cmim w=5.11u l=5.11u
XCIP9 CIP SP cap_cmim w=5.11u l=5.11u
XCIP10 CIP SP cap_cmim w=5.11u l=5.11u
XCIP11 CIP SP cap_cmim w=5.11u l=5.11u
XCIP12 CIP SP cap_cmim w=5.11u l=5.11u
XCIP13 CIP SP cap_cmim w=5.11u l=5.11u
XCIP14 CIP SP cap_cmim w=5.11u l=5.11u
XCIP15 CIP SP cap_cmim w=5.11u l=5.11u
XCIP16 CIP SP cap_cmim w=5.11u l=5.11u
XCIP17 CIP SP cap_cmim w=5.11u l=5.11u
XCIP18 CIP SP cap_cmim w=5.11u l=5.11u
XCIP19 CIP SP cap_cmim w=5.11u l=5.11u
XCIP20 CIP SP cap_cmim w=5.11u l=5.11u
XCIP21 CIP SP cap_cmim w=5.11u l=5.11u
XCIP22 CIP SP cap_cmim w=5.11u l=5.11u
XCIP23 CIP SP cap_cmim w=5.11u l=5.11u
XCIP24 CIP SP cap_cmim w=5.11u l=5.11u
XCIP25 CIP SP cap_cmim w=5.11u l=5.11u
XCIP26 CIP SP cap_cmim w=5.11u l=5.11u
XCIP27 CIP SP cap_cmim w=5.11u l=5.11u
XCIP28 CIP SP cap_cmim w=5.11u l=5.11u
XCIP29 CIP SP cap_cmim w=5.11u l=5.11u
XCIP30 CIP SP cap_cmim w=5.11u l=5.11u
XCOP GP SUMP cap_cmim w=44.3u l=44.3u $ Coff, 3 pF, so the reset switch noise it keeps is small
XMTGP TOPP TG SUMP VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 190 ohm at ss, in series with Cs in the loop
XMTHP TOPP TH VRP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ below 1 kohm at 0.2 V, settles Cs in 10 ns
XMTLP TOPP TL VRN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The top plates are left open from h13 on, and stage 1's reset step can pull them 0.2 to 0.3 V below ground.
* In the capture the off XMTG would then conduct from the summing node, so XMTZ holds them on VCMR while CAP is high.
XMTZP TOPP CAP VCMR VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as stage 1's zero switch, for the same top-plate load
XMM2P M2P CINC SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small against CM2
XMCAP CIP CAP SUMP VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ as XMTG, in series with Cin in the capture loop
XMCIP CIP CINC VCMR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRSP SUMP RST VCMR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Reset divider: XMRG has two thirds of the resistance of XMRO, so the reset feedback factor is about 0.4.
* The output then rests at VCMR plus 2.5 offsets. A third, as in stage 1, left stage 1's residue settling
* 0.8 ns later at ss_0v95_m20, because this reset is the step that stage 1 amplifies.
XMROP OUTP RST GP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four times the first cut, as Coff grew from 1 to 3 pF
XMRGP GP RST VCMR VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCWSP SUMP VSS cparasitic c=15f
* The drawn stage 1's top plate has 63 fF of wiring to nets other than its own input and summing node, 6.6 fF
* of it to the other top plate, which counts twice for a differential step. It lifts the reference gain but not
* the signal gain, and stage 2 carries about as much.
XCWTP TOPP VSS cparasitic c=75f
XCWCP CIP VSS cparasitic c=15f
* While the sampler clamp pulls SP down by its current source, SP floats and Cin no longer loads the summing
* node, so the capture loop ran at a feedback factor near 0.9 and rang through h1 at ss_0v95_m20. XCDP keeps
* it between 0.33 and 0.5 whatever drives SP. It is charged to VCMR with Cin and adds its kT/C to the capture.
XCDP CIP VSS cap_cmim w=28u l=28u $ 1.2 pF
XCWGP GP VSS cparasitic c=5f
XCWOP OUTP VSS cparasitic c=30f $ route to the other stage and the comparators

* N HALF
* Cs, 38 units
XCSN0 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN1 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN2 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN3 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN4 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN5 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN6 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN7 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN8 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN9 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN10 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN11 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN12 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN13 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN14 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN15 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN16 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN17 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN18 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN19 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN20 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN21 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN22 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN23 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN24 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN25 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN26 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN27 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN28 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN29 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN30 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN31 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN32 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN33 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN34 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN35 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN36 TOPN INN cap_cmim w=5.11u l=5.11u
XCSN37 TOPN INN cap_cmim w=5.11u l=5.11u
* Cx, 2 units
XCXN0 SUMN INN cap_cmim w=5.11u l=5.11u
XCXN1 SUMN INN cap_cmim w=5.11u l=5.11u
* CM1, 31 units from the own output
XCM1N0 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N1 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N2 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N3 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N4 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N5 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N6 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N7 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N8 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N9 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N10 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N11 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N12 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N13 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N14 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N15 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N16 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N17 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N18 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N19 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N20 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N21 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N22 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N23 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N24 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N25 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N26 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N27 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N28 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N29 SUMN OUTN cap_cmim w=5.11u l=5.11u
XCM1N30 SUMN OUTN cap_cmim w=5.11u l=5.11u
* CM2, 9 units from the other output, cut off the summing node in the capture half cycle
XCM2N0 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N1 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N2 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N3 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N4 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N5 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N6 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N7 M2N OUTP cap_cmim w=5.11u l=5.11u
XCM2N8 M2N OUTP cap_cmim w=5.11u l=5.11u
* Cin, 31 units
XCIN0 CIN SN cap_cmim w=5.11u l=5.11u
XCIN1 CIN SN cap_cmim w=5.11u l=5.11u
XCIN2 CIN SN cap_cmim w=5.11u l=5.11u
XCIN3 CIN SN cap_cmim w=5.11u l=5.11u
XCIN4 CIN SN cap_cmim w=5.11u l=5.11u
XCIN5 CIN SN cap_cmim w=5.11u l=5.11u
XCIN6 CIN SN cap_cmim w=5.11u l=5.11u
XCIN7 CIN SN cap_cmim w=5.11u l=5.11u
XCIN8 CIN SN cap_cmim w=5.11u l=5.11u
XCIN9 CIN SN cap_cmim w=5.11u l=5.11u
XCIN10 CIN SN cap_cmim w=5.11u l=5.11u
XCIN11 CIN SN cap_cmim w=5.11u l=5.11u
XCIN12 CIN SN cap_cmim w=5.11u l=5.11u
XCIN13 CIN SN cap_cmim w=5.11u l=5.11u
XCIN14 CIN SN cap_cmim w=5.11u l=5.11u
XCIN15 CIN SN cap_cmim w=5.11u l=5.11u
XCIN16 CIN SN cap_cmim w=5.11u l=5.11u
XCIN17 CIN SN cap_cmim w=5.11u l=5.11u
XCIN18 CIN SN cap_cmim w=5.11u l=5.11u
XCIN19 CIN SN cap_cmim w=5.11u l=5.11u
XCIN20 CIN SN cap_cmim w=5.11u l=5.11u
XCIN21 CIN SN cap_cmim w=5.11u l=5.11u
XCIN22 CIN SN cap_cmim w=5.11u l=5.11u
XCIN23 CIN SN cap_cmim w=5.11u l=5.11u
XCIN24 CIN SN cap_cmim w=5.11u l=5.11u
XCIN25 CIN SN cap_cmim w=5.11u l=5.11u
XCIN26 CIN SN cap_cmim w=5.11u l=5.11u
XCIN27 CIN SN cap_cmim w=5.11u l=5.11u
XCIN28 CIN SN cap_cmim w=5.11u l=5.11u
XCIN29 CIN SN cap_cmim w=5.11u l=5.11u
XCIN30 CIN SN cap_cmim w=5.11u l=5.11u
XCON GN SUMN cap_cmim w=44.3u l=44.3u
XMTGN TOPN TG SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMTHN TOPN TH VRN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTLN TOPN TL VRP VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMTZN TOPN CAP VCMR VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM2N M2N CINC SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCAN CIN CAP SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMCIN CIN CINC VCMR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRSN SUMN RST VCMR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRON OUTN RST GN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRGN GN RST VCMR VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCWSN SUMN VSS cparasitic c=15f
XCWTN TOPN VSS cparasitic c=75f
XCWCN CIN VSS cparasitic c=15f
XCDN CIN VSS cap_cmim w=28u l=28u
XCWGN GN VSS cparasitic c=5f
XCWON OUTN VSS cparasitic c=30f
.ends babra_mdac2_net
