LANDS ramp: 10 us supply ramps from 0 V and from a sag to 0.6 V
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 pwl(0 0 10u {vdd} 400u {vdd} 410u 0.6 460u 0.6 470u {vdd} 860u {vdd})
rsupply supply vdd 10

vclock clock 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock clk 1k
* power-on reset of the always-on domain, held low below 1.0 V
bpor por 0 v = v(vdd) > 1.0 ? v(vdd) : 0
rpor por rst_n 10k
cpor rst_n 0 100f
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
xana vdd 0 tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

* encoder RTL under Icarus; comparator outputs see a flip-flop's D pin and wire
cload1 therm1 0 7f
cload2 therm2 0 7f
cload3 therm3 0 7f
cload4 therm4 0 7f
cload5 therm5 0 7f
cload6 therm6 0 7f
cload7 therm7 0 7f
cload8 therm8 0 7f
cload9 therm9 0 7f
cload10 therm10 0 7f
cload11 therm11 0 7f
cload12 therm12 0 7f
cload13 therm13 0 7f
cload14 therm14 0 7f
cload15 therm15 0 7f
cload16 refok 0 7f
aadc [clk rst_n refok therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15]
+ [d_clk d_rst_n d_refok d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8
+ d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.7)
aencoder [d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_refok d_rst_n d_clk]
+ [d_code3 d_code2 d_code1 d_code0] null encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/lands_encoder.vvp"]
adac [d_code0 d_code1 d_code2 d_code3] [code0 code1 code2 code3] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)

.control
set num_threads=1
save v(vdd) v(refok) v(code0) v(code1) v(code2) v(code3)
tran 0.5u 860u
let vdd = v(vdd)
let refok = v(refok)
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vdd code refok
.endc
.end
