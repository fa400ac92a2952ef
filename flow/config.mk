export DESIGN_NAME     = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/selftest.sv $(PROJECT_ROOT)/flow/clock_gate.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# No half-adder cells: the counters' carry chains are far from critical at 16 MHz, and
# gates leak less in power-down.
export ADDER_MAP_FILE :=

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

# PORTS
# The counter's ports face the slicer, the pins and the tester's pads a short way off; port buffers
# would add 35 cells of leakage to the power-down current.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# No dummy loads: the final report's images stop on an output pin with no net and never exit. 34
# registers at 16 MHz need no clkbuf_16, whose leakage counts in power-down.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list sky130_fd_sc_hd__clkbuf_4
