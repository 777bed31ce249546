# expects library, netlist, top, from, to, input_transition (ns), output_load (pF), quantile
# and digits
read_liberty $library
read_verilog $netlist
link_design $top

# normal mode goes before the first timing command, because a later switch crashed OpenSTA
# 3.1 with 'unsupported table order'
sta::set_pocv_mode normal
set sta_pocv_quantile $quantile
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]

foreach path_delay {max min} {
    foreach edge {rise fall} {
        puts "sigma path $path_delay $edge"
        report_checks -unconstrained -path_delay $path_delay -${edge}_from [get_ports $from] \
            -to [get_ports $to] -fields {slew cap input_pins variation} -digits $digits
    }
}
puts "sigma paths done"
