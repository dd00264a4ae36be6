# usage: tclsh scripts/refok_bias.tcl, after the power-up runs of
# benches/records/refok_bias.toml are in build/records/refok_bias
set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
set root build/records/refok_bias
set deck benches/records/refok_bias.sp
set cells {lands_bias lands_cmp}
set parallel 4
set holdoff_us 48

# name process resistors temperature
set corners {
    {tt tt nom 27}
    {ss_cold ss high 0}
    {ff_hot ff low 70}
    {sf_cold sf nom 0}
    {sf_hot sf nom 70}
    {fs_cold fs nom 0}
    {fs_hot fs nom 70}
}
set supplies {1 1.3 2 1.98}

proc fail {message} {
    puts stderr "refok_bias: $message"
    exit 1
}

proc figures {path} {
    set channel [open $path r]
    set values {}
    set case ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^case = (\S+)$} $line -> case]} {
            continue
        }
        if {[regexp {^([a-z0-9_]+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set values $case$name $value
        }
    }
    close $channel
    return $values
}

# corner folders
foreach corner $corners {
    lassign $corner name process res temp
    set folder $root/unbiased_$name
    file mkdir $folder
    set rescap [dict get {low res_low__cap_low nom res_typical__cap_typical high res_high__cap_high} $res]
    set header [open $folder/header.spice w]
    puts $header "* $process, resistors and capacitors $res, $temp C"
    puts $header ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0"
    puts $header ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
    foreach part [list parameters_fet_$process parameters_res_$res parameters_cap_$res \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        puts $header ".include $kit/continuous/$part.spice"
    }
    puts $header ".include $kit/corners/$process.spice"
    puts $header ".include $kit/corners/$process/specialized_cells.spice"
    puts $header ".include $kit/rescap/$rescap.spice"
    puts $header ".include $kit/rescap/${rescap}__lin.spice"
    puts $header ".temp $temp"
    close $header
    set netlist [open $folder/cells.spice w]
    foreach cell $cells {
        set channel [open build/xschem/$cell.spice r]
        puts $netlist [read $channel]
        close $channel
    }
    close $netlist
    file copy -force $deck $folder/run.sp
}

# unbiased runs, a few at a time
set ::env(OMP_NUM_THREADS) 1
set waiting $corners
set running 0
set failed {}

proc finish {name channel} {
    global running failed
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed $name
    }
    incr running -1
    set ::done 1
}

proc start {} {
    global waiting running parallel root
    while {$running < $parallel && [llength $waiting] > 0} {
        set name [lindex $waiting 0 0]
        set waiting [lrange $waiting 1 end]
        set channel [open "|sh -c {cd $root/unbiased_$name && exec ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list apply {{name channel} {
            read $channel
            if {[eof $channel]} {
                finish $name $channel
            }
        }} $name $channel]
        incr running
    }
}

start
while {$running > 0} {
    vwait ::done
    start
}
foreach name $failed {
    fail "unbiased run at $name failed, see $root/unbiased_$name/run.log"
}

set unbiased {}
foreach corner $corners {
    set name [lindex $corner 0]
    set values [figures $root/unbiased_$name/run.log]
    foreach supply {1 2} {
        foreach input {tap dead} {
            foreach figure {out_20us_pct out_60us_pct out_min_pct fall_us out_dc_pct} {
                if {![dict exists $values $input$supply$figure]} {
                    fail "no $figure for $input$supply at $name, see $root/unbiased_$name/run.log"
                }
            }
        }
    }
    dict set unbiased $name $values
}

# power-up runs of the analog top, one folder per corner and supply
set powerup {}
foreach log [glob -nocomplain $root/spec/refok_bias_top/*/run.log] {
    set run [file tail [file dirname $log]]
    if {![regexp {^(.+)_vdd_([0-9.]+)$} $run -> name vdd]} {
        continue
    }
    set values [figures $log]
    if {![dict exists $values refok_margin_us]} {
        fail "no REFOK margin in $log"
    }
    dict set powerup $name $vdd $values
}
if {[dict size $powerup] == 0} {
    fail "no power-up runs in $root/spec/refok_bias_top"
}

proc number {value digits} {
    return [format %.${digits}f $value]
}

proc duration {us} {
    if {$us < 0} {
        return "none in 1 s"
    } elseif {$us >= 1000} {
        return "[number [expr {$us / 1000.0}] 1] ms"
    }
    return "[number $us 0] us"
}

# earliest fall of the unbiased output to supply fine, either input
proc earliest {values supply} {
    set times {}
    foreach input {tap dead} {
        set fall [dict get $values ${input}${supply}fall_us]
        if {$fall >= 0} {
            lappend times $fall
        }
    }
    if {[llength $times] == 0} {
        return -1
    }
    return [tcl::mathfunc::min {*}$times]
}

# conclusions
puts "# generated by make refok-bias: benches/records/refok_bias.sp through scripts/refok_bias.tcl on the schematic netlists of lands_bias and lands_cmp, and benches/records/refok_bias_top.sp through benches/records/refok_bias.toml (signoff sim) with lands_ref extracted from its layout and the other blocks as schematics"
foreach corner $corners {
    lassign $corner name process res temp
    set values [dict get $unbiased $name]
    set falls {}
    foreach {supply vdd} $supplies {
        lappend falls "[duration [earliest $values $supply]] at $vdd V"
    }
    set lowest 100.0
    foreach key [dict keys $values *out_min_pct] {
        set lowest [expr {min($lowest, [dict get $values $key])}]
    }
    if {$lowest > 50} {
        set line "$name: the unbiased SUPPLYLOW holds high until 60 us, then reads supply fine from [join $falls " and "]"
    } else {
        set line "$name: the unbiased SUPPLYLOW reads supply fine within 60 us, from [join $falls " and "]"
    }
    append line .
    if {[dict exists $powerup $name]} {
        foreach vdd [lsort -real [dict keys [dict get $powerup $name]]] {
            set run [dict get $powerup $name $vdd]
            set margin [dict get $run refok_margin_us]
            if {$margin >= 0} {
                append line " At $vdd V REFOK rises [number $margin 1] us after the bias settles."
                continue
            }
            set first [dict get $run refok_first_us]
            set text "At $vdd V REFOK rises at [number $first 1] us, [number [expr {-$margin}] 1] us before the bias settles"
            if {[dict get $run refok_fall_us] > 0} {
                set width [expr {[dict get $run refok_fall_us] - $first}]
                append text ", with SUPPLYLOW at [number [dict get $run supplylow_refok_pct] 1]% of VDD."
                if {[dict get $run supplylow_fall_pct] >= 50} {
                    set cause SUPPLYLOW
                } elseif {[dict get $run kick_fall_pct] >= 50} {
                    set cause KICK
                } else {
                    set cause "The regulation window"
                }
                append text " $cause pulls it low again [number $width 1] us later"
                append text ", and it rises for good [number [dict get $run refok_last_margin_us] 1] us after the bias settles"
            }
            append text ". Had REFOK stayed high, the hold-off would end [number [dict get $run holdoff_margin_us] 1] us after the bias settles"
            append line " $text."
        }
    }
    puts $line
}

# unbiased comparator
puts ""
puts "Unbiased supply comparator (IBIAS on its diode only), OUT in % of VDD; INP at tap 1 (0.4533 V) or 0 V, INM at 35/90 of VDD"
puts ""
puts "| Corner | VDD (V) | INP (V) | At 20 us | At 60 us | Lowest, 10 to 60 us | Falls through 50% (us) | Held at DC |"
puts "|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set name [lindex $corner 0]
    set values [dict get $unbiased $name]
    foreach {supply vdd} $supplies {
        foreach {input level} {tap 0.4533 dead 0} {
            set case $input$supply
            set fall [dict get $values ${case}fall_us]
            set fall [expr {$fall < 0 ? "none in 1 s" : [number $fall 1]}]
            puts "| $name | $vdd | $level | [number [dict get $values ${case}out_20us_pct] 2] | [number [dict get $values ${case}out_60us_pct] 2] | [number [dict get $values ${case}out_min_pct] 2] | $fall | [format %.2g [dict get $values ${case}out_dc_pct]] |"
        }
    }
}

# power-up of the analog top
puts ""
puts "Analog top after a 10 us ramp from 0 V, times in us from the start of the ramp; the bias has settled once NBIAS and VDD - PBIAS are both within 10% of their final values, and the hold-off left is 48 us less the time from REFOK's first rise to the bias settling"
puts ""
puts "| Corner | VDD (V) | NBIAS 90% | PBIAS 90% | SUPPLYLOW last fall | REFOK first rise | SUPPLYLOW there (% VDD) | REFOK first fall | REFOK last rise | Rises | First rise minus bias | Last rise minus bias | Hold-off left |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set name [lindex $corner 0]
    if {![dict exists $powerup $name]} {
        continue
    }
    foreach vdd [lsort -real [dict keys [dict get $powerup $name]]] {
        set values [dict get $powerup $name $vdd]
        set row "| $name | $vdd"
        foreach figure {nbias_us pbias_us supplylow_us refok_first_us supplylow_refok_pct refok_fall_us refok_us refok_rises refok_margin_us refok_last_margin_us holdoff_margin_us} {
            set value [dict get $values $figure]
            if {$figure eq "refok_rises"} {
                append row " | [number $value 0]"
            } elseif {$figure eq "refok_fall_us" && $value < 0} {
                append row " | none"
            } else {
                append row " | [number $value 1]"
            }
        }
        puts "$row |"
    }
}
