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
     - Count at modulus 16 over 256 cycles (7.8 MHz a count), pick the
       band whose centre is nearest, retry the neighbour once.
     - Logic bench, not built yet (listed in signoff/pending).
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
     - Replaced by the fix of case R2-1: the coil centre is grounded, so
       every tap sits at 0 V and a switch gets the full supply.
     - vco bench: amplitude, tank Q and start-up for every code.
   * - DR-5
     - Edge-count lock detect reports lock while the loop slips.
     - serious
     - Lock from up and down both low for 128 cycles; a never-cleared
       reference-minus-feedback count for loss of lock.
     - Logic bench, not built yet.
   * - DR-6
     - Up-down mismatch folds MASH noise into the band.
     - serious
     - Bleed current of 15 % of the pump current, so every PFD pulse is
       an up pulse.
     - Pump bench (bleed 14.97 to 15.05 %); jitter line in the model,
       not built yet.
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
     - Model noise budget, not built yet.
   * - DR-9
     - A band calibrated cold reaches a rail when warm.
     - serious
     - Varactor bias is vpreset_mid plus the VGS of a replica of the
       varactor's length, so the C-V step tracks threshold.
     - vco bench drift figure, not built yet (case R2-3).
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
     - Logic bench, not built yet.

3. Findings of the second review
================================

The second reading worked four cases through the plan. Each was checked with
the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - AC-coupled tap switches cannot short the coil: with coupling
       capacitors of five times the off-capacitance, turning on the
       outermost tap lowers the tank frequency by 2.2 %. The same switch
       tied straight to the taps raises it by 12.6 %
       (benches/blocks/tap_coupling.sp, typical corner).
     - fatal
     - The coil centre is grounded and the switches tie straight to the
       taps. The pair reaches the coil through 10 pF blocking
       capacitors, each drain has its own PMOS source, and each gate is
       AC-coupled to the opposite side of the coil and DC-tied to its own
       drain, so the pair can neither latch nor run as a multivibrator.
     - Project row band_step: every code must raise the frequency by at
       least 0.5 % (vco bench).
   * - R2-2
     - A new channel written after lock never restarts band search, so
       a retune from 2.90 to 3.04 GHz rails vctrl.
     - serious
     - A commit write applies integer and fraction together and restarts
       the sequence from preset; the sequencer idles until the first
       commit.
     - Logic bench with a 2.90 to 3.04 GHz retune, not built yet
       (listed).
   * - R2-3
     - Half of (span minus step) must hold count error, pushing and
       drift; at the lowest gain almost nothing is left for drift.
     - serious
     - Not yet done. The band plan now steps 1.14 % with spans of 65 to
       83 MHz at the typical corner; the drift and pushing runs and the
       margin figure are still to come.
     - vco bench margin figure, not built yet (listed).
   * - R2-4
     - A two-point gain hides a local slope that can break the
       bandwidth and margin rows inside a band.
     - serious
     - Partly done. The model bench trims each band from its two-point
       gain and then checks the crossover and margin at the local gain of
       each half of the control range. At the slow corner the lower half
       is 1.4 times steeper than the upper (231 against 168 MHz/V in band
       0), which put the margin at 48 deg with the first filter. C2 was
       cut to 2.2 pF and the third pole moved to 4.5 MHz, giving 52.7 deg
       worst over every band and corner. Steps of 50 mV are still to come.
     - model bench rows bandwidth_low, bandwidth_high and phase_margin;
       the 50 mV sweep is listed.
