export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = idac_logic
export DESIGN_NICKNAME = idac_logic
export PLATFORM = ihp-sg13g2

# the netlist that the transient benches simulate, from make decoder
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/decoder/idac_logic.v
export SDC_FILE = $(PROJECT_ROOT)/flow/idac_logic.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

export HOLD_SLACK_MARGIN = 0.1

# liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export POST_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_buffers.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
