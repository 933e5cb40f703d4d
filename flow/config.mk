# wake_sequencer (rtl/wake_sequencer.sv) through the stock OpenROAD-flow-scripts on ihp-sg13g2.
# Run by flow/run_flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow

WAKE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WAKE_ROOT := $(abspath $(WAKE_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2

# SystemVerilog (int parameters, a generate-if with $error) through Yosys's slang frontend;
# the kit cells that the RTL instantiates are Liberty blackboxes there
export VERILOG_FILES = $(WAKE_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WAKE_FLOW)/wake_sequencer.sdc

# The kit's own Liberty (revision 0.1.4; the platform's copies are 0.1.3): typical for
# synthesis, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) for every OpenROAD step
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Keep the hand-instantiated cells as drawn (no removal, resizing or port buffers behind them)
export PRE_FLOORPLAN_TCL = $(WAKE_FLOW)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# Floorplan: the stock power ring wants a core of 100 um or more, 20 um inside the die.
# Corners on the 0.48 x 0.42 um track grid and on whole rows (3.78 um) from the die's origin: 27 rows.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.65

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y), layer adjustment 0.3
export MAKE_TRACKS = $(WAKE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(WAKE_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins, above the 5 % derate of the SDC
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill cells alone: the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill from the platform's fill.json, ahead of the kit's density rules
export USE_FILL = 1

# The router's only seed
export OR_SEED = 1
