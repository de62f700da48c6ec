# KAYCOL column logic flow

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design and kit
export DESIGN_NAME = kaycol_collogic
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow

# Read the RTL as it stands, through slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kaycol_sar.sv \
  $(PROJECT_ROOT)/rtl/kaycol_trimdec.sv \
  $(PROJECT_ROOT)/rtl/kaycol_trimlogic.sv \
  $(PROJECT_ROOT)/rtl/kaycol_count.sv \
  $(PROJECT_ROOT)/rtl/kaycol_collogic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Keep the die small
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# Run on one thread
export NUM_CORES = 1
