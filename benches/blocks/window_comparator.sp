window comparator testbench: vctrl swept slowly up and down

* ----------------------------------------------------------------------
* window_comparator.sp: trip points and hysteresis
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
.include ../../cells/window_comparator.sp

* ----------------------------------------------------------------------
* Supply, bias and sweep
* ----------------------------------------------------------------------
* vctrl ramps from 0.30 to 0.90 V and back at 30 mV/us, through the
* 1 kohm that the pump's output stands for.
vsupply vdd   0 dc {vdd}
vsweep  sweep 0 dc 0.3 pwl(0 0.3 2u 0.3 22u 0.9 24u 0.9 44u 0.3)
rsweep  sweep vctrl 1k
cw_vctrl vctrl 0 10f

xbias vdd ibias_vco ibias_cml ibias_div ibias_out ibias_window iref vbias_var
+ vpreset_low vpreset_mid vpreset_high vwindow_low vwindow_high vdd 0 bias
xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload_cml ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload_out ibias_out ibias_out 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload_pump iref     iref      0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------
* Comparator and its logic loads
* ----------------------------------------------------------------------
xwindow vctrl vwindow_low vwindow_high below above ibias_window vdd 0 window_comparator
cload_below below 0 3f
cload_above above 0 3f

.options method=trap
.control
set num_threads=1
op
echo "vwindow_low_v = $&v(vwindow_low)"
echo "vwindow_high_v = $&v(vwindow_high)"

tran 10n 44u
let half = v(vdd)[0] / 2
let low_rising = -1
let high_rising = -1
let high_falling = -1
let low_falling = -1
meas tran low_rising   find v(vctrl) when v(below)=half fall=1
meas tran high_rising  find v(vctrl) when v(above)=half rise=1
meas tran high_falling find v(vctrl) when v(above)=half fall=1 td=23u
meas tran low_falling  find v(vctrl) when v(below)=half rise=1 td=23u
if (low_rising lt 0) or (high_rising lt 0) or (high_falling lt 0) or (low_falling lt 0)
  echo "measurement failed: a flag never switched"
  quit 1
end
let low_hysteresis_mv  = (low_rising - low_falling) * 1000
let high_hysteresis_mv = (high_rising - high_falling) * 1000
echo "below_clears_at_v = $&low_rising"
echo "below_sets_at_v = $&low_falling"
echo "above_sets_at_v = $&high_rising"
echo "above_clears_at_v = $&high_falling"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "high_hysteresis_mv = $&high_hysteresis_mv"
.endc
.end
