# Read sequencer on ihp-sg13g2

SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))

export DESIGN_NAME = read_sequencer
export DESIGN_NICKNAME = read_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/read_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# The stock flow unsets SDC_FILE before clock tree synthesis
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# Floorplan
# The stock grid puts its TopMetal stripes 75.6 um apart. The core is made 100 um wide so that it
# holds two of them, which leaves the block far larger than its cells.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# Tracks on the cell grid
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Timing at both corners
# Hold is repaired with a margin, because the flow times both corners in one session and the
# bench times each alone.
# The platform has one RC model (setRC.tcl, rcx_patterns.rules), so both corners are timed with
# nominal wires. The kit's Magic rules for min and max wires moved the slacks by less than
# 0.04 ns from its Magic nominal rules, which differ from the platform's by up to 0.14 ns.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Filler without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed router seed
export OR_SEED = 1
