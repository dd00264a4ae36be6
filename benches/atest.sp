LANDS test mode: ATEST against the unloaded top tap with TM and REFOUT high
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10
rtm vdd tm 10k
rrefout vdd refout 10k
rtester atest 0 1g
xana vdd 0 tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

.control
set num_threads=1
op
let atest_loaded = v(atest)

* tester lifted, the tap is then loaded by nothing but the open mux
alter rtester = 1e15
op
let tap_unloaded = v(xana.xcore.tap15)
let error = (op1.atest_loaded - tap_unloaded)*1000
echo "error_mv = $&error"
.endc
.end
