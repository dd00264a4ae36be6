* encoder RTL under Icarus, for the whole-circuit benches. Each input sees a
* flip-flop's D pin, and its bridge switches at half the supply with no
* undefined band, as a CMOS input does; the deck defines the model encoder.
.subckt lands_logic vdd clk rst_n en refok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ thr0 thr1 thr2 thr3 code0 code1 code2 code3 alert ready

* d pins and wire
cload1 therm1 0 7f
cload2 therm2 0 7f
cload3 therm3 0 7f
cload4 therm4 0 7f
cload5 therm5 0 7f
cload6 therm6 0 7f
cload7 therm7 0 7f
cload8 therm8 0 7f
cload9 therm9 0 7f
cload10 therm10 0 7f
cload11 therm11 0 7f
cload12 therm12 0 7f
cload13 therm13 0 7f
cload14 therm14 0 7f
cload15 therm15 0 7f
cload16 refok 0 7f
cload17 en 0 7f

* inputs as a share of the supply
bclk n_clk 0 v = v(clk) / max(v(vdd), 0.1)
brst n_rst_n 0 v = v(rst_n) / max(v(vdd), 0.1)
brefok n_refok 0 v = v(refok) / max(v(vdd), 0.1)
ben n_en 0 v = v(en) / max(v(vdd), 0.1)
bthr0 n_thr0 0 v = v(thr0) / max(v(vdd), 0.1)
bthr1 n_thr1 0 v = v(thr1) / max(v(vdd), 0.1)
bthr2 n_thr2 0 v = v(thr2) / max(v(vdd), 0.1)
bthr3 n_thr3 0 v = v(thr3) / max(v(vdd), 0.1)
btherm1 n_therm1 0 v = v(therm1) / max(v(vdd), 0.1)
btherm2 n_therm2 0 v = v(therm2) / max(v(vdd), 0.1)
btherm3 n_therm3 0 v = v(therm3) / max(v(vdd), 0.1)
btherm4 n_therm4 0 v = v(therm4) / max(v(vdd), 0.1)
btherm5 n_therm5 0 v = v(therm5) / max(v(vdd), 0.1)
btherm6 n_therm6 0 v = v(therm6) / max(v(vdd), 0.1)
btherm7 n_therm7 0 v = v(therm7) / max(v(vdd), 0.1)
btherm8 n_therm8 0 v = v(therm8) / max(v(vdd), 0.1)
btherm9 n_therm9 0 v = v(therm9) / max(v(vdd), 0.1)
btherm10 n_therm10 0 v = v(therm10) / max(v(vdd), 0.1)
btherm11 n_therm11 0 v = v(therm11) / max(v(vdd), 0.1)
btherm12 n_therm12 0 v = v(therm12) / max(v(vdd), 0.1)
btherm13 n_therm13 0 v = v(therm13) / max(v(vdd), 0.1)
btherm14 n_therm14 0 v = v(therm14) / max(v(vdd), 0.1)
btherm15 n_therm15 0 v = v(therm15) / max(v(vdd), 0.1)

aadc [n_clk n_rst_n n_refok n_therm1 n_therm2 n_therm3 n_therm4 n_therm5 n_therm6
+ n_therm7 n_therm8 n_therm9 n_therm10 n_therm11 n_therm12 n_therm13 n_therm14 n_therm15
+ n_en n_thr0 n_thr1 n_thr2 n_thr3]
+ [d_clk d_rst_n d_refok d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6
+ d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15
+ d_en d_thr0 d_thr1 d_thr2 d_thr3] half_supply
.model half_supply adc_bridge(in_low=0.5 in_high=0.5)

* d_cosim puts the first node of each list on the top bit
aencoder [d_thr3 d_thr2 d_thr1 d_thr0 d_en
+ d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8
+ d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_refok d_rst_n d_clk]
+ [d_ready d_alert d_code3 d_code2 d_code1 d_code0] null encoder

adac [d_code0 d_code1 d_code2 d_code3 d_alert d_ready] [code0 code1 code2 code3 alert ready] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
.ends
