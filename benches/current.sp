LANDS supply current while converting: clock and encoder running, VDD crossing thresholds
.include $ROOT/spice/lands_analog.spice
.include $ROOT/benches/logic.inc

* power-up and settling, then three 200 us triangles of +-60 mV around vdd; at tt
* they cross thresholds 11 to 13 (1.76 V to 1.84 V) six times each
.param swing=60m
vsupply supply 0 pwl(0 0 10u {vdd} 200u {vdd}
+ 250u {vdd+swing} 350u {vdd-swing} 400u {vdd}
+ 450u {vdd+swing} 550u {vdd-swing} 600u {vdd}
+ 650u {vdd+swing} 750u {vdd-swing} 800u {vdd})
rsupply supply vdd 10

vclock clock 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock clk 1k
* power-on reset of the always-on domain, held low below 1.0 V
bpor por 0 v = v(vdd) > 1.0 ? v(vdd) : 0
rpor por rst_n 10k
cpor rst_n 0 100f
rtm tm 0 10k
rrefout refout 0 10k
ratest atest 0 1g
* enable held high and the alert threshold at 0 by the controller's drivers
ren vdd en 10k
rthr0 thr0 0 10k
rthr1 thr1 0 10k
rthr2 thr2 0 10k
rthr3 thr3 0 10k
xana vdd 0 en tm refout atest refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 lands_analog

* the encoder under d_cosim draws nothing from vdd, so vsupply carries the analog current alone
xlogic vdd clk rst_n en refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ thr0 thr1 thr2 thr3 code0 code1 code2 code3 alert ready lands_logic
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/lands_encoder.vvp"]

.control
set num_threads=1
* the start-up cell draws from vdd through the four pfets whose sources sit
* on it; the n-well leakage of its stacked pull-ups is left out
save i(vsupply) v(code0) v(code1) v(code2) v(code3)
save @m.xana.xcore.xstartup.xms.msky130_fd_pr__pfet_01v8[id]
save @m.xana.xcore.xstartup.xmep.msky130_fd_pr__pfet_01v8[id]
save @m.xana.xcore.xstartup.xmip.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xana.xcore.xstartup.xmp.msky130_fd_pr__pfet_01v8[id]
tran 0.5u 800u
let startup_drain = @m.xana.xcore.xstartup.xms.msky130_fd_pr__pfet_01v8[id]
+ + @m.xana.xcore.xstartup.xmep.msky130_fd_pr__pfet_01v8[id]
+ + @m.xana.xcore.xstartup.xmip.msky130_fd_pr__pfet_01v8_lvt[id]
+ + @m.xana.xcore.xstartup.xmp.msky130_fd_pr__pfet_01v8[id]
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
let supply_current = 1
let startup_current = 1
let code_min = -1
let code_max = -1
meas tran supply_current avg i(vsupply) from=200u to=800u
meas tran code_min min code from=200u to=800u
meas tran code_max max code from=200u to=800u
meas tran startup_current avg startup_drain from=200u to=800u
echo "code_min = $&code_min"
echo "code_max = $&code_max"
if code_max > code_min and supply_current < 0
  let ivdd_ua = -supply_current*1e6
  echo "ivdd_ua = $&ivdd_ua"
else
  * no current, or no threshold crossed, so not a figure taken while converting
  echo "ivdd_ua = nan"
end
let startup_na = startup_current*1e9
echo "startup_na = $&startup_na"
.endc
.end
