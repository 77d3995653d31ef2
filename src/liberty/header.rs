// ---------------------------------------------------------------------------
// header.rs   kit Liberty header reader
// ---------------------------------------------------------------------------

/// Library-level attributes that characterisation and the writer need.
/// Percentages are kept as fractions (50 % is 0.5); times in ns and
/// capacitances in pF, whatever units the header declares.
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// `capacitive_load_unit(1.0, "pf")` as written.
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_rise: f64,
    pub input_threshold_fall: f64,
    pub output_threshold_rise: f64,
    pub output_threshold_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
    /// ns
    pub default_max_transition: f64,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub operating_conditions: String,
    /// `voltage_map` entries in order.
    pub voltage_map: Vec<(String, f64)>,
}
