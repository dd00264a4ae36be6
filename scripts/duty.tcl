source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval duty {
    # conversions read in each enabled period, one a CLK cycle
    variable conversions 10
    variable cycle 1e-6
    variable periods_per_decade 10
    variable longest 1.0
}

# The first wake followed by a long high period gives the settling time, the
# charge drawn while settling and the converting current over the last 50 us
# of that period. The first long power-down gives the off current.
proc duty::figures {table} {
    set off ""
    set settle_us ""
    foreach {name value digits} [measure::enable $table] {
        if {$name eq "off_current_na" && $off eq ""} {
            set off $value
        } elseif {$name eq "settle_us" && $settle_us eq ""} {
            set settle_us $value
        }
    }

    set time [measure::time_column $table]
    set current [measure::column $table ivdd]
    set periods [measure::enable_periods $time [measure::column $table vdd] [measure::column $table en]]
    lassign [lindex [measure::wakes $periods] 0] state first last begin end
    set settle [expr {$settle_us * 1e-6}]
    set charge [expr {[measure::mean_over $time $current $begin [expr {$begin + $settle}]] * $settle}]
    set on [measure::mean_over $time $current [expr {$end - $measure::off_window}] $end]
    dict create settle $settle charge $charge on $on off [expr {$off * 1e-9}]
}

# mean supply current with EN high for the wake and the conversions once in
# every period
proc duty::average {figures period} {
    variable conversions
    variable cycle
    set active [expr {[dict get $figures settle] + $conversions * $cycle}]
    if {$period < $active} {
        measure::fail "an enable period of $period s is shorter than the $active s that one reading takes"
    }
    expr {([dict get $figures charge] + [dict get $figures on] * $conversions * $cycle
        + [dict get $figures off] * ($period - $active)) / $period}
}

proc duty::main {arguments} {
    variable conversions
    variable cycle
    variable periods_per_decade
    variable longest
    if {[llength $arguments] != 1} {
        measure::fail "usage: tclsh scripts/duty.tcl ENABLE_TABLE"
    }
    set figures [figures [measure::read_table [lindex $arguments 0]]]
    set shortest [expr {[dict get $figures settle] + $conversions * $cycle}]
    set lines [list \
        "# settle_us = [format %.2f [expr {[dict get $figures settle] * 1e6}]]" \
        "# wake_charge_pc = [format %.2f [expr {[dict get $figures charge] * 1e12}]]" \
        "# on_current_na = [format %.2f [expr {[dict get $figures on] * 1e9}]]" \
        "# off_current_na = [format %.3f [expr {[dict get $figures off] * 1e9}]]" \
        "# period_us average_na"]
    set periods [list $shortest]
    for {set k [expr {int(ceil(log10($shortest) * $periods_per_decade + 1e-9))}]} \
            {$k <= round(log10($longest) * $periods_per_decade)} {incr k} {
        set period [expr {pow(10.0, double($k) / $periods_per_decade)}]
        if {$period > $shortest * 1.0001} {
            lappend periods $period
        }
    }
    foreach period $periods {
        lappend lines [format "%.2f %.3f" [expr {$period * 1e6}] [expr {[average $figures $period] * 1e9}]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {duty::main $argv} message]} {
        puts "error: [string map {\n { }} $message]"
        exit 1
    }
}
