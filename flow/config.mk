export DESIGN_NAME = wake_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/wake_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# CORNERS
# Both ends use the cold views. At 1.60 V the cold ss cells are the slower ones, and at 1.95 V the cold ff cells the faster.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA  = 0 0 34.04 35.36
export CORE_AREA = 1.84 2.72 32.2 32.64
export PLACE_DENSITY = 0.7

# PLACEMENT
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
