/* The direction of pin Y has no colon */
library ("wg_cases_bad_attribute") {
    time_unit : "1ns";
    cell ("wg_test_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction "output";
            function : "(!A)";
        }
    }
}
