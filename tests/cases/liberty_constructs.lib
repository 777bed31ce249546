/* index_sigma case: every construct of the shipped sky130_fd_sc_hd corners, the ccsnoise
   ones included, on made-up cells and numbers. Not from any shipped library. */
library ("constructs_lib") {
    define(def_sim_opt, library, string);
    define(sim_opt, timing, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    capacitive_load_unit (1.0000000000, "pf");
    leakage_power_unit : "1nW"; /* a comment after a statement */
    voltage_map ("VPWR", 1.8); voltage_map ("VGND", 0.0);
    operating_conditions ("case_tt") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.2");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "input_noise_height";
        variable_2 : "input_noise_width";
        variable_3 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
        index_3 ("1");
    }
    cell ("case_inv") {
        area : 3.75;
        cell_leakage_power : 0.0123;
        dont_use : true ;
        leakage_power () {
            value : 0.0111;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0021;
            direction : "input";
            rise_capacitance_range (0.0019, 0.0022);
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 1.5");
                    values ("0.0012, \
0.0013");
                }
                fall_power ("scalar") {
                    values ("0.0");
                }
            }
            ccsn_first_stage () {
                is_needed : true;
                stage_type : "both";
                miller_cap_rise : 0.0003;
                dc_current ("ccsn_dc") {
                    index_1 ("-1.8, 0.0, 1.8");
                    index_2 ("-1.8, 0.0, 1.8");
                    values ("0.5, 0.1, -0.1", \
                            "0.4, 0.0, -0.2", \
                            "0.3, -0.1, -0.3");
                }
                output_voltage_rise () {
                    vector ("ccsn_ovrf") {
                        index_1 ("0.01");
                        index_2 ("0.001");
                        index_3 ("0.02, 0.05");
                        values ("0.18, 1.62");
                    }
                }
                propagated_noise_low () {
                    vector ("ccsn_pnlh") {
                        index_1 ("1.25");
                        index_2 ("11.19");
                        index_3 ("0.001");
                        index_4 ("5.61, 5.99, 7.58");
                        values ("0.59, 0.96, 0.59");
                    }
                }
            }
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            power_down_function : "(!VPWR + VGND)";
            three_state : A & !(B | C)
            timing () {
                related_pin : "A";
                sim_opt : "runlvl=5 accurate=1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&!B";
                sdf_cond : "A == 1'b1 && B == 1'b0";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, \
                              0.2");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
                ocv_sigma_cell_rise ("del_1_2_2") {
                    sigma_type : "early";
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.001, 0.002", "0.003, 0.004");
                }
            }
        }
    }
}
