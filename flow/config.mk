export DESIGN_NAME = lands_encoder
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lands_encoder.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/lands_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# buf_2 port buffers in place of the delay cell that buffer_ports picks,
# because a buf_2 input (1.73 fF) is close to the dfxtp_1 D pin that the
# benches hang on each comparator output
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# timing corners
# ss_n40C_1v28 lies below the 1.3 V and 0 C of the macro, and ff_n40C_1v95
# is the fastest library of the kit (cold is faster than hot at high supply),
# with the 5% early derate of the sdc for 1.95 V to 1.98 V, which no library
# reaches
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repair aims 50 ps past zero, because it estimates parasitics from
# placement and global routes
export HOLD_SLACK_MARGIN = 0.05
