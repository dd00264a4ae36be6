LANDS comparator: output levels and input offset at tap 1 and tap 15

.param tap1=0.4533 tap8=0.5467 tap15=0.640 swing=20m
.param tstart=10u tramp=120u thold=20u

* supply and the reference's bias copy
vsup supply 0 {vdd}
rsup supply vdd 10
ibias vdd ibias 200n
xbias vdd 0 ibias nbias pbias lands_bias
cnbias nbias 0 50f
cpbias pbias 0 50f

* tap 1 and tap 15, each ramped through the divider's impedance
vtap1 tap1 0 {tap1}
rtap1 tap1 inm1 150k
vsense1 sense1 0 pwl(0 {tap1-swing} {tstart} {tap1-swing} {tstart+tramp} {tap1+swing}
+ {tstart+tramp+thold} {tap1+swing} {tstart+2*tramp+thold} {tap1-swing})
rsense1 sense1 inp1 400k
csense1 inp1 0 0.2p
x1 vdd 0 inp1 inm1 nbias pbias out1 lands_cmp
cout1 out1 0 6.68f

vtap15 tap15 0 {tap15}
rtap15 tap15 inm15 150k
vsense15 sense15 0 pwl(0 {tap15-swing} {tstart} {tap15-swing} {tstart+tramp} {tap15+swing}
+ {tstart+tramp+thold} {tap15+swing} {tstart+2*tramp+thold} {tap15-swing})
rsense15 sense15 inp15 400k
csense15 inp15 0 0.2p
x15 vdd 0 inp15 inm15 nbias pbias out15 lands_cmp
cout15 out15 0 6.68f

* the other thirteen comparators on the bias lines, held off their threshold
vtap8 tap8 0 {tap8}
vbelow below 0 {tap8-swing}
vabove above 0 {tap8+swing}
rm2 tap8 m2 150k
rp2 below p2 800k
x2 vdd 0 p2 m2 nbias pbias o2 lands_cmp
co2 o2 0 6.68f
rm3 tap8 m3 150k
rp3 below p3 800k
x3 vdd 0 p3 m3 nbias pbias o3 lands_cmp
co3 o3 0 6.68f
rm4 tap8 m4 150k
rp4 below p4 800k
x4 vdd 0 p4 m4 nbias pbias o4 lands_cmp
co4 o4 0 6.68f
rm5 tap8 m5 150k
rp5 below p5 800k
x5 vdd 0 p5 m5 nbias pbias o5 lands_cmp
co5 o5 0 6.68f
rm6 tap8 m6 150k
rp6 below p6 800k
x6 vdd 0 p6 m6 nbias pbias o6 lands_cmp
co6 o6 0 6.68f
rm7 tap8 m7 150k
rp7 below p7 800k
x7 vdd 0 p7 m7 nbias pbias o7 lands_cmp
co7 o7 0 6.68f
rm8 tap8 m8 150k
rp8 below p8 800k
x8 vdd 0 p8 m8 nbias pbias o8 lands_cmp
co8 o8 0 6.68f
rm9 tap8 m9 150k
rp9 above p9 800k
x9 vdd 0 p9 m9 nbias pbias o9 lands_cmp
co9 o9 0 6.68f
rm10 tap8 m10 150k
rp10 above p10 800k
x10 vdd 0 p10 m10 nbias pbias o10 lands_cmp
co10 o10 0 6.68f
rm11 tap8 m11 150k
rp11 above p11 800k
x11 vdd 0 p11 m11 nbias pbias o11 lands_cmp
co11 o11 0 6.68f
rm12 tap8 m12 150k
rp12 above p12 800k
x12 vdd 0 p12 m12 nbias pbias o12 lands_cmp
co12 o12 0 6.68f
rm13 tap8 m13 150k
rp13 above p13 800k
x13 vdd 0 p13 m13 nbias pbias o13 lands_cmp
co13 o13 0 6.68f
rm14 tap8 m14 150k
rp14 above p14 800k
x14 vdd 0 p14 m14 nbias pbias o14 lands_cmp
co14 o14 0 6.68f

.control
set num_threads=1
save v(vdd) v(inp1) v(inm1) v(out1) v(inp15) v(inm15) v(out15)
tran 0.2u 290u
let half = mean(v(vdd))/2

* the ramp tops out from 130 us to 150 us and bottoms out from 270 us
foreach tap 1 15
  let rising = -1
  let falling = -1
  let level = -1
  let high = -1
  let low = -1
  let rail = -1
  meas tran rising find v(inp$tap) when v(out$tap)=$&half rise=1 td=10u
  meas tran falling find v(inp$tap) when v(out$tap)=$&half fall=1 td=150u
  meas tran level avg v(inm$tap) from=10u to=270u
  meas tran rail avg v(vdd) from=10u to=288u
  meas tran high avg v(out$tap) from=140u to=150u
  let distance = abs(v(out$tap))
  meas tran low avg distance from=278u to=288u
  if high > 0 and rail > 0
    let high_pct = 100*high/rail
    print high_pct
  else
    echo high_pct = nan
  end
  if low >= 0 and rail > 0
    let low_pct = 100*low/rail
    print low_pct
  else
    echo low_pct = nan
  end
  if rising > 0 and falling > 0 and level > 0
    let offset_mv = 1000*((rising+falling)/2-level)
    print offset_mv
  else
    echo offset_mv = nan
  end
end
.endc
.end
