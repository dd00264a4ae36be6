if {[llength $argv] != 3} {
    puts stderr "usage: sensitivity.tcl PROCESS RES TEMP"
    exit 2
}
lassign $argv process res temp
set deck benches/records/sensitivity.sp
source [file join [file dirname [file normalize [info script]]] corner.tcl]
set kit $corner::kit
set folder build/records/sensitivity
file mkdir $folder

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc fail {message} {
    puts stderr "sensitivity: $message"
    exit 1
}

corner::write_header $folder/header.spice $process $res $temp

# matching constants of the kit
set global [slurp $kit/continuous/models_global.spice]
foreach {key name} {
    pfet sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt
    nfet sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt
    pnp_is sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is
    pnp_bf sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf
    body sw_mm_sky130_fd_pr__res_high_po
    head sw_mm_sky130_fd_pr__res_generic_po_head
} {
    if {![regexp "\\+ $name = (\[0-9.eE+-\]+)" $global -> value]} {
        fail "no $name in the kit's models_global.spice"
    }
    dict set matching $key $value
}

# the 3.4 um pnp scales the constants of the 0.68 um one
set bjt [slurp $kit/continuous/models_bjt.spice]
if {![regexp {subckt +sky130_fd_pr__pnp_05v5_W3p40L3p40 .*?mm_bf = \{([0-9.]+)\*.*?mm_is = \{([0-9.]+)\*} $bjt -> bf_scale is_scale]} {
    fail "no mismatch factors for sky130_fd_pr__pnp_05v5_W3p40L3p40 in models_bjt.spice"
}
dict set matching pnp_is [expr {$is_scale * [dict get $matching pnp_is]}]
dict set matching pnp_bf [expr {$bf_scale * [dict get $matching pnp_bf]}]

# lands_ref with a step source per device and a scale per resistor group
set lines {}
foreach line [split [slurp build/xschem/lands_ref.spice] \n] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

proc group_of {name} {
    if {![regexp {^X([A-Z0-9]+)(\[([0-9]+)\])?$} $name -> base - index]} {
        fail "no group for $name"
    }
    set base [string tolower $base]
    if {$base eq "rr"} {
        return [expr {$index <= 7 ? "rr_low" : "rr_high"}]
    }
    return $base
}

set devices {}
set groups {}
set units {}
set body {}
foreach line $lines {
    if {![regexp {^(X\S+)\s+(.*)$} $line -> name rest]} {
        lappend body $line
        continue
    }
    set words [regexp -all -inline {\S+} $rest]
    set group [group_of $name]
    if {[regexp {sky130_fd_pr__([np])fet_01v8_lvt} [lindex $words 4] -> polarity]} {
        set gate [lindex $words 1]
        regexp { W=([0-9.]+)} $line -> width
        regexp { L=([0-9.]+)} $line -> length
        regexp { m=([0-9]+)} $line -> multiplier
        if {[dict exists $devices $group]} {
            if {[dict get $devices $group gate] ne $gate} {
                fail "$name does not share the gate of the rest of [string toupper $group]"
            }
            dict set devices $group count [expr {[dict get $devices $group count] + $multiplier}]
        } else {
            dict set devices $group [dict create kind ${polarity}fet gate $gate \
                width $width length $length count $multiplier]
        }
        regsub {^(\S+\s+\S+\s+)\S+} $line "\\1gate_$group" line
    } elseif {[string match *pnp_05v5* [lindex $words 3]]} {
        # the step goes in series with the emitter, so that base and
        # collector stay tied as drawn and only Veb moves
        regexp { m=([0-9]+)} $line -> multiplier
        dict set devices $group [dict create kind pnp gate [lindex $words 2] \
            width 0 length 0 count $multiplier]
        regsub {^(\S+\s+\S+\s+\S+\s+)\S+} $line "\\1emitter_$group" line
    } elseif {[string match *res_high_po_0p69* [lindex $words 3]]} {
        regexp { L=([0-9.]+)} $line -> length
        dict set groups $group length $length
        dict lappend units $group [list $name {*}[lrange $words 0 1]]
    } else {
        fail "no step rule for $name"
    }
    lappend body $line
}

# the series source raises the magnitude of each threshold by its value
set steps {}
dict for {group device} $devices {
    set node [dict get $device gate]
    switch [dict get $device kind] {
        pfet {lappend steps "vstep_$group gate_$group $node dc 0"}
        nfet {lappend steps "vstep_$group $node gate_$group dc 0"}
        pnp {lappend steps "vstep_$group $node emitter_$group dc 0"}
    }
}

# each group ends in a source of its own voltage times the scale, placed
# at its upper end, which is a change of exactly the scale in its resistance
set body [join $body \n]
dict for {group members} $units {
    set lower {}
    set upper {}
    foreach unit $members {
        lappend lower [lindex $unit 1]
        lappend upper [lindex $unit 2]
    }
    foreach node $upper {
        if {$node ni $lower} {set top $node}
    }
    foreach node $lower {
        if {$node ni $upper} {set bottom $node}
    }
    foreach unit $members {
        if {[lindex $unit 2] eq $top} {
            set name [regsub -all {[][]} [lindex $unit 0] {\\&}]
            regsub -line "^($name\\s+\\S+\\s+)\\S+" $body "\\1top_$group" body
        }
    }
    dict set groups $group top $top
    dict set groups $group bottom $bottom
    dict set groups $group count [llength $members]
    lappend steps "vscale_$group scale_$group 0 dc 0"
    lappend steps "bscale_$group $top top_$group v = v(scale_$group) * (v(top_$group) - v($bottom))"
}
set body [regsub {\n\.ends} $body "\n[join $steps \n]\n.ends"]

set netlist [open $folder/cells.spice w]
puts $netlist $body
foreach cell {lands_startup lands_bias} {
    puts $netlist [slurp build/xschem/$cell.spice]
}
close $netlist

# run
file copy -force $deck $folder/run.sp
set here [pwd]
cd $folder
set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
cd $here
set log [slurp $folder/run.log]
if {$failed} {
    fail "ngspice failed, see $folder/run.log"
}

set shifts {}
foreach {- kind name tap1 tap8 tap15 refok} [regexp -all -inline -line \
        {^(step|scale) (\S+) (\S+) (\S+) (\S+) (\S+)$} $log] {
    dict set shifts $kind $name [list $tap1 $tap8 $tap15]
    if {$refok < 1.6} {
        fail "REFOK low after the $kind of $name"
    }
}
if {![regexp -line {^baseline (\S+) (\S+) (\S+) (\S+)$} $log -> tap1_v tap8_v tap15_v refok]
        || ![regexp -line {^point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $log \
            -> branch emitter_q1 emitter_q2 base_q1 r1 r2 r2_tap rref15]
        || ![regexp -line {^unit (\S+) (\S+)$} $log -> unit_body unit_head]
        || ![regexp -line {^repeat (\S+)$} $log -> repeat_uv]} {
    fail "operating point missing, see $folder/run.log"
}
if {$refok < 1.6 || abs($tap15_v - 0.640) > 0.0064} {
    fail "the reference does not regulate (tap 15 $tap15_v V, REFOK $refok V)"
}
if {abs($repeat_uv) > 0.05} {
    fail "tap 15 does not return to its baseline ($repeat_uv uV)"
}
foreach {kind table} [list step $devices scale $groups] {
    if {[lsort [dict keys [dict get $shifts $kind]]] ne [lsort [dict keys $table]]} {
        fail "the deck's $kind list does not match lands_ref: [lsort [dict keys [dict get $shifts $kind]]]"
    }
}

# sigma of each device's threshold and each group's resistance
set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
set unit_sigma [expr {hypot([dict get $matching body] / sqrt(0.69 * [dict get $groups rc length]) * $unit_body,
    [dict get $matching head] / sqrt(0.69) * $unit_head) / ($unit_body + $unit_head)}]
dict for {name device} $devices {
    dict with device {
        switch $kind {
            pnp {
                set sigma [expr {1e3 * $thermal * hypot([dict get $matching pnp_is],
                    [dict get $matching pnp_bf] * $base_q1 / $emitter_q1) / sqrt($count)}]
                set size [expr {$count > 1 ? "$count x 3.4/3.4" : "3.4/3.4"}]
            }
            default {
                set sigma [expr {1e3 * [dict get $matching $kind] / sqrt($width * $length * $count)}]
                set size [expr {$count > 1 ? "$count x $width/$length" : "$width/$length"}]
            }
        }
    }
    dict set devices $name sigma $sigma
    dict set devices $name size $size
}
dict for {name entry} $groups {
    dict set groups $name sigma [expr {100 * $unit_sigma / sqrt([dict get $entry count])}]
}

proc label {name} {
    set names {rr_low RR[1:7] rr_high RR[8:14] rc RC(R1)}
    if {[dict exists $names $name]} {
        return [dict get $names $name]
    }
    return [string toupper $name]
}

# report
proc row {name kind size sigma shifts} {
    set gains {}
    set parts {}
    foreach shift $shifts {
        lappend gains [format %.3f [expr {3e-3 * $shift}]]
        lappend parts [format %.3f [expr {3e-3 * $shift * $sigma}]]
    }
    set values [concat [lmap shift $shifts {format %.2f $shift}] $gains $parts]
    return [list $name $kind $size [format %.3f $sigma] {*}[regsub -all {(^| )-(0\.0+)(?= |$)} $values {\1\2}]]
}

set device_rows {}
dict for {name device} $devices {
    lappend device_rows [row [label $name] [dict get $device kind] [dict get $device size] \
        [dict get $device sigma] [dict get $shifts step $name]]
}
set group_rows {}
foreach name {rc ra2 ra1 rb2 rb1 rr0 rr_low rr_high} {
    set entry [dict get $groups $name]
    lappend group_rows [row [label $name] [dict get $entry count] \
        "[string tolower [dict get $entry bottom]]-[string tolower [dict get $entry top]]" \
        [dict get $entry sigma] [dict get $shifts scale $name]]
}
set order [lmap row $device_rows {expr {abs([lindex $row 12])}}]
set sorted {}
foreach index [lsort -indices -real -decreasing $order] {
    lappend sorted [lindex $device_rows $index]
}

set format "%-8s %-5s %-12s %8s %9s %9s %9s %7s %7s %7s %7s %7s %7s"
puts "# lands_ref, schematic, $process, resistors $res, $temp C, VDD 1.82 V"
puts [format "# tap 1 %.6f V, tap 8 %.6f V, tap 15 %.6f V, REFOK %.3f V" $tap1_v $tap8_v $tap15_v $refok]
puts ""
puts "# 1 mV threshold step on each device, which raises |Vth| (pnp: Veb, by a source in series"
puts "# with the emitter), tap shift in uV, threshold shift referred to VDD in mV per mV, and"
puts "# the device's sigma and its contribution to each threshold's sigma in mV. A device's sigma"
puts "# is the kit's constant over the root of its area, and a stack counts as one device of"
puts "# the whole stack's area. A pnp's sigma is Vt times the root sum of squares of its Is sigma"
puts "# and its beta sigma times Ib/Ie."
puts [format $format device kind W/L sigma tap1_uv tap8_uv tap15_uv th1 th8 th15 sig1 sig8 sig15]
foreach row $sorted {
    puts [format $format {*}$row]
}
puts ""
puts "# 1% more resistance in each group, tap shift in uV, threshold shift in mV per %,"
puts "# and the group's sigma in % and its contribution to each threshold's sigma in mV. A group's"
puts "# sigma is the unit's over the root of its unit count."
puts [format $format group units nodes sigma tap1_uv tap8_uv tap15_uv th1 th8 th15 sig1 sig8 sig15]
foreach row $group_rows {
    puts [format $format {*}$row]
}

set contributions [concat $device_rows $group_rows]
puts ""
puts "# predicted sigma of each threshold from the reference alone, mV"
foreach threshold {1 8 15} column {10 11 12} {
    set sum 0.0
    foreach row $contributions {
        set sum [expr {$sum + [lindex $row $column] ** 2}]
    }
    puts [format "sigma_t%02d_mv = %.2f" $threshold [expr {sqrt($sum)}]]
}
puts ""
puts "# five largest contributors to threshold 15, mV"
set order [lmap row $contributions {expr {abs([lindex $row 12])}}]
foreach index [lrange [lsort -indices -real -decreasing $order] 0 4] {
    puts [format "%-8s %.2f" [lindex $contributions $index 0] [lindex $order $index]]
}

# the pair's step by hand: the offset across the R2 taps is the emitter
# offset over the tap ratio, and the branch current follows it through R1,
# the emitter resistances and the extra Vbe current in each R2
set re_q1 [expr {$thermal / $emitter_q1}]
set re_q2 [expr {$thermal / $emitter_q2}]
set p [expr {1 + $re_q1 / $r2}]
set q [expr {1 + ($re_q2 + $r1) / $r2}]
set hand [expr {-1e3 * 3 * $rref15 * $q / ($r2_tap * ($r1 + $re_q2 - $re_q1 * $q / $p))}]
set simple [expr {-1e3 * 3 * $rref15 / ($r2_tap * $r1)}]
puts ""
puts "# known answer, MNA: threshold 15 in mV per mV, by hand from the operating point (R1, R2,"
puts "# the R2 tap ratio and the emitter resistances), and from Rref/R1 over the tap ratio alone"
puts [format "hand_estimate = %.2f" [expr {$hand / 1e3}]]
puts [format "rref_over_r1_estimate = %.2f" [expr {$simple / 1e3}]]
puts [format "simulated = %.2f" [expr {3e-3 * [lindex [dict get $shifts step mna] 2]}]]
puts ""
puts "# constants from $kit/continuous: models_global.spice and, for the 3.4 um pnp, models_bjt.spice"
puts [format "pfet_01v8_lvt Vth %.2f mV um, nfet_01v8_lvt Vth %.2f mV um" \
    [expr {1e3 * [dict get $matching pfet]}] [expr {1e3 * [dict get $matching nfet]}]]
puts [format "pnp_05v5_W3p40L3p40 Is %.3f %%, beta %.2f %% a unit (Ib/Ie %.3f, Vt %.2f mV)" \
    [expr {100 * [dict get $matching pnp_is]}] [expr {100 * [dict get $matching pnp_bf]}] \
    [expr {abs($base_q1 / $emitter_q1)}] [expr {1e3 * $thermal}]]
puts [format "res_high_po body %.2f %% um, head %.2f %% um^0.5, unit 0.69/%s of %.0f + %.0f ohm, %.3f %% a unit" \
    [expr {100 * [dict get $matching body]}] [expr {100 * [dict get $matching head]}] \
    [dict get $groups rc length] $unit_body $unit_head [expr {100 * $unit_sigma}]]
