library ("snippet_ff_100C_2v00") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 2.0000000000;
    nom_temperature : 100.00000000;
    operating_conditions ("snippet") {
        voltage : 2.0000000000;
        temperature : 100.00000000;
    }
    cell ("sky130_fd_sc_hd__and2b_1") {
        leakage_power () {
            value : 4.0000000000;
            when : "A_N&B";
        }
        area : 7.5072000000;
        cell_leakage_power : 10.000000000;
        pin ("A_N") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    values("0.0020000000, 0.0060000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    values("0.0010000000, 0.0030000000");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.5000000000, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.5000000000, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024000000;
        cell_leakage_power : 30.000000000;
        pin ("CLK") {
            capacitance : 0.0018000000;
            clock : "true";
            direction : "input";
        }
    }
}
