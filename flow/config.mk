# ctrl on sky130hd through the stock OpenROAD flow; run.sh sets WORK_HOME
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# The kit's full adders make slow ripple chains of the lock counters
export ADDER_MAP_FILE :=

export SDC_FILE = $(FLOW_CONFIG_DIR)/ctrl.sdc

# The post-CTS script reads the SDC again, and SDC_FILE is erased by then.
export CTRL_SDC = $(SDC_FILE)

# fb's period, the tightest the logic sees
export ABC_CLOCK_PERIOD_IN_PS = 2500

# The slow corner is ss at 1.60 V and 100 C, the nearest slow view below the
# specification's 1.71 V and 105 C, and the fast corner is ff at 1.95 V and
# -40 C. typical is there for the power estimate at the budget's corner, and
# the repair sees it too.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# The clock gates split each gated clock into trees of its own. By default
# the tree builder then pads every shallower branch with delay buffers to the
# latency of the deepest gated one, which made refi's tree about 1.2 ns later
# at the slow corner and pushed preset past its output budget. We leave the
# branches unbalanced instead. Flip-flops behind a gate then take their clock
# up to two gate delays late, and the hold repair after the tree covers the
# paths into them. The builder's own choice, clkbuf_16 with dummy loads,
# spent half of the locked state's power in a design of under 200
# flip-flops, so the trees are built from clkbuf_4 without dummy loads.
# Trees are built for the gated clocks named here and nowhere else. refi
# reaches only the gates on it and the block count, through the one buffer
# that pre_cts.tcl places, and fb, fb_half and the sampler's clock drive
# their few flip-flops directly.
export CTRL_TREE_CLOCKS = seq_clock search_clock event_clock monitor_clock result_clock reg_clock
export CTS_ARGS = -clk_nets {$(CTRL_TREE_CLOCKS)} -sink_clustering_enable -repair_clock_nets \
  -no_insertion_delay -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_4

# Timing repair after the tree runs in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl

# conb_1 padding before each legalisation, and before the tree the clock
# nets that get none
export CTRL_PADDING = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(CTRL_PADDING)
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_PADDING)

# slack at each corner and the power estimate, in reports/.../6_corner.rpt
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_report.tcl

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export OR_SEED = 1
export NUM_CORES = 2
