/* ------------------------------------------------------------------------ */
/* clockcap_no_dff.lib  A library that holds no huft__dff_1                 */
/* ------------------------------------------------------------------------ */
library ("clockcap_no_dff") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");

    cell ("huft__dffe_1") {
        area : 24.0;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00123;
            rise_capacitance : 0.00123;
            fall_capacitance : 0.00122;
        }
    }
}
