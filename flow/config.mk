export DESIGN_NAME     = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/selftest.sv $(PROJECT_ROOT)/flow/clock_gate.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# The flow repairs setup at ss, -40 C, 1.60 V and hold at ff, -40 C, 1.95 V: the kit's
# files that bracket the counter's 1.62-1.98 V supply on the slow and fast sides.
KIT_LIB          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# No dummy loads: the final report's images stop on an output pin with no net and never exit.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
