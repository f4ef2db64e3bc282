/* The function of pin Y has no closing quote */
library ("wg_cases_unclosed_string") {
    time_unit : "1ns";
    cell ("wg_test_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A);
        }
    }
}
