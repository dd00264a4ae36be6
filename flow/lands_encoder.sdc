create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set async_inputs [get_ports {THERM[*] REFOK EN RST_N}]
set clocked_inputs [get_ports {THR[*]}]
set outputs [get_ports {CODE[*] ALERT READY}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $async_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $clocked_inputs
set_load 0.01 $outputs

# asynchronous inputs
# half a period is left for their wiring, and no hold or removal check,
# because a sampling flop or a clear that misses an edge acts a cycle later
set_input_delay -clock clk -max 500 $async_inputs
set_input_delay -clock clk -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# alert threshold, launched on clk by the power controller
set_input_delay -clock clk -max 500 $clocked_inputs
set_input_delay -clock clk -min 0 $clocked_inputs

# outputs, taken on the next edge by the power controller
set_output_delay -clock clk -max 500 $outputs
set_output_delay -clock clk -min 0 $outputs
