/* ------------------------------------------------------------------------ */
/* clockcap_no_clk.lib  huft__dff_1 with no CLK pin                         */
/* ------------------------------------------------------------------------ */
library ("clockcap_no_clk") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");

    cell ("huft__dff_1") {
        area : 20.0;
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0014;
        }
    }
}
