LANDS start-up release: core current when the kick ends, settling and window margin
.include $ROOT/spice/lands_analog.spice

vsupply ramp 0 pwl(
+ 0 0  10u {vdd}
+ 250u {vdd}  260u 0  280u 0  290u {vdd}
+ 530u {vdd}  540u 0.6  560u 0.6  570u {vdd}
+ 810u {vdd}  820u 1.0  840u 1.0  850u {vdd}
+ 1090u {vdd}  1100u 0  1150u 0  2150u {vdd}  2400u {vdd})
vlift supply ramp 0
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
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 eao pg lands_analog_core

* The loop is closed through rloop in the transient. For the window's trip
* points the loop is opened, the gate line is held by vhold and swept, and
* vlift restores the supply, because the ramp source reads 0 V at dc.
rloop eao pg 1
vhold hold 0 0
rhold hold pg 1e15

.control
set num_threads=1
save v(supply) v(vdd) v(refok) v(pg) v(xana.kick) v(xana.tap15)
+ v(xana.xref.va) v(xana.xref.vb) v(xana.xref.eb) v(xana.xref.eq2)
tran 0.2u 2400u

let tap15 = v(xana.tap15)
let vdd = v(vdd)
let refok = v(refok)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd tap15 refok

* kick releases, KICK falling through VDD/2 with VDD above 0.5 V; below
* that KICK follows the supply's first millivolts and crosses by chance
let points = length(time)
let early = time[0,points-2]
let kick = v(xana.kick) - vdd/2
let before = kick[0,points-2]
let after = kick[1,points-1]
let falls = (before gt 0) * (after le 0) * (vdd[0,points-2] gt 0.5)
let fraction = before/(before - after + 1e3*(1 - falls))
let r1_drop = v(xana.xref.eb) - v(xana.xref.eq2)
let tap_at_fall = tap15[0,points-2] + fraction*(tap15[1,points-1] - tap15[0,points-2])
let vdd_at_fall = vdd[0,points-2] + fraction*(vdd[1,points-1] - vdd[0,points-2])
let r1_at_fall = r1_drop[0,points-2] + fraction*(r1_drop[1,points-1] - r1_drop[0,points-2])
let offset = v(xana.xref.va) - v(xana.xref.vb)

* One segment per supply ramp, judged at its end. Each opens once the
* supply has fallen, because KICK can cross VDD/2 on the way down.
compose starts values 0 260u 540u 820u 1100u
compose ends values 249u 529u 809u 1089u 2399u
let offsets = vector(5)
let segment = 0
while segment lt 5
  let start = starts[segment]
  let end = ends[segment]
  let inside = falls * (early ge start) * (early lt end)
  let kicks = mean(inside)*(points - 1)
  echo "kicks = $&kicks"
  meas tran tap_end find v(xana.tap15) at=$&end
  meas tran offset_end find offset at=$&end
  if kicks gt 0
    let share = tap_at_fall/(abs(tap_end) + 1e-6)
    let release_pct = vecmin(inside*share + (1 - inside)*1e3)*100
    let release_r1_mv = vecmin(inside*r1_at_fall + (1 - inside)*1e3)*1000
    let least = inside * (abs(share*100 - release_pct) lt 1e-9)
    let release_vdd_v = vecmax(least*vdd_at_fall)
    echo "release_pct = $&release_pct"
    echo "release_r1_mv = $&release_r1_mv"
    echo "release_vdd_v = $&release_vdd_v"
  end
  let offset_mv = offset_end*1000
  echo "offset_mv = $&offset_mv"
  let offsets[segment] = offset_mv
  let segment = segment + 1
end
meas tran pg_end find v(pg) at=2399u
meas tran vdd_end find v(supply) at=2399u
set transient = $curplot
set held = "$&pg_end"

* Window trip points, VA - VB where OKLOW or OKHIGH crosses VDD/2. The
* circuit is reset first, because a dc sweep started from the transient's
* last state settles VB far from its true level. At the held gate line's
* own value the sweep must give back the regulated offset.
let low = pg_end - 20m
let high = pg_end + 20m
reset
alter rloop = 1e15
alter rhold = 1
alter vlift = $&vdd_end
save v(vdd) v(xana.xref.va) v(xana.xref.vb) v(xana.xref.oklow) v(xana.xref.okhigh)
dc vhold $&low $&high 0.25m
let sweep = (v(xana.xref.va) - v(xana.xref.vb))*1000
let oklow = v(xana.xref.oklow) - v(vdd)/2
let okhigh = v(xana.xref.okhigh) - v(vdd)/2
meas dc dc_offset_mv find sweep at=$held
let oklow_spans = (vecmin(oklow) lt 0) * (vecmax(oklow) gt 0)
let okhigh_spans = (vecmin(okhigh) lt 0) * (vecmax(okhigh) gt 0)
if oklow_spans gt 0
  meas dc oklow_trip_mv find sweep when oklow=0
  set oklow_trip = "$&oklow_trip_mv"
end
if okhigh_spans gt 0
  meas dc okhigh_trip_mv find sweep when okhigh=0
  set okhigh_trip = "$&okhigh_trip_mv"
end

* margins inside the window at each segment end
setplot $transient
let segment = 0
while segment lt 5
  let offset_mv = offsets[segment]
  if $?oklow_trip
    let margin = $oklow_trip - offset_mv
    echo "oklow_margin_mv = $&margin"
  end
  if $?okhigh_trip
    let margin = offset_mv - $okhigh_trip
    echo "okhigh_margin_mv = $&margin"
  end
  let segment = segment + 1
end
.endc
.end
