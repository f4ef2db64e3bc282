/* Stand-in for the clock gate's Liberty, with the signal pins of wg_icgrx_1 only */
library ("wg_case_clock_gate") {
    cell ("wg_icgrx_1") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") {
            clock_gate_clock_pin : true;
            clock : true;
            direction : input;
        }
        pin ("GATE") {
            clock_gate_enable_pin : true;
            direction : input;
            input_signal_level : "VDDL";
        }
        pin ("GCLK") {
            clock_gate_out_pin : true;
            direction : output;
            state_function : "(CLK*IQ)";
        }
    }
}
