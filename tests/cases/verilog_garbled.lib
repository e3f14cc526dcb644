/* ------------------------------------------------------------------------ */
/* verilog_garbled.lib  A timing group cut off before its table closes      */
/* ------------------------------------------------------------------------ */
library ("verilog_garbled") {
    time_unit : "1ns";

    cell ("huft__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("1.11, 1.12, 1.13", \
                            "1.21, 1.22,
