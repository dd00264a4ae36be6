LANDS reference drop-out: tap 15 against VDD from 1.2 V to 1.45 V and at 1.8 V
* tap 15 at 1.3 V must stay within 0.2 % of its value at 1.8 V
.include header.spice
.include cells.spice

vsupply supply 0 1.8
rsupply supply vdd 10
xref vdd 0 pg pg kick 0 ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup vdd 0 en pg tap15 kick lands_startup
xbias vdd 0 en ibias nbias pbias lands_bias

.control
set num_threads=1
op
let tap_1v8 = v(tap15)
echo "tap15_1v8_v = $&tap_1v8"
dc vsupply 1.45 1.2 -0.05
let tap = v(tap15)
let supply = v(supply)
let ok = v(refok)
let k = 0
while k < length(tap)
  let s_k = supply[k]
  let t_k = tap[k]
  let r_k = ok[k]
  echo "supply_v = $&s_k tap15_v = $&t_k refok_v = $&r_k"
  let k = k + 1
end
let shift = (tap[3] - op1.tap_1v8) / op1.tap_1v8 * 100
echo "shift_1v3_pct = $&shift"
.endc
.end
