# case counting for the test runners; a case named in tests/misses.txt still
# counts as failed but does not fail the run

set misses {}
set channel [open [file join [file dirname [file normalize [info script]]] misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim [lindex [split $line #] 0]]
    if {$line ne ""} {
        lappend misses $line
    }
}
close $channel

set passed 0
set failed 0
set unlisted 0

proc report {name why} {
    global misses passed failed unlisted
    if {$why eq ""} {
        puts "ok $name"
        incr passed
    } elseif {$name in $misses} {
        puts "miss $name"
        incr failed
    } else {
        puts "FAIL $name: $why"
        incr failed
        incr unlisted
    }
}

proc finish {} {
    global passed failed unlisted
    puts "$passed passed, $failed failed"
    exit [expr {$unlisted > 0}]
}
