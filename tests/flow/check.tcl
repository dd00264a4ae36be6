package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set tclsh [info nameofexecutable]

source [file join $root tests report.tcl]
source [file join $root flow figures.tcl]

proc case {name file} {
    file join tests cases $name $file
}

proc expect {name script value} {
    if {[catch {uplevel #0 $script} result]} {
        report $name "error: $result"
    } elseif {$result != $value} {
        report $name "read $result where $value was expected"
    } else {
        report $name ""
    }
}

proc expect_error {name script cause} {
    if {![catch {uplevel #0 $script} result]} {
        report $name "read $result where an error about \"$cause\" was expected"
    } elseif {[string first $cause $result] < 0} {
        report $name "error \"$result\" does not name \"$cause\""
    } else {
        report $name ""
    }
}

# slack, the worst path group in either order

expect flow_setup_worst_last {worst_slack [case flow_setup_worst_last setup.rpt] max} 491.88
expect flow_setup_worst_first {worst_slack [case flow_setup_worst_first setup.rpt] max} 491.88
expect flow_hold_miss_last {worst_slack [case flow_hold_miss_last hold.rpt] min} -0.0312
expect flow_hold_miss_first {worst_slack [case flow_hold_miss_first hold.rpt] min} -0.0312

# a min_max report holds 0.2112 ns of hold and 0.15 ns of setup slack
expect flow_min_max_setup {worst_slack [case flow_min_max checks.rpt] max} 0.15
expect flow_min_max_hold {worst_slack [case flow_min_max checks.rpt] min} 0.2112

expect_error flow_hold_from_setup {worst_slack [case flow_setup_worst_last setup.rpt] min} "no min paths"
expect_error flow_no_paths {worst_slack [case flow_no_paths setup.rpt] max} "no paths found"
expect_error flow_slack_garbled {worst_slack [case flow_slack_garbled setup.rpt] max} "line 57 is not a slack line"
expect_error flow_slack_missing {worst_slack [case flow_slack_missing setup.rpt] max} "line 57 is not a slack line"
expect_error flow_slack_sign {worst_slack [case flow_slack_sign setup.rpt] max} "reads -491.8800 but MET"
expect flow_slack_zero {figure_line hold_slack_ns [worst_slack [case flow_slack_zero hold.rpt] min] 4} "hold_slack_ns = 0.0000"
expect_error flow_slack_no_file {worst_slack [case flow_none setup.rpt] max} "cannot read"

# constraints

expect flow_check_clean {constraints_complete [case flow_check_clean check.rpt]} ""
expect_error flow_check_warning {constraints_complete [case flow_check_warning check.rpt]} "17 input ports missing set_input_delay"
expect_error flow_check_no_file {constraints_complete [case flow_none check.rpt]} "cannot read"

# route, the router's last count and not its largest, plus unrouted nets

proc route {name} {
    route_violations [case $name 5_route_drc.rpt] [case $name 5_2_route.log] [case $name layout.rpt]
}
expect flow_route_clean {route flow_route_clean} 0
expect flow_route_dirty {route flow_route_dirty} 5
expect_error flow_route_disagree {route flow_route_disagree} "counts 3 violations"
expect_error flow_route_no_count {route flow_route_no_count} "no violation count"
expect_error flow_route_garbled {route flow_route_garbled} "cannot read"
expect_error flow_route_no_report {
    route_violations [case flow_none 5_route_drc.rpt] [case flow_route_clean 5_2_route.log] [case flow_route_clean layout.rpt]
} "cannot read"
expect_error flow_route_no_log {
    route_violations [case flow_route_clean 5_route_drc.rpt] [case flow_none 5_2_route.log] [case flow_route_clean layout.rpt]
} "cannot read"
expect_error flow_route_no_unrouted {
    route_violations [case flow_route_clean 5_route_drc.rpt] [case flow_route_clean 5_2_route.log] [case flow_layout_no_unrouted layout.rpt]
} "0 lines for unrouted_nets"

# area

expect flow_area {layout_value [case flow_route_clean layout.rpt] cell_area_um2} 1500.1888
expect_error flow_area_garbled {layout_value [case flow_layout_garbled layout.rpt] cell_area_um2} "cannot read"
expect_error flow_area_twice {layout_value [case flow_layout_twice layout.rpt] cell_area_um2} "2 lines for cell_area_um2"
expect_error flow_area_no_file {layout_value [case flow_none layout.rpt] cell_area_um2} "cannot read"

# printed figures

expect flow_line_negative {figure_line hold_slack_ns -0.0312 4} "hold_slack_ns = -0.0312"
expect flow_line_zero {figure_line hold_slack_ns -0.00004 4} "hold_slack_ns = 0.0000"
expect flow_line_area {figure_line cell_area_um2 1500.1888 2} "cell_area_um2 = 1500.19"

# run.tcl refuses to start without the kit or inside FLOW_HOME, before it
# deletes or writes anything

proc run_flow {environment} {
    global tclsh
    set command [list env -u SIGNOFF_DIR -u FLOW_HOME {*}$environment $tclsh flow/run.tcl]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    list 0 $output
}

proc expect_refusal {name environment cause} {
    lassign [run_flow $environment] status output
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

expect_refusal flow_run_no_kit {} "FLOW_HOME is not set"
set nokit [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lands_nokit_[pid]]
expect_refusal flow_run_inside_kit [list FLOW_HOME=$nokit SIGNOFF_DIR=$nokit/work] "lies inside FLOW_HOME"
file delete -force $nokit

finish
