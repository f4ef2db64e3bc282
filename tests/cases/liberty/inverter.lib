/* Receiver inverter with 3 x 3 tables */
library ("wg_cases_inverter") {
    define(cell_note, cell, string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    default_max_transition : 1.5000000000 ;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VDDL", 1.2000000000);
    lu_table_template ("del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
    }

    /* The cell_fall table takes its indices from the template. */
    cell ("wg_test_inv") {
        area : 3.7536000000;
        cell_note : "receiver inverter, input at VDDL";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
            input_signal_level : "VDDL";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_3_3") {
                    values("0.0140000, 0.0360000, 0.2280000", \
                        "0.0310000, 0.0830000, 0.2760000", \
                        "0.0580000, 0.1290000, 0.3540000");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0210000, 0.0550000, 0.3010000", \
                        "0.0480000, 0.1240000, 0.3920000", \
                        "0.0930000, 0.1870000, 0.5170000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
