# ----------------------------------------------------------------------------
# post_cts.tcl : constraints on the built tree, then timing repair
# ----------------------------------------------------------------------------
# The port delays count from the tree's mean arrival, which exists only now.
# SDC_FILE is unset by this stage, so the path comes under its own name.

# ---------------------------------------------------------------- constraints
set ::clock_tree_built 1
log_cmd source $::env(TM_COUNTER_SDC)

# ---------------------------------------------------------------- repair
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
    error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
