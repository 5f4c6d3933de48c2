/* A time unit that the table does not convert */
library ("case_unit") {
    delay_model : "table_lookup";
    time_unit : "1us";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;

    cell ("inv_first") {
        area : 2.5;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
}
