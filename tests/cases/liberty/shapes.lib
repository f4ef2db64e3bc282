/* Lookup tables of several shapes, one of them with a line continued inside its quotes */
library ("wg_cases_shapes") {
    time_unit : "1ns";
    lu_table_template ("del_3_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("constraint_5") {
        variable_1 : "related_pin_transition";
        index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 1.5000000000");
    }
    cell ("wg_test_shapes") {
        timing () {
            cell_rise ("del_3_5") {
                index_1("0.0100000000, 0.5000000000, 1.5000000000");
                index_2("0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.1000000000");
                values("0.0110000, 0.0120000, 0.0130000, 0.0140000, 0.0150000", \
                    "0.0210000, 0.0220000, 0.0230000, 0.0240000, 0.0250000", \
                    "0.0310000, 0.0320000, 0.0330000, 0.0340000, 0.0350000");
            }
            rise_constraint ("constraint_5") {
                values("0.1100000, 0.1200000, 0.1300000, 0.1400000, 0.1500000");
            }
            cell_fall ("scalar") {
                values("0.2500000");
            }
            fall_transition ("del_3_5") {
                index_1("0.0100000000, 0.5000000000, 1.5000000000");
                index_2("0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.1000000000");
                values("0.0410000, 0.0420000, \
                    0.0430000, 0.0440000, 0.0450000", \
                    "0.0510000, 0.0520000, 0.0530000, \
                    0.0540000, 0.0550000", \
                    "0.0610000, 0.0620000, 0.0630000, 0.0640000, 0.0650000");
            }
        }
    }
}
