LANDS refok bias at power-up: REFOK's rise against the settling of the comparator bias, analog top
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 pwl(0 0 10u {vdd} 300u {vdd})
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
save v(vdd) v(refok) v(xana.xcore.nbias) v(xana.xcore.pbias) v(xana.xcore.supplylow) v(xana.xcore.ibias)
+ v(xana.xcore.kick)
tran 0.1u 300u

let vdd = v(vdd)
let refok = v(refok) - vdd/2
let supplylow = v(xana.xcore.supplylow) - vdd/2
let nbias = v(xana.xcore.nbias)
let pbias_drive = vdd - v(xana.xcore.pbias)
meas tran nbias_final_v avg nbias from=280u to=300u
meas tran pbias_drive_final_v avg pbias_drive from=280u to=300u
meas tran ibias_final_v avg v(xana.xcore.ibias) from=280u to=300u
let nbias_settled = nbias - 0.9*nbias_final_v
let pbias_settled = pbias_drive - 0.9*pbias_drive_final_v

* the encoder is held in reset below 1.0 V, so REFOK counts from there on
meas tran release_s when v(vdd)=1.0 rise=1
let release_us = release_s*1e6
let nbias_us = -1
let pbias_us = -1
let supplylow_us = -1
let refok_first_us = -1
let refok_us = -1
let nbias_s = -1
let pbias_s = -1
let supplylow_s = -1
let refok_first_s = -1
let refok_s = -1
meas tran nbias_s when nbias_settled=0 cross=last
meas tran pbias_s when pbias_settled=0 cross=last
meas tran supplylow_s when supplylow=0 fall=last
meas tran refok_first_s when refok=0 rise=1 td=$&release_s
meas tran refok_s when refok=0 rise=last
if nbias_s > 0
  let nbias_us = nbias_s*1e6
end
if pbias_s > 0
  let pbias_us = pbias_s*1e6
end
if supplylow_s > 0
  let supplylow_us = supplylow_s*1e6
end
if refok_first_s > 0
  let refok_first_us = refok_first_s*1e6
end
meas tran refok_release find refok at=$&release_s
if refok_release > 0
  let refok_first_us = release_us
end
if refok_s > 0
  let refok_us = refok_s*1e6
end
print release_us nbias_final_v pbias_drive_final_v ibias_final_v nbias_us pbias_us supplylow_us refok_first_us refok_us

* pulses of REFOK after the release, and how the first one ends
let points = length(time)
let high = refok gt 0
let released = time ge release_s
let rises = released[1,points-1] * high[1,points-1] * (1 - high[0,points-2])
let refok_rises = mean(rises)*(points - 1)
let refok_fall_us = -1
let supplylow_refok_pct = -1
let kick_refok_pct = -1
if refok_first_us > 0
  let first_s = refok_first_us/1e6
  let refok_fall_s = -1
  meas tran refok_fall_s when refok=0 fall=1 td=$&first_s
  if refok_fall_s > 0
    let refok_fall_us = refok_fall_s*1e6
    meas tran supplylow_fall find v(xana.xcore.supplylow) at=$&refok_fall_s
    meas tran kick_fall find v(xana.xcore.kick) at=$&refok_fall_s
    meas tran vdd_fall find v(vdd) at=$&refok_fall_s
    let supplylow_fall_pct = 100*supplylow_fall/vdd_fall
    let kick_fall_pct = 100*kick_fall/vdd_fall
    print supplylow_fall_pct kick_fall_pct
  end
  meas tran supplylow_refok find v(xana.xcore.supplylow) at=$&first_s
  meas tran kick_refok find v(xana.xcore.kick) at=$&first_s
  meas tran vdd_refok find v(vdd) at=$&first_s
  let supplylow_refok_pct = 100*supplylow_refok/vdd_refok
  let kick_refok_pct = 100*kick_refok/vdd_refok
end
print refok_rises refok_fall_us supplylow_refok_pct kick_refok_pct

* REFOK rising before the bias settles leaves only the hold-off to cover it
if nbias_us > 0 and pbias_us > 0 and refok_first_us > 0 and refok_us > 0
  let bias_us = nbias_us
  if pbias_us > nbias_us
    let bias_us = pbias_us
  end
  let refok_margin_us = refok_first_us - bias_us
  let refok_last_margin_us = refok_us - bias_us
  let holdoff_margin_us = 48 + refok_margin_us
  print bias_us refok_margin_us refok_last_margin_us holdoff_margin_us
end
.endc
.end
