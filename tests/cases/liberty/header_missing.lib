/* Copy of header_good.lib.
   nom_voltage is left out, so reading must fail. */
library ("header_missing") {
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
    nom_temperature : -40;
    operating_conditions ("slow_cold") {
        process : 1.5;
        voltage : 1650;
        temperature : -40;
    }
    default_operating_conditions : "slow_cold";
    voltage_map ("VDD", 1650);
    voltage_map ("VSS", 0);
}
