# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sequencer
# ----------------------------------------------------------------------------

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export SEQ_FLOW_DIR  = $(PROJECT_ROOT)/flow

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/sequencer.sdc

# The platform marks sg13g2_lgcp_1 as don't-use. That only keeps the tools
# from adding one, and the clock gate instantiated in the RTL is kept.

# ---------------------------------------------------------------- corners
# The stock flow repairs a single corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan
# Core corner and size are whole sites (0.48 um) and rows (3.78 um), so the
# routing tracks below stay on the cells' pin grid. The 17.6 um margin holds
# the platform's core ring, and the platform's top-metal straps need at
# least 53.6 um of core each way.
export DIE_AREA  = 0 0 93.12 95.76
export CORE_AREA = 17.76 17.64 75.36 78.12

export PLACE_DENSITY = 0.60

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Only the gated clock gets a tree. The ungated clock reaches just the clock
# gate and the two en synchroniser flops, and every buffer on it would toggle
# through power-down.
export CTS_ARGS = -clk_nets gated_clk -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# ---------------------------------------------------------------- route
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Fill without decap cells, whose gate leakage would add to the power-down
# current.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
