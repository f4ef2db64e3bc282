/* Two NOR2 cells, one for each way of writing the function, with 7 x 7 tables */
library ("wg_cases_nor2") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VDDL", 1.2000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("wg_test_nor2") {
        area : 3.7536000000;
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
            capacitance : 0.0023000000;
            direction : "input";
            input_signal_level : "VDDL";
        }
        pin ("B") {
            capacitance : 0.0023000000;
            direction : "input";
            input_signal_level : "VDDL";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0100000, 0.0120000, 0.0160000, 0.0220000, 0.0300000, 0.0400000, 0.0520000", \
                        "0.0140000, 0.0160000, 0.0200000, 0.0260000, 0.0340000, 0.0440000, 0.0560000", \
                        "0.0180000, 0.0200000, 0.0240000, 0.0300000, 0.0380000, 0.0480000, 0.0600000", \
                        "0.0220000, 0.0240000, 0.0280000, 0.0340000, 0.0420000, 0.0520000, 0.0640000", \
                        "0.0260000, 0.0280000, 0.0320000, 0.0380000, 0.0460000, 0.0560000, 0.0680000", \
                        "0.0300000, 0.0320000, 0.0360000, 0.0420000, 0.0500000, 0.0600000, 0.0720000", \
                        "0.0340000, 0.0360000, 0.0400000, 0.0460000, 0.0540000, 0.0640000, 0.0760000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0200000, 0.0230000, 0.0290000, 0.0380000, 0.0500000, 0.0650000, 0.0830000", \
                        "0.0260000, 0.0290000, 0.0350000, 0.0440000, 0.0560000, 0.0710000, 0.0890000", \
                        "0.0320000, 0.0350000, 0.0410000, 0.0500000, 0.0620000, 0.0770000, 0.0950000", \
                        "0.0380000, 0.0410000, 0.0470000, 0.0560000, 0.0680000, 0.0830000, 0.1010000", \
                        "0.0440000, 0.0470000, 0.0530000, 0.0620000, 0.0740000, 0.0890000, 0.1070000", \
                        "0.0500000, 0.0530000, 0.0590000, 0.0680000, 0.0800000, 0.0950000, 0.1130000", \
                        "0.0560000, 0.0590000, 0.0650000, 0.0740000, 0.0860000, 0.1010000, 0.1190000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0150000, 0.0170000, 0.0210000, 0.0270000, 0.0350000, 0.0450000, 0.0570000", \
                        "0.0190000, 0.0210000, 0.0250000, 0.0310000, 0.0390000, 0.0490000, 0.0610000", \
                        "0.0230000, 0.0250000, 0.0290000, 0.0350000, 0.0430000, 0.0530000, 0.0650000", \
                        "0.0270000, 0.0290000, 0.0330000, 0.0390000, 0.0470000, 0.0570000, 0.0690000", \
                        "0.0310000, 0.0330000, 0.0370000, 0.0430000, 0.0510000, 0.0610000, 0.0730000", \
                        "0.0350000, 0.0370000, 0.0410000, 0.0470000, 0.0550000, 0.0650000, 0.0770000", \
                        "0.0390000, 0.0410000, 0.0450000, 0.0510000, 0.0590000, 0.0690000, 0.0810000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0300000, 0.0330000, 0.0390000, 0.0480000, 0.0600000, 0.0750000, 0.0930000", \
                        "0.0360000, 0.0390000, 0.0450000, 0.0540000, 0.0660000, 0.0810000, 0.0990000", \
                        "0.0420000, 0.0450000, 0.0510000, 0.0600000, 0.0720000, 0.0870000, 0.1050000", \
                        "0.0480000, 0.0510000, 0.0570000, 0.0660000, 0.0780000, 0.0930000, 0.1110000", \
                        "0.0540000, 0.0570000, 0.0630000, 0.0720000, 0.0840000, 0.0990000, 0.1170000", \
                        "0.0600000, 0.0630000, 0.0690000, 0.0780000, 0.0900000, 0.1050000, 0.1230000", \
                        "0.0660000, 0.0690000, 0.0750000, 0.0840000, 0.0960000, 0.1110000, 0.1290000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("wg_test_nor2b") {
        area : 3.7536000000;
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
            capacitance : 0.0023000000;
            direction : "input";
            input_signal_level : "VDDL";
        }
        pin ("B") {
            capacitance : 0.0023000000;
            direction : "input";
            input_signal_level : "VDDL";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A|B))";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0100000, 0.0120000, 0.0160000, 0.0220000, 0.0300000, 0.0400000, 0.0520000", \
                        "0.0140000, 0.0160000, 0.0200000, 0.0260000, 0.0340000, 0.0440000, 0.0560000", \
                        "0.0180000, 0.0200000, 0.0240000, 0.0300000, 0.0380000, 0.0480000, 0.0600000", \
                        "0.0220000, 0.0240000, 0.0280000, 0.0340000, 0.0420000, 0.0520000, 0.0640000", \
                        "0.0260000, 0.0280000, 0.0320000, 0.0380000, 0.0460000, 0.0560000, 0.0680000", \
                        "0.0300000, 0.0320000, 0.0360000, 0.0420000, 0.0500000, 0.0600000, 0.0720000", \
                        "0.0340000, 0.0360000, 0.0400000, 0.0460000, 0.0540000, 0.0640000, 0.0760000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0200000, 0.0230000, 0.0290000, 0.0380000, 0.0500000, 0.0650000, 0.0830000", \
                        "0.0260000, 0.0290000, 0.0350000, 0.0440000, 0.0560000, 0.0710000, 0.0890000", \
                        "0.0320000, 0.0350000, 0.0410000, 0.0500000, 0.0620000, 0.0770000, 0.0950000", \
                        "0.0380000, 0.0410000, 0.0470000, 0.0560000, 0.0680000, 0.0830000, 0.1010000", \
                        "0.0440000, 0.0470000, 0.0530000, 0.0620000, 0.0740000, 0.0890000, 0.1070000", \
                        "0.0500000, 0.0530000, 0.0590000, 0.0680000, 0.0800000, 0.0950000, 0.1130000", \
                        "0.0560000, 0.0590000, 0.0650000, 0.0740000, 0.0860000, 0.1010000, 0.1190000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0150000, 0.0170000, 0.0210000, 0.0270000, 0.0350000, 0.0450000, 0.0570000", \
                        "0.0190000, 0.0210000, 0.0250000, 0.0310000, 0.0390000, 0.0490000, 0.0610000", \
                        "0.0230000, 0.0250000, 0.0290000, 0.0350000, 0.0430000, 0.0530000, 0.0650000", \
                        "0.0270000, 0.0290000, 0.0330000, 0.0390000, 0.0470000, 0.0570000, 0.0690000", \
                        "0.0310000, 0.0330000, 0.0370000, 0.0430000, 0.0510000, 0.0610000, 0.0730000", \
                        "0.0350000, 0.0370000, 0.0410000, 0.0470000, 0.0550000, 0.0650000, 0.0770000", \
                        "0.0390000, 0.0410000, 0.0450000, 0.0510000, 0.0590000, 0.0690000, 0.0810000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.0300000, 0.0330000, 0.0390000, 0.0480000, 0.0600000, 0.0750000, 0.0930000", \
                        "0.0360000, 0.0390000, 0.0450000, 0.0540000, 0.0660000, 0.0810000, 0.0990000", \
                        "0.0420000, 0.0450000, 0.0510000, 0.0600000, 0.0720000, 0.0870000, 0.1050000", \
                        "0.0480000, 0.0510000, 0.0570000, 0.0660000, 0.0780000, 0.0930000, 0.1110000", \
                        "0.0540000, 0.0570000, 0.0630000, 0.0720000, 0.0840000, 0.0990000, 0.1170000", \
                        "0.0600000, 0.0630000, 0.0690000, 0.0780000, 0.0900000, 0.1050000, 0.1230000", \
                        "0.0660000, 0.0690000, 0.0750000, 0.0840000, 0.0960000, 0.1110000, 0.1290000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
