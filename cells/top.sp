* ----------------------------------------------------------------------------
* top.sp   dietapline synthesizer, analog blocks wired
* ----------------------------------------------------------------------------
* The logic sits outside: it reads ref_clock, feedback, up and down, the
* divider state and the window flags, and drives the modulus word, band
* code, pump trim, preset and enable.

.subckt top ref_in lo_p lo_n ref_clock feedback up down
+ modulus0 modulus1 modulus2 modulus3 modulus4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ trim0 trim1 trim2 trim3 preset0 preset1 enable vdd vss
+ state0 state1 state2 state3 below above

* ---- bias -------------------------------------------------------------------
xbias    enable ibias_vco ibias_cml ibias_div ibias_out ibias_window iref vbias_var
+        vpreset_low vpreset_mid vpreset_high vwindow_low vwindow_high vdd vss bias

* ---- reference, PFD, pump and filter ------------------------------------------
* The logic and the PFD work in frequency order. With the NMOS varactors the
* gain is positive (GAIN_SIGN in the oscillator model), so the pump's up and
* down, its ladder inputs and the window comparator's flags connect straight;
* a negative gain crosses all three pairs together.
xref     ref_in ref_clock vdd vss ref_buffer
xpfd     ref_clock feedback up down vdd vss pfd
xpump    up down trim0 trim1 trim2 trim3 preset0 preset1 vctrl iref
+        vpreset_low vpreset_mid vpreset_high vdd vss charge_pump
xfilter  vctrl vtune vss loop_filter
xwindow  vctrl vwindow_low vwindow_high below above ibias_window vdd vss window_comparator

* ---- oscillator ---------------------------------------------------------------
* The coil centre is the tank's DC ground.
xcoil    open_p open_n
+        tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11
+        tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11
+        vss coil
xtaps    tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11
+        tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11
+        line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11
+        open_p open_n vtune vbias_var vdd vss tap_array
xlines   code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+        line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 vss code_filter
xcore    open_p open_n ibias_vco enable vdd vss vco_core

* ---- buffers and divider --------------------------------------------------------
xcml     open_p open_n cml_p cml_n ibias_cml vdd vss cml_buffer
xdiv     cml_p cml_n modulus0 modulus1 modulus2 modulus3 modulus4 feedback
+        state0 state1 state2 state3 ibias_div vdd vss divider
xout     cml_p cml_n lo_p lo_n ibias_out vdd vss output_buffer

* ---- wire loads -------------------------------------------------------------------
cw_ref_clock ref_clock vss 8f                                   $ 80 um to PFD and logic
cw_feedback  feedback  vss 6f                                   $ 60 um to PFD and logic
cw_up        up        vss 3f                                   $ 30 um PFD to pump
cw_down      down      vss 3f
cw_vctrl     vctrl     vss 10f                                  $ 100 um pump to filter
cw_vtune     vtune     vss 20f                                  $ 200 um filter to varactors
cw_cml_p     cml_p     vss 5f                                   $ 50 um to divider and output
cw_cml_n     cml_n     vss 5f
cw_vbias_var vbias_var vss 20f                                  $ 200 um bias to varactors
cw_open_p    open_p    vss 8f                                   $ 80 um tap array to core
cw_open_n    open_n    vss 8f
cw_window_lo vwindow_low  vss 10f                               $ 100 um bias to window comparator
cw_window_hi vwindow_high vss 10f

.ends top
