# Seavane encoder in the stock flow

ENCODER_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = seavane_enc
export DESIGN_NICKNAME = seavane_enc
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ENCODER_DIR)/../../rtl/seavane_enc.sv
export SDC_FILE = $(ENCODER_DIR)/seavane_enc.sdc

# SDC_FILE is unset by the time the clock tree is built, so the hook reads this one
export ENCODER_SDC = $(ENCODER_DIR)/seavane_enc.sdc

# Repair and time both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: the power grid needs a core wider than about 54 um
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

# Tracks on the cells' own grid, and less derating of the routing layers
export MAKE_TRACKS = $(ENCODER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(ENCODER_DIR)/fastroute.tcl

# Repair timing once the tree is built, against the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ENCODER_DIR)/post_cts.tcl

# The library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(ENCODER_DIR)/pre_route.tcl
