# Sequencer flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = cds_sequencer
export DESIGN_NICKNAME = cds_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cds_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# The platform's grid puts the TopMetal1 straps at a 75.6 um pitch, which
# stops pdngen on a core of about 50 um (PDN-0185) and leaves this core of
# about 95 um one pair. run_flow.py writes a copy with a 22.68 um pitch,
# four pairs here, into the run folder.
export PDN_TCL = $(WORK_HOME)/pdn.tcl

# Clock tree
# Keep clusters to Liberty's fanout limit of 8, which binds the clock too,
# and let the root drive through buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree in POST_CTS_TCL, where the SDC is read again
# so that the port delays count from the built tree. SDC_FILE is unset by
# then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
