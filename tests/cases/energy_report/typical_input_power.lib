/* hand-made test input, not a characterisation: lib/portage_central_tt_025C_1v80.lib of 2d0a69c with internal power typed in on S of portage_mux2_4 and on A and TE_B of portage_ebufn_8, rounded from ngspice runs of ideal ramps on the extracted cells */
library ("portage_central_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_portage_ebufn_8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.002, 0.005, 0.013, 0.033, 0.08, 0.2, 0.5");
    }
    power_lut_template ("power_portage_ebufn_8") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.002, 0.005, 0.013, 0.033, 0.08, 0.2, 0.5");
    }
    power_lut_template ("power_inputs_portage_ebufn_8") {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
    }
    lu_table_template ("delay_portage_inv_4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, 0.3");
    }
    power_lut_template ("power_portage_inv_4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, 0.3");
    }
    lu_table_template ("delay_portage_mux2_4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.001, 0.0025, 0.006, 0.015, 0.035, 0.08, 0.2");
    }
    power_lut_template ("power_portage_mux2_4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.001, 0.0025, 0.006, 0.015, 0.035, 0.08, 0.2");
    }
    power_lut_template ("power_inputs_portage_mux2_4") {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
    }
    cell ("portage_ebufn_8") {
        area : 25.024;
        cell_leakage_power : 0.471562;
        leakage_power () {
            when : "!A&!TE_B";
            value : 1.16733;
        }
        leakage_power () {
            when : "!A&TE_B";
            value : 0.218819;
        }
        leakage_power () {
            when : "A&!TE_B";
            value : 0.446913;
        }
        leakage_power () {
            when : "A&TE_B";
            value : 0.0531902;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00392177;
            rise_capacitance : 0.00392178;
            fall_capacitance : 0.00392177;
            max_transition : 1.5;
            internal_power () {
                when : "TE_B";
                rise_power ("power_inputs_portage_ebufn_8") {
                    values ( \
                        "-0.00307, -0.00307, -0.00307, -0.00307, -0.00308, -0.0031, -0.00314");
                }
                fall_power ("power_inputs_portage_ebufn_8") {
                    values ( \
                        "0.00386, 0.00386, 0.00387, 0.00386, 0.00387, 0.00387, 0.00387");
                }
            }
        }
        pin ("TE_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00389904;
            rise_capacitance : 0.0038928;
            fall_capacitance : 0.00390527;
            max_transition : 1.5;
            internal_power () {
                when : "!A";
                rise_power ("power_inputs_portage_ebufn_8") {
                    values ( \
                        "0.000924, 0.000763, 0.000518, 0.000279, 0.000296, 0.00129, 0.00515");
                }
                fall_power ("power_inputs_portage_ebufn_8") {
                    values ( \
                        "0.0309, 0.0306, 0.0304, 0.0303, 0.0304, 0.0316, 0.0355");
                }
            }
            internal_power () {
                when : "A";
                rise_power ("power_inputs_portage_ebufn_8") {
                    values ( \
                        "0.00618, 0.00594, 0.00566, 0.00543, 0.00538, 0.00581, 0.00747");
                }
                fall_power ("power_inputs_portage_ebufn_8") {
                    values ( \
                        "0.0238, 0.0236, 0.0233, 0.023, 0.0236, 0.0242, 0.0259");
                }
            }
        }
        pin ("Z") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00310373;
            rise_capacitance : 0.00310404;
            fall_capacitance : 0.00310342;
            function : "A";
            three_state : "TE_B";
            max_capacitance : 0.5;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_portage_ebufn_8") {
                    values ( \
                        "0.0728819, 0.0812795, 0.0999793, 0.140482, 0.230257, 0.456599, 1.02083", \
                        "0.0773964, 0.0857825, 0.104465, 0.14495, 0.234741, 0.461145, 1.02546", \
                        "0.0880045, 0.0963701, 0.115008, 0.1554, 0.24515, 0.471635, 1.03614", \
                        "0.111935, 0.120271, 0.138748, 0.178852, 0.268395, 0.494963, 1.05965", \
                        "0.148003, 0.157156, 0.176752, 0.217543, 0.307133, 0.533458, 1.09826", \
                        "0.193303, 0.202952, 0.224437, 0.266803, 0.356114, 0.582685, 1.14718", \
                        "0.242152, 0.25174, 0.274099, 0.31987, 0.409839, 0.633993, 1.19843");
                }
                cell_fall ("delay_portage_ebufn_8") {
                    values ( \
                        "0.104197, 0.110893, 0.124779, 0.150008, 0.193474, 0.281314, 0.47875", \
                        "0.107408, 0.114044, 0.127856, 0.153043, 0.196497, 0.284379, 0.48171", \
                        "0.116669, 0.12321, 0.136881, 0.161972, 0.205392, 0.293273, 0.490696", \
                        "0.141162, 0.147531, 0.160919, 0.18579, 0.229141, 0.317013, 0.514483", \
                        "0.194748, 0.201142, 0.214558, 0.239667, 0.283479, 0.371608, 0.569066", \
                        "0.273548, 0.280606, 0.295601, 0.322984, 0.369499, 0.461038, 0.660493", \
                        "0.387112, 0.394781, 0.411631, 0.443253, 0.495877, 0.592569, 0.793626");
                }
                rise_transition ("delay_portage_ebufn_8") {
                    values ( \
                        "0.0232709, 0.031383, 0.0519817, 0.104415, 0.232855, 0.566057, 1.4002", \
                        "0.0232735, 0.0313849, 0.0519819, 0.104417, 0.232854, 0.566059, 1.4002", \
                        "0.0232672, 0.0313851, 0.0519862, 0.104429, 0.232858, 0.566059, 1.4002", \
                        "0.0240693, 0.0320373, 0.0524143, 0.104623, 0.232892, 0.56606, 1.4002", \
                        "0.0277168, 0.0362069, 0.0562193, 0.107148, 0.233813, 0.566081, 1.4002", \
                        "0.0333621, 0.0424535, 0.0633959, 0.111853, 0.235864, 0.567359, 1.40027", \
                        "0.0458246, 0.0531849, 0.074457, 0.123203, 0.240718, 0.568183, 1.40187");
                }
                fall_transition ("delay_portage_ebufn_8") {
                    values ( \
                        "0.0252197, 0.0296555, 0.0395083, 0.0592852, 0.0984054, 0.192468, 0.436168", \
                        "0.0252237, 0.029639, 0.0394849, 0.0592717, 0.0983957, 0.192465, 0.436175", \
                        "0.0252474, 0.0296316, 0.0394574, 0.0592605, 0.0983896, 0.192456, 0.436163", \
                        "0.0253518, 0.0296852, 0.0394608, 0.0592795, 0.0983975, 0.192447, 0.436165", \
                        "0.0314785, 0.0353537, 0.0441903, 0.0629234, 0.100825, 0.193455, 0.436371", \
                        "0.0475639, 0.0515371, 0.0601351, 0.0771223, 0.112902, 0.203004, 0.440527", \
                        "0.0726075, 0.0768855, 0.0864555, 0.104536, 0.137694, 0.219904, 0.449323");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_enable;
                timing_sense : negative_unate;
                cell_rise ("delay_portage_ebufn_8") {
                    values ( \
                        "0.132079, 0.140727, 0.15953, 0.199516, 0.288294, 0.513881, 1.07788", \
                        "0.136519, 0.145167, 0.16397, 0.203957, 0.292738, 0.518337, 1.08238", \
                        "0.148643, 0.157291, 0.176095, 0.216082, 0.304865, 0.530473, 1.09456", \
                        "0.177536, 0.186188, 0.204996, 0.244987, 0.333772, 0.559383, 1.12348", \
                        "0.229232, 0.237954, 0.256859, 0.296927, 0.385729, 0.611337, 1.17543", \
                        "0.307977, 0.316905, 0.336063, 0.376291, 0.465071, 0.690593, 1.25468", \
                        "0.432222, 0.441588, 0.461327, 0.502004, 0.590974, 0.816495, 1.38039");
                }
                cell_fall ("delay_portage_ebufn_8") {
                    values ( \
                        "0.111995, 0.119183, 0.133454, 0.158872, 0.202564, 0.290658, 0.488129", \
                        "0.116532, 0.123726, 0.138003, 0.163424, 0.20712, 0.295226, 0.492704", \
                        "0.126203, 0.133398, 0.147674, 0.173096, 0.216793, 0.304904, 0.502418", \
                        "0.147202, 0.154394, 0.168671, 0.194094, 0.237792, 0.325904, 0.523421", \
                        "0.188154, 0.196017, 0.211345, 0.238023, 0.282639, 0.371178, 0.568758", \
                        "0.250718, 0.26014, 0.278144, 0.308621, 0.357942, 0.451077, 0.650627", \
                        "0.344786, 0.356827, 0.379467, 0.416795, 0.474461, 0.576275, 0.78063");
                }
                rise_transition ("delay_portage_ebufn_8") {
                    values ( \
                        "0.0244556, 0.0326868, 0.0532203, 0.105157, 0.23303, 0.566061, 1.4002", \
                        "0.024455, 0.0326854, 0.053223, 0.105157, 0.233031, 0.566061, 1.4002", \
                        "0.0244529, 0.0326892, 0.0532219, 0.105157, 0.233031, 0.566061, 1.4002", \
                        "0.024475, 0.0327062, 0.0532324, 0.105161, 0.233032, 0.566061, 1.4002", \
                        "0.0247381, 0.0329595, 0.0534521, 0.105289, 0.233065, 0.566062, 1.4002", \
                        "0.0255277, 0.0336779, 0.0540136, 0.105555, 0.233005, 0.565974, 1.4002", \
                        "0.0272115, 0.0352898, 0.0553712, 0.106382, 0.233354, 0.565909, 1.40001");
                }
                fall_transition ("delay_portage_ebufn_8") {
                    values ( \
                        "0.0262779, 0.0308768, 0.0408439, 0.0605727, 0.0994337, 0.193021, 0.436298", \
                        "0.0262779, 0.0308779, 0.0408451, 0.0605723, 0.099434, 0.193023, 0.436299", \
                        "0.0262783, 0.0308761, 0.040845, 0.0605733, 0.0994336, 0.193024, 0.436295", \
                        "0.0263018, 0.0308963, 0.0408552, 0.0605801, 0.0994403, 0.193028, 0.4363", \
                        "0.0302657, 0.0347495, 0.0445029, 0.0636722, 0.10144, 0.193859, 0.436477", \
                        "0.0399253, 0.044489, 0.0545274, 0.0742958, 0.112213, 0.202237, 0.439639", \
                        "0.0576403, 0.0625582, 0.0734316, 0.0943813, 0.132502, 0.219165, 0.448676");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                timing_sense : positive_unate;
                cell_rise ("delay_portage_ebufn_8") {
                    values ( \
                        "0.0468724, 0.0468724, 0.0468724, 0.0468724, 0.0468724, 0.0468724, 0.0468724", \
                        "0.0515098, 0.0515098, 0.0515098, 0.0515098, 0.0515098, 0.0515098, 0.0515098", \
                        "0.0626214, 0.0626214, 0.0626214, 0.0626214, 0.0626214, 0.0626214, 0.0626214", \
                        "0.087687, 0.087687, 0.087687, 0.087687, 0.087687, 0.087687, 0.087687", \
                        "0.124839, 0.124839, 0.124839, 0.124839, 0.124839, 0.124839, 0.124839", \
                        "0.171552, 0.171552, 0.171552, 0.171552, 0.171552, 0.171552, 0.171552", \
                        "0.223658, 0.223658, 0.223658, 0.223658, 0.223658, 0.223658, 0.223658");
                }
                cell_fall ("delay_portage_ebufn_8") {
                    values ( \
                        "0.120164, 0.120164, 0.120164, 0.120164, 0.120164, 0.120164, 0.120164", \
                        "0.124947, 0.124947, 0.124947, 0.124947, 0.124947, 0.124947, 0.124947", \
                        "0.1355, 0.1355, 0.1355, 0.1355, 0.1355, 0.1355, 0.1355", \
                        "0.152791, 0.152791, 0.152791, 0.152791, 0.152791, 0.152791, 0.152791", \
                        "0.175468, 0.175468, 0.175468, 0.175468, 0.175468, 0.175468, 0.175468", \
                        "0.200803, 0.200803, 0.200803, 0.200803, 0.200803, 0.200803, 0.200803", \
                        "0.218495, 0.218495, 0.218495, 0.218495, 0.218495, 0.218495, 0.218495");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_portage_ebufn_8") {
                    values ( \
                        "0.0212185, 0.0213286, 0.0216892, 0.0226138, 0.0238123, 0.0230868, 0.0256847", \
                        "0.021136, 0.0212531, 0.021633, 0.0224835, 0.0235286, 0.0242296, 0.0245899", \
                        "0.0209492, 0.0210528, 0.0214004, 0.0221603, 0.0231654, 0.0239612, 0.0234665", \
                        "0.0211044, 0.0210858, 0.0211833, 0.0216121, 0.0224215, 0.0232727, 0.0236676", \
                        "0.0225091, 0.0222443, 0.0219292, 0.0217893, 0.0220966, 0.0227956, 0.0232044", \
                        "0.0273467, 0.0264698, 0.0254566, 0.0244318, 0.0237676, 0.023758, 0.0240177", \
                        "0.0424364, 0.0398762, 0.0368408, 0.0341273, 0.0315765, 0.0296555, 0.0288327");
                }
                fall_power ("power_portage_ebufn_8") {
                    values ( \
                        "0.0358347, 0.0357105, 0.0358346, 0.0363222, 0.0367589, 0.0370039, 0.0372917", \
                        "0.03577, 0.0355721, 0.0356452, 0.0360725, 0.0364698, 0.0367128, 0.0366776", \
                        "0.035772, 0.0354945, 0.0354184, 0.0357411, 0.0361099, 0.0363206, 0.0363494", \
                        "0.0363856, 0.0359205, 0.0355242, 0.0355708, 0.0358526, 0.0360583, 0.0363154", \
                        "0.0411508, 0.0401067, 0.0385646, 0.0373595, 0.0368369, 0.0366633, 0.036613", \
                        "0.0548431, 0.05309, 0.049768, 0.0455237, 0.0422788, 0.0402368, 0.0391434", \
                        "0.0826639, 0.0803222, 0.075375, 0.0673764, 0.0584808, 0.05154, 0.0472402");
                }
            }
            internal_power () {
                related_pin : "TE_B";
                rise_power ("power_portage_ebufn_8") {
                    values ( \
                        "0.0340257, 0.0340439, 0.0340152, 0.0339469, 0.0336138, 0.0338963, 0.0295927", \
                        "0.0338112, 0.0336659, 0.0338775, 0.0336982, 0.033697, 0.0341799, 0.0354625", \
                        "0.0337223, 0.0336959, 0.0338414, 0.0337599, 0.0336286, 0.0350459, 0.0354121", \
                        "0.0337797, 0.0333287, 0.0334161, 0.0337574, 0.0336702, 0.0342072, 0.0291608", \
                        "0.0336788, 0.0336763, 0.0336793, 0.0336766, 0.0336786, 0.0336251, 0.0332727", \
                        "0.0342089, 0.0342072, 0.0342105, 0.0342103, 0.0342092, 0.034184, 0.0339137", \
                        "0.0358724, 0.0358651, 0.0358474, 0.0358508, 0.0358592, 0.0358547, 0.0357325");
                }
                fall_power ("power_portage_ebufn_8") {
                    values ( \
                        "0.037609, 0.0376373, 0.0376716, 0.0376734, 0.0376737, 0.037694, 0.037654", \
                        "0.0373257, 0.0373595, 0.0373823, 0.0373928, 0.0374056, 0.0373421, 0.0370725", \
                        "0.0370738, 0.0370907, 0.0371226, 0.0371296, 0.0371245, 0.0371272, 0.0371567", \
                        "0.0369381, 0.0369675, 0.0369792, 0.0369903, 0.0369894, 0.0369976, 0.0370494", \
                        "0.0370929, 0.0370996, 0.0371061, 0.0371083, 0.0371088, 0.0371088, 0.0371141", \
                        "0.0381495, 0.0381467, 0.0381477, 0.038147, 0.0381459, 0.0381457, 0.038145", \
                        "0.0420401, 0.0420335, 0.0420117, 0.0420146, 0.0420215, 0.0420206, 0.0420181");
                }
            }
        }
    }
    cell ("portage_inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.673923;
        leakage_power () {
            when : "!A";
            value : 0.00787708;
        }
        leakage_power () {
            when : "A";
            value : 1.33997;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00921239;
            rise_capacitance : 0.00921239;
            fall_capacitance : 0.00921239;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.3;
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("delay_portage_inv_4") {
                    values ( \
                        "0.0138244, 0.0161647, 0.0214577, 0.0344402, 0.0690968, 0.164645, 0.423065", \
                        "0.0190113, 0.0211911, 0.0262043, 0.0390128, 0.0738136, 0.169624, 0.428281", \
                        "0.0264644, 0.0302361, 0.037359, 0.0507977, 0.0852725, 0.181212, 0.440131", \
                        "0.0367138, 0.0425413, 0.0536643, 0.07459, 0.113083, 0.208463, 0.46743", \
                        "0.0521542, 0.0604293, 0.0767938, 0.108942, 0.168688, 0.273537, 0.531454", \
                        "0.0786538, 0.0898361, 0.1123, 0.158161, 0.248887, 0.408506, 0.681512", \
                        "0.128665, 0.143314, 0.173375, 0.235924, 0.364717, 0.607814, 1.01005");
                }
                cell_fall ("delay_portage_inv_4") {
                    values ( \
                        "0.010219, 0.0115253, 0.0144348, 0.0215041, 0.0404969, 0.0931493, 0.235772", \
                        "0.0136883, 0.0155133, 0.0189896, 0.0261248, 0.0452397, 0.0979987, 0.240715", \
                        "0.0175877, 0.0204688, 0.0259542, 0.0362933, 0.0563377, 0.10918, 0.252006", \
                        "0.0210326, 0.0254769, 0.0339924, 0.050179, 0.0798848, 0.135109, 0.277924", \
                        "0.0214555, 0.0281971, 0.041145, 0.0659983, 0.112277, 0.192143, 0.338367", \
                        "0.0119558, 0.0219723, 0.0413551, 0.078815, 0.149447, 0.273305, 0.47504", \
                        "-0.0235527, -0.0093652, 0.0187619, 0.0743024, 0.180541, 0.36977, 0.682478");
                }
                rise_transition ("delay_portage_inv_4") {
                    values ( \
                        "0.00917172, 0.0121832, 0.0192233, 0.0372986, 0.0874845, 0.227984, 0.609341", \
                        "0.0110631, 0.0133511, 0.0194386, 0.0372991, 0.0874848, 0.227987, 0.609335", \
                        "0.0183524, 0.0211439, 0.0258305, 0.0397566, 0.0874821, 0.227984, 0.609338", \
                        "0.0293734, 0.0336408, 0.0415818, 0.0565031, 0.0940529, 0.227988, 0.609336", \
                        "0.0472978, 0.0538656, 0.0665655, 0.090147, 0.132264, 0.240625, 0.609339", \
                        "0.0804844, 0.0891084, 0.10697, 0.143468, 0.210878, 0.323294, 0.629846", \
                        "0.15122, 0.161163, 0.183217, 0.232353, 0.335341, 0.51502, 0.803835");
                }
                fall_transition ("delay_portage_inv_4") {
                    values ( \
                        "0.00446604, 0.00590402, 0.00931219, 0.0181189, 0.0425773, 0.111062, 0.296945", \
                        "0.00688684, 0.00809587, 0.0105665, 0.0183146, 0.0425746, 0.111061, 0.296955", \
                        "0.0114934, 0.0133429, 0.0168512, 0.0235988, 0.0437306, 0.111057, 0.296956", \
                        "0.0197284, 0.0225673, 0.0279345, 0.0380506, 0.0571223, 0.113471, 0.296959", \
                        "0.0354199, 0.0395747, 0.0475218, 0.0628102, 0.0914457, 0.142995, 0.300437", \
                        "0.0669474, 0.0727919, 0.084226, 0.106526, 0.149339, 0.225763, 0.361024", \
                        "0.134724, 0.141895, 0.157326, 0.189302, 0.251757, 0.366108, 0.559319");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_portage_inv_4") {
                    values ( \
                        "0.0229271, 0.0232958, 0.023977, 0.024929, 0.0257326, 0.0260691, 0.0263628", \
                        "0.0225505, 0.0227537, 0.02318, 0.0239913, 0.0250589, 0.0257395, 0.0260523", \
                        "0.0228004, 0.0228427, 0.0229732, 0.0233473, 0.0242075, 0.0252407, 0.0258456", \
                        "0.0241509, 0.024052, 0.0239067, 0.0237719, 0.0239059, 0.0246035, 0.0254358", \
                        "0.0281998, 0.0278899, 0.0273746, 0.0265922, 0.0256257, 0.0250152, 0.0252326", \
                        "0.0388638, 0.0381906, 0.0370313, 0.0351983, 0.0325658, 0.0294736, 0.0271394", \
                        "0.0653056, 0.0641532, 0.0619864, 0.0582469, 0.0526831, 0.0454149, 0.0374963");
                }
                fall_power ("power_portage_inv_4") {
                    values ( \
                        "-0.00693451, -0.00654474, -0.0059531, -0.00534739, -0.00492627, -0.00475092, -0.00445816", \
                        "-0.0078888, -0.00757471, -0.00690789, -0.00603555, -0.00528731, -0.00483982, -0.00469324", \
                        "-0.00850441, -0.00829416, -0.00783808, -0.00698377, -0.00592116, -0.00517167, -0.0048063", \
                        "-0.00813373, -0.00817958, -0.00811552, -0.00770062, -0.00674474, -0.00569135, -0.00506065", \
                        "-0.00496133, -0.00548601, -0.00625511, -0.00697089, -0.00699975, -0.00623531, -0.00540052", \
                        "0.00513555, 0.00398978, 0.00195317, -0.0011736, -0.00424825, -0.00549859, -0.00538389", \
                        "0.0312909, 0.0294902, 0.0259718, 0.0194839, 0.00978998, 0.00129713, -0.00255277");
                }
            }
        }
    }
    cell ("portage_mux2_4") {
        area : 22.5216;
        cell_leakage_power : 0.626577;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 1.19369;
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 1.21636;
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 1.18838;
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 0.0647735;
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 0.042107;
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 1.21105;
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 0.0367949;
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 0.0594615;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("A0") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00412901;
            rise_capacitance : 0.00412911;
            fall_capacitance : 0.00412891;
            max_transition : 1.5;
        }
        pin ("A1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0041586;
            rise_capacitance : 0.00415871;
            fall_capacitance : 0.00415849;
            max_transition : 1.5;
        }
        pin ("S") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0029747;
            rise_capacitance : 0.00297471;
            fall_capacitance : 0.00297469;
            max_transition : 1.5;
            internal_power () {
                when : "!A0&!A1";
                rise_power ("power_inputs_portage_mux2_4") {
                    values ( \
                        "-0.000416, -0.00053, -0.000674, -0.000792, -0.000742, -0.000211, 0.00154");
                }
                fall_power ("power_inputs_portage_mux2_4") {
                    values ( \
                        "0.00915, 0.00895, 0.00882, 0.00879, 0.00897, 0.00957, 0.0113");
                }
            }
            internal_power () {
                when : "A0&A1";
                rise_power ("power_inputs_portage_mux2_4") {
                    values ( \
                        "-0.00039, -0.000572, -0.000717, -0.000828, -0.00075, -0.000182, 0.00161");
                }
                fall_power ("power_inputs_portage_mux2_4") {
                    values ( \
                        "0.0093, 0.00911, 0.00894, 0.00892, 0.00908, 0.00966, 0.0113");
                }
            }
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A0&!S) | (A1&S)";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A0";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_portage_mux2_4") {
                    values ( \
                        "0.103347, 0.107783, 0.11645, 0.135122, 0.172778, 0.255356, 0.473932", \
                        "0.106582, 0.111018, 0.119685, 0.138357, 0.176012, 0.258597, 0.477237", \
                        "0.118619, 0.123062, 0.131736, 0.150406, 0.188043, 0.270622, 0.489282", \
                        "0.147653, 0.15214, 0.160853, 0.179514, 0.217069, 0.299583, 0.518316", \
                        "0.20235, 0.207598, 0.217253, 0.236638, 0.27423, 0.356472, 0.57512", \
                        "0.270457, 0.277509, 0.290441, 0.313851, 0.353163, 0.435078, 0.653317", \
                        "0.330768, 0.339705, 0.357207, 0.389959, 0.438214, 0.521761, 0.738446");
                }
                cell_fall ("delay_portage_mux2_4") {
                    values ( \
                        "0.167884, 0.173271, 0.183523, 0.203173, 0.234282, 0.286008, 0.397742", \
                        "0.171335, 0.17672, 0.186966, 0.206609, 0.237717, 0.289455, 0.401298", \
                        "0.181443, 0.186823, 0.197062, 0.216694, 0.247792, 0.29952, 0.411307", \
                        "0.208638, 0.214016, 0.224251, 0.24387, 0.274956, 0.326689, 0.438518", \
                        "0.276928, 0.282293, 0.292495, 0.312062, 0.343133, 0.394916, 0.506817", \
                        "0.410729, 0.416916, 0.428626, 0.450765, 0.484894, 0.539389, 0.652682", \
                        "0.613367, 0.620892, 0.635356, 0.662982, 0.705387, 0.769504, 0.891374");
                }
                rise_transition ("delay_portage_mux2_4") {
                    values ( \
                        "0.0196558, 0.0233284, 0.0315976, 0.0533785, 0.104808, 0.224719, 0.546922", \
                        "0.0196638, 0.0233331, 0.0316072, 0.0533802, 0.10481, 0.224718, 0.546924", \
                        "0.0197344, 0.0233966, 0.031653, 0.0534141, 0.104821, 0.22472, 0.54692", \
                        "0.0201802, 0.0238085, 0.0319923, 0.0536193, 0.1049, 0.224729, 0.546922", \
                        "0.0252345, 0.028768, 0.0362846, 0.056332, 0.10596, 0.224913, 0.546931", \
                        "0.0365023, 0.0412055, 0.0496085, 0.0674511, 0.111668, 0.226631, 0.547358", \
                        "0.0554194, 0.0617973, 0.0739602, 0.0952408, 0.132798, 0.234409, 0.548653");
                }
                fall_transition ("delay_portage_mux2_4") {
                    values ( \
                        "0.0289542, 0.0321929, 0.0386693, 0.0519732, 0.0756107, 0.122475, 0.246415", \
                        "0.0289545, 0.0321924, 0.0386682, 0.0519758, 0.0756102, 0.122476, 0.246418", \
                        "0.0289544, 0.0321937, 0.03867, 0.0519779, 0.0756123, 0.122475, 0.246431", \
                        "0.0289575, 0.0321958, 0.0386726, 0.0519907, 0.0756282, 0.122491, 0.246419", \
                        "0.0290776, 0.0323221, 0.0388225, 0.0521708, 0.0757985, 0.122577, 0.246456", \
                        "0.0396572, 0.0428225, 0.0492376, 0.062309, 0.0848529, 0.129092, 0.249157", \
                        "0.0604143, 0.0638114, 0.0709902, 0.0859071, 0.110406, 0.153322, 0.265886");
                }
            }
            timing () {
                related_pin : "A1";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_portage_mux2_4") {
                    values ( \
                        "0.109909, 0.114342, 0.123006, 0.141679, 0.179341, 0.261936, 0.48053", \
                        "0.112225, 0.116658, 0.125323, 0.143995, 0.181656, 0.264257, 0.482918", \
                        "0.122759, 0.127198, 0.135867, 0.154538, 0.192186, 0.274778, 0.493445", \
                        "0.150471, 0.154949, 0.163654, 0.182318, 0.219888, 0.302416, 0.521146", \
                        "0.204799, 0.210007, 0.219608, 0.238956, 0.276546, 0.358803, 0.577465", \
                        "0.272856, 0.279871, 0.292736, 0.316044, 0.355317, 0.437272, 0.655566", \
                        "0.333021, 0.341948, 0.359401, 0.392067, 0.440206, 0.523725, 0.740466");
                }
                cell_fall ("delay_portage_mux2_4") {
                    values ( \
                        "0.163728, 0.169118, 0.179376, 0.199034, 0.230151, 0.281879, 0.39361", \
                        "0.167631, 0.173016, 0.183263, 0.202913, 0.234027, 0.28577, 0.397631", \
                        "0.17849, 0.183871, 0.194111, 0.213746, 0.244846, 0.296577, 0.408378", \
                        "0.206891, 0.212269, 0.222504, 0.242122, 0.273209, 0.324943, 0.436774", \
                        "0.276185, 0.281546, 0.291745, 0.311307, 0.342375, 0.39416, 0.506063", \
                        "0.410222, 0.416418, 0.42815, 0.450333, 0.484527, 0.539111, 0.652474", \
                        "0.613094, 0.620627, 0.635105, 0.662757, 0.70521, 0.769396, 0.89137");
                }
                rise_transition ("delay_portage_mux2_4") {
                    values ( \
                        "0.0196336, 0.0233051, 0.0315832, 0.0533663, 0.104804, 0.224718, 0.546922", \
                        "0.0196402, 0.0233122, 0.0315885, 0.0533723, 0.104805, 0.224717, 0.546925", \
                        "0.0196842, 0.0233578, 0.0316262, 0.0533947, 0.104812, 0.22472, 0.546922", \
                        "0.0200841, 0.0237231, 0.0319218, 0.0535742, 0.104883, 0.224727, 0.546923", \
                        "0.0249731, 0.0285005, 0.0360605, 0.0561866, 0.105905, 0.2249, 0.546927", \
                        "0.0362345, 0.0409194, 0.0492954, 0.0671787, 0.111541, 0.226652, 0.547399", \
                        "0.0552166, 0.0616045, 0.0737127, 0.0949388, 0.132539, 0.23433, 0.548709");
                }
                fall_transition ("delay_portage_mux2_4") {
                    values ( \
                        "0.028951, 0.0321892, 0.0386663, 0.0519711, 0.0756055, 0.122475, 0.246421", \
                        "0.0289509, 0.0321891, 0.0386667, 0.05197, 0.0756059, 0.122468, 0.246424", \
                        "0.0289517, 0.0321897, 0.0386659, 0.0519726, 0.0756073, 0.122473, 0.246411", \
                        "0.0289533, 0.0321913, 0.038669, 0.0519836, 0.0756259, 0.122485, 0.246432", \
                        "0.0290707, 0.0323213, 0.0388237, 0.0521712, 0.0757951, 0.122576, 0.246445", \
                        "0.0398009, 0.0429806, 0.0493873, 0.0624727, 0.0850356, 0.129285, 0.249267", \
                        "0.0605391, 0.0639407, 0.0711316, 0.086058, 0.110568, 0.153508, 0.266113");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : combinational;
                timing_sense : non_unate;
                cell_rise ("delay_portage_mux2_4") {
                    values ( \
                        "0.1293, 0.133731, 0.142393, 0.161061, 0.19872, 0.281295, 0.499833", \
                        "0.133864, 0.138293, 0.146952, 0.165621, 0.203284, 0.285873, 0.504482", \
                        "0.146004, 0.150429, 0.159084, 0.177751, 0.215416, 0.298013, 0.516675", \
                        "0.175064, 0.179488, 0.188142, 0.206806, 0.244465, 0.327066, 0.545752", \
                        "0.229373, 0.233878, 0.242625, 0.261348, 0.298981, 0.381553, 0.600276", \
                        "0.311906, 0.316618, 0.325611, 0.344524, 0.382159, 0.464682, 0.683431", \
                        "0.441106, 0.44626, 0.455862, 0.475289, 0.513027, 0.595448, 0.814161");
                }
                cell_fall ("delay_portage_mux2_4") {
                    values ( \
                        "0.223226, 0.228607, 0.238847, 0.258478, 0.289571, 0.341287, 0.453032", \
                        "0.22755, 0.232931, 0.243171, 0.262806, 0.293902, 0.345632, 0.457431", \
                        "0.239668, 0.245049, 0.255289, 0.274924, 0.306024, 0.357763, 0.469608", \
                        "0.269662, 0.275043, 0.285285, 0.30492, 0.336024, 0.387768, 0.499632", \
                        "0.326332, 0.331713, 0.341953, 0.361588, 0.392691, 0.444436, 0.55631", \
                        "0.409237, 0.414615, 0.424854, 0.444479, 0.475577, 0.52732, 0.639182", \
                        "0.535882, 0.54126, 0.551497, 0.571132, 0.602242, 0.654002, 0.765879");
                }
                rise_transition ("delay_portage_mux2_4") {
                    values ( \
                        "0.0195266, 0.0232049, 0.031496, 0.0533139, 0.104784, 0.224711, 0.546924", \
                        "0.019528, 0.0232079, 0.0314976, 0.053319, 0.104784, 0.224714, 0.546921", \
                        "0.0195328, 0.0232099, 0.0315022, 0.0533198, 0.104785, 0.224715, 0.546924", \
                        "0.0195595, 0.0232323, 0.0315208, 0.0533286, 0.104786, 0.224713, 0.546921", \
                        "0.0202125, 0.0238513, 0.0320417, 0.0536567, 0.104916, 0.224731, 0.546925", \
                        "0.0216796, 0.0252739, 0.0332601, 0.0544396, 0.105266, 0.224833, 0.546939", \
                        "0.0246477, 0.0281823, 0.035929, 0.056209, 0.106044, 0.225048, 0.546975");
                }
                fall_transition ("delay_portage_mux2_4") {
                    values ( \
                        "0.0289548, 0.0321949, 0.0386703, 0.0519779, 0.0756139, 0.12248, 0.246418", \
                        "0.0289547, 0.0321952, 0.0386723, 0.0519798, 0.075615, 0.122478, 0.24642", \
                        "0.0289549, 0.0321958, 0.0386711, 0.0519803, 0.0756156, 0.122475, 0.246414", \
                        "0.0289583, 0.0321959, 0.0386744, 0.0519824, 0.0756168, 0.122483, 0.246433", \
                        "0.0289637, 0.032203, 0.0386772, 0.0519876, 0.0756216, 0.122489, 0.246421", \
                        "0.0289695, 0.0322027, 0.0386897, 0.0519958, 0.0756165, 0.122477, 0.24644", \
                        "0.0290392, 0.0322831, 0.038746, 0.0520857, 0.0757004, 0.122532, 0.246459");
                }
            }
            internal_power () {
                related_pin : "A0";
                rise_power ("power_portage_mux2_4") {
                    values ( \
                        "0.0135878, 0.0136098, 0.0137452, 0.014109, 0.0150133, 0.0148819, 0.0193517", \
                        "0.0135429, 0.0136068, 0.0137596, 0.0141631, 0.0147009, 0.0153365, 0.0149986", \
                        "0.0134843, 0.0135324, 0.0136738, 0.0140536, 0.0147015, 0.015431, 0.0158742", \
                        "0.0134981, 0.0135299, 0.0136366, 0.0139438, 0.0144844, 0.0151778, 0.0159155", \
                        "0.0141167, 0.0140691, 0.0140278, 0.0140799, 0.0143493, 0.0148686, 0.0155793", \
                        "0.0160914, 0.0159041, 0.015646, 0.0153416, 0.0151692, 0.015281, 0.0157689", \
                        "0.0212468, 0.0207429, 0.0200777, 0.0192417, 0.018414, 0.0177849, 0.0176114");
                }
                fall_power ("power_portage_mux2_4") {
                    values ( \
                        "0.0284072, 0.0280897, 0.0277902, 0.0279297, 0.0285387, 0.0291631, 0.0299565", \
                        "0.0283564, 0.0280343, 0.0277298, 0.0278632, 0.0284715, 0.0290612, 0.0299479", \
                        "0.0282331, 0.0279054, 0.0275905, 0.0277184, 0.0283176, 0.0289673, 0.0294546", \
                        "0.0281288, 0.0277878, 0.0274613, 0.027564, 0.0281446, 0.0287642, 0.0292525", \
                        "0.0281684, 0.0278046, 0.0273981, 0.0273765, 0.0278539, 0.0285229, 0.0288907", \
                        "0.0302429, 0.0295832, 0.0286651, 0.0279775, 0.028044, 0.0285434, 0.0291626", \
                        "0.0356643, 0.0346422, 0.0329307, 0.0308177, 0.0298265, 0.0298172, 0.0302699");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power ("power_portage_mux2_4") {
                    values ( \
                        "0.0155528, 0.0156059, 0.0157757, 0.0161429, 0.0167502, 0.0179583, 0.0196827", \
                        "0.0155102, 0.0155661, 0.0157293, 0.0160551, 0.0168493, 0.0179033, 0.0158223", \
                        "0.0154592, 0.0155078, 0.0156528, 0.0160408, 0.0167016, 0.0174704, 0.0178819", \
                        "0.0154532, 0.0154884, 0.0156031, 0.0159233, 0.0164838, 0.0171909, 0.0179432", \
                        "0.0160477, 0.0160037, 0.0159695, 0.0160339, 0.0163189, 0.0168494, 0.0175642", \
                        "0.0180063, 0.017823, 0.0175705, 0.0172752, 0.0171142, 0.0172368, 0.0177321", \
                        "0.023169, 0.0226693, 0.022008, 0.0211767, 0.0203539, 0.0197315, 0.0195601");
                }
                fall_power ("power_portage_mux2_4") {
                    values ( \
                        "0.0265169, 0.0261968, 0.0258961, 0.0260365, 0.0266463, 0.0272838, 0.0258944", \
                        "0.0264398, 0.0261145, 0.025808, 0.0259425, 0.0265581, 0.0271068, 0.0278128", \
                        "0.0263019, 0.0259725, 0.0256567, 0.0257851, 0.0263923, 0.0270068, 0.0273889", \
                        "0.02619, 0.0258464, 0.0255192, 0.0256279, 0.0262078, 0.0268224, 0.0272197", \
                        "0.0262357, 0.0258579, 0.0254487, 0.0254374, 0.0259236, 0.0265458, 0.0270361", \
                        "0.0283267, 0.0276626, 0.0267375, 0.0260392, 0.0260986, 0.0265947, 0.0272148", \
                        "0.0337545, 0.0327306, 0.0310147, 0.0288932, 0.0278928, 0.0278797, 0.0283306");
                }
            }
            internal_power () {
                related_pin : "S";
                rise_power ("power_portage_mux2_4") {
                    values ( \
                        "0.0241259, 0.0241931, 0.0243606, 0.0247543, 0.0255027, 0.0265584, 0.0247926", \
                        "0.0239422, 0.0240083, 0.0241641, 0.0245264, 0.025355, 0.0262413, 0.0269726", \
                        "0.0237771, 0.0238464, 0.0240128, 0.0243672, 0.0250159, 0.0257994, 0.0275456", \
                        "0.0237188, 0.0237709, 0.0239203, 0.0243258, 0.0249972, 0.0257809, 0.0262528", \
                        "0.0238797, 0.0239167, 0.0240377, 0.0243838, 0.0249931, 0.0257388, 0.0263868", \
                        "0.0245753, 0.0245827, 0.024652, 0.0249037, 0.0254131, 0.0261196, 0.0268269", \
                        "0.0265751, 0.0265352, 0.0265308, 0.0266442, 0.0270166, 0.0276343, 0.0283833");
                }
                fall_power ("power_portage_mux2_4") {
                    values ( \
                        "0.0358625, 0.0356158, 0.0353926, 0.0355676, 0.0361879, 0.0366824, 0.0375815", \
                        "0.0356983, 0.0354314, 0.0351981, 0.0353638, 0.0359425, 0.0366188, 0.0371844", \
                        "0.0355855, 0.0353079, 0.0350597, 0.0352163, 0.035833, 0.0364292, 0.0368948", \
                        "0.035623, 0.0353282, 0.0350466, 0.0351913, 0.0357951, 0.0364336, 0.0369443", \
                        "0.0358826, 0.0355585, 0.0352123, 0.0353206, 0.0358999, 0.0365835, 0.0369067", \
                        "0.0365052, 0.036139, 0.0357811, 0.0358743, 0.0364726, 0.0371003, 0.0375398", \
                        "0.038131, 0.0377482, 0.0373973, 0.0374793, 0.0380771, 0.0386982, 0.0391524");
                }
            }
        }
    }
    cell ("portage_tap_1") {
        area : 2.5024;
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 0;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
    }
    cell ("portage_tiehi_1") {
        area : 7.5072;
        cell_leakage_power : 3.82507e-08;
        leakage_power () {
            value : 3.82507e-08;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("HI") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "1";
        }
    }
    cell ("portage_tielo_1") {
        area : 7.5072;
        cell_leakage_power : 3.82507e-08;
        leakage_power () {
            value : 3.82507e-08;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("LO") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "0";
        }
    }
}
