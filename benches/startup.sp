Bias start-up from supply ramps of 1 us and 100 us

.include ../spice/babra_bias.spice

.param tramp=1u

VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
XBIAS vb vdd 0 babra_bias

* CONVERTER LOAD ON VB
* Mirror gates of four MDAC opamps, the two SMP opamps and five comparators
XML1 0 vb vdd vdd sg13_lv_pmos w=64u l=1u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XML2 0 vb vdd vdd sg13_lv_pmos w=64u l=1u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XML3 0 vb vdd vdd sg13_lv_pmos w=64u l=1u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XML4 0 vb vdd vdd sg13_lv_pmos w=64u l=1u ng=1 as=21.76p ad=21.76p ps=128.68u pd=128.68u
XML5 0 vb vdd vdd sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XML6 0 vb vdd vdd sg13_lv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XML7 0 vb vdd vdd sg13_lv_pmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XML8 0 vb vdd vdd sg13_lv_pmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XML9 0 vb vdd vdd sg13_lv_pmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XML10 0 vb vdd vdd sg13_lv_pmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XML11 0 vb vdd vdd sg13_lv_pmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* REFERENCE CURRENT PROBE
XMP probe vb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPROBE probe 0 0

.nodeset v(vb)={vdd-0.6} v(xbias.vn)=0.4

.option klu

.control
save i(vprobe) v(vb) v(vdd)

* WORKING POINT
op
let iwork = i(vprobe)
echo "working point from a separate operating point, VDD at its final level and nodes set near the working point"
print v(vb) i(vprobe)

* RAMPS
tran 10n 3u uic
meas tran iramp find i(vprobe) at=3u
let iref_pct = 100 * iramp / op1.iwork
echo "1 us ramp, current 2 us after it"
print iref_pct

alterparam tramp=100u
reset
tran 100n 102u uic
meas tran iramp find i(vprobe) at=102u
let iref_pct = 100 * iramp / op1.iwork
echo "100 us ramp, current 2 us after it"
print iref_pct

* RUN TIME
rusage everything
.endc

.end
