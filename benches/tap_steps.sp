tap array band steps on the coil model
* ----------------------------------------------------------------------------
* tap_steps.sp   band steps of the tap array on the coil
* ----------------------------------------------------------------------------
* The array drives nothing but the coil here, so the peaks sit some 10 %
* above the oscillator's bands. vbias_var is held at the bias block's
* typical output.

* ---- resonator ----------------------------------------------------------------
xcoil    open_p open_n
+        tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11
+        tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11
+        0 coil
xtaps    tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11
+        tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11
+        code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+        open_p open_n vctrl vbias_var vdd 0 tap_array

* ---- levels -------------------------------------------------------------------
vsupply  vdd       0 dc {vdd}
vcontrol vctrl     0 dc 0.575
vbias    vbias_var 0 dc 0.958
vcode0   code0     0 dc 0
vcode1   code1     0 dc 0
vcode2   code2     0 dc 0
vcode3   code3     0 dc 0
vcode4   code4     0 dc 0
vcode5   code5     0 dc 0
vcode6   code6     0 dc 0
vcode7   code7     0 dc 0
vcode8   code8     0 dc 0
vcode9   code9     0 dc 0
vcode10  code10    0 dc 0
vcode11  code11    0 dc 0

* ---- stimulus -----------------------------------------------------------------
idrive   open_p open_n dc 0 ac 1

.control
set num_threads=1

* Band code c turns on switches 0 to c-1, as the logic's thermometer code
* does. Each peak is where d|Z|/df falls through zero; a second peak in
* the window leaves the figures out, so the row fails.
set single = 1
set least = 1e9
set most = -1e9
set least_code = -1
set code = 0
foreach tap -1 0 1 2 3 4 5 6 7 8 9 10 11
    if $tap >= 0
        alter vcode$tap dc = @vsupply[dc]
    end
    ac lin 2001 2.5e9 4.5e9
    let z = mag(v(open_p) - v(open_n))
    let slope = deriv(z)
    meas ac peak_hz when slope=0 fall=1
    meas ac peak_last_hz when slope=0 fall=last
    if abs(peak_last_hz - peak_hz) > 1e6
        echo "tap_steps: band code $code has more than one peak between 2.5 and 4.5 GHz"
        set single = 0
    end
    echo "band code $code: peak at $&peak_hz Hz"
    if $code eq 0
        set lowest = "$&peak_hz"
    else
        let step = 100 * (peak_hz - $previous) / $previous
        if step < $least
            set least = "$&step"
            set least_code = $code
        end
        if step > $most
            set most = "$&step"
        end
    end
    set previous = "$&peak_hz"
    let next = $code + 1
    set code = "$&next"
end

if $single eq 1
    let low = $lowest / 1e9
    let high = $previous / 1e9
    echo "peak_low_ghz = $&low"
    echo "peak_high_ghz = $&high"
    echo "step_min_pct = $least"
    echo "step_max_pct = $most"
    echo "step_min_code = $least_code"
end
.endc
.end
