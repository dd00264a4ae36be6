# cell area and unrouted nets of the routed encoder, run by run.tcl through
# openroad -exit

read_db $env(LANDS_FLOW_ODB)
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# cells of the netlist, without taps, decaps and fill
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set signals 0
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] in {SIGNAL CLOCK}} {
            incr signals
        }
    }
    if {$signals > 0} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
    }
}

# signal nets with two or more pins and no wire
set nets 0
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK} || [$net isSpecial]} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    incr nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}

set channel [open $env(LANDS_FLOW_LAYOUT) w]
puts $channel "cells $cells"
puts $channel [format "cell_area_um2 %.4f" $area]
puts $channel "signal_nets $nets"
puts $channel "unrouted_nets $unrouted"
close $channel
