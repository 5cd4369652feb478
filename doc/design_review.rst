=============================
dietapline design review
=============================

1. Scope
========

The plan was read against the specification before any circuit was drawn,
and later by a second reading. Each finding below gives the case that fails,
its severity, what was changed, and the run that covers it. A finding whose
part is not built yet names the part that will carry it.

2. Findings of the first review
===============================

The table lists the twelve findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - A 128-cycle count at modulus 24 is 23 MHz of oscillator frequency
       a count, so band search can keep a band whose range misses the
       target and rail vctrl without an error.
     - fatal
     - Count at modulus 16 over 128 cycles with the divider's cell outputs
       as four more bits (about 1 MHz a count), pick the band whose centre
       is nearest, retry the neighbour once.
     - Logic bench: 72 targets across every band overlap in steps under a
       count, with random window phase, on a cold and a hot fit.
   * - DR-2
     - Pump current follows mobility and R1 follows the resistor corner,
       so the trimmed crossover leaves 1.0 to 2.0 MHz at the corners.
     - fatal
     - The pump reference is 0.494 vdd across twenty rppd units of the
       same size as R1's two, so pump current times R1 follows the supply
       alone. 16 trim codes, geometric.
     - model bench (crossover and margin over every band); bias bench for
       the reference (iref within 0.05 % of vdd/R).
   * - DR-3
     - A plain cascoded pump at 1.14 V and 105 C holds matched current
       only to about 0.74 V.
     - fatal
     - Control range in lock is 0.40 to 0.75 V; band edges are taken
       there. Pump with cascode replica bias.
     - Pump bench: droop 1.09 % and mismatch 1.16 % worst at slow;
       1.39 % at slow and -40 C.
   * - DR-4
     - A tap switch tied to a 0.5 V tank gets 0.1 V of overdrive.
     - fatal
     - Replaced by the fix of DR-13: the coil centre is grounded, so
       every tap sits at 0 V and a switch gets the full supply.
     - vco bench: amplitude, tank Q and start-up for every code.
   * - DR-5
     - Edge-count lock detect reports lock while the loop slips.
     - serious
     - Lock from up and down both low for 128 cycles; a
       reference-minus-feedback count, cleared only at loop release, for
       loss of lock.
     - Logic bench: a lost reference raises loss of lock, slips are
       counted, near misses never lock.
   * - DR-6
     - Up-down mismatch folds MASH noise into the band.
     - serious
     - Bleed current of 15 % of the pump current, so every PFD pulse is
       an up pulse.
     - Pump bench rows pump_mismatch and pump_bleed_low/high; the
       folding line of the model's noise budget.
   * - DR-7
     - MASH wander of up to 0.68 ns makes a residual read from a 0.5 ns
       start error meaningless.
     - serious
     - Start at least 1 ns off; subtract the phase that the issued
       words put on each edge; read about the loop's settled phase. The
       modulator phase is taken from each word's place in the sequence,
       so the settled phase of the behavioural run and the residual of
       the transistor run share one reference.
     - tests/test_measure.py; loop bench.
   * - DR-8
     - MASH and resistor lines of the jitter budget were 2 to 3 times
       too small.
     - serious
     - Crossover 1.2 to 1.4 MHz at the typical corner, third pole at
       4.5 MHz with the varactors' 0.42 pF on vtune counted, margin 57 deg
       there and 52.7 deg worst.
     - Model row jitter, broken out by source at each corner.
   * - DR-9
     - A band calibrated cold reaches a rail when warm.
     - serious
     - Varactor bias from a replica of the varactor's length stacked on
       two diodes above vss, so the C-V step tracks threshold and the drift
       at mid-control cancels (DR-15).
     - vco bench drift figure and row band_margin (DR-15); logic bench
       case calibrated on the cold fit and ramped to the hot fit.
   * - DR-10
     - A settling run at 50 steps a 2.96 GHz cycle overruns the bench
       time-out.
     - serious
     - The settling run integrates the oscillator and divider phase as
       two smooth nodes, so its steps follow the reference edges. Each
       bench's minutes come from a timed run.
     - loop bench.
   * - DR-11
     - Kind models runs no DRC or LVS on the drawn tap array.
     - serious
     - signoff/tap_array.toml of kind analog once the array is drawn.
     - Not built yet (listed).
   * - DR-12
     - Two lock windows take 2 us, not 1 us; the error flag fires at a
       reachable range end.
     - minor
     - Budget recomputed; error only outside the measured range of all
       bands.
     - Logic bench: exactly 2.90 and 3.04 GHz lock with no error flag, a
       target beyond every band raises it.

3. Findings of the second review
================================

The second reading came after the first loop landed and worked its cases
through the plan and the first-cut netlists. DR-13 to DR-16 were each checked
with the shortest run that shows it. DR-17 and DR-15's drift figures come from
vco bench runs at the slow corner with the supply or temperature moved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-13
     - AC-coupled tap switches cannot short the coil: with coupling
       capacitors of five times the off-capacitance, turning on the
       outermost tap lowers the tank frequency by 2.2 %. The same switch
       tied straight to the taps raises it by 12.6 %
       (benches/blocks/tap_coupling.sp, typical corner).
     - fatal
     - The coil centre is grounded and the switches tie straight to the
       taps. The pair reaches the coil through blocking capacitors, each
       drain has its own PMOS source, and each gate is AC-coupled to the
       opposite side of the coil and DC-tied to its own drain, so the pair
       can neither latch nor run as a multivibrator.
     - Project row band_step: every code must raise the frequency by at
       least 0.5 % (vco bench).
   * - DR-14
     - A new channel written after lock never restarts band search, so
       a retune from 2.90 to 3.04 GHz rails vctrl.
     - serious
     - A commit write applies integer and fraction together and restarts
       the sequence from preset; the sequencer idles until the first
       commit.
     - Logic bench: retune from 2.90 to 3.04 GHz and back, each locking
       (21.2, 18.2 and 20.3 us in the model).
   * - DR-15
     - Half of (span minus step) must hold the search error, pushing and
       drift. At the slow corner and 1.14 V the frequency at 0.575 V fell
       by 30 to 44 MHz from -40 to 105 C, against 35 to 46 MHz in the
       upper half of a hot band.
     - serious
     - The varactor bias is a replica on two diodes above vss, whose
       temperature slope cancels the drift at mid-control (1.7, -5.1 and
       2.6 MHz from -40 to 105 C at typ, slow and fast). The band search
       counts to about 1 MHz with the divider snapshot.
     - Project row band_margin (vco bench, at least 0 at every
       corner). The fast, 105 C, 1.14 V crossing misses it and is listed.
   * - DR-16
     - A two-point gain hides a local slope that can break the
       bandwidth and margin rows inside a band.
     - serious
     - The low and high presets sit at 0.40 and 0.75 V, so the
       logic's half-range gains are measured inside the lock range, and the
       trim takes the half where the target falls. The local gain still
       varies up to 2.4 times within a band at the slow corner, so the
       least crossover at the top of the range misses 1.0 MHz (listed).
     - Model rows bandwidth_low, bandwidth_high and phase_margin
       over every code and 50 mV step with the logic's trim and count
       errors of both signs; vco bench figure local_gain_ratio_max.
   * - DR-17
     - The feeds left saturation at each peak at the slow corner, so the
       supply set the amplitude. Moving the supply from 1.14 to 1.16 V
       moved the frequency by -70 to +84 MHz/V, about 9 ps p-p for a
       10 mV, 10 MHz ripple.
     - fatal
     - A current into the middle of each split gate tie puts the
       drain about 0.3 V below the gate, so the feeds stay saturated at
       slow, 105 C and 1.14 V. The varactor bias no longer follows the
       supply. Pushing is still 31, 87 and 31 MHz/V at typ, slow and fast
       (worst band), above the 15 MHz/V budget, so supply_dj is listed.
     - vco bench pushing of every band at both supply ends; model
       row supply_dj with pushing simulated at each corner; feed sources
       as their own line of the noise budget.
   * - DR-18
     - A band that tops out a few MHz short slips so rarely that lock
       asserts between slips, and the neighbouring band is never tried.
     - serious
     - Lock needs 128 quiet cycles with the slip count unchanged and
       the window comparator's below and above both low; a slip during the
       lock wait retries in the direction of the count's sign.
     - Logic bench: bands topping out 2, 6 and 11 MHz short never
       lock there and lock in the neighbour.
   * - DR-19
     - At the slow corner the ripple through four cells outlasts an
       oscillator period, so a snapshot of the cell outputs taken at the
       window edge can read one or two counts wrong.
     - serious
     - Each edge domain of state0 holds its first two transitions
       after the window edge, and each bit is taken from the first
       transition that no carry within its reach can have changed.
     - Logic bench snapshot over 1000 random window phases at
       190 ps a cell and 875 ps to feedback, and at 260 ps and 1150 ps:
       every count within one.
   * - DR-20
     - The first-cut preset takes 1 to 2 us to settle against 0.28 us
       booked, and the retry path overran 25 us.
     - serious
     - The model bench measures the preset settling at each corner
       and the logic's waits are sized from the slow corner. The return to
       mid before release waits 1 us, and neighbouring bands' counts are
       kept, so a retry needs no new counts.
     - Model row lock_time (cold start around the real logic at
       2.90, 2.96, 3.04 GHz and a target past the first band's reach, with
       each step's time printed); logic bench retries at 22.4 to 23.8 us.
   * - DR-21
     - The 10 pF blocking capacitors were single 82 by 82 um MIM devices,
       above the largest the kit allows (75 um a side).
     - minor
     - Each blocking capacitor is two 58 by 58 um devices in
       parallel. Every other cap_cmim instance is at most 74 um a side.
     - Reading of every cap_cmim instance in cells/; DRC once the block
       is drawn.
   * - DR-22
     - The first drawn tap array failed the least metal area on Metal2
       to Metal4 (80 violations): its via stacks landed on 0.29 um pads.
     - minor
     - Every intermediate landing pad of a via stack is 0.4 um a side
       (0.16 um2 against 0.144 um2).
     - DRC of the drawn array in a signoff run outside CI: no
       violation, LVS match.
   * - DR-23
     - The first extraction of the drawn array gave 4 to 5 fF more on
       each tap_n than on its tap_p, a differential offset in every band.
     - minor
     - The band trim is two half-area MIMs in anti-parallel, so each
       open end carries one Metal5 plate, and each switch's outer strap
       rows face gate pads at equal spacing.
     - Extraction of the drawn array: the pairs differ by 1.2 to 1.4 fF.
   * - DR-24
     - Magic writes each finger of a transistor as its own device. The
       RF varactor's model then shows up to 20 % more capacitance than the
       48-finger device drawn, and 482 transistors slow every oscillator
       run several times over.
     - serious
     - layout/extracted.py joins the fingers of each transistor into one
       device with summed widths and junctions, and keeps every wiring
       capacitor. Both configurations name its output as the array's
       extraction.
     - signoff's match of that netlist against the schematic in every
       run; tests/test_extracted.py on a cut-down extraction.
   * - DR-25
     - On the extracted array, band 0's gain falls to 141 MHz/V at slow
       and band_margin to -9.5 MHz.
     - serious
     - Open. Less trim raises the plan but adds pushing and drift
       (-18.5 MHz). The oscillator's pushing and drift must come down
       first.
     - vco bench on the extracted array; the row stays pending.

4. Findings of the third review
===============================

The third reading came after the tap array was drawn and every bench ran on
its extraction. It took each open row apart with runs in copies of the
project and changed the plan. The five findings below are the ones that the
supply-immune core carries. DR-29 and DR-34, on the varactor, follow in
section 5. DR-28, DR-32 and DR-33 belong to the fitted trim and the presets,
which come next, and stay open until those parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-26
     - At slow, 1.14 V, 105 C the 160 by 1 um feeds reach the edge of
       saturation at the top of the swing, and their gate charge joins
       the tank: static pushing up to 102 MHz/V and most of band 0's
       11 MHz drift.
     - serious
     - Each feed is a 340 by 0.5 um source under a 48 by 0.13 um cascode,
       from a cascoded 1/21 replica, with the source's drain held 0.22 V
       below the supply by a copy of the cascode under 18 kohm. Both
       gates sit on capacitors to the supply behind about 470 and
       620 kohm, bypassed for about 0.9 us after enable.
     - vco bench at every corner (least amplitude, pushing, drift,
       start-up); supply bench.
   * - DR-27
     - With a 10 mV, 10 MHz supply sine the old core moved by 141 MHz/V
       on band 12 at slow, where the static step read 102. The model took
       the static figure.
     - serious
     - The model bench takes the pushing at 10 MHz from a supply tone in
       its multi-tone run at the lock point, and the supply bench runs the
       sine on the bands of worst static pushing and the band of
       2.96 GHz. The sweep from 100 kHz to 100 MHz is `make
       supply-sweep`, outside CI.
     - Rows supply_dj (model bench) and supply_dj_bands (supply bench)
       at every corner; the recorded sweep in the datasheet.
   * - DR-30
     - With cascoded feeds, the bias block still gave about -35 MHz/V of
       static pushing (varactor bias and core current), the code lines at
       the supply +10 to +13 MHz/V at band 12, and the cascodes' well
       junction +12 to +20.
     - serious
     - The beta multiplier's degenerated device is cascoded (every output
       moves 2 % over the supply range instead of 5.5 %), each code line
       reaches its switch through 100 kohm (code_filter), and the cascodes
       are 48 um with their wells on their own sources, chosen from
       10 MHz sine runs at slow and fast (design notes, section 12).
     - vco bench static pushing and DC pushing; supply bench.
   * - DR-31
     - Supply-sine transients inside the model bench, which the planted
       filter fault reruns at every corner, would about double CI's CPU
       time.
     - serious
     - A supply bench of its own runs the sine on three bands for about
       0.2 us each. The model bench's supply tone shares the run that
       measures the bias nodes, so it costs no transient of its own.
     - The supply bench's CPU minutes in signoff/dietapline.toml.
   * - DR-35
     - Charge kicks read the feed gate's effect as 30 to 46 MHz/V, where
       DC offsets and sines on it moved the oscillator by 174 to
       652 MHz/V through the amplitude, so the jitter budget left out
       most of the bias noise.
     - serious
     - The feed gate, cascode gate and varactor bias enter the budget
       through sensitivities measured by DC offsets and a multi-tone
       sine run, with their .noise densities. The mirror's sensitivity is
       printed as a cross-check, since its noise reaches the tank only
       through the feed gate's filter. The kick-based sensitivity of the
       feed gate is printed beside the measured ones. With these lines
       the feed gate, cascode gate and varactor bias filters were lowered
       to about 25, 50 and 160 kHz, each with a start-up bypass (design
       notes, section 12.7).
     - Row jitter at every corner; model bench figures
       feed_gate_kick_mhz_per_v, feed_gate_dc_mhz_per_v and
       feed_gate_10mhz_mhz_per_v.

5. Findings of the third review on the varactor
===============================================

The two findings below belong to the varactor. DR-34 is built ahead of the
varactor, so that the benches and the logic's model already work with either
sign of the gain. DR-29 stays open until the varactor and its bias change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-29
     - The NMOS varactor's gate bias must reach about vtune plus its
       threshold: about 1.21 V at slow and -40 C, where the replica stack
       clips at the supply (0.58 V/V on the cascoded core), and 0.74 V at
       fast, 105 C, 1.14 V, where the step sits at the bottom of the
       control range (least overlap 18.6 %, band_margin -7.4 MHz on the
       cascoded core).
     - serious
     - Open. A sg13_lv_pmos varactor in its own n-well, biased at 0.12 to
       0.35 V from a PMOS replica, was run on the cascoded core and
       drawn (DRC clean, LVS matched), but gave band_margin -8.6, -13.4
       and +13.2 MHz at typ, slow and fast against -4.1, -7.4 and -1.3 as
       built, because its bias follows the NMOS corner and the core's
       current rises 0.48 %/K. A core current of about zero temperature
       coefficient and a process-tracking bias come first (design notes,
       section 13). A bias from a rising and a falling current puts the
       step of a 120 um PMOS varactor at 0.527 to 0.625 V at every
       corner and both crossings with 0.267 V of headroom, but raises
       supply_dj_bands at slow to 4.92 ps, so it is not in the product
       (design notes, 16).
     - vco bench at every corner and at both crossings (corner
       crossings, section 5); row band_margin and the pending row
       crossing_band_margin.
   * - DR-34
     - With a negative gain, band_margin's room terms come out negative,
       the lowest-gain band taken as min(K) is the steepest, and
       lock_correction counts a healthy correction as wrong.
     - serious
     - The sign is stated once (GAIN_SIGN in the oscillator model). The
       loop decks cross the pump's up and down, its ladder inputs and the
       window flags from it, with cells/top.sp crossed to match; lookups,
       band ends, overlaps, the lowest-gain band and band_margin work in
       frequency order and by the size of the gain; lock_correction
       judges the pump charge times the sign against the phase error; the
       real-number model reads the sign from its parameter file and the
       logic bench mirrors its synthetic curves with it. The logic works
       in frequency order and is unchanged.
     - pytest cases on falling curves (band_margin, overlaps, local gain
       ratio, lookups, correction count, phase response) and a test that
       cells/top.sp matches the sign; every bench run once at typ with
       GAIN_SIGN = -1 on the PMOS trial (schematic), lock_correction 0.

6. Findings of the fourth review
================================

The fourth review ran the oscillator of the vco bench on band 0 for 40 to
150 ns at both temperature ends, reading frequency and amplitude cycle by
cycle. Its findings are listed below. DR-36, DR-38, DR-39, DR-40 and DR-44's
reading are built here. DR-37, DR-43 and DR-46 stay open until the core's
current over temperature and the band plan change. DR-41, DR-42 and DR-45 are
decisions.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-36
     - The drift points were read 2.5 to 6.5 ns after the kick, while the
       envelope still settled away from the corner's own temperature
       (band 0 at fast and 105 C: 2888.0 MHz early, 2906.2 settled), so
       band_margin at fast read -1.3 MHz where about -14.7 was true.
     - serious
     - Drift points run 80 ns (160 ns where that has not settled) and are
       read over their last 10 ns, where the cycle-by-cycle amplitude must
       move by less than 0.2 %, or the bench fails. The bench prints each
       point's settling time and the early reading's error at the
       corner's own temperature.
     - pytest cases of the settled reader (a decaying and a ringing
       envelope refused, a settled one accepted, garbled input);
       vco bench at every corner and both crossings.
   * - DR-37
     - The drift rides on the core's swing, whose sign follows the
       corner: +10 % of core current moved band 0 by -8.1 MHz at typ and
       -40 C but +3.3 MHz at fast and 105 C, where the core is
       headroom-limited, while the bias block's current rises about 70 %
       over the range.
     - serious
     - Open. The bench prints the settled swing and the frequency change
       for +10 % of core current at every drift point (design notes,
       section 13.2). A summed core current holds within 1.5 % over
       temperature and is current-limited at every corner (design notes,
       15.1). It waits for the varactor of DR-29 (design notes, 16).
     - vco bench figures drift_current_shift_max_mhz, drift_swing_min_v
       and drift_swing_max_v; row band_margin.
   * - DR-38
     - The drift runs held the coil's Q at the corner's value over 145 K.
     - moderate
     - Drift runs set coil_q to 12 at -40 C and 10 at 105 C, at every
       corner and crossing.
     - vco bench; pytest case of the batch deck's coil Q.
   * - DR-39
     - At slow and -40 C the envelope rings with a 17 ns period and
       settles only after about 100 ns.
     - moderate
     - The settled reader waits for it (as DR-36), and the bench prints
       the envelope's settling time at each corner
       (envelope_settling_max_ns). The start-up run that has not ended in
       0.3 us is run once more to 0.9 us, for the slow start at slow and
       -40 C.
     - vco bench at every corner and both crossings; pytest cases of the
       start-up reader.
   * - DR-40
     - Only the total power was known.
     - minor
     - The loop bench's transistor run gives every block its own supply
       source and prints power by block, which must sum to the total.
     - loop bench at typ; datasheet, power section.
   * - DR-41
     - An amplitude loop fast enough to settle within the band search's
       counts sits at the synthesizer's crossover and adds its own noise
       through the swing's slope.
     - decision
     - No amplitude loop. The core's current is set statically over
       temperature (DR-37).
     - none needed while no loop is built.
   * - DR-42
     - No amplitude reference holds over temperature: a target from the
       bias block's current across rppd rises about 0.48 %/K.
     - decision
     - As DR-41. A later reference would be a current of about zero
       temperature coefficient across rppd, compared through a detector
       replica.
     - none needed while no loop is built.
   * - DR-43
     - Series capacitors at the varactor do not cut the swing's slope and
       double the gain's spread.
     - decision
     - No series capacitors. A varactor in slices on staggered biases is
       kept as an option for the gain's flatness that the trim needs.
     - where a staggered varactor is built, the local gain ratio at the
       corners and both crossings.
   * - DR-44
     - One bias node cannot both centre the varactor's step and cancel
       the drift, the coil's loss lowers the resonance by itself (about
       4.5 MHz from Q 12 to 10), and a band may lock half a step from its
       f(mid).
     - serious
     - The drift is taken at f(mid) and at f(mid) plus and minus half a
       step, with the coil following the temperature, and band_margin
       uses the worst. A separate knob for the drift left is part of the
       next design step.
     - vco bench figures drift_below_mhz, drift_mid_mhz and
       drift_above_mhz; row band_margin.
   * - DR-45
     - Benches with an amplitude loop would need 300 to 800 CPU-minutes a
       corner.
     - decision
     - As DR-41. The drift runs stay open-loop, and their CPU time is
       printed by the bench.
     - vco bench CPU line.
   * - DR-46
     - The lowest-gain band leaves 1.8 to 5.9 MHz for drift after the
       search error and the DC pushing, against a settled drift of
       -20 MHz and more.
     - serious
     - Open. The bench prints the room less half a step
       (room_less_half_step_mhz). A 120 um varactor did not widen the
       room (4.5 and 5.0 MHz at typ and slow): band 0 spans only 55 MHz
       at typ, and the mid preset, a fraction of the supply, moves 0.06 V
       along the steep part of the curve over the supply range (design
       notes, 16.2). Smaller steps or a mid preset that holds with the
       supply are left.
     - row band_margin and the pending row crossing_band_margin.

7. Findings on the logic document
=================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-47
     - With the band override set, every count and the retry use the
       override band, not the neighbour that the logic document named.
     - minor
     - dietapline logic, sections 3.1 and 3.3, corrected; the logic is
       unchanged.
     - No bench case.
