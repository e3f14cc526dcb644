/* ------------------------------------------------------------------------ */
/* verilog_latch_swapped.lib  A constraint template with its axes swapped   */
/* ------------------------------------------------------------------------ */
library ("verilog_latch_swapped") {
    time_unit : "1ns";
    lu_table_template ("constraint_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("huft__cfglat_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.03, 0.3, 1.3");
                    index_2 ("0.02, 0.2, 1.2");
                    values ("13.11, 13.12, 13.13", \
                            "13.21, 13.22, 13.23", \
                            "13.31, 13.32, 13.33");
                }
            }
        }
    }
}
