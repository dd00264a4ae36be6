package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts measure.tcl]

# Clock edge n is at n + 0.5 us and CODE is read 0.4 us after it. CODE takes
# the ones count at the 49th edge after the one that samples REFOK high, and
# is 0 from the first edge after REFOK falls, because REFOK low clears the
# hold-off at once. REFOK is sampled high at edges 3, 92, 147 (after the
# reset at 147.2 us), 201 (after the reset at 201.2 us) and 225 (after the
# dip between edges), so CODE is released by edges 52, 141, 196, 250 and
# 274; the dip must hold it at 0 past edge 250. A thermometer change is
# sampled at the next edge and reaches CODE one edge later. The EN pulse
# between edges 279 and 280 clears the hold-off as REFOK does.
set checks {
    holdoff_edge_48 51.9 0
    holdoff_edge_49 52.9 15
    latency 55.9 15
    code_1 56.9 1
    code_2 59.9 2
    code_4 62.9 4
    code_8 65.9 8
    code_15 68.9 15
    code_10 71.9 10
    code_5 74.9 5
    code_0 77.9 0
    race_before 80.9 7
    race_edge 81.9 {7 8}
    race_after 82.9 8
    refok_before_edge 88.3 8
    refok_first_edge 88.9 0
    holdoff_again_edge_48 140.9 0
    holdoff_again_edge_49 141.9 8
    reset_falling_edge 145.3 0
    reset_held 146.9 0
    reset_release_edge_48 195.9 0
    reset_release_edge_49 196.9 8
    reset_low_phase 199.4 0
    dip_old_release 250.9 0
    dip_edge_48 273.9 0
    dip_edge_49 274.9 8
    enable_before 279.9 8
    enable_pulse_edge 280.9 0
}

# READY rises with CODE at the 49th edge and falls with it. ALERT follows
# the code at THR 5 (set below 5, cleared from 6), 15 from 84 us and 0 from
# 282 us, and a reset clears both at once.
set flag_checks {
    ready_holdoff_edge_48 51.9 ready 0
    ready_holdoff_edge_49 52.9 ready 1
    ready_refok_first_edge 88.9 ready 0
    ready_again_edge_48 140.9 ready 0
    ready_again_edge_49 141.9 ready 1
    ready_reset_falling_edge 145.3 ready 0
    ready_release_edge_49 196.9 ready 1
    ready_reset_low_phase 199.4 ready 0
    ready_dip_edge_48 273.9 ready 0
    ready_dip_edge_49 274.9 ready 1
    ready_enable_before 279.9 ready 1
    ready_enable_pulse_edge 280.9 ready 0
    alert_holdoff 51.9 alert 1
    alert_code_15 52.9 alert 0
    alert_code_1 56.9 alert 1
    alert_code_4 62.9 alert 1
    alert_code_8 65.9 alert 0
    alert_code_5_held_low 74.9 alert 0
    alert_code_0 77.9 alert 1
    alert_code_7 80.9 alert 0
    alert_threshold_15 84.9 alert 1
    alert_reset_falling_edge 145.3 alert 0
    alert_reset_held 146.9 alert 0
    alert_holdoff_after_reset 148.9 alert 1
    alert_reset_low_phase 199.4 alert 0
    alert_enable_pulse_edge 280.9 alert 1
    alert_threshold_0 282.9 alert 0
}
set stop 284.0

source [file join $root tests report.tcl]

proc code_at {time code microseconds} {
    set t [expr {$microseconds * 1e-6}]
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set before [lindex $time $low]
    set fraction [expr {($t - $before) / ([lindex $time $high] - $before)}]
    measure::at $code [expr {$low + $fraction}]
}

# simulation

set image [file join $root build lands_encoder.vvp]
if {![file isfile $image]} {
    report cosim_run "$image is missing, run make cosim"
    finish
}

# The deck names the image as build/lands_encoder.vvp, so the run folder
# links build/ to the project's own.
set folder /tmp/lands_measure/cosim_[pid]
file delete -force $folder
file mkdir $folder
file link -symbolic [file join $folder build] [file join $root build]
set status [catch {
    exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder [file join $here encoder.sp] 2>@1
} log]
# A vvp image that Icarus cannot load still lets ngspice run to the end with
# the encoder's ports unconnected, so its warnings fail the run as well.
if {$status != 0 || [regexp -nocase {error|warning|mismatched} $log]} {
    puts [join [lrange [split $log \n] end-20 end] \n]
    report cosim_run "ngspice failed"
    file delete -force $folder
    finish
}
if {[catch {
    set table [measure::read_table [file join $folder encoder.dat]]
    set time [measure::time_column $table]
    set code [measure::column $table code]
    set alert [measure::column $table alert]
    set ready [measure::column $table ready]
} message]} {
    report cosim_run $message
    file delete -force $folder
    finish
}
file delete -force $folder
if {[llength $time] < 2 || [lindex $time end] < $stop * 1e-6 - 1e-12} {
    report cosim_run "the run ends before $stop us"
    finish
}
report cosim_run ""

# known codes

foreach {name microseconds allowed} $checks {
    set value [code_at $time $code $microseconds]
    set why "code [format %.3f $value] at $microseconds us, expected [join $allowed { or }]"
    foreach want $allowed {
        if {abs($value - $want) < 0.01} {
            set why ""
        }
    }
    report cosim_$name $why
}

foreach {name microseconds signal want} $flag_checks {
    set value [code_at $time [set $signal] $microseconds]
    set why ""
    if {abs($value - $want) > 0.01} {
        set why "$signal [format %.3f $value] at $microseconds us, expected $want"
    }
    report cosim_$name $why
}

# An input that meets the clock edge must still give a whole code, because
# the bridges have no undefined band. X would show as a half step.
set why ""
for {set n 0} {$n + 0.9 < $stop} {incr n} {
    foreach signal {code alert ready} {
        set value [code_at $time [set $signal] [expr {$n + 0.9}]]
        if {abs($value - round($value)) > 0.01} {
            set why "$signal [format %.3f $value] after clock edge $n"
            break
        }
    }
    if {$why ne ""} {
        break
    }
}
report cosim_whole_codes $why

finish
