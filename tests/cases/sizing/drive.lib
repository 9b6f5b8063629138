/* hand-written for the drive comparison: at the middle slew (index 3) and the largest load (index 2), the two S arcs
   of order_a and order_b are slower on opposite edges, and listed in opposite orders */
library (drive_case) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template (del_7_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5");
        index_2 ("0.0005, 0.05, 0.5");
    }
    cell ("order_a") {
        area : 15.0144;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A0";
                timing_type : "combinational";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.1000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.7000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.3000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.8000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                when : "!A0&A1";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.2000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.9000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
        }
    }
    cell ("order_b") {
        area : 15.0144;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                when : "!A0&A1";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.2000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.9000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.3000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.8000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
        }
    }
    cell ("mismatch") {
        area : 15.0144;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.3000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.8000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
            timing () {
                related_pin : "S";
                timing_type : "combinational";
                cell_rise ("del_7_3") {
                    index_2 ("0.0005, 0.05, 0.6");
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.2000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
                cell_fall ("del_7_3") {
                    index_2 ("0.0005, 0.05, 0.6");
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 0.9000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
        }
    }
    cell ("no_fall") {
        area : 15.0144;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A0";
                timing_type : "combinational";
                cell_rise ("del_7_3") {
                    values ("0.0000, 0.0100, 0.0200", "0.1000, 0.1100, 0.1200", "0.2000, 0.2100, 0.2200", "0.3000, 0.3100, 1.1000", "0.4000, 0.4100, 0.4200", "0.5000, 0.5100, 0.5200", "0.6000, 0.6100, 0.6200");
                }
            }
        }
    }
}
