LANDS threshold noise at tt, 1.82 V, 27 C: reference taps, comparators and divider, 1 Hz to 1 MHz
.include header.spice
.include cells.spice

vsupply vdd 0 1.82

* reference as in lands_analog, EAO tied to PG
xref vdd 0 pg pg kick 0 ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup vdd 0 en pg tap15 kick lands_startup
xbias vdd 0 en ibias nbias pbias lands_bias

* comparators 1 and 15 balanced on their own tap, the input source in series with INP
vin1 sense1 tap1 dc 0 ac 1
vin15 sense15 tap15 dc 0 ac 1
xcmp1 vdd 0 en sense1 tap1 nbias pbias therm1 lands_cmp
xcmp15 vdd 0 en sense15 tap15 nbias pbias therm15 lands_cmp

* comparators 1 and 15 at their own threshold, sensing the divider directly
xdiv vdd 0 en div divlow lands_div
xtrip1 vdd 0 en div tap1 nbias pbias trip1 lands_cmp
xtrip15 vdd 0 en div tap15 nbias pbias trip15 lands_cmp

.control
set num_threads=1
op
echo "tap1_v = $&v(tap1)"
echo "tap15_v = $&v(tap15)"
echo "div_v = $&v(div)"
echo "cmp1_ota_v = $&v(xcmp1.ota)"
echo "cmp15_ota_v = $&v(xcmp15.ota)"

* output noise needs a reference source with an AC value, and vsupply has
* none, so vin1 serves for the taps and the divider; the summary interval of
* 1 keeps every device's integrated noise in noise2
noise v(tap1) vin1 dec 20 1 1meg 1
print all > noise_tap1.txt
noise v(tap15) vin1 dec 20 1 1meg 1
print all > noise_tap15.txt
noise v(xcmp1.ota) vin1 dec 20 1 1meg 1
print all > noise_cmp1.txt
noise v(xcmp15.ota) vin15 dec 20 1 1meg 1
print all > noise_cmp15.txt
noise v(div) vin1 dec 20 1 1meg 1
print all > noise_div.txt

* low-frequency gain of the comparator's first stage, for the band-limited figure
ac dec 20 1 1meg
let gain1 = vm(xcmp1.ota)
let gain15 = vm(xcmp15.ota)
let gain1_db = db(gain1)
let gain15_db = db(gain15)
let dc1_db = gain1_db[0]
let dc15_db = gain15_db[0]
let corner1_db = dc1_db - 3
let corner15_db = dc15_db - 3
meas ac cmp1_bandwidth_hz when gain1_db=$&corner1_db fall=1
meas ac cmp15_bandwidth_hz when gain15_db=$&corner15_db fall=1
echo "cmp1_gain_db = $&dc1_db"
echo "cmp15_gain_db = $&dc15_db"
echo "cmp1_bandwidth_hz = $&cmp1_bandwidth_hz"
echo "cmp15_bandwidth_hz = $&cmp15_bandwidth_hz"

* whole path referred to VDD, at the supply that balances each comparator
dc vsupply 1.3 1.98 1m
let ota1 = v(xtrip1.ota)
let ota15 = v(xtrip15.ota)
let middle1 = (vecmax(ota1) + vecmin(ota1)) / 2
let middle15 = (vecmax(ota15) + vecmin(ota15)) / 2
meas dc trip1_v when ota1=$&middle1 fall=1
meas dc trip15_v when ota15=$&middle15 fall=1
set trip1 = $&trip1_v
set trip15 = $&trip15_v
echo "trip1_v = $trip1"
echo "trip15_v = $trip15"
alter vsupply acmag=1
alter vsupply dc=$trip1
noise v(xtrip1.ota) vsupply dec 20 1 1meg 1
print all > noise_trip1.txt
alter vsupply dc=$trip15
noise v(xtrip15.ota) vsupply dec 20 1 1meg 1
print all > noise_trip15.txt
.endc
.end
