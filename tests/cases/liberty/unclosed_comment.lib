/* A comment inside the cell is never closed */
library ("wg_cases_unclosed_comment") {
    time_unit : "1ns";
    cell ("wg_test_inv") {
        /* receiver inverter
        pin ("A") {
            direction : "input";
        }
    }
}
