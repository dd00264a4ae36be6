package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source [file join $root tests report.tcl]
set tclsh [info nameofexecutable]

proc generate {values} {
    global tclsh
    set status [catch {exec $tclsh scripts/characteristics.tcl $values "a test run" 2>@1} output]
    list $status $output
}

# the least, typical and greatest cells of one parameter's row
proc cells {output parameter} {
    set lines [split $output \n]
    set index [lsearch -exact $lines "   * - $parameter"]
    if {$index < 0} {
        return {}
    }
    lmap line [lrange $lines $index+2 $index+4] {string range $line 7 end}
}

lassign [generate tests/cases/characteristics_values/values.csv] status output
set why ""
if {$status} {
    set why "exit status $status: $output"
} elseif {[cells $output "Transition error, typical"] ne {-4.25 -4.25 3.125}} {
    set why "typical row reads [cells $output {Transition error, typical}]"
}
report characteristics_typical $why

set why ""
if {!$status && [cells $output "Transition error, corners"] ne {-3.75 6.25 11.5}} {
    set why "corner row reads [cells $output {Transition error, corners}], a quoted place must count as tt"
}
report characteristics_corners $why

lassign [generate tests/cases/characteristics_garbled/values.csv] status output
report characteristics_garbled [expr {$status && [string match *cannot\ read* $output] ? "" : "garbled value accepted: $output"}]

lassign [generate tests/cases/characteristics_missing/values.csv] status output
report characteristics_missing [expr {$status ? "" : "missing file accepted: $output"}]

finish
