/* sr16_ha_1 A-to-SUM arcs with round tables */
library ("sr16__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;

    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }

    cell ("sr16_ha_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003;
        }
        pin ("SUM") {
            direction : output;
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise ("delay_template") {
                    index_1 ("0.03, 0.07, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.100, 0.120, 0.200",
                            "0.110, 0.140, 0.230",
                            "0.150, 0.180, 0.300");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.02, 0.05, 0.1");
                    index_2 ("0.001, 0.005, 0.02");
                    values ("0.020, 0.025, 0.040",
                            "0.024, 0.030, 0.048",
                            "0.032, 0.040, 0.060");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B";
                cell_rise ("delay_template") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.004, 0.008");
                    values ("0.190, 0.230",
                            "0.250, 0.310");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.200, 0.220",
                            "0.260, 0.300");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.500, 0.500",
                            "0.500, 0.500");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.500, 0.500",
                            "0.500, 0.500");
                }
            }
        }
    }
}
