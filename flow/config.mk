# Calibration logic on sky130hd

export DESIGN_NAME = cal_ctrl
export PLATFORM    = sky130hd

# Sources beside this file
CAL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(CAL_FLOW_DIR)/../rtl/cal_ctrl.sv)
export SDC_FILE      = $(CAL_FLOW_DIR)/cal_ctrl.sdc
export POST_FINAL_REPORT_TCL = $(CAL_FLOW_DIR)/corner_report.tcl

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Timing corners
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core holds two met4 and two met5 straps of the stock grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.5

# Threads and seed
export NUM_CORES = 2
export OR_SEED = 1
