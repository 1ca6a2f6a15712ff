# ----------------------------------------------------------------------------
# config.mk : ORFS design configuration of tm_counter on ihp-sg13g2
# ----------------------------------------------------------------------------
# The flow is run by benches/flow.sh, which sets WORK_HOME outside the
# repository and exports CLOCK_ARRIVAL_TCL for the constraints.

# ---------------------------------------------------------------- design
export DESIGN_NAME        = tm_counter
export DESIGN_NICKNAME    = tm_counter
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../logic/tm_counter.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# abc aims at the faster clock, DIVCLK at 4.5 ns.
export ABC_CLOCK_PERIOD_IN_PS = 4500

# ---------------------------------------------------------------- corners
# The stock flow repairs one corner unless both are named.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1          # ns, repaired beyond zero

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 25
export CORE_ASPECT_RATIO  = 1

# At the platform's density of 0.65 one routing violation took nine more
# router iterations to clear; 0.60 routes clean in four.
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS        = $(DESIGN_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays follow the built tree, so the constraints are read again and
# timing is repaired in the hook rather than by the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(DESIGN_DIR)/post_cts.tcl
export TM_COUNTER_SDC     = $(DESIGN_DIR)/constraint.sdc

# ---------------------------------------------------------------- route
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# Fill takes no decap cells, a trap on this kit that the sign-off guide's
# closing notes list under ihp-sg13g2.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
