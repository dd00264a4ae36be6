package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval measure {
    # supply steps of the sense deck across threshold 8
    variable step_up 160e-6
    variable step_down 180e-6
    variable step_tap 8

    # share of a step that defines the sense pole
    variable pole_share [expr {1.0 - exp(-1.0)}]

    # the core's fall below drop-out is fitted as a line through the 1 % point
    # and the point where tap 15 is at this share of its regulated value
    variable dead_share 0.5
}

# Mean of the inputs at which the output crosses half the supply on a slow
# ramp up and back down, minus the tap there, in mV
proc measure::offset {table} {
    need_rows $table 3
    set vdd [column $table vdd]
    set sense [column $table sense]
    set tap [column $table tap]
    set out [column $table out]
    set top [peak $table $sense sense]
    set last [expr {[llength $sense] - 1}]
    set signal [lmap value $out volts $vdd {expr {$value - $volts / 2.0}}]
    set up [crossing $signal 0.0 rise 0 $top]
    set down [crossing $signal 0.0 fall $top $last]
    if {![known $up] || ![known $down]} {
        fail "the output in [dict get $table path] does not cross half the supply both ways"
    }
    expr {500.0 * ([at $sense $up] - [at $tap $up] + [at $sense $down] - [at $tap $down])}
}

# offsets at taps 1 and 15, the others on a straight line between them
proc measure::offsets {first last} {
    variable code_count
    set values {}
    for {set k 1} {$k <= $code_count} {incr k} {
        lappend values [expr {$first + ($last - $first) * ($k - 1) / double($code_count - 1)}]
    }
    return $values
}

# Each threshold is the supply at which the divider output meets its tap plus
# the comparator offset, found on the falling dc sweep; the tap and its slope
# against the supply are taken there.
proc measure::fit_reference {table offsets} {
    variable code_count
    variable dropout_figure
    variable dead_share
    need_rows $table 3
    if {[llength $offsets] != $code_count} {
        fail "[llength $offsets] comparator offsets for $code_count taps"
    }
    set columns [list vdd div refok]
    for {set k 1} {$k <= $code_count} {incr k} {
        lappend columns tap$k
    }
    set indices {}
    foreach name $columns {
        set index [lsearch -exact -nocase [dict get $table names] $name]
        if {$index < 0} {
            fail "[dict get $table path] has no column $name"
        }
        lappend indices $index
    }
    set points [lsort -real -decreasing -index 0 [lmap row [dict get $table rows] {
        lmap index $indices {lindex $row $index}
    }]]
    set vdd [lmap point $points {lindex $point 0}]
    set div [lmap point $points {lindex $point 1}]
    set refok [lmap point $points {lindex $point 2}]
    if {[lindex $vdd 0] == [lindex $vdd end]} {
        fail "vdd in [dict get $table path] does not sweep"
    }

    set parameters {}
    set ratios [lmap volts $vdd out $div {expr {$out / $volts}}]
    dict set parameters divider_ratio [level_value $table $vdd $ratios [threshold 8]]

    for {set k 1} {$k <= $code_count} {incr k} {
        set tap [lmap point $points {lindex $point [expr {2 + $k}]}]
        set offset [lindex $offsets $k-1]
        set signal [lmap out $div value $tap {expr {$out - $value - $offset / 1000.0}}]
        set position [crossing $signal 0.0 fall 0 [expr {[llength $signal] - 1}]]
        if {![known $position]} {
            fail "the divider output in [dict get $table path] never meets tap $k"
        }
        set volts [at $vdd $position]
        set above [level_value $table $vdd $tap [expr {$volts + 0.02}]]
        set below [level_value $table $vdd $tap [expr {$volts - 0.02}]]
        dict set parameters fit_v.$k $volts
        dict set parameters tap_mv.$k [expr {1000.0 * [at $tap $position]}]
        dict set parameters line_mv_per_v.$k [expr {1000.0 * ($above - $below) / 0.04}]
        dict set parameters offset_mv.$k $offset
    }

    # drop-out and REFOK, going down from the regulated top tap at 1.5 V
    set tap [lmap point $points {lindex $point [expr {2 + $code_count}]}]
    set top [level_value $table $vdd $tap 1.5]
    set dropout [fall_point $vdd $tap [lmap volts $vdd {expr {(1.0 - $dropout_figure) * $top}}]]
    set share [fall_point $vdd $tap [lmap volts $vdd {expr {$dead_share * $top}}]]
    set fall [fall_point $vdd $refok [lmap volts $vdd {expr {$volts / 2.0}}]]
    foreach {name value} [list drop-out $dropout "half current" $share "REFOK fall" $fall] {
        if {![known $value]} {
            fail "no $name point in [dict get $table path]"
        }
    }
    set dead [expr {$share - $dead_share * ($dropout - $share) / (1.0 - $dropout_figure - $dead_share)}]
    dict set parameters dropout_v $dropout
    dict set parameters dead_v $dead
    dict set parameters refok_fall_v $fall
    dict set parameters refok_rise_v $fall
    return $parameters
}

# time at which values cross level in direction, after start, interpolated
proc measure::time_of {table time values level direction start} {
    set first 0
    while {$first < [llength $time] && [lindex $time $first] < $start} {
        incr first
    }
    set signal [lmap value $values {expr {$value - $level}}]
    set position [crossing $signal 0.0 $direction $first [expr {[llength $signal] - 1}]]
    if {![known $position]} {
        fail "no $direction crossing after [expr {$start * 1e6}] us in [dict get $table path]"
    }
    at $time $position
}

# REFOK's delay after the supply passes its trip at power-up, the sense pole
# from a supply step, and the comparator's delay from the sense crossing its
# tap plus offset to the output crossing half the supply, rise and fall averaged
proc measure::fit_timing {table refok_trip offset} {
    variable step_up
    variable step_down
    variable pole_share
    need_rows $table 3
    set time [time_column $table]
    set vdd [column $table vdd]
    set refok [column $table refok]
    set sense [column $table sense]
    set tap [column $table tap8]
    set therm [column $table therm8]

    # REFOK can follow a supply of a few hundred mV before its gate works,
    # so its rise is sought only after the supply reaches the trip
    set supply_up [time_of $table $time $vdd $refok_trip rise 0]
    set refok_share [lmap ok $refok volts $vdd {expr {$ok - $volts / 2.0}}]
    if {[level_value $table $time $refok_share $supply_up] >= 0} {
        fail "REFOK in [dict get $table path] is high when the supply reaches $refok_trip V"
    }
    set refok_up [time_of $table $time $refok_share 0.0 rise $supply_up]

    set before [level_value $table $time $sense [expr {$step_up - 0.1e-6}]]
    set after [level_value $table $time $sense [expr {$step_down - 0.1e-6}]]
    if {$after <= $before} {
        fail "the sense node in [dict get $table path] does not rise with the supply step"
    }
    set pole [time_of $table $time $sense [expr {$before + $pole_share * ($after - $before)}] rise $step_up]

    set difference [lmap value $sense level $tap {expr {1000.0 * ($value - $level) - $offset}}]
    set output [lmap value $therm volts $vdd {expr {$value - $volts / 2.0}}]
    set rise [expr {[time_of $table $time $output 0.0 rise $step_up] - [time_of $table $time $difference 0.0 rise $step_up]}]
    set fall [expr {[time_of $table $time $output 0.0 fall $step_down] - [time_of $table $time $difference 0.0 fall $step_down]}]
    if {$rise <= 0 || $fall <= 0} {
        fail "the comparator output in [dict get $table path] moves before its input crosses"
    }
    dict create refok_delay_us [expr {1e6 * ($refok_up - $supply_up)}] \
        sense_tau_ns [expr {1e9 * ($pole - $step_up)}] \
        compare_delay_ns [expr {1e9 * ($rise + $fall) / 2.0}]
}

proc measure::model_error {model transistors} {
    set figures {}
    foreach predicted [comparator_transitions $model] measured [comparator_transitions $transistors] {
        set error nan
        if {[known $predicted] && [known $measured]} {
            set error [expr {1000.0 * ($predicted - $measured)}]
        }
        lappend figures transistor_v $measured 5 model_v $predicted 5 error_mv $error 2
    }
    return $figures
}
