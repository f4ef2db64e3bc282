library ("nokit_latch") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0410000000, 0.2020000000, 0.3630000000", \
                        "-0.1310000000, 0.0240000000, 0.1850000000", \
                        "-0.3070000000, -0.1520000000, 0.0060000000");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1900000000, 0.2810000000, 0.3120000000", \
                        "0.1050000000, 0.1920000000, 0.2230000000", \
                        "0.0480000000, 0.1290000000, 0.1570000000");
                }
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0280000000, -0.1880000000, -0.3540000000", \
                        "0.1460000000, -0.0110000000, -0.1770000000", \
                        "0.3250000000, 0.1640000000, 0.0030000000");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1820000000, -0.2710000000, -0.3010000000", \
                        "-0.0840000000, -0.1690000000, -0.2050000000", \
                        "0.0040000000, -0.0830000000, -0.1150000000");
                }
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17", \
                        "0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27", \
                        "0.31, 0.32, 0.33, 0.34, 0.35, 0.36, 0.37", \
                        "0.41, 0.42, 0.43, 0.44, 0.45, 0.46, 0.47", \
                        "0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57", \
                        "0.61, 0.62, 0.63, 0.64, 0.65, 0.66, 0.67", \
                        "0.71, 0.72, 0.73, 0.74, 0.75, 0.76, 0.77");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
