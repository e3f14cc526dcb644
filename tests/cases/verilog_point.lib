/* ------------------------------------------------------------------------ */
/* verilog_point.lib  Delay tables whose entries give their own place       */
/* ------------------------------------------------------------------------ */
/* Entry (row r, column c) of a table reads L.rc, so the third slew and third
   load read L.33 and a swapped index reads L.23 or L.32. */
library ("verilog_point") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.01, 0.1");
    }

    cell ("huft__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("1.11, 1.12, 1.13", \
                            "1.21, 1.22, 1.23", \
                            "1.31, 1.32, 1.33");
                }
                cell_fall ("delay_3x3") {
                    values ("2.11, 2.12, 2.13", \
                            "2.21, 2.22, 2.23", \
                            "2.31, 2.32, 2.33");
                }
            }
        }
    }

    cell ("huft__inv_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("4.11, 4.12, 4.13", \
                            "4.21, 4.22, 4.23", \
                            "4.31, 4.32, 4.33");
                }
                cell_fall ("delay_3x3") {
                    values ("3.11, 3.12, 3.13", \
                            "3.21, 3.22, 3.23", \
                            "3.31, 3.32, 3.33");
                }
            }
        }
    }

    cell ("huft__tgmux2_1") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("S_N") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A0&S_N) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ("5.11, 5.12, 5.13", \
                            "5.21, 5.22, 5.23", \
                            "5.31, 5.32, 5.33");
                }
                cell_fall ("delay_3x3") {
                    values ("6.11, 6.12, 6.13", \
                            "6.21, 6.22, 6.23", \
                            "6.31, 6.32, 6.33");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ("6.11, 6.12, 6.13", \
                            "6.21, 6.22, 6.23", \
                            "6.31, 6.32, 6.33");
                }
                cell_fall ("delay_3x3") {
                    values ("5.11, 5.12, 5.13", \
                            "5.21, 5.22, 5.23", \
                            "5.31, 5.32, 5.33");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ("7.11, 7.12, 7.13", \
                            "7.21, 7.22, 7.23", \
                            "7.31, 7.32, 7.33");
                }
                cell_fall ("delay_3x3") {
                    values ("1.11, 1.12, 1.13", \
                            "1.21, 1.22, 1.23", \
                            "1.31, 1.32, 1.33");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("2.11, 2.12, 2.13", \
                            "2.21, 2.22, 2.23", \
                            "2.31, 2.32, 2.33");
                }
                cell_fall ("delay_3x3") {
                    values ("8.11, 8.12, 8.13", \
                            "8.21, 8.22, 8.23", \
                            "8.31, 8.32, 8.33");
                }
            }
            timing () {
                related_pin : "S_N";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    values ("3.11, 3.12, 3.13", \
                            "3.21, 3.22, 3.23", \
                            "3.31, 3.32, 3.33");
                }
                cell_fall ("delay_3x3") {
                    values ("9.11, 9.12, 9.13", \
                            "9.21, 9.22, 9.23", \
                            "9.31, 9.32, 9.33");
                }
            }
            timing () {
                related_pin : "S_N";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    values ("6.11, 6.12, 6.13", \
                            "6.21, 6.22, 6.23", \
                            "6.31, 6.32, 6.33");
                }
                cell_fall ("delay_3x3") {
                    values ("4.11, 4.12, 4.13", \
                            "4.21, 4.22, 4.23", \
                            "4.31, 4.32, 4.33");
                }
            }
        }
    }
}
