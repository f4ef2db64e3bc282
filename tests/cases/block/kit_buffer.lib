/* Stand-in for the kit Liberty, with the signal pins of sky130_fd_sc_hd__buf_1 only */
library ("wg_case_kit_buffer") {
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
        }
    }
}
