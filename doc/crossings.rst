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
