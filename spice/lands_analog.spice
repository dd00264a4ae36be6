.subckt lands_analog_core VDD VSS EN TM REFOUT ATEST REFOK
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 EAO PG

* reference, start-up and comparator bias
xref VDD VSS EAO PG KICK SUPPLYLOW IBIAS REFOK
+ TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 lands_ref
xstartup VDD VSS EN PG TAP15 KICK lands_startup
xbias VDD VSS EN IBIAS NBIAS PBIAS lands_bias

* sense path
xdiv VDD VSS EN DIV DIVLOW lands_div
xmux VDD VSS TM REFOUT DIV ATEST TAP15 SENSE lands_mux

* comparators
xcmp1 VDD VSS EN SENSE TAP1 NBIAS PBIAS THERM1 lands_cmp
xcmp2 VDD VSS EN SENSE TAP2 NBIAS PBIAS THERM2 lands_cmp
xcmp3 VDD VSS EN SENSE TAP3 NBIAS PBIAS THERM3 lands_cmp
xcmp4 VDD VSS EN SENSE TAP4 NBIAS PBIAS THERM4 lands_cmp
xcmp5 VDD VSS EN SENSE TAP5 NBIAS PBIAS THERM5 lands_cmp
xcmp6 VDD VSS EN SENSE TAP6 NBIAS PBIAS THERM6 lands_cmp
xcmp7 VDD VSS EN SENSE TAP7 NBIAS PBIAS THERM7 lands_cmp
xcmp8 VDD VSS EN SENSE TAP8 NBIAS PBIAS THERM8 lands_cmp
xcmp9 VDD VSS EN SENSE TAP9 NBIAS PBIAS THERM9 lands_cmp
xcmp10 VDD VSS EN SENSE TAP10 NBIAS PBIAS THERM10 lands_cmp
xcmp11 VDD VSS EN SENSE TAP11 NBIAS PBIAS THERM11 lands_cmp
xcmp12 VDD VSS EN SENSE TAP12 NBIAS PBIAS THERM12 lands_cmp
xcmp13 VDD VSS EN SENSE TAP13 NBIAS PBIAS THERM13 lands_cmp
xcmp14 VDD VSS EN SENSE TAP14 NBIAS PBIAS THERM14 lands_cmp
xcmp15 VDD VSS EN SENSE TAP15 NBIAS PBIAS THERM15 lands_cmp

* supply monitor for refok, high below 1.166 V; note that with no bias its
* output is left to leakage, so the hold-off must cover the bias settling.
* With EN low it is held high, which also clamps the regulation window in lands_ref
xcmplow VDD VSS EN TAP1 DIVLOW NBIAS PBIAS SUPPLYLOW lands_cmp

* wire loads between the blocks, a row of 15 comparators at 20 um pitch;
* the extracted core carries its own wiring inside lands_ref
cen EN VSS 50f
csense SENSE VSS 60f
cnbias NBIAS VSS 50f
cpbias PBIAS VSS 50f
cibias IBIAS VSS 20f
ctap1 TAP1 VSS 45f
cdivlow DIVLOW VSS 10f
csupplylow SUPPLYLOW VSS 5f
ctap2 TAP2 VSS 40f
ctap3 TAP3 VSS 40f
ctap4 TAP4 VSS 40f
ctap5 TAP5 VSS 40f
ctap6 TAP6 VSS 40f
ctap7 TAP7 VSS 40f
ctap8 TAP8 VSS 40f
ctap9 TAP9 VSS 40f
ctap10 TAP10 VSS 40f
ctap11 TAP11 VSS 40f
ctap12 TAP12 VSS 40f
ctap13 TAP13 VSS 40f
ctap14 TAP14 VSS 40f
ctap15 TAP15 VSS 50f
.ends

* the loop-break pins are tied here, so benches other than loop see one gate line
.subckt lands_analog VDD VSS EN TM REFOUT ATEST REFOK
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15
xcore VDD VSS EN TM REFOUT ATEST REFOK
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8
+ THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 PG PG lands_analog_core
.ends
