LANDS threshold spread: analog chain swept up and down at 5 mV/us
.include $ROOT/spice/lands_analog.spice

* up and down at the same rate, so the comparator delay cancels in the mean.
* The sweep runs 40 mV past each end of the supply range, because a sample's
* transition 15 can lie above 1.96 V and the comparator delay then carries
* its upward trip past a 1.98 V peak.
vsupply supply 0 pwl(0 0 10u 1.26 100u 1.26 252u 2.02 404u 1.26)
rsupply supply vdd 10
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high by the controller's driver
ren vdd en 10k
xana vdd 0 en tm refout atest refok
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
* ngspice's default tolerance moves a sample's transition by under 1 mV
* and halves the run time of the project's 1e-4
option reltol=1e-3
save v(vdd) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
tran 0.1u 404u 100u 0.5u
let vdd = v(vdd)
let therm1 = v(therm1)
let therm2 = v(therm2)
let therm3 = v(therm3)
let therm4 = v(therm4)
let therm5 = v(therm5)
let therm6 = v(therm6)
let therm7 = v(therm7)
let therm8 = v(therm8)
let therm9 = v(therm9)
let therm10 = v(therm10)
let therm11 = v(therm11)
let therm12 = v(therm12)
let therm13 = v(therm13)
let therm14 = v(therm14)
let therm15 = v(therm15)
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat vdd therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
.endc
.end
