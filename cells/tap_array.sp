* ----------------------------------------------------------------------------
* tap_array.sp   CTTL tap switches, varactors and band trim
* ----------------------------------------------------------------------------
* The coil centre is grounded, so every tap sits at 0 V DC and a switch with
* its gate at vdd has the full supply as drive. Only the differential mode
* passes a switch, so its gate is an AC virtual ground and the code line
* from the logic's register drives it directly.

.subckt tap_array
+ tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11
+ tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ open_p open_n vctrl vbias_var vdd vss

* ---- tap switches ----------------------------------------------------------
* Larger switches would turn the tap region into a resonant line of its own.
xsw0  tap_p0  code0  tap_n0  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  $ Ron 1.6 ohm, 0.26 pF off
xsw1  tap_p1  code1  tap_n1  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw2  tap_p2  code2  tap_n2  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw3  tap_p3  code3  tap_n3  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw4  tap_p4  code4  tap_n4  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw5  tap_p5  code5  tap_n5  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw6  tap_p6  code6  tap_n6  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw7  tap_p7  code7  tap_n7  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw8  tap_p8  code8  tap_n8  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw9  tap_p9  code9  tap_n9  vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw10 tap_p10 code10 tap_n10 vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
xsw11 tap_p11 code11 tap_n11 vss sg13_lv_nmos w=400u l=0.13u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* ---- varactors -------------------------------------------------------------
* The gate sits at vbias_var through rvar and sees the tank through cvar. The
* tank's swing spreads the steep C-V step over the control range.
xcvarp  open_p   vargate_p cap_cmim w=23u l=23u                   $ 0.8 pF, 3x the varactor
xcvarn  open_n   vargate_n cap_cmim w=23u l=23u
xrvarp  vargate_p vbias_var vss rppd w=0.5u l=40u                 $ 21 kohm, well above tank Rp
xrvarn  vargate_n vbias_var vss rppd w=0.5u l=40u
xvarp   vctrl vargate_p vctrl vss sg13_lv_nmos w=96u l=0.2u ng=48 rfmode=1 as=18.84p ad=18.24p ps=118.8u pd=114.2u  $ 220 MHz/V at band centre
xvarn   vctrl vargate_n vctrl vss sg13_lv_nmos w=96u l=0.2u ng=48 rfmode=1 as=18.84p ad=18.24p ps=118.8u pd=114.2u

* ---- band trim --------------------------------------------------------------
* Two halves in anti-parallel, so that each open end carries one bottom
* plate. Together they hold the 0.31 pF of one 14.4 um MIM.
xtrim_p open_p open_n cap_cmim w=10.17u l=10.17u                   $ centres the band plan
xtrim_n open_n open_p cap_cmim w=10.17u l=10.17u

.ends tap_array
