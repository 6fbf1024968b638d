# paths count from this file, so the flow can run in any build folder
CONFIG_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR  := $(patsubst %/,%,$(dir $(CONFIG_DIR)))
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE      = $(CONFIG_DIR)/constraint.sdc
export SYNTH_ARGS    = -noabc

# the flow would otherwise scrape the period from the SDC, in ns where abc wants ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# timing corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl

# floorplan, with the core on the unithd site grid
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.06 5.44 74.98 73.44

export NUM_CORES = 2
