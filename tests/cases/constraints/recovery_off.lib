library (constraint_cases) {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("-0.202, -0.065, 0.263", \
                        "-0.345, 0.800, 0.056", \
                        "-0.447, -0.335, -0.086");
                }
            }
        }
    }
}
