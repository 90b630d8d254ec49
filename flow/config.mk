# kw_ctrl on ihp-sg13g2

KW_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KW_ROOT := $(abspath $(KW_FLOW)/..)

export DESIGN_NAME = kw_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(KW_ROOT)/rtl/kw_ctrl.sv
export SDC_FILE      = $(KW_FLOW)/kw_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes ABC's target from the first period in the SDC, which is the 20 ns clk.
# The VCO counter needs the 3 ns one.
export ABC_CLOCK_PERIOD_IN_PS = 3000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The core is kept above 100 um because the platform's power ring does not fit a smaller one.
export DIE_AREA  = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty allows a fanout of 8, which binds the clock tree as well. At 100 um between buffers
# the root drove all 16 leaf buffers, so the distance is 40 um. Dummy loads are left out
# because their open outputs break the 1 fF min_capacitance of the Liberty.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 40 -dont_use_dummy_load

# Routing
export MAKE_TRACKS = $(KW_FLOW)/kw_ctrl_tracks.tcl
export FASTROUTE_TCL = $(KW_FLOW)/kw_ctrl_fastroute.tcl

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill
# Decap cells are left out because they break rule M1.b in the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
