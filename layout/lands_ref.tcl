# run from the project root by make layout

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag lands_ref.gds] { file delete $old }
drc off
load lands_ref

# drawing helpers, in um

proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square m1 $x $y 0.2; square m2 $x $y 0.2; square via1 $x $y 0.13 }
proc via2 {x y} { square m2 $x $y 0.22; square m3 $x $y 0.22; square via2 $x $y 0.14 }
proc via3 {x y} { square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16 }

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# m2 verticals are kept in a list and checked against each other at the end
set verticals {}

proc vertical {x y1 y2} {
    global verticals
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend verticals [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# diffusion tap strip with contacts along its long side
proc tap {diff x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $diff]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$yc - 0.165}] [expr {$x2 - 0.12}] [expr {$yc + 0.165}]
        rect viali [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
        rect m1 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$xc - 0.165}] [expr {$y1 + 0.12}] [expr {$xc + 0.165}] [expr {$y2 - 0.12}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]
        rect m1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    }
}

# one generated cell for each device size, placed by its centre
array set cells {}

proc cell_of {gen args} {
    global cells
    set key [list $gen {*}$args]
    if {![info exists cells($key)]} {
        set before [cellname list children lands_ref]
        box 0 0 0 0
        magic::gencell sky130::$gen scratch {*}$args
        foreach child [cellname list children lands_ref] {
            if {$child ni $before} { set cells($key) $child }
        }
        select cell scratch
        delete
    }
    return $cells($key)
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# mos devices are top-aligned on their row line; left and right are the
# source and drain strips in the order given, gate is the poly contact above
# the channel, under is the one below it
array set devices {}

proc mos {name kind w l x ytop {left s} {right d}} {
    global devices
    set gen [dict get {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8_lvt} $kind]
    place [cell_of $gen w $w l $l nf 1 guard 0] $x [expr {$ytop - $w / 2.0}]
    set gate [dict get {n 0.275 p 0.32} $kind]
    set y [expr {$ytop - $w / 2.0}]
    set devices($name.$left) [list [expr {$x - $l / 2.0 - 0.145}] $y]
    set devices($name.$right) [list [expr {$x + $l / 2.0 + 0.145}] $y]
    set devices($name.gate) [list $x [expr {$ytop + $gate + 0.085}]]
    set devices($name.under) [list $x [expr {$ytop - $w - $gate - 0.085}]]
}

proc at {terminal} {
    global devices
    return $devices($terminal)
}

# via onto a device strip or gate contact
proc landing {terminal} {
    lassign [at $terminal] x y
    via1 $x $y
    return [list $x $y]
}

# m3 track at height y joining device terminals through m2 verticals
proc strap {y terminals {extra {}}} {
    set xs $extra
    foreach terminal $terminals {
        lassign [landing $terminal] x yd
        vertical $x $yd $y
        via2 $x $y
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.22}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.22}] [expr {$y + 0.2}]
}

# terminal to an m1 rail at height y
proc to_rail {y terminals} {
    foreach terminal $terminals {
        lassign [landing $terminal] x yd
        vertical $x $yd $y
        via1 $x $y
    }
}

# m1 link between the facing strips of two neighbouring devices
proc bridge {from to} {
    lassign [at $from] x1 y1
    lassign [at $to] x2 y2
    set y [expr {min($y1, $y2)}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
}

# m4 buses under the resistor array, joined from below by m2 and m3 stacks
proc bus_drop {terminal y} {
    lassign [landing $terminal] x yd
    vertical $x $yd $y
    via2 $x $y
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.25}] [expr {$x + 0.85}] [expr {$y + 0.25}]
    via3 [expr {$x + 0.6}] $y
    return [expr {$x + 0.6}]
}

proc bus {y xs} {
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.3}]
}

# floor plan

set width 300.8
set pitch 21.2
set yrail_bottom 0.3
set nb {1.5 2.3 3.1 3.9 4.7 5.5}
set ytop_n 15.4
for {set i 0} {$i < 13} {incr i} { lappend pn [expr {16.5 + 0.8 * $i}] }
set ytop_p2 31.3
set ytop_p1 43.6
foreach net {KS EQ2 TAP15 EB EA VB VA} i {0 1 2 3 4 5 6} { set ybus($net) [expr {46.3 + 1.3 * $i}] }
set yr 75.1

proc track {name} {
    global nb pn
    set channel [string index $name 0]
    set index [string range $name 1 end]
    if {$channel eq "b"} { return [lindex $nb $index] }
    return [lindex $pn $index]
}

# resistor array: R2A, R2B, R1 and Rref units interleaved in one row, mirrored
# about its centre, with two dummies at each end

set unit [cell_of sky130_fd_pr__res_high_po_0p69 w 0.69 l 27.2 guard 0]
set x0 2.0
set rpitch 1.17
set half_counts {a 47 b 47 c 6 r 24}
set half {}
foreach {s n} $half_counts { set placed($s) 0 }
for {set i 0} {$i < 124} {incr i} {
    set best ""
    set lead -1e9
    foreach {s n} $half_counts {
        set d [expr {$n * ($i + 1) / 124.0 - $placed($s)}]
        if {$d > $lead + 1e-9} { set best $s; set lead $d }
    }
    lappend half $best
    incr placed($best)
}
set order [concat d d $half a c b [lreverse $half] d d]

set position 0
foreach s $order {
    place $unit [expr {$x0 + $position * $rpitch}] $yr
    lappend positions($s) $position
    incr position
}

# strings start at the channel given and alternate; a string's track index
# counts outwards from the resistor heads
array set start {a top b top c top r bottom}
array set lane {a 0 b 1 c 2 r 3}
array set node_names {}
set node_names(a,0) VSS; set node_names(a,75) VA; set node_names(a,95) EA
set node_names(b,0) VSS; set node_names(b,75) VB; set node_names(b,95) EB
set node_names(c,0) EQ2; set node_names(c,13) EB
set node_names(r,0) VSS
for {set k 1} {$k <= 15} {incr k} { set node_names(r,[expr {33 + $k}]) TAP$k }

proc channel_y {side k} {
    global yr
    set offset [expr {16.4 + 0.8 * $k}]
    return [expr {$side eq "top" ? $yr + $offset : $yr - $offset}]
}

set ytop_pin [expr {$yr + 21.0}]
set yrail_top [expr {$yr + 19.8}]
set yrail_low [expr {$yr - 19.8}]
set used_slots {}

proc unit_x {p} { global x0 rpitch; return [expr {$x0 + $p * $rpitch}] }
proc slot_x {i} { global x0 rpitch; return [expr {$x0 + ($i + 0.5) * $rpitch}] }

# head stub from a unit's contact into its channel, to its track or to the vss rail
proc stub {p side to} {
    global yr yrail_top yrail_low
    set x [unit_x $p]
    if {$side eq "top"} {
        set y1 [expr {$yr + 13.6}]
        set y2 [expr {$to eq "rail" ? $yrail_top : $yr + 19.0}]
    } else {
        set y1 [expr {$yr - 13.6}]
        set y2 [expr {$to eq "rail" ? $yrail_low : $yr - 19.0}]
    }
    rect m1 [expr {$x - 0.295}] $y1 [expr {$x + 0.295}] $y2
}

proc free_slot {candidates} {
    global used_slots
    foreach i $candidates {
        if {$i ni $used_slots} {
            lappend used_slots $i
            return $i
        }
    }
    error "no free slot among $candidates"
}

# dummies, both heads on vss
foreach p $positions(d) {
    stub $p top rail
    stub $p bottom rail
}

# chains; node j of a string joins unit j - 1 to unit j
set exits {}
foreach s {a b c r} {
    set ps $positions($s)
    set n [llength $ps]
    set other [dict get {top bottom bottom top} $start($s)]
    for {set j 0} {$j <= $n} {incr j} {
        set side [expr {$j % 2 == 0 ? $start($s) : $other}]
        set net [expr {[info exists node_names($s,$j)] ? $node_names($s,$j) : ""}]
        set ends {}
        if {$j > 0} { lappend ends [lindex $ps [expr {$j - 1}]] }
        if {$j < $n} { lappend ends [lindex $ps $j] }
        if {$net eq "VSS"} {
            foreach p $ends { stub $p $side rail }
            continue
        }
        set y [channel_y $side $lane($s)]
        foreach p $ends {
            stub $p $side track
            via1 [unit_x $p] $y
        }
        set first [lindex $ends 0]
        set last [lindex $ends end]
        if {$net ne ""} {
            if {[llength $ends] == 2} {
                set middle [expr {($first + $last) / 2}]
                set candidates {}
                for {set i $first} {$i < $last} {incr i} { lappend candidates $i }
                set candidates [lsort -command [list apply {{m a b} {expr {abs($a - $m) - abs($b - $m)}}} $middle] $candidates]
            } elseif {$j == 0} {
                set candidates [list [expr {$first - 1}] [expr {$first - 2}]]
            } else {
                set candidates [list $first [expr {$first + 1}]]
            }
            set slot [free_slot $candidates]
            set xs [slot_x $slot]
            via2 $xs $y
            lappend exits [list $net $xs $y]
            set first [expr {min($first, $slot + 0.5)}]
            set last [expr {max($last, $slot + 0.5)}]
        }
        set xa [expr {$x0 + $first * $rpitch}]
        set xb [expr {$x0 + $last * $rpitch}]
        rect m2 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    }
}

# vss rails above and below the array, on substrate taps
tap psd 0 [expr {$yrail_top - 0.3}] $width [expr {$yrail_top + 0.3}]
tap psd 0 [expr {$yrail_low - 0.3}] $width [expr {$yrail_low + 0.3}]

# taps leave at the top edge; the others drop to their buses
foreach exit $exits {
    lassign $exit net x y
    if {[string match TAP* $net]} {
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ytop_pin
        pin $net m3 $x [expr {$ytop_pin - 0.2}]
        square m3 $x [expr {$ytop_pin - 0.2}] 0.2
    }
    if {[info exists ybus($net)]} {
        rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ybus($net)
        via3 $x $ybus($net)
        lappend bus_points($net) $x
    }
}

# outer substrate ring
tap psd 0 0 $width 0.6
tap psd 0 0 0.6 [expr {$yrail_top + 0.3}]
tap psd [expr {$width - 0.6}] 0 $width [expr {$yrail_top + 0.3}]

# pnp array: Q1 in the centre of 5 x 5 units at the kit cell's 6.44 um pitch

set pnp [cell_of sky130_fd_pr__pnp_05v5_W3p40L3p40]
# keep writeall off the kit's own pnp cell, which it would rewrite in place
cellname writeable $pnp false
set xp 265.0
set yp 12.0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set xl [expr {$xp - 0.13 + 6.44 * $column}]
        set yl [expr {$yp - 0.13 + 6.44 * $row}]
        getcell $pnp child 0 0 parent [um $xl] [um $yl]
        # base ring to collector ring, both on vss
        rect li [expr {$xl + 3.0}] [expr {$yl + 0.5}] [expr {$xl + 3.4}] [expr {$yl + 1.1}]
        set emitter($row,$column) [list [expr {$xl + 3.35}] [expr {$yl + 3.35}]]
    }
}
set left_spine [expr {$xp - 0.8}]
set right_spine [expr {$xp + 32.46 + 0.8}]
for {set row 0} {$row < 5} {incr row} {
    lassign $emitter($row,0) x y
    for {set column 0} {$column < 5} {incr column} {
        if {$row == 2 && $column == 2} { continue }
        via1 {*}$emitter($row,$column)
    }
    if {$row == 2} {
        rect m2 $left_spine [expr {$y - 0.2}] [lindex $emitter(2,1) 0] [expr {$y + 0.2}]
        rect m2 [lindex $emitter(2,3) 0] [expr {$y - 0.2}] $right_spine [expr {$y + 0.2}]
    } else {
        rect m2 $left_spine [expr {$y - 0.2}] $right_spine [expr {$y + 0.2}]
    }
}
set ylow [lindex $emitter(0,0) 1]
set yhigh [lindex $emitter(4,0) 1]
rect m2 [expr {$left_spine - 0.2}] [expr {$ylow - 0.2}] [expr {$left_spine + 0.2}] [expr {$yhigh + 0.2}]
rect m2 [expr {$right_spine - 0.2}] [expr {$ylow - 0.2}] [expr {$right_spine + 0.2}] [expr {$yhigh + 0.2}]
via2 $left_spine $yhigh
rect m3 [expr {$left_spine - 0.2}] $yhigh [expr {$left_spine + 0.2}] $ybus(EQ2)
via3 $left_spine $ybus(EQ2)
lappend bus_points(EQ2) $left_spine
lassign $emitter(2,2) xq yq
via1 $xq $yq
via2 [expr {$xq + 0.6}] $yq
rect m2 [expr {$xq - 0.2}] [expr {$yq - 0.2}] [expr {$xq + 0.8}] [expr {$yq + 0.2}]
rect m3 [expr {$xq + 0.4}] $yq [expr {$xq + 0.8}] $ybus(EA)
via3 [expr {$xq + 0.6}] $ybus(EA)
lappend bus_points(EA) [expr {$xq + 0.6}]

# collector ring to the outer vss ring
rect viali [expr {$xp + 0.2}] [expr {$yp + 0.2}] [expr {$xp + 0.37}] [expr {$yp + 32.0}]
rect m1 [expr {$xp + 0.15}] 0 [expr {$xp + 0.45}] [expr {$yp + 32.1}]

# mirror row: a dummy, M1 to M3 as two halves about M4, then the M5 tail
# stack, so that every mirror half has a device on both sides

set k 0
foreach name {MD M1a M2a M3a M4 M3b M2b M1b M5_3 M5_2 M5_1 M5_0} w {10 10 10 10 4 10 10 10 8 8 8 8} {
    mos $name p $w 20 [expr {15.6 + $pitch * $k}] $ytop_p1
    incr k
}
set yvdd_p1 [expr {$ytop_p1 + 1.3}]
rect nwell 1.0 [expr {$ytop_p1 - 10.5}] 260.2 [expr {$ytop_p1 + 1.8}]
tap nsd 4.5 [expr {$yvdd_p1 - 0.3}] 259.7 [expr {$yvdd_p1 + 0.3}]
rect m1 3.3 [expr {$yvdd_p1 - 0.3}] 259.7 [expr {$yvdd_p1 + 0.3}]
rect m1 [expr {15.6 + $pitch - 9.98}] [expr {$ytop_p1 + 0.205}] [expr {15.6 + 11 * $pitch + 9.98}] [expr {$ytop_p1 + 0.5}]
pin PG m1 100.0 [expr {$ytop_p1 + 0.35}]
pin VDD m1 100.0 $yvdd_p1
to_rail $yvdd_p1 {MD.s MD.d MD.gate}

to_rail $yvdd_p1 {M1a.s M2a.s M3a.s M4.s M3b.s M2b.s M1b.s M5_3.s}
bridge M5_3.d M5_2.s
bridge M5_2.d M5_1.s
bridge M5_1.d M5_0.s
foreach terminal {M1a.d M1b.d} { lappend bus_points(EA) [bus_drop $terminal $ybus(EA)] }
foreach terminal {M2a.d M2b.d} { lappend bus_points(EB) [bus_drop $terminal $ybus(EB)] }
foreach terminal {M3a.d M3b.d} { lappend bus_points(TAP15) [bus_drop $terminal $ybus(TAP15)] }
lappend bus_points(KS) [bus_drop M5_0.d $ybus(KS)]
lassign [landing M4.d] x y
vertical $x $y [expr {$ybus(KS) - 0.6}]
pin IBIAS m2 $x [expr {$ybus(KS) - 0.75}]

# amplifier loads: MLA and MLB stacks, common centroid A B B A A B B A

set k 0
foreach name {MLA3 MLB3 MLB2 MLA2 MLA1 MLB1 MLB0 MLA0} {
    mos $name p 4 20 [expr {15.6 + $pitch * $k}] $ytop_p2
    incr k
}
set yvdd_p2 [expr {$ytop_p2 + 1.3}]
# the well reaches past the corridors, so MLA3 at the end of the row sits
# over 4 um from its edge like the other loads
rect nwell 1.0 [expr {$ytop_p2 - 4.5}] 260.0 [expr {$ytop_p2 + 1.8}]
tap nsd 4.5 [expr {$yvdd_p2 - 0.3}] 259.5 [expr {$yvdd_p2 + 0.3}]
rect m1 3.3 [expr {$yvdd_p2 - 0.3}] 259.5 [expr {$yvdd_p2 + 0.3}]
rect m1 [expr {15.6 - 9.98}] [expr {$ytop_p2 + 0.205}] [expr {15.6 + 7 * $pitch + 9.98}] [expr {$ytop_p2 + 0.5}]
to_rail $yvdd_p2 {MLA3.s MLB3.s}
bridge MLB3.d MLB2.s
bridge MLA2.d MLA1.s
bridge MLB1.d MLB0.s

# amplifier pair, common centroid A B B A, and the tail bias

set k 0
foreach name {MNA1 MNB1 MNB2 MNA2 M6 M7} w {8 8 8 8 2 2} {
    mos $name n $w 10 [expr {10.6 + 11.2 * $k}] $ytop_n
    incr k
}
to_rail $yrail_bottom {M6.s M7.s}

# substrate taps over the row, broken around the detector's pfet well
tap psd 0 [expr {$ytop_n + 0.75}] 201.0 [expr {$ytop_n + 1.35}]
tap psd 215.2 [expr {$ytop_n + 0.75}] 264.5 [expr {$ytop_n + 1.35}]
rect m1 264.0 [expr {$ytop_n + 0.75}] 265.45 [expr {$ytop_n + 1.35}]

# vdd between the rails of both rows and the island track
vertical 3.6 $yvdd_p1 [track p11]
via1 3.6 $yvdd_p1
via1 3.6 $yvdd_p2
via2 3.6 [track p11]

# left corridor from the buses to the channels
foreach net {VB VA KS} x {1.2 2.0 2.8} to {b0 p0 p1} {
    rect m3 [expr {$x - 0.2}] [track $to] [expr {$x + 0.2}] $ybus($net)
    via3 $x $ybus($net)
    lappend bus_points($net) $x
}

strap [track p0] {MNA1.gate MNA2.gate} 2.0
strap [track p1] {M6.d M6.gate M7.gate} 2.8
strap [track p2] {MLA0.d MNA1.d MNA2.d}
strap [track p3] {MLB0.d MNB1.d MNB2.d MLB3.gate}
strap [track p4] {MLA3.d MLA2.s}
strap [track p4] {MLA1.d MLA0.s}
strap [track p5] {MLB2.d MLB1.s}
strap [track b0] {MNB1.under MNB2.under} 1.2
strap [track b1] {MNA1.s MNB1.s MNB2.s MNA2.s M7.d}
pin EAO m3 60.0 [track p2]
pin DN m3 60.0 [track p3]
pin TAIL m3 30.0 [track b1]

# regulation detector, on tracks p6 to p12 and b2 to b5 and the ends of p0,
# p1 and b0, so that it can be redrawn on its own

set k 8
foreach name {MDLP MDLD MDHP MDHD} {
    mos $name p 4 20 [expr {15.6 + $pitch * $k}] $ytop_p2
    incr k
}
to_rail $yvdd_p2 {MDLP.s MDLD.s MDHP.s MDHD.s}

set k 0
foreach name {MDLA1 MDLB1 MDLB2 MDLA2 MDHA1 MDHB1 MDHB2 MDHA2 MDLT MDHT} w {8 9.6 9.6 8 8 9.6 9.6 8 0.5 0.5} {
    mos $name n $w 10 [expr {82.2 + 11.2 * $k}] $ytop_n
    incr k
}
mos MGAN n 0.42 1 189.4 $ytop_n d s
mos MGBN n 0.42 1 191.8 $ytop_n d s
mos MRAN n 0.42 1 194.2 $ytop_n d s
mos MRBN n 0.42 1 197.0 $ytop_n s d
mos MRCN n 0.42 1 199.4 $ytop_n d s
# oklow's clamp from supplylow, right of the small pfets' well
mos MSL n 0.42 1 218.0 $ytop_n s d

# small pfets in their own well, between the drops from the row above
rect nwell 201.4 [expr {$ytop_n - 3.2}] 214.8 [expr {$ytop_n + 0.6}]
tap nsd 201.9 [expr {$ytop_n - 2.9}] 214.3 [expr {$ytop_n - 2.3}]
mos MGAP p 0.84 1 202.9 $ytop_n s d
mos MGBP p 0.84 1 205.0 $ytop_n d s
mos MRAP p 1.26 1 208.2 $ytop_n s d
mos MRBP p 1.26 1 210.6 $ytop_n s d
mos MRCP p 1.26 1 213.0 $ytop_n s d
bridge MGAN.s MGBN.d
bridge MGAP.d MGBP.d
bridge MRAP.d MRBP.s
bridge MRBP.d MRCP.s
to_rail $yrail_bottom {MDLT.s MDHT.s MGBN.s MRAN.s MRBN.s MRCN.s MSL.s}
lassign [at MGAP.s] x y
vertical $x [expr {$ytop_n - 2.6}] $y
via1 $x [expr {$ytop_n - 2.6}]

strap [track p0] {MDLA1.gate MDLA2.gate MDHB1.gate MDHB2.gate} 2.0
strap [track p1] {MDLT.gate MDHT.gate} 2.8
strap [track b0] {MDLB1.under MDLB2.under MDHA1.under MDHA2.under} 1.2
strap [track b2] {MDLA1.s MDLB1.s MDLB2.s MDLA2.s MDLT.d}
strap [track b3] {MDHA1.s MDHB1.s MDHB2.s MDHA2.s MDHT.d}
strap [track p6] {MDLP.d MDLA1.d MDLA2.d MGAN.gate MGAP.gate MSL.d}
strap [track p7] {MDLD.d MDLD.gate MDLP.gate MDLB1.d MDLB2.d}
strap [track p8] {MDHP.d MDHA1.d MDHA2.d MGBN.gate MGBP.gate}
strap [track p9] {MDHD.d MDHD.gate MDHP.gate MDHB1.d MDHB2.d}
strap [track p10] {MGAN.d MGAP.d MRAP.gate MRAN.gate}
strap [track p11] {MGAP.s MGBP.s MRAP.s} 3.6
strap [track p12] {MRBP.gate MRBN.gate MSL.gate}
strap [track b4] {MRCP.d MRAN.d MRBN.d MRCN.d}
strap [track b5] {MRCP.under MRCN.under}
pin OKLOW m3 150.0 [track p6]
pin OKHIGH m3 170.0 [track p8]
pin REFOK m3 198.0 [track b4]
pin KICK m3 205.0 [track b5]
pin SUPPLYLOW m3 205.0 [track p12]

# buses

foreach net [array names bus_points] {
    bus $ybus($net) $bus_points($net)
    pin $net m4 [lindex $bus_points($net) 0] $ybus($net)
}
pin VSS m1 100.0 0.3

# m2 verticals that come closer than the m2 spacing stop the build
set clashes 0
foreach a $verticals {
    foreach b $verticals {
        lassign $a xa ya1 ya2
        lassign $b xb yb1 yb2
        if {$xa < $xb && $xb - $xa < 0.45 && $ya1 < $yb2 && $yb1 < $ya2} {
            puts "m2 clash at x $xa and $xb, y $ya1 to $ya2 against $yb1 to $yb2"
            incr clashes
        }
    }
}
if {$clashes > 0} { error "$clashes m2 clashes" }

select top cell
writeall force
gds write lands_ref.gds
quit -noprompt
