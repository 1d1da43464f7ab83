FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trng_cal
export DESIGN_NICKNAME = trng_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trng_cal.sv
export SDC_FILE = $(FLOW_DIR)/trng_cal.sdc

export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60

# repair at both corners, the slow one for setup and the fast one for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
