LANDS mux leakage in normal mode: ATEST open and at each rail, against a mux without its ATEST branches
* copy a has lands_mux and copy b only its div to sense switch, so the difference
* between the two is what the atest branches leak. tight tolerances keep it above the
* solver's noise.
.include header.spice
.include cells.spice
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

* div to sense switch of lands_mux as it stands in normal mode, gates at the rails;
* it must keep the sizes of mt1n and mt1p in lands_mux
.subckt mux_div_only VDD VSS DIV SENSE
xmt1n DIV VDD SENSE VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmt1p SENSE VSS DIV VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt chain VDD TAP15 SENSE DIV
xref VDD 0 pg pg kick supplylow ibias refok
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 TAP15 lands_ref
* enable held high by the controller's driver
ren vdd en 10k
xstartup VDD 0 en pg TAP15 kick lands_startup
xbias VDD 0 en ibias nbias pbias lands_bias
xdiv VDD 0 en DIV divlow lands_div
xcmplow VDD 0 en tap1 divlow nbias pbias supplylow lands_cmp
xcmp15 VDD 0 en SENSE TAP15 nbias pbias out15 lands_cmp
csense SENSE 0 60f
ctap15 TAP15 0 50f
.ends

vsupply supply 0 1.98
rsupply supply vdd 10
vtm tm 0 0
vrefout refout 0 0

* zero-volt sources take what the mux pushes into tap 15 and, through the on switch, into div
xa vdd tap15a sensea diva chain
vtapa tap15a tapa 0
vdiva diva divmuxa 0
xmuxa vdd 0 tm refout divmuxa atest tapa sensea lands_mux
vpad pad 0 0
rpad pad atest 1e15

xb vdd tap15b senseb divb chain
vdivb divb divmuxb 0
xmuxb vdd 0 divmuxb senseb mux_div_only

.control
set num_threads=1
* pad open, at vss, at vdd
foreach case 1 2 3
  if $case = 1
    alter rpad = 1e15
  else
    alter rpad = 10
  end
  if $case = 2
    alter vpad dc = 0
  end
  if $case = 3
    alter vpad dc = 1.98
  end
  op
  echo "pad_ohm = $&@rpad[resistance] pad_v = $&@vpad[dc]"
  let i_tap15_pa = -i(vtapa)*1e12
  let i_sense_pa = (i(vdivb) - i(vdiva))*1e12
  let tap15_shift_uv = (v(tap15a) - v(tap15b))*1e6
  let sense_shift_uv = (v(sensea) - v(senseb))*1e6
  let threshold_shift_mv = 3*(tap15_shift_uv - sense_shift_uv)/1000
  echo "i_tap15_pa = $&i_tap15_pa"
  echo "i_sense_pa = $&i_sense_pa"
  echo "tap15_shift_uv = $&tap15_shift_uv"
  echo "sense_shift_uv = $&sense_shift_uv"
  echo "threshold_shift_mv = $&threshold_shift_mv"
end
.endc
.end
