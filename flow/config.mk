# ishmarg control logic, ORFS configuration

export DESIGN_NAME = ishmarg_ctrl
export DESIGN_NICKNAME = ishmarg_ctrl
export PLATFORM = ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Mapped netlist
# The project's own synthesis is used, because OpenROAD cannot link the
# netlist that ORFS writes from this RTL: it reads the string value of the
# dont_touch attribute on the kept cells as an integer and stops.
export SYNTH_NETLIST_FILES = $(CTRL_NETLIST)
export SDC_FILE = $(FLOW_CONFIG_DIR)/ishmarg_ctrl.sdc
export CTRL_SDC_FILE = $(SDC_FILE)

# Liberty, kit views
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_CONFIG_DIR)/dont_touch.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves, and the root needs
# its own buffer distance. Trees are built below the latch gate and the clock
# gate only, because CLK's kept loads may not move to tree buffers (ODB-0370).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
	-clk_nets {latch_open write_clock}

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
