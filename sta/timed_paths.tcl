# expects library, netlist, top, input_transition (ns), output_load (pF), digits and paths, a
# list of {name from to {port level ...}}
read_liberty $library
read_verilog $netlist
link_design $top

# default arcs off, so that the when group of the held state is timed
set sta_cond_default_arcs_enabled 0
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]

foreach path $paths {
    lassign $path name from to held
    foreach {port level} $held {
        set_case_analysis $level [get_ports $port]
    }
    foreach edge {rise fall} {
        puts "timed path $name $edge"
        report_checks -unconstrained -${edge}_from [get_ports $from] -to [get_ports $to] \
            -fields {slew cap input_pins} -digits $digits
    }
    foreach {port level} $held {
        unset_case_analysis [get_ports $port]
    }
}
puts "timed paths done"
