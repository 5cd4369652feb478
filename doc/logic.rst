=============================
dietapline logic
=============================

The logic is synthesisable SystemVerilog (rtl/) clocked by ref_clock
(125 MHz). It holds the register block, the sequencer with band search, pump
trim and lock wait, the lock detector and the MASH 1-1-1 modulator. Two more
clock domains are small: the feedback domain holds the Gray counter of
feedback edges and the reference watchdog, and both edges of state[0] clock
the snapshot registers of the frequency counter. The modulator and the
divider word change on the falling edge of ref_clock, half a period from the
PFD edge, and the modulator takes its fraction and integer words on that
edge too. yosys (read_slang, synth) maps the whole of it to about 3100
generic cells and 570 flip-flops.

1. Ports
========

The following table lists the ports of dietapline_logic.

============== ========= ======================================================
Port           Direction Function
============== ========= ======================================================
ref_clock      in        125 MHz reference after the reference buffer
reset_n        in        asynchronous, active low
bus_address    in        register address, 3 bits
bus_write      in        write strobe, taken on the rising edge of ref_clock
bus_write_data in        24 bits
bus_read_data  out       24 bits, registered, one cycle after the address
feedback       in        divider output
state[3:0]     in        the divider's four cell outputs
up, down       in        PFD outputs
below, above   in        window flags: vctrl past the band's low- or
                         high-frequency end of 0.40 to 0.75 V
band[11:0]     out       tap code as a thermometer, taps 0 to code - 1 on
trim[3:0]      out       pump current, code 8 is about 213 uA at typ
preset[1:0]    out       00 loop, 01 low-frequency end, 10 mid, 11
                         high-frequency end
modulus[4:0]   out       divider word, 16 in search, modulator output in loop
enable         out       bias and oscillator on
lock           out       lock status
loss_of_lock   out       latched loss of lock, or the watchdog while the
                         reference is stopped
search_error   out       target outside the measured range of the bands
============== ========= ======================================================

The logic works in frequency order. The PFD's up raises the frequency, the
low preset puts the band at its low-frequency end, and below flags that end.
With the NMOS varactors the oscillator's gain is positive, so the pump, its
ladder and the window comparator connect straight, the low preset puts vctrl
at 0.399 V at 1.2 V, and vctrl under 0.40 V asserts below. A negative gain
(GAIN_SIGN in the oscillator model) crosses three pairs at the analog blocks
in the synthesizer's top: the pump's up and down inputs, its vpreset_low and
vpreset_high inputs, and the window comparator's below and above outputs.

2. Registers
============

The register map is given below. A write to FRACTION or INTEGER only stages
the value. A write to COMMIT applies both together and restarts the sequence
from the preset, or from the start step when the logic is idle after reset.

======= ========= ====== ================================================
Address Name      Access Fields
======= ========= ====== ================================================
0       FRACTION  RW     [19:0] fractional word (reset 713032, 2.96 GHz)
1       INTEGER   RW     [4:0] integer part (reset 23)
2       COMMIT    W      any value
3       CONTROL   RW     [0] auto-relock, [1] band override, [2] trim
                         override, [7:4] band code, [11:8] trim code
4       STATUS    R      [3:0] state, [7:4] band code, [11:8] trim,
                         [12] lock, [13] loss of lock, [14] search error
======= ========= ====== ================================================

The state field reads 0 idle, 1 start, 2 preset, 3 search, 4 gain, 5
return, 6 lock wait, 7 locked, 8 search error, 9 failed after the retry and
10 lost. Loss of lock and the search error clear only at a commit.

3. Sequence
===========

After reset the logic idles with the oscillator off until the first commit.
Each step waits a fixed number of reference cycles, set by a parameter of
dietapline_logic. The table gives the defaults and the times of a cold start
at 2.96 GHz in the logic bench.

================ ============ ====================== =========
Step             Preset       Cycles                 Time
================ ============ ====================== =========
Start            mid          125 (START_CYCLES)     1.0 us
Preset           mid          250 (PRESET_CYCLES)    2.0 us
Band search      mid          up to 4 counts         4.9 us
Gain measurement high, low    2 presets and 4 counts 8.6 us
Return           mid          125 (RETURN_CYCLES)    1.0 us
Lock wait        loop         lock after 128 quiet   1.3 us
================ ============ ====================== =========

A count waits BAND_CYCLES (16) after a band change, or PRESET_CYCLES after a
preset change, then opens a window of 128 cycles and reads it 4 cycles after
it closes. The lock flag rises about 18.8 us after the commit, and the
output stays within 20 ppm about 1.6 us later.

PRESET_CYCLES is set by the pump's settling at the slow corner, where the
tail of R1 and C1 is slowest (about 0.9 us). Between the former 0.30 and
0.90 V presets the pump's preset run left 1 to 5 mV after 2 us for steps of
0.26 to 0.57 V, and 9 mV after the start from a discharged filter, which
the start step's extra 1 us takes down to 3 mV. The steps between the 0.40
and 0.75 V presets are 0.175 and 0.35 V, so the error left in a count is
well under one count. The model bench prints the residual at the end of the
wait (preset_error_at_wait_mv) at every corner.

RETURN_CYCLES is shorter, because the loop only needs vctrl near mid when
it is released. The few tens of millivolts that can be left there after
1 us move the start frequency by a few MHz, which the loop takes out within
the lock wait. The retry path passes through the return twice.

3.1 Band search
---------------

The divider is held at 16 and vctrl at the mid preset. A binary search over
the 13 band codes keeps the highest band whose count does not exceed the
target count (128 times the division ratio, rounded) and the lowest band
whose count does. Of these two the band whose count lies nearer the target
is chosen. The other is the neighbour kept for a retry. Where the target
lies below band 0 or above band 12 at mid, the neighbour is band 1 or 11.
With the band override set, the search is skipped and the tap code stays
at the override band. Every count and any retry use that band, and a target
outside its measured range raises the search error.

3.2 Gain measurement and trim
-----------------------------

Both bands are counted at the high preset and then at the low preset, so a
retry needs no new counts. The search error is raised when the target lies
below the lower low count or above the higher high count of the two bands,
and the sequence stops there with the loop held.

The trim takes the count rise over the half of the range that holds the
target: mid minus low for a target at or below the mid count, high minus
mid above it. At 1.2 V the halves run from 0.399 to 0.575 V and from 0.575
to 0.747 V (0.1758 and 0.1724 V), inside the range that the loop holds in
lock, so the gain of parts of the curve that are never locked on does not
enter the trim. The tables were set with mid minus low on the 0.1758 V
half. A negative gain would put that count on the 0.1724 V half, where the
trim reads the gain about 2 % off, less than one count. The code is the number of table steps that 16 times the
rise lies below. The steps sit at the geometric means between the rises
that put gain times pump current exactly on 220 MHz/V times 200 uA, with
the pump at 2.13 uA a unit (code 8 at 213 uA, the typical corner). Code 8
is then centred on 206.6 MHz/V, code 0 on 413 MHz/V and code 15 on
114 MHz/V. At code 8 a half spans about 37 counts, so one count of error
moves the measured gain by 2.7 %. dietapline/logicmodel.py holds a bit
exact replica (trim_for) for the loop model.

The presets and the pump reference are both fixed fractions of the supply
(0.3325, 0.479 and 0.6227 for the presets), so the supply drops out of the
trim. A low supply narrows the halves and the rises with them, and the
trim picks more units, each smaller by the same factor.

3.3 Lock wait and retry
-----------------------

vctrl returns to mid for RETURN_CYCLES before the loop is released, and the
modulator leaves reset with the release. An attempt fails when lock has not
come within LOCK_DEADLINE (375 cycles, 3.0 us, the loop's settling plus one
lock window) or the slip count reaches 2 either way. One edge is allowed
because the loop can move the feedback edge across the falling-edge sample
during acquisition. A failed attempt retries once in the neighbouring band
(the override band again while the band override is set), after another
return to mid. The direction comes from the sign of the slip count, then
from the window comparator, then towards the neighbour. After a second
failure the state is failed.

4. Frequency count
==================

A Gray counter on the rising edge of feedback counts divider periods. At 16
the four cells form a ripple counter whose value v is the count plus 8, so
feedback rises as v steps from 7 to 8. Registers on both edges of state[0]
sample state[3:1] and the Gray count at every transition. Each window edge
holds the arm reset low for one reference cycle. From its release a one
shifts along a chain of registers in each edge domain, and the rising
outputs of its third and fourth stages clock capture registers, which take
the other domain's sample of the transition just before. The four captures are consecutive
transitions, and the first of them, the fourth transition after the
release, marks the oscillator edge that ends the window. The position of
the window edge is the Gray count times 16 plus the count in the cells
after the edge before the marking one. The direction of the marking
transition gives v[0]. It is a falling one when state[1] differs between
the first captures of the two domains, because bit 1 toggles only at a
falling transition.

At 1.63 GHz a kit flip-flop at the slow corner needs about 0.33 ns from
clock to output and 0.18 to 0.20 ns of setup, which leaves no room for a
gate in the 0.613 ns period. Every register clocked by state[0] therefore
takes a port, another register or a constant straight to its input. The
one exception is the falling sample of state[1], which passes an AND with
reset_n. Bit 1 toggles right after a falling transition, and the gate keeps
the new value from reaching the sample before its clock, which comes
through the tree and an inverter. The capture registers are clocked once
for each window edge, and they take samples that have been stable for half
a period.

Bit b of the ripple settles b + 1 cell delays after its oscillator edge, so
a transition of state[0] shows bit b of an edge 1 to b edges back while one
cell delay is under one oscillator period. A bit therefore reads true
whenever none of the edges within its reach carried into it. The decode
takes each bit from the first of the four transitions for which that holds,
given the bits below it. The Gray count is taken the same way, with a reach
of four edges.

The table lists the transition (0 is the marking one) that each part is
taken from.

======== =========== =======================================
Part     Transition  Later transition, and when it is used
======== =========== =======================================
v[0]     0           none, from the direction of transition
v[1]     0           none
v[2]     0           1 when v[1:0] is 0
v[3]     0           2 when v[2:0] is 0 or 1
Gray     0           3 when v is 8, 9 or 10
======== =========== =======================================

The decode holds while one cell delay is under one oscillator period
(307 ps at 3.26 GHz) and the delay from the oscillator edge to the Gray
count, less one cell delay, is under four periods. The slow corner's
divider has 188 ps a cell and 873 ps to feedback. On the routed logic the
samples of state[3:1] must also hold against the latency of the state[0]
tree, which the flow checks from the divider's delays at both corners.

5. Lock and loss of lock
========================

Lock is asserted when, for 128 consecutive cycles, up and down sampled on
the falling edge of ref_clock are both low, below and above are both low and
the slip count has not changed. The slip count is reference edges minus
feedback edges since the release, with the feedback count sampled on the
falling edge of ref_clock. It reads 0 while the loop is held.

Once locked, any change of the slip count latches loss of lock and drops
lock. A watchdog in the feedback domain raises loss of lock after 64
feedback edges without a reference edge. The pump then drives vctrl down, so
feedback keeps running. The watchdog reaches the loss_of_lock port directly,
since a stopped reference also stops the status register. The status bit
and the sequencer take it through a two-stage synchroniser into ref_clock,
and the status latches it once the reference returns. With auto-relock set, loss of lock
restarts the sequence from the preset and clears the watchdog. Otherwise the
loop stays released and the state is lost.

6. Verification
===============

benches/logic.py runs the logic in Icarus around the real-number model in
tb/model (oscillator from band and voltage tables with a temperature ramp
and pushing, pump with trim, mismatch, bleed, preset and compliance, the
third-order filter integrated at a fixed step, a PFD, and the divider with
per-cell ripple). The model crosses its pump, ladder and window flags as the
top does, by the gain_sign key of its parameter file. The tuning curves are
synthetic S-shaped fits of 150 to 300 MHz/V, in steps of 1.1 %, spanning
2.78 to 3.26 GHz between 0.40 and 0.75 V, with a hot fit 30 to 44 MHz below
the cold one. They rise with the control voltage for a positive gain, and
for a negative one each is the rising fit mirrored about the mid preset. The
pump has
2.13 uA a unit and the preset a time constant of 0.5 us. The divider runs
at the slow corner's delays (190 ps a cell, 875 ps to feedback) in every
case. The cases are listed below.

========================= ===================================================
Case                      Pass condition
========================= ===================================================
reset                     no unknown output in or after reset
snapshot                  1000 windows at random phase within one count, at
                          the slow corner's delays and at 260 ps a cell and
                          1150 ps to feedback
sweep                     3 targets 0.9 count apart across each of the 12
                          band boundaries, on both fits: lock, nearest
                          band, the target inside 0.40 to 0.75 V, trim as
                          the replica
channels                  2.90, 2.96 and 3.04 GHz lock without error
retune                    2.90 to 3.04 GHz and back, each locking
reference lost            loss of lock within 5 us, latched in status
relock                    auto-relock restarts and locks again
slip                      one slip after lock raises loss of lock
override                  manual band and trim reach the outputs and lock
impossible                2.70 and 3.40 GHz raise the search error
near miss                 a band 2, 6 or 11 MHz short never locks, and the
                          retry locks in the neighbour
drift                     lock on the cold fit holds through the ramp to hot
========================= ===================================================

The bench prints failures and reset_unknowns, the sign-off figures
logic.failures and logic.reset_unknowns, and names every failed check.

The results of the last run are given below. They come from the model on
the synthetic curves, not from a simulated or extracted circuit.

============================================== ===================
Figure                                         Value
============================================== ===================
failures, reset_unknowns                       0, 0
snapshot, worst of 1000 windows, both delays   0.97 count
output within 20 ppm, 2.90, 2.96, 3.04 GHz     20.0, 20.4, 18.9 us
slowest of the 72 sweep cases                  20.8 us, no retry
near miss, lock in the neighbour               22.3 to 23.8 us
loss of lock after the reference stops         0.55 us
vctrl after the ramp to the hot fit            0.75 V, lock held
============================================== ===================
