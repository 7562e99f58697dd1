library (constraint_cases) {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.17");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    values ("0.15, 0.85, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("0.11, 0.12, 0.13", \
                        "0.21, 0.22", \
                        "0.31, 0.32, 0.33");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.02, 0.6, 1.6");
                    index_2 ("0.03, 0.7, 1.7");
                    values ("-0.11, -0.12, -0.13", \
                        "-0.21, -0.22, -0.23", \
                        "-0.31, -0.32, -0.33");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_2_2") {
                    values ("0.3, 0.4", \
                        "0.5, 0.6");
                }
            }
        }
    }
}
