/* Delay tables whose values do not fit their indices */
library ("wg_cases_tables") {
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
    cell ("wg_test_short") {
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
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0700000, 0.0900000, 0.1100000", \
                        "0.0800000, 0.1000000, 0.1200000", \
                        "0.0900000, 0.1100000, 0.1300000");
                }
                cell_rise ("del_3_3") {
                    values("0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3");
                }
                related_pin : "A";
            }
        }
    }
    cell ("wg_test_ragged") {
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
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0700000, 0.0900000, 0.1100000", \
                        "0.0800000, 0.1000000, 0.1200000", \
                        "0.0900000, 0.1100000, 0.1300000");
                }
                cell_rise ("del_3_3") {
                    values("0.1, 0.2, 0.3", \
                        "0.1, 0.2", \
                        "0.1, 0.2, 0.3");
                }
                related_pin : "A";
            }
        }
    }
    cell ("wg_test_empty") {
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
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0700000, 0.0900000, 0.1100000", \
                        "0.0800000, 0.1000000, 0.1200000", \
                        "0.0900000, 0.1100000, 0.1300000");
                }
                cell_rise ("del_3_3") {
                    values();
                }
                related_pin : "A";
            }
        }
    }
    cell ("wg_test_text") {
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
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0700000, 0.0900000, 0.1100000", \
                        "0.0800000, 0.1000000, 0.1200000", \
                        "0.0900000, 0.1100000, 0.1300000");
                }
                cell_rise ("del_3_3") {
                    values("0.1, 0.2, 0.3", \
                        "0.1, fast, 0.3", \
                        "0.1, 0.2, 0.3");
                }
                related_pin : "A";
            }
        }
    }
}
