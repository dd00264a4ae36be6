LANDS reference core alone: tap 15 after a kicked power-up
* the amplifier output drives the mirror gates directly; lands_startup is not
* here, so the bench pulls the gate line at power-up and holds KICK high for
* 20 us. The pull fades out over 50 us, because a core released at full
* kick overshoots and falls back into its zero-current state.

vsupply vdd 0 pwl(0 0 10u {vdd})
vkick kick 0 pwl(0 0 10u {vdd} 20u {vdd} 21u 0)
ipull eao 0 pwl(0 0 2u 0.3u 12u 0.3u 60u 0)
vsupplylow supplylow 0 0
xref vdd 0 eao eao kick supplylow ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref

* lands_bias input diode
xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(tap15) v(tap1) v(refok) v(vdd)
tran 0.2u 300u
meas tran tap15 avg v(tap15) from=280u to=300u
meas tran tap1 avg v(tap1) from=280u to=300u
meas tran refok avg v(refok) from=280u to=300u
let tap15_mv = tap15*1000
let tap1_mv = tap1*1000
let refok_pct = refok/v(vdd)[length(v(vdd))-1]*100
echo "tap15_mv = $&tap15_mv"
echo "tap1_mv = $&tap1_mv"
echo "refok_pct = $&refok_pct"
.endc
.end
