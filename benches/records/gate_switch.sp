LANDS gate-line switch: tap 15 with the switch's off-current and without it
* copy b carries a second switch beside the one in lands_startup, so tap 15 of b
* minus tap 15 of a is the shift that one switch causes. the second switch must
* keep the size of mp in lands_startup. tight tolerances keep the difference
* above the solver's noise.
.include header.spice
.include cells.spice
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

.subckt chain VDD PG TAP15
xref VDD 0 PG PG kick supplylow ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 TAP15 lands_ref
* enable held high by the controller's driver
ren VDD en 10k
xstartup VDD 0 en PG TAP15 kick lands_startup
xbias VDD 0 en ibias nbias pbias lands_bias
xdiv VDD 0 en div divlow lands_div
xcmplow VDD 0 en tap1 divlow nbias pbias supplylow lands_cmp
xcmp15 VDD 0 en div TAP15 nbias pbias out15 lands_cmp
ctap15 TAP15 0 50f
.ends

vsupply supply 0 1.98
rsupply supply vdd 10

xa vdd pga tap15a chain
xb vdd pgb tap15b chain
* second switch, off with its gate at vdd
xswitch switched vdd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
vswitch switched pgb 0

.control
set num_threads=1
op
let switch_pa = i(vswitch)*1e12
let tap15_v = v(tap15a)
let shift_mv = (v(tap15b) - v(tap15a))*1000
let pg_v = v(pga)
echo "switch_off_pa = $&switch_pa"
echo "tap15_v = $&tap15_v"
echo "pg_v = $&pg_v"
echo "tap15_shift_mv = $&shift_mv"
.endc
.end
