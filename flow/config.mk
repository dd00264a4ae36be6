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

# Port buffers are buf_2 rather than the delay cell that buffer_ports picks by
# itself. A buf_2 input (1.73 fF) is close to the dfxtp_1 D pin that the
# benches hang on each comparator output.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The slow corner, ss_n40C_1v28, lies below the macro's 1.3 V minimum supply
# and its 0 C. The fast corner, ff_n40C_1v95, is the fastest library in the
# kit. None reaches 1.98 V, and at high supply the cold library is faster than
# the hot one (dfxtp_1 clock to Q 0.166 ns at -40 C against 0.172 ns at
# 100 C). The SDC's 5% early derate covers 1.95 V to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 50 ps past zero because its parasitics are estimated from
# placement and global routes, not from the final extraction.
export HOLD_SLACK_MARGIN = 0.05

# The port delays count from the ideal clock edge and leave hundreds of
# nanoseconds, so the stock repair after the clock tree serves. No
# SKIP_CTS_REPAIR_TIMING or POST_CTS_TCL is needed to move them onto the tree.
