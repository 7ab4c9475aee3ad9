# Correlator through the stock flow

export DESIGN_NAME = correlator
export DESIGN_NICKNAME = correlator
export PLATFORM = ihp-sg13g2

DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/correlator.sv)
export VERILOG_TOP_PARAMS = CODE_BITS 8
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Time both corners of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Keep every clock net within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break M1.b, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
