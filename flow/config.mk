# bist_seq through the stock OpenROAD flow on ihp-sg13g2, run by eucans/flow.py
export EUCANS_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = bist_seq
export DESIGN_NICKNAME = bist_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EUCANS_FLOW)/../rtl/bist_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(EUCANS_FLOW)/constraint.sdc

# Slow and fast corners repaired together, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.3

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid; no decap cells among the fillers
export MAKE_TRACKS = $(EUCANS_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(EUCANS_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 2012
