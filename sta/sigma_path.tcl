# expects library, netlist, top, input_transition (ns), output_load (pF), quantile, digits and
# paths, a list of {name from to {port level ...}}
read_liberty $library
read_verilog $netlist
link_design $top

# normal mode goes before the first timing command, because a later switch crashed OpenSTA
# 3.1 with 'unsupported table order'
sta::set_pocv_mode normal
set sta_pocv_quantile $quantile

# default arcs off, so that the group without when is not timed beside the when group of the
# held level
set sta_cond_default_arcs_enabled 0
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]

foreach path $paths {
    lassign $path name from to held
    foreach {port level} $held {
        set_case_analysis $level [get_ports $port]
    }
    foreach path_delay {max min} {
        foreach edge {rise fall} {
            puts "sigma path $name $path_delay $edge"
            report_checks -unconstrained -path_delay $path_delay -${edge}_from [get_ports $from] \
                -to [get_ports $to] -fields {slew cap input_pins variation} -digits $digits
        }
    }
    foreach {port level} $held {
        unset_case_analysis [get_ports $port]
    }
}
puts "sigma paths done"
