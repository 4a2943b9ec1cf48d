export DESIGN_NAME = residue_logic
export PLATFORM    = ihp-sg13g2

export LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export SYNTH_HDL_FRONTEND   = slang
export ABC_AREA             = 1
export VERILOG_FILES        = $(LOGIC_ROOT)/rtl/thermometer_encoder.sv \
                              $(LOGIC_ROOT)/rtl/cal_sequence.sv \
                              $(LOGIC_ROOT)/rtl/cancellation.sv \
                              $(LOGIC_ROOT)/rtl/residue_logic.sv
export VERILOG_INCLUDE_DIRS = $(LOGIC_ROOT)/rtl
export SDC_FILE             = $(LOGIC_ROOT)/flow/constraint.sdc

# slow and fast repaired together; the 5% derate sits in the SDC
export CORNERS        = slow fast
export LIB_FILES      = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# the kit's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# decap cells placed before detailed routing leave it unclean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
