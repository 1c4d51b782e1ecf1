# Sequencer on the stock flow
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RANCAP_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RANCAP_ROOT)/flow/sequencer.sdc
export SEQUENCER_SDC = $(RANCAP_ROOT)/flow/sequencer.sdc

# Repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(RANCAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RANCAP_ROOT)/flow/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RANCAP_ROOT)/flow/post_cts.tcl

# Fill with plain cells, since decap cells can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
