.subckt babra_cmp INP INN RSP RCP RSN RCN VCMR STO LAT Q QB VB VDD VSS

* STORAGE TIMING
* The latch-side plates are released first, then the preamp inputs, then the threshold caps move to RCP
* and RCN, one inverter delay apart.
XMI1N STOB STO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small logic, light load
XMI1P STOB STO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMI2N STOD STOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P STOD STOB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N STODB STOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P STODB STOD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI4N LATB LAT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives five latch gates
XMI4P LATB LAT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT NETWORK
XCA1P GP INP cap_cmim w=5.11u l=5.11u $ Ca, two units, keeps the input near 80 fF
XCA2P GP INP cap_cmim w=5.11u l=5.11u
XCRP GP TP cap_cmim w=5.11u l=5.11u $ Cr = Ca/2 sets the threshold
XCA1N GN INN cap_cmim w=5.11u l=5.11u
XCA2N GN INN cap_cmim w=5.11u l=5.11u
XCRN GN TN cap_cmim w=5.11u l=5.11u
* Reference switches sit at 0 to 0.2 V, so an NMOS with its gate at VDD is enough.
XMSP TP STOD RSP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ settles 40 fF in well under 1 ns
XMCP TP STODB RCP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN TN STOD RSN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCN TN STODB RCN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP GP STOD VCMR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, for low injection and leakage
XMGN GN STOD VCMR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCWGP GP VSS cparasitic c=2f
XCWGN GN VSS cparasitic c=2f

* PREAMP
XMT CS VB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the VB diode, 10 uA at tt
XMPP DP GP CS CS sg13_lv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ weak inversion for gm
XMPN DN GN CS CS sg13_lv_pmos w=12u l=0.4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRLP DP VSS VSS rppd w=0.5u l=220u b=0 $ about 114 kohm, gain near 8
XRLN DN VSS VSS rppd w=0.5u l=220u b=0
* Half-width dummies with source and drain on the opposite output cancel the Miller part of the
* input capacitance, which would otherwise take a third of the signal from Ca.
XMNP DN GP DN CS sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two overlaps of half width
XMNN DP GN DP CS sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* Sinks take most of the pair current, so the loads can be long without lifting the output level.
XMB NB VB VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 3 uA at tt
XMBD NB NB VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ long, for matching and output resistance
XMKP DP NB VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 3 of the 5 uA a side, large for matching
XMKN DN NB VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* OUTPUT STORAGE
XC2P LP DP cap_cmim w=5.11u l=5.11u $ two units, ten times the latch input
XC2Q LP DP cap_cmim w=5.11u l=5.11u
XC2N LN DN cap_cmim w=5.11u l=5.11u
XC2M LN DN cap_cmim w=5.11u l=5.11u
XMLP LP STO CML VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ settles 80 fF within the storage half cycle
XMLN LN STO CML VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The latch inputs are stored 0.30 to 0.37 V above ground, because the latch's reset and the threshold
* step pull them down by up to 0.33 V, and a latch that decides with its inputs near ground has more offset.
XMB2 CML VB VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2 uA at tt
XMCD CML CML VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, 0.30 to 0.37 V over corners
XCC1 CML VSS cap_cmim w=5.11u l=5.11u $ holds CML against latch kickback
XCC2 CML VSS cap_cmim w=5.11u l=5.11u
XCWLP LP VSS cparasitic c=2f
XCWLN LN VSS cparasitic c=2f

* STRONGARM LATCH
* A current-limited tail keeps the input pair in weak inversion, where its offset is lowest.
XMT3 TS VB VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA at tt while evaluating
XMT2 TL LATB TS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch only, small drop
XMIP XP LP TL TL sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ PMOS for matching, 8u kicked the plates harder
XMIN XN LN TL TL sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMXP OP ON XP XP sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum length for speed at ss
XMXN ON OP XN XN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMYP OP ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMYN ON OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP OP LATB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets within the gap
XMRN ON LATB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXP XP LATB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXN XN LATB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT BUFFERS
* The SR latch loads the StrongARM through inverters, because its state-dependent input
* capacitance would otherwise bias the next decision toward the last one.
XMBPN OPB OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch
XMBPP OPB OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBNN ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBNP ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* NAND pair, sized to drive the sequencer input and its wire
XMSA1 Q OPB NQ1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSA2 NQ1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSA3 Q OPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSA4 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB1 QB ONB NQ2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB2 NQ2 Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB3 QB ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB4 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends babra_cmp
