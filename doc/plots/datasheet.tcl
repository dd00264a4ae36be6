set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set runs build/datasheet
set tclsh [info nameofexecutable]
set work $runs/plots
set thresholds {}
for {set k 1} {$k <= 15} {incr k} {
    lappend thresholds [expr {1.36 + 0.04 * ($k - 1)}]
}

source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing or unreadable: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# wrdata table with a header line of vector names, returned as rows of the
# named columns
proc read_table {path names} {
    set lines [split [string trim [read_file $path]] \n]
    set header [lindex $lines 0]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no column $name (header: $header)"
        }
        lappend indices $index
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach index $indices {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                fail "$path: unreadable value '$value' in line '$line'"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] data rows"
    }
    return $rows
}

# the run's own netlist tells whether the drawn core was simulated
proc netlists {folder} {
    if {[regexp -line {^\* lands_ref, extracted} [read_file $folder/cells.spice]]} {
        return "lands_ref extracted, other blocks schematic"
    }
    return "all blocks schematic"
}

proc run_folder {bench name} {
    set folder $::runs/$bench/spec/$bench/$name
    if {![file isdirectory $folder]} {
        fail "no run folder $folder; run 'tclsh doc/plots/datasheet.tcl run' first"
    }
    return $folder
}

proc gnuplot {name script} {
    global work
    write_file $work/$name.gp $script
    if {[catch {exec gnuplot $work/$name.gp 2>@1} message]} {
        fail "gnuplot failed on $work/$name.gp: $message"
    }
}

proc terminal {png title} {
    return [string cat \
        "set terminal pngcairo size 800,500 background rgb 'white' font 'DejaVu Sans,10' noenhanced\n" \
        "set output '$png'\n" \
        "set title \"$title\"\n" \
        "set grid lc rgb '#dddddd'\n"]
}

proc check_size {png} {
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    if {[file size $png] > 100000} {
        fail "$png is [file size $png] bytes, over 100 kB"
    }
    puts "datasheet: $png ([file size $png] bytes)"
}

# benches
# two streams side by side keep four runs at most: transfer on one core, the
# others one after another on three
proc run_benches {} {
    global runs
    file mkdir $runs
    set streams {
        {{transfer --corner tt --at temp=27 -j 1}}
        {{ramp --corner tt --at vdd=1.3,1.98 -j 3}
         {tempco --corner tt,ss_cold,ff_hot --at vdd=1.36,1.98 -j 3}
         {current --corner tt --at vdd=1.3,1.4,1.5,1.6,1.7,1.8,1.9,1.98 -j 3}
         {enable --corner tt -j 3}}
    }
    set ::running 0
    foreach stream $streams {
        set commands {}
        foreach command $stream {
            set bench [lindex $command 0]
            lappend commands "signoff sim signoff/lands.toml $command --samples 0 --out $runs/$bench\
                > $runs/$bench.log 2>&1 || echo 'signoff sim $bench exited non-zero, see $runs/$bench.log'"
        }
        set channel [open "|sh -c [list [join $commands {; }]] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list stream_output $channel]
        incr ::running
        puts "datasheet: started [join [lmap command $stream {lindex $command 0}] {, }]"
    }
    while {$::running > 0} {
        vwait ::running
    }
}

proc stream_output {channel} {
    puts -nonewline [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr ::running -1
    }
}

# transfer
proc plot_transfer {folder} {
    global work thresholds
    set run [run_folder transfer tt_temp_27.0]
    set rows [read_table $run/transfer.dat {time vdd code}]

    # the sweep turns at its highest supply, found as the transfer row finds it
    set turn [measure::peak [dict create path $run/transfer.dat] [lmap row $rows {lindex $row 1}] vdd]
    set up {}
    foreach row [lrange $rows 0 $turn] {
        lassign $row time vdd code
        append up "$vdd $code\n"
    }
    set down {}
    foreach row [lrange $rows $turn+1 end] {
        lassign $row time vdd code
        append down "$vdd $code\n"
    }
    if {$up eq "" || $down eq ""} {
        fail "$run/transfer.dat lacks the up or the down sweep"
    }
    set ideal "1.30 0\n"
    set code 0
    foreach threshold $thresholds {
        append ideal "$threshold $code\n"
        incr code
        append ideal "$threshold $code\n"
    }
    append ideal "1.98 15\n"
    write_file $work/transfer_up.txt $up
    write_file $work/transfer_down.txt $down
    write_file $work/transfer_ideal.txt $ideal

    set png $folder/transfer.png
    set title "CODE against VDD, swept 1.3 V to 1.98 V and back at 2 mV/us\\ntransfer bench, corner tt, 27 C, [netlists $run]"
    gnuplot transfer [string cat [terminal $png $title] "
set xlabel 'VDD (V)'
set ylabel 'CODE'
set xrange \[1.3:1.98\]
set yrange \[-0.5:15.5\]
set ytics 0, 1, 15
set xtics 1.3, 0.04, 1.98 rotate by 45 right
set key top left
plot '$work/transfer_ideal.txt' with lines lw 1 lc rgb '#999999' title 'ideal code (thresholds 1.36 V + 40 mV steps)', \\
     '$work/transfer_up.txt' with lines lw 2 lc rgb '#1f77b4' title 'VDD rising', \\
     '$work/transfer_down.txt' with lines lw 2 dt 2 lc rgb '#d62728' title 'VDD falling'
"]
    check_size $png
}

# threshold errors
proc plot_threshold_temperature {record folder} {
    global work
    set text [read_file $record]
    set corners {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 17} {
            fail "$record: expected corner, temperature and 15 errors, got '$line'"
        }
        set corner [lindex $line 0]
        set numbers [lrange $line 1 end]
        foreach value $numbers {
            if {![string is double -strict $value]} {
                fail "$record: unreadable value '$value' in '$line'"
            }
        }
        set worst 0.0
        foreach error [lrange $numbers 1 end] {
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        dict lappend points $corner "[lindex $numbers 0] $worst"
    }
    if {[llength $corners] == 0} {
        fail "$record holds no data lines"
    }

    set colours {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
    set plots {}
    foreach corner $corners {
        set sorted [lsort -real -index 0 [dict get $points $corner]]
        write_file $work/threshold_$corner.txt "[join $sorted \n]\n"
        set colour [expr {[dict exists $colours $corner] ? [dict get $colours $corner] : "#7f7f7f"}]
        lappend plots "'$work/threshold_$corner.txt' with linespoints lw 2 pt 7 lc rgb '$colour' title '$corner'"
    }
    set png $folder/threshold_temperature.png
    set title "Worst threshold error of the fifteen (largest magnitude, sign kept) against temperature\\nmodel fitted at each corner and temperature ([file tail $record], make thresholds), lands_ref extracted"
    gnuplot threshold_temperature [string cat [terminal $png $title] "
set xlabel 'Temperature (C)'
set ylabel 'Transition minus nominal, referred to VDD (mV)'
set key top left
plot [join $plots {, }], 0 with lines lc rgb '#999999' notitle
"]
    check_size $png
}

# tap 15 over temperature
proc plot_tap15_temperature {folder} {
    global work
    set colours {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
    set plots {}
    foreach corner {tt ss_cold ff_hot} {
        foreach vdd {1.98 1.36} {
            set run [run_folder tempco ${corner}_vdd_$vdd]
            set data ""
            foreach row [read_table $run/tempco.dat {temp-sweep tap15}] {
                lassign $row temp tap
                append data "$temp [expr {$tap * 1e3}]\n"
            }
            write_file $work/tap15_${corner}_$vdd.txt $data
            set dash [expr {$vdd == 1.98 ? 1 : 2}]
            lappend plots "'$work/tap15_${corner}_$vdd.txt' with linespoints lw 2 pt 7 ps 0.6 dt $dash\
                lc rgb '[dict get $colours $corner]' title '$corner, VDD = $vdd V'"
            set netlist [netlists $run]
        }
    }
    set png $folder/tap15_temperature.png
    set title "Tap 15 (nominal 640 mV) against temperature, DC sweep 0 C to 70 C at VDD = 1.36 V and 1.98 V\\ntempco bench, corners tt, ss_cold (high R), ff_hot (low R), $netlist"
    gnuplot tap15_temperature [string cat [terminal $png $title] "
set xlabel 'Temperature (C)'
set ylabel 'Tap 15 (mV)'
set xrange \[0:70\]
set key bottom right
plot [join $plots {, }]
"]
    check_size $png
}

# power-up
proc plot_powerup {folder} {
    global work
    set plots_top {}
    set plots_bottom {}
    set colours {1.98 #1f77b4 1.3 #ff7f0e}
    foreach vdd {1.98 1.3} {
        set run [run_folder ramp tt_vdd_$vdd]
        set data ""
        foreach row [read_table $run/ramp.dat {time vdd code refok}] {
            lassign $row time supply code refok
            append data "[expr {$time * 1e6}] $supply $code $refok\n"
        }
        write_file $work/powerup_$vdd.txt $data
        set colour [dict get $colours $vdd]
        lappend plots_top "'$work/powerup_$vdd.txt' using 1:2 with lines lw 2 lc rgb '$colour' title 'VDD, to $vdd V'"
        lappend plots_top "'$work/powerup_$vdd.txt' using 1:4 with lines lw 1 dt 2 lc rgb '$colour' title 'REFOK, to $vdd V'"
        set label "CODE, to $vdd V"
        if {$vdd < [lindex $::thresholds 0]} {
            append label " (below 1.36 V)"
        }
        lappend plots_bottom "'$work/powerup_$vdd.txt' using 1:3 with lines lw 2 lc rgb '$colour' title '$label'"
        set netlist [netlists $run]
    }
    set png $folder/powerup.png
    set title "Power-up in 10 us, sag to 0.6 V at 250 us and recovery\\nramp bench, corner tt, 27 C, VDD = 1.98 V and 1.3 V, $netlist"
    gnuplot powerup [string cat [terminal $png $title] "
set multiplot layout 2,1
set lmargin 10
set rmargin 28
set xrange \[0:570\]
set format x ''
set ylabel 'VDD, REFOK (V)'
set yrange \[-0.1:2.2\]
set key outside right center
plot [join $plots_top {, }]
unset title
set format x '%g'
set xlabel 'Time (us)'
set ylabel 'CODE'
set yrange \[-0.5:15.5\]
set ytics 0, 5, 15
plot [join $plots_bottom {, }]
unset multiplot
"]
    check_size $png
}

# supply current
# ivdd_ua is nan where the triangles cross no threshold (1.3 V at tt), so
# such points take the bench's mean current and are drawn apart
proc plot_current {folder} {
    global work
    set converting ""
    set idle ""
    foreach vdd {1.3 1.4 1.5 1.6 1.7 1.8 1.9 1.98} {
        set run [run_folder current tt_vdd_$vdd]
        set log [read_file $run/run.log]
        if {[regexp -line {^ivdd_ua = (\S+)} $log -> current] && [finite $current]} {
            append converting "$vdd $current\n"
        } elseif {[regexp -line {^supply_current\s+=\s+(\S+)} $log -> current] && [finite $current]} {
            append idle "$vdd [expr {-$current * 1e6}]\n"
        } else {
            fail "$run/run.log gives no supply current"
        }
        set netlist [netlists $run]
    }
    if {$converting eq ""} {
        fail "no current run crossed a threshold"
    }
    write_file $work/current.txt $converting
    set plots [list "'$work/current.txt' with linespoints lw 2 pt 7 lc rgb '#1f77b4' title 'converting, thresholds crossed'"]
    if {$idle ne ""} {
        write_file $work/current_idle.txt $idle
        lappend plots "'$work/current_idle.txt' with points pt 6 ps 1.5 lc rgb '#1f77b4' title 'no threshold crossed'"
    }
    set png $folder/current.png
    set title "Mean analog supply current, 200 us to 800 us, VDD with +-60 mV triangles\\ncurrent bench, corner tt, 27 C, VDD = 1.3 V to 1.98 V, $netlist"
    gnuplot current [string cat [terminal $png $title] "
set xlabel 'VDD (V)'
set ylabel 'Supply current (uA)'
set xrange \[1.28:2.0\]
set yrange \[0:*\]
set key bottom right
plot [join $plots {, }]
"]
    check_size $png
}

# average supply current against the enable period, from the enable bench's
# first wake and first power-down (scripts/duty.tcl)
proc plot_duty {folder} {
    global work tclsh
    set colours {1.3 #2ca02c 1.82 #1f77b4 1.98 #d62728}
    set plots {}
    foreach {vdd name} {1.3 tt_vdd_1.3 1.82 tt 1.98 tt_vdd_1.98} {
        set run [run_folder enable $name]
        if {[catch {exec $tclsh scripts/duty.tcl $run/enable.dat 2>@1} output]} {
            fail "scripts/duty.tcl on $run/enable.dat: $output"
        }
        write_file $work/duty_$name.txt "$output\n"
        foreach label {settle_us wake_charge_pc on_current_na off_current_na} {
            if {![regexp -line "^# $label = (\\S+)" $output -> value]} {
                fail "scripts/duty.tcl gave no $label for $run"
            }
            set figure($label) $value
        }
        puts "datasheet: duty at $vdd V: settle $figure(settle_us) us, wake charge $figure(wake_charge_pc) pC,\
            converting $figure(on_current_na) nA, off $figure(off_current_na) nA"
        set colour [dict get $colours $vdd]
        lappend plots "'$work/duty_$name.txt' using (\$1/1000):(\$2/1000) with lines lw 2 lc rgb '$colour' title 'VDD = $vdd V'"
        set netlist [netlists $run]
    }
    set png $folder/duty.png
    set title "Mean supply current with EN high for the wake-up and ten conversions in each period\\nenable bench, corner tt, 27 C, first wake and first power-down, $netlist"
    gnuplot duty [string cat [terminal $png $title] "
set xlabel 'Enable period (ms)'
set ylabel 'Mean supply current (uA)'
set logscale xy
set format y '%g'
set key top right
plot [join $plots {, }]
"]
    check_size $png
}

proc finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

lassign $argv mode record folder
switch -- $mode {
    run {
        run_benches
    }
    plot {
        if {[llength $argv] != 3} {
            fail "usage: tclsh doc/plots/datasheet.tcl plot THRESHOLD_RECORD FOLDER"
        }
        if {[auto_execok gnuplot] eq ""} {
            fail "gnuplot is not installed (Debian package gnuplot-nox)"
        }
        file mkdir $work $folder
        plot_transfer $folder
        plot_tap15_temperature $folder
        plot_powerup $folder
        plot_current $folder
        plot_duty $folder
        if {![file exists $record]} {
            fail "threshold record $record is missing (make thresholds), so threshold_temperature.png is not drawn"
        }
        plot_threshold_temperature $record $folder
    }
    default {
        fail "usage: tclsh doc/plots/datasheet.tcl run | plot THRESHOLD_RECORD FOLDER"
    }
}
