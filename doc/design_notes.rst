=============================
dietapline design notes
=============================

Each note records a design step that failed, why, and what fixed it. They
are grouped by block, oscillator first.

1. Oscillator and tap array
===========================

1.1 AC-coupled tap switches lowered the frequency
   The plan put each tap switch behind coupling capacitors of five times its
   off-capacitance. A tap near the shorted end has so little line impedance
   that such a capacitor never shorts it: turning the outermost tap on
   lowered the tank by 2.2 % instead of raising it (tap_coupling bench). The
   coil centre is now grounded and the switches tie straight to the taps,
   which raises the same tank by 12.6 %.

1.2 Blocking capacitors resonated with the coil
   The first 1 pF blocking capacitors between the pair and the coil carried
   the whole tank current and put the resonance near 5 GHz. They are now
   10 pF, about ten times the tank's own capacitance, and take 0.3 nH off
   the coil's 2.9 nH.

1.3 Large switches made the tap region a line of its own
   2000 um switches put about 15 pF along the 0.23 nH tap region, which
   then resonated near the band: four taps moved the tank by 46 %. 400 um
   switches (1.6 ohm on) keep the region short, and the tap plan was tuned
   around them.

1.4 The small-signal tank sat 4 % below the oscillator
   Band edges from AC analysis were 4 % lower than in oscillation, because
   the varactor's capacitance averages over the swing. The tap plan was
   tuned in transient runs instead.

1.5 The slow corner lost the top of the band
   The fixed trim capacitor is a MIM part, whose +10 % at the slow corner
   moved every band down 3.5 % and left 3.04 GHz uncovered. The step was
   raised to 1.14 % and the coil scaled so that the typical range spans
   2.77 to 3.27 GHz.

1.6 Varactor Q of 7
   sg13_lv_nmos varactors of 0.5 um length in 10 um fingers had a Q of 7
   to 12 at 3 GHz. 0.2 um length in 2 um fingers gives 34 to 50.

1.7 Varactor bias outside the control range
   A 0.5 um replica at 0.2 uA/um put vbias_var only 0.27 V above
   vpreset_mid, so the C-V step sat below the control range. The replica
   is now 0.2 um long at 2 uA/um, 0.445 V above vpreset_mid.

1.8 No start-up in the bench
   A single 20 uA kick at enable decayed, because the tail gate filter
   (13 ns) had not yet turned the tail on. The start-up run now injects a
   seeded random current of 1 uA rms, about the tank's thermal noise, and
   runs 120 ns.

1.9 Relaxation mode at the slow corner
   In the first transistor loop at the slow corner the tank died 80 ns
   after release, while the drains went on toggling every few
   nanoseconds. Below the band each drain sees only the 10 pF blocking
   capacitor, and with the gates coupled from the opposite drain the pair
   formed an astable multivibrator with a loop gain of about 4 (gm R_g Cc
   over the blocking capacitance). The gates now take the opposite side
   from the coil, which the coil shorts below the band, so that mode has no
   gain left. The least amplitude at the slow corner rose from 0.26 to
   0.32 V.

1.10 Feeds in triode at the slow corner
   At 1.14 V and 105 C the drain sat at the NMOS gate voltage (0.69 V) and
   swung 0.35 V, leaving the feed 0.14 V at each peak. With the varactor
   bias held, the amplitude moved 0.73 V/V and the frequency +104 to
   +112 MHz/V. About 30 uA fed into the middle of each split gate tie now
   puts the drain about 0.3 V below the gate, and the feeds carry 1.0 mA.

1.11 Level shift at the gate
   A shift current fed straight into the gate ran into triode at each gate
   peak (1.03 V at the slow corner). The middle of the tie lies between two
   swings of opposite phase and hardly moves, so it is fed there.

1.12 Varactor bias followed the supply
   vbias_var sat 0.445 V above vpreset_mid, which is 0.479 of the supply.
   That put 90 to 115 MHz/V of DC pushing into the band margin. It is now a
   replica on two diodes above vss, fed from a weak-inversion source
   through a cascoded sink, and moves 0.075 V/V.

1.13 Bias current followed the supply
   Drain-induced barrier lowering in xmcore_n2 raised every output 1.25 %
   for 20 mV of supply. A cascode there gave 0.2 %, but the barrier
   lowering had been flattening the outputs over the corners (50, 53,
   50 uA), and without it they spread to 38, 47 and 32 uA. Only the
   oscillator's branch is cascoded (1.0 %).

1.14 Gate charge of long feeds
   1 um feeds pushed the slow corner by about 60 MHz/V with the amplitude
   held, through their gate charge near the top of the swing. Shorter
   feeds pushed less there, but their output resistance turned the supply
   into amplitude and moved both the pushing and the drift at the typical
   and fast corners, so 1 um was kept. Their 3 pF of gate slowed start-up
   past 120 ns behind the 21 kohm filter, which is now 5 kohm.

1.15 Removing feed capacitance moved the bands
   Feeds of 0.18 um took about 50 fF off each drain and raised every band
   by 3.7 %. That change was reverted.

1.16 Band 0 carried the widest step
   The step out of band 0, the lowest-gain band, was 1.43 % at typ and
   1.62 % at fast, and half of it came off that band's margin. l0 went to
   40 pH (the slow step fell to 0.48 %, under band_step) and then to 46 pH.

1.17 Slow settling of the bench kick
   The .ic kick forced a voltage across the coil's DC short and started the
   drains 0.25 V apart, so the frequency still moved by 5 MHz after 16 ns.
   A 0.7 pC differential current pulse settles within 2.5 ns.

1.18 Staggered varactor bias lost the slow band margin
   Two thirds of the varactor were biased 80 mV above vbias_var through
   20 kohm on top of the replica stack. At typ the worst local gain ratio
   fell from 1.83 to 1.40, but at slow the drift at mid-control became
   -21 MHz and band_margin -10.8 MHz. The step was a resistor drop on the
   core current and moved with temperature (36 mV at -40 C, 116 mV at
   105 C), and the bias's supply slope at slow rose from 0.09 to 0.24 V/V.
   The change was reverted.

1.19 A split below vbias_var does not flatten the curve
   With every section's gate at or below vbias_var, splitting made the
   local gain ratio worse (2.0 to 2.4 at slow), and the coupling capacitor
   ratio alone did not change the shape. Only raising the gates moves the
   C-V step up into the control range.

1.20 Static pushing read too early after the kick
   The batch runs read the frequency from 2.5 to 6.5 ns, which serves the
   band plan, but the difference between two supplies 20 mV apart still
   moves for about 20 ns. At slow on the core of 468b7de it read band 0's
   pushing as -35.1 MHz/V and band 12's as -32.5, where 20 to 100 ns read
   -42.8 and -40.3 (on the core of f9e1312, -11.6 and -6.0 against -19.3
   and -15.3, which also changed which bands looked worst). The supply bench reads its static step from
   10 to 16 ns, about 7 % high, and starts its sine fits at 30 ns, where a
   run with no ripple shows a false 10 MHz tone of 0.22 MHz/V.

2. Loop runs
============

The loop was first closed in the settling run, with the phase-domain
oscillator and divider around the transistor reference buffer, PFD, pump,
filter and bias. The oscillator, its buffers and the divider were then put
in on transistors together.

2.1 Settling run ran away
   The behavioural oscillator used ngspice's pwr(), which keeps the sign of
   its base, so below 0.575 V the constant term changed sign. The tuning
   polynomial is now in Horner form.

2.2 Modulator words stayed at zero
   With reset released before the first clean falling reference edge, the
   modulator's registers were never reset and d_cosim showed zeros. Reset
   is now held over two falling edges of the buffered reference.

2.3 Operating point of the whole loop
   Gmin and source stepping failed on the full top, because the dynamic
   divider has no DC state. The loop decks put 10 Gohm on every node
   (rshunt), which converges in 3 s and leaks 0.1 nA.

2.4 Settled phase depended on the start
   Summing the modulator phase from the first compared edge gave each run
   its own offset of up to 0.8 ns. The phase now comes from each word's
   place in the modulator sequence, so both runs share one reference.

2.5 Divider latency
   The transistor divider counts a captured word from the next feedback
   edge. The behavioural divider now has two flop ranks, so both runs
   count the same word in the same interval.

2.6 Margin lost to the varactors
   The varactors put 0.42 pF on vtune, almost as much as C3, and the
   third pole fell to half its design value: the settling run rang for
   3 us (55 ppm at its end). C3 now counts that load, R3 is halved, and C2
   was cut to 2.2 pF after the model bench found 48 deg at the slow
   corner's steeper local gain.

2.7 Transistor run time
   The whole loop took about 10 s a nanosecond: steps average 2.3 ps, set
   by the divider's edges, over about 700 transistors. The tap switches
   now take the code lines straight from the logic (48 driver transistors
   fewer), and static register bits sit on the logic rails in the bench
   instead of tie cells (72 fewer).

2.8 Settling run overshot by 35 %
   The release held vctrl at the mid preset, 72 mV below the lock voltage,
   which added a 14 MHz frequency step to the phase step. The model with
   both steps gives +830 ps from -2481 ps at 344 ns, within 1.6 % rms of
   the settling run over 1.5 us, against 12 % for the phase step alone, and
   the 0.8 us tail is R1 C1. The phase margin (60.6 deg in the model) was
   not the cause. C1 and vtune now start at the fitted lock voltage, so the
   release is a phase step and the run peaks at about 15 %.

2.9 Aimed start missed by 0.95 ns
   The aim compared the feedback with the reference source edge and left
   out the reset word's phase. The reference buffer adds 0.27 ns and that
   phase is +0.68 ns. Both are in the aim, which then predicts the paired
   edge within 10 ps.

2.10 PFD paired one edge late
   The divider's early 16-count intervals and flip-flops that start set
   from the operating point made the PFD pair each feedback edge with the
   next reference edge, and vctrl fell to 0.04 V. The aim now models the
   detector from its measured state at start-up, and the behavioural
   divider counts the reset word until the modulator's first word.

2.11 Pump current read as empty
   ngspice keeps each op's vectors in that op's own plot, so later ops read
   nothing. Each op now prints its own current.

2.12 Filter fit left 17.7 %
   The pump's output resistance (about 0.7 Mohm) bends the impedance below
   30 kHz. The fit uses 50 kHz to 20 MHz, where it is within 1.8 %.

2.13 Forty transistor cycles in CI
   The 40-cycle run of the whole transistor loop took 30 to 50 CPU-minutes
   a corner with its alignment runs. KLU was 9 % faster than the default
   solver on the same deck, with edges within 0.03 ps, and is kept. CI now
   runs the two-run form: the settling run, and ten transistor cycles
   started near lock. The long run stays as make loop-long (15.0 % lock
   error and no count error at typ).

2.14 Slow check corrected the wrong way
   At slow the ten transistor cycles started 0.37 ns early and ended
   0.40 ns early, against 0.18 ns from the model, while the oscillator fell
   from 2.9675 to 2.956 GHz. The preload came from the oscillator bench's
   fit, and the whole top ran 5 to 6.5 MHz above it, which outran the
   correction. The preload is now taken from aim runs of the whole top, and
   the residual follows the model within 3.7 %.

2.15 Tuning voltage sags before release
   Moving the preload by the aim run's frequency error alone took three
   runs, because the preset holds vctrl at mid and vtune drifts towards it
   through R3 by about 0.6 mV/ns before release. The frequency is read
   against the mean vtune of the aim run's last 8 ns, and the preload
   converges in two runs at slow.

2.16 Check starts 2.1 ns off the aim
   The nearest start that the PFD pairs cleanly lies about 2.1 ns before
   the aim at every corner. The divider's output is high at the operating
   point, so the down flop starts set and counts as one feedback edge, and
   only a feedback edge ahead of its reference can then be paired. The
   check starts 2.45 to 2.66 ns from the settled phase, and the correction
   sign is still judged on ten cycles. A clear of the PFD at power-up would
   let it start at the aim.

3. Pump, PFD and reference buffer
=================================

3.1 Preset through a plain switch
   R1 sits in series with C1, so a 3 kohm ladder leaves 3.2 % of the step
   after 3 us. The dummy amplifier now follows the selected tap and drives
   vctrl (1.0 to 2.0 us to 1 %).

3.2 Starved cascode bias
   A weak diode on the cascode gate gave 0.32 V and the reference sink
   fell into triode (29 uA instead of 105). A cascode replica on a triode
   device now sets it at every corner.

3.3 Trim mirror error
   Mirror drains at 0.78 V against a 0.33 V diode gave +23 %, and weak
   pass switches compressed the coarse ratios. L = 3 um and a common
   cascode fixed both; the steps still range from 6.1 to 9.9 %.

3.4 Up-down offset
   The up reference copy ran 2.8 % high because its drain sat at a
   different voltage. An extra cascode starved at the top codes and was
   removed; longer n cascodes and 79 up units hold mismatch to 1.4 %.

3.5 Amplifier headroom at the 0.3 and 0.9 V taps
   The output device starved at 0.9 V and the p pair had no headroom at
   0.3 V. A wider output device, half the boost current, the bleed off in
   preset and a folded p pair bring every tap within 3 mV.

3.6 PFD reset too long
   Four long inverters made a 760 ps reset. Two minimum inverters give
   426 ps at the typical corner, above the kit flip-flop's 0.3 ns reset to
   Q.

3.7 Pump current noise
   The first noise budget put 3.6 ps of the 3.7 ps at the typical corner
   on the pump. The reference branches carry 1/16 of the pump current, so
   their noise reaches vctrl sixteen times larger in current. Each output
   gate line now has a 400 kohm and 80 pF filter (5 kHz), shorted by
   switches in preset so that a new trim code still settles at once. With
   the filter the model gave 1.16, 1.14 and 1.26 ps at typ, slow and fast
   for that loop, and the pump bench's DC figures did not move (mismatch
   0.98 % at typ).

4. Divider
==========

4.1 Stacked CML latch at 1.14 V
   With the clock pair on a tail source the off device conducted and the
   latch had no headroom at the slow corner. The clock is now AC-coupled
   onto clocked tails.

4.2 Latches stuck at mid-swing
   Regeneration gain was below one with 2.2 kohm loads at 150 uA. The
   latches now swing 0.5 V with 6 um hold pairs.

4.3 The cell never divided by 3
   The p and modin switches sat at the drain end of the swallow device
   with 0.25 to 0.5 V of drive. They now sit at its source end.

4.4 Converter swing
   A CML-to-CMOS converter with a tail only reached 0.55 V. A
   pseudo-differential pair with a mirror load now swings rail to rail.

4.5 TSPC charge sharing
   Clock devices on the wrong side of each stage shared charge onto the
   dynamic nodes, and the last cell sat at 0.55 V. The clock devices now
   sit next to the output and next to x.

4.6 Buffer swing and bias pin
   The buffer's swing reached 0.55 V and its bias pin 0.78 V at the slow
   corner. 0.6 kohm loads and a 2 um diode bring them to 0.35 to 0.45 V
   and 0.62 V.

5. Bias and output buffer
=========================

5.1 Start-up kick left on
   A strong pull-up kept the start device partly on at the fast corner
   (+11 % on every output). A weaker pull-up and a sense device of a
   quarter of the core NMOS hold the start node below 34 mV.

5.2 Slow restart
   Four output mirrors on the core diode took 1.26 us to restart. A
   separate output diode brings restart to 0.5 us.

5.3 Output buffer duty cycle
   One self-biased slicer gave 53.5 % duty, a cross-coupled latch held an
   offset, and a duty-correction loop limit-cycled. Two AC-coupled slicers
   and a 2.2 P/N ratio hold duty within 1 % at every corner.

6. Modulator in the loop
========================

6.1 d_cosim output delay
   d_cosim's own output delay defaults to 1 ns. It is set to 200 ps, the
   register's clock-to-output time.

7. Logic
========

7.1 Retry read the old slip count
   Every retry after a near miss failed 8 ns after the second release,
   because the slip count of the failed attempt was still read for two
   cycles before the new offset was taken. The count now reads zero while
   the loop is held.

7.2 Snapshot decode at slow-corner delays
   Taking the top cell bit and the Gray count from the marking edge alone
   put 63 of 300 windows off by up to 8.7 counts at slow-corner cell
   delays. When the three low bits read zero, those values now come from
   the opposite edge of state0, one oscillator edge later.

7.3 Icarus limits
   Icarus cannot branch on a string in a case statement and has no array
   parameters, so the model uses if-chains and the trim table is one flat
   vector. Checking $isunknown on one concatenation of every output
   reported unknowns where each bit was known, so each output is tested on
   its own.

7.4 Cold start too slow to bench
   A cold start of the model took 4.8 s, most of it the oscillator's table
   lookup on every half period. The frequency is now refreshed every eight
   half periods, well inside the filter's last pole, which halved it.

7.5 Snapshot at the slow corner's divider
   At the slow corner the model's cold starts read band 9's high count as
   3111 against 3099 from the tuning table, and the trim came out 10 where
   the curves give 12 to 13. The decode took the top two cell bits from the
   marking transition, which needs two cell delays under one oscillator
   period, and the slow divider has 188 ps a cell against 330 ps. At those
   delays 431 of 1000 windows of the snapshot testbench were off by up to
   17 counts. Each edge domain of state0 now holds its first two
   transitions after the request, and each bit is taken from the first
   transition that no carry within its reach can have changed.

7.6 Low preset below the tuning table
   At the slow corner the 0.30 V preset sat at 0.285 V, below the model's
   first table point, so the low count read about 2 MHz high. The presets
   now sit at 0.40 and 0.75 V, inside the table at every corner.

7.7 Retry path over 25 us
   With the slow corner's preset time constant a retry settled 25.1 to
   25.8 us after the commit, because each attempt waited 2 us for the
   return to mid. The loop only needs vctrl near mid at release, so the
   return waits 1 us. Retries now settle in 22.4 to 23.8 us.

8. Noise budget
===============

8.1 Kick held on
   A zero pulse width left the 5 mA kick of the sensitivity run on for the
   whole run, so each kick showed as a frequency shift. Each kick is now
   three equal 1 ps parts.

8.2 No operating point for the running core
   .noise could not find an operating point for the oscillating core. The
   tail gate's noise comes from the core with its coil ends grounded, as
   the coil is below 100 MHz.

8.3 Early kicks
   A pair of kicks at 6 ns read 60 % off its neighbours because the swing
   was still settling. Kicks start at 10 ns, and the slope of the pairs'
   common term against time is taken out.

8.4 Delay pushing runs
   With the pump and core in the netlist each delay transient took 3 to
   5 CPU-minutes. The reference buffer, PFD and divider now have a netlist
   of their own, and all three supplies take one CPU-minute. Like the loop
   decks, they need rshunt, because the dynamic divider has no DC state.

8.5 Spur inside the window's main lobe
   The spur read -48 dBc at the second bin, inside the flat-top window's
   main lobe. The search band starts at 100 kHz, and a band that starts
   within six bins of DC is an error.

8.6 Kicks missed the bias nodes
   The kicks read the phase 8 cycles after each kick, but noise on the
   feed gate acts mostly through the amplitude and the varactors' AM-to-FM
   slope. At slow the kicks imply -10.6 MHz/V on the feed gate, where a
   2 mV DC offset moves the frequency by +211 MHz/V and 1 mV tones by 233
   to 356 MHz/V at 5 to 25 MHz. The feed gate, cascode gate and varactor
   bias now enter the budget through these measured sensitivities and
   their .noise densities, taken at the oscillator circuit's own operating
   point with the coil in place (DR-35).

8.7 Start transient in the tone run
   With the tone fit starting 10 ns after the kick, the swing and the
   varactor gates were still settling, and their transient put about
   8 kHz of deviation into every tone (9 % on the varactor bias at
   2.5 MHz). The fit starts at 40 ns, where the empty tones read about
   1.5 kHz. On the previous core at slow, runs with one node's tones alone
   then agreed with the shared run within 1 to 4 %.

8.8 A 0.3 us tone record
   A 0.3 us record holds nine tones on a 3.33 MHz grid and costs about
   0.5 CPU-minute less, but leaves no tone empty, and second-order products
   landed on the mirror's tones, which read about 40 % above the feed gate's
   sensitivity times the filter's response. The record is 0.4 us with
   twelve 2.5 MHz tones, two of them empty, and the bias runs cost about
   3.3 CPU-minutes a corner.

9. Model bench
==============

9.1 One run a tuning point
   A run from the operating point for each tuning point cost 2.5 s, about
   5.4 CPU-minutes a corner. One run a band now steps the control every
   2 ns after a 14 ns start.

9.2 Stepped curve read low in gain
   After a control step the varactor gates return to vbias_var through
   21 kohm in about 20 ns, so a short step saw only part of the change
   (8.65 against 9.87 MHz per 50 mV for code 7 at typ). Each reading is
   placed by the gates' mean gate-to-control voltage, which brings the
   curve within 0.3 to 0.8 MHz of settled runs.

9.3 Start transient
   Steps that began 8 ns after the kick saw the swing still settling and
   read 2 to 3 MHz off. The steps start at 14 ns.

9.4 Filter fit
   The idle pump's output resistance (about 0.7 Mohm at 0.40 V) shows
   below 100 kHz, so the filter fit missed by up to 18 %. It runs from
   100 kHz to 30 MHz and stays within 1.5 %.

9.5 Preset time constant
   The preset slews and then settles with the R1 C1 tail. An exponential
   fitted to the 1 mV settling time doubled the model's error at the
   logic's wait, so the time constant is now set to reproduce the
   simulated error at the end of the wait.

9.6 Least crossover at the top of the control range (open)
   The row bandwidth_low misses at every corner, each time at 0.75 V,
   where the varactor's curve flattens. Four attempts are recorded below,
   each with the model bench's figures on the schematic.

   1. As first built, with the gain counted at 0.30 and 0.90 V: crossover
      1.17 to 2.19 MHz at typ, 0.72 to 2.34 at slow and 1.27 to 2.39 at
      fast, with 43 deg of margin at slow.
   2. Loop gain scaled (R1 at 1.5 units in a full run, 0.9 and 0.8 times
      on the same block data): the spread stayed 2.0 to 2.2 times, so no
      single scale fits 1.0 to 2.0 MHz.
   3. Low and high presets moved to 0.40 and 0.75 V, so that the
      half-range gains are counted inside the lock range, with the pump's
      gate filter in place: 0.83 to 1.54 MHz at typ, 0.62 to 1.48 at slow
      and 0.97 to 1.59 at fast, with at least 54 deg of margin. Only the
      least crossover misses.
   4. Two thirds of each varactor biased 80 mV above vbias_var: the worst
      local gain ratio at typ fell from 1.83 to 1.40, but the drift at
      mid-control became -21 MHz at slow and band_margin -10.8 MHz.
      Reverted.

   Within 0.40 to 0.75 V the local gain of a band falls to 40 to 60 % of
   its peak at the top of the range (largest ratio 1.83, 2.36 and 1.73 at
   typ, slow and fast). A trim from a half-range average cannot follow
   that. Sweeps of the varactor bias show that raising the gates 60 to
   100 mV would flatten the curve, which needs about 1.21 V at slow and
   -40 C, above the 1.14 V supply. The fix needs a varactor bias with more
   headroom, or a trim from the local gain at the predicted lock voltage.
   With the extracted tap array (CI run of commit 5f3ff46) the least
   crossover is 0.80, 0.62 and 1.01 MHz at typ, slow and fast, so the row
   still misses at typ and slow.

9.7 Supply pushing (open)
   The row supply_dj misses at slow and fast. Three attempts are recorded
   below, with the vco bench's worst band.

   1. Feeds kept saturated by the gate-tie level shift (DR-17): pushing
      went from -70 to +84 MHz/V at slow to 31, 87 and 31 MHz/V at typ,
      slow and fast.
   2. Feeds shortened from 1 to 0.13 um: slow band 8 fell from 60 to
      3 MHz/V with the varactor bias held, but the feeds' output resistance
      turned supply into amplitude and gave -60 MHz/V at typ. 1 um was
      kept.
   3. Bias core cascoded: the bias current's supply sensitivity fell from
      1.25 to 0.2 % for 20 mV, but every block current spread to 38, 47 and
      32 uA over the corners. Only the oscillator's branch is cascoded.

   The model gives 1.70, 8.51 and 4.93 ps p-p at 10 MHz for typ, slow and
   fast. At slow most of the pushing is the feeds' gate charge coupling
   each drain to the feed gate near the top of the swing. Amplitude
   control from a supply-independent reference, or cascoded feeds with
   their own headroom, is the fix still to be tried. With the extracted
   tap array (CI run of commit 5f3ff46) the model gives 3.16, 7.29 and
   6.50 ps p-p at typ, slow and fast, with pushing of up to 102 MHz/V at
   slow.

9.8 Bench CPU time
   The bench took 11.0 to 11.7 CPU-minutes at slow. The kicked run now
   takes 150 steps a cycle, the delay and divider runs 10 ps, and the
   pump, path and divider decks skip the plain
   Newton attempt, which failed at every operating point before gmin
   stepping found it. The bench takes 9.2 CPU-minutes at slow. Its
   figures moved by less than 2.5 % at slow and fast, except the feed
   gate sensitivity implied by the kicks, which moved by 1.2 % at slow
   and 12 % at fast, because it is a small remainder of the ISF.

   A 20 ns step in the preset run (5 ns before) passed at every corner
   on the product, but in the CI run of 05f5b71 the planted filter fault's
   copy stopped there at fast with "timestep too small" on vtune at
   15.2 us, so the fault was not caught (a crash is no catch). The same
   deck with 5 ns steps runs through, and the preset run is back at 5 ns.

   These cuts were tried and dropped, because they moved figures beyond
   what the bench must hold:

   1. Tone run at 35 steps a cycle: the tones' sensitivities moved by 2
      to 7 % and the supply pushing at 10 MHz by 16 %.
   2. 16 or 20 kick pairs: the flicker line moved by 5 and 11 %, and the
      feed gate sensitivity implied by the kicks by 26 and 104 %.
   3. 125 or 100 steps a cycle in the kicked run: the kicks' feed gate
      sensitivity moved by 24 and 15 %.
   4. Staircase start at 10 ns: the curves moved by up to 0.21 MHz at
      slow and 0.37 MHz at fast. At fast that took one count off the
      2.96 GHz cold start, which then chose trim 7 for 6, and band 1 lost
      trim 10, so the highest crossover fell from 1.61 to 1.51 MHz.
   5. Staircase dwell of 1.8 ns: at fast the curves moved by up to
      0.43 MHz.
   6. Offset windows from 15 ns: at fast the cascode gate's DC
      sensitivity moved by up to 25 %.

10. Tap array layout
--------------------

10.1 Floor plan
   layout/tap_array.py draws the array from the kit's PCells in a
   66.0 by 205.8 um cell (13,583 um2). The twelve switches are stacked on
   the vertical axis, switch 0 nearest the coil centre's side, with their
   source and drain stripes strapped in Metal1 and gathered on Metal2
   spines to tap_p<k> at the left edge and tap_n<k> at the right. The code
   lines come up on Metal3 from the bottom edge. Above the switches sit the
   band trim MIM, the two coupling MIMs, the varactors and the rppd bias
   resistors, the n half a mirror image of the p half. open_p and open_n
   are on TopMetal1 at the two side edges.

10.2 DRC and LVS
   A signoff run of DRC and LVS outside CI, on the first GDS the script
   wrote, found 80 violations of the least metal area on Metal2, Metal3
   and Metal4 (rules M2.d, M3.d, M4.d) and an LVS match against the
   schematic less its two estimated wire loads (19 devices, 42 ports).
   The violations were the via stacks' landing pads, 0.29 um a side
   (0.084 um2 against 0.144 um2). With 0.4 um pads the same run found no
   DRC violation and the LVS match held (DR-22). signoff/tap_array.toml
   now runs both on every landing, with the two wire loads of the open
   ends moved out of the array's subcircuit into the levels above it. Its
   layout fault leaves the via from code line 5 to switch 5's gate bar out,
   and LVS fails on it.

10.3 Extraction, first look
   `signoff extract` on that layout keeps the varactors' rfmode=1 and
   splits every switch into its 40 fingers. The wiring capacitance is 10.3
   and 14.0 fF on open_p and open_n, 71.7 and 75.6 fF on tap_p0 and tap_n0,
   and 67.2 and 71.3 fF on tap_p11 and tap_n11. The tap wiring is about a
   quarter of a switch's 0.26 pF off-capacitance, so the band plan will
   move down once the extracted array is simulated, and the 4 to 5 fF
   difference between the halves of every tap pair (the strap rows are not
   mirrored, and open_n carries the trim's Metal5 plate) must be taken out
   before the band rows are judged on the extraction. None of the benches
   simulates the extracted array yet.

10.4 Unequal halves
   The 4 to 5 fF between the halves of each tap pair came from two
   places: the strap rows of each switch were not mirrored, and the single
   band trim MIM put its Metal5 plate on open_n alone. The trim is now two
   half-area MIMs in anti-parallel (10.17 um a side, the same 0.31 pF),
   so each open end carries one plate; the top strap of each switch faces
   its own gate pad and the bottom strap the pad of the switch below at
   the same spacing, with a vss pad under switch 0. The row pitch fell to
   11.06 um, the least that the gate bar's poly allows, and the cell to
   66.0 by 193.8 um (12,793 um2). The extraction now gives 74.2 and
   75.4 fF on tap_p0 and tap_n0, 69.7 and 71.1 fF on tap_p11 and tap_n11,
   and 17.8 and 17.3 fF on open_p and open_n: the pairs differ by 1.2 to
   1.4 fF, under 2 %.

10.5 Extracted fingers
   The reading in 10.3 that the varactors stay whole was wrong: Magic
   writes every finger as a device of its own, the 48 of each varactor
   (each with rfmode=1) as well as the 40 of each switch. The kit's RF
   model scales its gate and substrate networks with the finger count, so
   one-finger varactors carry up to 20 % more capacitance than the 48-finger
   device drawn; and 482 transistors in place of 14 made the oscillator
   bench's first batch of runs take over five minutes at typ where the
   whole bench took six on the schematic. layout/extracted.py joins the
   fingers of each transistor back into one device with its widths and
   junctions summed (a finger drawn the other way round gives its source
   figures to the drain side) and keeps every wiring capacitor. `make
   extracted` runs it after `signoff extract`, and both configurations
   name its output as the array's extraction, which signoff matches
   against the schematic before it is simulated. Each joined switch has
   the schematic's junction areas (79 and 76 um2).

10.6 The array's own band steps
   The taps bench (benches/tap_steps.sp) drives the extracted array on the
   coil model alone at 0.575 V and steps the thermometer code from 0 to
   12. In the CI run of commit 5f3ff46 the peaks lie at 3.176 to
   3.731 GHz at typ (the schematic gives 3.250 to 3.766 GHz), and the
   least step is 1.18, 0.93 and 1.18 % at typ, slow and fast, against
   0.5 % at least: every tap raises the frequency.

10.7 Band plan on the extracted array
   With the array's extraction in the vco bench (signoff sim, one corner a
   run) the plan moved down by 1.3 % at its bottom and 0.7 % at its top:
   2.716 to 3.202 GHz at typ, 2.643 to 3.101 at slow and 2.789 to 3.300 at
   fast, with a least overlap of 36 % and a least step of 0.83 %. The
   wiring loads the open taps most, so band 0 (all switches off) moves
   most, and its gain fell to 141 MHz/V at slow. band_margin went from
   5.9, 0.9 and 2.3 MHz on the schematic to -4.6, -9.5 and -5.3 MHz; at
   slow the room of 17.6 MHz has to hold 11.0 MHz of half step, 1.0 of
   search error, 4.0 of DC pushing and 11.1 of drift.

   The plan still covers 2.90 to 3.04 GHz with 61 MHz to spare at the top
   (slow) and 111 MHz at the bottom (fast), so it was not re-centred. Three
   attempts to win back band_margin, each a vco bench run at slow on the
   extracted array (signoff sim):

   1. Trim halves of 9.0 um (0.25 pF in all): at slow the plan rose to
      2.813 to 3.319 GHz and band 0's gain to 159 MHz/V, but the pushing
      rose to 147 MHz/V and the drift to -15.9 MHz, and band_margin fell
      to -18.5 MHz.
   2. Trim halves of 7.8 um: the vco bench at slow stopped without a
      reading (no edge crossing in one run), and the direction had
      already lost margin; not pursued.
   3. Coupling MIMs of 25.7 um (1.0 pF, from 0.8 pF), trim as drawn, in a
      copy of the array drawn and extracted the same way: at slow band 0's
      gain rose to 147 MHz/V, the pushing fell to 96 MHz/V and band_margin
      rose to -7.1 MHz, with the plan at 2.637 to 3.096 GHz. Reverted: it wins
      2.4 of the 9.5 MHz missing and takes 5 MHz off the top of the plan.

   Less trim raises every band and with it the pushing and drift that
   band_margin must hold, and more varactor coupling gains too little, so
   the array stays as drawn. band_margin is
   pending with the figures above; the fix it needs is the one that
   supply_dj needs (9.7), an oscillator with less pushing and drift.

10.8 Reference spur bench
   benches/refspur.py measures the spur in lock at 3.000 GHz (ratio 24,
   so the modulator holds still) at the slow corner with its 8 mismatch
   samples. It runs the logic's band search on the oscillator (extracted
   array, coil, core and bias), reads the trim that the logic would pick,
   and measures the lock voltage and the local gain from runs 20 mV either
   side. It then runs the reference buffer, PFD, pump, filter and window
   comparator with the tank at rest on vtune, a feedback edge from a kit
   buffer at a set delay after the reference, and searches that delay
   until C1 holds still. The spur is read from the 125 MHz tone of vtune
   (measure.periodic_tones, a DFT over whole periods with the drift taken
   out) and the measured gain.

   The first version searched with two 6-cycle runs and then 20-cycle
   runs, and at slow one sample did not balance in 5 runs: the drift falls
   faster than linearly with the delay, and short and long runs of the
   same delay read different drifts. The search now uses 6-cycle runs
   only (up to 8) and ends below 5 ps of residual; one 14-cycle run at
   that delay gives the ripple over its last 10 cycles. In two samples
   that run drifted where the short run had balanced (-80 and -85 ps of
   equivalent delay, 4 % of the up pulse): the varactor gates settle
   through 21 kohm over some 20 ns. The spur of those two samples is
   -62.2 and -64.4 dBc, beside -62.1 to -63.5 dBc for the rest.

   signoff sim at slow with 8 samples: -64.4 to -62.1 dBc against -42 dBc
   at most, gain 177 to 213 MHz/V, band 10 with trim 8 to 12, a 125 MHz
   ripple of 0.75 to 1.10 mV on vtune. One sample takes 0.6 CPU-minutes of
   oscillator runs and 1.6 to 2.1 of pump runs, 19.5 CPU-minutes for the
   eight.

11. Logic implementation
------------------------

11.1 Flow
   flow/run.sh runs the stock OpenROAD flow on the ihp-sg13g2 platform
   (flow/config.mk, flow/constraint.sdc) from a clean build/flow with the
   slow and fast Liberty corners, 35 % utilisation, a 5 % derate (early
   0.95, late 1.05) and the kit settings for the clock tree, tracks and
   fill. ref_clock is timed at 8 ns, feedback at 5.26 ns (modulus 16 at
   3.04 GHz) and state[0] at 0.613 ns (1.63 GHz). Every crossing between
   the three domains carries a set_max_delay bound from the decode's reach
   and a hold false path. The script then reads the route's violation count
   and, one corner a session, extracts the routed design again and reports
   the worst setup and hold slack.

   The flow's own 6_final.spef cannot be read back: the state[0] tree's
   buffers and nets carry brackets in their names, and 90 nets came out
   without parasitics, in the flow's final report as well. slack.tcl
   renames those objects in its own session and extracts again, with no
   net left unannotated. A first version read slack through a call that
   returns seconds and printed -0.0000 ns for a real -0.94 ns; it now
   parses report_worst_slack.

11.2 Setup slack
   Run 1 (commit 03d8d8d): no routing violation, hold +0.134 ns at slow
   and +0.090 ns at fast, setup -0.943 ns at slow and -0.176 ns at fast.
   The worst paths lay in the state[0] domain (fall_seen to fall_bits[2] at
   slow, fall_seen to rise_first over half a cycle at fast), on the bounded
   Gray-count crossing (request to fall_gray[4]) and from fraction[0] to
   the modulator's first carry register, which ran from a rising edge to
   the modulator's falling edge in 4 ns. The flow took 27.7 CPU-minutes, 21
   of them in detailed routing, which started from about 1,700 violations.

   The slow Liberty leaves no room for a gate in the state[0] domain. A
   kit flip-flop (sg13g2_dfrbpq_1) takes 0.33 ns from clock to output with
   the derate at a light load and needs 0.18 to 0.20 ns of setup. In
   OpenSTA with the slow Liberty, ideal clocks and the 5 % derate, a path
   from a flip-flop through one sg13g2_mux2_1 to a flip-flop misses
   0.613 ns by 0.17 ns, and one through two sg13g2_nand2_1 by 0.12 ns. A
   path between the two edges of state[0] needs about 0.51 ns against
   0.306 ns. The kit's clock gates (sg13g2_lgcp_1, sg13g2_slgcp_1) need a
   high pulse of 0.36 ns on CLK at slow, against 0.306 ns, so the snapshot
   cannot be frozen by gating state[0] either. The snapshot was rebuilt
   with no gate between any two registers on state[0] (the logic document,
   section 4): samples on both edges at every transition, a one shifted
   through a short chain from the release of a one-cycle arm reset, and
   capture registers clocked by the chain, which take the other edge's
   sample. The direction of the marking transition now comes from the
   held samples of state[1], so no path runs between the two edges. The
   modulator takes its fraction and integer words on its own falling edge.
   The logic bench passes unchanged (0 failures, 0 reset unknowns, worst
   snapshot error 0.97 count at both divider delays).

   The table lists the flow runs of the rebuilt logic. Each ran from
   scratch with flow/run.sh and the logic bench on the synthesized
   netlist, which gave 0 failures and 0 reset unknowns every time.

   === ============ ============ ============ ============ =========
   Run Setup slow   Setup fast   Hold slow    Hold fast    Flow time
   === ============ ============ ============ ============ =========
   2   -0.057 ns    +0.126 ns    -0.283 ns    -0.003 ns    12.8 min
   3   +0.003 ns    +0.212 ns    -0.028 ns    +0.002 ns    15.4 min
   4   +0.003 ns    +0.212 ns    -0.028 ns    +0.002 ns    15.7 min
   5   +0.004 ns    +0.211 ns    -0.028 ns    +0.003 ns    15.7 min
   6   +0.004 ns    +0.211 ns    -0.028 ns    +0.003 ns    16.7 min
   7   -0.021 ns    +0.157 ns    +0.066 ns    +0.044 ns    13.4 min
   8   +0.013 ns    +0.186 ns    -0.002 ns    +0.008 ns    13.0 min
   9   +0.022 ns    +0.212 ns    +0.071 ns    +0.042 ns    12.5 min
   === ============ ============ ============ ============ =========

   Every run was routed with no violation. The flow times are CPU-minutes
   from build/flow/flow_time.txt.

   In run 2 the tree builder gave each capture clock its own buffered
   tree, which put the capture edge 1.21 ns after its state[0] edge at
   slow, past the next sample, and hold failed there by 0.28 ns. The
   second capture register also took its input from the first one's
   clock net (-0.06 ns). Run 2 also timed the slow cells against the fast
   divider, which no die can combine, and missed hold on the state[1]
   samples by 0.13 ns. In run 3 the capture clocks are defined only once
   the tree is built, so that each stays a single net of six loads from
   its register, the second capture registers take their input from a
   third arm register, and a separate copy of the Gray count drives the
   samples. Each corner of slack.tcl now takes its own divider. Setup
   closed at both corners, the slimmest path being the Gray count into
   the samples against its 0.5 ns bound (+0.003 ns at slow). Hold missed
   by 0.028 ns at slow on state[1] into its falling sample, where the
   state[0] tree reaches the register 0.37 ns after the port and the
   divider's bit 1 with its input buffer arrives 0.29 ns after it.

   Run 4 gave the flow's repair the slow divider at both corners and
   ended with the same figures as run 3. Its log showed that the repair
   had stalled on the capture registers at -0.29 ns of setup and hold,
   where slack.tcl found +0.10 and +0.04 ns. With both corners in one
   session OpenSTA took the source latency of the generated capture clocks
   from the fast corner (0.14 ns from clock to output of the clocking
   register, against 0.33 ns at slow). In run 5 the capture clocks are
   defined only in a session that times one corner, which slack.tcl is.
   The repair then reached the state[1] sample but left it at -0.043 ns in
   its own estimate, and the routed design kept the 0.028 ns miss. Run 6
   raised the flow's hold margin from 0.05 to 0.10 ns. The repair added
   46 hold buffers instead of 29 and still stopped at the same path and
   figure, so the margin went back to 0.05 ns. In run 7 both samples of
   state[1] passed an AND with reset_n, one gate of delay. Hold then held
   at both corners, but the rising sample, whose clock has no inverter and
   comes 0.07 ns earlier, missed setup by 0.021 ns at slow. Bit 1 never
   changes at a rising transition, so only the falling sample needs the
   gate. In run 8 only the falling sample has it. Setup held at both
   corners, and the last miss was hold on the rising sample of state[1] by
   0.002 ns at slow. That check came from input delays on both edges of
   state0, which made bit 1 change after a rising transition too. A carry
   leaves bit 0 only when state[0] falls, so the bits of the ripple change
   only after falling transitions, and from run 9 the input delays count
   from the falling edge alone. Run 9 met setup and hold at both corners,
   with the Gray count into the samples as the slimmest setup path at slow. The
   flow bench run by `signoff sim signoff/dietapline.toml flow` on commit
   21e1b8f gave the same figures to the picosecond, with every flow row met
   and 14.2 CPU-minutes of flow.

   Detailed routing took 12.5 of the 15.7 CPU-minutes of run 5. It started
   from 1,425 violations and needed 16 passes, the last 12 of them on one
   or two. A copy of run 5 with the placement density lowered from 0.60 to
   0.50, the utilisation and every check unchanged, was run once outside
   build/flow on one thread. Routing started from 1,355 violations and was
   clean after 5 passes and 7.8 CPU-minutes, 10.6 for the whole flow. Its
   slack at slow was +0.001 ns for setup and -0.039 ns for hold, worse than
   run 5 at the same state[1] sample, so the density stays at 0.60.

11.3 Logic bench on the netlist
   benches/logic.py --netlist runs the bench on the flow's synthesized
   netlist (1_2_yosys.v, 4,433 cells) with the kit's cell models in Icarus,
   zero delay, so it checks function and not timing. The netlist keeps no
   parameters and no inner names, so only the default waits run, and the
   bench reads the sequencer's state from the status register (one
   reference cycle late), the band from the tap code and a retry from a
   lock wait followed by a return. It runs the reset test and 33 cases
   (18 of the 72 sweep cases at the band boundaries, the three channels,
   retune, reference loss, relock, slip, override, both impossible targets,
   three near misses and drift) in 2.6 CPU-minutes, and prints the cases
   left out with their reason: the other 54 sweep cases for CPU time, the
   snapshot test (it drives the frequency counter alone, which the flat
   netlist does not hold) and the trim replica check (its counts are
   internal). In the first netlist run a 4-bit count of the tap code came
   out signed (band 12 read as -4); the cast is now unsigned. Against a
   full RTL run, band, trim, lock times and flags match in 31 of 32 cases;
   the relock time differs by the probe's 8 ns lag.

11.4 Planted faults
   Four faults are planted in CI, each a patch to a copy of the project:
   the pump's cascode bias (pump_mismatch), the loop filter's R1 wiring
   (phase_margin, a row of the model), half the logic's trim step
   (logic_bench), and a tap switch's gate via left out of the drawn array
   (LVS in the tap array's configuration). The CI run of 5f3ff46 caught all
   four. The filter fault reruns the model bench at every corner, about 40
   of that run's CPU-minutes.

   The logic fault still applies to the rebuilt snapshot (git apply
   --check on a scratch clone of the final RTL), and the logic bench
   reported 61 failures on the patched copy.

11.5 CI time
   The CI run of 5f3ff46 took 234 CPU-minutes of sign-off, 66 minutes on 8
   cores, against a budget of about 150. The logic bench alone took 6.0
   CPU-minutes there, where the same bench took 3.1 in the runs of earlier
   commits, so about half of the rise is the host. The rest is the
   extracted array in the vco, model and loop benches, the reference spur
   bench (19.5 CPU-minutes for its eight samples) and now the flow. The
   settling run was not shortened: the frequency error read from that
   run's residual over the microsecond before cycle 360 is 20 ppm at slow,
   against 13 ppm before cycle 440, so a shorter run would leave settle at
   its limit.

   The CPU time differs by up to a factor of two between hosts of this
   kind, so it was measured again on the host of this change. A whole
   sign-off of commit f794ced in a clean clone (both configurations, five
   cores, at lower priority, outside .ci/run) took 148.7 CPU-minutes and 50
   minutes wall, 148.3 of them for the synthesizer with its three faults
   (21 minutes wall for the faults). Its figures equal the worst-corner
   figures of the CI run of 5f3ff46. That commit still held the first
   flow settings. The rebuilt logic routes in about 14 CPU-minutes of flow
   against 27.7 (section 11.2).

   The CI run of da52ffa on the same host, with the rebuilt logic and the
   default of eight cores, took 165 CPU-minutes of every child of .ci/run
   and 43 minutes of sign-off wall: 14.3 CPU-minutes of flow, 29 minutes
   wall for the rows and 14 for the faults. That is more than the run of
   f794ced on five cores, although the flow took half as long. The two runs
   were not compared bench by bench, so where the rest went is not known.
   The run stays over the budget of about 150. The CI run of 857c31c,
   whose synthesized logic and figures equal those of da52ffa, took 151.6
   CPU-minutes and 41.7 minutes of sign-off wall on the same host, so the
   same work varies by about 8 % from run to run here.
   Two attempts are on record: the flow (27.7 to 14.3 CPU-minutes) and the
   settling run, which cannot be shortened (above). What is left is the
   filter fault, which reruns the whole model bench at every corner for
   one row, and the loop bench's alignment runs.

   *Bench profiles.* The loop, vco and model benches were run alone with
   DIETAPLINE_JOBS=1, and every ngspice process was timed (user plus
   system CPU). The typ runs were made on 4e8487a, and the slow loop runs
   on 9b04e79 (before) and on b63f0f5 with the change (after), which
   differ only in the supply bench. The fast corner and a whole sign-off
   were not run. Loading the kit's models costs 0.16 s of CPU a process
   on IHP (a deck with the header, the cells and one operating point), so
   merging processes saves nothing worth a change. The same deck took 4
   to 10 % less CPU in the second typ run of the loop bench than in the
   first, and up to 20 % less in a pair of short runs made under
   different load, so a saving shows only where runs were removed.

   The following table gives the loop bench's ngspice CPU at typ by
   phase, in seconds.

   ================== ========================= ======= =======
   Phase              Runs                      Before  After
   ================== ========================= ======= =======
   Band search        13 bands, then 4          34.0    13.8
   Tuning fit         5 points, then 4          12.8    10.2
   Load, pump, filter 3                         2.9     2.8
   Alignment          2 (first misses, below)   6.7     6.5
   Settling run       1, 440 cycles             534     511
   Aim runs           2                         121     109
   Transistor run     1, 10 cycles              270     252
   Total              -                         982     905
   ================== ========================= ======= =======

   The band is now found by bisection over the bands' frequencies at
   0.575 V, one band a process, and the chosen band's 0.575 V point
   serves as one of the fit's five points. The search raises an error when
   the measured frequencies do not rise with the code. It removes 10 or
   11 oscillator runs a corner, 23 s of CPU at typ and 22 s at slow. Every
   printed figure of the bench (all 20) is equal to six digits before and
   after, at typ (band 5) and at slow (band 7, three bands searched). The
   bench took 14.0 and 13.7 CPU-minutes at slow before and after, 501 and
   504 s of them the settling run, 86 and 83 s the aim runs and 207 and
   209 s the transistor run. Rerun at slow on e64927d with the change, the
   bench took 13.9 CPU-minutes and met every row. Its figures moved with
   the bias filters of 33a5071 (settle 11.5 ppm against 4.0), which no
   run before the change covers.

   Nothing else in the loop bench is waste. The first alignment run misses
   its target by 0.77 ns because its first guess takes the feedback's
   phase as fixed until the paired edge, while the divider runs on the
   reset word (23 against 23.68) and the tuning node sags toward the
   preset. The second run lands within 23 ps. A run costs 3.3 s, less
   than a model of that drift would be worth. The first aim
   run measures how far the whole top's oscillator lies from the
   oscillator bench's fit (9.37 MHz off at 0.542 V at typ, about 1 MHz
   more than the fit gives), so it cannot be left out, and the second
   meets the 1 MHz tolerance. Restricting the settling deck's saved
   vectors to those it writes gave the same 6659 time points and the same
   CPU within 1 % on a 200 ns copy, so it was not kept. About a quarter of
   that deck's steps sit at its 100 ps limit, so a longer limit could
   save at most about a tenth of the run, against a settle figure that
   depends on picoseconds of phase, and it was not tried.

   *Settling run time steps.* The loop bench was run alone at slow on
   bdcc54a with DIETAPLINE_JOBS=1 and took 16.8 CPU-minutes: 610 s for the
   settling run, 51 and 48 s for the aim runs, 274 s for the ten transistor
   cycles and 28 s for the rest. The settling run takes about 3.7 Newton
   iterations a time point, a quarter of its 125000 time points are
   rejected, and four fifths of its CPU goes to the PSP model and the maths
   library it calls. Its short steps have three sources. The main one is
   that ngspice lowers trtol from 7 to 1 in every deck that holds an XSPICE
   'A' device (the bridges and d_cosim here), which shortens the steps
   round the pump's switching and the reference buffer's edges. The others
   are the four breakpoints a cycle of the reference pulse source and the
   two of the word bridge, each followed by a step cut to a tenth, and the
   100 ps limit between the edges. On a 0.6 us copy of the deck, a
   reference source without breakpoints took 1 % fewer iterations and a 200
   ps limit 4 % fewer.

   The following table gives the whole settling deck of that run, rerun by
   hand with one change each, two runs at a time, with the figures read
   from it as the bench reads them.

   ===================== ====== ========== ============ ============
   Deck                  CPU s  settle_ppm lock_error % step_error %
   ===================== ====== ========== ============ ============
   As in the bench       581    11.49      12.70        2.81
   Print step 9 ps       575    5.41       12.96        2.83
   Step limit 200 ps     538    0.39       12.97        2.89
   Step limit 300 ps     541    0.77       13.30        2.79
   set xtrtol=3          401    2.53       12.92        2.90
   set xtrtol=7          301    4.57       10.93        3.41
   ===================== ====== ========== ============ ============

   The unchanged deck gives the bench's figures to six digits. The print
   step hardly touches the step control (468518 iterations against 468204),
   yet it moves settle by 6 ppm. The figure is read from two feedback edges
   1 us apart, so 1 ps at either end is 1 ppm, and in the unchanged run the
   same reading taken one to eleven cycles earlier gives 4.1 to 22.7 ppm.
   The settle figure is therefore resolved to about 10 ppm, not to 1 ppm,
   and every change to the settling run moved it by more than 1 ppm. No
   change was kept. With xtrtol at 3 the run takes a third less CPU and
   keeps lock_error and step_error within 0.3 points, but the phase spread
   over the last microsecond doubles (12.7 against 6.5 ps), so the looser
   control adds noise of its own. Leaving out the first aim run and
   starting the transistor run at the earliest delay would save about 70 s
   together, 7 % of the bench, and were not tried.

   A straight-line fit of the phase residual over the same last
   microsecond, against the reference edges, reads the unchanged run's
   frequency error as 14.9 ppm (6.4 ps rms about the line), the 9 ps print
   step 10.6, xtrtol=3 16.7 and the 300 ps limit 0.4. The two-edge reading
   of 11.5 ppm is therefore not far from the fit, but both move by more
   than 10 ppm with the solver's settings, and the scatter of the two-edge
   reading (up to 22.7 ppm one cycle earlier) reaches the row's limit of
   20 ppm. How the settle figure is read, and how far the settling run's
   tail is numerical, is left for the loop-gain work, which changes the
   settling run anyway.

   The vco bench took 7.6 CPU-minutes at typ in seven processes: the 130
   tuning and pushing points in one process (342 s), the tank impedance
   (3.3 s), two start-up runs (32.6 and 34.9 s) and the lowest-gain band
   at three temperatures (41.2 s). Each point feeds a printed figure. The
   start-up runs could not be shortened, because the tank reached 90 % of
   its swing at 61.5 ns and its amplitude still grew until the end at
   120 ns (a 100 ns run would read 61.36 ns against 61.53). Since the
   feed gate's filter of section 12.7 the tank starts in about 185 ns, and
   the start-up runs last 0.3 us.

   The model bench took 10.4 CPU-minutes at typ, 6.4 of them in the noise
   runs. Its block runs took 3.95 minutes: the staircase of the 13 bands
   (172 s), the pump sweeps (22.2 s), the filter response (5.4 s), the
   preset run (10.2 s), the divider (12.9 s) and the static pushing
   (14.4 s). Each is one process and feeds printed figures. Each of the
   pump's 48 sweeps takes about 700 iterations for its eight points. One
   nested sweep a pump state, with the trim code from one source through
   behavioural bit sources, took 16.2 s against 23.4 s, but moved the
   currents by up to 0.1 % (the solver's relative tolerance), which
   shifts the mismatch figures, so it was not kept. The bench was not
   changed. The filter fault still reruns the whole bench at every corner,
   noise runs included, for a row that reads only the block runs.

   *Fourth round.* The loop, vco, model and supply benches were each run
   alone at slow on bdcc54a with DIETAPLINE_JOBS=1, in clones of their own,
   and cut where a before-and-after run showed the figures held.

   ========== ============= ============ ==================================
   Bench      Before (min)  After (min)  Change kept
   ========== ============= ============ ==================================
   loop       16.8          16.8         none (above)
   vco        9.0           9.0          none
   model      11.0 to 11.7  9.2          shorter steps where the readings
                                         allow (section 9.8)
   supply     6.5           4.6          ripple runs at fixed 8 ps steps,
                                         band search on the static runs
   ========== ============= ============ ==================================

   The vco bench's tuning points (311 s of its 540 s at slow) cannot be
   taken from a staircase of control steps as in the model bench, whose
   readings lay 1.0 to 4.6 MHz above the separate points at fast, growing
   with the control voltage. The points themselves are not fully settled
   (a 30 ns run of band 0 at 0.40 V read 0.57 MHz lower than the 2.5 to
   6.5 ns window), and most of their steps sit at the 6 ps limit, where
   the trapezoidal rule reads about 2.3 MHz low, so a shorter run or a
   longer step moves the band edges by more than 0.5 MHz. In the start-up
   runs the 1 uA noise source sets a breakpoint every 50 ps, which makes
   half of their steps. With the noise applied only from 60 to 170 ns the
   bench took 12 % less CPU at slow with every figure equal (start-up
   188.63 against 188.66 ns), but at fast both start-up runs stopped with
   "timestep too small" at 237 and 243 ns, so the change was not kept.

   The CI run of 05f5b71, with these cuts, took 212.6 CPU-minutes of every
   child of .ci/run and 50.3 minutes of sign-off wall, against 193.8 for
   753cfec. The loop bench, which it did not change, took 16.4 to 23.9
   CPU-minutes a corner there against 13.6 to 17.9, and the logic bench
   3.65 against 3.22, so the host ran about a fifth slower in that run. The
   supply bench's sine runs took 2.6 to 2.7 CPU-minutes a corner against
   3.4 to 4.3 even so. The budget of about 150 stays out of reach on this
   host with the present benches, and stands in the pending list. The CI
   run of 9b0d82d, whose rows equal those of 05f5b71, took 245.0
   CPU-minutes and 58.9 minutes of wall, its loop bench 20.8 to 25.9
   CPU-minutes a corner.

11.6 Release runs
   `signoff run --release` was run once on each configuration, on a clean
   clone of commit f773770 (before the flow bench) with two cores. Their
   last lines:

   - tap_array: ``SIGNOFF PASS tap_array: 6 passed; not applicable: lef,
     rebuilt, goals``.
   - dietapline: ``FAIL spec 17 of 28 items passed``, ``PASS faults 3 of 3
     items passed``, and ``SIGNOFF FAIL dietapline (not signed off): 2
     passed; failed: spec; not applicable: logic, liberty, arcs,
     reference, rebuilt, goals``. Under the release bars every pending row
     fails: supply_dj, bandwidth_low and band_margin, and route,
     setup_slack and hold_slack, which had no flow bench in that commit.
     The loop bench at fast gave no value (lock_corners, lock_count,
     settle, agreement, lock_correction): it ran at the lowest priority
     beside a CI run and hit that commit's 40-minute limit, now 60. The
     other figures equal those of the CI run of 5f3ff46.

   No release can be cut while rows stay pending without an out_of_reach
   record in the limits.

11.7 Status crossing and snapshot skew
   reference_lost reached bus_read_data[13] through loss_of_lock with no
   synchroniser. The status bit now takes it through the sequencer's
   two-stage synchroniser (lost_sync), and only the loss_of_lock port
   still takes it directly, because a stopped reference leaves the status
   register without a clock. The SDC bounds the flag into lost_sync and
   into the port.

   The bounds on state[3:1] used to limit each path's own delay and
   ignored the latency of the state[0] tree. They are now input delays on
   the falling edge of state0 from the divider's own delays, so the routed
   slack at the six samples of state[3:1] is the decode's margin against
   the tree. slack.tcl prints it as the snapshot skew slack
   and run.sh prints the worst of both corners (snapshot_skew_slack_ns).
   The divider's delays came from the divider deck of the model bench run
   alone at slow and at fast on a scratch copy of the project, outside CI.
   The following table gives the delay from the state[0] transition to
   each bit. The slow run reproduced the 188 ps a cell of the model bench.

   ===== ======= =======
   Bit   Slow    Fast
   ===== ======= =======
   1     190 ps  103 ps
   2     394 ps  209 ps
   3     556 ps  284 ps
   ===== ======= =======

   The two edge domains of the snapshot must take the release of the arm
   reset at adjacent transitions. slack.tcl measures the release at the
   first register of each domain against its clock, and run.sh fails when
   the two lie more than 0.1 ns apart (arm_release_skew_ns). In runs 2 to
   9 they lay at most 0.041 ns apart at slow and 0.022 ns at fast. In run
   9 the snapshot skew slack was +0.101 ns for setup and +0.071 ns for hold
   at slow, and +0.212 and +0.042 ns at fast.

   slack.tcl now also lists minimum pulse width violations, and run.sh
   fails on any (pulse_width_violations). In run 2 one falling-edge
   register of the snapshot saw a low pulse of 0.31 ns against 0.32 ns at
   slow, from the slew of its clock inverter. Runs 3 to 9 listed none.


12. Supply-immune oscillator core
=================================

The feeds were rebuilt as short, wide sources under thin cascodes from a
cascoded replica, with both gates filtered to the supply (DR-26). The runs
below are transients of the oscillator bench circuit (bias block, coil,
extracted tap array, code filters, core and CML buffer) made outside CI
while the core was sized, with a 10 mV, 10 MHz sine on the supply and on
the code sources, and the deviation read cycle by cycle from the tank's
zero crossings.

12.1 Cascode bias from a plain diode
   The first cascode gate came from a long PMOS diode on 12.5 uA. It
   tracked the cascode's own gate voltage so loosely that the feed
   sources had 0.32 V of drain voltage at slow and 0.11 V at fast, where
   they reached the edge of saturation. A copy of the cascode at its own
   density under 18 kohm now sets the sources' drains 0.22 V below the
   supply at every corner (0.20 to 0.24 V at slow, 0.14 to 0.18 V at fast
   over the swing), and the cascode keeps at least 0.18 V at the top of
   the swing at slow.

12.2 Cascode capacitance against the tank
   With 120 um cascodes and their gates on the supply, band 12 at slow
   moved by +37 MHz/V at 10 MHz where the static step read -7. Holding
   the bias block, the CML buffer, the code lines or the array's supply
   pin ideal changed this by at most 1.2 MHz/V, so the core itself was the
   path. With the gate on the supply the ripple moves the cascode's drain
   capacitances against the fixed tank. Holding the cascode gate to ground
   instead put the ripple across the sources (-35 MHz/V, and -50 at
   0.75 V), and a 640 by 1 um source made it -91. A divider that holds
   the gate halfway gave -4.7 MHz/V at slow but -49 at typ and -87 at
   fast. Halving the cascode to 60 um took band 12 at slow from +39 to
   +22 MHz/V at 0.75 V, with -11 at fast and -2 at typ, and was kept (64 um
   with the larger feeds of 12.5).

12.3 Start-up through filtered gates
   The first filters (10 pF on the feed gate, 5 pF on the cascode gate,
   both parked at the supply) had to be slewed by the mirror's 50 uA and
   the cascode branch's 12.5 uA, and the tank did not start within the
   120 ns of the vco bench's start-up run at slow or at fast. The filter
   capacitors are now 2 pF each (with the feeds' 3.6 pF of gate), the
   cascode gate is parked at ground and rises only 0.3 V, and the bypass is
   a pair of switches on the feed gate, since a single PMOS has little
   drive halfway up the supply. The tank starts in 55 to 67 ns, and an
   0.6 us run at slow and at fast showed no frequency step when the bypass
   opens (0.59 and 0.40 us after enable).

12.4 Least swing at slow
   With 320 um feeds the least amplitude at slow was 0.299 V against
   0.30 V. The feeds are 340 um (1.06 mA each), which gave 0.313 V.

12.5 Bias current on the supply
   The bias block moved every output current by 5.5 % over 1.14 to
   1.26 V, and at fast the static pushing of band 0 was -47 MHz/V, of which
   the bias block gave -49 (about -18 through the varactor bias, the rest
   through the core's current). With the bias on an ideal supply it read
   +1.8. The drain of the beta multiplier's degenerated device followed the
   supply, and a cascode on it leaves 2 % (vbias_var 0.035 V/V). PMOS
   mirrors four times longer took off another 0.6 % but tripled the bias
   start-up time (0.93 to 2.7 us), so they were not kept.

12.6 Cascode width and well
   The used bands at slow (6 to 11) moved most at the low end of the
   control range: +39 MHz/V on band 7 at 0.40 V with 64 um cascodes, about
   4.4 ps p-p by itself. Four variants were run on that point and on band 1
   at 0.75 V at fast, the worst used point there:

   ===================================== ============ ============
   Cascode                               slow, b7     fast, b1
   ===================================== ============ ============
   64 um, well on its source             +39.0        -20.6
   64 um, well on the supply             +34.8
   64 um, well on a filtered node        +18.3        -53.5
   40 um, well on a filtered node        +1.0         -56.1
   40 um, well on its source             +19.0        -24.6
   48 um, well on its source             +27.7        -22.0
   ===================================== ============ ============

   A well held quiet removes the drain junction's share, but the ripple
   between the cascode's source and its well then moves its threshold and
   puts the ripple across the feed source, which at fast turns it into
   amplitude. The 40 um cascode with its well on its own source gave the
   least worst case, but in the vco bench at slow it left 0.2955 V of
   least swing and up to -67 MHz/V of static pushing, because it ran out
   of headroom at the top of the swing. A feed twice as wide with 0.16 V of
   drain voltage lost more swing (0.285 V). 48 um keeps 0.304 V on bands 1
   to 4 at 0.40 V and was kept.

12.7 Bias-node noise at fast
   With the bias nodes in the budget through their measured sensitivities
   (section 8), the model bench at fast gave 2.19 ps rms against 1.5: the
   feed gate alone 1.55 ps, since it moves the oscillator by 795 MHz/V at
   DC and 812 MHz/V at 10 MHz there (139 and 168 MHz/V at slow), and the
   cascode gate 0.76 and the varactor bias 0.62 ps. Their filters had
   corners near 170, 220 and 600 kHz, so the nodes' noise passed around the
   loop's crossover, where the loop no longer removes the oscillator's
   noise. The feed gate's filter is now 470 kohm and 10 pF (about 25 kHz
   with the gates), the cascode gate's 620 kohm and 5 pF, and the varactor
   bias's 400 kohm and 2.5 pF (160 kHz). The core's bypass is held about
   0.9 us, and the varactor bias got a PMOS bypass of its own for about
   1.3 us, so vbias_var settles in 1.5 us after enable in the bias deck
   (2.5 us before). The bias deck's power-down current, read 1.9 us after
   enable falls, rose from 0.02 to 0.36 uA, because the slow delay node
   still holds its inverter halfway then. It falls to leakage as the node
   discharges.

12.8 Supply bench on bands that carry no channel
   The first supply bench picked the two bands of worst static pushing
   among all thirteen. At fast these were bands 11 and 5, and band 11 (3.29
   to 3.35 GHz there) gave 4.06 ps p-p, although no channel of 2.90 to
   3.04 GHz can lock on it. The bench now takes the static step only on the
   bands that the search picks for 2.90 and 3.04 GHz, with their
   neighbours for a retry, and picks among those (3.28 ps p-p at fast,
   2.24 at slow on the core of 12.6).

12.9 Ripple runs under step control
   The supply bench's sine runs took their steps from ngspice's error
   control with a 6 ps limit. The step then follows the ripple's phase, and
   the trapezoidal rule's phase error, which depends on the step, moves with
   it and reads as a false tone at the ripple frequency. At slow, band 7
   read 22.0 MHz/V at 10 MHz under the control, 24.8 with a 9 ps limit and
   23.0 with 12 ps, where fixed steps of 4, 6 and 8 ps read 21.3, 21.2 and
   21.1. Band 10 read 16.2 against 14.8 at a fixed 8 ps, and at fast band 5
   read 16.6 against 20.9, so the row was about 14 % optimistic there. The
   sine runs now take fixed 8 ps steps (a trtol of 1000 holds every step at
   the limit), which also costs a third less CPU. supply_dj_bands moved
   from 2.54 to 2.45 ps p-p at slow and from 2.12 to 2.41 at fast. The
   recorded sweep (doc/data/supply_sweep.csv, bands 6 to 9 at slow) was
   made before the change, under the error control. The model bench's tone
   run still reads its 10 MHz supply tone and the bias nodes' tones under
   the error control at 50 steps a cycle. At 35 steps a cycle its supply
   pushing moved by 16 % (section 9.8), so it carries the same error, and
   it takes fixed steps next.

13. Varactor and drift
======================

The runs below were made outside CI in copies of bd409fb with the cascoded
core, each bench at one corner with two jobs. Unless stated, the tap array
is its schematic with the estimated wire loads, since the drawn array still
holds NMOS varactors.

13.1 PMOS varactor on the cascoded core
   Each varactor was made a sg13_lv_pmos with rfmode=1 (w 96 um, l 0.2 um,
   48 fingers) with source, drain and well on vtune, and its gate biased
   from a PMOS replica (w 1 um, l 0.2 um) whose source and well sit on a
   long NMOS diode (w 1 um, l 10 um), as in the attempt of the corner
   crossings, section 4. The vco bench gave the figures below.

   ======================= ========= ========= =========
   Figure                  typ       slow      fast
   ======================= ========= ========= =========
   band (GHz)              2.819 to  2.759 to  2.882 to
                           3.307     3.218     3.400
   overlap_min (%)         53.2      38.9      59.5
   step (%)                0.86-1.18 0.70-1.19 0.95-1.20
   abs gain (MHz/V)        190-242   145-191   235-286
   local gain ratio        1.81      3.11      1.46
   amplitude_min (V)       0.394     0.330     0.406
   pushing_max (MHz/V)     41.1      21.4      17.5
   DC pushing (MHz)        5.1       3.0       2.1
   drift at mid (MHz)      -12.7     -14.1     +1.2
   room (MHz)              22.5      14.4      31.4
   half step (MHz)         12.3      9.7       13.9
   band_margin (MHz)       -8.6      -13.4     +13.2
   ======================= ========= ========= =========

   The NMOS array as built gives -4.1, -7.4 and -1.3 MHz, so the change
   was not taken into the product. vbias_var runs from 0.12 V at -40 C to
   0.32 to 0.35 V at 105 C. A small-signal sweep of one varactor at 3 GHz
   with its gate at that bias puts the middle of the C-V step at 0.56,
   0.60 and 0.68 V at typ and -40, 27 and 105 C, at 0.60 and 0.71 V at ss
   and -40 and 105 C, and at 0.52 and 0.64 V at ff. The NMOS diode under
   the replica follows the NMOS corner as the replica follows the PMOS
   corner, so the bias hardly moves with process (0.116 V at ss, 0.125 V
   at ff, both at -40 C), and the step moves with the PMOS threshold. At
   slow it sits near 0.71 V, so the mid preset (0.546 V) falls in the flat
   part of the curve and the room to the high-frequency end is 14.4 MHz.

13.2 Drift from the core current
   An earlier split of the drift, read 6 ns after the kick, gave -13 to
   -16.5 MHz at every corner with an ideal 50 uA core current. It was read
   inside the envelope's settling (section 14) and is replaced by the runs
   below. Band 0 was run at the mid preset at -40 and 105 C in the vco
   bench's settled form (80 ns, 160 ns where that had not settled, read over
   the last 10 ns) on the extracted array, in a copy outside CI (the cells
   of 9dd84f2, the decks of 19b4b2e).
   Each run removes one more cause than the one before: run 1 is as built
   with the coil's Q at 12 when cold and 10 when hot, run 2 holds the coil's
   Q at the corner's value, run 3 also holds vbias_var at its running value
   at the corner's own temperature, and run 4 also feeds the core from an
   ideal current equal to the bias block's at that temperature. The drift
   of each run (MHz) and the shares that follow are given below.

   ============================== ====== ====== ======
   Run or share                   typ    slow   fast
   ============================== ====== ====== ======
   1 as built                     -7.3   -20.2  +22.2
   2 coil held                    -11.5  -14.2  +15.5
   3 and vbias_var held           -47.0  -50.2  -15.0
   4 and core current held        -1.2   +4.6   +0.6
   coil share (1 less 2)          +4.2   -6.0   +6.7
   varactor bias share (2 less 3) +35.6  +36.0  +30.5
   core current share (3 less 4)  -45.8  -54.8  -15.6
   ============================== ====== ====== ======

   The bias block's core current rises from 34.0 to 75.3 uA over the range
   at typ (27.2 to 62.6 uA at slow, 42.4 to 91.1 uA at fast), and vbias_var
   falls from 1.055 to 0.852 V at typ. The drift is therefore the small
   difference of two terms of 15 to 55 MHz, one from the rising current and
   one from the falling varactor bias, whose balance differs at each
   corner. With both held, the oscillator drifts by only -1.2 to +4.6 MHz,
   so the core and the passive tank contribute little at a constant current.
   The coil's own share is 4 to 7 MHz, of a sign that follows the corner,
   because its loss also moves the swing. +10 % of core current moved the
   settled frequency by -5.9, -2.2 and -7.3 MHz at -40 C (swing +5 to +8 %)
   and by +0.2, -2.1 and +6.1 MHz at 105 C (swing -0.4 to -14 %) at typ,
   slow and fast, so at 105 C more current lowers the swing at every
   corner and the core is headroom-limited there. A core current of about
   zero temperature coefficient with a varactor bias that holds over
   temperature is the combination these runs favour, and it is the next
   design step.

13.3 Drawn PMOS varactors
   layout/tap_array.py was redrawn with the kit's pmos PCell for each
   varactor in an n-well of its own with an ntap1 tie on vctrl, in a copy
   outside the product. DRC was clean, LVS matched (20 devices, 42 ports),
   the layout fault was still caught, and tap_step was 1.18, 0.96 and
   1.19 % at typ, slow and fast (1.18, 0.93 and 1.18 % with the NMOS
   array), with the cell's outline unchanged (66.0 by 193.8 um). Magic's
   rules for this kit model no n-well to substrate capacitance, so the
   extracted vctrl carries no capacitance to ground, where the real well
   adds tens of femtofarads beside the 0.45 pF filter capacitor. The drawing
   goes into the product together with the varactor of 13.1.

14. Settled oscillator readings
===============================

The batch runs of the oscillator start from a 0.7 pC kick and are read from
2.5 to 6.5 ns. Away from the corner's own temperature the kick leaves the
envelope far from its own swing, and the gates' self-bias and the feeds set
an amplitude mode that takes 20 to 150 ns to settle, while the frequency
follows the swing. The drift points are therefore run in a settled form.

14.1 Settled reader
   Each cycle's amplitude is half its peak-to-peak value, with each peak
   refined by the parabola through its sample and the two beside it, since
   at 50 samples a cycle the bare samples miss a peak by up to 0.2 %. A run
   is read over its last 10 ns, about 29 cycles, only where the cycle
   amplitudes spread by less than 0.2 % of their mean, and otherwise it is
   run again at twice its length, at most twice (80, 160 and 320 ns). A
   run that has still not settled fails the bench. The settling time
   printed is the start of the first cycle from which the envelope stays
   within 0.1 % of the window's mean. A change of the kick from 8 to 5.5
   and 6.2 mA at slow and 105 C moved the envelope's settling by less than
   1 ns, because the mode is excited by the bias network's start from its
   non-oscillating operating point, not by the kick's size, so the runs
   keep the kick and take the time instead.

14.2 Early readings
   The same runs read in the batch window show the early reading's error.
   At the corner's own temperature it is +0.15 to +0.61 MHz at slow, and
   -11.1 MHz at fast, 105 C, 1.14 V. Away from it, band 0 read up to 18 MHz
   low at fast and 105 C. The tuning points, and the oscillator readings of
   the model, loop, refspur and supply benches, still use the early window,
   because settled runs at every point would take about four times the
   tuning runs' CPU time. The vco bench prints the tuning point's error at
   f(mid) against its settled run at every corner and crossing
   (tuning_error_mhz), and the pending list carries it.

14.3 Start-up at slow and -40 C
   At slow_cold the tank starts about 0.34 us after enable, after the
   0.3 us window. The start-up reader now also requires the envelope's peak
   to lie within 2 % of its value 20 ns earlier, and a start that has not
   ended gets one run to 0.9 us. In that run trap at 15 ps steps stopped on
   a time step at 0.42 us, while the envelope swung from 0.65 to 0.24 V and
   back. Gear at 15 ps and trap at 6 ps both ran through, with the start at
   378 and 373 ns and within 1 % of each other at the end, so the longer run
   uses trap at 6 ps (about 7 CPU-min a band).

14.4 Sign-off time-outs
   CI runs of e75251d and ec230d5 stopped on the vco bench's time-out of
   45 min at two of the three corners, and the first also on the model
   bench's 30 min at two, while other runs shared the host. In the second,
   the vco bench at slow printed 34.9 CPU-min against 18.3 alone, so its
   time-out was raised to 90 min. The CI run of e872ebf, alone on the host
   but for two processes of a stopped run in its first ten minutes, then
   passed the vco bench at every corner (35.6, 30.0 and 42.6 CPU-min at
   typ, slow and fast) but stopped on the model bench's 30 min at fast,
   where typ had taken 25.5 CPU-min and 28 min of wall against 9.2 CPU-min
   alone. With eight runs at once this host gives each about a third of the
   speed of a run alone. The time-outs of the model, loop and supply
   benches were raised to 75, 90 and 40 min from that run's wall times.

15. Core current and varactor over temperature
==============================================

The runs below were made outside CI in copies of e75251d, on the
extracted tap array, band 0 at 0.575 V in the vco bench's settled form
(coil_q 12, 11 and 10 at -40, 27 and 105 C, 80 ns read over the last
10 ns). None of the changes is in the product yet, because the vco, model,
supply and loop benches have not been run on them together.

15.1 Core current of about zero temperature coefficient
   ibias_vco was made the sum of two currents under the oscillator
   branch's cascode. A threshold reference (an NMOS Vgs across 90 kohm of
   rppd in a loop with its own start-up) gives about 38 uA at typ, falls
   by about a quarter from -40 to 105 C and moves only about 2 % with
   process, because a higher threshold at ss meets a higher rppd at wcs.
   A copy of 0.27 of a beta multiplier unit adds about 13 uA, whose rise
   cancels that fall. Every other output of the bias block stays on the
   beta multiplier and was unchanged at typ to the printed digit. DC runs
   of the bias block gave the currents below (uA at -40, 27 and 105 C) and
   their supply coefficient over 1.14 to 1.26 V.

   ====== ===================== ===================== ========== ==========
   Corner As built (uA)         Summed (uA)           As built   Summed
                                                      (%/V)      (%/V)
   ====== ===================== ===================== ========== ==========
   typ    34.0, 50.6, 75.3      51.0, 51.6, 51.2      16 to 19   12 to 13
   slow   27.2, 41.4, 62.6      48.2, 48.9, 49.0      18 to 21   13 to 14
   fast   42.4, 62.0, 91.1      54.7, 55.1, 53.8      15 to 17   12 to 13
   ====== ===================== ===================== ========== ==========

   Ideal currents of 38, 50 and 62 uA set the window for the level: at
   105 C slow needs about 44 uA for a swing of 0.30 V, while at fast the
   swing stops rising above about 62 uA, so the fast current may be at
   most about 1.4 times the slow one. With the summed current, +10 % of
   current raised the settled swing by 3.3 to 3.7 % at -40 C and by 1.8 to
   2.9 % at 105 C at every corner (1.9 % at fast, 105 C, 1.14 V), so the
   core is current-limited everywhere, and the least swing at slow is
   0.324 V at 105 C. The drift of band 0 at 0.575 V (105 C less -40 C) is
   given below.

   ========================================= ====== ====== ======
   Drift (MHz)                               typ    slow   fast
   ========================================= ====== ====== ======
   as built, bias block's current            -7.3   -20.2  +22.2
   summed current, vbias_var from the block  +36.0  +18.1  +47.0
   summed current, vbias_var held            +3.6   -3.3   +12.8
   ========================================= ====== ====== ======

   With vbias_var held the drift is small at typ and slow and +12.8 MHz at
   fast, so the cores are within about +-8 MHz of one another. The NMOS
   varactor bias's slope, set against the rising current, now adds 32 to
   34 MHz at every corner and must be set again. Three references were
   tried before and not kept: a beta multiplier on rsil (+0.31 %/K) cut
   the rise only from +82 to +22 %, because a multiplier in moderate
   inversion follows neither 1/R nor 1/R^2, and its process spread was
   0.78 to 1.30 of typ; the same multiplier with a wider pair left its
   start-up kick partly on until the sense device was scaled, and then
   rose more; an rsil multiplier less a copy of the rppd one gave zero
   slope with the same spread.

15.2 Drawn PMOS varactors with their wells
   layout/tap_array.py was redrawn again with the kit's pmos PCell for each
   varactor (w 96 um, l 0.2 um, 48 fingers) in an n-well of its own, tied
   to vctrl by an ntap row 0.8 um above the active area (the ntap's nBuLay
   must stay 0.5 um from P+ active, rule NBL.f). signoff/tap_array.toml
   passed: DRC clean, LVS 20 devices and 42 ports, the layout fault
   caught, tap_step 1.18, 0.96 and 1.19 % at typ, slow and fast, outline
   unchanged. Magic extracts no well capacitance for this kit, so the
   wells' junction is estimated from the kit's isolbox junction model
   (ddnwpsub, the only n-well to substrate model with area and perimeter
   terms): 72.8 fF for the two wells (125.1 um2 and 66.2 um each) at
   0.575 V, +5 and -4 % over the lock range. The svaricap's well diode
   gives 1.6 times as much, so the figure is a low estimate. It adds 8 to
   14 % to the 0.87 pF on vtune beside C3 and the varactors. With the gate
   at the NMOS bias (0.96 V) the PMOS array moved band 0's peak by only
   -4.7 MHz from 0.40 to 0.75 V on the coil model, against +112.7 MHz for
   the NMOS array, so the drawing waits for a PMOS bias near ground, as in
   13.1.

16. The band held over temperature
==================================

The runs below were made outside CI in copies of 8210255 that carry the
summed core current of 15.1, the drawn PMOS varactors of 15.2 and a new
varactor bias, on the extracted tap array. Drift figures are band 0 in
the vco bench's settled form with the coil following the temperature.
None of it is in the product, for the reason given in 16.4. The cells and
bench changes of these runs are kept on the branch pmos-varactor.

16.1 Varactor bias with a set temperature slope
   The PMOS varactor's C-V step lies one PMOS threshold above its gate,
   so vbias_var is taken one replica VSG below a node var_top, and the
   PMOS corner cancels. var_top is an NMOS diode plus a current across
   rppd. With the beta multiplier's current alone the step rises with
   temperature, and the drift at 0.575 V is large and positive, as the
   table below shows (96 um varactor, slope of var_top from DC runs).

   ============================== ===================== =====================
   var_top source                 Slope (mV/K)          Drift (MHz)
                                  typ, slow, fast       typ, slow, fast
   ============================== ===================== =====================
   5 uA rising, 216 um of rppd    +1.04, +0.94, +1.14   +22.6, +11.9, +35.8
   5 uA rising, 72 um             +0.51, +0.45, +0.59   +11.9, +3.2, +21.9
   2.5 uA rising and 2.5 uA       +0.11, +0.07, +0.15   +7.0, -0.6, +15.9
   falling, 288 um
   ============================== ===================== =====================

   The third row takes half its current from the threshold reference of
   15.1, which falls with temperature, so the ratio of the two sources is
   the slope's knob (about 0.22 mV/K of var_top for 0.5 um of source
   width moved), and the resistor sets the height. No slope serves every
   corner, because fast drifts about 16 MHz more than slow at every
   setting, a spread of the same size as with the NMOS varactor's bias
   held (15.1), so it does not come from the varactor bias. The bias taken
   further (2.25 and 2.75 uA, 288 um) puts the
   step of a 120 um varactor, small-signal at 3 GHz, at 0.527 to 0.625 V
   over every corner and temperature and both crossings, with a supply
   coefficient of 0.018 to 0.035 V/V and at least 0.267 V of VSD less
   VDSAT on each source at 1.14 V. The step is inside 0.40 to 0.75 V with 0.2 V of
   headroom, as DR-29 asks.

16.2 Wider varactor
   To widen the room per band the varactor was made 120 um (2.5 um
   fingers) with its coupling capacitor scaled to 25.7 um square. The
   drawing kept its outline, and signoff/tap_array.toml passed (DRC, LVS,
   layout fault, n-well estimate 75.0 fF). On the third bias of 16.1 the
   drift at 0.575 V hardly moved (+7.0, -0.4 and +15.6 MHz). On the bias
   taken further the vco bench gave the figures below.

   ========================= ========== ==========
   Figure                    typ        slow
   ========================= ========== ==========
   band (GHz)                2.762 to   2.700 to
                             3.256      3.175
   overlap_min (%)           40.7       35.6
   step (%)                  1.02-1.28  0.74-1.34
   drift, worst of three     +6.8       -3.2
   DC pushing (MHz)          4.56       3.70
   room (MHz)                18.73      15.06
   half step (MHz)           14.21      10.10
   band_margin (MHz)         -7.86      -2.98
   ========================= ========== ==========

   The drift is now small at typ and slow, but the room less half step
   (4.5 and 5.0 MHz) is no more than the search error and the DC pushing
   alone. Band 0 spans only 55 MHz at typ, and the mid preset, a fraction
   of the supply, moves by 0.06 V over the supply range while the step
   moves by less than 0.005 V, so at the supply ends f(mid) sits away
   from the band's centre on the steep part of the curve. Room now needs
   smaller steps (more taps) or a mid preset that holds with the supply
   (DR-32, in the loop-gain work).

   At fast the bench ran to its end only once its start-up rerun was in
   place (16.3), and its sign-off read then failed on the rerun's note,
   which quoted the solver's message. The bench's own figures were
   band 0 from 2.824 to 2.884 GHz, drift +7.3, +10.9 and +15.1 MHz, DC
   pushing 5.17 MHz, room less half step 5.32 MHz (room 22.42, half step
   17.11), and so band_margin -15.9 MHz. On the branch the note no
   longer quotes the message.

16.3 Loop and start-up runs on the new cells
   The loop bench at slow stopped on its first transistor run. With the
   preset ladder crossed for the negative gain, KLU stopped on the first
   time step, while the default solver ran the same deck through, and
   the initial transient solutions with and without the crossed ladder
   differed by less than 0.1 nV at every node. On the branch the loop
   bench repeats such a run once without KLU. The crossing also puts the
   top tap (0.71 V) on an NMOS pass gate with little overdrive at 1.14 V,
   so every preset tap now passes through a transmission gate. KLU
   stopped with and without that change. The loop bench at slow then
   ran: lock error 11.1 %, no count error, settle 19.7 ppm (limit 20),
   agreement 2.7 %, power 7.44 mW, but lock_correction counted one wrong
   correction against none in the product.
   The vco bench at fast stopped on a time step at 180 ns in band 12's
   start-up (trap at 15 ps), where gear and trap at 6 ps both ran through,
   so on the branch a start-up run that stops is repeated at 6 ps.

16.4 Supply pushing of the PMOS varactor
   The supply bench at slow gave supply_dj_bands 4.92 ps p-p against the
   limit of 4 and the product's 2.45, with 42.4 MHz/V of pushing at
   10 MHz, and the model bench at fast gave supply_dj 3.51 ps against
   2.27. A MIM capacitor of 20 um square on the threshold reference's
   mirror node left
   it at 4.92 ps, the old beta multiplier's current in place of the summed
   one gave 5.18 ps, and the 96 um varactor gave 4.86 ps, so the rise
   comes with the PMOS varactor and its bias, not with the core current
   or the varactor's size. Its path is not yet found. Because a row met
   in the product would be missed, the change stays out of the product.
