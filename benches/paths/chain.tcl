# amtis path {{chain}}
# generated from benches/paths/chain.tcl by amtis paths-bench: the chain's arrival and slew at its end
# for a rising and a falling input; a Tcl error exits 1
if {[catch {
    read_liberty {{liberty}}
    read_verilog {{verilog}}
    link_design {{top}}
    read_spef {{spef}}
    create_clock -name virtual -period 1000
    set_input_delay 0 -clock virtual [get_ports {{input}}]
    set_input_transition {{slew}} [get_ports {{input}}]
    set_load {{load}} [get_ports {{output}}]
    report_parasitic_annotation -report_unannotated
    report_checks -rise_from [get_ports {{input}}] -to [get_ports {{output}}] -unconstrained -format json -fields {slew} > {{rise_json}}
    report_checks -fall_from [get_ports {{input}}] -to [get_ports {{output}}] -unconstrained -format json -fields {slew} > {{fall_json}}
} message]} {
    puts "Error: $message"
    exit 1
}
exit 0
