/* ------------------------------------------------------------------------ */
/* verilog_latch_garbled.lib  A latch group cut off before it closes        */
/* ------------------------------------------------------------------------ */
library ("verilog_latch_garbled") {
    time_unit : "1ns";

    cell ("huft__cfglat_1") {
        latch ("IQ", "IQ_N") {
            clear : "!RESET_B";
            data_in : "D"
            enable :
