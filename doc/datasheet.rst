=============================
dietapline datasheet
=============================

1. Description
==============

dietapline is a fractional-N LO synthesizer IP for IHP SG13G2. It makes
2.90 to 3.04 GHz from a 125 MHz reference on one 1.2 V supply, for the
transceiver of a mixed-signal SoC. The oscillator's resonator is a compact
tunable transmission line (CTTL): a tapped coil whose tap switches, near its
grounded centre, shorten the line to step the band, with a MOS varactor for
fine tuning. A cross-coupled NMOS pair sustains the oscillation. A MASH
1-1-1 modulator drives a 16-to-31 divider (a CML first cell and three TSPC
cells) around 23.68, and a type-II charge-pump loop with a third-order
passive filter closes at about 1.3 MHz. The logic runs on the reference
clock. It searches the band by counting the divider, trims the pump
current to the gain of the chosen band, and detects lock and loss of lock.

The analog blocks are ngspice subcircuits wired in the top cell, and the
logic (dietapline_logic) is synthesisable SystemVerilog. The block diagram
is given below.

::

   ref_in -> [ref_buffer] -> ref_clock --+--> [pfd] --up/down--> [charge_pump] --> vctrl
                                         |      ^                  ^ trim, preset     |
                                         |      | feedback         |            [loop_filter]
                                         |   [divider] <-- [cml_buffer] <--+          | vtune
                                         |      ^ modulus (retimed)        |          v
                                         v      |                 [vco_core]=[coil]=[tap_array]
                                   [logic: MASH 1-1-1, registers]          |     code (band)
                                                                    [output_buffer] -> lo_p, lo_n
                    [bias] -> every analog block (currents, pump reference, presets, varactor bias)
                    [window_comparator] vctrl below 0.40 V / above 0.75 V -> logic

The coil's centre is grounded, so the tap switches see the full supply on
their gates, each through a 100 kohm line filter (code_filter) that keeps
the supply's ripple off the on switches. The pair reaches the coil through
blocking capacitors, and each drain has its own feed: a 340 by 0.5 um PMOS
source under a 48 by 0.13 um cascode, mirrored from a cascoded 1/21 replica.
The feed and cascode gates are filtered to the supply with corners near
170 and 220 kHz, and a bypass settles them in about 0.3 us after enable.
The bias block's beta multiplier has a cascode on its degenerated device,
so its outputs move 2 % over the supply range. The coil is a model with no
drawn form and lies outside the IP's area.

2. Ports and registers
======================

2.1 Analog ports
----------------

The ports of the analog top cell (top) are listed below. Only ref_in,
lo_p, lo_n, vdd and vss leave the IP. The logic drives or reads every port
from ref_clock down.

==================== ========= ==================================================================
Port                 Direction Function
==================== ========= ==================================================================
ref_in               in        125 MHz reference, CMOS levels, into the inverter reference buffer
lo_p, lo_n           out       LO output, 2.90 to 3.04 GHz, from the CML-to-CMOS output buffer
vdd, vss             supply    1.2 V supply and ground of every analog block
ref_clock            out       buffered reference, to the PFD and the logic
feedback             out       divider output, to the PFD and the logic
up, down             out       PFD outputs, to the pump and the lock detector
state0 to state3     out       the divider's four cell outputs, for the frequency count
below, above         out       window comparator, vctrl below 0.40 V or above 0.75 V
modulus0 to modulus4 in        divider word, retimed in the divider
code0 to code11      in        tap code as a thermometer (the logic's band[11:0])
trim0 to trim3       in        pump current trim
preset0, preset1     in        vctrl preset select
enable               in        bias and oscillator on
==================== ========= ==================================================================

2.2 Logic ports
---------------

The ports of dietapline_logic are listed below. The bus, reset and status
ports face the SoC, and the rest connect to the analog ports of the same
name in section 2.1.

============== ========= ====================================================================
Port           Direction Function
============== ========= ====================================================================
ref_clock      in        125 MHz reference after the reference buffer
reset_n        in        asynchronous, active low
bus_address    in        register address, 3 bits
bus_write      in        write strobe, taken on the rising edge of ref_clock
bus_write_data in        24 bits
bus_read_data  out       24 bits, registered, one cycle after the address
feedback       in        divider output
state[3:0]     in        the divider's four cell outputs
up, down       in        PFD outputs
below, above   in        window comparator flags
band[11:0]     out       tap code as a thermometer, taps 0 to code - 1 on
trim[3:0]      out       pump current, code 8 is about 213 uA at typ
preset[1:0]    out       00 loop, 01 low (0.40 V), 10 mid, 11 high (0.75 V)
modulus[4:0]   out       divider word, 16 in search, modulator output in loop
enable         out       bias and oscillator on
lock           out       lock status
loss_of_lock   out       latched loss of lock, or the watchdog while the reference is stopped
search_error   out       target outside the measured range of the bands
============== ========= ====================================================================

2.3 Registers
-------------

The register map is given below. A write to FRACTION or INTEGER only stages
the value, and a write to COMMIT applies both and restarts the sequence.
The output frequency is 125 MHz times INTEGER plus FRACTION over 2^20.

======= ======== ====== ==========================================================================================
Address Name     Access Fields
======= ======== ====== ==========================================================================================
0       FRACTION RW     [19:0] fractional word (reset 713032, 2.96 GHz)
1       INTEGER  RW     [4:0] integer part (reset 23)
2       COMMIT   W      any value
3       CONTROL  RW     [0] auto-relock, [1] band override, [2] trim override, [7:4] band code, [11:8] trim code
4       STATUS   R      [3:0] state, [7:4] band code, [11:8] trim, [12] lock, [13] loss of lock, [14] search error
======= ======== ====== ==========================================================================================

The sequence, the state codes and the lock detector are described in the
logic document (dietapline logic, sections 2 to 5).

3. Operating conditions
=======================

The operating range of the IP is given below.

==================================== ===== ===== ===== ====
Parameter                            Min   Typ   Max   Unit
==================================== ===== ===== ===== ====
Supply (vdd)                         1.14  1.20  1.26  V
Junction temperature                 -40   27    105   C
Reference frequency                        125         MHz
Output frequency                     2.90  2.96  3.04  GHz
Division ratio                       23.20 23.68 24.32
Control voltage held in lock (vtune) 0.40  0.575 0.75  V
==================================== ===== ===== ===== ====

Every figure of section 4 is taken at the three sign-off corners below.
coil_q is the quality factor of the tapped coil model, which is not a kit
device.

====== === ========================== ====== =========== ======
Corner MOS Resistors, capacitors, HBT Supply Temperature coil_q
====== === ========================== ====== =========== ======
typ    tt  typical                    1.20 V 27 C        11
slow   ss  wcs                        1.14 V 105 C       10
fast   ff  bcs                        1.26 V -40 C       12
====== === ========================== ====== =========== ======

4. Electrical characteristics
=============================

Every figure in this datasheet comes from one run, called the CI run
below: .ci/run on a clean clone of commit e872ebf, which runs `signoff run`
on signoff/tap_array.toml and signoff/dietapline.toml. In that run the
model bench at fast stopped on its time-out (design notes, 14.4), so the
model figures at fast come from `signoff sim` of that bench alone at fast
on the same cells; they equal those of the CI run of ae6b11e. The whole
CI run of 7ffec8b gave the same figure at every corner of every row in
the README's table, the model's at fast included. The plots
were drawn from the run of 9b0d82d, whose figures equal these but for
band_margin, which no plot shows. Section 12
gives the flow's own figures from a run of the flow bench alone at commit
21e1b8f, whose rows equal those of the CI run. In the CI run the tap
array is its extracted layout (capacitance only, with each transistor's
fingers joined) and every other analog block is its schematic. The source
column says "extracted tap array, other blocks schematic" for figures of
the vco, loop and refspur benches, "model" for figures of the model bench
(whose block runs hold the same extracted array and schematics), and
"schematic" for the pump bench, which holds no tap array. Signoff's own
table labels the rows that use the extracted array "met on the schematic"
because the other blocks are schematics. The margin is the distance of
the worst corner from the limit, negative where the limit is missed.

4.1 Rows of the specification
-----------------------------

The rows of the specification are listed below with the CI run's figures.
Rows held at one corner only have figures at that corner.

============== ================== ====== ===== ===== ========= ======= =========================================== ================
Row            Limit              typ    slow  fast  Margin    Bench   Source                                      Status
============== ================== ====== ===== ===== ========= ======= =========================================== ================
band_low       at most 2.90 GHz   2.772  2.698 2.851 0.049 GHz vco     extracted tap array, other blocks schematic met
band_high      at least 3.04 GHz  3.281  3.184 3.389 0.144 GHz vco     extracted tap array, other blocks schematic met
band_overlap   at least 20 %      42.4   41.0  43.6  21.0 %    vco     extracted tap array, other blocks schematic met
jitter         at most 1.5 ps rms 1.27   1.17  1.35  0.15 ps   model   model                                       met
jitter_stretch at most 1.2 ps rms 1.27   1.17  1.35  -0.15 ps  model   model                                       missed (stretch)
ref_spur       at most -42 dBc           -60.7       18.7 dB   refspur extracted tap array, other blocks schematic met
frac_spur      at most -45 dBc    -62.3  -64.8 -60.7 15.7 dB   model   model                                       met (stretch)
supply_dj      at most 4 ps p-p   1.44   3.22  2.27  0.78 ps   model   model                                       met
bandwidth_low  at least 1.0 MHz   0.94   0.73  1.10  -0.27 MHz model   model                                       missed, pending
bandwidth_high at most 2.0 MHz    1.51   1.48  1.61  0.39 MHz  model   model                                       met
phase_margin   at least 50 deg    57.4   54.8  57.9  4.8 deg   model   model                                       met
lock_time      at most 25 us      20.5   20.6  20.1  4.4 us    model   model                                       met
lock_typical   at most 50 %       10.7               39.3 %    loop    extracted tap array, other blocks schematic met
lock_corners   at most 50 %       10.7   12.7  13.7  36.3 %    loop    extracted tap array, other blocks schematic met
lock_count     at most 0          0      0     0     0         loop    extracted tap array, other blocks schematic met
settle         at most 20 ppm     3.6    11.5  10.2  8.5 ppm   loop    extracted tap array, other blocks schematic met
agreement      at most 20 %       2.0    2.8   2.8   17.2 %    loop    extracted tap array, other blocks schematic met
power          at most 90 mW      8.14               81.9 mW   loop    extracted tap array, other blocks schematic met
logic_bench    at most 0 failures 0                  0         logic   RTL around the model (Icarus)               met
logic_reset    at most 0 unknowns 0                  0         logic   RTL (Icarus)                                met
route          0 violations       0                  0         flow    routed logic, slow and fast Liberty         met
setup_slack    at least 0 ns      0.0215             0.0215 ns flow    routed logic, slow and fast Liberty         met
hold_slack     at least 0 ns      0.0419             0.0419 ns flow    routed logic, slow and fast Liberty         met
============== ================== ====== ===== ===== ========= ======= =========================================== ================

The rows are defined as follows where the name does not say it. band_low
and band_high are read at the ends of the control range held in lock
(0.40 and 0.75 V). The jitter is integrated from 10 kHz to 30 MHz at
2.96 GHz fractional. ref_spur is held at the slow corner alone and is the
worst of 8 fixed-seed mismatch samples (section 9). supply_dj is the
output jitter for a 10 mV peak, 10 MHz sine on the oscillator supply. The
bandwidth rows are the least and greatest crossover over every tap code
and 50 mV step after the logic's pump trim. lock_time is a cold start to
20 ppm held for 1 us, band search and trim included, worst of 2.90, 2.96
and 3.04 GHz. lock_typical, lock_corners, settle and agreement come from
the loop bench's settling run (transistor bias, reference buffer, PFD,
pump and filter, with a behavioural oscillator and divider fitted at the
corner). lock_count and power come from ten reference cycles of the whole
loop on transistors. The flow rows hold the logic through the kit's stock
OpenROAD flow (section 12).

4.2 Rows of the project
-----------------------

The project holds the rows below in addition, from the same run. The
tap_step row belongs to the tap array's own configuration and is simulated
on the extracted array with the coil model alone.

=============== ================ ===== ===== ===== ======== ====== =========================================== ===============
Row             Limit            typ   slow  fast  Margin   Bench  Source                                      Status
=============== ================ ===== ===== ===== ======== ====== =========================================== ===============
band_step       at least 0.5 %   1.12  0.82  1.20  0.32 %   vco    extracted tap array, other blocks schematic met
band_margin     at least 0 MHz   -8.5  -19.4 -23.1 -23.1 MHz vco    extracted tap array, other blocks schematic missed, pending
supply_dj_bands at most 4 ps p-p 1.03  2.45  2.41  1.55 ps  supply extracted tap array, other blocks schematic met
pump_mismatch   at most 3 %      0.98  1.09  0.95  1.91 %   pump   schematic                                   met
pump_droop      at most 3 %      0.89  0.95  0.92  2.05 %   pump   schematic                                   met
pump_bleed_low  at least 12 %    14.98 14.97 14.98 2.97 %   pump   schematic                                   met
pump_bleed_high at most 18 %     15.02 15.00 15.02 2.98 %   pump   schematic                                   met
lock_correction at most 0        0     0     0     0        loop   extracted tap array, other blocks schematic met
tap_step        at least 0.5 %   1.18  0.93  1.18  0.43 %   taps   extracted tap array                         met
=============== ================ ===== ===== ===== ======== ====== =========================================== ===============

band_step is the least frequency step from one band code to the next at
0.575 V. band_margin is the room that the lowest-gain band leaves at the
mid preset for half its band step, 1 MHz of search error, DC pushing over
the supply range and drift over the temperature range (section 4.4). The pump rows are
taken over 0.40 to 0.75 V and every trim code. lock_correction counts the
cycles of the transistor run whose pump charge has the wrong sign.
supply_dj_bands is supply_dj's figure on the bands of worst static pushing
among those that can carry a channel (section 8).

4.3 Rows that miss
------------------

Two rows miss and stand in the pending list with their figures, which are
the CI run's. No limit has been changed for them.

============= ======================== ====================================================================================================================== ===================================
Row           Figure (typ, slow, fast) Cause                                                                                                                  Design notes
============= ======================== ====================================================================================================================== ===================================
bandwidth_low 0.94, 0.73, 1.10 MHz     the local gain falls to 40 to 60 % of its peak at 0.75 V, which a half-range trim cannot follow                        section 9.6, four attempts
band_margin   -8.5, -19.4, -23.1 MHz   band 0 drifts -12.4, -24.3 and +23.9 MHz, the small difference of the core current's rise and the varactor bias's fall sections 13.2 and 15, four attempts
============= ======================== ====================================================================================================================== ===================================

The stretch row jitter_stretch misses at every corner (1.17 to 1.35 ps
rms) and gates nothing. The flow rows are given in section 12.

4.4 Drift of the lowest-gain band
---------------------------------

The vco bench reads band 0's drift from settled runs at -40 and 105 C, with
the coil's Q at 12 and 10, at f(mid) and half a band step either side of
it (80 ns runs read over their last 10 ns once the cycle amplitude moves
by less than 0.2 %). The figures below are the CI run's (extracted tap
array, other blocks schematic). The current shift is the largest change of
frequency for 10 % more core current at any of the six drift points.

============================================ ====== ====== ======
Figure                                       typ    slow   fast
============================================ ====== ====== ======
drift at f(mid) less half a step (MHz)       -5.3   -18.1  +23.9
drift at f(mid) (MHz)                        -7.3   -20.2  +22.2
drift at f(mid) plus half a step (MHz)       -12.4  -24.3  +14.1
room less half a step (MHz)                  7.41   9.35   6.85
DC pushing (MHz)                             2.43   3.45   5.02
least settled swing (V)                      0.322  0.280  0.239
greatest settled swing (V)                   0.397  0.344  0.448
current shift (MHz)                          -6.9   -3.3   -7.8
envelope settling, longest (ns)              34.8   54.7   96.8
tuning point less settled, f(mid) (MHz)      +0.16  +0.42  -0.65
band_margin (MHz)                            -8.5   -19.4  -23.1
============================================ ====== ====== ======

5. Tuning curves
================

The tuning curves of the 13 band codes at the typical corner are plotted
below, from the vco bench of the CI run (extracted tap array, other blocks
schematic). The grey band is the output range.

.. figure:: img/tuning_curves.png
   :width: 90 %

   Frequency against tuning voltage, band codes 0 to 12, typical corner,
   CI run of 9b0d82d.

The vco bench's other figures are given below for the three corners, from
the same run and source. The local gain is read between points 50 mV apart,
and its ratio is the largest of the greatest to the least within one band.

======================================= ============ ============ ============
Figure                                  typ          slow         fast
======================================= ============ ============ ============
Band gain, least to greatest (MHz/V)    167 to 212   161 to 208   186 to 230
Local gain, least to greatest (MHz/V)   146 to 245   124 to 249   164 to 268
Local gain ratio, largest               1.53         1.80         1.58
Band step, least to greatest (%)        1.12 to 1.32 0.82 to 1.35 1.20 to 1.34
Pushing, largest over the bands (MHz/V) 26           52           42
Start-up time, longest (ns)             194          189          182
======================================= ============ ============ ============

bandwidth_low misses because of the local gain ratio. The trim is taken
from the average gain of half the control range, and the crossover at
0.75 V falls with the local gain there.

6. Lock transient
=================

The response to a phase step at 2.96 GHz fractional at the typical corner
is plotted below, from the loop bench of the CI run (extracted tap array,
other blocks schematic). The settling run and the linear model built from
the same run's block figures differ by 2.00 % (agreement). The ten
cycles of the whole loop on transistors start 2.64 ns off the settled
phase and move back towards it every cycle.

.. figure:: img/lock_transient.png
   :width: 90 %

   Phase error after a phase step, typical corner, CI run of 9b0d82d.

A cold start on the model around the real logic goes through the start,
preset, band search, gain measurement, return and lock wait steps of the
logic. The time until the output stays within 20 ppm is given below for
the channels of the lock_time row (model bench, model). The retry case is
a channel 1 MHz past the end of a band that the search still picks, so
that lock needs the retry in the neighbouring band.

========== ===== ===== ===== ====
Channel    typ   slow  fast  Unit
========== ===== ===== ===== ====
2.90 GHz   20.54 20.57 19.50 us
2.96 GHz   20.22 19.12 17.78 us
3.04 GHz   18.70 20.40 19.59 us
Retry case 19.41 20.12 20.13 us
========== ===== ===== ===== ====

7. Phase noise and jitter budget
================================

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The phase noise and jitter are therefore estimates of the
model bench. Each source's noise comes from .noise runs of its block and is
shaped by the linear loop of the highest trimmed crossover at 2.96 GHz.
Noise that enters at the tank reaches the phase through the oscillator's
impulse sensitivity function. Noise on the feed gate, the cascode gate and
the varactor bias acts mostly through the amplitude and the varactors'
AM-to-FM slope, so each of these nodes enters through its frequency
sensitivity, measured by a DC offset and by sine tones of 2.5 to 27.5 MHz
in one transient, and its noise density from .noise at the operating point
(DR-35). The mirror reaches the tank only through the feed gate's filter,
whose density already holds the mirror's noise, so it is no line of its
own. The phase noise by source at the typical corner is plotted below
(model, CI run).

.. figure:: img/phase_noise.png
   :width: 90 %

   Phase noise at 2.96 GHz by source, typical corner, model estimate, CI
   run of 9b0d82d.

The jitter budget is given below, integrated from 10 kHz to 30 MHz, with
each group's figure at the three corners (model, CI run). Groups add as
root sum of squares.

======================== ====== ===== ===== ===== ======
Group                    Budget typ   slow  fast  Unit
======================== ====== ===== ===== ===== ======
Oscillator               0.30   0.489 0.493 0.526 ps rms
of it, the bias nodes           0.401 0.330 0.462 ps rms
MASH quantization        0.75   0.878 0.645 1.095 ps rms
Pump                     0.40   0.714 0.742 0.531 ps rms
Filter (R1, R3)          0.35   0.312 0.409 0.245 ps rms
Reference buffer and PFD 0.25   0.021 0.035 0.015 ps rms
Divider and retiming     0.20   0.018 0.020 0.017 ps rms
Total                    1.50   1.272 1.174 1.349 ps rms
======================== ====== ===== ===== ===== ======

The oscillator and the pump exceed their budgets at every corner, the
modulator at typ and fast, and the filter at slow. Within the oscillator
the bias nodes are the largest part (the feed gate 0.07 to 0.34 ps, the
cascode gate 0.11 to 0.19 ps and the varactor bias 0.23 to 0.30 ps). The
total stays within the limit because the reference buffer, PFD and divider
take under a tenth of theirs.

The feed gate's sensitivity by the three methods is given below (MHz/V,
model bench, CI run). The kicks read the change of phase 8 cycles after a
charge kick on the gate and miss the path through the amplitude, which is
why they are not used for the bias nodes.

================================ ====== ====== ======
Reading                          typ    slow   fast
================================ ====== ====== ======
Kicks (impulse sensitivity)      10.1   -23.1  -24.1
DC offset of 2 mV                565    139    804
Sine tones, read at 10 MHz       627    173    835
================================ ====== ====== ======

8. Supply-induced jitter
========================

Supply ripple reaches the output through the oscillator's pushing, which
the loop's high-pass passes, and through the delays of the reference and
divider sides, which the loop's low-pass passes. The pushing at 10 MHz is
read from a 10 mV peak sine on the oscillator supply and its code lines,
with each cycle's frequency taken from the tank's zero crossings, because
the bias filters pass part of the ripple and a static step misreads it
(DR-27). Two rows hold it at 10 MHz. supply_dj (model bench) takes the
pushing from the supply tone of the run that also carries the bias nodes'
tones, at the band and control voltage that lock 2.96 GHz. supply_dj_bands
(supply bench) runs the sine alone on the two bands of worst static pushing
among those that can carry a channel and on the band that locks 2.96 GHz,
and takes the worst through the loop at 1.0 and 2.0 MHz crossover. The
figures of the CI run are given below (ps p-p, limit 4).

=============== ========= ========= ========= ====================================
Row             typ       slow      fast      Source
=============== ========= ========= ========= ====================================
supply_dj       1.44      3.22      2.27      model, pushing at the lock point
supply_dj_bands 1.03      2.45      2.41      extracted tap array, other blocks schematic
=============== ========= ========= ========= ====================================

The sweep from 100 kHz to 100 MHz (`make supply-sweep`) runs the same sine
at 1, 3, 10, 30 and 100 MHz and a 20 mV static step for the ripple below
1 MHz, at the worst corner, on the bands that carry 2.90 to 3.04 GHz there.
Its recorded run (slow, bands 6 to 9, mid control, commit 14ebdc9,
doc/data/supply_sweep.csv) is plotted below. It was made with the sine runs
under ngspice's step control. At slow that control read band 7's pushing
at 10 MHz at its lock point 4 % high and band 10's 9 % high against the
fixed steps that the supply bench now takes (design notes, section 12.9).

.. figure:: img/supply_jitter.png
   :width: 90 %

   Output jitter for 10 mV peak supply ripple, slow corner, bands 6 to 9
   at mid control, extracted tap array, other blocks schematic, recorded
   run of make supply-sweep.

The worst band at each ripple frequency of the recorded run is given below.
The output jitter is the worse of the loops at 1.0 and 2.0 MHz crossover.

========= ==== ================ ============= ======
Ripple    Band Pushing (MHz/V)  Jitter        Unit
========= ==== ================ ============= ======
100 kHz   9    47.0 (static)    21.9          ps p-p
300 kHz   9    47.0 (static)    47.4          ps p-p
1 MHz     6    28.1             29.8          ps p-p
3 MHz     6    24.7             13.3          ps p-p
10 MHz    6    19.4             2.25          ps p-p
30 MHz    6    14.4             0.52          ps p-p
100 MHz   7    36.1             0.39          ps p-p
========= ==== ================ ============= ======

Below 1 MHz the loop tracks the ripple and the figure is set by the static
pushing through the loop's gain. The largest figure, 47.4 ps p-p at
300 kHz, comes from the static step. It overstates the pushing there,
because above the gate filters' corners (tens of kilohertz) the feed and
cascode gates follow the supply, as the sine at 1 MHz shows (28 against
47 MHz/V).
At 10 MHz the loop's high-pass has closed and the figure is well within
the limit of 4 ps p-p.

9. Reference and fractional spurs
=================================

The refspur bench locks 3.000 GHz (ratio 24, so the modulator holds still)
at the slow corner with 8 fixed-seed mismatch samples. It runs the logic's
band search and trim on the oscillator, then the reference buffer, PFD,
pump, filter and window comparator in lock with the tank at rest, and reads
the 125 MHz tone on vtune with the measured local gain. The samples are
listed below (extracted tap array, other blocks schematic, CI run).

====== ========== ===================== =============================== ==== ==== ============ =========
Sample Spur (dBc) Second harmonic (dBc) From the varactor voltage (dBc) Band Trim Gain (MHz/V) vtune (V)
====== ========== ===================== =============================== ==== ==== ============ =========
1      -62.7      -81.8                 -63.7                           8    8    230          0.537
2      -63.1      -82.3                 -64.2                           8    8    222          0.520
3      -60.7      -79.8                 -61.7                           8    9    223          0.550
4      -64.3      -82.4                 -65.2                           8    8    224          0.528
5      -62.7      -81.8                 -63.6                           8    8    223          0.546
6      -63.2      -81.6                 -64.1                           8    9    222          0.551
7      -61.2      -80.3                 -62.1                           8    9    221          0.570
8      -64.7      -83.1                 -65.6                           8    8    220          0.533
====== ========== ===================== =============================== ==== ==== ============ =========

The worst sample gives -60.7 dBc, 18.7 dB inside the limit of -42 dBc.
The fractional spur comes from the model bench at 2.96 GHz: -62.3, -64.8
and -60.7 dBc at typ, slow and fast (model, CI run), against the stretch
limit of -45 dBc.

10. Power
=========

The loop bench reads the supply current of the analog blocks over the
last eight cycles of the ten-cycle run of the whole loop on transistors,
started near lock at 2.96 GHz. In that bench each analog block takes vdd
through a 0 V source of its own, so the power is read by block as well as
in total. The logic and the kit buffers that stand between it and the
analog pins run from their own supply and are not included. The totals
are given below (extracted tap array, other blocks schematic, CI run).

====== ===== ===== ====
Corner Power Limit Unit
====== ===== ===== ====
typ    8.14  90    mW
slow   7.91        mW
fast   8.58        mW
====== ===== ===== ====

The specification holds power at the typical corner alone, so the slow
and fast figures are for information.

The power by block at typ is given below, from the CI run's loop bench
(ten reference cycles of the whole loop on transistors, extracted tap array,
other blocks schematic). The bench fails when the blocks miss the total by
more than 0.1 %. In this run they sum to the total, 8.135 mW.

================= ==========
Block             Power (mW)
================= ==========
vco_core          2.500
output_buffer     2.395
divider           1.481
cml_buffer        0.848
bias              0.468
charge_pump       0.372
pfd               0.033
ref_buffer        0.022
window_comparator 0.018
tap_array         0.000
Total             8.135
================= ==========

The extracted tap array has only wiring capacitance on vdd. Its 0.15 nW
is the 10 Gohm shunt that the deck puts on every node.

11. Area
========

The area is an estimate from tools/area.py (`make area`). It was run
outside CI, on sources of cells, rtl, layout and tools unchanged from
commit 9b0d82d and the GDS that `make gds` writes from them. The tap array
is taken from its drawn layout. Every other analog block is summed from
its devices, with MIM capacitors at their plate and border and every other
device at the ratio of drawn to device area that the array shows (3.29).
The logic is its synthesized cell area on the kit's typical library
divided by a utilisation of 0.6. The coil is not included. The areas are
given below.

================= ========== ===============================
Block             Area (um2) Source
================= ========== ===============================
tap_array         12,793     drawn layout, 66.0 by 193.8 um
charge_pump       141,671    devices, MIMs as drawn
loop_filter       110,626    devices, MIMs as drawn
logic             91,642     synthesized cell area / 0.6
vco_core          43,843     devices
bias              23,130     devices
code_filter       9,949      devices
output_buffer     2,499      devices
divider           2,093      devices
ref_buffer        2,004      devices
cml_buffer        803        devices
window_comparator 454        devices
pfd               393        devices
Total             441,897    about 0.44 mm2 without the coil
================= ========== ===============================

The pump and the filter take most of the area, in their MIM capacitors. The
filters of the oscillator core and the bias block (gate, varactor bias and
start-up delay resistors with their capacitors) and the code lines' filters
raised the total by about 0.045 mm2 over the previous core.

12. Logic implementation
========================

The logic goes through the kit's stock OpenROAD flow (flow/run.sh) with the
slow and fast Liberty corners and a 5 % derate, ref_clock at 8 ns, the
feedback domain at 5.26 ns and state[0] at 0.613 ns. The results below come
from a signoff sim run of the flow bench at commit 21e1b8f, outside CI. The
routed layout is extracted again at each corner for the slack, and each
corner times the divider's bits against the state[0] tree with that
corner's divider delays.

================================= ============== =========== =========== ======
Figure                            Limit          Slow corner Fast corner Status
================================= ============== =========== =========== ======
Violations after detailed routing 0              0           0           met
Worst setup slack, 5 % derate     at least 0 ns  +0.022 ns   +0.212 ns   met
Worst hold slack, 5 % derate      at least 0 ns  +0.071 ns   +0.042 ns   met
Snapshot skew slack, setup        at least 0 ns  +0.101 ns   +0.212 ns   met
Snapshot skew slack, hold         at least 0 ns  +0.071 ns   +0.042 ns   met
Arm release skew                  at most 0.1 ns 0.041 ns    0.022 ns    met
Minimum pulse width violations    0              0           0           met
Core utilisation                                 35 %        35 %        set
================================= ============== =========== =========== ======

A kit flip-flop at the slow corner leaves no room for a gate between
registers at 0.613 ns, and the kit's clock gates need a longer pulse than
half that period. Every register on state[0] therefore samples its input
directly, and capture registers clocked from a short shift chain hold the
samples of each window edge (dietapline logic, section 4). The slimmest
setup path is the Gray count into the samples against its 0.5 ns bound.
The modulator takes its fraction and integer words on its own falling edge,
and the status read-back takes the watchdog flag through a two-stage
synchroniser. The design notes (sections 11.2 and 11.7) give the nine flow
runs that led here. The logic bench's reset test and 33 of its cases also
run on the synthesized netlist (4,439 cells) with the kit's cell models,
zero delay, with no failure and no unknown output after reset.

13. Corner crossings
====================

Each block's shortest bench was also run once, outside CI, at the
crossings of the specification's ranges that the sign-off corners do not
pair (slow transistors cold, fast transistors hot at low supply, and
passives against transistors), all on the schematic. The results are in
the corner crossings document (dietapline corner crossings, sections 2 to
6), and the cases that fail are listed below. Both stand in the pending
list. The block decks were last run on the cascoded core (commit
bd409fb), and the oscillator bench at both oscillator crossings with its
settled drift runs and the coil's Q of the crossing's temperature
(commits 3cfb8bf and 6a10fb8, extracted tap array, other blocks
schematic).

===================================== ====================== ==================================================
Case                                  Crossing               Result
===================================== ====================== ==================================================
Divider with the bias block's current ss, wcs, -40 C, 1.14 V stops dividing (77 errors in 31 cycles) at 31.5 uA
Divider with the bias block's current ss, bcs, 105 C, 1.14 V miscounts 22 of 81 cycles
band_margin                           ss, wcs, -40 C, 1.14 V -30.7 MHz, vbias_var at the supply
band_margin                           ff, bcs, 105 C, 1.14 V -19.8 MHz, varactor step at the bottom of the range
===================================== ====================== ==================================================

At slow and cold the bias block's beta multiplier does not give the CML
cells enough current, and a tail current of twice the pump reference cured
it in a copy of the project. At ss, bcs and 105 C the first cell lost an
input cycle in its swallow slot, which a toggle pair of half the width
cured in the same copy, with no count error at any crossing. At slow and
cold the NMOS varactor's bias clips at the supply, so band 0 moves 15.3 MHz
over the supply range and drifts -24.7 MHz over temperature. At fast, hot
and low supply its step sits at the bottom of the control range, so band 0
leaves 2.1 MHz less room than half its step. Both crossings keep their
band rows (least overlap 49.3 and 20.7 %). The tank starts in 391 ns at
slow and cold, within the logic's 1 us start wait. No other block stops
working or misses a row at a crossing.

14. Layout
==========

The tap array is drawn by layout/tap_array.py from the kit's PCells,
66.0 by 193.8 um (12,793 um2). The twelve switches are stacked on the
vertical axis with switch 0 nearest the coil centre's side, and the band
trim MIMs, the coupling MIMs, the varactors and their bias resistors sit
above them. The layout is plotted below (`make layout-plot`).

.. figure:: img/tap_array_layout.png
   :width: 60 %

   The drawn tap array.

The checks of the tap array's own configuration in the CI run are given
below (extracted layout).

===================================================== ================================================================================
Check                                                 Result
===================================================== ================================================================================
DRC                                                   no violation (density rules are not run on this cell, antenna rules are not run)
LVS                                                   match, 20 devices and 42 ports
Extraction                                            1276 fF and 2 resistors of wiring
tap_step                                              least step 1.18, 0.93 and 1.18 % at typ, slow and fast (at least 0.5 %)
Layout fault (one switch gate left off its code line) caught by LVS, port code5 lacks one gate
===================================================== ================================================================================

Magic writes every finger of a transistor as a device of its own. `make
extracted` joins the fingers of each switch and varactor back into one
device, and every bench of section 4 that holds the array simulates that
netlist.
