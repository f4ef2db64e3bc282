library ("wg_case_no_cells") {
    time_unit : "1ns";
}
