LANDS comparator: output levels, offset, delay and tail headroom at tap 1 and tap 15

.param tap1=0.4533 tap15=0.640 swing=20m
.param tstart=10u tramp=120u thold=20u tstep=300u tedge=10n

* supply and the reference's bias copy
vsup supply 0 {vdd}
rsup supply vdd 10
ibias vdd ibias 200n
* enable held high by the controller's driver
ren vdd en 10k
xbias vdd 0 en ibias nbias pbias lands_bias
cnbias nbias 0 50f
cpbias pbias 0 50f

* reference string as in lands_ref, 48 units with tap k at unit 33 + k; the 1 uA
* feed is scaled below so that the taps sit where the bandgap holds them
istring vdd tap15 1u
xrr1 r1 0 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr2 r2 r1 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr3 r3 r2 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr4 r4 r3 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr5 r5 r4 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr6 r6 r5 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr7 r7 r6 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr8 r8 r7 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr9 r9 r8 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr10 r10 r9 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr11 r11 r10 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr12 r12 r11 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr13 r13 r12 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr14 r14 r13 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr15 r15 r14 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr16 r16 r15 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr17 r17 r16 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr18 r18 r17 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr19 r19 r18 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr20 r20 r19 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr21 r21 r20 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr22 r22 r21 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr23 r23 r22 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr24 r24 r23 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr25 r25 r24 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr26 r26 r25 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr27 r27 r26 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr28 r28 r27 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr29 r29 r28 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr30 r30 r29 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr31 r31 r30 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr32 r32 r31 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr33 r33 r32 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr34 tap1 r33 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr35 tap2 tap1 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr36 tap3 tap2 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr37 tap4 tap3 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr38 tap5 tap4 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr39 tap6 tap5 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr40 tap7 tap6 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr41 tap8 tap7 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr42 tap9 tap8 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr43 tap10 tap9 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr44 tap11 tap10 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr45 tap12 tap11 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr46 tap13 tap12 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr47 tap14 tap13 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
xrr48 tap15 tap14 0 sky130_fd_pr__res_high_po_0p69 l=27.2 mult=1 m=1
ctap1 tap1 0 45f
ctap15 tap15 0 50f

* sense ramps through the divider's impedance, then 20 mV overdrive steps;
* 0.7 pF stands for the other fourteen comparator inputs (30 to 60 fF each) and the wire
vsense1 sense1 0 pwl(0 {tap1-swing} {tstart} {tap1-swing} {tstart+tramp} {tap1+swing}
+ {tstart+tramp+thold} {tap1+swing} {tstart+2*tramp+thold} {tap1-swing}
+ {tstep} {tap1-swing} {tstep+tedge} {tap1+swing} {tstep+40u} {tap1+swing} {tstep+40u+tedge} {tap1-swing})
rsense1 sense1 inp1 400k
csense1 inp1 0 0.7p
x1 vdd 0 en inp1 tap1 nbias pbias out1 lands_cmp
cout1 out1 0 7f

vsense15 sense15 0 pwl(0 {tap15-swing} {tstart} {tap15-swing} {tstart+tramp} {tap15+swing}
+ {tstart+tramp+thold} {tap15+swing} {tstart+2*tramp+thold} {tap15-swing}
+ {tstep} {tap15-swing} {tstep+tedge} {tap15+swing} {tstep+40u} {tap15+swing} {tstep+40u+tedge} {tap15-swing})
rsense15 sense15 inp15 400k
csense15 inp15 0 0.7p
x15 vdd 0 en inp15 tap15 nbias pbias out15 lands_cmp
cout15 out15 0 7f

* the other comparators on the string and the bias lines, held off their thresholds
vbelow below 0 {tap1-swing}
vabove above 0 {tap15+swing}
rp2 below p2 400k
x2 vdd 0 en p2 tap2 nbias pbias o2 lands_cmp
co2 o2 0 7f
rp3 below p3 400k
x3 vdd 0 en p3 tap3 nbias pbias o3 lands_cmp
co3 o3 0 7f
rp4 below p4 400k
x4 vdd 0 en p4 tap4 nbias pbias o4 lands_cmp
co4 o4 0 7f
rp5 below p5 400k
x5 vdd 0 en p5 tap5 nbias pbias o5 lands_cmp
co5 o5 0 7f
rp6 below p6 400k
x6 vdd 0 en p6 tap6 nbias pbias o6 lands_cmp
co6 o6 0 7f
rp7 below p7 400k
x7 vdd 0 en p7 tap7 nbias pbias o7 lands_cmp
co7 o7 0 7f
rp8 below p8 400k
x8 vdd 0 en p8 tap8 nbias pbias o8 lands_cmp
co8 o8 0 7f
rp9 above p9 400k
x9 vdd 0 en p9 tap9 nbias pbias o9 lands_cmp
co9 o9 0 7f
rp10 above p10 400k
x10 vdd 0 en p10 tap10 nbias pbias o10 lands_cmp
co10 o10 0 7f
rp11 above p11 400k
x11 vdd 0 en p11 tap11 nbias pbias o11 lands_cmp
co11 o11 0 7f
rp12 above p12 400k
x12 vdd 0 en p12 tap12 nbias pbias o12 lands_cmp
co12 o12 0 7f
rp13 above p13 400k
x13 vdd 0 en p13 tap13 nbias pbias o13 lands_cmp
co13 o13 0 7f
rp14 above p14 400k
x14 vdd 0 en p14 tap14 nbias pbias o14 lands_cmp
co14 o14 0 7f

.control
set num_threads=1

* tap 15 to 0.640 V whatever the resistor corner
op
let feed = 1u*0.640/v(tap15)
alter istring dc = feed
echo "string_feed_ua = $&feed"

save v(vdd) v(sense1) v(inp1) v(tap1) v(out1) v(sense15) v(inp15) v(tap15) v(out15)
+ v(x1.tail) @m.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 0.05u 380u
let half = mean(v(vdd))/2

* ramp tops out from 130 us to 150 us and bottoms out from 270 us
foreach tap 1 15
  let rising = -1
  let falling = -1
  let level = -1
  let high = -1
  let low = -1
  let rail = -1
  let rise_delay = -1
  let fall_delay = -1
  meas tran rising find v(inp$tap) when v(out$tap)=$&half rise=1 td=10u
  meas tran falling find v(inp$tap) when v(out$tap)=$&half fall=1 td=150u
  meas tran level avg v(tap$tap) from=10u to=270u
  meas tran rail avg v(vdd) from=10u to=288u
  meas tran high avg v(out$tap) from=140u to=150u
  let distance = abs(v(out$tap))
  meas tran low avg distance from=278u to=288u
  meas tran rise_delay trig v(sense$tap) val=$&level rise=1 td=295u targ v(out$tap) val=$&half rise=1 td=295u
  meas tran fall_delay trig v(sense$tap) val=$&level fall=1 td=335u targ v(out$tap) val=$&half fall=1 td=335u
  echo "tap = $tap"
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
  if rise_delay > 0
    let delay_rise_us = rise_delay*1e6
    print delay_rise_us
  else
    echo delay_rise_us = nan
  end
  if fall_delay > 0
    let delay_fall_us = fall_delay*1e6
    print delay_fall_us
  else
    echo delay_fall_us = nan
  end
end

* tail of comparator 1 where its output crosses on the rising ramp
let crossing = -1
let tail_vds = -1
let tail_vdsat = -1
meas tran crossing when v(out1)=$&half rise=1 td=10u
if crossing > 0
  meas tran tail_vds find v(x1.tail) at=$&crossing
  meas tran tail_vdsat find @m.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&crossing
end
if crossing > 0 and tail_vds >= 0 and tail_vdsat > 0
  let tail_headroom_mv = 1000*(tail_vds - tail_vdsat)
  print tail_headroom_mv
else
  echo tail_headroom_mv = nan
end
.endc
.end
