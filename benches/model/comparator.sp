LANDS model fit: comparator offset at the tap 1 and tap 15 common modes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* real taps and bias from the reference; the input ramps 10 mV either side
* of the tap and back through the divider's 0.4 Mohm, so that the mean of
* the two crossings cancels the delay
.param supply=1.36 centre=0.4533
vsupply supply 0 {supply}
rsupply supply vdd 10
xref vdd 0 pg pg kick supplylow ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup vdd 0 en pg tap15 kick lands_startup
xbias vdd 0 en ibias nbias pbias lands_bias
xdiv vdd 0 en div divlow lands_div
xcmplow vdd 0 en tap1 divlow nbias pbias supplylow lands_cmp

vinput input 0 pwl(0 {centre-10m} 10u {centre-10m} 70u {centre+10m} 130u {centre-10m})
rinput input sense 400k
csense sense 0 0.7p
xcmp1 vdd 0 en sense tap1 nbias pbias out1 lands_cmp
xcmp15 vdd 0 en sense tap15 nbias pbias out15 lands_cmp
cout1 out1 0 7f
cout15 out15 0 7f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(sense) v(tap1) v(tap15) v(out1) v(out15)

* comparator 1 at threshold 1, comparator 15 at threshold 15
tran 0.1u 130u
let vdd = v(vdd)
let sense = v(sense)
let tap = v(tap1)
let out = v(out1)
wrdata offset1.dat vdd sense tap out

alterparam supply = 1.92
alterparam centre = 0.640
reset
tran 0.1u 130u
let vdd = v(vdd)
let sense = v(sense)
let tap = v(tap15)
let out = v(out15)
wrdata offset15.dat vdd sense tap out
.endc
.end
