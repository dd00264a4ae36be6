package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $root tests report.tcl]
source [file join $root scripts logic.tcl]

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc expect_counts {name path names expected} {
    if {[catch {read_summary [contents tests/cases/$path] $names} counts]} {
        report $name "refused: $counts"
    } elseif {$counts ne $expected} {
        report $name "read $counts where $expected was expected"
    } else {
        report $name ""
    }
}

proc expect_refusal {name path names cause} {
    if {![catch {read_summary [contents tests/cases/$path] $names} message]} {
        report $name "read $message where an error was expected"
    } elseif {![string match *$cause* $message]} {
        report $name "error \"$message\" does not name \"$cause\""
    } else {
        report $name ""
    }
}

# summary lines

expect_counts logic_known logic_known/lands_tb.log {checks failures} {checks 2471 failures 0}
expect_counts logic_known_reset logic_known/reset_tb.log {reset_checks reset_unknown_outputs} \
    {reset_checks 72 reset_unknown_outputs 0}
expect_counts logic_two logic_two/lands_tb.log {checks failures} {checks 2471 failures 2}

expect_refusal logic_missing logic_missing/lands_tb.log {checks failures} "no line \"failures = N\""
expect_refusal logic_garbled logic_garbled/lands_tb.log {checks failures} "garbled summary line \"failures = 0 of 2471\""
expect_refusal logic_twice logic_twice/lands_tb.log {checks failures} "checks is printed twice"

# a bench that made too few checks
set counts [read_summary [contents tests/cases/logic_few_checks/lands_tb.log] {checks failures}]
if {![catch {require_checks $counts checks [dict get $minimum_checks checks]} message]} {
    report logic_few_checks "12 checks passed the floor"
} else {
    report logic_few_checks [expr {[string match "*below the floor*" $message] ? "" : $message}]
}

# the runner itself: a missing parameter file, a model that stops with an
# error and a fit that fails must each end in one error line, with no figure
proc runner {name arguments cause {environment {}}} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lands_logic_[pid]]
    file mkdir $folder
    set names {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
    set saved {}
    foreach variable $names {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
            unset ::env($variable)
        }
    }
    set ::env(SIGNOFF_DIR) $folder
    foreach {variable value} $environment {
        set ::env($variable) [string map [list @ $folder] $value]
        if {[string match *.spice $::env($variable)]} {
            close [open $::env($variable) w]
        }
    }
    set status [catch {exec timeout 120 [info nameofexecutable] scripts/logic.tcl {*}$arguments 2>@1} output]
    foreach variable $names {
        unset -nocomplain ::env($variable)
    }
    dict for {variable value} $saved {
        set ::env($variable) $value
    }
    file delete -force $folder
    regsub {\n?child process exited abnormally$} $output {} output
    if {!$status} {
        report $name "exit status 0: $output"
    } elseif {[regexp -line { = } $output]} {
        report $name "a figure was printed with the error: $output"
    } elseif {![regexp -line "^error: .*$cause" $output]} {
        report $name "no error line about \"$cause\" in: $output"
    } else {
        report $name ""
    }
}

runner logic_no_parameters tests/cases/logic_no_parameters/model.txt "cannot read the parameter file"
runner logic_crash tests/cases/logic_crash/model.txt "vvp failed"
runner logic_fit_outside_signoff {} "model fit failed: SIGNOFF_HEADER is not set"

# empty header and netlist, so ngspice meets a deck without its cells
runner logic_fit_fails {} "model fit failed: ngspice" \
    {SIGNOFF_HEADER @/header.spice SIGNOFF_NETLIST @/cells.spice SIGNOFF_CORNER tt}

finish
