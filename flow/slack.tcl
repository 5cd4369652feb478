# ----------------------------------------------------------------------------
# slack.tcl   Worst slack of the routed logic at one corner
# ----------------------------------------------------------------------------

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# The tree builder names the clock buffers and nets after their root net,
# and the brackets in those names, escaped or not, do not survive a SPEF
# written and read back. They are renamed here, in this session only, and
# extracted afresh.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
    set name [$object getName]
    if {[string match {clk*\[*} $name]} {
        $object rename [string map {\\[ _ \\] _ [ _ ] _} $name]
    }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
set ::timing_corner $::env(FLOW_CORNER)
source $::env(FLOW_SDC)

# ---- figures -----------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ---- snapshot skew ---------------------------------------------------------------

# The divider bits' input delays count from the state[0] port, so the slack at
# the samples of state[3:1] is the decode's margin against the tree latency.
proc cell_pin {cell name} {
    foreach pin [get_pins -of_objects $cell] {
        if {[get_property $pin lib_pin_name] eq $name} {
            return $pin
        }
    }
    error "no pin $name on [get_full_name $cell]"
}

proc cells_named {pattern expression} {
    set found {}
    foreach cell [get_cells $pattern] {
        if {[regexp $expression [get_full_name $cell]]} {
            lappend found $cell
        }
    }
    return $found
}

set bit_pins {}
foreach cell [cells_named {counter.rise_sample* counter.fall_sample*} {sample\[[0-2]\]}] {
    lappend bit_pins [cell_pin $cell D]
}
if {[llength $bit_pins] != 6} {
    error "[llength $bit_pins] samples of state\[3:1\] found, not 6"
}
set skew_setup 1e30
set skew_hold 1e30
foreach pin $bit_pins {
    set skew_setup [expr {min($skew_setup, [get_property $pin slack_max])}]
    set skew_hold [expr {min($skew_hold, [get_property $pin slack_min])}]
}
puts [format "snapshot skew slack max %.4f" $skew_setup]
puts [format "snapshot skew slack min %.4f" $skew_hold]

# Both edge domains must take the arm release at adjacent transitions, so the
# release may arrive at most 0.1 ns apart against each register's clock, which
# leaves the rest of a transition for their recovery and removal windows.
set release {}
foreach edge {rise fall} offset {0.0 0.3065} {
    set cell [cells_named "counter.${edge}_arm*" {arm\[0\]}]
    set latency [expr {[get_property [cell_pin $cell CLK] arrival_max_rise] - $offset}]
    lappend release [expr {[get_property [cell_pin $cell RESET_B] arrival_max_rise] - $latency}]
}
puts [format "arm release skew %.4f" [expr {[lindex $release 0] - [lindex $release 1]}]]

# ---- worst paths ---------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
