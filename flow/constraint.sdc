# ----------------------------------------------------------------------------
# constraint.sdc : tm_counter clocks, ports, crossings and derates
# ----------------------------------------------------------------------------
# Read by the flow before and after the clock tree and by the flow bench's
# own timing, always on the flat netlist, so only ports and leaf pins are
# named. CLOCK_ARRIVAL_TCL is signoff's port-budget helper.

set tclk_period    10.0
set divclk_period  4.5
set input_max      [expr {0.25 * $tclk_period}]
set input_min      [expr {0.05 * $tclk_period}]
set output_max     [expr {0.25 * $tclk_period}]
set output_min     0.0
set port_driver    sg13g2_buf_4
set port_load      0.010

# ---------------------------------------------------------------- clocks
create_clock -name TCLK   -period $tclk_period   [get_ports TCLK]
create_clock -name DIVCLK -period $divclk_period [get_ports DIVCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell $port_driver -pin X [all_inputs]
set_load $port_load [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ---------------------------------------------------------------- ports
# The tester drives and samples against TCLK. The budgets count from the
# mean arrival of TCLK at the registers once the tree is built.
if {![info exists ::env(CLOCK_ARRIVAL_TCL)]} {
    error "constraint.sdc: CLOCK_ARRIVAL_TCL does not name signoff's sdc.tcl"
}
source $::env(CLOCK_ARRIVAL_TCL)
set tester [at_mean_arrival TCLK]

set data_inputs [get_ports {RST_N TM_EN GATE}]
set_input_delay  {*}$tester -max $input_max  $data_inputs
set_input_delay  {*}$tester -min $input_min  $data_inputs
set_output_delay {*}$tester -max $output_max [all_outputs]
set_output_delay {*}$tester -min $output_min [all_outputs]

# ---------------------------------------------------------------- crossings
# TCLK and DIVCLK are asynchronous. Every path between them loses its hold
# check and keeps a setup bound of one period of the capturing clock, with
# clock latency left out, in place of a clock group that would drop it.
set_false_path -hold -from [get_clocks TCLK]   -to [get_clocks DIVCLK]
set_false_path -hold -from [get_clocks DIVCLK] -to [get_clocks TCLK]

# synchroniser first stages
set_max_delay -ignore_clock_latency $divclk_period -from [get_clocks TCLK]   -to [get_clocks DIVCLK]
set_max_delay -ignore_clock_latency $tclk_period   -from [get_clocks DIVCLK] -to [get_clocks TCLK]

# Count bus: the DIVCLK count has been static for two or more TCLK cycles
# when COUNT captures it, so one TCLK period bounds the 13 bits' skew.
set count_registers [get_fanin -to [get_ports COUNT*] -flat -startpoints_only -only_cells]
set_max_delay -ignore_clock_latency $tclk_period -from [get_clocks DIVCLK] -to $count_registers

# Asynchronous clear: RST_N and TM_EN clear both domains at once and two
# flip-flops in each domain retime the release, so removal is not checked
# and each domain bounds the clear by one of its periods.
set clear_inputs [get_ports {RST_N TM_EN}]
set_false_path -hold -from $clear_inputs
set_max_delay -ignore_clock_latency $tclk_period   -from $clear_inputs -to [get_clocks TCLK]
set_max_delay -ignore_clock_latency $divclk_period -from $clear_inputs -to [get_clocks DIVCLK]
