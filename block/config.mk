# TEWA block for OpenROAD-flow-scripts

TEWA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export TEWA_CELLS := $(basename $(notdir $(wildcard $(TEWA_ROOT)/lef/*.lef)))

export DESIGN_NAME = tewa_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TEWA_ROOT)/block/tewa_block.v
export SDC_FILE = $(TEWA_ROOT)/block/tewa_block.sdc

# Library views
export ADDITIONAL_LEFS = $(wildcard $(TEWA_ROOT)/lef/*.lef)
export ADDITIONAL_LIBS = $(wildcard $(TEWA_ROOT)/lib/tt/*.lib)
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(wildcard $(TEWA_ROOT)/lib/ss/*.lib)
export ADDITIONAL_FAST_LIBS = $(wildcard $(TEWA_ROOT)/lib/ff/*.lib)
export ADDITIONAL_GDS = $(wildcard $(TEWA_ROOT)/build/gds/*.gds)

# Keep the TEWA cells out of mapping and repair
export SYNTH_HIERARCHICAL = 0
export DONT_USE_CELLS = $(TEWA_CELLS)
export PRE_FLOORPLAN_TCL = $(TEWA_ROOT)/block/keep_links.tcl
export PRE_DETAIL_ROUTE_TCL = $(TEWA_ROOT)/block/release_links.tcl

# Repair antennas after detailed routing only, because repair after global
# routing stops on a dont_touch link (ODB-0373)
export SKIP_ANTENNA_REPAIR = 1

# Repair at the slow and the fast corner. TEWA's Makefile names its own
# characterisation corners CORNERS, so a value given to it on the command line
# is overridden here.
override export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Leave free sites beside every cell, because the dense Metal1 pins of the
# array cells otherwise hold the detailed router for minutes on a few stubborn tiles
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Tracks on the cell grid
export MAKE_TRACKS = $(TEWA_ROOT)/block/make_tracks.tcl
export FASTROUTE_TCL = $(TEWA_ROOT)/block/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
