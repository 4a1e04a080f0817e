# ormflux_digital on sg13g2_stdcell through the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME ?= ormflux_digital
export VERILOG_FILES ?= $(addprefix $(ROOT_DIR)/rtl/,ormflux_counter.sv ormflux_control.sv ormflux_digital.sv)
export SDC_FILE ?= $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired in one run, hold with 50 ps to spare. At 100 ps
# the synchronizer's flop-to-flop paths (about 80 ps) each took a delay cell,
# and every added cell leaks in sleep.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Ports are not buffered, since a cell on every port costs sleep leakage
# (a buf_1 draws about 4 nA at fast_hot) and a 500 ns clock does not need it
export DONT_BUFFER_PORTS = 1

# Cells of drive 2 and up leak about twice as much as their _1 versions, or more
export DONT_USE_CELLS += sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 \
  sg13g2_and4_2 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16 \
  sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_mux2_2 \
  sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 sg13g2_nor3_2 \
  sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 sg13g2_dfrbpq_2

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# The clock tree is built of buf_1 in clusters of 8, since Liberty's fanout
# limit binds it too.
# CTS_ARGS replaces all of the flow's own arguments. The nets are named so
# that pulse, with its four flops, gets no tree, and counter.clk must stay in
# the list or the clock gate drives all its 21 flops alone. Dummy loads only
# balance the tree, which a 500 ns clock does not need.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -clk_nets {clk counter.clk} \
  -dont_use_dummy_load

# Tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Detailed router's seed
export OR_SEED = 7
