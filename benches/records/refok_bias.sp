LANDS refok bias: the supply comparator with no bias current, after 10 us ramps to 1.3 V and 1.98 V
* floating nodes are set by leakage of a few fA at 0 C, so gmin and abstol are
* lowered to keep the solver's own conductances below the devices' leakage.
.include header.spice
.include cells.spice
.option gmin=1e-15 abstol=1e-15

* ibias is left on the bias diode alone, as before the reference's current flows
.subckt unbiased VDD INP OUT NBIAS PBIAS
* enable held high by the controller's driver
ren vdd en 10k
xbias VDD 0 en ibias NBIAS PBIAS lands_bias
edivlow divlow 0 VDD 0 {35/90}
xcmp VDD 0 en INP divlow NBIAS PBIAS OUT lands_cmp
cibias ibias 0 20f
cnbias NBIAS 0 50f
cpbias PBIAS 0 50f
cdivlow divlow 0 10f
cout OUT 0 5f
.ends

* vlift carries the final supply for the operating point, where the ramps read 0 V
vramp1 ramp1 0 pwl(0 0 10u 1.3)
vlift1 vdd1 ramp1 0
vramp2 ramp2 0 pwl(0 0 10u 1.98)
vlift2 vdd2 ramp2 0
vtap tap 0 0.4533

xtap1 vdd1 tap out_tap1 nbias_tap1 pbias_tap1 unbiased
xdead1 vdd1 0 out_dead1 nbias_dead1 pbias_dead1 unbiased
xtap2 vdd2 tap out_tap2 nbias_tap2 pbias_tap2 unbiased
xdead2 vdd2 0 out_dead2 nbias_dead2 pbias_dead2 unbiased

.control
set num_threads=1

* the first 200 us in fine steps, then up to 1 s for the slow drift at 0 C
tran 0.1u 200u 0 0.1u
set early = $curplot
tran 1u 1 0 10u
set late = $curplot

* shares of VDD after the ramp, lowest up to the end of the hold-off
foreach supply 1 2
  foreach input tap dead
    setplot $early
    let supply_v = v(vdd$supply)
    let share = 100*v(out_$input$supply)/(supply_v + 0.1*(supply_v lt 0.1))
    meas tran out_20us_pct find share at=20u
    meas tran out_60us_pct find share at=60u
    meas tran out_min_pct min share from=10u to=60u
    if out_60us_pct < out_min_pct
      let out_min_pct = out_60us_pct
    end
    meas tran stage_60us_v find v(x$input{$supply}.xcmp.stage) at=60u
    meas tran drive_60us_v find v(x$input{$supply}.xcmp.drive) at=60u
    meas tran nbias_60us_v find v(nbias_$input$supply) at=60u
    meas tran pbias_60us_v find v(pbias_$input$supply) at=60u
    echo "case = $input$supply"
    print out_20us_pct out_60us_pct out_min_pct stage_60us_v drive_60us_v nbias_60us_v pbias_60us_v
    let fall_us = -1
    let after = share + 100*(time lt 10u)
    if vecmin(after) lt 50
      meas tran fall_s when share=50 fall=1 td=10u
      let fall_us = fall_s*1e6
    else
      setplot $late
      let fall_us = -1
      let supply_v = v(vdd$supply)
      let share = 100*v(out_$input$supply)/(supply_v + 0.1*(supply_v lt 0.1))
      let after = share + 100*(time lt 10u)
      if vecmin(after) lt 50
        meas tran fall_s when share=50 fall=1 td=10u
        let fall_us = fall_s*1e6
      end
    end
    print fall_us
  end
end

* the same held at the final supply, where leakage alone sets the nodes
alter vlift1 dc = 1.3
alter vlift2 dc = 1.98
op
foreach supply 1 2
  foreach input tap dead
    let out_dc_pct = 100*v(out_$input$supply)/v(vdd$supply)
    let stage_dc_v = v(x$input{$supply}.xcmp.stage)
    let drive_dc_v = v(x$input{$supply}.xcmp.drive)
    echo "case = $input$supply"
    print out_dc_pct stage_dc_v drive_dc_v
  end
end
.endc
.end
