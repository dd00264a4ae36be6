LANDS supply current while converting
.include $ROOT/spice/lands_analog.spice

* 40 mV of slow ripple, so the comparators next to the supply keep switching
vsupply supply 0 pwl(0 0 10u {vdd} 200u {vdd} 450u {vdd+0.02} 950u {vdd-0.02} 1200u {vdd})
rsupply supply vdd 10
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
xana vdd 0 tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog
cload1 therm1 0 7f
cload2 therm2 0 7f
cload3 therm3 0 7f
cload4 therm4 0 7f
cload5 therm5 0 7f
cload6 therm6 0 7f
cload7 therm7 0 7f
cload8 therm8 0 7f
cload9 therm9 0 7f
cload10 therm10 0 7f
cload11 therm11 0 7f
cload12 therm12 0 7f
cload13 therm13 0 7f
cload14 therm14 0 7f
cload15 therm15 0 7f

.control
set num_threads=1
save i(vsupply)
tran 0.5u 1200u
meas tran supply_current avg i(vsupply) from=200u to=1200u
let ivdd = -supply_current*1e6
echo "ivdd_ua = $&ivdd"
.endc
.end
