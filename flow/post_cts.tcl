# ----------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock trees are built
# ----------------------------------------------------------------------------

# The constraints are read again so that every clock is propagated and the
# port delays count from the built tree.
set ::clock_tree_built 1
source $::env(DIETAPLINE_SDC)

repair_timing_helper

detailed_placement
