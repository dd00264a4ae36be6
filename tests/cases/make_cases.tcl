package require Tcl 8.6

set output [file dirname [file normalize [info script]]]
if {[llength $argv] > 0} {
    set output [file normalize [lindex $argv 0]]
}

# waveforms are piecewise linear, time in microseconds

proc pwl {points t} {
    if {$t <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# regular grid plus every breakpoint
proc sample_times {stop step waveforms} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-9} {incr i} {
        lappend times [expr {$i * $step}]
    }
    foreach points $waveforms {
        foreach {t value} $points {
            if {$t <= $stop} {
                lappend times $t
            }
        }
    }
    set merged {}
    foreach t [lsort -real -unique $times] {
        if {[llength $merged] == 0 || $t - [lindex $merged end] > 1e-6} {
            lappend merged $t
        }
    }
    return $merged
}

# output

proc write_text {case bench text} {
    global output
    set folder [file join $output $case]
    file mkdir $folder
    set channel [open [file join $folder $bench.dat] w]
    puts -nonewline $channel $text
    close $channel
}

proc table_text {names rows} {
    set lines [list [join [lmap name $names {format " %-15s" $name}] ""]]
    foreach row $rows {
        lappend lines [join [lmap value $row {format "% .8e" $value}] " "]
    }
    return "[join $lines \n]\n"
}

proc write_table {case bench names rows} {
    write_text $case $bench [table_text $names $rows]
}

# time column in seconds, then one column for each waveform
proc write_waveforms {case bench stop step names waveforms} {
    set rows {}
    foreach t [sample_times $stop $step $waveforms] {
        set row [list [expr {$t * 1e-6}]]
        foreach points $waveforms {
            lappend row [pwl $points $t]
        }
        lappend rows $row
    }
    write_table $case $bench [linsert $names 0 time] $rows
}

proc threshold {k} {
    expr {1.36 + 0.04 * ($k - 1)}
}

# steps of width microseconds, 10 ns unless given, centred on each listed time
proc steps {initial changes stop {width 0.01}} {
    set points [list 0 $initial]
    set level $initial
    foreach {t next} $changes {
        lappend points [expr {$t - $width / 2.0}] $level [expr {$t + $width / 2.0}] $next
        set level $next
    }
    lappend points $stop $level
}

# transfer and tester

# The sweep rises at rate volts per microsecond from low to high and falls
# back. Each code step k is placed where the sweep passes up(k) going up and
# down(k) coming down, and an empty entry leaves that step out. Steps take
# 1 us going up and 10 ns coming down, so a transition read at any level but
# the middle of a step moves.
proc sweep_code {low high rate up down} {
    set half [expr {($high - $low) / $rate}]
    set rising {}
    set code 0
    for {set k 1} {$k <= 15} {incr k} {
        set volts [lindex $up $k-1]
        if {$volts ne ""} {
            lappend rising [expr {($volts - $low) / $rate}] [incr code]
        }
    }
    set top $code
    set falling {}
    for {set k 15} {$k >= 1} {incr k -1} {
        set volts [lindex $down $k-1]
        if {$volts ne ""} {
            lappend falling [expr {$half + ($high - $volts) / $rate}] [incr code -1]
        }
    }
    concat [steps 0 $rising $half 1.0] [lrange [steps $top $falling [expr {2 * $half}]] 2 end]
}

proc sweep_case {case bench column low high rate step up down} {
    set half [expr {($high - $low) / $rate}]
    set stop [expr {2 * $half}]
    set sweep [list 0 $low $half $high $stop $low]
    set code [sweep_code $low $high $rate $up $down]
    if {$bench eq "transfer"} {
        write_waveforms $case $bench $stop $step {vdd code refok} [list $sweep $code $sweep]
    } else {
        write_waveforms $case $bench $stop $step [list $column code] [list $sweep $code]
    }
}

set offsets {4.2 -3.1 6.0 -8.4 1.5 0.0 -2.7 9.3 -5.5 3.3 -1.2 7.7 -6.6 2.4 -0.9}
set up {}
set down {}
for {set k 1} {$k <= 15} {incr k} {
    set centre [expr {[threshold $k] + [lindex $offsets $k-1] / 1000.0}]
    set hysteresis [expr {(2.0 + 0.5 * $k) / 1000.0}]
    lappend up [expr {$centre + $hysteresis}]
    lappend down [expr {$centre - $hysteresis}]
}
sweep_case transfer_offsets transfer vdd 1.30 1.98 0.001 20 $up $down

set up {}
set down {}
for {set k 1} {$k <= 15} {incr k} {
    lappend up [expr {$k == 15 ? "" : [threshold $k] + 0.005}]
    lappend down [expr {$k == 15 || $k == 1 ? "" : [threshold $k] - 0.005}]
}
sweep_case transfer_stuck transfer vdd 1.30 1.98 0.001 20 $up $down

set offsets {0.4 -0.8 1.1 -0.3 0.0 0.6 -1.4 0.9 -0.2 0.5 -0.7 1.3 -1.0 0.2 -0.6}
set up {}
set down {}
for {set k 1} {$k <= 15} {incr k} {
    set centre [expr {[threshold $k] / 3.0 + [lindex $offsets $k-1] / 1000.0}]
    lappend up [expr {$centre + 0.001}]
    lappend down [expr {$centre - 0.001}]
}
sweep_case tester_ratio tester atest 0.44 0.66 0.0001 50 $up $down

# Mismatch, comparator outputs swing from 0 to vdd, rising in 1 us and
# falling in 10 ns. Comparator 9 never switches and comparator 10 never
# switches back.

set offsets {12.5 -7.3 3.9 -15.2 0.8 22.1 -4.4 9.6 {} -11.7 5.5 -2.2 17.3 -8.8 1.1}
set vdd {0 1.30 680 1.98 1360 1.30}
set gates {}
for {set k 1} {$k <= 15} {incr k} {
    set offset [lindex $offsets $k-1]
    if {$offset eq ""} {
        lappend gates {0 0 1360 0}
        continue
    }
    set centre [expr {[threshold $k] + $offset / 1000.0}]
    set rise [expr {($centre + 0.003 - 1.30) / 0.001}]
    set fall [expr {680 + (1.98 - ($centre - 0.003)) / 0.001}]
    if {$k == 10} {
        lappend gates [list 0 0 [expr {$rise - 0.5}] 0 [expr {$rise + 0.5}] 1 1360 1]
    } else {
        lappend gates [list 0 0 [expr {$rise - 0.5}] 0 [expr {$rise + 0.5}] 1 \
            [expr {$fall - 0.005}] 1 [expr {$fall + 0.005}] 0 1360 0]
    }
}
set rows {}
foreach t [sample_times 1360 20 $gates] {
    set supply [pwl $vdd $t]
    set row [list [expr {$t * 1e-6}] $supply]
    foreach gate $gates {
        lappend row [expr {[pwl $gate $t] * $supply}]
    }
    lappend rows $row
}
set names {time vdd}
for {set k 1} {$k <= 15} {incr k} {
    lappend names therm$k
}
write_table mismatch_spread mismatch $names $rows

# ramp

write_waveforms ramp_two ramp 400 2 {vdd code refok} {
    {0 0 5 0 15 1.98 200 1.98 201 1.95 220 0.6 290 0.6 300 0.603 310 1.98 400 1.98}
    {0 0 12 0 12.01 8 13 8 13.01 0 72 0 72.01 13 100 13 100.01 15 119.99 15 120 11 120.01 13 200 13 200.01 0 341 0 341.01 15 400 15}
    {0 0 40 0 40.01 1.98 212 1.98 212.01 0 330 0 330.01 1.98 400 1.98}
}
write_waveforms ramp_low ramp 300 2 {vdd code refok} {
    {0 0 10 0 20 1.30 300 1.30}
    {0 0 300 0}
    {0 0 50 0 50.01 0.6 57 0.6 57.01 1.30 300 1.30}
}
write_waveforms ramp_threshold ramp 200 2 {vdd code refok} {
    {0 0 10 0 20 1.40 200 1.40}
    {0 0 50 0 50.01 4 200 4}
    {0 0 30 0 30.01 1.40 200 1.40}
}
write_waveforms ramp_dead ramp 300 2 {vdd code refok} {
    {0 0 10 0 20 1.98 300 1.98}
    {0 0 300 0}
    {0 0 300 0}
}
write_waveforms ramp_under ramp 200 2 {vdd code refok} {
    {0 1.36 10 1.98 200 1.98}
    {0 0 50 0 50.01 13 200 13}
    {0 0 30 0 30.01 1.98 200 1.98}
}
write_waveforms ramp_foot ramp 200 2 {vdd code refok} {
    {0 0 4 0 10 0.008 20 1.98 200 1.98}
    {0 0 60 0 60.01 15 200 15}
    {0 0 30 0 30.01 1.98 200 1.98}
}
write_waveforms ramp_dips ramp 300 2 {vdd code refok} {
    {0 0 10 0 20 1.98 100 1.98 101 1.94 120 1.94 121 1.98 200 1.98 201 1.90 220 1.90 221 1.98
        250 1.98 251 1.90 260 1.90 261 1.98 300 1.98}
    {0 0 60 0 60.01 15 230 15 230.01 10 235 10 235.01 15 300 15}
    {0 0 30 0 30.01 1.80 300 1.80}
}

# startup

write_waveforms startup_ok startup 150 2 {vdd tap15 refok} {
    {0 0 10 0 20 1.8 150 1.8}
    {0 0 10 0 30 0.70 45 0.70 45.01 0.642 80 0.640 150 0.640}
    {0 0 25 0 25.01 1.8 150 1.8}
}
write_waveforms startup_dead startup 150 2 {vdd tap15 refok} {
    {0 0 10 0 20 1.8 150 1.8}
    {0 0 20 0.02 150 0.02}
    {0 0 150 0}
}
write_waveforms startup_unregulated startup 350 2 {vdd tap15 refok} {
    {0 0 10 0 20 1.8 150 1.8 151 0.6 200 0.6 210 1.8 350 1.8}
    {0 0 10 0 30 0.55 150 0.55 151 0.3 200 0.3 220 0.64 350 0.64}
    {0 0 25 0 25.01 1.8 150 1.8 151 0 200 0 210 0.7 350 0.7}
}
write_waveforms startup_two startup 1500 10 {vdd tap15 refok} {
    {0 0 10 0 20 1.3 200 1.3 201 0.6 300 0.6 1300 1.98 1500 1.98}
    {0 0 10 0 30 0.62 60 0.62 60.01 0.636 200 0.636 201 0.3 300 0.3 1000 0.60 1350 0.60 1350.01 0.641 1500 0.641}
    {0 0 25 0 25.01 1.3 200 1.3 201 0 700 0 700.01 1.5 1500 1.98}
}
write_waveforms startup_band startup 150 2 {vdd tap15 refok} {
    {0 0 10 0 20 1.8 150 1.8}
    {0 0 10 0 30 0.650 60 0.650 60.01 0.6445 90 0.6445 90.01 0.640 150 0.640}
    {0 0 25 0 25.01 1.8 150 1.8}
}
write_waveforms startup_overshoot startup 150 2 {vdd tap15 refok} {
    {0 0 10 0 20 1.84 30 1.84 50 1.80 150 1.80}
    {0 0 10 0 30 0.64 150 0.64}
    {0 0 25 0 25.01 1.8 150 1.8}
}
write_waveforms startup_held startup 150 2 {vdd tap15 refok} {
    {0 1.5 10 1.5 20 1.8 150 1.8}
    {0 0.64 150 0.64}
    {0 1.5 10 1.5 20 1.8 150 1.8}
}
write_waveforms startup_early startup 1500 10 {vdd tap15 refok} {
    {0 0 10 0 1010 1.3 1500 1.3}
    {0 0 10 0 300 0.64 1500 0.64}
    {0 0 400 0 400.01 0.9 1010 1.3 1500 1.3}
}

# sag and brownout

proc sag_waveforms {case stop vdd code} {
    write_waveforms $case sag $stop 2 {vdd code} [list $vdd $code]
}
sag_waveforms sag_five 260 \
    {0 1.98 100 1.98 110 1.25 200 1.25 210 1.98 260 1.98} \
    [steps 15 {103 0 150 5 190 0 213 15} 260]

# The code follows a 10 ns supply step by 3.9 us and by 4.1 us, and a 1 us
# slope by 4.5 us, at the start of the table and later. A 1 us spike to 1.98 V must hold
# the window up after it has passed.
set step {0 1.98 100 1.98 100.01 1.20 150 1.20 150.01 1.98 170 1.98}
sag_waveforms sag_latency 170 $step {0 15 103.9 15 103.91 0 153 0 153.01 15 170 15}
sag_waveforms sag_late 170 $step {0 15 104.1 15 104.11 0 153 0 153.01 15 170 15}
sag_waveforms sag_edge 70 \
    {0 1.98 1 1.20 50 1.20 50.01 1.98 70 1.98} \
    {0 15 4.495 15 4.505 0 53 0 53.01 15 70 15}
sag_waveforms sag_edge_late 170 \
    {0 1.98 100 1.98 101 1.20 150 1.20 150.01 1.98 170 1.98} \
    {0 15 104.495 15 104.505 0 153 0 153.01 15 170 15}
sag_waveforms sag_spike 200 \
    {0 1.50 100 1.50 100.01 1.98 101 1.98 101.01 1.50 150 1.50 150.01 1.20 170 1.20 170.01 1.50 200 1.50} \
    [steps 4 {100.5 15 103.9 4 153 0 175 4} 200]

set twice {0 1.98 100 1.98 110 1.25 200 1.25 210 1.98 300 1.98 310 1.25 400 1.25 410 1.98 450 1.98}
sag_waveforms sag_two_13 450 $twice [steps 15 {103 0 150 1 190 0 213 15 303 0 350 3 390 0 413 15} 450]
sag_waveforms sag_two_31 450 $twice [steps 15 {103 0 150 3 190 0 213 15 303 0 350 1 390 0 413 15} 450]

# excess on the power-up ramp, on a plateau above the first threshold and on
# the way back up
sag_waveforms sag_power_up 260 \
    {0 0 10 0 20 1.98 100 1.98 110 1.25 200 1.25 210 1.98 260 1.98} \
    [steps 0 {17 14 18 0 30 15 103 0 213 15} 260]
sag_waveforms sag_fall 250 \
    {0 1.98 100 1.98 100.01 1.50 150 1.50 160 1.20 200 1.20 200.01 1.98 250 1.98} \
    [steps 15 {130 4 180 0 205 15} 250]
sag_waveforms sag_recovery 250 \
    {0 1.98 100 1.98 100.01 1.20 150 1.20 160 1.98 250 1.98} \
    [steps 15 {103 0 152 9 165 15} 250]

# a supply exactly on the first threshold counts as above it
sag_waveforms sag_at_threshold 200 \
    {0 0 10 1.36 100 1.36 100.01 1.33 150 1.33 150.01 1.36 200 1.36} \
    [steps 0 {20 1 103 0 155 1} 200]

write_table sag_two_rows sag {time vdd code} {{0 1.98 15} {10e-6 1.20 15}}

# two samples at 2 us, as ngspice can write at a breakpoint
write_table sag_repeated_time sag {time vdd code} {
    {0 1.98 15} {2e-6 1.98 15} {2e-6 1.20 15} {4e-6 1.20 15} {6.5e-6 1.20 15} {8e-6 1.20 0}
}

sag_waveforms sag_none 100 {0 0 10 1.98 40 1.98 50 1.40 60 1.98 100 1.98} \
    [steps 0 {30 15} 100]

write_waveforms sag_one_row sag 0 2 {vdd code} {{0 1.98} {0 15}}
write_waveforms brownout_no_code brownout 100 2 {vdd refok} {
    {0 1.98 40 1.98 50 0.9 60 1.98 100 1.98}
    {0 1.98 100 1.98}
}

# code 1 on a plateau 1 mV either side of the first threshold
foreach {case plateau} {brownout_below 1.359 brownout_above 1.361} {
    write_waveforms $case brownout 260 2 {vdd code refok} [list \
        [list 0 1.98 100 1.98 100.01 $plateau 150 $plateau 150.01 0.9 200 0.9 210 1.98 260 1.98] \
        [steps 15 {103 0 120 1 140 0 215 15} 260] \
        {0 1.98 100 1.98 150 1.98 150.01 0 200 0 210 1.98 260 1.98}]
}

# enable, EN toggled as in the bench: low 150 to 250 us, 400 to 402 us, 552 to
# 572 us, 577 to 677 us and 687 to 689 us, with the supply at 1.82 V (ideal
# code 12) and READY at 1 V

set enable_vdd {0 0 10 1.82 840 1.82}
set enable_en [concat {0 0 10 1.82} [lrange [steps 1.82 {
    150 0 250 1.82 400 0 402 1.82 552 0 572 1.82 577 0 677 1.82 687 0 689 1.82
} 840] 2 end]]

# Supply current in nA over the last 100 us of a power-down ending at end,
# with a mean over its last 50 us of 19.503 nA (shape a) or 21.36 nA (shape b).
# Shape a reads 21 nA as a plain mean of the samples.
proc off_current {shape end} {
    set points(a) {-55 60 -45 40 -35 40 -34.99 10 0 10 1 7000}
    set points(b) {-77 30 -37 30 -17 14 0 14 1 7000}
    set result {}
    foreach {t value} $points($shape) {
        lappend result [expr {$end + $t}] $value
    }
    return $result
}

# Code and READY steps take 20 ns, so that each settling time ends on a sample
# 10 ns after a step's middle.
proc enable_case {case first second code ready {stop 840}} {
    global enable_vdd enable_en
    set current [concat {0 0 10 7000 150 7000} [off_current $first 250] \
        {552 7000 555 5 572 5 573 7000 577 7000} [off_current $second 677] [list $stop 7000]]
    set amperes {}
    foreach {t value} $current {
        lappend amperes $t [expr {$value * 1e-9}]
    }
    write_waveforms $case enable $stop 3 {vdd code ready en ivdd} [list $enable_vdd \
        [steps 0 $code $stop 0.02] [steps 0 $ready $stop 0.02] $enable_en $amperes]
}

# Wakes at 250, 402 and 689 us settle in 80.51, 58.51 and 120.51 us, and the
# swapped case exchanges the first and last wake and the two currents. Code 15
# (excess 3) comes while a wake settles and code 13 (excess 1) after it.
enable_case enable_wakes a b \
    {60.5 12 150.5 0 300.5 9 305.5 15 306.5 10 400.5 0 460.5 12 552.5 0 739.5 12 800.5 13 801.5 12} \
    {90.5 1 150.5 0 330.5 1 400.5 0 440.5 1 552.5 0 809.5 1}
enable_case enable_swapped b a \
    {60.5 12 150.5 0 270.5 12 280.5 13 281.5 12 400.5 0 460.5 12 552.5 0 720.5 9 725.5 15 726.5 10} \
    {90.5 1 150.5 0 370.5 1 400.5 0 440.5 1 552.5 0 769.5 1}

# the last wake never gets READY
enable_case enable_unsettled a b \
    {60.5 12 150.5 0 300.5 12 400.5 0 460.5 12 552.5 0 739.5 12} \
    {90.5 1 150.5 0 330.5 1 400.5 0 440.5 1 552.5 0}

# A power-up held high for 290 us, then wakes of 148 us and 50 us only. The
# power-down of 50 us is too short for the current figure.
write_waveforms enable_short_wake enable 650 3 {vdd code ready en ivdd} [list \
    {0 0 10 1.82 650 1.82} \
    [steps 0 {60.5 12 300.5 0 500.5 12 548.5 0} 650] \
    [steps 0 {90.5 1 300.5 0 530.5 1 548.5 0} 650] \
    [concat {0 0 10 1.82} [lrange [steps 1.82 {300 0 400 1.82 548 0 600 1.82} 650] 2 end]] \
    {0 0 10 7e-6 300 7e-6 301 1e-8 400 1e-8 401 7e-6 650 7e-6}]
write_waveforms enable_short_off enable 650 3 {vdd code ready en ivdd} [list \
    {0 0 10 1.82 650 1.82} \
    [steps 0 {60.5 12 300.5 0 400.5 12} 650] \
    [steps 0 {90.5 1 300.5 0 430.5 1} 650] \
    [concat {0 0 10 1.82} [lrange [steps 1.82 {300 0 350 1.82} 650] 2 end]] \
    {0 0 10 7e-6 300 7e-6 301 1e-8 350 1e-8 351 7e-6 650 7e-6}]
write_waveforms enable_no_current enable 650 3 {vdd code ready en} [list \
    {0 0 10 1.82 650 1.82} \
    [steps 0 {60.5 12 300.5 0 500.5 12} 650] \
    [steps 0 {90.5 1 300.5 0 530.5 1} 650] \
    [concat {0 0 10 1.82} [lrange [steps 1.82 {300 0 400 1.82} 650] 2 end]]]
write_text enable_empty enable ""

# alert, THR = 7, the supply down at 0.25 mV/us from 1.625 V at 210 us to
# 1.585 V at 370 us and back up from 1.625 V at 380 us

set alert_vdd {0 0 10 1.70 200 1.70 210 1.625 370 1.585 380 1.625 540 1.665 550 1.665}
set alert_code [steps 0 {120.5 9 211.5 7 312.4 6 378.5 7 442.8 8} 550]
proc alert_case {case alert ready} {
    global alert_vdd alert_code
    write_waveforms $case alert 550 1 {vdd code alert ready} \
        [list $alert_vdd $alert_code [steps 0 $alert 550] [steps 0 $ready 550]]
}

# ALERT rises at 312.4 us (1.5994 V) and falls at 442.8 us (1.6407 V), after
# a rise with READY low at power-up
alert_case alert_sweep {5.5 1 125.5 0 312.4 1 442.8 0} {120.5 1}

# The same edges among flicker and among edges with READY low, on both sides
# of the minimum.
alert_case alert_flicker \
    {5.5 1 125.5 0 300.5 1 303.5 0 312.4 1 338.5 0 345.5 1 425.5 0 428.5 1 442.8 0 445.5 1 447.5 0} \
    {120.5 1 340.5 0 355.5 1 420.5 0 432.5 1}

alert_case alert_no_rise {5.5 1 442.8 0} {120.5 1}
alert_case alert_no_fall {5.5 1 125.5 0 312.4 1} {120.5 1}
alert_case alert_no_ready {5.5 1} {}
write_waveforms alert_no_minimum alert 550 1 {vdd code alert ready} [list \
    {0 0 10 1.5 550 1.7} [steps 0 {120.5 4} 550] [steps 0 {5.5 1 125.5 0} 550] [steps 0 {120.5 1} 550]]
write_waveforms alert_no_column alert 550 1 {vdd code ready} \
    [list $alert_vdd $alert_code [steps 0 {120.5 1} 550]]
write_text alert_empty alert ""

# tempco

proc tempco_case {case temperatures taps} {
    write_table $case tempco {temp-sweep tap15} [lmap t $temperatures v $taps {list $t $v}]
}
set degrees {0 10 20 30 40 50 60 70}
set taps {0.6412 0.6404 0.6396 0.6388 0.6400 0.6400 0.6400 0.6400}
tempco_case tempco_high_first $degrees $taps
tempco_case tempco_high_last $degrees [lreverse $taps]
tempco_case tempco_falling [lreverse $degrees] $taps
tempco_case tempco_two_points {0 70} {0.6400 0.6410}
tempco_case tempco_three_points {20 55 90} {0.6400 0.6388 0.6412}
tempco_case tempco_dead {0 35 70} {0 0 0}
tempco_case tempco_no_sweep {25 25 25} {0.6400 0.6388 0.6412}
write_table tempco_no_temperature tempco {v-sweep tap15} {{0 0.6400} {10 0.6404} {20 0.6396}}

# line

set volts {1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95 2.00}
set taps {0.6375 0.6380 0.6390 0.6392 0.6394 0.6396 0.6398 0.6400 0.6402 0.6404 0.6406 0.6410 0.6415 0.6420 0.6440}
proc line_case {case volts taps} {
    write_table $case line {v-sweep vdd tap15} [lmap v $volts tap $taps {list $v $v $tap}]
}
line_case line_ok $volts $taps
line_case line_falling [lreverse $volts] [lreverse $taps]
line_case line_short [lrange $volts 0 end-2] [lrange $taps 0 end-2]

# volts lost in the supply resistor at both ends, tap15 linear in vdd
proc resistor_rows {loss} {
    set rows {}
    for {set i 0} {$i <= 68} {incr i} {
        set supply [expr {1.30 + 0.01 * $i}]
        set node [expr {$supply - $loss}]
        lappend rows [list $supply $node [expr {0.6400 + 0.01 * ($node - 1.30)}]]
    }
    return $rows
}
write_table line_resistor line {v-sweep vdd tap15} [resistor_rows 80e-6]
write_table line_resistor_falling line {v-sweep vdd tap15} [lreverse [resistor_rows 80e-6]]
write_table line_resistor_inside line {v-sweep vdd tap15} [resistor_rows 0.8e-3]
write_table line_resistor_outside line {v-sweep vdd tap15} [resistor_rows 1.2e-3]
write_table line_vnames line {v-sweep v(vdd) v(tap15)} [lmap v $volts tap $taps {list $v $v $tap}]

# dropout, tap15 and refok piecewise linear in vdd, sampled every 10 mV
# from 1.50 V down to 0.70 V

proc dropout_case {case names order tap refok} {
    set rows {}
    for {set i 0} {$i <= 80} {incr i} {
        set volts [expr {1.50 - 0.01 * $i}]
        set row [list $volts [pwl $tap $volts] [pwl $refok $volts]]
        if {[llength $names] == 4} {
            set row [linsert $row 0 $volts]
        }
        lappend rows $row
    }
    if {$order eq "rising"} {
        set rows [lreverse $rows]
    }
    write_table $case dropout $names $rows
}
set names {v-sweep vdd tap15 refok}
set tap {0.70 0.2 0.80 0.5 0.90 0.630 1.00 0.639 1.20 0.641 1.50 0.640}
set refok {0.91 0 0.93 0.93 1.50 1.50}
dropout_case dropout_ok $names falling $tap $refok
dropout_case dropout_rising {vdd tap15 refok} rising $tap $refok
dropout_case dropout_late $names falling $tap {0.83 0 0.85 0.85 1.50 1.50}
dropout_case dropout_refok_low $names falling $tap {0.91 0 0.93 0.93 1.40 1.40 1.41 0 1.50 0}
dropout_case dropout_refok_top $names falling $tap {0.70 0 1.49 0 1.50 1.50}
dropout_case dropout_refok_high $names falling $tap {0.70 0.70 1.50 1.50}
dropout_case dropout_shallow $names falling {0.70 0.591 0.715 0.600 1.50 0.600} $refok
dropout_case dropout_dead $names falling {0.70 0.5 1.50 0.55} $refok
write_table dropout_two_rows dropout $names {{1.5 1.5 0.64 1.5} {0.7 0.7 0.2 0}}
write_table dropout_one_row dropout $names {{1.5 1.5 0.64 1.5}}
write_table dropout_no_sweep dropout $names {{1.5 1.5 0.64 1.5} {1.5 1.5 0.64 1.5}}
write_table dropout_no_tap dropout {v-sweep vdd tap14 refok} {{1.5 1.5 0.64 1.5} {1.4 1.4 0.64 1.4}}

# loop, one pole and a pure delay, phase wrapped as ngspice prints it, and an
# optional high-pass corner that starts the gain below 0 dB

proc loop_case {case gain pole delay {corner {}}} {
    set rows {}
    for {set i 0} {$i <= 140} {incr i} {
        set hertz [expr {10.0 ** ($i / 20.0)}]
        set decibels [expr {20.0 * log10($gain) - 10.0 * log10(1.0 + ($hertz / $pole) ** 2)}]
        set degrees [expr {-atan($hertz / $pole) * 180.0 / acos(-1) - 360.0 * $hertz * $delay}]
        if {$corner ne ""} {
            set ratio [expr {$hertz / $corner}]
            set decibels [expr {$decibels + 20.0 * log10($ratio) - 10.0 * log10(1.0 + $ratio ** 2)}]
            set degrees [expr {$degrees + 90.0 - atan($ratio) * 180.0 / acos(-1)}]
        }
        set degrees [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
        lappend rows [list $hertz $decibels $degrees]
    }
    write_table $case loop {frequency gain_db phase_deg} $rows
}
loop_case loop_pole_delay 1000.0 1e3 100e-9
loop_case loop_unstable 1000.0 1e3 500e-9
loop_case loop_one_pole 1500.0 1e3 0.0
loop_case loop_low 100.0 1e4 0.0 1e4
loop_case loop_never 1000.0 1e8 0.0

# Loop gain and phase are piecewise linear in log frequency. Gain samples 1 dB
# or more from 0 dB are moved 0.3 dB up and down in turn, so that only a
# true sign change reads as a crossing. The gain crosses 0 dB at 1 kHz, rises
# again at 10^4.6 Hz and falls at 10^5.4 Hz, each on a sample.

proc loop_lines {case gain phase} {
    set rows {}
    for {set i 0} {$i <= 140} {incr i} {
        set decade [expr {$i / 20.0}]
        set decibels [pwl $gain $decade]
        if {abs($decibels) >= 1.0} {
            set decibels [expr {$decibels + ($i % 2 ? -0.3 : 0.3)}]
        } elseif {abs($decibels) < 1e-9} {
            set decibels 0.0
        }
        set degrees [pwl $phase $decade]
        set degrees [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
        lappend rows [list [expr {10.0 ** $decade}] $decibels $degrees]
    }
    write_table $case loop {frequency gain_db phase_deg} $rows
}
set gain {0 60 3.5 -10 4 -12 4.8 4 5.7 -2 7 -30}
loop_lines loop_worst_last $gain {0 -5 3 -84.3 4 -120 5 -160 5.4 -171.4 7 -260}
loop_lines loop_worst_first $gain {0 -5 3 -171.4 4 -150 5 -100 5.4 -84.3 7 -120}
loop_lines loop_worst_rising $gain {0 -5 3 -84.3 4 -170 5 -180 5.4 -150 7 -200}
loop_lines loop_first_interval {0 0.5 0.05 -0.5 7 -100} {0 -10 7 -80}
loop_lines loop_last_interval {0 60 6.95 0.5 7 -0.5} {0 -10 7 -170}
write_table loop_backwards loop {frequency gain_db phase_deg} {{1e3 10 -90} {1e2 20 -80}}
write_table loop_repeated loop {frequency gain_db phase_deg} {{1e2 20 -80} {1e2 10 -90}}
write_table loop_one_row loop {frequency gain_db phase_deg} {{1e2 20 -80}}
write_table loop_no_phase loop {frequency gain_db} {{1e2 20} {1e3 10}}

# garbled input

set header " time            vdd             code            refok\n"
set good " 0.00000000e+00  1.30000000e+00  0.00000000e+00  1.30000000e+00
 1.00000000e-05  1.50000000e+00  4.00000000e+00  1.50000000e+00
 2.00000000e-05  1.98000000e+00  1.50000000e+01  1.98000000e+00
 3.00000000e-05  1.50000000e+00  4.00000000e+00  1.50000000e+00
 4.00000000e-05  1.30000000e+00  0.00000000e+00  1.30000000e+00
"
write_text error_missing_column transfer [string map {code cod} $header]$good
# a letter O stands in for a zero
write_text error_non_numeric transfer $header[string map {4.00000000e+00 4.0000000Oe+00} $good]
write_text error_nan_field transfer $header[string map {1.50000000e+01 nan} $good]
write_text error_ragged transfer $header[string map {" 1.98000000e+00\n" \n} $good]
write_text error_few_rows transfer $header[join [lrange [split $good \n] 0 1] \n]\n
write_text error_header_only transfer $header
write_text error_empty transfer ""
write_text error_falling_sweep transfer $header[join [lrange [split $good \n] 2 end] \n]
write_text error_no_sweep transfer $header[join [lrange [split $good \n] 0 2] \n]\n
write_text error_time_backwards ramp $header[string map {1.00000000e-05 -1.00000000e-05} $good]
write_waveforms error_no_ramp ramp 100 10 {vdd code refok} {{0 1.8 100 1.8} {0 15 100 15} {0 1.8 100 1.8}}

# model fit

# The comparator input ramps 20 mV up and back at 2 mV/us, and the output
# switches 1.2 mV above the 0.45 V tap going up and 0.8 mV above it coming
# down, so the offset is 1.0 mV.
proc offset_case {case up down} {
    set rise [expr {($up - 0.44) / 0.002}]
    set fall [expr {10.0 + (0.46 - $down) / 0.002}]
    set out [steps 0 [list $rise 1.36 $fall 0] 20]
    write_waveforms $case offset 20 0.5 {vdd sense tap out} \
        [list {0 1.36 20 1.36} {0 0.44 10 0.46 20 0.44} {0 0.45 20 0.45} $out]
}
offset_case model_offset 0.4512 0.4508
offset_case model_offset_negative 0.4492 0.4488
set out [steps 0 {5.6 1.36} 20]
write_waveforms model_offset_stuck offset 20 0.5 {vdd sense tap out} \
    [list {0 1.36 20 1.36} {0 0.44 10 0.46 20 0.44} {0 0.45 20 0.45} $out]
write_waveforms model_offset_no_output offset 20 0.5 {vdd sense tap} \
    {{0 1.36 20 1.36} {0 0.44 10 0.46 20 0.44} {0 0.45 20 0.45}}

# Dc sweep from 2.0 V to 0.4 V in 5 mV steps. The divider is exactly a third,
# tap k sits at a third of (threshold k + k mV) with a slope of (15 - k)/14
# mV/V about that threshold, and every tap scales down linearly from 0.9 V to
# zero at 0.4 V. REFOK is at half the supply exactly at 1.165 V.
proc reference_rows {columns} {
    set rows {}
    for {set i 0} {$i <= 320} {incr i} {
        set volts [expr {2.0 - 0.005 * $i}]
        set scale [expr {$volts >= 0.9 ? 1.0 : ($volts - 0.4) / 0.5}]
        set refok [expr {$volts > 1.16501 ? $volts : ($volts > 1.16499 ? $volts / 2.0 : 0.0)}]
        set row [list $volts [expr {$volts / 3.0}] $refok]
        for {set k 1} {$k <= 15} {incr k} {
            set centre [expr {[threshold $k] + 0.001 * $k}]
            set slope [expr {0.001 * (15 - $k) / 14.0}]
            lappend row [expr {$scale * ($centre / 3.0 + $slope * ($volts - $centre))}]
        }
        lappend rows [lrange $row 0 [expr {[llength $columns] - 1}]]
    }
    return $rows
}
set columns {vdd div refok}
for {set k 1} {$k <= 15} {incr k} {
    lappend columns tap$k
}
write_table model_reference reference $columns [reference_rows $columns]
write_table model_reference_rising reference $columns [lreverse [reference_rows $columns]]
write_table model_reference_no_tap reference [lrange $columns 0 end-1] [reference_rows [lrange $columns 0 end-1]]

# Power-up to 1.61 V in 10 us with REFOK at 45 us, after a glitch that
# follows the supply near 0.08 V, then a supply step at
# 160 us and back at 180 us. The sense node moves 20 mV in 2 us each way
# from 0.53 V, about tap 8 at 0.5467 V, and the comparator output follows the 1 mV
# offset crossing by 0.8 us rising and 0.4 us falling.
proc timing_case {case rise fall} {
    set crossing_up [expr {160.0 + (0.5477 - 0.53) / 0.01}]
    set crossing_down [expr {180.0 + (0.55 - 0.5477) / 0.01}]
    set therm [steps 0 [list [expr {$crossing_up + $rise}] 1.67 [expr {$crossing_down + $fall}] 0] 200]
    write_waveforms $case sense 200 1 {vdd refok sense tap8 therm8} [list \
        {0 0 10 1.61 160 1.61 160.01 1.67 180 1.67 180.01 1.61 200 1.61} \
        {0 0 0.5 0.0805 0.6 0 44.995 0 45.005 1.61 200 1.61} \
        {0 0 10 0.53 160 0.53 162 0.55 180 0.55 182 0.53 200 0.53} \
        {0 0 10 0.5467 200 0.5467} \
        $therm]
}
timing_case model_timing 0.8 0.4
timing_case model_timing_early 0.8 -0.1

# The supply sweeps from 1.30 V to 1.98 V and back at 1 mV/us. Comparator k
# switches 2 mV above its transition going up and 2 mV below it coming down.
# The transistor transitions are the nominal thresholds, and the model's lie
# (k - 8) / 2 mV away. In model_sweep_stuck comparator 12 never switches back.
proc sweep_therm {case offsets stuck} {
    set waveforms [list {0 1.30 680 1.98 1360 1.30}]
    set names vdd
    for {set k 1} {$k <= 15} {incr k} {
        set transition [expr {[threshold $k] + [lindex $offsets $k-1] / 1000.0}]
        set up [expr {($transition + 0.002 - 1.30) / 0.001}]
        set down [expr {680.0 + (1.98 - ($transition - 0.002)) / 0.001}]
        set changes [list $up 1]
        if {$k != $stuck} {
            lappend changes $down 0
        }
        set points [steps 0 $changes 1360]
        # outputs swing to the supply
        set volts {}
        foreach {t level} $points {
            lappend volts $t [expr {$level * ($t <= 680 ? 1.30 + 0.001 * $t : 1.98 - 0.001 * ($t - 680))}]
        }
        lappend waveforms $volts
        lappend names therm$k
    }
    write_waveforms $case sweep 1360 1 $names $waveforms
}
set nominal [lrepeat 15 0.0]
set shifted {}
for {set k 1} {$k <= 15} {incr k} {
    lappend shifted [expr {($k - 8) / 2.0}]
}
sweep_therm model_sweep_transistors $nominal 0
sweep_therm model_sweep_model $shifted 0
sweep_therm model_sweep_stuck $nominal 12
