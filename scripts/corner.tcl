# kit corner header and schematic netlists for record runs outside sign-off

namespace eval corner {
    variable kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
}

proc corner::write_header {path process res temp} {
    variable kit
    set rescap [dict get {low res_low__cap_low nom res_typical__cap_typical high res_high__cap_high} $res]
    set header [open $path w]
    puts $header "* $process, resistors and capacitors $res, $temp C"
    puts $header ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0"
    puts $header ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
    foreach part [list parameters_fet_$process parameters_res_$res parameters_cap_$res \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        puts $header ".include $kit/continuous/$part.spice"
    }
    puts $header ".include $kit/corners/$process.spice"
    puts $header ".include $kit/corners/$process/specialized_cells.spice"
    puts $header ".include $kit/rescap/$rescap.spice"
    puts $header ".include $kit/rescap/${rescap}__lin.spice"
    puts $header ".temp $temp"
    close $header
}

proc corner::write_cells {path cells} {
    set netlist [open $path w]
    foreach cell $cells {
        set channel [open build/xschem/$cell.spice r]
        puts $netlist [read $channel]
        close $channel
    }
    close $netlist
}
