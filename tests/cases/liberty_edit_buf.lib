/* index_sigma edit case: one buffer with delay, power and leakage tables.
   Made up for the tests; not from any shipped library.  The units are spelled
   differently from the project library on purpose (1ns bare, 1.0 and pf bare). */
library ("edit_case_lib") {
    delay_model : "table_lookup";
    time_unit : 1ns;
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, pf);
    default_max_transition : 1.2;
    lu_table_template ("edit_del_2_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("edit_unused_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }
    power_lut_template ("edit_power_2_3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("edit_power_in_2") {
        variable_1 : input_transition_time;
        index_1("1, 2");
    }
    cell ("edit_case_buf") {
        area : 4.5;
        cell_leakage_power : 0.25;
        leakage_power () {
            value : 0.2;
            when : "A";
        }
        leakage_power () {
            value : 0.3;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            max_transition : 1.2;
            internal_power () {
                rise_power ("edit_power_in_2") {
                    index_1("0.05, 0.5");
                    values("0.004, 0.005");
                }
                fall_power ("edit_power_in_2") {
                    index_1("0.05, 0.5");
                    values("0.003, 0.004");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("edit_del_2_3") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.08, 0.12, 0.5", \
                           "0.15, 0.2, 0.6");
                }
                cell_fall ("edit_del_2_3") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.07, 0.11, 0.45", \
                           "0.14, 0.19, 0.55");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("edit_power_2_3") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.011, 0.012, 0.013", \
                           "0.021, 0.022, 0.023");
                }
                fall_power ("edit_power_2_3") {
                    index_1("0.05, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.009, 0.01, 0.011", \
                           "0.019, 0.02, 0.021");
                }
            }
        }
    }
}
