/* ------------------------------------------------------------------------ */
/* clockcap_dff.lib  Flop pins for the CLK capacitance checks               */
/* ------------------------------------------------------------------------ */
/* CLK of huft__dff_1 reads 1.10 fF rising and 1.00 fF falling, so that a
   swapped edge is 10% off. D of huft__dff_1, CLK of huft__dffe_1 and the
   max_capacitance and internal_power beside them must never change. */
library ("clockcap_dff") {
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
    power_lut_template ("energy_7") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }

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

    cell ("huft__dff_1") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0011;
            rise_capacitance : 0.0011;
            fall_capacitance : 0.001;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!D";
                rise_power ("energy_7") {
                    index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
                    values ("0.011, 0.011, 0.011, 0.012, 0.012, 0.013, 0.014");
                }
                fall_power ("energy_7") {
                    index_1 ("0.01, 0.023, 0.053, 0.12, 0.28, 0.65, 1.5");
                    values ("0.009, 0.009, 0.009, 0.010, 0.010, 0.011, 0.012");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0014;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.15;
        }
    }
}
