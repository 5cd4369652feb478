# ----------------------------------------------------------------------------
# constraint.sdc   Clocks, derates and port timing of the logic
# ----------------------------------------------------------------------------

# ---- clocks ------------------------------------------------------------------

# Reference, feedback at modulus 16 on 3.04 GHz, first divider cell at 3.26 GHz
create_clock -name ref_clock -period 8.000 [get_ports ref_clock]
create_clock -name feedback  -period 5.260 [get_ports feedback]
create_clock -name state0    -period 0.613 [get_ports {state[0]}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The snapshot's capture registers are clocked by registers on state[0]
# whose outputs rise once for each window edge, timed here as a divide by
# two, which has every one of their edges. They are defined only in a
# session that times one corner after the tree is built (slack.tcl names it
# in timing_corner). The tree builder then leaves these six-load nets to
# their registers, where a buffered tree added about 0.5 ns of latency at
# slow and the capture must land within half a period. With both corners in
# one session, OpenSTA took the source latency of these clocks from the fast
# corner and showed their paths at slow about 0.3 ns worse than they are,
# which stalled the flow's repair.
if {[info exists ::timing_corner]} {
    create_generated_clock -name rise_capture -source [get_ports {state[0]}] -divide_by 2 \
        [get_pins {counter.rise_first_edge*/Q counter.rise_second_edge*/Q}]
    create_generated_clock -name fall_capture -source [get_ports {state[0]}] -edges {2 4 6} \
        [get_pins {counter.fall_first_edge*/Q counter.fall_second_edge*/Q}]
    set_propagated_clock [get_clocks {rise_capture fall_capture}]
}

# ---- derates -----------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- drivers and loads -------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- inputs ------------------------------------------------------------------

set bus_inputs [get_ports {bus_address[*] bus_write bus_write_data[*] reset_n}]
set pump_inputs [get_ports {up down}]
set window_inputs [get_ports {below above}]

# Bus and reset come from a register outside on ref_clock
set_input_delay -clock ref_clock -max 2.000 $bus_inputs       ;# its clock to output and wiring, a quarter period
set_input_delay -clock ref_clock -min 0.100 $bus_inputs       ;# fastest kit flip-flop at the fast corner

# PFD pulses open at the rising reference edge and close by its reset pulse
set_input_delay -clock ref_clock -max 1.000 $pump_inputs      ;# 0.59 ns reset pulse at slow plus phase error in lock
set_input_delay -clock ref_clock -min 0.000 $pump_inputs      ;# a pulse can open right at the edge

# Window comparator switches at any time
set_input_delay -clock ref_clock 0.000 $window_inputs         ;# asynchronous, bounded below

# Bit b of the ripple (state[b]) changes only after a falling transition of
# state[0], because a carry leaves bit 0 only when it falls, and then only
# once the cells below it have switched. It must have settled at the
# transition b edges later and must not yet have changed at its own. Each
# bound counts from the state[0] port, so the check holds every data path
# against the latency of the state[0] tree at that register. The divider
# takes 190, 394 and 556 ps to bits 1 to 3 at the slow corner and 103, 209
# and 284 ps at the fast one, and the late bounds subtract b - 1 half
# periods. The divider and the logic share a die, so a session that times
# one corner gets that corner's divider. The flow's own repair times both
# corners in one session and takes the slow divider, whose bounds bind at
# the slow corner. The fast divider with the slow cells leaves no window at
# all, which would stop the repair from padding these paths.
set divider_late(slow)  {0.190 0.088 -0.055}
set divider_early(slow) {0.190 0.394 0.556}
set divider_late(fast)  {0.103 -0.098 -0.329}
set divider_early(fast) {0.103 0.209 0.284}

if {[info exists ::timing_corner]} {
    set late_change  $divider_late($::timing_corner)
    set early_change $divider_early($::timing_corner)
} else {
    set late_change  $divider_late(slow)
    set early_change $divider_early(slow)
}

foreach port {state[1] state[2] state[3]} late $late_change early $early_change {
    set_input_delay -clock state0 -clock_fall -max $late [get_ports $port]
    set_input_delay -clock state0 -clock_fall -add_delay -min $early [get_ports $port]
}

# ---- outputs -----------------------------------------------------------------

set modulus_outputs [get_ports {modulus[*]}]
set analog_outputs [get_ports {band[*] trim[*] preset[*] enable}]
set status_outputs [get_ports {bus_read_data[*] lock loss_of_lock search_error}]

# The divider reloads near the rising reference edge, where the loop puts feedback
set_output_delay -clock ref_clock -max 1.000 $modulus_outputs ;# reload setup and phase error during acquisition
set_output_delay -clock ref_clock -min 0.000 $modulus_outputs

# Switches and presets settle over microseconds after a change
set_output_delay -clock ref_clock -max 2.000 $analog_outputs  ;# wiring to the analog blocks, a quarter period
set_output_delay -clock ref_clock -min 0.000 $analog_outputs

# Read data and status go to a register outside on ref_clock
set_output_delay -clock ref_clock -max 2.000 $status_outputs  ;# its setup and wiring, a quarter period
set_output_delay -clock ref_clock -min 0.000 $status_outputs

# ---- crossings ---------------------------------------------------------------

# Every crossing below is bounded on its data path alone and has no hold check.
# The domains keep no clock groups, so a crossing not listed here is timed
# as synchronous and shows up as a failing path.

set samples [get_cells {counter.rise_sample* counter.fall_sample*}]
set arm_first [get_cells {counter.rise_arm[0]* counter.fall_arm[0]*}]
set gray_sample [get_cells {counter.gray_meta*}]
set reference_sync [get_cells {detector.toggle_sync[0]* detector.restart_sync[0]*}]
set lost_sync [get_cells {control.lost_sync[0]*}]
set feedback_registers [all_registers -clock feedback]
set snapshot_registers [all_registers -clock state0]
if {[info exists ::timing_corner]} {
    set snapshot_registers [all_registers -clock {state0 rise_capture fall_capture}]
}

# The release of the arm reset starts the snapshot, so its delay only moves
# both window edges alike, and 2 ns keeps the captures well before the read
# three reference cycles later. The two edge domains must see it less than
# one transition apart, which slack.tcl checks.
set_max_delay -ignore_clock_latency 2.000 -from [get_cells counter.arm_reset_n*] -to $arm_first
set_false_path -hold -from [get_cells counter.arm_reset_n*] -to $arm_first

# The decode reads the Gray count up to four oscillator periods after its edge,
# and the divider's own delay to feedback leaves about 0.54 ns of that at slow
set_max_delay -ignore_clock_latency 0.500 -from $feedback_registers -to $samples
set_false_path -hold -from $feedback_registers -to $samples

# The position is read four reference cycles after the arm
set_max_delay -ignore_clock_latency 8.000 -from $snapshot_registers -to [get_clocks ref_clock]
set_false_path -hold -from $snapshot_registers -to [get_clocks ref_clock]

# Gray count into the reference domain, bits kept within one feedback period
set_max_delay -ignore_clock_latency 5.260 -from $feedback_registers -to $gray_sample
set_false_path -hold -from $feedback_registers -to $gray_sample

# Reference toggle and restart toggle into the watchdog's synchronisers
set_max_delay -ignore_clock_latency 5.260 -from [get_clocks ref_clock] -to $reference_sync
set_false_path -hold -from [get_clocks ref_clock] -to $reference_sync

# Watchdog flag into its synchroniser, and straight to loss_of_lock because a
# stopped reference leaves the status register without a clock
set_max_delay -ignore_clock_latency 8.000 -from $feedback_registers -to $lost_sync
set_false_path -hold -from $feedback_registers -to $lost_sync
set_max_delay -ignore_clock_latency 8.000 -from $feedback_registers -to [get_ports loss_of_lock]
set_false_path -hold -from $feedback_registers -to [get_ports loss_of_lock]

# Window comparator into its two-stage synchronisers
set_max_delay -ignore_clock_latency 2.000 -from $window_inputs
set_false_path -hold -from $window_inputs

# Reset is released while the oscillator is still off (enable low until the
# first commit), so the feedback and snapshot registers see it with no clock
set_max_delay -ignore_clock_latency 8.000 -from [get_ports reset_n] -to [concat $feedback_registers $snapshot_registers]
set_false_path -hold -from [get_ports reset_n] -to [concat $feedback_registers $snapshot_registers]
