LANDS start-up: 10 us ramps from 0 V and from sags to 0 V, 0.6 V and 1.0 V, then a 1 ms ramp
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 pwl(
+ 0 0  10u {vdd}
+ 250u {vdd}  260u 0  280u 0  290u {vdd}
+ 530u {vdd}  540u 0.6  560u 0.6  570u {vdd}
+ 810u {vdd}  820u 1.0  840u 1.0  850u {vdd}
+ 1090u {vdd}  1100u 0  1150u 0  2150u {vdd}  2400u {vdd})
rsupply supply vdd 10
cdecouple vdd 0 10p

* test pins held low through the tester's drivers
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high by the controller's driver
ren vdd en 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

.control
set num_threads=1
* a settling time to a 1% band needs only ngspice's default tolerance,
* which takes half the run time of the project's 1e-4
option reltol=1e-3
save v(vdd) v(xana.xcore.tap15) v(refok)
tran 1u 2400u
let tap15 = v(xana.xcore.tap15)
let vdd = v(vdd)
let refok = v(refok)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd tap15 refok
.endc
.end
