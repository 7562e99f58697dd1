/* Written by epoch-arc write_liberty at corner tt_025C_1v80, run from hd_sample.tcl. Header attributes are taken from the kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib, read as a reference only. Made by the sample flow, flows/hd_sample.tcl. */
library ("hd_sample__tt_025C_1v80") {
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    capacitive_load_unit (1.0, "pf");
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0.0, 0.5, 1.0");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0.0, 0.5, 1.0");
        values ("0.0, 0.008333333, 0.01666667", \
            "0.0, 0.01920882, 0.03841763", \
            "0.0, 0.04427744, 0.08855488", \
            "0.0, 0.1020621, 0.2041242", \
            "0.0, 0.235259, 0.470518", \
            "0.0, 0.4166667, 0.8333333", \
            "0.0, 0.5422857, 1.084571", \
            "0.0, 1.25, 2.5");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("del_1_10_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 1.07537, 1.5");
        index_2 ("0.0005, 0.00132718, 0.00352281, 0.00643681, 0.00935082, 0.0170856, 0.0248204, 0.0658824, 0.174876");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001781043;
            rise_capacitance : 0.001878912;
            fall_capacitance : 0.001683174;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    values ("0.159734, 0.833334, 2.5");
                }
                fall_constraint ("constraint_3_0_1") {
                    values ("0.195867, 0.833334, 2.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001969115;
            rise_capacitance : 0.00208087;
            fall_capacitance : 0.00185736;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("0.0761719, 0.19043, 0.267578", \
                        "0.00195312, 0.106445, 0.168945", \
                        "-0.00488281, 0.0947266, 0.15332");
                }
                fall_constraint ("vio_3_3_1") {
                    values ("0.113281, 0.335938, 0.669922", \
                        "0.0107422, 0.225586, 0.552734", \
                        "-0.0576172, 0.15625, 0.477539");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("-0.0361328, -0.138672, -0.188477", \
                        "0.0214844, -0.0751953, -0.121094", \
                        "0.0263672, -0.0683594, -0.114258");
                }
                fall_constraint ("vio_3_3_1") {
                    values ("-0.0253906, -0.227539, -0.46875", \
                        "0.0761719, -0.12793, -0.401367", \
                        "0.138672, -0.0625, -0.34082");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.174876;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    values ("0.299873, 0.309152, 0.32988, 0.376746, 0.492681, 0.795857, 1.59836", \
                        "0.304852, 0.314135, 0.334863, 0.381723, 0.497661, 0.80084, 1.60334", \
                        "0.316097, 0.325375, 0.346103, 0.392971, 0.508905, 0.812081, 1.61458", \
                        "0.341468, 0.350752, 0.37148, 0.418346, 0.534276, 0.837458, 1.63996", \
                        "0.387872, 0.397146, 0.417874, 0.464747, 0.580678, 0.883858, 1.68636", \
                        "0.451163, 0.460446, 0.481179, 0.52805, 0.643978, 0.947166, 1.74967", \
                        "0.524076, 0.533371, 0.554116, 0.600989, 0.716915, 1.02011, 1.82263");
                }
                rise_transition ("del_1_7_7") {
                    values ("0.0330005, 0.0412746, 0.0622992, 0.119185, 0.277878, 0.707515, 1.85056", \
                        "0.0329698, 0.0413253, 0.0622851, 0.119162, 0.277878, 0.707517, 1.85057", \
                        "0.033036, 0.0412501, 0.0622976, 0.11919, 0.277877, 0.707514, 1.85056", \
                        "0.0330395, 0.0413187, 0.0622806, 0.119164, 0.277873, 0.707515, 1.85057", \
                        "0.0331006, 0.0412207, 0.0623141, 0.1192, 0.277875, 0.707512, 1.85057", \
                        "0.0331086, 0.041277, 0.0623365, 0.119195, 0.277874, 0.707516, 1.85057", \
                        "0.0331285, 0.0413867, 0.0623682, 0.119222, 0.27789, 0.707518, 1.85057");
                }
                cell_fall ("del_1_7_7") {
                    values ("0.346991, 0.355176, 0.371703, 0.402903, 0.463873, 0.600565, 0.950969", \
                        "0.35194, 0.360089, 0.376644, 0.407835, 0.468801, 0.605494, 0.955898", \
                        "0.362968, 0.371153, 0.38768, 0.418879, 0.479849, 0.616541, 0.966946", \
                        "0.387882, 0.396062, 0.412591, 0.443806, 0.504772, 0.641464, 0.991868", \
                        "0.432892, 0.441037, 0.457591, 0.488784, 0.54975, 0.686444, 1.03685", \
                        "0.493573, 0.501752, 0.518282, 0.549491, 0.610458, 0.747154, 1.09756", \
                        "0.561963, 0.570119, 0.586666, 0.617877, 0.678841, 0.815535, 1.16594");
                }
                fall_transition ("del_1_7_7") {
                    values ("0.0303116, 0.035244, 0.0460067, 0.069938, 0.129423, 0.292933, 0.748663", \
                        "0.0304006, 0.0352972, 0.0459408, 0.0699944, 0.129419, 0.292935, 0.748666", \
                        "0.0303082, 0.0352497, 0.046008, 0.0699409, 0.129423, 0.292933, 0.748663", \
                        "0.0304905, 0.0354034, 0.0459897, 0.0700406, 0.129381, 0.292932, 0.748666", \
                        "0.0304087, 0.035306, 0.0459398, 0.0699992, 0.129417, 0.292935, 0.748666", \
                        "0.0304915, 0.0354038, 0.045988, 0.0700301, 0.129374, 0.292937, 0.748666", \
                        "0.0304583, 0.0353592, 0.0459195, 0.0700271, 0.129405, 0.292938, 0.748667");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_1_10_9") {
                    values ("0.159734, 0.168178, 0.185421, 0.203696, 0.219448, 0.254223, 0.282771, 0.420137, 0.77174", \
                        "0.164883, 0.173347, 0.190563, 0.208857, 0.224613, 0.259406, 0.287965, 0.425373, 0.776934", \
                        "0.177565, 0.186016, 0.203158, 0.22146, 0.237217, 0.272034, 0.300594, 0.438103, 0.789594", \
                        "0.208884, 0.217311, 0.234416, 0.252669, 0.26842, 0.303245, 0.331826, 0.469645, 0.820854", \
                        "0.284291, 0.292708, 0.309775, 0.327998, 0.343727, 0.378529, 0.407102, 0.545628, 0.896091", \
                        "0.327296, 0.335812, 0.353057, 0.371337, 0.387111, 0.42192, 0.450486, 0.589336, 0.939492", \
                        "0.367259, 0.376316, 0.394439, 0.413149, 0.429144, 0.464094, 0.492638, 0.631812, 0.981758", \
                        "0.43842, 0.448528, 0.468615, 0.489059, 0.506214, 0.542428, 0.571123, 0.710971, 1.06063", \
                        "0.57571, 0.587783, 0.611933, 0.635982, 0.655802, 0.695082, 0.724501, 0.867636, 1.21697", \
                        "0.691507, 0.705148, 0.732665, 0.759812, 0.782101, 0.824172, 0.854117, 1.00067, 1.35015");
                }
                fall_transition ("del_1_10_9") {
                    values ("0.0321463, 0.0374883, 0.0494315, 0.0635599, 0.0758668, 0.103556, 0.131075, 0.299608, 0.748922", \
                        "0.0321449, 0.0375105, 0.049441, 0.0635879, 0.0759021, 0.103557, 0.131087, 0.299608, 0.748882", \
                        "0.0321516, 0.0375607, 0.0493866, 0.0635599, 0.0758935, 0.103601, 0.131087, 0.299598, 0.748814", \
                        "0.0321886, 0.0375365, 0.0495053, 0.0636378, 0.0759544, 0.103657, 0.131247, 0.299507, 0.748522", \
                        "0.0322215, 0.0376261, 0.0494823, 0.0637001, 0.0760252, 0.103607, 0.131736, 0.299181, 0.747712", \
                        "0.0335928, 0.038631, 0.0502896, 0.0642668, 0.0763999, 0.103739, 0.132294, 0.29894, 0.747365", \
                        "0.0365196, 0.0415786, 0.0528506, 0.0661974, 0.0778268, 0.104457, 0.133372, 0.298795, 0.747127", \
                        "0.0420262, 0.0475692, 0.0592273, 0.0726645, 0.0835678, 0.108216, 0.137746, 0.299109, 0.746885", \
                        "0.0528914, 0.0594033, 0.0726047, 0.0867115, 0.0967322, 0.119439, 0.149251, 0.302644, 0.746917", \
                        "0.0620268, 0.0693069, 0.0841104, 0.0991754, 0.108444, 0.131021, 0.159728, 0.306004, 0.74745");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003737982;
            rise_capacitance : 0.00373777;
            fall_capacitance : 0.003738193;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("-0.202148, -0.0644531, 0.261719", \
                        "-0.344727, -0.222656, 0.0566406", \
                        "-0.447266, -0.334961, -0.0849609");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("0.277344, 0.421875, 0.699219", \
                        "0.404297, 0.545898, 0.81543", \
                        "0.500977, 0.636719, 0.899414");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    values ("0.299871, 0.833334, 2.5");
                }
            }
        }
    }
}
