LANDS reference line change: top tap with VDD swept from 1.3 V to 1.98 V
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 {vdd}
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
save v(vdd) v(xana.xcore.tap15)
dc vsupply 1.3 1.98 0.02
let vdd = v(vdd)
let tap15 = v(xana.xcore.tap15)
set wr_singlescale
set wr_vecnames
wrdata line.dat vdd tap15
.endc
.end
