bias block testbench

* ----------------------------------------------------------------------
* bias.sp: bias block testbench
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.20
.temp 27

.include ../../cells/bias.sp

* ----------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------
* The supply ramps from zero in 1 us for the start-up run. Its DC value
* serves the operating point and the sweeps.
vsupply     vdd        0   dc {vdd} pwl(0 0 1u {vdd})
venable_ctl enable_ctl 0   dc 1     pwl(0 1 4u 1 4.05u 0 6u 0 6.05u 1)
benable     enable_src 0   v = v(vdd) * v(enable_ctl)
renable     enable_src enable 50

vsupply_pin vdd_pin    0   dc {vdd}
renable_pin vdd_pin    enable_pin 50

* ----------------------------------------------------------------------
* Block under test, diode loads
* ----------------------------------------------------------------------
xbias enable vco cml div out window pump vbias_var vpreset_low vpreset_mid vpreset_high
+ vwindow_low vwindow_high vdd 0 bias

vmeas_vco  vco  load_vco  0
vmeas_cml  cml  load_cml  0
vmeas_div  div  load_div  0
vmeas_out  out  load_out  0
vmeas_pump pump load_pump 0
vmeas_win  window load_win 0
xload_vco  load_vco  load_vco  0 0 sg13_lv_nmos w=5u   l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xload_cml  load_cml  load_cml  0 0 sg13_lv_nmos w=5u   l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xload_div  load_div  load_div  0 0 sg13_lv_nmos w=5u   l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xload_out  load_out  load_out  0 0 sg13_lv_nmos w=5u   l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xload_pump load_pump load_pump 0 0 sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u  pd=5.68u
xload_win  load_win  load_win  0 0 sg13_lv_nmos w=2u   l=2u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* varactor gates and preset switches draw no DC
cload_var  vbias_var    0 200f
cload_low  vpreset_low  0 100f
cload_mid  vpreset_mid  0 100f
cload_high vpreset_high 0 100f
cload_wlow  vwindow_low  0 30f
cload_whigh vwindow_high 0 30f

* ----------------------------------------------------------------------
* Second copy with the pins forced
* ----------------------------------------------------------------------
xbias_pin enable_pin pin_vco pin_cml pin_div pin_out pin_win pin_pump pin_var pin_low pin_mid
+ pin_high pin_wlow pin_whigh vdd_pin 0 bias

vpin       pin   0 0.35
vforce_vco pin_vco  pin 0
vforce_cml pin_cml  pin 0
vforce_div pin_div  pin 0
vforce_out pin_out  pin 0
vforce_pump pin_pump pin 0

.options method=trap
.control
set num_threads=1

* operating point at the corner
op
let i_vco  = i(vmeas_vco)  * 1e6
let i_cml  = i(vmeas_cml)  * 1e6
let i_div  = i(vmeas_div)  * 1e6
let i_out  = i(vmeas_out)  * 1e6
let i_pump = i(vmeas_pump) * 1e6
let i_supply = -i(vsupply) * 1e3
let ratio_low  = v(vpreset_low)  / v(vdd)
let ratio_mid  = v(vpreset_mid)  / v(vdd)
let ratio_high = v(vpreset_high) / v(vdd)
let i_win = i(vmeas_win) * 1e6
echo "ibias_vco_ua = $&i_vco"
echo "ibias_cml_ua = $&i_cml"
echo "ibias_div_ua = $&i_div"
echo "ibias_out_ua = $&i_out"
echo "iref_ua = $&i_pump"
echo "pin_vco_v = $&v(vco)"
echo "pin_iref_v = $&v(pump)"
echo "vbias_var_v = $&v(vbias_var)"
echo "vpreset_low_v = $&v(vpreset_low)"
echo "vpreset_mid_v = $&v(vpreset_mid)"
echo "vpreset_high_v = $&v(vpreset_high)"
echo "vpreset_low_ratio = $&ratio_low"
echo "vpreset_mid_ratio = $&ratio_mid"
echo "vpreset_high_ratio = $&ratio_high"
echo "ibias_window_ua = $&i_win"
echo "vwindow_low_v = $&v(vwindow_low)"
echo "vwindow_high_v = $&v(vwindow_high)"
echo "supply_ma = $&i_supply"
echo "startup_node_v = $&v(xbias.start)"

* output currents with the pins forced to 0.35 and 0.8 V
dc vpin 0.35 0.80 0.45
let f_vco  = i(vforce_vco)  * 1e6
let f_cml  = i(vforce_cml)  * 1e6
let f_div  = i(vforce_div)  * 1e6
let f_out  = i(vforce_out)  * 1e6
let f_pump = i(vforce_pump) * 1e6
let iref_change_pct = (f_pump[1] - f_pump[0]) / f_pump[0] * 100
let ibias_change_pct = (f_vco[1] - f_vco[0]) / f_vco[0] * 100
let vco_035  = f_vco[0]
let vco_080  = f_vco[1]
let cml_035  = f_cml[0]
let cml_080  = f_cml[1]
let div_035  = f_div[0]
let div_080  = f_div[1]
let out_035  = f_out[0]
let out_080  = f_out[1]
let pump_035 = f_pump[0]
let pump_080 = f_pump[1]
echo "ibias_vco_035_ua = $&vco_035"
echo "ibias_vco_080_ua = $&vco_080"
echo "ibias_cml_035_ua = $&cml_035"
echo "ibias_cml_080_ua = $&cml_080"
echo "ibias_div_035_ua = $&div_035"
echo "ibias_div_080_ua = $&div_080"
echo "ibias_out_035_ua = $&out_035"
echo "ibias_out_080_ua = $&out_080"
echo "ibias_change_pct = $&ibias_change_pct"
echo "iref_035_ua = $&pump_035"
echo "iref_080_ua = $&pump_080"
echo "iref_change_pct = $&iref_change_pct"

* pump reference against the supply
dc vsupply 1.14 1.26 0.06
let s_pump = i(vmeas_pump) * 1e6
let s_norm = s_pump / v(vdd) * 1.2
let s_vco = i(vmeas_vco) * 1e6
let ibias_114 = s_vco[0]
let ibias_126 = s_vco[2]
let iref_114 = s_pump[0]
let iref_120 = s_pump[1]
let iref_126 = s_pump[2]
let norm_114 = s_norm[0]
let norm_126 = s_norm[2]
echo "iref_114_ua = $&iref_114"
echo "iref_120_ua = $&iref_120"
echo "iref_126_ua = $&iref_126"
echo "iref_scaled_114_ua = $&norm_114"
echo "iref_scaled_126_ua = $&norm_126"
echo "ibias_vco_114_ua = $&ibias_114"
echo "ibias_vco_126_ua = $&ibias_126"
let s_var = v(vbias_var)
let var_114 = s_var[0]
let var_126 = s_var[2]
let var_slope = (var_126 - var_114) / 0.12
echo "vbias_var_114_v = $&var_114"
echo "vbias_var_126_v = $&var_126"
echo "vbias_var_per_supply = $&var_slope"

* start-up from the supply ramp, then a power-down and a restart
tran 5n 9u
let t_vco  = i(vmeas_vco)
let t_pump = i(vmeas_pump)
meas tran vco_final  find t_vco  at=3.9u
meas tran pump_final find t_pump at=3.9u
meas tran var_final  find v(vbias_var) at=3.9u
meas tran supply_off find i(vsupply) at=5.9u
meas tran vco_restart find t_vco at=8.9u
let vco_lim  = 0.98 * vco_final
let pump_lim = 0.98 * pump_final
let var_lim  = 0.99 * var_final
let start_vco   = -1
let start_pump  = -1
let start_var   = -1
let restart_vco = -1
meas tran start_vco   when t_vco=vco_lim rise=1
meas tran start_pump  when t_pump=pump_lim rise=1
meas tran start_var   when v(vbias_var)=var_lim rise=1
meas tran restart_vco when t_vco=vco_lim rise=1 td=6u
let start_vco_us   = start_vco * 1e6
let start_pump_us  = start_pump * 1e6
let start_var_us   = start_var * 1e6
let restart_vco_us = (restart_vco - 6u) * 1e6
let off_ua = -supply_off * 1e6
let restart_ratio = vco_restart / vco_final
if (start_vco lt 0) or (start_pump lt 0) or (start_var lt 0) or (restart_vco lt 0)
  echo "measurement failed: an output never reached its value"
  let start_vco_us = -1
  let start_pump_us = -1
  let start_var_us = -1
  let restart_vco_us = -1
end
echo "startup_ibias_us = $&start_vco_us"
echo "startup_iref_us = $&start_pump_us"
echo "startup_vbias_var_us = $&start_var_us"
echo "restart_ibias_us = $&restart_vco_us"
echo "restart_ratio = $&restart_ratio"
echo "powerdown_ua = $&off_ua"
.endc
.end
