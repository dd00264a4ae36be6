# one corner of the routed encoder, run by run.tcl through openroad -exit

set corner $env(LANDS_FLOW_CORNER)
set folder $env(LANDS_FLOW_REPORTS)
file mkdir $folder

read_db $env(LANDS_FLOW_ODB)
read_liberty $env(LANDS_FLOW_LIBERTY)
read_sdc $env(LANDS_FLOW_SDC)

# parasitics
if {[file exists $env(LANDS_FLOW_SPEF)]} {
    read_spef $env(LANDS_FLOW_SPEF)
} else {
    puts "no SPEF from the flow, extracting the routed wires with $env(LANDS_FLOW_RCX_RULES)"
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $env(LANDS_FLOW_RCX_RULES)
}
set_propagated_clock [all_clocks]

proc save {path args} {
    sta::redirect_file_begin $path
    set failed [catch {uplevel #0 $args} message]
    sta::redirect_file_end
    if {$failed} {
        error $message
    }
}

save [file join $folder check.rpt] check_setup -verbose
save [file join $folder setup.rpt] report_checks -path_delay max -digits 4
save [file join $folder hold.rpt] report_checks -path_delay min -digits 4
puts "$corner: reports in $folder"
