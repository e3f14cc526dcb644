/* ------------------------------------------------------------------------ */
/* clockcap_garbled.lib  huft__dff_1 cut off inside its CLK pin             */
/* ------------------------------------------------------------------------ */
library ("clockcap_garbled") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");

    cell ("huft__dff_1") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0011
            rise_capacitance : 0.0011;
