/* Reader case written by sunode, then edited: the rising_edge group holds a constraint table. */
library ("test_offgrid") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, ff);
    input_threshold_pct_rise : 45;
    input_threshold_pct_fall : 55;
    output_threshold_pct_rise : 40;
    output_threshold_pct_fall : 60;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.5;
    default_max_transition : 1250;
    nom_process : 1;
    nom_voltage : 1650;
    nom_temperature : -40;
    operating_conditions ("slow_cold") {
        process : 1.5;
        voltage : 1650;
        temperature : -40;
    }
    default_operating_conditions : "slow_cold";
    voltage_map (VDD, 1650);
    voltage_map (VSS, 0);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_2") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    cell ("test_dff") {
        area : 20;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VDD";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VSS";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            capacitance : 1.8;
            clock : true;
        }
        pin ("D") {
            direction : input;
            capacitance : 1.9;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_2") {
                    index_1 ("10, 500");
                    values ("100, 200");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                rise_constraint ("constraint_2") {
                    index_1 ("10, 500");
                    values ("100, 200");
                }
                timing_sense : non_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("10, 100, 1500");
                    index_2 ("0.5, 10, 200");
                    values ("350, 2350, 4350", \
                            "450, 2460, 4470", \
                            "550, 2570, 4590");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("10, 100, 1500");
                    index_2 ("0.5, 10, 200");
                    values ("30, 2030, 4030", \
                            "130, 2140, 4150", \
                            "230, 2250, 4270");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("10, 100, 1500");
                    index_2 ("0.5, 10, 200");
                    values ("380, 2380, 4380", \
                            "480, 2490, 4500", \
                            "580, 2600, 4620");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("10, 100, 1500");
                    index_2 ("0.5, 10, 200");
                    values ("25, 2025, 4025", \
                            "125, 2135, 4145", \
                            "225, 2245, 4265");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                when : "CLK";
                cell_fall ("delay_3x3") {
                    index_1 ("10, 100, 1500");
                    index_2 ("0.5, 10, 200");
                    values ("300, 2300, 4300", \
                            "400, 2410, 4420", \
                            "500, 2520, 4540");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("10, 100, 1500");
                    index_2 ("0.5, 10, 200");
                    values ("20, 2020, 4020", \
                            "120, 2130, 4140", \
                            "220, 2240, 4260");
                }
            }
        }
    }
}
