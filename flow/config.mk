export DESIGN_NAME = sar_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
# the kit's Liberty is a later release than the platform's copy, and sign-off reads the kit's
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
# the kit's Liberty allows a fanout of 8, which binds the tree's leaves as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the stock arguments without the dummy load, whose open output breaks the minimum capacitance
# and leaves a driver without parasitics
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# routing
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells placed after routing can break spacing to wires, so the fill has none
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
