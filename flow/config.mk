# benstim control logic through the stock OpenROAD flow scripts on ihp-sg13g2
# (read by $FLOW_HOME/Makefile as DESIGN_CONFIG; flow/run_flow.sh runs it)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = benstim_ctrl
export DESIGN_NICKNAME = benstim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv \
                       $(PROJECT_ROOT)/rtl/anodic_trim.sv \
                       $(PROJECT_ROOT)/rtl/pulse_seq.sv \
                       $(PROJECT_ROOT)/rtl/arbiter.sv \
                       $(PROJECT_ROOT)/rtl/benstim_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# the product: four channels
export VERILOG_TOP_PARAMS = CHANNELS 4

# typedef'd enums, sized casts and functions: yosys's built-in SystemVerilog reader
export SYNTH_HDL_FRONTEND = slang
# at 1 MHz every path has hundreds of ns to spare: map for area
export ABC_AREA = 1

# repair at both corners that the bench judges, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold is repaired 100 ps past zero, so the routed clock tree and the
# per-corner timing after extraction still leave it positive
export HOLD_SLACK_MARGIN = 0.1

# 264 flip-flops and about 3,000 cells (38,900 um^2) in a square core of
# 101,700 um^2 that they fill to 38%
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.70
# Two free sites are kept beside every cell. Abutting cells crowd the access
# to their pins, and the router then needs half as long again for the same
# clean result.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most,
# and buffers every 100 um from the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 um sites, 0.42 um in y) and a 30% layer
# adjustment for the global router
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread: the run stays within a small machine's share
export NUM_CORES = 1
