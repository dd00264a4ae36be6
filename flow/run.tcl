package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow figures.tcl]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc tail {path count} {
    if {[catch {report_text $path} text]} {
        return ""
    }
    join [lrange [split [string trimright $text \n] \n] end-[expr {$count - 1}] end] \n
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]

# work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {[string first $flow_home/ $work/] == 0} {
    fail "work folder $work lies inside FLOW_HOME"
}

# Every run starts clean, because the flow's make rules do not see a change
# in config.mk and would keep the results of an earlier run.
foreach folder {results logs reports objects figures} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work figures]

set platform sky130hd
set design lands_encoder
set results [file join $work results $platform $design base]
set logs [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set figures [file join $work figures]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list \
    slow [file join $library sky130_fd_sc_hd__ss_n40C_1v28.lib] \
    fast [file join $library sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# flow
set started [clock seconds]
set log [file join $work flow.log]
if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
    puts stderr [tail $log 20]
    fail "the flow stopped, see $log"
}
set odb [file join $results 6_final.odb]
if {![file isfile $odb]} {
    fail "the flow wrote no $odb"
}

# final database at each corner, then its layout figures
set env(LANDS_FLOW_ODB) $odb
set env(LANDS_FLOW_SDC) [file join $root flow lands_encoder.sdc]
set env(LANDS_FLOW_SPEF) [file join $results 6_final.spef]
set env(LANDS_FLOW_RCX_RULES) [file join $flow_home platforms $platform rcx_patterns.rules]
set env(LANDS_FLOW_LAYOUT) [file join $figures layout.rpt]
foreach {corner liberty} $corners {
    set env(LANDS_FLOW_CORNER) $corner
    set env(LANDS_FLOW_LIBERTY) $liberty
    set env(LANDS_FLOW_REPORTS) [file join $figures $corner]
    set log [file join $figures $corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow timing.tcl] >& $log}]} {
        puts stderr [tail $log 20]
        fail "timing at the $corner corner stopped, see $log"
    }
}
set log [file join $figures layout.log]
if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow layout.tcl] >& $log}]} {
    puts stderr [tail $log 20]
    fail "the layout figures stopped, see $log"
}
set elapsed [expr {[clock seconds] - $started}]

# figures, printed only once all have been read
set lines {}
if {[catch {
    foreach {corner liberty} $corners {
        set folder [file join $figures $corner]
        constraints_complete [file join $folder check.rpt]
        lappend lines "corner $corner, [file rootname [file tail $liberty]]" \
            [figure_line setup_slack_ns [worst_slack [file join $folder setup.rpt] max] 4] \
            [figure_line hold_slack_ns [worst_slack [file join $folder hold.rpt] min] 4]
    }
    lappend lines "routed layout" \
        [figure_line route_violations [route_violations [file join $reports 5_route_drc.rpt] \
            [file join $logs 5_2_route.log] [file join $figures layout.rpt]] 0] \
        [figure_line cell_area_um2 [layout_value [file join $figures layout.rpt] cell_area_um2] 2]
} message]} {
    fail $message
}
puts [join $lines \n]
puts "flow and timing took $elapsed s in $work"
