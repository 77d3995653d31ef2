/* Copy of written.lib in which test_sdfrtp lacks the SCD hold_rising arc
   and has an extra combinational D to Q arc. Its D whens are written as
   SCE' and one timing_type is quoted, and neither changes an arc. */
library ("compare_written") {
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
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("constraint_2") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("test_sdfrtp") {
        area : 31.28;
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
            next_state : "(D&!SCE) | (SCD&SCE)";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            capacitance : 2;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_2") {
                    index_1 ("10, 500");
                    values ("200, 300");
                }
                fall_constraint ("constraint_2") {
                    index_1 ("10, 500");
                    values ("300, 400");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE'";
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("120, 170", \
                            "140, 210");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("135, 185", \
                            "155, 225");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "SCE'";
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("-50, 0", \
                            "-30, 40");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("-35, 15", \
                            "-15, 55");
                }
            }
        }
        pin ("SCD") {
            direction : input;
            capacitance : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "SCE";
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("140, 190", \
                            "160, 230");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("155, 205", \
                            "175, 245");
                }
            }
        }
        pin ("SCE") {
            direction : input;
            capacitance : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("200, 250", \
                            "220, 290");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("215, 265", \
                            "235, 305");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("-80, -30", \
                            "-60, 10");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("-65, -15", \
                            "-45, 25");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("300, 350", \
                            "320, 390");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("315, 365", \
                            "335, 405");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("400, 450", \
                            "420, 490");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("415, 465", \
                            "435, 505");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("constraint_2") {
                    index_1 ("10, 500");
                    values ("300, 400");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("300, 500", \
                            "400, 600");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("50, 250", \
                            "150, 350");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("320, 520", \
                            "420, 620");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("40, 240", \
                            "140, 340");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("250, 450", \
                            "350, 550");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("320, 520", \
                            "420, 620");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("40, 240", \
                            "140, 340");
                }
            }
        }
    }
    cell ("test_dlxtp") {
        area : 15.01;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VDD";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VSS";
        }
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("GATE") {
            direction : input;
            capacitance : 2;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("constraint_2") {
                    index_1 ("10, 500");
                    values ("200, 300");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("100, 150", \
                            "120, 190");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("115, 165", \
                            "135, 205");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("-30, 20", \
                            "-10, 60");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("10, 500");
                    index_2 ("10, 500");
                    values ("-15, 35", \
                            "5, 75");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("300, 500", \
                            "400, 600");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("50, 250", \
                            "150, 350");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("320, 520", \
                            "420, 620");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("40, 240", \
                            "140, 340");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("300, 500", \
                            "400, 600");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("50, 250", \
                            "150, 350");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("320, 520", \
                            "420, 620");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("10, 500");
                    index_2 ("1, 50");
                    values ("40, 240", \
                            "140, 340");
                }
            }
        }
    }
}
