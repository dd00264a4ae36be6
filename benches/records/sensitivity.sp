LANDS reference: tap shift for a 1 mV threshold step on each device and a 1% change of each resistor group
.include header.spice
.include cells.spice

* cells.spice holds lands_ref with a zero step source per device and a zero
* scale per resistor group, written by scripts/sensitivity.tcl
vsupply vdd 0 1.82
xref vdd 0 pg pg kick 0 ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup vdd 0 en pg tap15 kick lands_startup
xbias vdd 0 en ibias nbias pbias lands_bias

* one loose unit, for the split of its resistance between body and head
xunit 0 0 0 sky130_fd_pr__res_high_po_0p69 l=27.2

.control
set num_threads=1
* the shifts are microvolts on 0.64 V, so the solution must settle far
* below the default tolerances
option reltol=1e-7 vntol=1e-12 abstol=1e-16

* operating point
op
let tap1_v = v(tap1)
let tap8_v = v(tap8)
let tap15_v = v(tap15)
set baseline = $curplot
let branch_a = @m.xref.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let branch_m3 = @m.xref.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
let emitter_q1 = i(v.xref.vstep_q1)
let emitter_q2 = i(v.xref.vstep_q2)
let base_q1 = @q.xref.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]
let r1 = (v(xref.eb) - v(xref.eq2)) / emitter_q2
let r2 = v(xref.ea) / (branch_a - emitter_q1)
let r2_tap = v(xref.va) / v(xref.ea)
let rref15 = v(tap15) / branch_m3
let unit_body = @r.xunit.x0.rbody[resistance]
let unit_head = @r.xunit.x0.rhead[resistance]
echo "baseline $&tap1_v $&tap8_v $&tap15_v $&v(refok)"
echo "point $&branch_a $&emitter_q1 $&emitter_q2 $&base_q1 $&r1 $&r2 $&r2_tap $&rref15"
echo "unit $&unit_body $&unit_head"

* 1 mV threshold step on each device in turn
foreach device m1 m2 m3 m4 m5 m6 m7 mla mlb mna mnb q1 q2 mdld mdlp mdlb mdla mdlt mdhd mdhp mdhb mdha mdht mgap mgbp mgan mgbn mrap mrbp mrcp mran mrbn mrcn
  alter v.xref.vstep_$device dc = 1m
  op
  let tap1_uv = (v(tap1) - {$baseline}.tap1_v) * 1e6
  let tap8_uv = (v(tap8) - {$baseline}.tap8_v) * 1e6
  let tap15_uv = (v(tap15) - {$baseline}.tap15_v) * 1e6
  echo "step $device $&tap1_uv $&tap8_uv $&tap15_uv $&v(refok)"
  alter v.xref.vstep_$device dc = 0
  destroy $curplot
end

* 1% more resistance in each group in turn
foreach group rc ra1 ra2 rb1 rb2 rr0 rr_low rr_high
  alter v.xref.vscale_$group dc = 0.01
  op
  let tap1_uv = (v(tap1) - {$baseline}.tap1_v) * 1e6
  let tap8_uv = (v(tap8) - {$baseline}.tap8_v) * 1e6
  let tap15_uv = (v(tap15) - {$baseline}.tap15_v) * 1e6
  echo "scale $group $&tap1_uv $&tap8_uv $&tap15_uv $&v(refok)"
  alter v.xref.vscale_$group dc = 0
  destroy $curplot
end

* the baseline again, which must come back exactly
op
let tap15_uv = (v(tap15) - {$baseline}.tap15_v) * 1e6
echo "repeat $&tap15_uv"
.endc
.end
