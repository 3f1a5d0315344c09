root := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tw_search
export DESIGN_NICKNAME = tw_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(root)/rtl/tw_search.sv
export SDC_FILE = $(root)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow ss_n40C_1v60, fast ff_n40C_1v95
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# deterministic, two threads
export NUM_CORES = 2

# about 55 flip-flops
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6
