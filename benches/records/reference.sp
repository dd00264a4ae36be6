LANDS reference alone: Q1 emitter, branch current and tap 15 at 0, 27 and 70 C
.include header.spice
.include cells.spice

vsupply supply 0 1.82
rsupply supply vdd 10
xref vdd 0 pg pg kick 0 ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup vdd 0 en pg tap15 kick lands_startup
xbias vdd 0 en ibias nbias pbias lands_bias

.control
set num_threads=1
foreach t 0 27 70
  option temp=$t
  op
  let q1_emitter_v = v(xref.ea)
  let branch_ua = @m.xref.xm1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let tap15_v = v(tap15)
  echo "temp_c = $t"
  echo "q1_emitter_v = $&q1_emitter_v"
  echo "branch_ua = $&branch_ua"
  echo "tap15_v = $&tap15_v"
  echo "refok_v = $&v(refok)"
end
.endc
.end
