LANDS model fit: reference taps, divider and REFOK against VDD
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the blocks that set the thresholds and REFOK, wired as in the analog top
* with the amplifier output on the mirror gate line
vsupply supply 0 2.0
rsupply supply vdd 10
xref vdd 0 pg pg kick supplylow ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup vdd 0 en pg tap15 kick lands_startup
xbias vdd 0 en ibias nbias pbias lands_bias
xdiv vdd 0 en div divlow lands_div
xcmplow vdd 0 en tap1 divlow nbias pbias supplylow lands_cmp

.control
set num_threads=1
save v(vdd) v(div) v(refok) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
dc vsupply 2.0 0.5 -5m
let vdd = v(vdd)
let div = v(div)
let refok = v(refok)
set wr_singlescale
set wr_vecnames
wrdata reference.dat vdd div refok tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15
.endc
.end
