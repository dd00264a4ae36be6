LANDS drop-out: analog top with VDD swept down from 1.5 V to 0.7 V
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 1.5
rsupply supply vdd 10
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
save v(vdd) v(xana.xcore.tap15) v(refok)
dc vsupply 1.5 0.7 -5m
let vdd = v(vdd)
let tap15 = v(xana.xcore.tap15)
let refok = v(refok)
set wr_singlescale
set wr_vecnames
wrdata dropout.dat vdd tap15 refok
.endc
.end
