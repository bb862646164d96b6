WISTIM_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
WISTIM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wistim_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(WISTIM_FLOW)../rtl/wistim_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# SDC_FILE is gone by the time POST_CTS_TCL runs
export SDC_FILE = $(WISTIM_FLOW)constraint.sdc
export WISTIM_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WISTIM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WISTIM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(WISTIM_FLOW)padding.tcl
export PRE_CTS_TCL = $(WISTIM_FLOW)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WISTIM_FLOW)padding.tcl

# CLOCK TREE
# Only the gated branch gets a tree. The free-running clock reaches the clock gate and the six flops
# that stay on it as a plain net from the port, because every buffer there switches in idle.
# Nothing balances the two branches, so hold repair pads the paths into the gated flops instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clock_gate.gated_clk

# TIMING REPAIR
# The tree moves the port budgets, so the SDC is read again after it and repair runs there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WISTIM_FLOW)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# PLACEMENT
# At 1 MHz every path has over 700 ns of slack, and the core is under half full, so the placer's
# timing and routability loops only cost time.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
