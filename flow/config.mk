export DESIGN_NAME = lobmix_seq
export DESIGN_NICKNAME = lobmix_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/lobmix_seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/lobmix_seq.sdc
# The flow unsets SDC_FILE before the clock tree step, so post_cts.tcl reads it as SEQ_SDC.
export SEQ_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export DIE_AREA = 0 0 110 110
export CORE_AREA = 25 25 85 85
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl

# Decap cells placed as fill break the kit's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
