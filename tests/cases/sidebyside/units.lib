/* inv_first of base.lib in ps, fF, pW and V, so every figure must come out the same */
library ("case_units") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "ff");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;

    lu_table_template ("delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    power_lut_template ("energy") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }

    cell ("inv_first") {
        area : 2.5;
        cell_leakage_power : 2000;
        leakage_power () {
            when : "A";
            value : 2500;
        }
        leakage_power () {
            when : "!A";
            value : 1500;
        }
        pin ("A") {
            direction : input;
            capacitance : 2;
            rise_capacitance : 2.1;
            fall_capacitance : 1.9;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay") {
                    index_1 ("10, 45, 70");
                    index_2 ("5, 9, 14, 30");
                    values ("100, 101, 102, 103", "110, 111, 112, 113", "120, 121, 122, 123");
                }
                cell_fall ("delay") {
                    index_1 ("10, 45, 70");
                    index_2 ("5, 9, 14, 30");
                    values ("200, 201, 202, 203", "210, 211, 212, 213", "220, 221, 222, 223");
                }
                rise_transition ("delay") {
                    index_1 ("10, 45, 70");
                    index_2 ("5, 9, 14, 30");
                    values ("300, 301, 302, 303", "310, 311, 312, 313", "320, 321, 322, 323");
                }
                fall_transition ("delay") {
                    index_1 ("10, 45, 70");
                    index_2 ("5, 9, 14, 30");
                    values ("400, 401, 402, 403", "410, 411, 412, 413", "420, 421, 422, 423");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy") {
                    index_1 ("10, 45, 70");
                    index_2 ("5, 9, 14, 30");
                    values ("50, 51, 52, 53", "60, 61, 62, 63", "70, 71, 72, 73");
                }
                fall_power ("energy") {
                    index_1 ("10, 45, 70");
                    index_2 ("5, 9, 14, 30");
                    values ("20, 21, 22, 23", "30, 31, 32, 33", "40, 41, 42, 43");
                }
            }
        }
    }
}
