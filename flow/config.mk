export DESIGN_NAME = tqp_sequencer
export PLATFORM = sky130hd

flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(flow_dir)../rtl/tqp_sequencer.sv)
export SDC_FILE = $(flow_dir)constraint.sdc

# repair and report at both ends of the supply and temperature range
PDK_ROOT ?= /opt/pdk
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

export NUM_CORES = 1
