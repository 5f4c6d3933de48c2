/* Cells that the table must refuse */
library ("case_broken") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;

    lu_table_template ("delay_small") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05");
        index_2 ("0.01, 0.02");
    }
    power_lut_template ("energy_small") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05");
        index_2 ("0.01, 0.02");
    }

    /* No cell_fall table */
    cell ("inv_no_fall") {
        area : 2.5;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_small") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                rise_transition ("delay_small") {
                    values ("0.3, 0.3", "0.3, 0.3");
                }
                fall_transition ("delay_small") {
                    values ("0.4, 0.4", "0.4, 0.4");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_small") {
                    values ("0.05, 0.05", "0.05, 0.05");
                }
                fall_power ("energy_small") {
                    values ("0.02, 0.02", "0.02, 0.02");
                }
            }
        }
    }

    /* Three slew indices in cell_rise, but two rows of values */
    cell ("inv_count") {
        area : 2.5;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_small") {
                    index_1 ("0.01, 0.05, 0.1");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_fall ("delay_small") {
                    values ("0.2, 0.2", "0.2, 0.2");
                }
                rise_transition ("delay_small") {
                    values ("0.3, 0.3", "0.3, 0.3");
                }
                fall_transition ("delay_small") {
                    values ("0.4, 0.4", "0.4, 0.4");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_small") {
                    values ("0.05, 0.05", "0.05, 0.05");
                }
                fall_power ("energy_small") {
                    values ("0.02, 0.02", "0.02, 0.02");
                }
            }
        }
    }
}
