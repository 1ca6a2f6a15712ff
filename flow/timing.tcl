# ----------------------------------------------------------------------------
# timing.tcl : one corner's timing of the routed tm_counter
# ----------------------------------------------------------------------------
# benches/flow.sh runs this once for each corner, in a session of its own
# with only that corner's Liberty loaded. The parasitics are read again
# after the constraints because a port load set after them is timed wrongly
# until then.

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TM_COUNTER_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}

# ---------------------------------------------------------------- design
foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db   $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# ---------------------------------------------------------------- constraints
set ::clock_tree_built 1
source $::env(TM_COUNTER_SDC)
read_spef $::env(TIMING_SPEF)
set ::sta_recovery_removal_checks_enabled 1

if {![check_setup -verbose]} {
    error "timing.tcl: check_setup found paths without constraints"
}

# ---------------------------------------------------------------- report
puts "corner $::env(TIMING_CORNER)"
puts "liberty $::env(TIMING_LIBERTY)"
report_units
report_checks -path_delay max -digits 4 -fields {slew capacitance}
report_checks -path_delay min -digits 4 -fields {slew capacitance}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
