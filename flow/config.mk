# ormflux_digital on sg13g2_stdcell through the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME ?= ormflux_digital
export VERILOG_FILES ?= $(addprefix $(ROOT_DIR)/rtl/,ormflux_counter.sv ormflux_control.sv ormflux_digital.sv)
export SDC_FILE ?= $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired in one run, hold with 100 ps to spare
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Detailed router's seed
export OR_SEED = 7
