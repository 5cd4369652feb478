dietapline divider testbench: every modulus, then a new random word each cycle
* ----------------------------------------------------------------------------
* divider.sp  divider path from the tank, counted cycle by cycle
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* Typical is set below. To switch, change the section names on the three .lib
* lines and the .temp line, and vsupply on the .param line:
*   slow  mos_ss res_wcs cap_wcs  .temp 105  vsupply=1.14
*   fast  mos_ff res_bcs cap_bcs  .temp -40  vsupply=1.26
* fin is the tank frequency and amp the peak voltage on each side.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.20 fin=3.12g amp=0.2

.csparam vsupply={vsupply}
.csparam fin={fin}
.include sg13g2_stdcell.spice
.include ../../cells/cml_buffer.sp
.include ../../cells/divider_cml_cell.sp
.include ../../cells/divider_tspc_cell.sp
.include ../../cells/divider.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The supply ramps up in 1 ns from zero, because the DC point of the latches
* and dynamic flops does not converge. Separate 0 V sources measure the
* buffer and the divider.
vsupply   vdd      0       pwl(0 0 1n {vsupply})
vbuffer   vdd      vdd_buf 0
vdivider  vdd      vdd_div 0
ibuffer   vdd      ibias_buf 50u
idivider  vdd      ibias_div 50u

* ----------------------------------------------------------------------------
* Tank and buffer
* ----------------------------------------------------------------------------
vtank_p   tank_p   0       sin(0 {amp} {fin} 0 0 0)
vtank_n   tank_n   0       sin(0 {amp} {fin} 0 0 180)
rtank_p   tank_p   open_p  100
rtank_n   tank_n   open_n  100
xbuffer   open_p open_n cml_p cml_n ibias_buf vdd_buf 0 cml_buffer
cw_cml_p  cml_p    0       5f            $ 50 um to divider and output buffer
cw_cml_n  cml_n    0       5f            $ 50 um to divider and output buffer
cload_p   cml_p    0       15f           $ output buffer input
cload_n   cml_n    0       15f           $ output buffer input

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
xdivider  cml_p cml_n modulus0 modulus1 modulus2 modulus3 modulus4
+         feedback state0 state1 state2 state3 ibias_div vdd_div 0 divider
xpfd_ref  pfd_q1 pfd_qn1 feedback vdd vdd vdd 0 sg13g2_dfrbp_1
xpfd_fb   pfd_q2 pfd_qn2 feedback vdd vdd vdd 0 sg13g2_dfrbp_1
xcounter  counter feedback vdd 0 sg13g2_buf_1
cw_feedback feedback 0     2f            $ 20 um to the PFD

* ----------------------------------------------------------------------------
* Modulus word
* ----------------------------------------------------------------------------
* A state table steps to the next word 4 ns after each feedback rising edge,
* as the logic does on the falling reference edge in lock. The table is
* written by the control block below. The word reaches the divider through
* kit buffers fed by 30 ps edges through 50 ohm.
asense    [feedback] [feedback_d] sense
.model sense adc_bridge(in_low={vsupply/2} in_high={vsupply/2}
+ rise_delay=1p fall_delay=1p)
adelay    feedback_d issue delay_4ns
.model delay_4ns d_buffer(rise_delay=4n fall_delay=4n input_load=1f)
azero     zero     low
.model low d_pulldown(load=1f)
atable    [zero] issue NULL [word0 word1 word2 word3 word4] table
.model table d_state(clk_delay=1p reset_delay=1p
+ state_file="divider_words.txt" reset_state=0
+ input_load=1f clk_load=1f reset_load=1f)
adrive    [word0 word1 word2 word3 word4] [drive0 drive1 drive2 drive3 drive4] drive
.model drive dac_bridge(out_low=0 out_high={vsupply} out_undef={vsupply/2}
+ input_load=1f t_rise=30p t_fall=30p)
rword0    drive0   buffer0   50
rword1    drive1   buffer1   50
rword2    drive2   buffer2   50
rword3    drive3   buffer3   50
rword4    drive4   buffer4   50
xword0    modulus0 buffer0 vdd 0 sg13g2_buf_1
xword1    modulus1 buffer1 vdd 0 sg13g2_buf_1
xword2    modulus2 buffer2 vdd 0 sg13g2_buf_1
xword3    modulus3 buffer3 vdd 0 sg13g2_buf_1
xword4    modulus4 buffer4 vdd 0 sg13g2_buf_1

.options method=trap

.control
set num_threads=1

* ---- word table ------------------------------------------------------------
* Each modulus from 16 to 31 three times, then 32 words from 20 to 28 drawn
* once with a fixed seed, then 24 held.
compose words values 16 16 16 17 17 17 18 18 18 19 19 19 20 20 20 21 21 21
+ 22 22 22 23 23 23 24 24 24 25 25 25 26 26 26 27 27 27 28 28 28 29 29 29
+ 30 30 30 31 31 31
+ 27 27 25 20 22 28 22 22 27 22 26 28 23 28 24 20 25 23 27 24 24 23 22 22
+ 28 25 27 28 22 27 23 26 24
let nwords = length(words)
let nsweep = 48
echo "* modulus word table" > divider_words.txt
let k = 0
while k < nwords
  let next = k + 1
  if next >= nwords
    let next = k
  end
  let rest = words[k]
  let bit = 0
  set row = "$&k"
  while bit < 5
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if b > 0.5
      set row = "$row 1s"
    else
      set row = "$row 0s"
    end
    let bit = bit + 1
  end
  echo "$row 0 -> $&next" >> divider_words.txt
  echo "$row 1 -> $&next" >> divider_words.txt
  let k = k + 1
end

* ---- run -------------------------------------------------------------------
let tin = 1/fin
let tstep = tin/50
let tstop = (mean(words)*nwords + 60)*tin + 10n
tran $&tstep $&tstop 0 $&tstep uic

* ---- count input cycles between feedback edges -----------------------------
* The word on the pins just before an edge is the one that edge captures,
* and it must equal the number of input periods to the next edge. The first
* two intervals after start-up are skipped.
let vth = vsupply/2
let errors = 0
let checked = 0
let residue = 0
let tprev = -1
let tsweep = 0
let wprev = -1
let k = 1
while k < 400
  let tedge = -1
  meas tran tedge when v(feedback)=$&vth rise=$&k
  if tedge < 0
    break
  end
  let tword = tedge - 100p
  meas tran m0 find v(modulus0) at=$&tword
  meas tran m1 find v(modulus1) at=$&tword
  meas tran m2 find v(modulus2) at=$&tword
  meas tran m3 find v(modulus3) at=$&tword
  meas tran m4 find v(modulus4) at=$&tword
  let wnow = (m0 gt vth) + 2*(m1 gt vth) + 4*(m2 gt vth) + 8*(m3 gt vth) + 16*(m4 gt vth)
  if k > 3
    let cycles = (tedge - tprev)*fin
    let counted = floor(cycles + 0.5)
    let off = abs(cycles - counted)
    if off > residue
      let residue = off
    end
    let checked = checked + 1
    if abs(counted - wprev) > 0.5
      let errors = errors + 1
      echo "wrong cycle: edge $&k word $&wprev counted $&counted"
    end
    if checked = nsweep
      let tsweep = tedge
    end
  end
  let tprev = tedge
  let wprev = wnow
  let k = k + 1
end
let edges = k - 1

* A run that stops dividing leaves intervals unchecked, and each one missing
* counts as a wrong cycle.
let wanted = nwords - 4
if checked < wanted
  let errors = errors + wanted - checked
end

* ---- supply current and feedback edges over the random words ---------------
let tlast = tprev
let tmid = tsweep + 1n
meas tran idiv avg i(vdivider) from=$&tsweep to=$&tlast
meas tran ibuf avg i(vbuffer) from=$&tsweep to=$&tlast
let vlo = 0.1*vsupply
let vhi = 0.9*vsupply
meas tran trise trig v(feedback) val=$&vlo rise=1 td=$&tmid targ v(feedback) val=$&vhi rise=1 td=$&tmid
meas tran tfall trig v(feedback) val=$&vhi fall=1 td=$&tmid targ v(feedback) val=$&vlo fall=1 td=$&tmid
meas tran tup when v(feedback)=$&vth rise=1 td=$&tmid
meas tran tdown when v(feedback)=$&vth fall=1 td=$&tup
let thigh = tdown - tup

* ---- figures ---------------------------------------------------------------
let divider_current_ma = idiv*1000
let buffer_current_ma = ibuf*1000
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let high_ns = thigh*1e9
echo "divider_edges = $&edges"
echo "divider_cycles_checked = $&checked"
echo "divider_count_errors = $&errors"
echo "divider_period_residue = $&residue"
echo "divider_current_ma = $&divider_current_ma"
echo "cml_buffer_current_ma = $&buffer_current_ma"
echo "feedback_rise_ps = $&rise_ps"
echo "feedback_fall_ps = $&fall_ps"
echo "feedback_high_ns = $&high_ns"
.endc
.end
