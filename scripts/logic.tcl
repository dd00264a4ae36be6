package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]

# Each bench makes far more checks than these, so a count below one means a
# scenario or the clock did not run.
set minimum_checks {checks 12000 reset_checks 50}

# The "name = count" lines of a simulation's output, as a dictionary. Each
# name must be printed exactly once as a whole number. A line that starts
# with one of the names in any other form is an error, never skipped.
proc read_summary {text names} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]+)} $line -> word] || $word ni $names} {
            continue
        }
        if {![regexp {^([a-z_]+) = (0|[1-9][0-9]{0,8})$} $line -> name count]} {
            error "garbled summary line \"$line\""
        }
        if {[dict exists $counts $name]} {
            error "$name is printed twice"
        }
        dict set counts $name $count
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            error "no line \"$name = N\" in the output"
        }
    }
    return $counts
}

proc require_checks {counts name minimum} {
    if {[dict get $counts $name] < $minimum} {
        error "$name = [dict get $counts $name], below the floor of $minimum"
    }
}

proc run {tool command log} {
    set status [catch {exec {*}$command 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        set why [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $code}]
        regsub {\n?child process exited abnormally$} $output {} output
        set last [lrange [split [string trim $output] \n] end-4 end]
        error "$tool failed ($why), see $log: [join $last { | }]"
    }
    return $output
}

# compile with iverilog, run with vvp, read the summary
proc simulate {folder top sources arguments names} {
    set image [file join $folder $top.vvp]
    run iverilog [list iverilog -g2012 -Wall -o $image -s $top {*}$sources] [file join $folder $top.compile.log]
    set log [file join $folder $top.log]
    set output [run vvp [list timeout 1800 vvp -n $image {*}$arguments] $log]
    set counts [read_summary $output $names]
    set mismatches [regexp -all -line -inline {^(?:mismatch|reset case) .*$} $output]
    if {[llength $mismatches] > 0} {
        puts stderr "$top: [llength $mismatches] mismatches in $log, the first:"
        puts stderr [join [lrange $mismatches 0 9] \n]
    }
    return $counts
}

# the model is fitted in the run folder as the model bench fits it, unless a
# parameter file is given by hand
proc main {arguments} {
    global root minimum_checks
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/logic.tcl ?PARAMETER_FILE?"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    if {[llength $arguments] == 1} {
        set parameters [file normalize [lindex $arguments 0]]
        if {![file readable $parameters]} {
            error "cannot read the parameter file $parameters"
        }
    } elseif {[catch {model::fit_parameters $folder} parameters]} {
        error "model fit failed: $parameters"
    }

    set model [file join $root model lands.sv]
    set encoder [file join $root rtl lands_encoder.sv]
    set benches [file join $root benches logic]
    set counts [simulate $folder lands_tb [list $model $encoder [file join $benches lands_tb.sv]] \
        [list +parameters=$parameters] {checks failures}]
    set counts [dict merge $counts [simulate $folder reset_tb \
        [list $encoder [file join $benches reset_tb.sv]] {} {reset_checks reset_unknown_outputs}]]
    dict for {name minimum} $minimum_checks {
        require_checks $counts $name $minimum
    }

    foreach name {checks failures reset_checks reset_unknown_outputs} {
        puts "$name = [dict get $counts $name]"
    }
}

# Figures are printed only once all are known, so a failure leaves nothing
# but the error line. The tests source this file for its procedures alone.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts "error: [string map {\n { }} $message]"
        exit 1
    }
}
