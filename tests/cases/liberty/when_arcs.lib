/* XOR2 whose arcs each have one timing group per state of the other input */
library ("wg_cases_when") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
    }
    cell ("wg_test_xor2") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0200000, 0.0400000, 0.0600000", \
                        "0.0300000, 0.0500000, 0.0700000", \
                        "0.0400000, 0.0600000, 0.0800000");
                }
                cell_rise ("del_3_3") {
                    values("0.1700000, 0.1900000, 0.2100000", \
                        "0.1800000, 0.2000000, 0.2200000", \
                        "0.1900000, 0.2100000, 0.2300000");
                }
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                when : "B";
            }
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0500000, 0.0700000, 0.0900000", \
                        "0.0600000, 0.0800000, 0.1000000", \
                        "0.0700000, 0.0900000, 0.1100000");
                }
                cell_rise ("del_3_3") {
                    values("0.1200000, 0.1400000, 0.1600000", \
                        "0.1300000, 0.1500000, 0.1700000", \
                        "0.1400000, 0.1600000, 0.1800000");
                }
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                when : "!B";
            }
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0600000, 0.0800000, 0.1000000", \
                        "0.0700000, 0.0900000, 0.1100000", \
                        "0.0800000, 0.1000000, 0.1200000");
                }
                cell_rise ("del_3_3") {
                    values("0.0800000, 0.1000000, 0.1200000", \
                        "0.0900000, 0.1100000, 0.1300000", \
                        "0.1000000, 0.1200000, 0.1400000");
                }
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                when : "A";
            }
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0300000, 0.0500000, 0.0700000", \
                        "0.0400000, 0.0600000, 0.0800000", \
                        "0.0500000, 0.0700000, 0.0900000");
                }
                cell_rise ("del_3_3") {
                    values("0.1400000, 0.1600000, 0.1800000", \
                        "0.1500000, 0.1700000, 0.1900000", \
                        "0.1600000, 0.1800000, 0.2000000");
                }
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                when : "!A";
            }
        }
    }
}
