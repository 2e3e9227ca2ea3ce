.subckt babra_bias VB VDD VSS

* CORE
* Constant-gm loop: XM4 is four units of XM3, and XR1 sets the current.
XM3 VB VB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the VB diode every block mirrors
XM4A VN VB SR VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ K = 4
XM4B VN VB SR VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4C VN VB SR VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4D VN VB SR VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1 VDD SR VSS rppd w=0.5u l=45u b=0 $ about 24 kohm, 5 uA at tt
XM1 VN VN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, against the VDS difference to XM2
XM2 VB VN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* START-UP
* With no current VN is low, SU is pulled up and XM7 draws current out of VB. Once the loop runs,
* XM6 holds SU near ground and XM7 is off.
XM5 SU VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, about 0.2 uA
XM6 SU VN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirrors 5 uA against 0.2 uA
XM7 VB SU VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tens of uA when on, leakage only when off

* DECOUPLING AND LINE
XC1 VB VDD cap_cmim w=20u l=20u $ 1.2 pF with XC2, holds VSG against supply and kickback
XC2 VB VDD cap_cmim w=20u l=20u
XCW1 VB VSS cparasitic c=200f $ VB line across the converter
.ends babra_bias
