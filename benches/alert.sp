LANDS alert: VDD swept slowly down through threshold 7 and up through threshold 8, THR = 7
.include $ROOT/spice/lands_analog.spice
.include $ROOT/benches/logic.inc

* The deck sets its own supply and leaves the corner's supply parameter
* unused, because the figure is a difference of two supply levels that only
* a sweep through thresholds 7 (1.60 V) and 8 (1.64 V) can give. After
* READY, the supply passes each threshold at 0.25 mV/us, so that about 2 us
* of code latency moves an edge by about 0.5 mV.
vsupply supply 0 pwl(0 0 10u 1.70 200u 1.70 210u 1.625 370u 1.585 380u 1.625 540u 1.665 550u 1.665)
rsupply supply vdd 10

* clock from a gate on VDD
vtick tick 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclock clock 0 v = v(vdd) * v(tick)
rclock clock clk 1k
* power-on reset of the always-on domain, held low below 1.0 V
bpor por 0 v = v(vdd) > 1.0 ? v(vdd) : 0
rpor por rst_n 10k
cpor rst_n 0 100f
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high and the alert threshold at 7 by the controller's drivers
ren vdd en 10k
rthr0 vdd thr0 10k
rthr1 vdd thr1 10k
rthr2 vdd thr2 10k
rthr3 thr3 0 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

xlogic vdd clk rst_n en refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ thr0 thr1 thr2 thr3 code0 code1 code2 code3 alert ready lands_logic
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/lands_encoder.vvp"]

.control
set num_threads=1
save v(vdd) v(code0) v(code1) v(code2) v(code3) v(alert) v(ready)
tran 0.5u 550u
let vdd = v(vdd)
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
let alert = v(alert)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata alert.dat vdd code alert ready
.endc
.end
