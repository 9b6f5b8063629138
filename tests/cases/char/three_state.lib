library ("small") {
    time_unit : "1ns";
    lu_table_template ("delay_3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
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
                cell_rise ("delay_3") {
                    values ("0.01, 0.02, 0.03", \
                            "0.04, 0.05, 0.06", \
                            "0.07, 0.08, 0.09");
                }
                cell_fall ("delay_3") {
                    values ("0.011, 0.021, 0.031", \
                            "0.041, 0.045, 0.061", \
                            "0.071, 0.081, 0.091");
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
                cell_rise ("delay_3") {
                    values ("0.1, 0.1, 0.1", "0.1, 0.11, 0.1", "0.1, 0.1, 0.1");
                }
                cell_fall ("delay_3") {
                    values ("0.1, 0.1, 0.1", "0.1, 0.12, 0.1", "0.1, 0.1, 0.1");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_enable;
                timing_sense : negative_unate;
                cell_rise ("delay_3") {
                    values ("0.2, 0.2, 0.2", "0.2, 0.21, 0.2", "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3") {
                    values ("0.2, 0.2, 0.2", "0.2, 0.22, 0.2", "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : three_state_disable;
                timing_sense : positive_unate;
                cell_rise ("delay_3") {
                    values ("0.3, 0.3, 0.3", "0.3, 0.31, 0.3", "0.3, 0.3, 0.3");
                }
                cell_fall ("delay_3") {
                    values ("0.3, 0.3, 0.3", "0.3, 0.32, 0.3", "0.3, 0.3, 0.3");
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
                cell_rise ("delay_3") {
                    values ("0.2, 0.2, 0.2", "0.2, 0.21, 0.2", "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3") {
                    values ("0.2, 0.2, 0.2", "0.2, 0.22, 0.2", "0.2, 0.2, 0.2");
                }
            }
        }
    }
}
