lassign $argv deck process res temp
set cells [lrange $argv 4 end]
if {[llength $cells] == 0} {
    puts stderr "usage: records.tcl DECK PROCESS RES TEMP CELL..."
    exit 2
}
source [file join [file dirname [file normalize [info script]]] corner.tcl]
set name [file rootname [file tail $deck]]
set folder build/records/${name}_${process}_${res}_$temp
file mkdir $folder
corner::write_header $folder/header.spice $process $res $temp
corner::write_cells $folder/cells.spice $cells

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
