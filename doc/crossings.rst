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
the cell's current fall together. The runs are given below.

======================================= ============== ================
Run                                     Buffer / cell  Count errors
======================================= ============== ================
slow_cold, cell at the bias current     50 / 31.5 uA   0 of 81
slow_cold, buffer at the bias current   31.5 / 50 uA   0 of 82
slow_cold, both at the bias current     31.5 / 31.5 uA 77, stops
slow_cold, both at twice iref           43.4 / 43.4 uA 0 of 81
ss_bcs, both at twice iref              52.2 / 52.2 uA 37 of 80
======================================= ============== ================

Twice the pump reference stands in for a tail current set by a supply
fraction across rppd. It cures slow_cold but not ss_bcs, which also
miscounts with an ideal 50 uA (35 errors). At ss, 105 C with bcs resistors
the cell is limited by speed or swing, not by its current, so the next
attempt must change the cell's sizing or its load. No tail cell has been
drawn or run at the sign-off corners.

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
