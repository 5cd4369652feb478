* Written for tests/test_extracted.py: a cut-down extraction in the form
* that Magic writes, two switch fingers (the second drawn the other way
* round) and three varactor fingers on one control net, with two wiring
* capacitors.
.subckt tap_array tap_p0 tap_n0 code0 vctrl vargate_p vss
X0 tap_p0 code0 tap_n0 vss sg13_lv_nmos ad=1.9p pd=10.38u as=2.0p ps=10.5u w=10u l=0.13u pre_layout=0
X1 tap_n0 code0 tap_p0 vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 vctrl vargate_p vctrl vss sg13_lv_nmos ad=0.38p pd=2.38u as=6.0p ps=30u w=2u l=0.2u pre_layout=0 rfmode=1
X3 vctrl vargate_p vctrl vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u pre_layout=0 rfmode=1
X4 vctrl vargate_p vctrl vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0
+ w=2u l=0.2u pre_layout=0 rfmode=1
C0 tap_p0 vss 12.5f
C1 tap_n0 vss 13.0f
.ends
