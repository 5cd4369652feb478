# ----------------------------------------------------------------------------
# slack.tcl   Worst slack of the routed logic at one corner
# ----------------------------------------------------------------------------

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# The tree builder names the state[0] buffers and nets after the port, and
# the brackets in those names do not survive a SPEF written and read back.
# They are renamed here, in this session only, and extracted afresh.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
    set name [$object getName]
    if {[string match {clk*\[*} $name]} {
        $object rename [string map {[ _ ] _} $name]
    }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# ---- figures -----------------------------------------------------------------

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ---- worst paths ---------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min
report_check_types -max_slew -max_capacitance -max_fanout -violators
