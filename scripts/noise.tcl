set cells {lands_ref lands_startup lands_bias lands_div lands_cmp}
set folder build/records/noise_tt_nom_27

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

# a failed analysis leaves print all on the plot before it, so old outputs
# go first and any aborted analysis voids the record
file delete {*}[glob -nocomplain $folder/noise_*.txt]
if {[catch {exec tclsh scripts/records.tcl benches/records/noise.sp tt nom 27 {*}$cells} figures]} {
    fail $figures
}
set channel [open $folder/run.log r]
set log [read $channel]
close $channel
if {[regexp -line {^.*(aborted|Error).*$} $log line]} {
    fail "$folder/run.log: $line"
}

# noise2 of one analysis: the total and each device's integrated noise, in V
proc read_noise {name prefix} {
    global folder
    set path $folder/noise_$name.txt
    if {![file readable $path]} {
        fail "no $path, see $folder/run.log"
    }
    set channel [open $path r]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[regexp "^${prefix}noise_total(\\S*) = (\\S+)$" $line -> generator value]} {
            dict set values $generator $value
        }
    }
    close $channel
    if {![dict exists $values ""]} {
        fail "$path holds no ${prefix}noise_total"
    }

    # a device's total is the name that its generators extend
    set devices {}
    foreach generator [dict keys $values] {
        foreach separator {. _} {
            set parent [string range $generator 0 [expr {[string last $separator $generator] - 1}]]
            if {$parent ne "" && [dict exists $values $parent]} {
                dict set devices [string range $parent 1 end] [dict get $values $parent]
            }
        }
    }
    return [list [dict get $values ""] $devices]
}

proc squares {devices pattern} {
    set sum 0.0
    dict for {device value} $devices {
        if {[string match $pattern $device]} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    return $sum
}

# the poly resistors' flicker generators, which the kit leaves at zero
proc flicker {name} {
    global folder
    set channel [open $folder/noise_$name.txt r]
    set sum 0.0
    foreach line [split [read $channel] \n] {
        if {[regexp {^onoise_total_r\.\S+_1overf = (\S+)$} $line -> value]} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    close $channel
    return [expr {sqrt($sum)}]
}

proc largest {devices count} {
    set ranked [lsort -real -decreasing -stride 2 -index 1 $devices]
    set names {}
    foreach {device value} [lrange $ranked 0 [expr {2 * $count - 1}]] {
        regsub {^[mqr]\.} $device {} device
        regsub {\.[mq]sky130_fd_pr__\S+$} $device {} device
        lappend names "$device [format %.0f [expr {$value * 1e6}]] uV"
    }
    return [join $names {, }]
}

proc uv {value} {
    return [format %.1f [expr {$value * 1e6}]]
}

proc share {part total} {
    return [format %.1f [expr {100.0 * $part / ($total * $total)}]]
}

puts $figures
puts "# rms noise over 1 Hz to 1 MHz, shares in power. The comparators run continuously and the\
    encoder samples them at 1 MHz, so noise up to the clock frequency reaches the code, while\
    noise below 1 Hz is indistinguishable from drift."
foreach {figure name prefix} {
    tap1 tap1 o
    tap15 tap15 o
    cmp1 cmp1 i
    cmp15 cmp15 i
    div div o
    vdd1 trip1 i
    vdd15 trip15 i
} {
    lassign [read_noise $name $prefix] total($figure) devices($figure)
    set resistors($figure) [squares $devices($figure) r.*]
}
foreach k {1 15} {
    set own [squares $devices(cmp$k) *.xcmp$k.*]
    if {![regexp "cmp${k}_gain_db = (\\S+)" $figures -> gain]} {
        fail "no gain of comparator $k in $folder/run.log"
    }
    set gain [expr {pow(10, $gain / 20.0)}]
    lassign [read_noise cmp$k o] output
    set band_limited($k) [expr {$output / $gain}]
    set own_devices($k) [expr {sqrt($own)}]
}

foreach k {1 15} {
    puts "# largest at tap $k: [largest $devices(tap$k) 3]"
    puts "tap${k}_noise_uv = [uv $total(tap$k)]"
    puts "tap${k}_resistor_noise_uv = [uv [expr {sqrt($resistors(tap$k))}]]"
    puts "tap${k}_resistor_share_pct = [share $resistors(tap$k) $total(tap$k)]"
}
foreach k {1 15} {
    puts "# comparator at tap $k, input-referred; own devices are its OTA and stages alone,\
        and the OTA band figure is the noise at its output over its low-frequency gain"
    puts "# largest: [largest $devices(cmp$k) 3]"
    puts "cmp${k}_input_noise_uv = [uv $total(cmp$k)]"
    puts "cmp${k}_own_devices_uv = [uv $own_devices($k)]"
    puts "cmp${k}_ota_band_uv = [uv $band_limited($k)]"
}
puts "# largest at the divider: [largest $devices(div) 3]"
puts "div_noise_uv = [uv $total(div)]"
puts "div_resistor_share_pct = [share $resistors(div) $total(div)]"
set poly_flicker [expr {max([flicker tap1], [flicker tap15], [flicker div])}]
if {$poly_flicker == 0.0 && $resistors(div) > 0.0} {
    puts "# the res_high_po model makes thermal noise only; its flicker generators are zero"
}
puts "resistor_flicker_uv = [uv $poly_flicker]"

puts "# threshold noise referred to VDD, three times the root sum of squares of tap, comparator and divider"
foreach k {1 15} {
    set sum [expr {$total(tap$k) ** 2 + $total(cmp$k) ** 2 + $total(div) ** 2}]
    set poly [expr {$resistors(tap$k) + $resistors(cmp$k) + $resistors(div)}]
    puts "threshold${k}_vdd_noise_mv = [format %.3f [expr {3e3 * sqrt($sum)}]]"
    puts "threshold${k}_resistor_share_pct = [share $poly [expr {sqrt($sum)}]]"
}
puts "# the same from one analysis, comparator sensing the divider at its trip point, referred to vsupply"
foreach k {1 15} {
    puts "# largest: [largest $devices(vdd$k) 3]"
    puts "threshold${k}_path_noise_mv = [format %.3f [expr {1e3 * $total(vdd$k)}]]"
    puts "threshold${k}_path_resistor_share_pct = [share $resistors(vdd$k) $total(vdd$k)]"
}
