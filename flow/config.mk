# DESIGN
FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = johnson_counter
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)../rtl/band_decoder.sv $(FLOW_DIR)../rtl/johnson_counter.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both libraries come from the PDK, at the ends of the 1.08 to 1.32 V supply range.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
# The stock power grid's TopMetal1 straps need a core at least 54 um wide. The
# synthesised counter and decoder fill 26% of it, and 45% once the flow's port
# buffers and hold delays are in.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl

# PINS
# With the pins two tracks apart, the clock net's non-default rule had no room beside
# its pin, and detailed routing spent 80 s on spacing errors there.
export PLACE_PINS_ARGS = -min_distance 4

# CLOCK TREE
# The cells allow a fanout of 8, so leaf clusters stay at 8 and the root is buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
