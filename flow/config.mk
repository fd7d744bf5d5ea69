export DESIGN_NAME = lofas_dwa
export PLATFORM = ihp-sg13g2

# make -C runs in the flow's folder, so paths here start from this file's own
flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(flow_dir)/../rtl/lofas_dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# two threads: the flow shares its cpu budget with the logic bench
export NUM_CORES = 2

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# clock tree: liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' own grid
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# plain fillers; the platform's list adds decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
