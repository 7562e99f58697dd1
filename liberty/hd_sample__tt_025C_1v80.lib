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
            capacitance : 0.001781191;
            rise_capacitance : 0.001879208;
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
            capacitance : 0.001966215;
            rise_capacitance : 0.00207507;
            fall_capacitance : 0.00185736;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("0.0761719, 0.189946, 0.267417", \
                        "0.00192188, 0.10649, 0.169179", \
                        "-0.00535919, 0.09475, 0.152426");
                }
                fall_constraint ("vio_3_3_1") {
                    values ("0.112305, 0.334682, 0.668273", \
                        "0.00772213, 0.224358, 0.551114", \
                        "-0.0593396, 0.154715, 0.475816");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("-0.0351563, -0.139193, -0.188866", \
                        "0.0213606, -0.0748288, -0.121455", \
                        "0.02635, -0.0684663, -0.114734");
                }
                fall_constraint ("vio_3_3_1") {
                    values ("-0.0273438, -0.226546, -0.470457", \
                        "0.0757468, -0.12824, -0.401766", \
                        "0.137982, -0.0633196, -0.341036");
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
                    values ("0.299873, 0.309152, 0.32988, 0.376747, 0.492681, 0.795857, 1.59837", \
                        "0.304852, 0.314135, 0.334864, 0.381723, 0.497662, 0.800839, 1.60335", \
                        "0.316097, 0.325375, 0.346103, 0.392972, 0.508905, 0.812082, 1.61459", \
                        "0.341469, 0.350752, 0.37148, 0.418346, 0.534277, 0.837458, 1.63996", \
                        "0.387872, 0.397146, 0.417874, 0.464747, 0.580679, 0.883858, 1.68636", \
                        "0.451163, 0.460447, 0.481179, 0.528051, 0.643978, 0.947165, 1.74967", \
                        "0.524076, 0.533371, 0.554116, 0.600989, 0.716915, 1.02011, 1.82263");
                }
                rise_transition ("del_1_7_7") {
                    values ("0.0330005, 0.0412746, 0.0622992, 0.119185, 0.277878, 0.707515, 1.85056", \
                        "0.0329698, 0.0413253, 0.0622851, 0.119162, 0.277878, 0.707517, 1.85057", \
                        "0.0330361, 0.0412501, 0.0622976, 0.11919, 0.277877, 0.707514, 1.85056", \
                        "0.0330395, 0.0413188, 0.0622806, 0.119164, 0.277873, 0.707515, 1.85057", \
                        "0.0331006, 0.0412207, 0.0623141, 0.1192, 0.277875, 0.707512, 1.85057", \
                        "0.0331086, 0.041277, 0.0623365, 0.119195, 0.277874, 0.707516, 1.85057", \
                        "0.0331285, 0.0413868, 0.0623682, 0.119222, 0.27789, 0.707518, 1.85057");
                }
                cell_fall ("del_1_7_7") {
                    values ("0.3469, 0.35508, 0.371605, 0.402808, 0.463776, 0.600468, 0.950872", \
                        "0.35185, 0.359995, 0.376548, 0.40774, 0.468705, 0.605397, 0.9558", \
                        "0.362876, 0.371058, 0.387583, 0.418784, 0.479753, 0.616444, 0.966848", \
                        "0.387789, 0.39597, 0.412497, 0.44371, 0.504676, 0.641367, 0.991771", \
                        "0.432806, 0.440948, 0.4575, 0.488694, 0.549659, 0.686351, 1.03675", \
                        "0.493504, 0.501684, 0.518213, 0.54942, 0.610387, 0.747081, 1.09749", \
                        "0.561961, 0.570114, 0.58666, 0.617869, 0.678832, 0.815526, 1.16593");
                }
                fall_transition ("del_1_7_7") {
                    values ("0.0303182, 0.0352334, 0.0459998, 0.0699343, 0.129422, 0.292932, 0.748663", \
                        "0.030405, 0.0353022, 0.0459372, 0.0699967, 0.129415, 0.292934, 0.748666", \
                        "0.0303148, 0.0352355, 0.0460012, 0.0699337, 0.129422, 0.292932, 0.748663", \
                        "0.0304869, 0.0354011, 0.0459915, 0.0700371, 0.12938, 0.29293, 0.748665", \
                        "0.0304125, 0.0353106, 0.0459357, 0.0700011, 0.129414, 0.292935, 0.748666", \
                        "0.0304885, 0.0354016, 0.0459888, 0.0700276, 0.12937, 0.292936, 0.748666", \
                        "0.0304548, 0.0353565, 0.0459161, 0.0700249, 0.129403, 0.292937, 0.748667");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("del_1_10_9") {
                    values ("0.159163, 0.16777, 0.185419, 0.203694, 0.219446, 0.254223, 0.282771, 0.417687, 0.769875", \
                        "0.164294, 0.172917, 0.190562, 0.208856, 0.224613, 0.259406, 0.287965, 0.422935, 0.775069", \
                        "0.176924, 0.185511, 0.203156, 0.221459, 0.237215, 0.272034, 0.300594, 0.435653, 0.787732", \
                        "0.208182, 0.216781, 0.234414, 0.252667, 0.268418, 0.303244, 0.331826, 0.46716, 0.819003", \
                        "0.283754, 0.292291, 0.309773, 0.327997, 0.343725, 0.378529, 0.407102, 0.543311, 0.894268", \
                        "0.326775, 0.335442, 0.353056, 0.371336, 0.38711, 0.42192, 0.450486, 0.587124, 0.937661", \
                        "0.366716, 0.375945, 0.394438, 0.413148, 0.429143, 0.464094, 0.492638, 0.629614, 0.979846", \
                        "0.437879, 0.448179, 0.468613, 0.489057, 0.506212, 0.542427, 0.571123, 0.708571, 1.05842", \
                        "0.575259, 0.587591, 0.611931, 0.635981, 0.655801, 0.695082, 0.724502, 0.864602, 1.21405", \
                        "0.691207, 0.705145, 0.732662, 0.759809, 0.782098, 0.82417, 0.854116, 0.997119, 1.34668");
                }
                fall_transition ("del_1_10_9") {
                    values ("0.0321463, 0.0374883, 0.0494316, 0.0635599, 0.0758668, 0.103556, 0.130687, 0.299691, 0.749477", \
                        "0.0321449, 0.0375105, 0.0494415, 0.0635879, 0.0759021, 0.103557, 0.130693, 0.299682, 0.749424", \
                        "0.0321527, 0.0375608, 0.0493866, 0.0635599, 0.0758935, 0.103601, 0.130758, 0.299658, 0.749365", \
                        "0.0321886, 0.037537, 0.0495059, 0.063638, 0.0759544, 0.103657, 0.130826, 0.299628, 0.749127", \
                        "0.0322217, 0.0376269, 0.0494828, 0.0637005, 0.0760252, 0.103607, 0.131232, 0.299352, 0.748193", \
                        "0.0335932, 0.0386318, 0.0502901, 0.0642673, 0.0763999, 0.103739, 0.131675, 0.29919, 0.747749", \
                        "0.0365203, 0.0415795, 0.0528513, 0.0661981, 0.0778268, 0.104457, 0.132675, 0.299107, 0.747435", \
                        "0.042027, 0.0475699, 0.059228, 0.0726651, 0.0835678, 0.108216, 0.136888, 0.299604, 0.747108", \
                        "0.052892, 0.0594039, 0.0726053, 0.0867117, 0.0967322, 0.118689, 0.148268, 0.303534, 0.747098", \
                        "0.0620275, 0.0693076, 0.0841111, 0.0991755, 0.108444, 0.129939, 0.159049, 0.307365, 0.747635");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.003731131;
            rise_capacitance : 0.003724129;
            fall_capacitance : 0.003738134;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("-0.202148, -0.0650611, 0.26321", \
                        "-0.344694, -0.222779, 0.0560062", \
                        "-0.447449, -0.335373, -0.0857429");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_3_3_1") {
                    values ("0.277344, 0.421484, 0.698633", \
                        "0.403906, 0.545703, 0.81582", \
                        "0.500586, 0.636914, 0.899219");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    values ("0.296941, 0.833334, 2.5");
                }
            }
        }
    }
}
