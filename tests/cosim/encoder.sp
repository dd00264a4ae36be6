LANDS encoder under d_cosim through the whole-circuit harness
* run from a folder where build/ holds lands_encoder.vvp
.include ../../benches/logic.inc
.model encoder d_cosim simulation="ivlng" sim_args=["build/lands_encoder.vvp"]

vvdd vdd 0 1.8
vclock clk 0 pulse(0 1.8 0.5u 5n 5n 495n 1u)

* reset released at 1.8 us, asserted at a falling clock edge (145 us) and in
* the low phase (199.2 us)
vrst rst_n 0 pwl(0 0 1.8u 0 1.805u 1.8 145u 1.8 145.005u 0 147.2u 0 147.205u 1.8
+ 199.2u 1.8 199.205u 0 201.2u 0 201.205u 1.8)

* refok rises at 3.2 us, falls at 88 us and rises again at 92 us, then dips
* between two clock edges at 225.1 us, which no edge samples
vrefok refok 0 pwl(0 0 3.2u 0 3.205u 1.8 88u 1.8 88.005u 0 92u 0 92.005u 1.8
+ 225.1u 1.8 225.105u 0 225.3u 0 225.305u 1.8)

* thermometer: 15 during the hold-off, then 1 2 4 8 15 10 5 0 for three
* cycles each from 55 us, 7 from 79 us, and therm8 rising with the clock
* edge at 81.5 us
vtherm1 therm1 0 pwl(0 1.8 76u 1.8 76.005u 0 79u 0 79.005u 1.8)
vtherm2 therm2 0 pwl(0 1.8 55u 1.8 55.005u 0 58u 0 58.005u 1.8 76u 1.8 76.005u 0 79u 0 79.005u 1.8)
vtherm3 therm3 0 pwl(0 1.8 55u 1.8 55.005u 0 61u 0 61.005u 1.8 76u 1.8 76.005u 0 79u 0 79.005u 1.8)
vtherm4 therm4 0 pwl(0 1.8 55u 1.8 55.005u 0 61u 0 61.005u 1.8 76u 1.8 76.005u 0 79u 0 79.005u 1.8)
vtherm5 therm5 0 pwl(0 1.8 55u 1.8 55.005u 0 64u 0 64.005u 1.8 76u 1.8 76.005u 0 79u 0 79.005u 1.8)
vtherm6 therm6 0 pwl(0 1.8 55u 1.8 55.005u 0 64u 0 64.005u 1.8 73u 1.8 73.005u 0 79u 0 79.005u 1.8)
vtherm7 therm7 0 pwl(0 1.8 55u 1.8 55.005u 0 64u 0 64.005u 1.8 73u 1.8 73.005u 0 79u 0 79.005u 1.8)
vtherm8 therm8 0 pwl(0 1.8 55u 1.8 55.005u 0 64u 0 64.005u 1.8 73u 1.8 73.005u 0 81.5u 0 81.505u 1.8)
vtherm9 therm9 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 73u 1.8 73.005u 0)
vtherm10 therm10 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 73u 1.8 73.005u 0)
vtherm11 therm11 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 70u 1.8 70.005u 0)
vtherm12 therm12 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 70u 1.8 70.005u 0)
vtherm13 therm13 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 70u 1.8 70.005u 0)
vtherm14 therm14 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 70u 1.8 70.005u 0)
vtherm15 therm15 0 pwl(0 1.8 55u 1.8 55.005u 0 67u 0 67.005u 1.8 70u 1.8 70.005u 0)

* enable high but for a pulse between the edges at 279.5 us and 280.5 us
ven en 0 pwl(0 1.8 280.1u 1.8 280.105u 0 280.3u 0 280.305u 1.8)

* alert threshold 5, then 15 from 84 us and 0 from 282 us
vthr0 thr0 0 pwl(0 1.8 282u 1.8 282.005u 0)
vthr1 thr1 0 pwl(0 0 84u 0 84.005u 1.8 282u 1.8 282.005u 0)
vthr2 thr2 0 pwl(0 1.8 282u 1.8 282.005u 0)
vthr3 thr3 0 pwl(0 0 84u 0 84.005u 1.8 282u 1.8 282.005u 0)

xlogic vdd clk rst_n en refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ thr0 thr1 thr2 thr3 code0 code1 code2 code3 alert ready lands_logic

.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(alert) v(ready)
tran 10n 284u
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
let alert = v(alert)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata encoder.dat code alert ready
.endc
.end
