LANDS enable: power-downs of 100 us and 2 us, one of them 5 us into a start-up
.include $ROOT/spice/lands_analog.spice
.include $ROOT/benches/logic.inc

vsupply supply 0 pwl(0 0 10u {vdd} 840u {vdd})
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

* the controller's enable, a cmos gate on vdd with 100 ns edges
venable enable 0 pwl(0 1
+ 150u 1  150.1u 0  250u 0  250.1u 1
+ 400u 1  400.1u 0  402u 0  402.1u 1
+ 552u 1  552.1u 0  572u 0  572.1u 1  577u 1  577.1u 0  677u 0  677.1u 1
+ 687u 1  687.1u 0  689u 0  689.1u 1  840u 1)
bdriver driver 0 v = v(enable) * v(vdd)
rdriver driver en 1k
rthr0 thr0 0 10k
rthr1 thr1 0 10k
rthr2 thr2 0 10k
rthr3 thr3 0 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

* the encoder under d_cosim draws nothing from vdd, so vsupply carries the analog current alone
xlogic vdd clk rst_n en refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ thr0 thr1 thr2 thr3 code0 code1 code2 code3 alert ready lands_logic
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/lands_encoder.vvp"]

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) i(vsupply)
tran 0.5u 840u 0 0.5u
let vdd = v(vdd)
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
let ready = v(ready)
let en = v(en)
let ivdd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata enable.dat vdd code ready en ivdd
.endc
.end
