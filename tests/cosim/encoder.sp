LANDS encoder under d_cosim: port order of the cosimulated vectors
* three comparators high reads 3; a reversed output vector would read 12
* and a reversed input vector never sees the clock
vhi hi 0 1.8
vlo lo 0 0
vclock clk 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)
vrefok refok 0 pwl(0 1.8 20u 1.8 20.01u 0)
vrst rst_n 0 pwl(0 0 2u 0 2.01u 1.8 30u 1.8 30.01u 0)
aadc [clk rst_n refok hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo]
+ [d_clk d_rst_n d_refok d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8
+ d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.7)
aencoder [d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_refok d_rst_n d_clk]
+ [d_code3 d_code2 d_code1 d_code0] null encoder
.model encoder d_cosim simulation="ivlng" sim_args=["../../build/lands_encoder.vvp"]
adac [d_code0 d_code1 d_code2 d_code3] [code0 code1 code2 code3] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
.control
set num_threads=1
tran 0.1u 40u
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
meas tran code_run find code at=15u
meas tran code_refok_low find code at=25u
meas tran code_reset find code at=35u
.endc
.end
