/* a library that uses every construct the reader accepts */
library (syntax_good) {
    define (sim_opt, timing, string);
    define ("violation_delay_degrade_pct", "timing", "string");
    technology ("cmos");
    delay_model : table_lookup ;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    voltage_map ("VPWR", 1.8);
    voltage_map (VGND, 0.0);
    default_max_transition : 1.5
    comment : "a : quoted ; string { with } (punctuation)";
    /* a comment
       over two lines */
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.0;
    }
    lu_table_template (del_1_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("cell_a") {
        area : 4.5;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                cell_rise (del_1_2_2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, \
0.17");
                    values ("0.1, 0.2", \
                        "0.3, 0.4");
                }
            }
        }
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L,\
                     H - : - : N";
        }
    }
    cell (cell_b) { area : 1e-3; }
}
