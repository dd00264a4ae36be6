LANDS start-up after an EN rise: supply up with EN low, then EN high at 60 us
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 pwl(0 0 10u {vdd} 260u {vdd})
rsupply supply vdd 10
cdecouple vdd 0 10p

* the controller's enable, a cmos gate on vdd with a 100 ns edge
venable enable 0 pwl(0 0 60u 0 60.1u 1 260u 1)
bdriver driver 0 v = v(enable) * v(vdd)
rdriver driver en 1k
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

.control
set num_threads=1
save v(vdd) v(xana.xcore.tap15) v(refok)
tran 0.2u 260u 0 0.2u
let tap15 = v(xana.xcore.tap15)
meas tran tap_end find v(xana.xcore.tap15) at=259u
meas tran refok_end find v(refok) at=259u
let tap_end_v = tap_end
echo "tap_end_v = $&tap_end_v"

* last sample more than 1% from the final value, from the EN rise at 60 us
let outside = (abs(tap15 - tap_end) gt 0.01*abs(tap_end)) * (time gt 60u)
let latest = vecmax(outside*time)
if abs(tap_end - 0.64) lt 0.064 and refok_end gt 0.9
  let settle_us = (latest - 60u)*1e6
  echo "settle_us = $&settle_us"
else
  * no regulation at the end, so no settling figure
  echo "settle_us = nan"
end
.endc
.end
