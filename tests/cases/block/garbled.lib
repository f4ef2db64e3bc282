library ("wg_case_garbled") {
    cell ("wg_rxinv_1") {
        pin ("A") {
            direction : input;
            input_signal_level "VDDL";
        }
    }
}
