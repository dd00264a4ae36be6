proc report_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {text} {
    expr {[string is double -strict $text] && [string tolower $text] ni {nan inf -inf +inf infinity -infinity}}
}

# Worst slack of the paths of one type (max for setup and recovery, min for
# hold and removal) in report_checks output, over every path group. The MET
# or VIOLATED tag must agree with the sign, which catches a mangled number.
# A slack printed as zero may carry either tag.
proc worst_slack {path type} {
    set worst ""
    set current ""
    set number 0
    foreach line [split [report_text $path] \n] {
        incr number
        if {[regexp {^Path Type: (\S+)} $line -> current]} {
            continue
        }
        if {[string match "*No paths found*" $line]} {
            error "$path: no paths found"
        }
        if {![regexp {slack \(} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value tag] || ![is_number $value]} {
            error "$path: line $number is not a slack line: [string trim $line]"
        }
        if {$value != 0 && ($tag eq "MET") != ($value > 0)} {
            error "$path: line $number reads $value but $tag"
        }
        if {$current ne $type} {
            continue
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "$path: no $type paths"
    }
    return $worst
}

# check_setup -verbose stays silent when every port and register is
# constrained
proc constraints_complete {path} {
    set text [string trim [report_text $path]]
    if {$text ne ""} {
        error "$path: check_setup found [lindex [split $text \n] 0]"
    }
}

# one "name value" line of layout.tcl's report
proc layout_value {path name} {
    set found {}
    foreach line [split [report_text $path] \n] {
        if {[lindex $line 0] eq $name} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] lines for $name"
    }
    set line [lindex $found 0]
    if {[llength $line] != 2 || ![is_number [lindex $line 1]]} {
        error "$path: cannot read \"$line\""
    }
    lindex $line 1
}

# The router's DRC report holds one record for each violation left after
# the last iteration and is empty for a clean route. An empty report is only
# taken as zero when the router's last "Number of violations" line agrees.
proc drc_violations {report log} {
    set records [regexp -all -line {^\s*violation type:} [report_text $report]]
    set counted ""
    foreach line [split [report_text $log] \n] {
        if {[regexp {Number of violations = (.*)$} $line -> text]} {
            set text [string trimright $text .]
            if {![string is integer -strict $text] || $text < 0} {
                error "$log: cannot read \"[string trim $line]\""
            }
            set counted $text
        }
    }
    if {$counted eq ""} {
        error "$log: no violation count from the router"
    }
    if {$counted != $records} {
        error "$log counts $counted violations, $report holds $records"
    }
    return $records
}

proc route_violations {report log layout} {
    set unrouted [layout_value $layout unrouted_nets]
    if {![string is integer -strict $unrouted] || $unrouted < 0} {
        error "$layout: unrouted_nets is $unrouted"
    }
    expr {[drc_violations $report $log] + $unrouted}
}

# a figure as signoff reads it, never a zero with a sign
proc figure_line {name value decimals} {
    set text [format "%.${decimals}f" $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return "$name = $text"
}
