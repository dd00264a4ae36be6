package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $root tests report.tcl]
set tclsh [info nameofexecutable]

proc duty {case} {
    global tclsh
    set status [catch {exec $tclsh scripts/duty.tcl tests/cases/$case/enable.dat 2>@1} output]
    list $status $output
}

# the header figure or the table row of one period
proc value {output name} {
    foreach line [split $output \n] {
        if {[regexp "^# $name = (\\S+)\$" $line -> value]} {
            return $value
        }
        if {[regexp {^(\S+) (\S+)$} $line -> period average] && $period eq $name} {
            return $average
        }
    }
    return ""
}

proc check {case expected} {
    lassign [duty $case] status output
    if {$status} {
        return "exit status $status: $output"
    }
    foreach {name value} $expected {
        set got [value $output $name]
        if {$got eq "" || abs($got - $value) > 0.01 * abs($value) + 0.005} {
            return "$name reads '$got', expected $value"
        }
    }
    return ""
}

# first wake at 250 us settles in 80.51 us: 3.505 pC over the 1 us current
# step from 10 nA to 7 uA, then 7 uA for 79.51 us; 1 ms holds that charge,
# 10 us at 7 uA and 909.49 us at 19.503 nA
report duty_known [check enable_wakes {
    settle_us 80.51 wake_charge_pc 560.08 on_current_na 7000.00 off_current_na 19.503
    1000.00 647.813 90.51 6961.385
}]

# the swapped case's first wake settles in 120.51 us from 14 nA, and 1 ms
# holds 840.08 pC, 70 pC and 869.49 us at 21.36 nA
report duty_swapped [check enable_swapped {
    settle_us 120.51 wake_charge_pc 840.08 off_current_na 21.360
    1000.00 928.652
}]

foreach {case pattern} {
    enable_no_current "no column ivdd"
    enable_empty "is empty"
    enable_unsettled "never settles"
} {
    lassign [duty $case] status output
    report duty_$case [expr {$status && [string match "*$pattern*" $output] ? "" : "accepted: $output"}]
}

# a period shorter than one reading
source scripts/duty.tcl
set short [catch {duty::average {settle 80e-6 charge 1e-12 on 7e-6 off 2e-8} 50e-6} message]
report duty_short_period [expr {$short && [string match "*shorter*" $message] ? "" : "accepted: $message"}]

finish
