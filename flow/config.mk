TRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = licq_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_FLOW)/../rtl/licq_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW)/trim.sdc

# CORNERS
# Repair runs at both ends, because the stock flow alone repairs the typical corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.6
