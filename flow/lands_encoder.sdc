create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set async_inputs [get_ports {THERM[*] REFOK RST_N}]
set outputs [get_ports {CODE[*]}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $async_inputs
set_load 0.01 $outputs

# THERM and REFOK come from the comparators and RST_N from the power-on
# reset, all asynchronous to clk. Half a period is left for their wiring.
# A sampling flop that misses an edge takes the new level one cycle later,
# so these inputs have no hold or removal check.
set_input_delay -clock clk -max 500 $async_inputs
set_input_delay -clock clk -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# The power controller takes CODE on the next edge of clk and keeps half a
# period for its own wiring and logic.
set_output_delay -clock clk -max 500 $outputs
set_output_delay -clock clk -min 0 $outputs
