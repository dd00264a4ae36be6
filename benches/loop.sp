LANDS reference loop: gain by Tian's two injections at the mirror gate line
.include $ROOT/spice/lands_analog.spice

vsupply supply 0 {vdd}
rsupply supply vdd 10
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high by the controller's driver
ren vdd en 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 eao pg lands_analog_core

* the loop is cut between the amplifier output (eao) and the mirror gates (pg)
vprobe pg eao dc 0 ac 0
iprobe 0 eao dc 0 ac 1

.control
set num_threads=1
op
let tail = v(xana.xref.tail)
let tail_mv = tail*1000
echo "tail_mv = $&tail_mv"

* current injection, then voltage injection
ac dec 20 10 100meg
let current_run = -i(vprobe)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 100meg

* with vx the amplifier output in the voltage run and ix the probe current in
* the current run, the loop gain is (vx + ix) / (1 + vx + ix), negated
let vx = v(eao)
let ix = ac1.current_run
let gain = -(vx + ix)/(1 + vx + ix)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg
.endc
.end
