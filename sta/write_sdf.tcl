# expects library, netlist, top, input_transition (ns), output_load (pF), digits, sdf, from and
# to, one path to report with the table delays
read_liberty $library
read_verilog $netlist
link_design $top
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]
foreach edge {rise fall} {
    puts "timed path $edge"
    report_checks -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to] \
        -fields {slew cap input_pins} -digits $digits
}
write_sdf -digits $digits $sdf
puts "write_sdf done"
