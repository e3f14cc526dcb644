/* ------------------------------------------------------------------------ */
/* verilog_no_arc.lib  An inverter output with no timing group              */
/* ------------------------------------------------------------------------ */
library ("verilog_no_arc") {
    time_unit : "1ns";

    cell ("huft__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
