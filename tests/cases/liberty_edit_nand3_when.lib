/* index_sigma edit case: one state-dependent arc for the project's nand3_1.
   Made up for the tests; not from any shipped library. */
library ("edit_case_when") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    lu_table_template ("edit_when_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&C";
                sdf_cond : "B_and_C";
                cell_rise ("edit_when_2_2") {
                    index_1("0.1, 0.4");
                    index_2("0.002, 0.02");
                    values("0.031, 0.052", \
                           "0.043, 0.067");
                }
                cell_fall ("edit_when_2_2") {
                    index_1("0.1, 0.4");
                    index_2("0.002, 0.02");
                    values("0.027, 0.049", \
                           "0.038, 0.061");
                }
            }
        }
    }
}
