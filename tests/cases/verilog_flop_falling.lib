/* ------------------------------------------------------------------------ */
/* verilog_flop_falling.lib  Setup and hold against the falling clock       */
/* ------------------------------------------------------------------------ */
/* Entry (row r, column c) of table N reads N.rc, and of a pulse table N.c:
     1, 2       cell_rise and cell_fall of Q from CLK
     3, 4       setup_rising rise_constraint, fall_constraint
     6, 5       hold_rising rise_constraint, fall_constraint
     7, 8       min_pulse_width of CLK, high (rise) and low (fall)
   Setup is greater on fall_constraint and hold on rise_constraint, so
   taking the wrong one shows in either order. */
library ("verilog_flop") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }

    cell ("huft__dff_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.02, 0.2, 1.2");
                    values ("7.1, 7.2, 7.3");
                }
                fall_constraint ("pulse_3") {
                    index_1 ("0.02, 0.2, 1.2");
                    values ("8.1, 8.2, 8.3");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("3.11, 3.12, 3.13", \
                            "3.21, 3.22, 3.23", \
                            "3.31, 3.32, 3.33");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("4.11, 4.12, 4.13", \
                            "4.21, 4.22, 4.23", \
                            "4.31, 4.32, 4.33");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("6.11, 6.12, 6.13", \
                            "6.21, 6.22, 6.23", \
                            "6.31, 6.32, 6.33");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("5.11, 5.12, 5.13", \
                            "5.21, 5.22, 5.23", \
                            "5.31, 5.32, 5.33");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("1.11, 1.12, 1.13", \
                            "1.21, 1.22, 1.23", \
                            "1.31, 1.32, 1.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("2.11, 2.12, 2.13", \
                            "2.21, 2.22, 2.23", \
                            "2.31, 2.32, 2.33");
                }
            }
        }
    }
}
