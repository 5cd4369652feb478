=============================
dietapline corner crossings
=============================

The sign-off corners pair slow transistors with high temperature and low
supply, and fast transistors with low temperature and high supply. Each
block's shortest bench was also run once, outside CI, at the crossings that
the specification's ranges allow. All results are from the schematic.

1. Crossings
============

The crossings are listed below. `make crossings` runs every block deck
under benches/blocks at each of them (tools/crossings.py rewrites the deck's
corner lines), and the vco bench at the first two through `signoff sim
--at`.

============ ========== =========== ======= ======
Name         Transistor Passives    Temp    Supply
============ ========== =========== ======= ======
typ          tt         typ         27 C    1.20 V
slow_cold    ss         wcs         -40 C   1.14 V
fast_hot_low ff         bcs         105 C   1.14 V
ss_bcs       ss         bcs         105 C   1.14 V
ff_wcs       ff         wcs         -40 C   1.26 V
============ ========== =========== ======= ======

2. Results
==========

The table below gives the figures that decide whether each block still
works. The block decks feed the blocks from ideal bias currents (50 uA, and
25 uA into the pump reference), except the bias deck itself.

============================= ======= ========= ============ ====== ======
Figure                        typ     slow_cold fast_hot_low ss_bcs ff_wcs
============================= ======= ========= ============ ====== ======
ref_buffer delay, square (ps) 361     404       389          517    258
ref_buffer duty, square (%)   50.6    50.6      50.3         50.4   50.6
pfd reset pulse (ps)          426     586       388          597    308
pump mismatch (%)             0.98    1.42      1.19         1.23   1.03
pump droop (%)                0.89    0.60      1.14         1.09   0.86
pump preset settling (us)     1.03    1.68      0.63         2.90   1.01
cml_buffer swing (V)          0.35    0.38      0.30         0.30   0.39
divider count errors          0       0         0            35     0
output_buffer duty (%)        50.1    51.0      50.4         50.2   50.2
bias block output (uA)        50.3    31.5      75.0         69.1   39.1
pump reference iref (uA)      25.0    21.7      26.2         26.1   24.1
vbias_var (V)                 0.958   1.120     0.713        1.005  0.910
window low trip, rising (V)   0.408   0.386     0.394        0.394  0.425
window high trip, rising (V)  0.752   0.713     0.720        0.720  0.787
============================= ======= ========= ============ ====== ======

The divider deck was run again with each crossing's bias block output in
place of the ideal 50 uA (50.3, 31.5, 75.0, 69.1 and 39.1 uA). It counted
without error at typ, fast_hot_low and ff_wcs, miscounted 22 of 81 cycles
at ss_bcs, and stopped dividing at slow_cold (77 errors in 31 cycles).

The vco bench gave the following at the two crossings that it runs.

======================= ========= ============
Figure                  slow_cold fast_hot_low
======================= ========= ============
band_low (GHz)          2.678     2.834
band_high (GHz)         3.142     3.292
overlap_min (%)         60.6      20.7
step_min (%)            0.71      0.83
local gain (MHz/V)      172-362   38-247
startup_max (ns)        117       54
pushing_max (MHz/V)     236       225
band_margin (MHz)       0.59      -28.0
======================= ========= ============

3. Cases that fail
==================

Two blocks stop working or miss a row at a crossing. Both stand in the
pending list.

The divider's CML cells set their swing as tail current times an rppd load.
The bias block is a beta multiplier, whose current falls 37 % at ss and
-40 C with wcs resistors, so the swing of the first cell falls below what
its latch needs. With bcs resistors at ss the load is low while the current
rises only 38 %, and the cell miscounts. A tail current set by a supply
fraction across rppd, as the pump reference is, would hold the swing over
both.

At fast, 105 C and 1.14 V the varactor bias falls to 0.71 V, which moves
the varactor's C-V step below the control range. The lowest-gain band's
local gain drops to 38 MHz/V at the top of the range and band_margin to
-28 MHz. At slow and -40 C the varactor bias stack needs about 1.13 V from a
1.14 V supply and follows it (0.64 V/V), which is where the 236 MHz/V of
pushing comes from. Both point to a varactor bias with more headroom and a
smaller temperature slope at the range ends.

The window comparator's trip points follow the supply (0.386 to 0.425 V
and 0.713 to 0.787 V), because the window taps are fractions of it. The
lock range that the pump holds is given in volts, so at 1.14 V the window
is 5 % narrower than the range and at 1.26 V it is shifted up by 5 %.

4. Attempts on the cases that fail
==================================

The runs below were made outside CI in copies of the project. Divider
figures come from the divider deck on the schematic at the crossing, and
band_margin from the vco bench with the extracted tap array and the other
blocks as schematics.

The divider fails only when the CML buffer and the first cell both take the
bias block's current, as they do in the IP, because the buffer's swing and
the cell's current fall together. The runs are given below. They were made
outside CI in a copy of the project on the schematic, with the two bias
currents set in the divider deck.

======================================= ============== ================
Run                                     Buffer / cell  Count errors
======================================= ============== ================
slow_cold, cell at the bias current     50 / 31.5 uA   0 of 81
slow_cold, buffer at the bias current   31.5 / 50 uA   0 of 82
slow_cold, both at the bias current     31.5 / 31.5 uA 77, stops
slow_cold, both at twice iref           43.4 / 43.4 uA 0 of 81
ss_bcs, both at twice iref              52.2 / 52.2 uA 37 of 80
typ, toggle pair 1.5 um                 50.0 / 50.0 uA 0 of 82
slow_cold, toggle pair 1.5 um           43.4 / 43.4 uA 0 of 82
fast_hot_low, toggle pair 1.5 um        52.4 / 52.4 uA 0 of 82
ss_bcs, toggle pair 1.5 um              52.2 / 52.2 uA 0 of 82
ff_wcs, toggle pair 1.5 um              48.2 / 48.2 uA 0 of 82
ss_bcs, toggle pair 1.5 um              50 / 50 uA     0 of 82
slow_cold, toggle pair 1.5 um           31.5 / 31.5 uA 77, 37 checked
======================================= ============== ================

Twice the pump reference stands in for a tail current set by a supply
fraction across rppd. It cures slow_cold but not ss_bcs, which also
miscounts with an ideal 50 uA (35 errors).

The waveforms at ss_bcs show that the cell is limited neither by swing nor
by speed. Every wrong interval has an odd word, and 33 of the 37 are one
input cycle too long, so the first cell divides by 4 where it must divide
by 3. Every even word counts right. The latch nodes swing 0.43 V (0.52 V
at the slow sign-off corner), and the CML to CMOS converter still switches
state0 145 ps after the latch output crosses. The fault is in the swallow
slot, where the swallow branch (xmas and its two switches) and the toggle
device xmat_n both pull on the master of flop A. At the end of that track
phase the master held 20 mV, against 50 mV at the slow sign-off corner.
The hold latch, whose gain falls with the bcs load, did not regenerate so
small a start within the half period, and the cell stayed near balance for
three half periods before it resolved.

The attempt on the cell halves the toggle pair of that master (xmat_p and
xmat_n, from 3 um in two fingers to 1.5 um in one), which makes the swallow
device six times the toggle side and takes drain capacitance off both
master nodes. At the same instant the master then holds 140 mV, and the
divider counts without error at every crossing with both tails at twice
the pump reference, and at ss_bcs also with the ideal 50 uA. With both
tails at the bias block's 31.5 uA it still fails at slow_cold (the first
37 intervals are all wrong), so the tail at twice the pump reference is
still needed. The widest spread of the interval around a whole number of
input cycles is 0.18 cycle at ss_bcs and 0.07 cycle at slow_cold. With the
same change the deck as it stands, with its ideal 50 uA, counts 0 of 82
wrong at the three sign-off corners. The change is in that copy only, and
no tail cell that gives twice the pump reference has been drawn.

For the varactor bias, one attempt replaced the weak-inversion diode at the
bottom of the replica stack (xmvar_copy2) by an rppd drop (w 0.5 um, l
80 um) on the same 4 uA. The results at fast_hot_low are given below.

============================== ======== =========
Figure                         As built Attempt
============================== ======== =========
vbias_var (V)                  0.713    0.849
band_margin (MHz)              -39.1    -52.3
least local gain (MHz/V)       30.6     84.0
least overlap (%)              -7.9     28.3
drift at the mid preset (MHz)  -15.9    -40.1
vbias_var supply slope (V/V)   0.075    0.167
============================== ======== =========

The higher bias restores the gain and closes the gap between bands, but it
loses the temperature slope that offsets the tank's drift and doubles the
supply slope, so band_margin fell. Without drift the margin is -23.2 MHz as
built and -12.2 MHz with the attempt, so the varactor bias alone cannot
make this crossing pass; it also needs more room or a smaller band step.

Two more attempts changed the circuit that sets the varactor's gate bias.
The vco bench was run at fast_hot_low and at slow_cold (`signoff sim
--at`, one crossing a run, 2.3 to 3.1 minutes each on two cores) in copies
of the project outside CI. The as-built circuit was run the same way on the
extracted and on the schematic array, so that each attempt is compared on
its own array.

A small-signal sweep of one varactor with its source and drain at 0.575 V
puts the middle of its C-V step at a gate voltage of 1.112 V at slow_cold
and 0.950 V at fast_hot_low. The replica stack moves 0.41 V between the
same two crossings, because each of its three gate-source drops follows
the MOS corner and the temperature. The replica device alone follows the
step over process within 10 mV.

In the second attempt the two diodes under the replica (xmvar_copy1 and
xmvar_copy2) were replaced by one diode-connected npn13G2 (Nx = 10), whose
base-emitter voltage (0.65 V at typ, -1.35 mV/K) does not depend on the
MOS corner. vbias_var now falls 2.0 mV/K at ff, against 1.5 mV/K as built.
The varactor and the extracted array are unchanged. At slow_cold the stack
still needs more than the supply and clips within 5 mV of it.

In the third attempt each varactor is a sg13_lv_pmos with rfmode=1 of the
same size (w 96 um, l 0.2 um, 48 fingers) in its own n-well, with source,
drain and well on vtune. Its gate is biased from a PMOS replica (w 1 um, l
0.2 um) whose source and well sit on a long NMOS diode (w 1 um, l 10 um)
fed by the cascoded 4 uA, with about 2 uA drawn through the replica from
ngate. The diode runs above its zero-temperature-coefficient point, so
vbias_var rises 1.4 mV/K at ff while the step moves 0.55 mV/K. The gain is
negative, so in that copy the vco bench takes the band ends, the overlaps,
the lowest-gain band and band_margin in frequency order and by the
magnitude of the gain. The drawn array holds NMOS varactors, so this
attempt ran on the schematic tap array with the project's estimated wire
loads (8 fF on each open end).

The figures of every run are given below. Gain is the least local gain,
and drift is f(105 C) minus f(-40 C) at the mid preset on the lowest-gain
band, which is band 0 in every run. Slope is the supply slope of vbias_var
from 1.14 to 1.26 V in the bias deck at the crossing.

============================ ========= ========= ====== ======= ======= ====== ===== ==============
Run                          Array     vbias_var Margin Gain    Overlap Drift  Slope Band
                                       (V)       (MHz)  (MHz/V) (%)     (MHz)  (V/V) (GHz)
============================ ========= ========= ====== ======= ======= ====== ===== ==============
fast_hot_low, as built       extracted 0.713     -39.1  30.6    -7.9    -15.9  0.075 2.785 to 3.260
fast_hot_low, rppd drop      extracted 0.849     -52.3  84.0    28.3    -40.1  0.167 not recorded
fast_hot_low, HBT offset     extracted 0.820     -20.1  73.8    23.7    +3.7   0.029 2.768 to 3.252
slow_cold, as built          extracted 1.120     -10.8  159.4   53.4    -11.1  0.640 2.652 to 3.109
slow_cold, HBT offset        extracted 1.137     -7.6   141.9   53.2    -4.1   0.783 2.650 to 3.105
fast_hot_low, as built       schematic 0.713     -28.0  38.2    20.6    -8.5   0.075 2.833 to 3.291
fast_hot_low, PMOS varactor  schematic 0.329     -26.9  132.3   47.9    -16.0  0.083 2.797 to 3.279
slow_cold, as built          schematic 1.120     0.55   171.9   60.6    -5.1   0.640 2.677 to 3.141
slow_cold, PMOS varactor     schematic 0.122     -7.9   120.4   56.5    -16.0  0.055 2.692 to 3.150
============================ ========= ========= ====== ======= ======= ====== ===== ==============

band_margin is the room that the lowest-gain band leaves on either side
of the mid preset, less the half step, the search error, the DC pushing
over the supply range and the drift. Its terms (MHz) are given below.

============================ ========= ===== ========= ====== ========== =====
Run                          Array     Room  Half step Search DC pushing Drift
============================ ========= ===== ========= ====== ========== =====
fast_hot_low, as built       extracted 10.4  17.3      1.0    15.3       15.9
fast_hot_low, HBT offset     extracted 15.4  16.6      1.0    14.2       3.7
slow_cold, as built          extracted 27.3  11.4      1.0    14.7       11.1
slow_cold, HBT offset        extracted 26.1  11.1      1.0    17.4       4.1
fast_hot_low, as built       schematic 12.6  14.7      1.0    16.4       8.5
fast_hot_low, PMOS varactor  schematic 24.1  14.2      1.0    19.8       16.0
slow_cold, as built          schematic 33.9  9.6       1.0    17.7       5.1
slow_cold, PMOS varactor     schematic 23.0  9.8       1.0    4.1        16.0
============================ ========= ===== ========= ====== ========== =====

The HBT offset halves the shortfall at fast_hot_low and gains 3 MHz at
slow_cold on the extracted array. Band 0 at fast_hot_low still tunes only
129 MHz/V, so its room is below the half step before any pushing or drift
is counted. At slow_cold the clipped bias follows the supply harder and
adds 2.7 MHz of DC pushing.

The PMOS varactor keeps every band overlapping its neighbour by 47.9 % or
more at both crossings and takes the clipped bias out of the slow_cold
pushing (4.1 MHz against 17.7 MHz). At fast_hot_low its room leaves
8.8 MHz after the half step and the search error, but the core's pushing
(up to 290 MHz/V) and 16 MHz of drift take more than that. Cancelling the
drift needs a steeper bias slope, which moves the step further over
temperature, and the local gain ratio already reaches 3.1 at slow_cold
(bands 11 and 12).

With the present core, whose DC pushing at fast and 105 C is 14 to 20 MHz
with either varactor, none of the three attempts makes this crossing pass.
The 8.8 MHz that the PMOS varactor leaves must hold both pushing and drift,
so the next step is that varactor on a core with less pushing (design
notes, 9.7) and with a steeper bias slope.

5. Crossings on the cascoded core
=================================

`make crossings` was run again on bd409fb, with the cascoded core of the
supply-immune oscillator work and the extracted NMOS tap array, in a clone
outside CI with two jobs. Every block deck ran at all five crossings, and
their figures differ from section 2 only in the bias block's outputs.
ss_bcs still miscounts 35 cycles on the ideal 50 uA, and vbias_var still
clips at slow_cold (1.119 V, 0.58 V/V against the supply).

The vco bench at fast_hot_low gave the figures below (extracted array, the
other blocks as schematics).

======================= ============ ==================
Figure                  fast_hot_low Previous core
======================= ============ ==================
band_low (GHz)          2.854        2.785
band_high (GHz)         3.372        3.260
overlap_min (%)         18.6         -7.9
step_min (%)            1.14         0.83
local gain (MHz/V)      55-261       31-247
startup_max (ns)        75           54
pushing_max (MHz/V)     34.7         225
DC pushing (MHz)        1.6          15.3
drift at mid (MHz)      -3.0         -15.9
room (MHz)              14.7         10.4
half step (MHz)         16.4         17.3
band_margin (MHz)       -7.4         -39.1
======================= ============ ==================

The cascoded core removes most of the pushing and drift at this crossing,
but the NMOS varactor's step still sits at the bottom of the control range,
so band 0 keeps only 14.7 MHz of room against a half step of 16.4 MHz and
the least overlap falls below 20 %. The margin cannot be met here before
the varactor changes.

At slow_cold the vco bench stopped in its start-up run: neither band 0 nor
band 12 had started 0.3 us after enable. A 1.2 us run of band 0 at that
crossing, outside the bench, showed that the tank starts late rather than
not at all. The feed gate is still slewing from 0.94 V (0.61 V at 0.38 us,
0.59 V at 0.46 us), because the bias block gives 31.5 uA there, and the
tank grows from 0.36 us and reaches 0.52 V at 0.46 us, where that run
stopped on a time step error. Start-up at slow_cold is therefore about
0.45 us, within the logic's 1 us start wait but longer than the bench's
window, so that crossing has no band figures on this core.

6. Crossings read settled
=========================

The oscillator bench was run again at both oscillator crossings with its
settled drift runs (design notes, section 14) and the coil's Q of the
crossing's temperature (12 at slow_cold, 10 at fast_hot_low), by `make
crossings`: fast_hot_low on commit 3cfb8bf and slow_cold on 6a10fb8, each
in a checkout outside CI, on the extracted tap array with the other blocks
as schematics. The cells are those of section 5. The figures are given
below. The fast_hot_low run's printed DC pushing was not kept, so its
figure is the remainder of its printed band_margin less the room less half
step, the 1 MHz search error and the drift.

==================================== ========= ============
Figure                               slow_cold fast_hot_low
==================================== ========= ============
band_low (GHz)                       2.712     2.860
band_high (GHz)                      3.212     3.378
overlap_min (%)                      49.3      20.7
step_min (%)                         0.98      1.11
local gain ratio                     1.49      5.90
startup_max (ns)                     391       77
DC pushing (MHz)                     15.3      2.9 (from the margin)
drift at f(mid) less half step (MHz) -17.9     +13.8
drift at f(mid) (MHz)                -20.2     +13.4
drift at f(mid) plus half step (MHz) -24.7     +5.0
room (MHz)                           23.7      13.9
half step (MHz)                      13.5      16.0
room less half step (MHz)            10.2      -2.1
tuning point less settled (MHz)      -7.1      -11.1
band_margin (MHz)                    -30.7     -19.8
==================================== ========= ============

Both crossings miss band_margin. At slow_cold vbias_var clips at the
supply, so the band follows the supply (15.3 MHz of DC pushing), and band 0
drifts -24.7 MHz half a step above f(mid). At fast_hot_low the NMOS
varactor's step sits at the bottom of the control range, so band 0 leaves
less room than half its step and the least overlap is 20.7 %. The settled
swing of the drift runs at slow_cold falls to 0.280 V at -40 C (the tuning
points' least swing there is 0.349 V). The tank
at slow_cold starts in 391 ns, within the logic's 1 us start wait, from the
start-up run of 0.9 us at 6 ps steps. The tuning points read 7.1 and
11.1 MHz below the settled run at the crossing's own temperature, because
the kick leaves the envelope away from its own swing there; the band rows
above come from those points. The vco bench printed 62.7 CPU-min at
slow_cold, on a host that was also running CI, against 25 to 30 min
alone.
