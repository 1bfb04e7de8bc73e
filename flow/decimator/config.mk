# Decimation filter through the stock OpenROAD flow on ihp-sg13g2, run by eucans/flow.py
export EUCANS_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export EUCANS_SHARED = $(abspath $(EUCANS_FLOW)/..)

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EUCANS_SHARED)/../rtl/decimator.sv
export VERILOG_INCLUDE_DIRS = $(EUCANS_SHARED)/../rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(EUCANS_FLOW)/constraint.sdc

# Every path has hundreds of ns in hand, so ABC maps for area (6,442 cells against 7,311 for speed)
export ABC_AREA = 1

# Slow and fast corners repaired together, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The routed cells, clock tree and buffers included, take 0.10 mm2, half of the 450 um core. With their
# padding they fill 61% of it, so the placer raises the density to that and spreads them evenly.
export DIE_AREA = 0 0 500 500
export CORE_AREA = 25 25 475 475
export PLACE_DENSITY = 0.6

# One site of padding on each side of every cell. Pin access took 80 s with the cells abutted and 8 s with
# the padding.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid; no decap cells among the fillers
export MAKE_TRACKS = $(EUCANS_SHARED)/make_tracks.tcl
export FASTROUTE_TCL = $(EUCANS_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 2012
