package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $root scripts fit.tcl]
source [file join $root tests report.tcl]

proc table {case bench} {
    measure::read_table [file join tests cases $case $bench.dat]
}

# difference from the expected value beyond the tolerance, or nothing
proc near {name value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "$name is $value where $expected was expected"
    }
    return ""
}

proc expect_failure {name script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        report $name "no error, returned $message"
    } elseif {![string match *$pattern* $message]} {
        report $name "error \"$message\" does not say $pattern"
    } else {
        report $name ""
    }
}

# comparator offset

report offset [near offset [measure::offset [table model_offset offset]] 1.0 1e-6]
report offset_negative [near offset [measure::offset [table model_offset_negative offset]] -1.0 1e-6]
expect_failure offset_stuck {measure::offset [table model_offset_stuck offset]} "both ways"
expect_failure offset_no_output {measure::offset [table model_offset_no_output offset]} "no column out"
report offsets_between [near offsets [lindex [measure::offsets 1.0 3.0] 7] 2.0 1e-12]

# reference fit: divider a third, tap k a third of threshold k plus k mV,
# slope (15 - k)/14 mV/V, offset (k - 8) * 0.3 mV; drop-out at 0.895 V, half
# current at 0.65 V, so the line reaches zero at 0.40 V; REFOK falls at 1.165 V
set offsets {}
for {set k 1} {$k <= 15} {incr k} {
    lappend offsets [expr {($k - 8) * 0.3}]
}
proc reference_answers {parameters} {
    global offsets
    set why ""
    foreach {name expected} {divider_ratio 0.333333333 dropout_v 0.895 dead_v 0.40
            refok_fall_v 1.165 refok_rise_v 1.165} {
        append why [near $name [dict get $parameters $name] $expected 1e-6]
    }
    for {set k 1} {$k <= 15} {incr k} {
        set centre [expr {1.36 + 0.04 * ($k - 1) + 0.001 * $k}]
        set slope [expr {0.001 * (15 - $k) / 14.0}]
        set volts [expr {$centre + [lindex $offsets $k-1] / 1000.0 / (1.0 / 3.0 - $slope)}]
        append why [near fit_v.$k [dict get $parameters fit_v.$k] $volts 1e-7]
        append why [near tap_mv.$k [dict get $parameters tap_mv.$k] \
            [expr {1000.0 * ($centre / 3.0 + $slope * ($volts - $centre))}] 1e-5]
        append why [near line_mv_per_v.$k [dict get $parameters line_mv_per_v.$k] [expr {1000.0 * $slope}] 1e-3]
        append why [near offset_mv.$k [dict get $parameters offset_mv.$k] [lindex $offsets $k-1] 1e-12]
    }
    return $why
}
report reference_falling [reference_answers [measure::fit_reference [table model_reference reference] $offsets]]
report reference_rising [reference_answers [measure::fit_reference [table model_reference_rising reference] $offsets]]
report reference_threshold_1 [near fit_v.1 [dict get [measure::fit_reference [table model_reference reference] \
    [lrepeat 15 0.0]] fit_v.1] 1.361 1e-7]
expect_failure reference_no_tap {measure::fit_reference [table model_reference_no_tap reference] $offsets} "no column tap15"
expect_failure reference_offsets {measure::fit_reference [table model_reference reference] [lrange $offsets 1 end]} "14 comparator offsets"
expect_failure reference_never_met {measure::fit_reference [table model_reference reference] [lrepeat 15 900.0]} "never meets tap 1"

# timing: REFOK 40 us after the supply passes 0.805 V, a 2 us linear sense
# edge whose 63.2 % point is 1264.24 ns in, delays of 0.8 us and 0.4 us
set timing [measure::fit_timing [table model_timing sense] 0.805 1.0]
report timing_refok [near refok_delay_us [dict get $timing refok_delay_us] 40.0 1e-3]
report timing_pole [near sense_tau_ns [dict get $timing sense_tau_ns] 1264.24 0.01]
report timing_delay [near compare_delay_ns [dict get $timing compare_delay_ns] 600.0 0.5]
expect_failure timing_early {measure::fit_timing [table model_timing_early sense] 0.805 1.0} "moves before"
expect_failure timing_refok_early {measure::fit_timing [table model_timing sense] 1.7 1.0} "crossing"
expect_failure timing_refok_high {measure::fit_timing [table model_timing sense] 0.08 1.0} "is high when"

# model against transistors: the model's transitions lie (k - 8) / 2 mV away
proc errors {figures} {
    set values {}
    foreach {name value digits} $figures {
        if {$name eq "error_mv"} {
            lappend values $value
        }
    }
    return $values
}
proc sweep_answers {values sign stuck} {
    set why ""
    for {set k 1} {$k <= 15} {incr k} {
        set value [lindex $values $k-1]
        if {$k == $stuck} {
            if {$value ne "nan"} {
                append why "error $k is $value where nan was expected"
            }
            continue
        }
        append why [near error_$k $value [expr {$sign * ($k - 8) / 2.0}] 1e-6]
    }
    return $why
}
set model [table model_sweep_model sweep]
set transistors [table model_sweep_transistors sweep]
report sweep_error [sweep_answers [errors [measure::model_error $model $transistors]] 1 0]
report sweep_error_swapped [sweep_answers [errors [measure::model_error $transistors $model]] -1 0]
report sweep_transition_1 [near transition_1 [lindex [measure::comparator_transitions $transistors] 0] 1.36 1e-9]
report sweep_stuck [sweep_answers [errors [measure::model_error $model [table model_sweep_stuck sweep]]] 1 12]
expect_failure sweep_flat {measure::comparator_transitions [table model_offset offset]} "does not rise and fall"

finish
