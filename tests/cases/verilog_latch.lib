/* ------------------------------------------------------------------------ */
/* verilog_latch.lib  A latch whose tables give their own place             */
/* ------------------------------------------------------------------------ */
/* Entry (row r, column c) of table N reads N.rc, and of a pulse table N.c:
     1 to 6     cell_rise and cell_fall of Q from D, GATE and RESET_B
     7 to 12    the same of Q_N
     13, 14     setup_falling rise_constraint, fall_constraint
     16, 15     hold_falling rise_constraint, fall_constraint
     17, 18     recovery_falling and removal_falling rise_constraint
     19, 20     min_pulse_width of GATE (rise) and RESET_B (fall)
   Setup is greater on fall_constraint and hold on rise_constraint, so
   taking the wrong one shows in either order. */
library ("verilog_latch") {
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
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("huft__cfglat_1") {
        area : 21.2712;
        latch ("IQ", "IQ_N") {
            clear : "!RESET_B";
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("13.11, 13.12, 13.13", \
                            "13.21, 13.22, 13.23", \
                            "13.31, 13.32, 13.33");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("14.11, 14.12, 14.13", \
                            "14.21, 14.22, 14.23", \
                            "14.31, 14.32, 14.33");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("16.11, 16.12, 16.13", \
                            "16.21, 16.22, 16.23", \
                            "16.31, 16.32, 16.33");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.03, 0.3, 1.3");
                    values ("15.11, 15.12, 15.13", \
                            "15.21, 15.22, 15.23", \
                            "15.31, 15.32, 15.33");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
            internal_power () {
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 1.5");
                    values ("0.001, 0.0011, 0.0012, 0.0013, 0.0015, 0.0018, 0.0024");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1 ("0.02, 0.2, 1.2");
                    values ("19.1, 19.2, 19.3");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0019;
            timing () {
                related_pin : "GATE";
                timing_type : "recovery_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.04, 0.4, 1.4");
                    values ("17.11, 17.12, 17.13", \
                            "17.21, 17.22, 17.23", \
                            "17.31, 17.32, 17.33");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "removal_falling";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.02, 0.2, 1.2");
                    index_2 ("0.04, 0.4, 1.4");
                    values ("18.11, 18.12, 18.13", \
                            "18.21, 18.22, 18.23", \
                            "18.31, 18.32, 18.33");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1 ("0.04, 0.4, 1.4");
                    values ("20.1, 20.2, 20.3");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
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
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("3.11, 3.12, 3.13", \
                            "3.21, 3.22, 3.23", \
                            "3.31, 3.32, 3.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("4.11, 4.12, 4.13", \
                            "4.21, 4.22, 4.23", \
                            "4.31, 4.32, 4.33");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("5.11, 5.12, 5.13", \
                            "5.21, 5.22, 5.23", \
                            "5.31, 5.32, 5.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("6.11, 6.12, 6.13", \
                            "6.21, 6.22, 6.23", \
                            "6.31, 6.32, 6.33");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("7.11, 7.12, 7.13", \
                            "7.21, 7.22, 7.23", \
                            "7.31, 7.32, 7.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("8.11, 8.12, 8.13", \
                            "8.21, 8.22, 8.23", \
                            "8.31, 8.32, 8.33");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("9.11, 9.12, 9.13", \
                            "9.21, 9.22, 9.23", \
                            "9.31, 9.32, 9.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("10.11, 10.12, 10.13", \
                            "10.21, 10.22, 10.23", \
                            "10.31, 10.32, 10.33");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("11.11, 11.12, 11.13", \
                            "11.21, 11.22, 11.23", \
                            "11.31, 11.32, 11.33");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.05, 0.5");
                    index_2 ("0.001, 0.004, 0.04");
                    values ("12.11, 12.12, 12.13", \
                            "12.21, 12.22, 12.23", \
                            "12.31, 12.32, 12.33");
                }
            }
        }
    }
}
