/* three small cells for the specify reader: each table's centre (3, 3) is distinct, and every value of a table
   differs, by 0.01 a row and 0.001 a column, so a read of another point, a swap of rise and fall or of enable and
   disable gives another delay */
library ("small") {
    time_unit : "1ns";
    lu_table_template ("delay_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5");
        index_2 ("0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, 0.3");
    }
    cell ("small_inv") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("delay_7") {
                    values ( \
                        "0.017, 0.018, 0.019, 0.02, 0.021, 0.022, 0.023", \
                        "0.027, 0.028, 0.029, 0.03, 0.031, 0.032, 0.033", \
                        "0.037, 0.038, 0.039, 0.04, 0.041, 0.042, 0.043", \
                        "0.047, 0.048, 0.049, 0.05, 0.051, 0.052, 0.053", \
                        "0.057, 0.058, 0.059, 0.06, 0.061, 0.062, 0.063", \
                        "0.067, 0.068, 0.069, 0.07, 0.071, 0.072, 0.073", \
                        "0.077, 0.078, 0.079, 0.08, 0.081, 0.082, 0.083");
                }
                cell_fall ("delay_7") {
                    values ( \
                        "0.012, 0.013, 0.014, 0.015, 0.016, 0.017, 0.018", \
                        "0.022, 0.023, 0.024, 0.025, 0.026, 0.027, 0.028", \
                        "0.032, 0.033, 0.034, 0.035, 0.036, 0.037, 0.038", \
                        "0.042, 0.043, 0.044, 0.045, 0.046, 0.047, 0.048", \
                        "0.052, 0.053, 0.054, 0.055, 0.056, 0.057, 0.058", \
                        "0.062, 0.063, 0.064, 0.065, 0.066, 0.067, 0.068", \
                        "0.072, 0.073, 0.074, 0.075, 0.076, 0.077, 0.078");
                }
            }
        }
    }
    cell ("small_ebufn") {
        pin ("A") {
            direction : input;
        }
        pin ("TE_B") {
            direction : input;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_7") {
                    values ( \
                        "0.077, 0.078, 0.079, 0.08, 0.081, 0.082, 0.083", \
                        "0.087, 0.088, 0.089, 0.09, 0.091, 0.092, 0.093", \
                        "0.097, 0.098, 0.099, 0.1, 0.101, 0.102, 0.103", \
                        "0.107, 0.108, 0.109, 0.11, 0.111, 0.112, 0.113", \
                        "0.117, 0.118, 0.119, 0.12, 0.121, 0.122, 0.123", \
                        "0.127, 0.128, 0.129, 0.13, 0.131, 0.132, 0.133", \
                        "0.137, 0.138, 0.139, 0.14, 0.141, 0.142, 0.143");
                }
                cell_fall ("delay_7") {
                    values ( \
                        "0.087, 0.088, 0.089, 0.09, 0.091, 0.092, 0.093", \
                        "0.097, 0.098, 0.099, 0.1, 0.101, 0.102, 0.103", \
                        "0.107, 0.108, 0.109, 0.11, 0.111, 0.112, 0.113", \
                        "0.117, 0.118, 0.119, 0.12, 0.121, 0.122, 0.123", \
                        "0.127, 0.128, 0.129, 0.13, 0.131, 0.132, 0.133", \
                        "0.137, 0.138, 0.139, 0.14, 0.141, 0.142, 0.143", \
                        "0.147, 0.148, 0.149, 0.15, 0.151, 0.152, 0.153");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_enable;
                timing_sense : negative_unate;
                cell_rise ("delay_7") {
                    values ( \
                        "0.177, 0.178, 0.179, 0.18, 0.181, 0.182, 0.183", \
                        "0.187, 0.188, 0.189, 0.19, 0.191, 0.192, 0.193", \
                        "0.197, 0.198, 0.199, 0.2, 0.201, 0.202, 0.203", \
                        "0.207, 0.208, 0.209, 0.21, 0.211, 0.212, 0.213", \
                        "0.217, 0.218, 0.219, 0.22, 0.221, 0.222, 0.223", \
                        "0.227, 0.228, 0.229, 0.23, 0.231, 0.232, 0.233", \
                        "0.237, 0.238, 0.239, 0.24, 0.241, 0.242, 0.243");
                }
                cell_fall ("delay_7") {
                    values ( \
                        "0.187, 0.188, 0.189, 0.19, 0.191, 0.192, 0.193", \
                        "0.197, 0.198, 0.199, 0.2, 0.201, 0.202, 0.203", \
                        "0.207, 0.208, 0.209, 0.21, 0.211, 0.212, 0.213", \
                        "0.217, 0.218, 0.219, 0.22, 0.221, 0.222, 0.223", \
                        "0.227, 0.228, 0.229, 0.23, 0.231, 0.232, 0.233", \
                        "0.237, 0.238, 0.239, 0.24, 0.241, 0.242, 0.243", \
                        "0.247, 0.248, 0.249, 0.25, 0.251, 0.252, 0.253");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                timing_sense : positive_unate;
                cell_rise ("delay_7") {
                    values ( \
                        "0.277, 0.278, 0.279, 0.28, 0.281, 0.282, 0.283", \
                        "0.287, 0.288, 0.289, 0.29, 0.291, 0.292, 0.293", \
                        "0.297, 0.298, 0.299, 0.3, 0.301, 0.302, 0.303", \
                        "0.307, 0.308, 0.309, 0.31, 0.311, 0.312, 0.313", \
                        "0.317, 0.318, 0.319, 0.32, 0.321, 0.322, 0.323", \
                        "0.327, 0.328, 0.329, 0.33, 0.331, 0.332, 0.333", \
                        "0.337, 0.338, 0.339, 0.34, 0.341, 0.342, 0.343");
                }
                cell_fall ("delay_7") {
                    values ( \
                        "0.287, 0.288, 0.289, 0.29, 0.291, 0.292, 0.293", \
                        "0.297, 0.298, 0.299, 0.3, 0.301, 0.302, 0.303", \
                        "0.307, 0.308, 0.309, 0.31, 0.311, 0.312, 0.313", \
                        "0.317, 0.318, 0.319, 0.32, 0.321, 0.322, 0.323", \
                        "0.327, 0.328, 0.329, 0.33, 0.331, 0.332, 0.333", \
                        "0.337, 0.338, 0.339, 0.34, 0.341, 0.342, 0.343", \
                        "0.347, 0.348, 0.349, 0.35, 0.351, 0.352, 0.353");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
    cell ("small_ebufn_open") {
        pin ("TE_B") {
            direction : input;
        }
        pin ("Z") {
            direction : output;
            function : "1";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_enable;
                timing_sense : negative_unate;
                cell_rise ("delay_7") {
                    values ( \
                        "0.177, 0.178, 0.179, 0.18, 0.181, 0.182, 0.183", \
                        "0.187, 0.188, 0.189, 0.19, 0.191, 0.192, 0.193", \
                        "0.197, 0.198, 0.199, 0.2, 0.201, 0.202, 0.203", \
                        "0.207, 0.208, 0.209, 0.21, 0.211, 0.212, 0.213", \
                        "0.217, 0.218, 0.219, 0.22, 0.221, 0.222, 0.223", \
                        "0.227, 0.228, 0.229, 0.23, 0.231, 0.232, 0.233", \
                        "0.237, 0.238, 0.239, 0.24, 0.241, 0.242, 0.243");
                }
                cell_fall ("delay_7") {
                    values ( \
                        "0.187, 0.188, 0.189, 0.19, 0.191, 0.192, 0.193", \
                        "0.197, 0.198, 0.199, 0.2, 0.201, 0.202, 0.203", \
                        "0.207, 0.208, 0.209, 0.21, 0.211, 0.212, 0.213", \
                        "0.217, 0.218, 0.219, 0.22, 0.221, 0.222, 0.223", \
                        "0.227, 0.228, 0.229, 0.23, 0.231, 0.232, 0.233", \
                        "0.237, 0.238, 0.239, 0.24, 0.241, 0.242, 0.243", \
                        "0.247, 0.248, 0.249, 0.25, 0.251, 0.252, 0.253");
                }
            }
        }
    }
}
