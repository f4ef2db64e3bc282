/* Stand-in for the library's Liberty, with the signal pins of wg_dlrx2_1 and wg_rxinv_1 only */
library ("wg_case_latch_inverter") {
    cell ("wg_dlrx2_1") {
        latch ("IQ0","IQN0") {
            enable : "GATE";
            data_in : "D0";
        }
        latch ("IQ1","IQN1") {
            enable : "GATE";
            data_in : "D1";
        }
        pin ("D0") {
            direction : input;
            input_signal_level : "VDDL";
        }
        pin ("D1") {
            direction : input;
            input_signal_level : "VDDL";
        }
        pin ("GATE") {
            clock : true;
            direction : input;
        }
        pin ("Q0") {
            direction : output;
            function : "IQ0";
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
            }
        }
        pin ("Q1") {
            direction : output;
            function : "IQ1";
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
            }
        }
    }
    cell ("wg_rxinv_1") {
        pin ("A") {
            direction : input;
            input_signal_level : "VDDL";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
}
