/* Cases for python -m soundrows.sidebyside, in ns, pF, nW and V */
library ("case_base") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("typ_25C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "typ_25C_1v80";

    lu_table_template ("delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_swapped") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_small") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05");
        index_2 ("0.01, 0.02");
    }
    power_lut_template ("energy") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("energy_swapped") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_transition_time;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("energy_small") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05");
        index_2 ("0.01, 0.02");
    }

    /* Slew 0.045 is nearer than the 0.07 after it, load 0.014 nearer than the 0.009 before it */
    cell ("inv_first") {
        area : 2.5;
        cell_leakage_power : 2.0;
        leakage_power () {
            when : "A";
            value : 2.5;
        }
        leakage_power () {
            when : "!A";
            value : 1.5;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay") {
                    index_1 ("0.01, 0.045, 0.07");
                    index_2 ("0.005, 0.009, 0.014, 0.03");
                    values ("0.100, 0.101, 0.102, 0.103", \
                            "0.110, 0.111, 0.112, 0.113", \
                            "0.120, 0.121, 0.122, 0.123");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.045, 0.07");
                    index_2 ("0.005, 0.009, 0.014, 0.03");
                    values ("0.200, 0.201, 0.202, 0.203", \
                            "0.210, 0.211, 0.212, 0.213", \
                            "0.220, 0.221, 0.222, 0.223");
                }
                rise_transition ("delay") {
                    index_1 ("0.01, 0.045, 0.07");
                    index_2 ("0.005, 0.009, 0.014, 0.03");
                    values ("0.300, 0.301, 0.302, 0.303", \
                            "0.310, 0.311, 0.312, 0.313", \
                            "0.320, 0.321, 0.322, 0.323");
                }
                fall_transition ("delay") {
                    index_1 ("0.01, 0.045, 0.07");
                    index_2 ("0.005, 0.009, 0.014, 0.03");
                    values ("0.400, 0.401, 0.402, 0.403", \
                            "0.410, 0.411, 0.412, 0.413", \
                            "0.420, 0.421, 0.422, 0.423");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy") {
                    index_1 ("0.01, 0.045, 0.07");
                    index_2 ("0.005, 0.009, 0.014, 0.03");
                    values ("0.050, 0.051, 0.052, 0.053", \
                            "0.060, 0.061, 0.062, 0.063", \
                            "0.070, 0.071, 0.072, 0.073");
                }
                fall_power ("energy") {
                    index_1 ("0.01, 0.045, 0.07");
                    index_2 ("0.005, 0.009, 0.014, 0.03");
                    values ("0.020, 0.021, 0.022, 0.023", \
                            "0.030, 0.031, 0.032, 0.033", \
                            "0.040, 0.041, 0.042, 0.043");
                }
            }
        }
    }

    /* Slew 0.055 is nearer than the 0.03 before it, load 0.012 nearer than the 0.02 after it */
    cell ("inv_last") {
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
                cell_rise ("delay") {
                    index_1 ("0.01, 0.03, 0.055");
                    index_2 ("0.005, 0.012, 0.02");
                    values ("0.100, 0.101, 0.102", "0.110, 0.111, 0.112", "0.120, 0.121, 0.122");
                }
                cell_fall ("delay") {
                    index_1 ("0.01, 0.03, 0.055");
                    index_2 ("0.005, 0.012, 0.02");
                    values ("0.200, 0.201, 0.202", "0.210, 0.211, 0.212", "0.220, 0.221, 0.222");
                }
                rise_transition ("delay") {
                    index_1 ("0.01, 0.03, 0.055");
                    index_2 ("0.005, 0.012, 0.02");
                    values ("0.300, 0.301, 0.302", "0.310, 0.311, 0.312", "0.320, 0.321, 0.322");
                }
                fall_transition ("delay") {
                    index_1 ("0.01, 0.03, 0.055");
                    index_2 ("0.005, 0.012, 0.02");
                    values ("0.400, 0.401, 0.402", "0.410, 0.411, 0.412", "0.420, 0.421, 0.422");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy") {
                    index_1 ("0.01, 0.03, 0.055");
                    index_2 ("0.005, 0.012, 0.02");
                    values ("0.050, 0.051, 0.052", "0.060, 0.061, 0.062", "0.070, 0.071, 0.072");
                }
                fall_power ("energy") {
                    index_1 ("0.01, 0.03, 0.055");
                    index_2 ("0.005, 0.012, 0.02");
                    values ("0.020, 0.021, 0.022", "0.030, 0.031, 0.032", "0.040, 0.041, 0.042");
                }
            }
        }
    }

    /* Both points lie half-way between two indices */
    cell ("inv_tie") {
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
                cell_rise ("delay") {
                    index_1 ("0.04, 0.06");
                    index_2 ("0.012, 0.014");
                    values ("0.100, 0.101", "0.110, 0.111");
                }
                cell_fall ("delay") {
                    index_1 ("0.04, 0.06");
                    index_2 ("0.012, 0.014");
                    values ("0.200, 0.201", "0.210, 0.211");
                }
                rise_transition ("delay") {
                    index_1 ("0.04, 0.06");
                    index_2 ("0.012, 0.014");
                    values ("0.300, 0.301", "0.310, 0.311");
                }
                fall_transition ("delay") {
                    index_1 ("0.04, 0.06");
                    index_2 ("0.012, 0.014");
                    values ("0.400, 0.401", "0.410, 0.411");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy") {
                    index_1 ("0.04, 0.06");
                    index_2 ("0.012, 0.014");
                    values ("0.050, 0.051", "0.060, 0.061");
                }
                fall_power ("energy") {
                    index_1 ("0.04, 0.06");
                    index_2 ("0.012, 0.014");
                    values ("0.020, 0.021", "0.030, 0.031");
                }
            }
        }
    }

    /* Load on index_1 and slew on index_2, so each row of values is one load */
    cell ("inv_swapped") {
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
                cell_rise ("delay_swapped") {
                    index_1 ("0.005, 0.014");
                    index_2 ("0.01, 0.045, 0.07");
                    values ("0.100, 0.110, 0.120", "0.101, 0.111, 0.121");
                }
                cell_fall ("delay_swapped") {
                    index_1 ("0.005, 0.014");
                    index_2 ("0.01, 0.045, 0.07");
                    values ("0.200, 0.210, 0.220", "0.201, 0.211, 0.221");
                }
                rise_transition ("delay_swapped") {
                    index_1 ("0.005, 0.014");
                    index_2 ("0.01, 0.045, 0.07");
                    values ("0.300, 0.310, 0.320", "0.301, 0.311, 0.321");
                }
                fall_transition ("delay_swapped") {
                    index_1 ("0.005, 0.014");
                    index_2 ("0.01, 0.045, 0.07");
                    values ("0.400, 0.410, 0.420", "0.401, 0.411, 0.421");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_swapped") {
                    index_1 ("0.005, 0.014");
                    index_2 ("0.01, 0.045, 0.07");
                    values ("0.050, 0.060, 0.070", "0.051, 0.061, 0.071");
                }
                fall_power ("energy_swapped") {
                    index_1 ("0.005, 0.014");
                    index_2 ("0.01, 0.045, 0.07");
                    values ("0.020, 0.030, 0.040", "0.021, 0.031, 0.041");
                }
            }
        }
    }

    /* The B group is slower on cell_rise and rise_transition, the !B group on the fall tables */
    cell ("nand_first") {
        area : 3.75;
        cell_leakage_power : 1.25;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay_small") {
                    values ("0.100, 0.110", "0.120, 0.130");
                }
                cell_fall ("delay_small") {
                    values ("0.200, 0.210", "0.220, 0.230");
                }
                rise_transition ("delay_small") {
                    values ("0.300, 0.310", "0.320, 0.330");
                }
                fall_transition ("delay_small") {
                    values ("0.400, 0.410", "0.420, 0.430");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("delay_small") {
                    values ("0.050, 0.500", "0.070, 0.600");
                }
                cell_fall ("delay_small") {
                    values ("0.200, 0.210", "0.250, 0.260");
                }
                rise_transition ("delay_small") {
                    values ("0.300, 0.310", "0.310, 0.320");
                }
                fall_transition ("delay_small") {
                    values ("0.500, 0.510", "0.520, 0.530");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_small") {
                    values ("0.050, 0.060", "0.070, 0.080");
                }
                fall_power ("energy_small") {
                    values ("0.010, 0.010", "0.010, 0.010");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_small") {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
                fall_power ("energy_small") {
                    values ("0.060, 0.060", "0.050, 0.050");
                }
            }
        }
    }

    /* The groups of nand_first in the other order */
    cell ("nand_last") {
        area : 3.75;
        cell_leakage_power : 1.25;
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("delay_small") {
                    values ("0.050, 0.500", "0.070, 0.600");
                }
                cell_fall ("delay_small") {
                    values ("0.200, 0.210", "0.250, 0.260");
                }
                rise_transition ("delay_small") {
                    values ("0.300, 0.310", "0.310, 0.320");
                }
                fall_transition ("delay_small") {
                    values ("0.500, 0.510", "0.520, 0.530");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay_small") {
                    values ("0.100, 0.110", "0.120, 0.130");
                }
                cell_fall ("delay_small") {
                    values ("0.200, 0.210", "0.220, 0.230");
                }
                rise_transition ("delay_small") {
                    values ("0.300, 0.310", "0.320, 0.330");
                }
                fall_transition ("delay_small") {
                    values ("0.400, 0.410", "0.420, 0.430");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_small") {
                    values ("0.040, 0.040", "0.040, 0.040");
                }
                fall_power ("energy_small") {
                    values ("0.060, 0.060", "0.050, 0.050");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_small") {
                    values ("0.050, 0.060", "0.070, 0.080");
                }
                fall_power ("energy_small") {
                    values ("0.010, 0.010", "0.010, 0.010");
                }
            }
        }
    }

    /* The condition A is given twice, once as (A) */
    cell ("inv_repeat") {
        area : 2.5;
        leakage_power () {
            when : "A";
            value : 1.0;
        }
        leakage_power () {
            when : "(A)";
            value : 3.0;
        }
        leakage_power () {
            when : "!A";
            value : 0.5;
        }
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

    /* No leakage when A, no rise or fall capacitance, and a negative energy */
    cell ("inv_zero") {
        area : 2.5;
        leakage_power () {
            when : "A";
            value : 0;
        }
        leakage_power () {
            when : "!A";
            value : 1.5;
        }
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
                    values ("-0.02, -0.02", "-0.02, -0.02");
                }
                fall_power ("energy_small") {
                    values ("-0.01, -0.01", "-0.01, -0.01");
                }
            }
        }
    }
}
