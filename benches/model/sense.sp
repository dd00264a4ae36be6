LANDS model fit: REFOK delay at power-up, sense pole and comparator delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lands_analog.spice

* 10 us ramp to 1.61 V, then a step across threshold 8 (1.64 V) and back
vsupply supply 0 pwl(0 0 10u 1.61 160u 1.61 160.01u 1.67 180u 1.67 180.01u 1.61 200u 1.61)
rsupply supply vdd 10
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high by the controller's driver
ren vdd en 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog
cload8 therm8 0 7f

.control
set num_threads=1
save v(vdd) v(refok) v(xana.xcore.sense) v(xana.xcore.tap8) v(therm8)
* steps of up to 50 ns fit the 0.25 us sense pole within 0.2% of 10 ns steps
tran 10n 200u 0 50n
let vdd = v(vdd)
let refok = v(refok)
let sense = v(xana.xcore.sense)
let tap8 = v(xana.xcore.tap8)
let therm8 = v(therm8)
set wr_singlescale
set wr_vecnames
wrdata sense.dat vdd refok sense tap8 therm8
.endc
.end
