package require Tcl 8.6

namespace eval measure {
    variable benches {transfer tester mismatch ramp startup sag brownout enable alert dropout tempco line loop}

    # converter thresholds
    variable first_threshold 1.36
    variable threshold_step 0.04
    variable code_count 15

    # ATEST replaces the divider output, so its crossings scale by the nominal ratio
    variable divider_ratio 3.0

    # ramp detection
    variable start_band 0.005
    variable fall_limit 0.05

    # allowed shortfall at a dc sweep end
    variable sweep_allowance 0.001

    # ramp and startup limits
    variable code_margin 2
    variable ramp_band 0.001
    variable regulated_tap 0.640
    variable regulation_band 0.064
    variable settle_fraction 0.01

    # latency window of the excess-code rows, which covers two clock cycles
    # at 1 MHz (sampling flop and output register) and the comparator delay
    variable sag_window 4e-6

    # power-down and wake-up
    variable supply_on 1.0
    variable off_least 60e-6
    variable off_window 50e-6
    variable wake_least 150e-6
    variable wake_allowance 0.5e-6

    # READY and ALERT come from a dac_bridge at 0 V and 1 V
    variable logic_level 0.5

    # drop-out, as fractions of tap15 at the top of the sweep
    variable dropout_figure 0.01
    variable dropout_refok 0.02

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE INPUT} $message
}

# table input

proc measure::read_table {path} {
    variable number_pattern
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[llength $names] == 0} {
            set names [regexp -all -inline {\S+} $line]
            set number [string trim $number_pattern ^$]
            set row_pattern "^\\s*${number}(?:\\s+${number}){[expr {[llength $names] - 1}]}\\s*\$"
            continue
        }
        if {[regexp $row_pattern $line]} {
            lappend rows $line
            continue
        }

        # say what is wrong with the row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path line $line_number has [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                fail "$path line $line_number: \"$field\" is not a number"
            }
        }
        fail "$path line $line_number cannot be read"
    }
    if {[llength $names] == 0} {
        fail "$path is empty"
    }
    dict create path $path names $names rows $rows
}

# ngspice names a node vector either bare or as v(node)
proc measure::column {table name} {
    set names [dict get $table names]
    set index [lsearch -exact -nocase $names $name]
    if {$index < 0} {
        set index [lsearch -exact -nocase $names "v($name)"]
    }
    if {$index < 0} {
        fail "[dict get $table path] has no column $name"
    }
    lmap row [dict get $table rows] {lindex $row $index}
}

proc measure::need_rows {table count} {
    set rows [llength [dict get $table rows]]
    if {$rows < $count} {
        fail "[dict get $table path] has $rows data rows where at least $count are needed"
    }
}

proc measure::time_column {table} {
    set time [column $table time]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time $i-1]} {
            fail "time runs backwards at data row [expr {$i + 1}] of [dict get $table path]"
        }
    }
    return $time
}

# crossings and interpolation

proc measure::crossing {values level direction first last} {
    for {set i $first} {$i < $last} {incr i} {
        set before [lindex $values $i]
        set after [lindex $values $i+1]
        if {$direction eq "rise"} {
            set found [expr {$before < $level && $after >= $level}]
        } else {
            set found [expr {$before > $level && $after <= $level}]
        }
        if {$found} {
            return [expr {$i + ($level - $before) / double($after - $before)}]
        }
    }
    return nan
}

proc measure::at {values position} {
    set i [expr {int(floor($position))}]
    set fraction [expr {$position - $i}]
    if {$fraction == 0} {
        return [lindex $values $i]
    }
    set before [lindex $values $i]
    expr {$before + $fraction * ([lindex $values $i+1] - $before)}
}

proc measure::known {value} {
    expr {$value ne "nan"}
}

# ideal code

proc measure::threshold {k} {
    variable first_threshold
    variable threshold_step
    expr {$first_threshold + $threshold_step * ($k - 1)}
}

# A 1 nV allowance keeps a supply printed as exactly a threshold, such as
# 1.40 V, from landing just short of it in floating point.
proc measure::ideal {volts} {
    variable first_threshold
    variable threshold_step
    variable code_count
    set code [expr {int(floor(($volts + 1e-9 - $first_threshold) / $threshold_step)) + 1}]
    expr {min(max($code, 0), $code_count)}
}

# swept benches

proc measure::peak {table values name} {
    set top 0
    set last [expr {[llength $values] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $values $i] > [lindex $values $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $last} {
        fail "$name in [dict get $table path] does not rise and fall back"
    }
    return $top
}

# The crossing pair that straddles the peak belongs to the down segment.
proc measure::transitions {table input factor} {
    variable code_count
    need_rows $table 3
    set sweep [column $table $input]
    set code [column $table code]
    set top [peak $table $sweep $input]
    set last [expr {[llength $code] - 1}]

    set figures {}
    for {set k 1} {$k <= $code_count} {incr k} {
        set level [expr {$k - 0.5}]
        set up [crossing $code $level rise 0 $top]
        set down [crossing $code $level fall $top $last]
        if {![known $up] || ![known $down]} {
            lappend figures transition_v nan 5 error_mv nan 2
            continue
        }
        set transition [expr {$factor * ([at $sweep $up] + [at $sweep $down]) / 2.0}]
        set error [expr {($transition - [threshold $k]) * 1000.0}]
        lappend figures transition_v $transition 5 error_mv $error 2
    }
    return $figures
}

proc measure::transfer {table} {
    transitions $table vdd 1.0
}

proc measure::tester {table} {
    variable divider_ratio
    transitions $table atest $divider_ratio
}

# Each transition is the mean of the supply at the comparator output's rising
# and falling crossings of half the supply, on the up and down sweep.
proc measure::comparator_transitions {table} {
    variable code_count
    need_rows $table 3
    set vdd [column $table vdd]
    set top [peak $table $vdd vdd]
    set last [expr {[llength $vdd] - 1}]
    set transitions {}
    for {set k 1} {$k <= $code_count} {incr k} {
        set output [lmap value [column $table therm$k] volts $vdd {expr {$value - $volts / 2.0}}]
        set up [crossing $output 0.0 rise 0 $top]
        set down [crossing $output 0.0 fall $top $last]
        if {![known $up] || ![known $down]} {
            lappend transitions nan
            continue
        }
        lappend transitions [expr {([at $vdd $up] + [at $vdd $down]) / 2.0}]
    }
    return $transitions
}

proc measure::mismatch {table} {
    set figures {}
    set k 0
    foreach volts [comparator_transitions $table] {
        set name [format t%02d_mv [incr k]]
        if {[known $volts]} {
            set volts [expr {1000.0 * $volts}]
        }
        lappend figures $name $volts 2
    }
    return $figures
}

# supply ramps

# Each ramp is returned as {start end plateau}, sample indices and volts.
# A segment ends at the onset of the fall that takes the supply more than
# fall_limit below its running maximum, not partway down that fall, so the
# plateau and the figures read at the segment end stay clear of the sag.
proc measure::ramps {vdd} {
    variable start_band
    variable fall_limit
    set last [expr {[llength $vdd] - 1}]
    set found {}
    set from 0
    while {$from < $last} {
        # leave the preceding minimum
        set low $from
        set rise -1
        for {set i $from} {$i <= $last} {incr i} {
            set volts [lindex $vdd $i]
            if {$volts < [lindex $vdd $low]} {
                set low $i
            } elseif {$volts - [lindex $vdd $low] > $fall_limit} {
                set rise $i
                break
            }
        }
        if {$rise < 0} {
            break
        }

        # follow the plateau until the supply falls away
        set top $rise
        set fall -1
        for {set i [expr {$rise + 1}]} {$i <= $last} {incr i} {
            set volts [lindex $vdd $i]
            if {$volts > [lindex $vdd $top]} {
                set top $i
            } elseif {[lindex $vdd $top] - $volts > $fall_limit} {
                set fall $i
                break
            }
        }
        if {$fall < 0} {
            set end $last
        } else {
            set end [expr {$fall - 1}]
            while {$end > $rise && [lindex $vdd $end-1] > [lindex $vdd $end]} {
                incr end -1
            }
        }

        # start of the ramp
        set minimum [lindex $vdd $low]
        set plateau [lindex $vdd $end]
        set middle [expr {($minimum + $plateau) / 2.0}]
        set cross [crossing $vdd $middle rise $low $end]
        set start [expr {int(ceil($cross)) - 1}]
        while {abs([lindex $vdd $start] - $minimum) > $start_band} {
            incr start -1
        }

        lappend found [list $start $end $plateau]
        set from [expr {$end + 1}]
    }
    return $found
}

proc measure::supply_ramps {table vdd} {
    set found [ramps $vdd]
    if {[llength $found] == 0} {
        fail "vdd in [dict get $table path] has no rising ramp"
    }
    return $found
}

proc measure::ramp {table} {
    variable code_margin
    need_rows $table 2
    set time [time_column $table]
    set vdd [column $table vdd]
    set code [column $table code]
    set refok [column $table refok]

    set figures {}
    foreach segment [supply_ramps $table $vdd] {
        lassign $segment start end plateau
        set goal [ideal $plateau]
        set last_bad -1
        for {set i $start} {$i <= $end} {incr i} {
            if {abs([lindex $code $i] - $goal) > $code_margin
                    || [lindex $refok $i] < $plateau / 2.0} {
                set last_bad $i
            }
        }
        if {$last_bad < 0} {
            set settle 0.0
        } elseif {$last_bad == $end} {
            set settle nan
        } else {
            set settle [expr {([lindex $time $last_bad+1] - [lindex $time $start]) * 1e6}]
        }
        lappend figures settle_us $settle 2
    }
    concat $figures [excess_codes $table]
}

# first time the values come within band of target, interpolated at the band edge
proc measure::reach {time values first last target band} {
    for {set i $first} {$i <= $last} {incr i} {
        set value [lindex $values $i]
        if {abs($value - $target) > $band} {
            continue
        }
        if {$i == $first} {
            return [lindex $time $i]
        }
        set previous [lindex $values $i-1]
        if {$previous < $target} {
            set edge [expr {$target - $band}]
        } else {
            set edge [expr {$target + $band}]
        }
        set fraction [expr {($edge - $previous) / ($value - $previous)}]
        set before [lindex $time $i-1]
        return [expr {$before + $fraction * ([lindex $time $i] - $before)}]
    }
    return nan
}

proc measure::startup {table} {
    variable ramp_band
    variable regulated_tap
    variable regulation_band
    variable settle_fraction
    need_rows $table 2
    set time [time_column $table]
    set vdd [column $table vdd]
    set tap [column $table tap15]
    set refok [column $table refok]

    set figures {}
    foreach segment [supply_ramps $table $vdd] {
        lassign $segment start end plateau
        set finish [reach $time $vdd $start $end $plateau $ramp_band]
        set ramp [expr {($finish - [lindex $time $start]) * 1e6}]

        # regulation at the segment end
        set final [lindex $tap $end]
        if {abs($final - $regulated_tap) > $regulation_band
                || [lindex $refok $end] <= $plateau / 2.0} {
            lappend figures ramp_us $ramp 1 settle_us nan 2
            continue
        }

        set last_out -1
        for {set i $start} {$i <= $end} {incr i} {
            if {abs([lindex $tap $i] - $final) > $settle_fraction * abs($final)} {
                set last_out $i
            }
        }
        if {$last_out < 0 || [lindex $time $last_out] <= $finish} {
            set settle 0.0
        } else {
            set settle [expr {([lindex $time $last_out+1] - $finish) * 1e6}]
        }
        lappend figures ramp_us $ramp 1 settle_us $settle 2
    }
    return $figures
}

# supply sags

proc measure::need_sag {table vdd} {
    variable first_threshold
    set above 0
    foreach volts $vdd {
        if {$volts >= $first_threshold} {
            set above 1
        } elseif {$above} {
            return
        }
    }
    fail "vdd in [dict get $table path] never falls below $first_threshold V"
}

# Every sample is judged against the highest supply over the trailing window,
# with the supply at the window's left edge interpolated between samples. The
# maximum comes from a monotonic queue of sample indices, to keep long
# transients linear in time.
proc measure::excess_codes {table} {
    variable sag_window
    set time [time_column $table]
    set vdd [column $table vdd]
    set code [column $table code]

    set head 0
    set tail 0
    set left 0
    set worst ""
    set count [llength $vdd]
    for {set i 0} {$i < $count} {incr i} {
        set volts [lindex $vdd $i]
        while {$tail > $head && [lindex $vdd $queue([expr {$tail - 1}])] <= $volts} {
            incr tail -1
        }
        set queue($tail) $i
        incr tail
        set from [expr {[lindex $time $i] - $sag_window}]
        while {[lindex $time $left] < $from} {
            incr left
        }
        while {$queue($head) < $left} {
            incr head
        }

        set highest [lindex $vdd $queue($head)]
        if {$left > 0} {
            set before [lindex $time $left-1]
            set fraction [expr {($from - $before) / ([lindex $time $left] - $before)}]
            set edge [expr {[lindex $vdd $left-1] + $fraction * ([lindex $vdd $left] - [lindex $vdd $left-1])}]
            if {$edge > $highest} {
                set highest $edge
            }
        }
        set excess [expr {[lindex $code $i] - [ideal $highest]}]
        if {$worst eq "" || $excess > $worst} {
            set worst $excess
        }
    }
    list excess_codes $worst 2
}

proc measure::sag {table} {
    need_rows $table 2
    need_sag $table [column $table vdd]
    excess_codes $table
}

# a sag to 0.9 V with the reset never asserted
proc measure::brownout {table} {
    sag $table
}

# power-down and wake-up

# Each period is {state first last begin end}, with state off while the
# supply is below supply_on and otherwise high or low, its first and last
# sample, and the times of its edges. Edges are interpolated where EN crosses
# half the supply or the supply crosses supply_on, and the table's ends bound
# the first and last periods.
proc measure::enable_periods {time vdd en} {
    variable supply_on
    set states [lmap volts $vdd level $en {
        expr {$volts < $supply_on ? "off" : ($level > $volts / 2.0 ? "high" : "low")}
    }]
    set periods {}
    set first 0
    set begin [lindex $time 0]
    set count [llength $states]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $states $i] eq [lindex $states $i-1]} {
            continue
        }
        if {$i == $count} {
            set end [lindex $time end]
        } else {
            if {[lindex $vdd $i-1] >= $supply_on && [lindex $vdd $i] >= $supply_on} {
                set before [expr {[lindex $en $i-1] - [lindex $vdd $i-1] / 2.0}]
                set after [expr {[lindex $en $i] - [lindex $vdd $i] / 2.0}]
            } else {
                set before [expr {[lindex $vdd $i-1] - $supply_on}]
                set after [expr {[lindex $vdd $i] - $supply_on}]
            }
            set start [lindex $time $i-1]
            set end [expr {$start + $before / ($before - $after) * ([lindex $time $i] - $start)}]
        }
        lappend periods [list [lindex $states $i-1] $first [expr {$i - 1}] $begin $end]
        set first $i
        set begin $end
    }
    return $periods
}

# time-weighted mean over from..to, linear between samples
proc measure::mean_over {time values from to} {
    set area 0.0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set start [lindex $time $i-1]
        set stop [lindex $time $i]
        set left [expr {max($start, $from)}]
        set right [expr {min($stop, $to)}]
        if {$right <= $left} {
            continue
        }
        set before [lindex $values $i-1]
        set slope [expr {([lindex $values $i] - $before) / ($stop - $start)}]
        set sum [expr {2.0 * $before + $slope * ($left - $start + $right - $start)}]
        set area [expr {$area + $sum / 2.0 * ($right - $left)}]
    }
    expr {$area / ($to - $from)}
}

proc measure::microseconds {seconds} {
    format %.2f [expr {$seconds * 1e6}]
}

# A wake is judged only from low to high, so the power-up is left to the
# ramp rows. The deck's 150 us high periods can measure a little short between
# interpolated edges, so wake_allowance is given.
proc measure::wakes {periods} {
    variable wake_least
    variable wake_allowance
    set wakes {}
    set previous ""
    foreach period $periods {
        lassign $period state first last begin end
        if {$previous eq "low" && $state eq "high" && $end - $begin >= $wake_least - $wake_allowance} {
            lappend wakes $period
        }
        set previous $state
    }
    return $wakes
}

proc measure::enable {table} {
    variable code_margin
    variable logic_level
    variable off_least
    variable off_window
    variable wake_least
    need_rows $table 2
    set path [dict get $table path]
    set time [time_column $table]
    set vdd [column $table vdd]
    set code [column $table code]
    set ready [column $table ready]
    set current [column $table ivdd]
    set periods [enable_periods $time $vdd [column $table en]]

    # supply current at the end of each long power-down
    set currents {}
    foreach period $periods {
        lassign $period state first last begin end
        if {$state eq "low" && $end - $begin >= $off_least} {
            set mean [mean_over $time $current [expr {$end - $off_window}] $end]
            lappend currents off_current_na [expr {$mean * 1e9}] 2
        }
    }
    if {[llength $currents] == 0} {
        fail "$path has no EN low period of [microseconds $off_least] us"
    }

    # wake-ups
    set settles {}
    foreach period [wakes $periods] {
        lassign $period state first last begin end
        set last_bad -1
        for {set i $first} {$i <= $last} {incr i} {
            if {abs([lindex $code $i] - [ideal [lindex $vdd $i]]) > $code_margin
                    || [lindex $ready $i] <= $logic_level} {
                set last_bad $i
            }
        }
        if {$last_bad == $last} {
            fail "the wake at [microseconds $begin] us in $path never settles\
                within its high period of [microseconds [expr {$end - $begin}]] us"
        }
        set settle 0.0
        if {$last_bad >= 0} {
            set settle [expr {([lindex $time $last_bad+1] - $begin) * 1e6}]
        }
        lappend settles settle_us $settle 2
    }
    if {[llength $settles] == 0} {
        fail "$path has no EN rise followed by [microseconds $wake_least] us high"
    }

    concat $currents $settles [excess_codes $table]
}

# alert

# The sweep is split at its lowest supply while READY is high. An ALERT edge
# counts only with READY high on both of its samples.
proc measure::alert {table} {
    variable logic_level
    need_rows $table 3
    set path [dict get $table path]
    set time [time_column $table]
    set vdd [column $table vdd]
    set alert [column $table alert]
    set ready [column $table ready]

    set bottom -1
    set first_ready -1
    set last_ready -1
    set i 0
    foreach volts $vdd state $ready {
        if {$state > $logic_level} {
            if {$first_ready < 0} {
                set first_ready $i
            }
            set last_ready $i
            if {$bottom < 0 || $volts < [lindex $vdd $bottom]} {
                set bottom $i
            }
        }
        incr i
    }
    if {$first_ready < 0} {
        fail "READY never rises in $path"
    }
    if {$bottom == $first_ready || $bottom == $last_ready} {
        fail "vdd in $path has no minimum while READY is high"
    }

    # last rise before the minimum, first fall after it
    set rise nan
    set fall nan
    set last [expr {[llength $vdd] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        if {[lindex $ready $i] <= $logic_level || [lindex $ready $i+1] <= $logic_level} {
            continue
        }
        set before [lindex $alert $i]
        set after [lindex $alert $i+1]
        if {$i < $bottom && $before < $logic_level && $after >= $logic_level} {
            set rise [expr {$i + ($logic_level - $before) / double($after - $before)}]
        } elseif {$i >= $bottom && $before > $logic_level && $after <= $logic_level} {
            set fall [expr {$i + ($logic_level - $before) / double($after - $before)}]
            break
        }
    }
    if {![known $rise]} {
        fail "ALERT in $path does not rise before the supply minimum"
    }
    if {![known $fall]} {
        fail "ALERT in $path does not fall after the supply minimum"
    }

    set fall_volts [at $vdd $rise]
    set rise_volts [at $vdd $fall]
    list fall_v $fall_volts 5 rise_v $rise_volts 5 hysteresis_mv [expr {($rise_volts - $fall_volts) * 1000.0}] 2
}

# reference

proc measure::tempco {table} {
    need_rows $table 3
    set scale [lindex [dict get $table names] 0]
    if {![string match -nocase temp* $scale]} {
        fail "[dict get $table path] starts with $scale, not a temperature sweep"
    }
    set temperature [lmap row [dict get $table rows] {lindex $row 0}]
    set tap [column $table tap15]
    set span [expr {abs([lindex $temperature end] - [lindex $temperature 0])}]
    if {$span == 0} {
        fail "temperature in [dict get $table path] does not sweep"
    }

    set high [tcl::mathfunc::max {*}$tap]
    set low [tcl::mathfunc::min {*}$tap]
    set mean [expr {[tcl::mathop::+ {*}$tap] / double([llength $tap])}]
    if {$mean <= 0} {
        return {ppm_per_c nan 2}
    }
    list ppm_per_c [expr {($high - $low) / ($mean * $span) * 1e6}] 2
}

proc measure::level_value {table sweep values level} {
    variable sweep_allowance
    set last [expr {[llength $sweep] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set before [lindex $sweep $i]
        set after [lindex $sweep $i+1]
        if {($before <= $level && $level <= $after) || ($after <= $level && $level <= $before)} {
            if {$after == $before} {
                return [lindex $values $i]
            }
            return [at $values [expr {$i + ($level - $before) / ($after - $before)}]]
        }
    }

    # The supply resistor leaves the node a little short of a sweep end, so
    # an end within the allowance is extended along its last segment.
    foreach {end inner} [list 0 1 $last [expr {$last - 1}]] {
        set edge [lindex $sweep $end]
        set next [lindex $sweep $inner]
        if {abs($edge - $level) <= $sweep_allowance && $edge != $next} {
            set slope [expr {([lindex $values $end] - [lindex $values $inner]) / ($edge - $next)}]
            return [expr {[lindex $values $end] + $slope * ($level - $edge)}]
        }
    }
    fail "vdd in [dict get $table path] does not reach $level V"
}

proc measure::line {table} {
    need_rows $table 2
    set vdd [column $table vdd]
    set tap [column $table tap15]
    set low [level_value $table $vdd $tap 1.36]
    set high [level_value $table $vdd $tap 1.98]
    list change_mv [expr {($high - $low) * 1000.0}] 3
}

# supply at which values minus level first reach zero going down from the
# top, interpolated, or nan where they start at or below it or never get there
proc measure::fall_point {vdd values levels} {
    set signal [lmap value $values level $levels {expr {$value - $level}}]
    if {[lindex $signal 0] <= 0} {
        return nan
    }
    set position [crossing $signal 0.0 fall 0 [expr {[llength $signal] - 1}]]
    if {![known $position]} {
        return nan
    }
    at $vdd $position
}

# The sweep is read from its highest supply down, whatever the row order. A
# tap outside the regulation band at the top gives no figures, because its
# shape would say nothing about drop-out.
proc measure::dropout {table} {
    variable regulated_tap
    variable regulation_band
    variable dropout_figure
    variable dropout_refok
    need_rows $table 2
    set points [lsort -real -decreasing -index 0 [lmap volts [column $table vdd] \
        tap [column $table tap15] ok [column $table refok] {list $volts $tap $ok}]]
    set vdd [lmap point $points {lindex $point 0}]
    set tap [lmap point $points {lindex $point 1}]
    set refok [lmap point $points {lindex $point 2}]
    if {[lindex $vdd 0] == [lindex $vdd end]} {
        fail "vdd in [dict get $table path] does not sweep"
    }

    set top [lindex $tap 0]
    if {abs($top - $regulated_tap) > $regulation_band} {
        return {vdd_1pct_v nan 4 refok_margin_mv nan 2 refok_false_points nan 0}
    }
    set one [fall_point $vdd $tap [lmap volts $vdd {expr {(1.0 - $dropout_figure) * $top}}]]
    set two [fall_point $vdd $tap [lmap volts $vdd {expr {(1.0 - $dropout_refok) * $top}}]]
    set low [fall_point $vdd $refok [lmap volts $vdd {expr {$volts / 2.0}}]]
    set margin nan
    if {[known $two] && [known $low]} {
        set margin [expr {1000.0 * ($low - $two)}]
    }

    # REFOK high anywhere the tap is more than 2 % low, not only at its first fall
    set false 0
    foreach volts $vdd value $tap ok $refok {
        if {$ok > $volts / 2.0 && $value < (1.0 - $dropout_refok) * $top} {
            incr false
        }
    }
    list vdd_1pct_v $one 4 refok_margin_mv $margin 2 refok_false_points $false 0
}

proc measure::loop {table} {
    need_rows $table 2
    set frequency [column $table frequency]
    set gain [column $table gain_db]
    set phase [column $table phase_deg]
    set previous 0.0
    foreach hertz $frequency {
        if {$hertz <= $previous} {
            fail "frequency in [dict get $table path] is not positive and rising"
        }
        set previous $hertz
    }

    set decades [lmap hertz $frequency {expr {log10($hertz)}}]

    # phase unwrapped from the first point
    set unwrapped [list [lindex $phase 0]]
    for {set i 1} {$i < [llength $phase]} {incr i} {
        set step [expr {[lindex $phase $i] - [lindex $phase $i-1]}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
    }

    if {[lindex $gain 0] < 0} {
        return {phase_margin_deg nan 2 unity_gain_hz nan g}
    }

    # worst margin over every 0 dB crossing, falling or rising
    set margin nan
    set unity nan
    for {set i 0} {$i < [llength $gain] - 1} {incr i} {
        set before [lindex $gain $i]
        set after [lindex $gain $i+1]
        if {!(($before > 0 && $after <= 0) || ($before < 0 && $after >= 0))} {
            continue
        }
        set position [expr {$i + $before / double($before - $after)}]
        set here [expr {180.0 + [at $unwrapped $position]}]
        if {![known $margin] || $here < $margin} {
            set margin $here
            set unity [expr {10.0 ** [at $decades $position]}]
        }
    }
    list phase_margin_deg $margin 2 unity_gain_hz $unity g
}

# output

# digits is a count of decimals, or g for six significant digits in plain notation
proc measure::format_value {value digits} {
    if {![known $value]} {
        return nan
    }
    if {$digits eq "g"} {
        set digits 0
        if {$value != 0} {
            set digits [expr {max(0, 5 - int(floor(log10(abs($value)))))}]
        }
    }
    set text [format %.*f $digits $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}
