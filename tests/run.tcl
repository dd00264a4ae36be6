package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tclsh [info nameofexecutable]
set pi [expr {acos(-1)}]

# decimals printed for each figure, or g for six significant digits
set decimals {
    transition_v 5 error_mv 2 t??_mv 2 settle_us 2 ramp_us 1 excess_codes 2
    ppm_per_c 2 change_mv 3 phase_margin_deg 2 unity_gain_hz g
    vdd_1pct_v 4 refok_margin_mv 2 refok_false_points 0
    off_current_na 2 fall_v 5 rise_v 5 hysteresis_mv 2
}

source [file join $root tests report.tcl]

# post.tcl as a subprocess, with the sign-off variables set only as given
proc post {arguments {environment {}}} {
    global tclsh
    set saved {}
    foreach variable {SIGNOFF_DIR} {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
            unset ::env($variable)
        }
    }
    foreach {variable value} $environment {
        set ::env($variable) $value
    }
    # a measurement that hangs fails its case (timeout exits 124)
    set status 0
    if {[catch {exec timeout 60 $tclsh scripts/post.tcl {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status -1
        }
    }
    foreach {variable value} $environment {
        unset ::env($variable)
    }
    foreach {variable value} $saved {
        set ::env($variable) $value
    }
    list $status $output
}

proc places {name} {
    global decimals
    foreach {pattern count} $decimals {
        if {[string match $pattern $name]} {
            return $count
        }
    }
    error "no decimals listed for $name"
}

# Each expected figure is {name value ?tolerance?}. Without a tolerance the
# printed value must be the exact value rounded to the figure's decimals.
proc check_figures {output expected} {
    set lines [split [string trimright $output \n] \n]
    if {[llength $lines] != [llength $expected]} {
        return "[llength $lines] lines printed, [llength $expected] expected: [join $lines { | }]"
    }
    foreach line $lines want $expected {
        lassign $want name value tolerance
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+(?:\.([0-9]+))?|nan)$} $line -> printed number fraction]} {
            return "malformed line \"$line\""
        }
        if {$printed ne $name} {
            return "\"$line\" where $name was expected"
        }
        if {[regexp {^-0\.?0*$} $number]} {
            return "\"$line\" prints a zero with a sign"
        }
        if {$value eq "nan" || $number eq "nan"} {
            if {$value ne $number} {
                return "\"$line\" where $name = $value was expected"
            }
            continue
        }
        set count [places $name]
        if {$count eq "g"} {
            set count 0
            if {$value != 0} {
                set count [expr {max(0, 5 - int(floor(log10(abs($value)))))}]
            }
        }
        if {[string length $fraction] != $count} {
            return "\"$line\" should have $count decimals"
        }
        if {$tolerance eq ""} {
            set tolerance [expr {0.5 * 10.0 ** -$count + 1e-9}]
        }
        if {abs($number - $value) > $tolerance} {
            return "\"$line\" where $name = $value was expected"
        }
    }
    return ""
}

proc expect {name arguments expected {environment {}}} {
    lassign [post $arguments $environment] status output
    if {$status != 0} {
        report $name "exit status $status: $output"
        return
    }
    report $name [check_figures $output $expected]
}

proc expect_error {name arguments cause {environment {}}} {
    lassign [post $arguments $environment] status output
    if {$status != 1} {
        report $name "exit status $status where 1 was expected: $output"
    } elseif {![regexp -line "^error: .*$cause" $output]} {
        report $name "no error line about \"$cause\" in: $output"
    } elseif {[regexp -line { = } $output]} {
        report $name "a figure was printed with the error: $output"
    } else {
        report $name ""
    }
}

# bench and folder of a case, with a bench name that post.tcl refuses if the table is gone
proc case {name} {
    set table [lindex [glob -nocomplain tests/cases/$name/*.dat] 0]
    if {$table eq ""} {
        return [list no-table tests/cases/$name]
    }
    list [file rootname [file tail $table]] tests/cases/$name
}

proc threshold {k} {
    expr {1.36 + 0.04 * ($k - 1)}
}

# transfer and tester

set offsets {4.2 -3.1 6.0 -8.4 1.5 0.0 -2.7 9.3 -5.5 3.3 -1.2 7.7 -6.6 2.4 -0.9}
set expected {}
foreach offset $offsets k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    lappend expected [list transition_v [expr {[threshold $k] + $offset / 1000.0}]] [list error_mv $offset]
}
expect transfer_offsets [case transfer_offsets] $expected

set expected {{transition_v nan} {error_mv nan}}
for {set k 2} {$k <= 14} {incr k} {
    lappend expected [list transition_v [threshold $k]] {error_mv 0.0}
}
lappend expected {transition_v nan} {error_mv nan}
expect transfer_stuck [case transfer_stuck] $expected

# atest offsets before the divider ratio is applied
set offsets {0.4 -0.8 1.1 -0.3 0.0 0.6 -1.4 0.9 -0.2 0.5 -0.7 1.3 -1.0 0.2 -0.6}
set expected {}
foreach offset $offsets k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    lappend expected [list transition_v [expr {[threshold $k] + 3 * $offset / 1000.0}]] \
        [list error_mv [expr {3 * $offset}]]
}
expect tester_ratio [case tester_ratio] $expected

# mismatch, comparator 9 never fires and comparator 10 never returns

set offsets {12.5 -7.3 3.9 -15.2 0.8 22.1 -4.4 9.6 nan nan 5.5 -2.2 17.3 -8.8 1.1}
set expected {}
foreach offset $offsets k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set name [format t%02d_mv $k]
    if {$offset eq "nan"} {
        lappend expected [list $name nan]
    } else {
        lappend expected [list $name [expr {1000.0 * [threshold $k] + $offset}]]
    }
}
expect mismatch_spread [case mismatch_spread] $expected

# ramp

# The first ramp starts at 5 us and is last bad at a glitch at 120 us, the
# second starts at 300 us and is last bad at 341 us. Code 8 at 12.01 us, with
# vdd at 1.388 V, is 7 above ideal.
expect ramp_two [case ramp_two] {{settle_us 115.01} {settle_us 41.01} {excess_codes 7.0}}
expect ramp_low [case ramp_low] {{settle_us 47.01} {excess_codes 0.0}}
expect ramp_dead [case ramp_dead] {{settle_us nan} {excess_codes 0.0}}

# a plateau of exactly 1.40 V has ideal code 2, so code 4 is still good
expect ramp_threshold [case ramp_threshold] {{settle_us 20.01} {excess_codes 2.0}}

# a code below ideal all along gives a negative figure, here -1 at the
# first sample only
expect ramp_under [case ramp_under] {{settle_us 50.01} {excess_codes -1.0}}

# the ramp starts at the last sample within 5 mV of its minimum, 6 us on a
# foot that reaches 5.3 mV at 8 us and 2.7 mV at 6 us
expect ramp_foot [case ramp_foot] {{settle_us 54.01} {excess_codes 0.0}}

# A 40 mV dip stays inside its ramp, and 80 mV dips start new ones at 220 us
# and 260 us. REFOK sits at 1.80 V, above half the plateau.
expect ramp_dips [case ramp_dips] {{settle_us 50.01} {settle_us 15.01} {settle_us 0.0} {excess_codes 1.0}}

# startup, ramp end interpolated where vdd comes within 1 mV of the plateau,
# first ramp regulating at 0.55 V, second with refok low at the end

set finish [expr {10.0 + 10.0 * 1.799 / 1.8}]
expect startup_ok [case startup_ok] [list \
    [list ramp_us [expr {$finish - 10.0}]] [list settle_us [expr {45.01 - $finish}]]]
expect startup_dead [case startup_dead] [list [list ramp_us [expr {$finish - 10.0}]] {settle_us nan}]

expect startup_unregulated [case startup_unregulated] [list \
    [list ramp_us [expr {$finish - 10.0}]] {settle_us nan} \
    [list ramp_us [expr {10.0 * (1.799 - 0.6) / 1.2}]] {settle_us nan}]

set first [expr {10.0 + 10.0 * 1.299 / 1.3}]
set second [expr {300.0 + 1000.0 * (1.979 - 0.6) / 1.38}]
expect startup_two [case startup_two] [list \
    [list ramp_us [expr {$first - 10.0}]] [list settle_us [expr {60.01 - $first}]] \
    [list ramp_us [expr {$second - 300.0}]] [list settle_us [expr {1350.01 - $second}]]]

# tap15 at 1.56 % until 60 us and 0.70 % until 90 us, against a 1 % band
expect startup_band [case startup_band] [list \
    [list ramp_us [expr {$finish - 10.0}]] [list settle_us [expr {60.01 - $finish}]]]

# a supply that overshoots to 1.84 V reaches 1.801 V at 49.5 us on the way down
expect startup_overshoot [case startup_overshoot] {{ramp_us 39.5} {settle_us 0.0}}
expect startup_held [case startup_held] [list [list ramp_us [expr {10.0 * 0.299 / 0.3}]] {settle_us 0.0}]

expect startup_early [case startup_early] [list [list ramp_us [expr {1000.0 * 1.299 / 1.3}]] {settle_us 0.0}]

# sag and brownout, every sample judged against the highest supply over
# the last 4 us

expect sag_five [case sag_five] {{excess_codes 5.0}}
expect sag_latency [case sag_latency] {{excess_codes 0.0}}
expect sag_late [case sag_late] {{excess_codes 15.0}}
expect sag_window_fixed [case sag_latency] {{excess_codes 0.0}} {LANDS_SAG_WINDOW_US 2}

# 4 us before 4.495 us and 104.495 us the supply is 1.5939 V, between
# samples, with ideal code 6
expect sag_edge [case sag_edge] {{excess_codes 9.0}}
expect sag_edge_late [case sag_edge_late] {{excess_codes 9.0}}
expect sag_spike [case sag_spike] {{excess_codes 0.0}}

# 15 against 1.512 V, interpolated 4 us back between two rows 10 us apart
expect sag_two_rows [case sag_two_rows] {{excess_codes 11.0}}
expect sag_repeated_time [case sag_repeated_time] {{excess_codes 15.0}}
expect sag_at_threshold [case sag_at_threshold] {{excess_codes 0.0}}

expect sag_two_13 [case sag_two_13] {{excess_codes 3.0}}
expect sag_two_31 [case sag_two_31] {{excess_codes 3.0}}

# code 14 at 1.387 V on power-up, 15 on a 1.50 V plateau, 9 at 1.356 V on the
# way back up
expect sag_power_up [case sag_power_up] {{excess_codes 13.0}}
expect sag_fall [case sag_fall] {{excess_codes 11.0}}
expect sag_recovery [case sag_recovery] {{excess_codes 9.0}}

expect brownout_below [case brownout_below] {{excess_codes 1.0}}
expect brownout_above [case brownout_above] {{excess_codes 0.0}}

# enable, supply current over the last 50 us of the 100 us power-downs at
# 150 us and 577 us, wakes at 250, 402 and 689 us, and code 15 against an
# ideal 12 while the first or the last wake settles

expect enable_wakes [case enable_wakes] {
    {off_current_na 19.503} {off_current_na 21.36}
    {settle_us 80.51} {settle_us 58.51} {settle_us 120.51} {excess_codes 3.0}
}
expect enable_swapped [case enable_swapped] {
    {off_current_na 21.36} {off_current_na 19.503}
    {settle_us 120.51} {settle_us 58.51} {settle_us 80.51} {excess_codes 3.0}
}

# alert, ALERT rising at 1.5994 V and falling at 1.6407 V with READY high
foreach name {alert_sweep alert_flicker} {
    expect $name [case $name] {{fall_v 1.5994} {rise_v 1.6407} {hysteresis_mv 41.3}}
}

# dropout, tap15 linear between 0.639 V at 1.00 V and 0.630 V at 0.90 V, and
# between 0.630 V and 0.500 V at 0.80 V, with refok dropping from vdd to 0
# over 20 mV

set one [expr {0.90 + (0.99 * 0.640 - 0.630) / 0.09}]
set two [expr {0.80 + (0.98 * 0.640 - 0.500) / 1.30}]
proc refok_fall {top} {
    expr {$top - 0.02 * ($top / 2.0) / ($top / 2.0 + ($top - 0.02) / 2.0)}
}
set margin [expr {1000.0 * ([refok_fall 0.93] - $two)}]
expect dropout_ok [case dropout_ok] [list [list vdd_1pct_v $one] [list refok_margin_mv $margin] {refok_false_points 0}]
expect dropout_rising [case dropout_rising] [list [list vdd_1pct_v $one] [list refok_margin_mv $margin] {refok_false_points 0}]
expect dropout_late [case dropout_late] [list [list vdd_1pct_v $one] \
    [list refok_margin_mv [expr {1000.0 * ([refok_fall 0.85] - $two)}]] {refok_false_points 6}]
expect dropout_refok_low [case dropout_refok_low] [list [list vdd_1pct_v $one] {refok_margin_mv nan} {refok_false_points 0}]
expect dropout_refok_top [case dropout_refok_top] [list [list vdd_1pct_v $one] \
    [list refok_margin_mv [expr {1000.0 * (1.50 - 0.01 * 0.75 / (0.75 + 0.745) - $two)}]] {refok_false_points 0}]
expect dropout_refok_high [case dropout_refok_high] [list [list vdd_1pct_v $one] {refok_margin_mv nan} {refok_false_points 20}]

# a 0.600 V tap, 1.5 % low at 0.70 V, and a dead 0.55 V one
expect dropout_shallow [case dropout_shallow] {{vdd_1pct_v 0.705} {refok_margin_mv nan} {refok_false_points 0}}
expect dropout_dead [case dropout_dead] {{vdd_1pct_v nan} {refok_margin_mv nan} {refok_false_points nan}}

# refok_false_points counts the 10 mV points below 0.8978 V (tap 2 % low)
# where refok is above half the supply: 0.89 V down to 0.84 V for the late
# fall, every one of the 20 for a refok that never falls

# two rows, 1.5 V and 0.7 V, with tap15 from 0.64 V to 0.2 V and refok from 1.5 V to 0
expect dropout_two_rows [case dropout_two_rows] [list \
    [list vdd_1pct_v [expr {1.5 - 0.8 * 0.0064 / 0.44}]] \
    [list refok_margin_mv [expr {1000.0 * (0.8 * 0.0128 / 0.44 - 0.8 * 0.75 / 1.1)}]] {refok_false_points 0}]

# tempco, box method over 70 C with a mean of 0.640 V

set box [expr {0.0024 / (0.640 * 70.0) * 1e6}]
expect tempco_high_first [case tempco_high_first] [list [list ppm_per_c $box]]
expect tempco_high_last [case tempco_high_last] [list [list ppm_per_c $box]]
expect tempco_falling [case tempco_falling] [list [list ppm_per_c $box]]
expect tempco_three_points [case tempco_three_points] [list [list ppm_per_c $box]]
expect tempco_dead [case tempco_dead] {{ppm_per_c nan}}

# line, ends between sweep points or just beyond the resistor-limited sweep

expect line_ok [case line_ok] {{change_mv 5.0}}
expect line_falling [case line_falling] {{change_mv 5.0}}
expect line_resistor [case line_resistor] {{change_mv 6.2}}
expect line_resistor_falling [case line_resistor_falling] {{change_mv 6.2}}
expect line_vnames [case line_vnames] {{change_mv 5.0}}

# the sweep ends 0.8 mV short of 1.98 V, inside the 1 mV allowance
expect line_resistor_inside [case line_resistor_inside] {{change_mv 6.2}}
expect signoff_dir line {{change_mv 5.0}} {SIGNOFF_DIR tests/cases/line_ok}

# loop, one pole at 1 kHz, DC gain 1000 and a pure delay

set unity [expr {1e3 * sqrt(1000.0 ** 2 - 1.0)}]
foreach {name delay} {loop_pole_delay 100e-9 loop_unstable 500e-9} {
    set margin [expr {180.0 - atan($unity / 1e3) * 180.0 / $pi - 360.0 * $unity * $delay}]
    expect $name [case $name] [list [list phase_margin_deg $margin] [list unity_gain_hz $unity 1.0]]
}

# Without the delay and with a gain of 1500 the unity-gain point falls
# between sweep points, where only interpolation in log frequency is exact.
set unity [expr {1e3 * sqrt(1500.0 ** 2 - 1.0)}]
expect loop_one_pole [case loop_one_pole] [list \
    [list phase_margin_deg [expr {180.0 - atan($unity / 1e3) * 180.0 / $pi}]] [list unity_gain_hz $unity [expr {1e-4 * $unity}]]]

# the worst of three crossings, last, first and rising
set rising [expr {10.0 ** 4.6}]
expect loop_worst_last [case loop_worst_last] [list {phase_margin_deg 8.6} [list unity_gain_hz [expr {10.0 ** 5.4}] 1.0]]
expect loop_worst_first [case loop_worst_first] {{phase_margin_deg 8.6} {unity_gain_hz 1000.0 0.01}}
expect loop_worst_rising [case loop_worst_rising] [list \
    {phase_margin_deg 4.0} [list unity_gain_hz $rising 0.5]]

# crossings in the first and in the last interval of the sweep
expect loop_first_interval [case loop_first_interval] [list \
    {phase_margin_deg 169.75} [list unity_gain_hz [expr {10.0 ** 0.025}] 1e-5]]
expect loop_last_interval [case loop_last_interval] [list \
    [list phase_margin_deg [expr {170.0 - 160.0 * 6.975 / 7.0}]] [list unity_gain_hz [expr {10.0 ** 6.975}] 1.0]]

expect loop_low [case loop_low] {{phase_margin_deg nan} {unity_gain_hz nan}}
expect loop_never [case loop_never] {{phase_margin_deg nan} {unity_gain_hz nan}}

# unreadable input

foreach {name cause} {
    error_missing_column "no column code"
    error_non_numeric "not a number"
    error_nan_field "not a number"
    error_ragged "line 4 has 3 fields for 4 columns"
    error_few_rows "2 data rows"
    error_header_only "0 data rows"
    error_empty "is empty"
    error_no_sweep "does not rise and fall"
    error_time_backwards "runs backwards at data row 2 "
    error_falling_sweep "does not rise and fall"
    error_no_ramp "no rising ramp"
    sag_none "never falls below 1.36"
    sag_one_row "1 data rows"
    brownout_no_code "no column code"
    dropout_one_row "1 data rows"
    dropout_no_sweep "does not sweep"
    dropout_no_tap "no column tap15"
    loop_backwards "not positive and rising"
    loop_no_phase "no column phase_deg"
    loop_repeated "not positive and rising"
    loop_one_row "1 data rows"
    tempco_no_sweep "does not sweep"
    tempco_no_temperature "not a temperature sweep"
    tempco_two_points "2 data rows"
    line_short "does not reach 1.98"
    line_resistor_outside "does not reach 1.98"
    enable_unsettled "wake at 689.00 us .* never settles"
    enable_short_wake "no EN rise followed by 150.00 us high"
    enable_short_off "no EN low period of 60.00 us"
    enable_no_current "no column ivdd"
    enable_empty "is empty"
    alert_no_rise "does not rise before"
    alert_no_fall "does not fall after"
    alert_no_ready "READY never rises"
    alert_no_minimum "no minimum while READY is high"
    alert_no_column "no column alert"
    alert_empty "is empty"
} {
    expect_error $name [case $name] $cause
}
expect_error error_missing_file {line tests/cases/transfer_offsets} "cannot read"
expect_error error_unknown_bench {noise tests/cases/transfer_offsets} "unknown bench"
expect_error error_no_folder transfer SIGNOFF_DIR
expect_error error_usage {} usage

# committed cases match their generator

proc case_files {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder */*.dat] {
        file join [file tail [file dirname $path]] [file tail $path]
    }]
}
proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lands_cases_[pid]]
set why ""
if {[catch {exec $tclsh tests/cases/make_cases.tcl $scratch 2>@1} message]} {
    set why "make_cases.tcl failed: $message"
} elseif {[case_files $scratch] ne [case_files tests/cases]} {
    set why "the generator writes a different set of files"
} else {
    foreach file [case_files tests/cases] {
        if {[contents [file join $scratch $file]] ne [contents [file join tests/cases $file]]} {
            set why "$file differs from the generator's output"
            break
        }
    }
}
file delete -force $scratch
report cases_current $why

finish
