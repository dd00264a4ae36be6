set here [file dirname [file normalize [info script]]]
cd $here
if {![file exists ../../build/lands_encoder.vvp]} {
    puts "FAIL cosim: build/lands_encoder.vvp missing, run make cosim"
    exit 1
}
if {[catch {exec ngspice -b encoder.sp 2>@1} log]} {
    # ngspice exits non-zero on a failed run; its output is still checked below
    puts $log
}
set expect {code_run 3 code_refok_low 0 code_reset 0}
set bad 0
dict for {name want} $expect {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> got] || ![string is double -strict $got]} {
        puts "FAIL cosim $name: no figure"
        incr bad
    } elseif {abs($got - $want) > 0.1} {
        puts "FAIL cosim $name: $got, expected $want"
        incr bad
    } else {
        puts "ok cosim $name = $want"
    }
}
exit [expr {$bad ? 1 : 0}]
