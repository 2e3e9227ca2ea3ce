SMP THD at 50 kHz, 0.8 Vpp, with the stage-2 capture replica
.include ../spice/babra_smp.spice
.include ../spice/babra_bias.spice

* SUPPLY AND LEVELS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmr cmr 0 0.1
Rcmr cmr vcmr 100

* BIAS
XBIAS vb vdd vss babra_bias

* INPUT, ONE PERIOD IN 20 FRAMES
Vsp sp 0 SIN(0.5 0.2 50k)
Vsn sn 0 SIN(0.5 -0.2 50k)
Rsp sp vinp 100
Rsn sn vinn 100

* CONTROLS, SEQUENCER TIMING
* SRST is also high from the start to the end of the first h1, as it is while RSTN is low.
Vsrst srst0 0 PWL(0 {vdd} 125.4n {vdd} 125.6n 0 1.0619u 0 1.0621u {vdd} 1.1254u {vdd} 1.1256u 0 2.0619u 0) r=1.0619u
Vcinc cinc0 0 PWL(0 {vdd} 61.4n {vdd} 61.6n 0 125.9n 0 126.1n {vdd} 1.0614u {vdd}) r=61.4n
Vcapa capa0 0 PWL(0 0 61.9n 0 62.1n {vdd} 125.3n {vdd} 125.5n 0 1.0619u 0) r=61.9n
XBS srst srst0 vdd vss sg13g2_buf_2
XBC cinc cinc0 vdd vss sg13g2_buf_2
XBA capa capa0 vdd vss sg13g2_buf_2

* SAMPLER, ON A SUPPLY OF ITS OWN FOR ITS CURRENT
Vdds vdds 0 {vdd}
XSMP vinp vinn outp outn srst vcmr vb vdds vss babra_smp

* STAGE-2 CAPTURE REPLICA
XCIP1 topp outp cap_cmim w=5.11u l=5.11u
XCIP2 topp outp cap_cmim w=5.11u l=5.11u
XCIP3 topp outp cap_cmim w=5.11u l=5.11u
XCIP4 topp outp cap_cmim w=5.11u l=5.11u
XCIP5 topp outp cap_cmim w=5.11u l=5.11u
XCIP6 topp outp cap_cmim w=5.11u l=5.11u
XCIP7 topp outp cap_cmim w=5.11u l=5.11u
XCIP8 topp outp cap_cmim w=5.11u l=5.11u
XCIP9 topp outp cap_cmim w=5.11u l=5.11u
XCIP10 topp outp cap_cmim w=5.11u l=5.11u
XCIP11 topp outp cap_cmim w=5.11u l=5.11u
XCIP12 topp outp cap_cmim w=5.11u l=5.11u
XCIP13 topp outp cap_cmim w=5.11u l=5.11u
XCIP14 topp outp cap_cmim w=5.11u l=5.11u
XCIP15 topp outp cap_cmim w=5.11u l=5.11u
XCIP16 topp outp cap_cmim w=5.11u l=5.11u
XCIP17 topp outp cap_cmim w=5.11u l=5.11u
XCIP18 topp outp cap_cmim w=5.11u l=5.11u
XCIP19 topp outp cap_cmim w=5.11u l=5.11u
XCIP20 topp outp cap_cmim w=5.11u l=5.11u
XCIP21 topp outp cap_cmim w=5.11u l=5.11u
XCIP22 topp outp cap_cmim w=5.11u l=5.11u
XCIP23 topp outp cap_cmim w=5.11u l=5.11u
XCIP24 topp outp cap_cmim w=5.11u l=5.11u
XCIP25 topp outp cap_cmim w=5.11u l=5.11u
XCIP26 topp outp cap_cmim w=5.11u l=5.11u
XCIP27 topp outp cap_cmim w=5.11u l=5.11u
XCIP28 topp outp cap_cmim w=5.11u l=5.11u
XCIP29 topp outp cap_cmim w=5.11u l=5.11u
XCIP30 topp outp cap_cmim w=5.11u l=5.11u
XCIP31 topp outp cap_cmim w=5.11u l=5.11u
XCIN1 topn outn cap_cmim w=5.11u l=5.11u
XCIN2 topn outn cap_cmim w=5.11u l=5.11u
XCIN3 topn outn cap_cmim w=5.11u l=5.11u
XCIN4 topn outn cap_cmim w=5.11u l=5.11u
XCIN5 topn outn cap_cmim w=5.11u l=5.11u
XCIN6 topn outn cap_cmim w=5.11u l=5.11u
XCIN7 topn outn cap_cmim w=5.11u l=5.11u
XCIN8 topn outn cap_cmim w=5.11u l=5.11u
XCIN9 topn outn cap_cmim w=5.11u l=5.11u
XCIN10 topn outn cap_cmim w=5.11u l=5.11u
XCIN11 topn outn cap_cmim w=5.11u l=5.11u
XCIN12 topn outn cap_cmim w=5.11u l=5.11u
XCIN13 topn outn cap_cmim w=5.11u l=5.11u
XCIN14 topn outn cap_cmim w=5.11u l=5.11u
XCIN15 topn outn cap_cmim w=5.11u l=5.11u
XCIN16 topn outn cap_cmim w=5.11u l=5.11u
XCIN17 topn outn cap_cmim w=5.11u l=5.11u
XCIN18 topn outn cap_cmim w=5.11u l=5.11u
XCIN19 topn outn cap_cmim w=5.11u l=5.11u
XCIN20 topn outn cap_cmim w=5.11u l=5.11u
XCIN21 topn outn cap_cmim w=5.11u l=5.11u
XCIN22 topn outn cap_cmim w=5.11u l=5.11u
XCIN23 topn outn cap_cmim w=5.11u l=5.11u
XCIN24 topn outn cap_cmim w=5.11u l=5.11u
XCIN25 topn outn cap_cmim w=5.11u l=5.11u
XCIN26 topn outn cap_cmim w=5.11u l=5.11u
XCIN27 topn outn cap_cmim w=5.11u l=5.11u
XCIN28 topn outn cap_cmim w=5.11u l=5.11u
XCIN29 topn outn cap_cmim w=5.11u l=5.11u
XCIN30 topn outn cap_cmim w=5.11u l=5.11u
XCIN31 topn outn cap_cmim w=5.11u l=5.11u
XMCP topp cinc vcmr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCN topn cinc vcmr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAP topp capa sump vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAN topn capa sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The stage-2 virtual ground is stood in for by its closed-loop impedance, about 1/(0.5 gm).
XRSP sump vcmr vss rppd w=1u l=4.5u b=0
XRSN sumn vcmr vss rppd w=1u l=4.5u b=0
XCW1 topp vss cparasitic c=10f
XCW2 topn vss cparasitic c=10f

* CMP0 INPUT
XCKP1 outp vss cap_cmim w=5.11u l=5.11u
XCKP2 outp vss cap_cmim w=5.11u l=5.11u
XCKN1 outn vss cap_cmim w=5.11u l=5.11u
XCKN2 outn vss cap_cmim w=5.11u l=5.11u

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(cinc) v(srst) i(vdds)
tran 1n 22u
rusage time traniter tranpoints
meas tran smp_idd avg i(vdds) from=2u to=22u
let smp_supply_ua = -1e6 * smp_idd
print smp_supply_ua
wrdata thd.txt v(outp) v(outn) v(cinc) v(srst)
.endc
.end
