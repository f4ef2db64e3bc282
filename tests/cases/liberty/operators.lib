/* One output for each form of Liberty boolean syntax */
library ("wg_cases_operators") {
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
    cell ("wg_test_operators") {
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
        pin ("X3") {
            direction : "output";
            function : "A & B ^ C";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("X1") {
            direction : "output";
            function : "!A + B'";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X8") {
            direction : "output";
            function : "A ^ B ^ C ^ D";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X2") {
            direction : "output";
            function : "A B | C*D";
        }
        pin ("X7") {
            direction : "output";
            function : "A'' + (B)(C) ^ D";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("X4") {
            direction : "output";
            function : "(A | B)' ^ !(C & D)";
        }
        pin ("X6") {
            direction : "output";
            function : "!(A + B) C";
        }
        pin ("X5") {
            direction : "output";
            function : "A & 1 | 0 & B";
        }
    }
}
