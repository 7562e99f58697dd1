library (constraint_cases) {
    time_unit : "1ns";
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2_1") {
                    values ("-0.0381732, -0.129555", \
                        "0.0149003, -0.0696555");
                }
            }
        }
    }
}
