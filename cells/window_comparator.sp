* ----------------------------------------------------------------------------
* window_comparator.sp   Control voltage window flags
* ----------------------------------------------------------------------------

.subckt window_comparator vctrl vwindow_low vwindow_high below above ibias vdd vss

* ---- bias ------------------------------------------------------------------
xnbias   ibias  ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA in
xntail   tail_h ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 5 uA, high comparator
xnpfeed  pbias  ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 5 uA to the p diode
xpbias   pbias  pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xptail   tail_l pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 uA, wide for 0.2 V of headroom at 1.14 V

* ---- low comparator --------------------------------------------------------
* A p pair, because an n pair has no headroom at 0.40 V. The wells sit on
* the common source, so that body effect does not eat the tail's headroom.
* out_low rises when vctrl falls below vwindow_low.
xplref   mirror_l vwindow_low tail_l tail_l sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=10.76u pd=19.36u  $ weak inversion, low Vgs
xplin    out_low  vctrl       tail_l tail_l sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=10.76u pd=19.36u
xnlload  mirror_l mirror_l    vss    vss    sg13_lv_nmos w=2u l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xnlmir   out_low  mirror_l    vss    vss    sg13_lv_nmos w=2u l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* Hysteresis: a quarter more input width on the vctrl side while below is
* asserted, about 8 mV.
xplhys   hys_l    vctrl       tail_l tail_l sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplsw    out_low  below_b     hys_l  tail_l sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xplinv1  below_b  out_low vdd vdd sg13_lv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ threshold near the balanced out_low
xnlinv1  below_b  out_low vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplinv2  below    below_b vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnlinv2  below    below_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- high comparator -------------------------------------------------------
* An n pair. out_high rises when vctrl rises above vwindow_high.
xnhin    mirror_h vctrl        tail_h vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=10.76u pd=19.36u
xnhref   out_high vwindow_high tail_h vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.52p ad=2.72p ps=10.76u pd=19.36u
xphload  mirror_h mirror_h     vdd    vdd sg13_lv_pmos w=4u l=1u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xphmir   out_high mirror_h     vdd    vdd sg13_lv_pmos w=4u l=1u   ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Hysteresis: a quarter more input width on the vctrl side while above is
* asserted.
xnhhys   hys_h    vctrl        tail_h vss sg13_lv_nmos w=2u l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnhsw    mirror_h above        hys_h  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xphinv1  above_b  out_high vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=2 as=0.76p ad=1.36p ps=5.52u pd=8.68u  $ threshold near the balanced out_high
xnhinv1  above_b  out_high vss vss sg13_lv_nmos w=0.5u l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphinv2  above    above_b  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnhinv2  above    above_b  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- wire loads ------------------------------------------------------------
cw_below below vss 5f                                                $ 50 um to the logic
cw_above above vss 5f

.ends window_comparator
