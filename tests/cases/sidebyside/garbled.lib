/* A library cut off in the middle of a cell, with a stray line after it */
library ("case_garbled") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    cell ("inv_first") {
        area : 2.5;
        pin ("A") {
            direction : input;
            capacitance 0.002
this line is not Liberty
