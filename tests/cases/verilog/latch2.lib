/* Two receiver latches on one GATE, in the form of the latch Liberty writer, with
   negative hold (and one negative setup) in the middle of the constraint tables */
library ("wg_cases_latch2") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VDDL", 1.2000000000);
    input_voltage ("wg_receiver") {
        vil : 0.3600000000;
        vih : 0.8400000000;
        vimin : 0.0000000000;
        vimax : 1.2000000000;
    }
    lu_table_template ("wg_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0009247000, 0.0017100000, 0.0031623000, 0.0058480000, 0.0108148000, 0.0200000000");
    }
    lu_table_template ("wg_constraint") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
        index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }
    lu_table_template ("wg_pulse") {
        variable_1 : related_pin_transition;
        index_1("0.0100000000, 0.5000000000, 1.5000000000");
    }
    cell ("wg_test_dlrx2") {
        area : 27.5000000000;
        cell_footprint : "wg_test_dlrx2";
        latch ("IQ0","IQN0") {
            enable : "GATE";
            data_in : "D0";
        }
        latch ("IQ1","IQN1") {
            enable : "GATE";
            data_in : "D1";
        }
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
        pin ("D0") {
            capacitance : 0.0021000000;
            clock : "false";
            direction : "input";
            input_signal_level : "VDDL";
            input_voltage : "wg_receiver";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.1371000, 0.1491000, 0.1611000, 0.1731000, 0.1851000, 0.1971000, 0.2091000", \
                            "0.1771000, 0.1891000, 0.2011000, 0.2131000, 0.2251000, 0.2371000, 0.2491000", \
                            "0.2171000, 0.2291000, 0.2411000, 0.2531000, 0.2651000, 0.2771000, 0.2891000");
                }
                fall_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.1082000, 0.1202000, 0.1322000, 0.1442000, 0.1562000, 0.1682000, 0.1802000", \
                            "0.1482000, 0.1602000, 0.1722000, 0.1842000, 0.1962000, 0.2082000, 0.2202000", \
                            "0.1882000, 0.2002000, 0.2122000, 0.2242000, 0.2362000, 0.2482000, 0.2602000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.1735000, -0.1615000, -0.1495000, -0.1375000, -0.1255000, -0.1135000, -0.1015000", \
                            "-0.1335000, -0.1215000, -0.1095000, -0.0975000, -0.0855000, -0.0735000, -0.0615000", \
                            "-0.0935000, -0.0815000, -0.0695000, -0.0575000, -0.0455000, -0.0335000, -0.0215000");
                }
                fall_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.1221000, -0.1101000, -0.0981000, -0.0861000, -0.0741000, -0.0621000, -0.0501000", \
                            "-0.0821000, -0.0701000, -0.0581000, -0.0461000, -0.0341000, -0.0221000, -0.0101000", \
                            "-0.0421000, -0.0301000, -0.0181000, -0.0061000, 0.0059000, 0.0179000, 0.0299000");
                }
            }
        }
        pin ("D1") {
            capacitance : 0.0021000000;
            clock : "false";
            direction : "input";
            input_signal_level : "VDDL";
            input_voltage : "wg_receiver";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.1447000, 0.1567000, 0.1687000, 0.1807000, 0.1927000, 0.2047000, 0.2167000", \
                            "0.1847000, 0.1967000, 0.2087000, 0.2207000, 0.2327000, 0.2447000, 0.2567000", \
                            "0.2247000, 0.2367000, 0.2487000, 0.2607000, 0.2727000, 0.2847000, 0.2967000");
                }
                fall_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0883000, -0.0763000, -0.0643000, -0.0523000, -0.0403000, -0.0283000, -0.0163000", \
                            "-0.0483000, -0.0363000, -0.0243000, -0.0123000, -0.0003000, 0.0117000, 0.0237000", \
                            "-0.0083000, 0.0037000, 0.0157000, 0.0277000, 0.0397000, 0.0517000, 0.0637000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.1772000, -0.1652000, -0.1532000, -0.1412000, -0.1292000, -0.1172000, -0.1052000", \
                            "-0.1372000, -0.1252000, -0.1132000, -0.1012000, -0.0892000, -0.0772000, -0.0652000", \
                            "-0.0972000, -0.0852000, -0.0732000, -0.0612000, -0.0492000, -0.0372000, -0.0252000");
                }
                fall_constraint ("wg_constraint") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0253000, -0.0133000, -0.0013000, 0.0107000, 0.0227000, 0.0347000, 0.0467000", \
                            "0.0147000, 0.0267000, 0.0387000, 0.0507000, 0.0627000, 0.0747000, 0.0867000", \
                            "0.0547000, 0.0667000, 0.0787000, 0.0907000, 0.1027000, 0.1147000, 0.1267000");
                }
            }
        }
        pin ("GATE") {
            capacitance : 0.0017500000;
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("wg_pulse") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3120000, 0.3561000, 0.5122000");
                }
            }
        }
        pin ("Q0") {
            direction : "output";
            function : "IQ0";
            max_capacitance : 0.0200000000;
            timing () {
                related_pin : "D0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wg_delay") {
                    values("0.3082000, 0.3312000, 0.3542000, 0.3772000, 0.4002000, 0.4232000, 0.4462000", \
                            "0.3192000, 0.3422000, 0.3652000, 0.3882000, 0.4112000, 0.4342000, 0.4572000", \
                            "0.3302000, 0.3532000, 0.3762000, 0.3992000, 0.4222000, 0.4452000, 0.4682000", \
                            "0.3412000, 0.3642000, 0.3872000, 0.4102000, 0.4332000, 0.4562000, 0.4792000", \
                            "0.3522000, 0.3752000, 0.3982000, 0.4212000, 0.4442000, 0.4672000, 0.4902000", \
                            "0.3632000, 0.3862000, 0.4092000, 0.4322000, 0.4552000, 0.4782000, 0.5012000", \
                            "0.3742000, 0.3972000, 0.4202000, 0.4432000, 0.4662000, 0.4892000, 0.5122000");
                }
                cell_fall ("wg_delay") {
                    values("0.1183000, 0.1413000, 0.1643000, 0.1873000, 0.2103000, 0.2333000, 0.2563000", \
                            "0.1293000, 0.1523000, 0.1753000, 0.1983000, 0.2213000, 0.2443000, 0.2673000", \
                            "0.1403000, 0.1633000, 0.1863000, 0.2093000, 0.2323000, 0.2553000, 0.2783000", \
                            "0.1513000, 0.1743000, 0.1973000, 0.2203000, 0.2433000, 0.2663000, 0.2893000", \
                            "0.1623000, 0.1853000, 0.2083000, 0.2313000, 0.2543000, 0.2773000, 0.3003000", \
                            "0.1733000, 0.1963000, 0.2193000, 0.2423000, 0.2653000, 0.2883000, 0.3113000", \
                            "0.1843000, 0.2073000, 0.2303000, 0.2533000, 0.2763000, 0.2993000, 0.3223000");
                }
                rise_transition ("wg_delay") {
                    values("0.1120000, 0.1210000, 0.1300000, 0.1390000, 0.1480000, 0.1570000, 0.1660000", \
                            "0.1160000, 0.1250000, 0.1340000, 0.1430000, 0.1520000, 0.1610000, 0.1700000", \
                            "0.1200000, 0.1290000, 0.1380000, 0.1470000, 0.1560000, 0.1650000, 0.1740000", \
                            "0.1240000, 0.1330000, 0.1420000, 0.1510000, 0.1600000, 0.1690000, 0.1780000", \
                            "0.1280000, 0.1370000, 0.1460000, 0.1550000, 0.1640000, 0.1730000, 0.1820000", \
                            "0.1320000, 0.1410000, 0.1500000, 0.1590000, 0.1680000, 0.1770000, 0.1860000", \
                            "0.1360000, 0.1450000, 0.1540000, 0.1630000, 0.1720000, 0.1810000, 0.1900000");
                }
                fall_transition ("wg_delay") {
                    values("0.0430000, 0.0520000, 0.0610000, 0.0700000, 0.0790000, 0.0880000, 0.0970000", \
                            "0.0470000, 0.0560000, 0.0650000, 0.0740000, 0.0830000, 0.0920000, 0.1010000", \
                            "0.0510000, 0.0600000, 0.0690000, 0.0780000, 0.0870000, 0.0960000, 0.1050000", \
                            "0.0550000, 0.0640000, 0.0730000, 0.0820000, 0.0910000, 0.1000000, 0.1090000", \
                            "0.0590000, 0.0680000, 0.0770000, 0.0860000, 0.0950000, 0.1040000, 0.1130000", \
                            "0.0630000, 0.0720000, 0.0810000, 0.0900000, 0.0990000, 0.1080000, 0.1170000", \
                            "0.0670000, 0.0760000, 0.0850000, 0.0940000, 0.1030000, 0.1120000, 0.1210000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("wg_delay") {
                    values("0.2330000, 0.2560000, 0.2790000, 0.3020000, 0.3250000, 0.3480000, 0.3710000", \
                            "0.2440000, 0.2670000, 0.2900000, 0.3130000, 0.3360000, 0.3590000, 0.3820000", \
                            "0.2550000, 0.2780000, 0.3010000, 0.3240000, 0.3470000, 0.3700000, 0.3930000", \
                            "0.2660000, 0.2890000, 0.3120000, 0.3350000, 0.3580000, 0.3810000, 0.4040000", \
                            "0.2770000, 0.3000000, 0.3230000, 0.3460000, 0.3690000, 0.3920000, 0.4150000", \
                            "0.2880000, 0.3110000, 0.3340000, 0.3570000, 0.3800000, 0.4030000, 0.4260000", \
                            "0.2990000, 0.3220000, 0.3450000, 0.3680000, 0.3910000, 0.4140000, 0.4370000");
                }
                cell_fall ("wg_delay") {
                    values("0.1891000, 0.2121000, 0.2351000, 0.2581000, 0.2811000, 0.3041000, 0.3271000", \
                            "0.2001000, 0.2231000, 0.2461000, 0.2691000, 0.2921000, 0.3151000, 0.3381000", \
                            "0.2111000, 0.2341000, 0.2571000, 0.2801000, 0.3031000, 0.3261000, 0.3491000", \
                            "0.2221000, 0.2451000, 0.2681000, 0.2911000, 0.3141000, 0.3371000, 0.3601000", \
                            "0.2331000, 0.2561000, 0.2791000, 0.3021000, 0.3251000, 0.3481000, 0.3711000", \
                            "0.2441000, 0.2671000, 0.2901000, 0.3131000, 0.3361000, 0.3591000, 0.3821000", \
                            "0.2551000, 0.2781000, 0.3011000, 0.3241000, 0.3471000, 0.3701000, 0.3931000");
                }
                rise_transition ("wg_delay") {
                    values("0.1100000, 0.1190000, 0.1280000, 0.1370000, 0.1460000, 0.1550000, 0.1640000", \
                            "0.1140000, 0.1230000, 0.1320000, 0.1410000, 0.1500000, 0.1590000, 0.1680000", \
                            "0.1180000, 0.1270000, 0.1360000, 0.1450000, 0.1540000, 0.1630000, 0.1720000", \
                            "0.1220000, 0.1310000, 0.1400000, 0.1490000, 0.1580000, 0.1670000, 0.1760000", \
                            "0.1260000, 0.1350000, 0.1440000, 0.1530000, 0.1620000, 0.1710000, 0.1800000", \
                            "0.1300000, 0.1390000, 0.1480000, 0.1570000, 0.1660000, 0.1750000, 0.1840000", \
                            "0.1340000, 0.1430000, 0.1520000, 0.1610000, 0.1700000, 0.1790000, 0.1880000");
                }
                fall_transition ("wg_delay") {
                    values("0.0420000, 0.0510000, 0.0600000, 0.0690000, 0.0780000, 0.0870000, 0.0960000", \
                            "0.0460000, 0.0550000, 0.0640000, 0.0730000, 0.0820000, 0.0910000, 0.1000000", \
                            "0.0500000, 0.0590000, 0.0680000, 0.0770000, 0.0860000, 0.0950000, 0.1040000", \
                            "0.0540000, 0.0630000, 0.0720000, 0.0810000, 0.0900000, 0.0990000, 0.1080000", \
                            "0.0580000, 0.0670000, 0.0760000, 0.0850000, 0.0940000, 0.1030000, 0.1120000", \
                            "0.0620000, 0.0710000, 0.0800000, 0.0890000, 0.0980000, 0.1070000, 0.1160000", \
                            "0.0660000, 0.0750000, 0.0840000, 0.0930000, 0.1020000, 0.1110000, 0.1200000");
                }
            }
        }
        pin ("Q1") {
            direction : "output";
            function : "IQ1";
            max_capacitance : 0.0200000000;
            timing () {
                related_pin : "D1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("wg_delay") {
                    values("0.3168000, 0.3398000, 0.3628000, 0.3858000, 0.4088000, 0.4318000, 0.4548000", \
                            "0.3278000, 0.3508000, 0.3738000, 0.3968000, 0.4198000, 0.4428000, 0.4658000", \
                            "0.3388000, 0.3618000, 0.3848000, 0.4078000, 0.4308000, 0.4538000, 0.4768000", \
                            "0.3498000, 0.3728000, 0.3958000, 0.4188000, 0.4418000, 0.4648000, 0.4878000", \
                            "0.3608000, 0.3838000, 0.4068000, 0.4298000, 0.4528000, 0.4758000, 0.4988000", \
                            "0.3718000, 0.3948000, 0.4178000, 0.4408000, 0.4638000, 0.4868000, 0.5098000", \
                            "0.3828000, 0.4058000, 0.4288000, 0.4518000, 0.4748000, 0.4978000, 0.5208000");
                }
                cell_fall ("wg_delay") {
                    values("0.1231000, 0.1461000, 0.1691000, 0.1921000, 0.2151000, 0.2381000, 0.2611000", \
                            "0.1341000, 0.1571000, 0.1801000, 0.2031000, 0.2261000, 0.2491000, 0.2721000", \
                            "0.1451000, 0.1681000, 0.1911000, 0.2141000, 0.2371000, 0.2601000, 0.2831000", \
                            "0.1561000, 0.1791000, 0.2021000, 0.2251000, 0.2481000, 0.2711000, 0.2941000", \
                            "0.1671000, 0.1901000, 0.2131000, 0.2361000, 0.2591000, 0.2821000, 0.3051000", \
                            "0.1781000, 0.2011000, 0.2241000, 0.2471000, 0.2701000, 0.2931000, 0.3161000", \
                            "0.1891000, 0.2121000, 0.2351000, 0.2581000, 0.2811000, 0.3041000, 0.3271000");
                }
                rise_transition ("wg_delay") {
                    values("0.1140000, 0.1230000, 0.1320000, 0.1410000, 0.1500000, 0.1590000, 0.1680000", \
                            "0.1180000, 0.1270000, 0.1360000, 0.1450000, 0.1540000, 0.1630000, 0.1720000", \
                            "0.1220000, 0.1310000, 0.1400000, 0.1490000, 0.1580000, 0.1670000, 0.1760000", \
                            "0.1260000, 0.1350000, 0.1440000, 0.1530000, 0.1620000, 0.1710000, 0.1800000", \
                            "0.1300000, 0.1390000, 0.1480000, 0.1570000, 0.1660000, 0.1750000, 0.1840000", \
                            "0.1340000, 0.1430000, 0.1520000, 0.1610000, 0.1700000, 0.1790000, 0.1880000", \
                            "0.1380000, 0.1470000, 0.1560000, 0.1650000, 0.1740000, 0.1830000, 0.1920000");
                }
                fall_transition ("wg_delay") {
                    values("0.0440000, 0.0530000, 0.0620000, 0.0710000, 0.0800000, 0.0890000, 0.0980000", \
                            "0.0480000, 0.0570000, 0.0660000, 0.0750000, 0.0840000, 0.0930000, 0.1020000", \
                            "0.0520000, 0.0610000, 0.0700000, 0.0790000, 0.0880000, 0.0970000, 0.1060000", \
                            "0.0560000, 0.0650000, 0.0740000, 0.0830000, 0.0920000, 0.1010000, 0.1100000", \
                            "0.0600000, 0.0690000, 0.0780000, 0.0870000, 0.0960000, 0.1050000, 0.1140000", \
                            "0.0640000, 0.0730000, 0.0820000, 0.0910000, 0.1000000, 0.1090000, 0.1180000", \
                            "0.0680000, 0.0770000, 0.0860000, 0.0950000, 0.1040000, 0.1130000, 0.1220000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("wg_delay") {
                    values("0.2382000, 0.2612000, 0.2842000, 0.3072000, 0.3302000, 0.3532000, 0.3762000", \
                            "0.2492000, 0.2722000, 0.2952000, 0.3182000, 0.3412000, 0.3642000, 0.3872000", \
                            "0.2602000, 0.2832000, 0.3062000, 0.3292000, 0.3522000, 0.3752000, 0.3982000", \
                            "0.2712000, 0.2942000, 0.3172000, 0.3402000, 0.3632000, 0.3862000, 0.4092000", \
                            "0.2822000, 0.3052000, 0.3282000, 0.3512000, 0.3742000, 0.3972000, 0.4202000", \
                            "0.2932000, 0.3162000, 0.3392000, 0.3622000, 0.3852000, 0.4082000, 0.4312000", \
                            "0.3042000, 0.3272000, 0.3502000, 0.3732000, 0.3962000, 0.4192000, 0.4422000");
                }
                cell_fall ("wg_delay") {
                    values("0.1937000, 0.2167000, 0.2397000, 0.2627000, 0.2857000, 0.3087000, 0.3317000", \
                            "0.2047000, 0.2277000, 0.2507000, 0.2737000, 0.2967000, 0.3197000, 0.3427000", \
                            "0.2157000, 0.2387000, 0.2617000, 0.2847000, 0.3077000, 0.3307000, 0.3537000", \
                            "0.2267000, 0.2497000, 0.2727000, 0.2957000, 0.3187000, 0.3417000, 0.3647000", \
                            "0.2377000, 0.2607000, 0.2837000, 0.3067000, 0.3297000, 0.3527000, 0.3757000", \
                            "0.2487000, 0.2717000, 0.2947000, 0.3177000, 0.3407000, 0.3637000, 0.3867000", \
                            "0.2597000, 0.2827000, 0.3057000, 0.3287000, 0.3517000, 0.3747000, 0.3977000");
                }
                rise_transition ("wg_delay") {
                    values("0.1110000, 0.1200000, 0.1290000, 0.1380000, 0.1470000, 0.1560000, 0.1650000", \
                            "0.1150000, 0.1240000, 0.1330000, 0.1420000, 0.1510000, 0.1600000, 0.1690000", \
                            "0.1190000, 0.1280000, 0.1370000, 0.1460000, 0.1550000, 0.1640000, 0.1730000", \
                            "0.1230000, 0.1320000, 0.1410000, 0.1500000, 0.1590000, 0.1680000, 0.1770000", \
                            "0.1270000, 0.1360000, 0.1450000, 0.1540000, 0.1630000, 0.1720000, 0.1810000", \
                            "0.1310000, 0.1400000, 0.1490000, 0.1580000, 0.1670000, 0.1760000, 0.1850000", \
                            "0.1350000, 0.1440000, 0.1530000, 0.1620000, 0.1710000, 0.1800000, 0.1890000");
                }
                fall_transition ("wg_delay") {
                    values("0.0425000, 0.0515000, 0.0605000, 0.0695000, 0.0785000, 0.0875000, 0.0965000", \
                            "0.0465000, 0.0555000, 0.0645000, 0.0735000, 0.0825000, 0.0915000, 0.1005000", \
                            "0.0505000, 0.0595000, 0.0685000, 0.0775000, 0.0865000, 0.0955000, 0.1045000", \
                            "0.0545000, 0.0635000, 0.0725000, 0.0815000, 0.0905000, 0.0995000, 0.1085000", \
                            "0.0585000, 0.0675000, 0.0765000, 0.0855000, 0.0945000, 0.1035000, 0.1125000", \
                            "0.0625000, 0.0715000, 0.0805000, 0.0895000, 0.0985000, 0.1075000, 0.1165000", \
                            "0.0665000, 0.0755000, 0.0845000, 0.0935000, 0.1025000, 0.1115000, 0.1205000");
                }
            }
        }
    }
}
