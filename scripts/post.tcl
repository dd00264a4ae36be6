source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        measure::fail "usage: tclsh scripts/post.tcl BENCH ?FOLDER?"
    }
    lassign $arguments bench folder
    if {$bench ni $measure::benches} {
        measure::fail "unknown bench $bench, expected one of: $measure::benches"
    }
    if {[llength $arguments] == 1} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            measure::fail "SIGNOFF_DIR is not set and no folder was given"
        }
        set folder $::env(SIGNOFF_DIR)
    }

    set table [measure::read_table [file join $folder $bench.dat]]
    set lines {}
    foreach {name value digits} [measure::$bench $table] {
        lappend lines "$name = [measure::format_value $value $digits]"
    }
    puts [join $lines \n]
}

# Figures are printed only after every one is known, so a failure leaves
# nothing but the error line.
if {[catch {main $argv} message]} {
    puts "error: [string map {\n { }} $message]"
    exit 1
}
