LANDS transfer: whole circuit with the encoder, VDD swept up and down at 2 mV/us
.include $ROOT/spice/lands_analog.spice
.include $ROOT/benches/logic.inc

vsupply supply 0 pwl(0 0 10u 1.3 150u 1.3 490u 1.98 830u 1.3)
rsupply supply vdd 10

* 1 MHz clock with 5 ns edges; reset follows the supply, as a power-on reset would
vclock clock 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock clk 1k
rreset vdd rst_n 10k
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high and the alert threshold at 0 by the controller's drivers
ren vdd en 10k
rthr0 thr0 0 10k
rthr1 thr1 0 10k
rthr2 thr2 0 10k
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
save v(vdd) v(refok) v(code0) v(code1) v(code2) v(code3)
tran 0.5u 830u 140u
let vdd = v(vdd)
let refok = v(refok)
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat vdd code refok
.endc
.end
