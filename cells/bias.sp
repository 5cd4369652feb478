* ----------------------------------------------------------------------
* bias.sp: beta-multiplier bias, presets and pump reference
* ----------------------------------------------------------------------

.subckt bias enable ibias_vco ibias_cml ibias_div ibias_out ibias_window iref
+ vbias_var vpreset_low vpreset_mid vpreset_high vwindow_low vwindow_high vdd vss

* ----------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------
xmenable_p  enable_b  enable   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives four gates, no speed need
xmenable_n  enable_b  enable   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives four gates, no speed need
xmoff_pgate pgate     enable   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls mirror gates off
xmoff_ngate ngate     enable_b vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls core gates off
xmoff_start start     enable_b vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds start-up off
xmoff_pbus  pbus      enable   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls output mirrors off
xmoff_vbus  vco_bus   enable   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls the oscillator mirror off
xmoff_iref  iref_gate enable   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls pump mirror off

* ----------------------------------------------------------------------
* Beta-multiplier core
* ----------------------------------------------------------------------
* xmcore_n2's drain followed the supply, and its drain conductance moved
* every output by 5.5 % over 1.14 to 1.26 V. Its cascode leaves 2 %. PMOS
* mirrors four times longer would take off 0.6 % more, but tripled the
* start-up time.
xmcore_p1 ngate pgate vdd         vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; mirrors the core into xmcore_n1
xmcore_p2 pgate pgate vdd         vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; 5 uA, long for supply rejection
xmcore_n1 ngate ngate vss         vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; W/L 1, moderate inversion at 5 uA
xmcore_c  pgate casc_bias core_drain  vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=2.72p ps=10.76u pd=19.36u  ; holds xmcore_n2's drain off the supply
xmcore_n2 core_drain ngate core_source vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; four units of xmcore_n1, K = 4
xrcore core_source vss vss rppd w=1u l=72u  ; sets 50 uA outputs at typ


* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
* start is pulled high while the core is off and xmstart_kick moves
* charge from pgate into ngate. The pull-up must stay weak against
* xmstart_sense. With a 0.3 um by 10 um pull-up the kick stayed partly
* on at the fast corner and raised every output by about 11 %.
xmstart_p     start enable_b vdd   vdd sg13_lv_pmos w=0.15u l=20u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, 0.5 uA at fast
xmstart_sense start ngate    vss   vss sg13_lv_nmos w=0.5u  l=2u   ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; quarter of xmcore_n1, outpulls the pull-up
xmstart_kick  pgate start    ngate vss sg13_lv_nmos w=1u    l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; charges ngate from pgate

* ----------------------------------------------------------------------
* Block currents
* ----------------------------------------------------------------------
* The outputs hang on their own diode (pbus), so that their 6 pF of
* gate does not slow the core on start-up.
xmbus_n   pbus      ngate vss vss sg13_lv_nmos w=2u  l=2u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; copy of xmcore_n1
xmbus_p   pbus      pbus  vdd vdd sg13_lv_pmos w=5u  l=2u ng=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; unit of the output mirrors
xmout_vco ibias_vco vco_bus vdd vdd sg13_lv_pmos w=55u l=2u ng=11 as=12.1p ad=10.4p ps=70.9u pd=58.8u  ; 11 units, the cascoded copy runs 9 % low
xmout_cml ibias_cml pbus  vdd vdd sg13_lv_pmos w=50u l=2u ng=10 as=11p   ad=9.5p  ps=64.4u  pd=53.8u   ; 10 units, 2 % over the pin range
xmout_div ibias_div pbus  vdd vdd sg13_lv_pmos w=50u l=2u ng=10 as=11p   ad=9.5p  ps=64.4u  pd=53.8u   ; 10 units, 2 % over the pin range
xmout_out ibias_out pbus  vdd vdd sg13_lv_pmos w=50u l=2u ng=10 as=11p   ad=9.5p  ps=64.4u  pd=53.8u   ; 10 units, 2 % over the pin range
xmout_win ibias_window pbus vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=2.2p ad=1.9p ps=14.4u pd=11.2u ; 2 units, 10 uA for the window comparator

* The oscillator's current has a branch of its own with a cascoded copy,
* because drain-induced barrier lowering in xmbus_n moves pbus with the
* supply and the oscillator turns its current into pushing. The cascode
* gate is a copy of xmcore_n1 raised by the core current across 50 kohm.
xmcasc_p  casc_bias pgate     vdd vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; copy of xmcore_p2
xrcasc    casc_bias casc_foot vss rppd w=0.5u l=96u  ; 50 kohm, 0.25 V
xmcasc_n  casc_foot casc_foot vss vss sg13_lv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; copy of xmcore_n1
xmvco_n   vco_drain ngate     vss vss sg13_lv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; copy of xmcore_n1
xmvco_c   vco_bus   casc_bias vco_drain vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=2.72p ps=10.76u pd=19.36u  ; holds vco_drain near 0.25 V
xmvco_p   vco_bus   vco_bus   vdd vdd sg13_lv_pmos w=5u  l=2u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u  ; unit of xmout_vco

* ----------------------------------------------------------------------
* Preset ladder
* ----------------------------------------------------------------------
* Each preset sits one 50 ohm tie below its window tap, which puts the
* low and high presets near 0.40 and 0.75 V at 1.2 V, the ends of the
* control range held in lock.
xrladder0 vpreset_low  ladder_foot  vss rppd w=2u l=29.16u  ; 3814 ohm
xrladder1 vwindow_low  vpreset_low  vss rppd w=4u l=0.5u    ; 50 ohm tie, 1/3 of the supply
xrladder2 vpreset_mid  vwindow_low  vss rppd w=2u l=12.51u  ; 1655 ohm
xrladder3 pump_ref     vpreset_mid  vss rppd w=2u l=0.89u   ; 149.5 ohm
xrladder4 vpreset_high pump_ref     vss rppd w=2u l=11.51u  ; 1526 ohm
xrladder5 vwindow_high vpreset_high vss rppd w=4u l=0.5u    ; 50 ohm tie, 5/8 of the supply
xrladder6 vdd          vwindow_high vss rppd w=2u l=33.27u  ; 4346 ohm
xmladder_off ladder_foot enable vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; 60 ohm, counted in xrladder0

* ----------------------------------------------------------------------
* Pump reference
* ----------------------------------------------------------------------
* The amplifier holds string_top at pump_ref, so the string carries
* pump_ref over twenty unit resistors. Its output is the gate of
* xmpass, which is why the reference input sits on the mirror side.
xmamp_tail   amp_tail   ngate      vss      vss sg13_lv_nmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; 2.5 uA from the core
xmamp_ref    iref_gate  pump_ref   amp_tail vss sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; weak inversion at 0.59 V input
xmamp_fb     amp_load   string_top amp_tail vss sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; matches xmamp_ref
xmamp_load   amp_load   amp_load   vdd      vdd sg13_lv_pmos w=2u  l=4u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; density of xmpass, no offset
xmamp_mirror iref_gate  amp_load   vdd      vdd sg13_lv_pmos w=2u  l=4u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; matches xmamp_load
xmpass       string_top iref_gate  vdd      vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  ; 12.5 uA into the string
xmiref       iref       iref_gate  vdd      vdd sg13_lv_pmos w=40u l=4u ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u  ; twice xmpass, L for 2 % over the pin range
xrstring01 string_top string1  vss rppd w=2u l=18u  ; unit rppd of the filter R1
xrstring02 string1    string2  vss rppd w=2u l=18u
xrstring03 string2    string3  vss rppd w=2u l=18u
xrstring04 string3    string4  vss rppd w=2u l=18u
xrstring05 string4    string5  vss rppd w=2u l=18u
xrstring06 string5    string6  vss rppd w=2u l=18u
xrstring07 string6    string7  vss rppd w=2u l=18u
xrstring08 string7    string8  vss rppd w=2u l=18u
xrstring09 string8    string9  vss rppd w=2u l=18u
xrstring10 string9    string10 vss rppd w=2u l=18u
xrstring11 string10   string11 vss rppd w=2u l=18u
xrstring12 string11   string12 vss rppd w=2u l=18u
xrstring13 string12   string13 vss rppd w=2u l=18u
xrstring14 string13   string14 vss rppd w=2u l=18u
xrstring15 string14   string15 vss rppd w=2u l=18u
xrstring16 string15   string16 vss rppd w=2u l=18u
xrstring17 string16   string17 vss rppd w=2u l=18u
xrstring18 string17   string18 vss rppd w=2u l=18u
xrstring19 string18   string19 vss rppd w=2u l=18u
xrstring20 string19   vss      vss rppd w=2u l=18u

* ----------------------------------------------------------------------
* Varactor bias
* ----------------------------------------------------------------------
* vbias_var is a replica stacked on two diodes and fed with 4 uA from
* the core, so it follows the varactor threshold, falls 1.0 to 1.5 mV/K and
* moves only 0.06 to 0.1 V/V with the supply. The source runs in weak
* inversion, because at the slow corner it has 0.16 V of headroom. At the
* slow corner and -40 C it runs out of headroom and sits about 20 mV below
* the supply. The 400 kohm and 2.5 pF filter keeps the varactors' swing
* and the stack's noise off it, with a corner near 160 kHz, below the loop
* band. A PMOS switch shorts the filter for about 1.3 us after enable, so
* vbias_var still settles in about 1.2 us.
xmvar_sink    var_drain  ngate      vss        vss sg13_lv_nmos w=6u   l=8u   ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  ; 4 uA, slews the filter in 0.6 us
xmvar_casc    var_gate   casc_bias  var_drain  vss sg13_lv_nmos w=10u  l=1u   ng=2 as=1.9p   ad=3.4p   ps=13.26u pd=23.68u  ; cascode against the supply
xmvar_diode   var_gate   var_gate   vdd        vdd sg13_lv_pmos w=80u  l=2u   ng=8 as=13.6p  ad=12.0p  ps=99.4u  pd=83.0u   ; weak inversion
xmvar_source  replica    var_gate   vdd        vdd sg13_lv_pmos w=80u  l=2u   ng=8 as=13.6p  ad=12.0p  ps=99.4u  pd=83.0u   ; 4 uA within 0.1 V of the supply
xmvar_replica replica    replica    var_stack1 vss sg13_lv_nmos w=10u  l=0.2u ng=5 as=2.04p  ad=1.7p   ps=14.04u pd=11.7u   ; varactor length
xmvar_copy1   var_stack1 var_stack1 var_stack2 vss sg13_lv_nmos w=5u   l=2u   ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  ; density of xmcore_n1
xmvar_copy2   var_stack2 var_stack2 vss        vss sg13_lv_nmos w=20u  l=2u   ng=2 as=3.8p   ad=3.4p   ps=25.76u pd=23.68u  ; weak inversion, sets the slope
xrvar_filter1 replica    var_filter vss rppd w=0.5u l=384u  ; 200 kohm
xrvar_filter2 var_filter vbias_var  vss rppd w=0.5u l=384u  ; 200 kohm
xcvar_filter vbias_var vss cap_cmim w=41u l=41u  ; 2.5 pF, 160 kHz pole with 400 kohm
xrvar_delay   enable     var_delayed vss rppd w=0.5u l=750u  ; 390 kohm
xcvar_delay   var_delayed vss cap_cmim w=58u l=58u  ; 5 pF, switches off about 1.3 us after enable
xmvar_inv1_p  var_delayed_b var_delayed vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvar_inv1_n  var_delayed_b var_delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmvar_inv2_p  var_bypass_b var_delayed_b vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvar_inv2_n  var_bypass_b var_delayed_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmvar_bypass  replica    var_bypass_b vbias_var vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; vbias_var near 0.95 V, a PMOS has the drive

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
cw_pbus      pbus      vss 15f  ; 150 um
cw_vco_bus   vco_bus   vss 5f   ; 50 um
cw_ngate     ngate     vss 6f   ; 60 um
cw_iref_gate iref_gate vss 6f   ; 60 um

.ends bias
