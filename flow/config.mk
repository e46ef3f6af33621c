export DESIGN_NAME = astgate_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/astgate_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(DESIGN_DIR)/astgate_seq.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the stock power grid's TopMetal1 stripes need a core at least 54 um wide
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.3

# The liberty's fanout limit of 8 holds on the clock tree too, so leaves take 8 sinks at most and
# the root gets a buffer distance. The tree is built for clk alone, because pwm_in reaches only
# the latch enable and the AND, and buffers there would only lengthen the pulse path.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -clk_nets clk

# repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
