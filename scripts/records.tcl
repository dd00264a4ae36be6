lassign $argv deck process res temp
set cells [lrange $argv 4 end]
if {[llength $cells] == 0} {
    puts stderr "usage: records.tcl DECK PROCESS RES TEMP CELL..."
    exit 2
}
set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
set rescap [dict get {low res_low__cap_low nom res_typical__cap_typical high res_high__cap_high} $res]
set parameters [dict get {low low nom nom high high} $res]
set name [file rootname [file tail $deck]]
set folder build/records/${name}_${process}_${res}_$temp
file mkdir $folder

# corner header
set header [open $folder/header.spice w]
puts $header "* $process, resistors and capacitors $res, $temp C"
puts $header ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0"
puts $header ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
foreach part [list parameters_fet_$process parameters_res_$parameters parameters_cap_$parameters \
        models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts $header ".include $kit/continuous/$part.spice"
}
puts $header ".include $kit/corners/$process.spice"
puts $header ".include $kit/corners/$process/specialized_cells.spice"
puts $header ".include $kit/rescap/$rescap.spice"
puts $header ".include $kit/rescap/${rescap}__lin.spice"
puts $header ".temp $temp"
close $header

# schematic netlists
set netlist [open $folder/cells.spice w]
foreach cell $cells {
    set channel [open build/xschem/$cell.spice r]
    puts $netlist [read $channel]
    close $channel
}
close $netlist

file copy -force $deck $folder/run.sp
set here [pwd]
cd $folder
set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
cd $here
set channel [open $folder/run.log r]
set log [read $channel]
close $channel
set figures [regexp -all -inline -line {^[a-z0-9_]+ = [-+0-9.e]+.*$} $log]
if {$failed || [llength $figures] == 0} {
    puts stderr "record $name at $process $res $temp C failed, see $folder/run.log"
    exit 1
}
puts "# $name, schematic, $process, resistors $res, $temp C"
puts [join $figures \n]
