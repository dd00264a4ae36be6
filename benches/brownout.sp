LANDS brown-out: a sag to 0.9 V with the encoder's reset held high
.include $ROOT/spice/lands_analog.spice
.include $ROOT/benches/logic.inc

vsupply supply 0 pwl(0 0 10u {vdd} 160u {vdd} 170u 0.9 200u 0.9 210u {vdd} 410u {vdd})
rsupply supply vdd 10

vclock clock 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock clk 1k
* the domain's power-on reset is released once at power-up and stays high
* through the sag, since 0.9 V is above its 1.0 V release less hysteresis
bpor por 0 v = time > 8u ? v(vdd) : 0
rpor por rst_n 10k
cpor rst_n 0 100f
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
* codes need only ngspice's default tolerance, which runs faster than the
* project's 1e-4
option reltol=1e-3
save v(vdd) v(refok) v(code0) v(code1) v(code2) v(code3)
tran 0.5u 410u
let vdd = v(vdd)
let refok = v(refok)
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
set wr_singlescale
set wr_vecnames
wrdata brownout.dat vdd code refok
.endc
.end
