LANDS test mode: ATEST with TM and REFOUT high into 1 Gohm, against tap 15 in normal mode
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10
vtm tmdrive 0 0
rtm tmdrive tm 10k
vrefout refoutdrive 0 0
rrefout refoutdrive refout 10k
rtester atest 0 1g
* enable held high by the controller's driver
ren vdd en 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

.control
set num_threads=1

* normal mode, the tester on an isolated pad
op
let tap_normal = v(xana.xcore.tap15)
let supply = v(vdd)
echo "tap15_normal_v = $&tap_normal"

* tm and refout high, tap 15 out on atest
alter vtm dc = $&supply
alter vrefout dc = $&supply
op
let atest_refout = v(atest)
echo "atest_refout_v = $&atest_refout"
let error_mv = (atest_refout - op1.tap_normal)*1000
echo "error_mv = $&error_mv"
.endc
.end
