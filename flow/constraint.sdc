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
set divider_bits [get_ports {state[1] state[2] state[3]}]

# Bus and reset come from a register outside on ref_clock
set_input_delay -clock ref_clock -max 2.000 $bus_inputs       ;# its clock to output and wiring, a quarter period
set_input_delay -clock ref_clock -min 0.100 $bus_inputs       ;# fastest kit flip-flop at the fast corner

# PFD pulses open at the rising reference edge and close by its reset pulse
set_input_delay -clock ref_clock -max 1.000 $pump_inputs      ;# 0.59 ns reset pulse at slow plus phase error in lock
set_input_delay -clock ref_clock -min 0.000 $pump_inputs      ;# a pulse can open right at the edge

# Window comparator switches at any time
set_input_delay -clock ref_clock 0.000 $window_inputs         ;# asynchronous, bounded below

# Divider cells ripple from the first one, both edges of state[0] sample them
set_input_delay -clock state0 0.000 $divider_bits             ;# asynchronous to the snapshot, bounded below
set_input_delay -clock state0 -clock_fall -add_delay 0.000 $divider_bits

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

set snapshot [get_cells {counter.rise_* counter.fall_*}]
set gray_sample [get_cells {counter.gray_meta*}]
set reference_sync [get_cells {detector.toggle_sync[0]* detector.restart_sync[0]*}]
set lost_sync [get_cells {control.lost_sync[0]* bus_read_data[13]*}]
set feedback_registers [all_registers -clock feedback]
set state0_registers [all_registers -clock state0]

# Each divider bit must reach its register before the next state[0] transition
set_max_delay -ignore_clock_latency 0.306 -from $divider_bits -to $snapshot
set_false_path -hold -from $divider_bits -to $snapshot

# A toggled request must reach every snapshot register within one state[0] period
set_max_delay -ignore_clock_latency 0.613 -from [get_cells counter.request*] -to $snapshot
set_false_path -hold -from [get_cells counter.request*] -to $snapshot

# The decode reads the Gray count up to four oscillator periods after its edge,
# and the divider's own delay to feedback leaves about 0.54 ns of that at slow
set_max_delay -ignore_clock_latency 0.500 -from $feedback_registers -to $snapshot
set_false_path -hold -from $feedback_registers -to $snapshot

# The position is read four reference cycles after the request
set_max_delay -ignore_clock_latency 8.000 -from $state0_registers -to [get_clocks ref_clock]
set_false_path -hold -from $state0_registers -to [get_clocks ref_clock]

# Gray count into the reference domain, bits kept within one feedback period
set_max_delay -ignore_clock_latency 5.260 -from $feedback_registers -to $gray_sample
set_false_path -hold -from $feedback_registers -to $gray_sample

# Reference toggle and restart toggle into the watchdog's synchronisers
set_max_delay -ignore_clock_latency 5.260 -from [get_clocks ref_clock] -to $reference_sync
set_false_path -hold -from [get_clocks ref_clock] -to $reference_sync

# Watchdog flag into its synchroniser and the status read-back, and straight
# to loss_of_lock because a stopped reference leaves the status register
# without a clock
set_max_delay -ignore_clock_latency 8.000 -from $feedback_registers -to $lost_sync
set_false_path -hold -from $feedback_registers -to $lost_sync
set_max_delay -ignore_clock_latency 8.000 -from $feedback_registers -to [get_ports loss_of_lock]
set_false_path -hold -from $feedback_registers -to [get_ports loss_of_lock]

# Window comparator into its two-stage synchronisers
set_max_delay -ignore_clock_latency 2.000 -from $window_inputs
set_false_path -hold -from $window_inputs

# Reset is released while the oscillator is still off (enable low until the
# first commit), so the feedback and snapshot registers see it with no clock
set_max_delay -ignore_clock_latency 8.000 -from [get_ports reset_n] -to [concat $feedback_registers $state0_registers]
set_false_path -hold -from [get_ports reset_n] -to [concat $feedback_registers $state0_registers]
