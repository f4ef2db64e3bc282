/* The pin group of A is never closed */
library ("wg_cases_unbalanced") {
    time_unit : "1ns";
    cell ("wg_test_inv") {
        pin ("A") {
            direction : "input";
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
