// ---------------------------------------------------------------------------
// writer.rs   NLDM Liberty writer
// ---------------------------------------------------------------------------

use std::collections::{BTreeSet, HashSet};
use std::path::Path;

use anyhow::{bail, Context, Result};

use super::header::Header;
use super::table::Table;

// ---------------------------------------------------------------------------
// Library model
// ---------------------------------------------------------------------------
//
// Numbers are held in ns, pF, V and square microns and are converted to the
// header's declared units on output.

#[derive(Clone, Debug)]
pub struct Library {
    pub name: String,
    pub header: Header,
    /// Run specification that produced the tables, named in the first line.
    pub specification: String,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    /// Square microns.
    pub area: f64,
    /// `latch_posedge` and the like, for an integrated clock gate.
    pub clock_gating_integrated_cell: Option<String>,
    pub pg_pins: Vec<PgPin>,
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
    pub statetable: Option<Statetable>,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Debug)]
pub struct PgPin {
    pub name: String,
    pub pg_type: PgType,
    pub voltage_name: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PgType {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

/// `ff (state, state_inverted)`.
#[derive(Clone, Debug)]
pub struct Ff {
    pub state: String,
    pub state_inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// `latch (state, state_inverted)`.
#[derive(Clone, Debug)]
pub struct Latch {
    pub state: String,
    pub state_inverted: String,
    pub enable: String,
    pub data_in: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// `statetable ("inputs", "internal")` with rows such as `L L : - : L`.
#[derive(Clone, Debug)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub internal: Vec<String>,
    pub rows: Vec<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ClockGatePin {
    Clock,
    Enable,
    Out,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    /// pF
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub clock: bool,
    pub function: Option<String>,
    pub state_function: Option<String>,
    pub internal_node: Option<String>,
    pub clock_gate: Option<ClockGatePin>,
    /// ns
    pub max_transition: Option<f64>,
    /// pF
    pub max_capacitance: Option<f64>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub timing: Vec<Timing>,
}

impl Pin {
    pub fn new(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.to_string(),
            direction,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            clock: false,
            function: None,
            state_function: None,
            internal_node: None,
            clock_gate: None,
            max_transition: None,
            max_capacitance: None,
            related_power_pin: None,
            related_ground_pin: None,
            timing: Vec::new(),
        }
    }
}

pub use crate::logic::{Sense as TimingSense, TimingType};

/// One `timing` group. Delay and transition tables are indexed by input
/// transition (index_1, ns) and output load (index_2, pF). Constraint tables
/// are indexed by the related pin's transition (index_1, ns) and, when 2-D,
/// the constrained pin's transition (index_2, ns).
#[derive(Clone, Debug)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: Option<TimingSense>,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

impl Timing {
    pub fn new(related_pin: &str, timing_type: TimingType) -> Timing {
        Timing {
            related_pin: related_pin.to_string(),
            timing_type,
            timing_sense: None,
            when: None,
            cell_rise: None,
            cell_fall: None,
            rise_transition: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        }
    }

    fn delay_tables(&self) -> [(&'static str, Option<&Table>); 4] {
        [
            ("cell_rise", self.cell_rise.as_ref()),
            ("rise_transition", self.rise_transition.as_ref()),
            ("cell_fall", self.cell_fall.as_ref()),
            ("fall_transition", self.fall_transition.as_ref()),
        ]
    }

    fn constraint_tables(&self) -> [(&'static str, Option<&Table>); 2] {
        [
            ("rise_constraint", self.rise_constraint.as_ref()),
            ("fall_constraint", self.fall_constraint.as_ref()),
        ]
    }
}

// ---------------------------------------------------------------------------
// Templates
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Class {
    Delay,
    Constraint,
}

/// Table class and the point count of each axis (0 for a missing index_2).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Shape {
    class: Class,
    size_1: usize,
    size_2: usize,
}

impl Shape {
    fn of(class: Class, table: &Table) -> Shape {
        Shape {
            class,
            size_1: table.index_1.len(),
            size_2: table.index_2.len(),
        }
    }

    fn name(&self) -> String {
        let class = match self.class {
            Class::Delay => "delay",
            Class::Constraint => "constraint",
        };
        if self.size_2 == 0 {
            format!("{class}_{}", self.size_1)
        } else {
            format!("{class}_{}x{}", self.size_1, self.size_2)
        }
    }

    fn variables(&self) -> [&'static str; 2] {
        match self.class {
            Class::Delay => ["input_net_transition", "total_output_net_capacitance"],
            Class::Constraint => ["related_pin_transition", "constrained_pin_transition"],
        }
    }
}

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

pub fn write_file(library: &Library, path: &Path) -> Result<()> {
    let text = write(library)?;
    std::fs::write(path, text)
        .with_context(|| format!("cannot write Liberty file {}", path.display()))
}

pub fn write(library: &Library) -> Result<String> {
    check_library(library)?;

    let units = Units {
        time: library.header.ns_per_time_unit()?,
        capacitance: library.header.pf_per_capacitive_unit()?,
        voltage: library.header.volts_per_voltage_unit()?,
    };
    let mut out = Out {
        text: String::new(),
        depth: 0,
    };

    out.line(&format!(
        "/* Generated by sunode from {}. */",
        library.specification
    ));
    out.open(&format!("library ({})", quote(&library.name)));
    write_header(&mut out, &library.header, &units);

    let mut shapes = BTreeSet::new();
    for cell in &library.cells {
        for pin in &cell.pins {
            for timing in &pin.timing {
                for (_, table) in timing.delay_tables() {
                    shapes.extend(table.map(|table| Shape::of(Class::Delay, table)));
                }
                for (_, table) in timing.constraint_tables() {
                    shapes.extend(table.map(|table| Shape::of(Class::Constraint, table)));
                }
            }
        }
    }
    for shape in &shapes {
        write_template(&mut out, shape);
    }

    for cell in &library.cells {
        write_cell(&mut out, cell, &units);
    }
    out.close();
    Ok(out.text)
}

struct Units {
    /// ns in one time unit
    time: f64,
    /// pF in one capacitance unit
    capacitance: f64,
    /// V in one voltage unit
    voltage: f64,
}

struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(text);
        self.text.push('\n');
    }

    fn attribute(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

fn write_header(out: &mut Out, header: &Header, units: &Units) {
    out.line("technology (cmos);");
    out.attribute("delay_model", "table_lookup");

    // Units
    out.attribute("time_unit", &quote(&header.time_unit));
    out.attribute("voltage_unit", &quote(&header.voltage_unit));
    out.attribute("current_unit", &quote(&header.current_unit));
    out.attribute("leakage_power_unit", &quote(&header.leakage_power_unit));
    out.attribute(
        "pulling_resistance_unit",
        &quote(&header.pulling_resistance_unit),
    );
    let (factor, unit) = &header.capacitive_load_unit;
    out.line(&format!(
        "capacitive_load_unit ({}, {unit});",
        number(*factor)
    ));

    // Thresholds and derate
    let percent = |fraction: f64| number(fraction * 100.0);
    out.attribute(
        "input_threshold_pct_rise",
        &percent(header.input_threshold_rise),
    );
    out.attribute(
        "input_threshold_pct_fall",
        &percent(header.input_threshold_fall),
    );
    out.attribute(
        "output_threshold_pct_rise",
        &percent(header.output_threshold_rise),
    );
    out.attribute(
        "output_threshold_pct_fall",
        &percent(header.output_threshold_fall),
    );
    out.attribute(
        "slew_lower_threshold_pct_rise",
        &percent(header.slew_lower_rise),
    );
    out.attribute(
        "slew_lower_threshold_pct_fall",
        &percent(header.slew_lower_fall),
    );
    out.attribute(
        "slew_upper_threshold_pct_rise",
        &percent(header.slew_upper_rise),
    );
    out.attribute(
        "slew_upper_threshold_pct_fall",
        &percent(header.slew_upper_fall),
    );
    out.attribute("slew_derate_from_library", &number(header.slew_derate));
    out.attribute(
        "default_max_transition",
        &number(header.default_max_transition / units.time),
    );

    // Operating point
    out.attribute("nom_process", &number(header.nom_process));
    out.attribute("nom_voltage", &number(header.nom_voltage / units.voltage));
    out.attribute("nom_temperature", &number(header.nom_temperature));
    out.open(&format!(
        "operating_conditions ({})",
        quote(&header.operating_conditions)
    ));
    out.attribute("process", &number(header.operating_process));
    out.attribute("voltage", &number(header.operating_voltage / units.voltage));
    out.attribute("temperature", &number(header.operating_temperature));
    out.close();
    out.attribute(
        "default_operating_conditions",
        &quote(&header.operating_conditions),
    );
    for (name, volts) in &header.voltage_map {
        out.line(&format!(
            "voltage_map ({name}, {});",
            number(volts / units.voltage)
        ));
    }
}

fn write_template(out: &mut Out, shape: &Shape) {
    let [variable_1, variable_2] = shape.variables();
    let placeholder = |size: usize| {
        (1..=size)
            .map(|point| point.to_string())
            .collect::<Vec<_>>()
            .join(", ")
    };

    out.open(&format!("lu_table_template ({})", quote(&shape.name())));
    out.attribute("variable_1", variable_1);
    if shape.size_2 > 0 {
        out.attribute("variable_2", variable_2);
    }
    out.line(&format!("index_1 (\"{}\");", placeholder(shape.size_1)));
    if shape.size_2 > 0 {
        out.line(&format!("index_2 (\"{}\");", placeholder(shape.size_2)));
    }
    out.close();
}

fn write_cell(out: &mut Out, cell: &Cell, units: &Units) {
    out.open(&format!("cell ({})", quote(&cell.name)));
    out.attribute("area", &number(cell.area));
    if let Some(kind) = &cell.clock_gating_integrated_cell {
        out.attribute("clock_gating_integrated_cell", &quote(kind));
    }

    for pg_pin in &cell.pg_pins {
        let pg_type = match pg_pin.pg_type {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
            PgType::Nwell => "nwell",
            PgType::Pwell => "pwell",
        };
        out.open(&format!("pg_pin ({})", quote(&pg_pin.name)));
        out.attribute("pg_type", pg_type);
        out.attribute("voltage_name", &quote(&pg_pin.voltage_name));
        out.close();
    }

    if let Some(ff) = &cell.ff {
        out.open(&format!(
            "ff ({}, {})",
            quote(&ff.state),
            quote(&ff.state_inverted)
        ));
        out.attribute("clocked_on", &quote(&ff.clocked_on));
        out.attribute("next_state", &quote(&ff.next_state));
        optional_text(out, "clear", &ff.clear);
        optional_text(out, "preset", &ff.preset);
        out.close();
    }
    if let Some(latch) = &cell.latch {
        out.open(&format!(
            "latch ({}, {})",
            quote(&latch.state),
            quote(&latch.state_inverted)
        ));
        out.attribute("enable", &quote(&latch.enable));
        out.attribute("data_in", &quote(&latch.data_in));
        optional_text(out, "clear", &latch.clear);
        optional_text(out, "preset", &latch.preset);
        out.close();
    }
    if let Some(statetable) = &cell.statetable {
        out.open(&format!(
            "statetable ({}, {})",
            quote(&statetable.inputs.join(" ")),
            quote(&statetable.internal.join(" "))
        ));
        out.attribute("table", &quote(&statetable.rows.join(", ")));
        out.close();
    }

    for pin in &cell.pins {
        write_pin(out, pin, units);
    }
    out.close();
}

fn write_pin(out: &mut Out, pin: &Pin, units: &Units) {
    let direction = match pin.direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Inout => "inout",
        Direction::Internal => "internal",
    };
    let capacitance = |pf: f64| number(pf / units.capacitance);

    out.open(&format!("pin ({})", quote(&pin.name)));
    out.attribute("direction", direction);
    if let Some(role) = pin.clock_gate {
        let name = match role {
            ClockGatePin::Clock => "clock_gate_clock_pin",
            ClockGatePin::Enable => "clock_gate_enable_pin",
            ClockGatePin::Out => "clock_gate_out_pin",
        };
        out.attribute(name, "true");
    }
    if let Some(value) = pin.capacitance {
        out.attribute("capacitance", &capacitance(value));
    }
    if let Some(value) = pin.rise_capacitance {
        out.attribute("rise_capacitance", &capacitance(value));
    }
    if let Some(value) = pin.fall_capacitance {
        out.attribute("fall_capacitance", &capacitance(value));
    }
    if pin.clock {
        out.attribute("clock", "true");
    }
    optional_text(out, "function", &pin.function);
    optional_text(out, "state_function", &pin.state_function);
    optional_text(out, "internal_node", &pin.internal_node);
    if let Some(value) = pin.max_transition {
        out.attribute("max_transition", &number(value / units.time));
    }
    if let Some(value) = pin.max_capacitance {
        out.attribute("max_capacitance", &capacitance(value));
    }
    optional_text(out, "related_power_pin", &pin.related_power_pin);
    optional_text(out, "related_ground_pin", &pin.related_ground_pin);

    for timing in &pin.timing {
        out.open("timing ()");
        out.attribute("related_pin", &quote(&timing.related_pin));
        out.attribute("timing_type", timing.timing_type.liberty());
        if let Some(sense) = timing.timing_sense {
            out.attribute("timing_sense", sense.liberty());
        }
        optional_text(out, "when", &timing.when);
        for (name, table) in timing.delay_tables() {
            if let Some(table) = table {
                write_table(out, name, Shape::of(Class::Delay, table), table, units);
            }
        }
        for (name, table) in timing.constraint_tables() {
            if let Some(table) = table {
                write_table(out, name, Shape::of(Class::Constraint, table), table, units);
            }
        }
        out.close();
    }
    out.close();
}

fn write_table(out: &mut Out, name: &str, shape: Shape, table: &Table, units: &Units) {
    let index_2_scale = match shape.class {
        Class::Delay => units.capacitance,
        Class::Constraint => units.time,
    };
    let list = |values: &[f64], scale: f64| {
        values
            .iter()
            .map(|value| number(value / scale))
            .collect::<Vec<_>>()
            .join(", ")
    };

    out.open(&format!("{name} ({})", quote(&shape.name())));
    out.line(&format!(
        "index_1 (\"{}\");",
        list(&table.index_1, units.time)
    ));
    if table.is_1d() {
        let values: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
        out.line(&format!("values (\"{}\");", list(&values, units.time)));
    } else {
        out.line(&format!(
            "index_2 (\"{}\");",
            list(&table.index_2, index_2_scale)
        ));
        let rows: Vec<String> = table
            .values
            .iter()
            .map(|row| format!("\"{}\"", list(row, units.time)))
            .collect();
        let pad = " ".repeat(out.depth * 4 + "values (".len());
        out.line(&format!("values ({});", rows.join(&format!(", \\\n{pad}"))));
    }
    out.close();
}

fn optional_text(out: &mut Out, name: &str, value: &Option<String>) {
    if let Some(value) = value {
        out.attribute(name, &quote(value));
    }
}

fn quote(text: &str) -> String {
    format!("\"{text}\"")
}

/// Ten significant digits, written without an exponent.
/// A time of `ns` ns as a Liberty whose time unit is `ns_per_unit` ns
/// holds it, read back in ns.
pub fn as_written(ns: f64, ns_per_unit: f64) -> f64 {
    number(ns / ns_per_unit)
        .parse::<f64>()
        .map_or(ns, |written| written * ns_per_unit)
}

fn number(value: f64) -> String {
    let rounded: f64 = format!("{value:.9e}").parse().unwrap_or(value);
    let text = format!("{rounded}");
    if text == "-0" {
        "0".to_string()
    } else {
        text
    }
}

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------

fn check_library(library: &Library) -> Result<()> {
    check_name("library", &library.name)?;
    if library.specification.contains("*/") || library.specification.contains('\n') {
        bail!(
            "specification `{}` cannot go into a one-line comment",
            library.specification
        );
    }
    if library.cells.is_empty() {
        bail!("library {} has no cells", library.name);
    }

    let header = &library.header;
    for (name, value) in [
        ("default_max_transition", header.default_max_transition),
        ("nom_voltage", header.nom_voltage),
        ("operating voltage", header.operating_voltage),
    ] {
        if !(value.is_finite() && value > 0.0) {
            bail!("header {name} is {value}");
        }
    }
    for (name, volts) in &header.voltage_map {
        check_name("voltage_map", name)?;
        if !volts.is_finite() {
            bail!("voltage_map {name} is {volts}");
        }
    }

    let mut cells = HashSet::new();
    for cell in &library.cells {
        if !cells.insert(cell.name.as_str()) {
            bail!("cell {} is given twice", cell.name);
        }
        check_cell(cell, header).with_context(|| format!("cell {}", cell.name))?;
    }
    Ok(())
}

fn check_cell(cell: &Cell, header: &Header) -> Result<()> {
    check_name("cell", &cell.name)?;
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!("area is {}", cell.area);
    }

    let mut names = HashSet::new();
    for pg_pin in &cell.pg_pins {
        check_name("pg_pin", &pg_pin.name)?;
        if !names.insert(pg_pin.name.as_str()) {
            bail!("pin {} is given twice", pg_pin.name);
        }
        if !header
            .voltage_map
            .iter()
            .any(|(name, _)| *name == pg_pin.voltage_name)
        {
            bail!(
                "pg_pin {} uses voltage_name {}, which the header's voltage_map lacks",
                pg_pin.name,
                pg_pin.voltage_name
            );
        }
    }
    let signals: HashSet<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    for pin in &cell.pins {
        check_name("pin", &pin.name)?;
        if !names.insert(pin.name.as_str()) {
            bail!("pin {} is given twice", pin.name);
        }
    }

    for pin in &cell.pins {
        check_pin(pin, cell, &signals).with_context(|| format!("pin {}", pin.name))?;
    }
    Ok(())
}

fn check_pin(pin: &Pin, cell: &Cell, signals: &HashSet<&str>) -> Result<()> {
    for (name, value) in [
        ("capacitance", pin.capacitance),
        ("rise_capacitance", pin.rise_capacitance),
        ("fall_capacitance", pin.fall_capacitance),
    ] {
        if let Some(value) = value {
            if !(value.is_finite() && value >= 0.0) {
                bail!("{name} is {value}");
            }
        }
    }
    for (name, value) in [
        ("max_transition", pin.max_transition),
        ("max_capacitance", pin.max_capacitance),
    ] {
        if let Some(value) = value {
            if !(value.is_finite() && value > 0.0) {
                bail!("{name} is {value}");
            }
        }
    }

    for (attribute, related, wanted) in [
        (
            "related_power_pin",
            &pin.related_power_pin,
            PgType::PrimaryPower,
        ),
        (
            "related_ground_pin",
            &pin.related_ground_pin,
            PgType::PrimaryGround,
        ),
    ] {
        if let Some(related) = related {
            if !cell
                .pg_pins
                .iter()
                .any(|pg_pin| pg_pin.name == *related && pg_pin.pg_type == wanted)
            {
                bail!("{attribute} {related} is not a {wanted:?} pg_pin of the cell");
            }
        }
    }

    for timing in &pin.timing {
        let label = format!(
            "timing {} from {}",
            timing.timing_type.liberty(),
            timing.related_pin
        );
        check_timing(timing, signals).with_context(|| label)?;
    }
    Ok(())
}

fn check_timing(timing: &Timing, signals: &HashSet<&str>) -> Result<()> {
    if !signals.contains(timing.related_pin.as_str()) {
        bail!(
            "related_pin {} is not a pin of the cell",
            timing.related_pin
        );
    }

    let delays: Vec<_> = timing
        .delay_tables()
        .into_iter()
        .filter_map(|(name, table)| table.map(|table| (name, table)))
        .collect();
    let constraints: Vec<_> = timing
        .constraint_tables()
        .into_iter()
        .filter_map(|(name, table)| table.map(|table| (name, table)))
        .collect();

    if !timing.timing_type.is_delay() {
        if let Some((name, _)) = delays.first() {
            bail!("a constraint arc cannot carry {name}");
        }
        if constraints.is_empty() {
            bail!("no rise_constraint or fall_constraint table");
        }
    } else {
        if let Some((name, _)) = constraints.first() {
            bail!("a delay arc cannot carry {name}");
        }
        if delays.is_empty() {
            bail!("no delay or transition table");
        }
        for (name, table) in &delays {
            if table.is_1d() {
                bail!("{name} must index both input transition and load");
            }
        }
    }

    for (name, table) in delays.iter().chain(constraints.iter()) {
        // Tables built outside Table::new must still meet its rules.
        Table::new(
            table.index_1.clone(),
            table.index_2.clone(),
            table.values.clone(),
        )
        .with_context(|| format!("table {name}"))?;
    }
    Ok(())
}

fn check_name(kind: &str, name: &str) -> Result<()> {
    if name.is_empty() || name.contains(['"', '\\', '\n']) {
        bail!("{kind} name `{name}` cannot be written to Liberty");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_carry_ten_digits_without_exponent() {
        assert_eq!(number(0.2 * 100.0), "20");
        assert_eq!(number(1.0), "1");
        assert_eq!(number(0.0017940000001), "0.001794");
        assert_eq!(number(1.5e-5), "0.000015");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(0.123456789012345), "0.123456789");
    }

    #[test]
    fn template_names() {
        let table = Table::new(
            vec![0.1, 0.2],
            vec![0.1, 0.2, 0.3],
            vec![vec![1.0; 3], vec![2.0; 3]],
        )
        .unwrap();
        assert_eq!(Shape::of(Class::Delay, &table).name(), "delay_2x3");
        let line = Table::new_1d(vec![0.1, 0.2, 0.3], vec![1.0, 2.0, 3.0]).unwrap();
        assert_eq!(Shape::of(Class::Constraint, &line).name(), "constraint_3");
    }

    // -----------------------------------------------------------------------
    // Test libraries
    // -----------------------------------------------------------------------
    //
    // Every table value below is made up for these tests.

    use std::path::PathBuf;

    fn kit_header() -> Header {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
        let path = PathBuf::from(root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        Header::read(&path).unwrap()
    }

    fn delay(base: f64) -> Table {
        Table::new(
            vec![0.01, 0.1, 1.5],
            vec![0.0005, 0.01, 0.2],
            (0..3)
                .map(|i| {
                    (0..3)
                        .map(|j| base + 0.1 * i as f64 + 2.0 * j as f64 + 0.01 * (i * j) as f64)
                        .collect()
                })
                .collect(),
        )
        .unwrap()
    }

    fn constraint(base: f64) -> Table {
        Table::new(
            vec![0.01, 0.5, 1.5],
            vec![0.01, 1.5],
            vec![
                vec![base, base + 0.05],
                vec![base + 0.02, base + 0.09],
                vec![base + 0.04, base + 0.12],
            ],
        )
        .unwrap()
    }

    fn supplies() -> Vec<PgPin> {
        [
            ("VPWR", PgType::PrimaryPower),
            ("VGND", PgType::PrimaryGround),
            ("VPB", PgType::Nwell),
            ("VNB", PgType::Pwell),
        ]
        .into_iter()
        .map(|(name, pg_type)| PgPin {
            name: name.to_string(),
            pg_type,
            voltage_name: name.to_string(),
        })
        .collect()
    }

    fn input(name: &str, capacitance: f64) -> Pin {
        let mut pin = Pin::new(name, Direction::Input);
        pin.capacitance = Some(capacitance);
        pin.rise_capacitance = Some(capacitance * 1.02);
        pin.fall_capacitance = Some(capacitance * 0.98);
        pin.max_transition = Some(1.5);
        pin.related_power_pin = Some("VPWR".to_string());
        pin.related_ground_pin = Some("VGND".to_string());
        pin
    }

    fn output(name: &str, function: &str) -> Pin {
        let mut pin = Pin::new(name, Direction::Output);
        pin.function = Some(function.to_string());
        pin.max_transition = Some(1.5);
        pin.max_capacitance = Some(0.2);
        pin.related_power_pin = Some("VPWR".to_string());
        pin.related_ground_pin = Some("VGND".to_string());
        pin
    }

    fn check(related: &str, timing_type: TimingType, base: f64) -> Timing {
        let mut timing = Timing::new(related, timing_type);
        timing.rise_constraint = Some(constraint(base));
        timing.fall_constraint = Some(constraint(base + 0.01));
        timing
    }

    fn flip_flop() -> Cell {
        let mut clock = input("CLK", 0.0018);
        clock.clock = true;
        let mut width = Timing::new("CLK", TimingType::MinPulseWidth);
        width.rise_constraint =
            Some(Table::new_1d(vec![0.01, 0.5, 1.5], vec![0.20, 0.25, 0.40]).unwrap());
        width.fall_constraint =
            Some(Table::new_1d(vec![0.01, 0.5, 1.5], vec![0.30, 0.33, 0.45]).unwrap());
        clock.timing.push(width);

        let mut data = input("D", 0.0019);
        data.timing
            .push(check("CLK", TimingType::SetupRising, 0.12));
        data.timing
            .push(check("CLK", TimingType::HoldRising, -0.05));

        let mut reset = input("RESET_B", 0.0035);
        reset
            .timing
            .push(check("CLK", TimingType::RecoveryRising, 0.3));
        reset
            .timing
            .push(check("CLK", TimingType::RemovalRising, 0.4));

        let mut q = output("Q", "IQ");
        let mut edge = Timing::new("CLK", TimingType::RisingEdge);
        edge.timing_sense = Some(TimingSense::NonUnate);
        edge.cell_rise = Some(delay(0.35));
        edge.cell_fall = Some(delay(0.38));
        edge.rise_transition = Some(delay(0.03));
        edge.fall_transition = Some(delay(0.025));
        q.timing.push(edge);
        let mut clear = Timing::new("RESET_B", TimingType::Clear);
        clear.timing_sense = Some(TimingSense::PositiveUnate);
        clear.cell_fall = Some(delay(0.3));
        clear.fall_transition = Some(delay(0.02));
        q.timing.push(clear);

        Cell {
            name: "test_dfrtp".to_string(),
            area: 28.7776,
            clock_gating_integrated_cell: None,
            pg_pins: supplies(),
            ff: Some(Ff {
                state: "IQ".to_string(),
                state_inverted: "IQ_N".to_string(),
                clocked_on: "CLK".to_string(),
                next_state: "D".to_string(),
                clear: Some("!RESET_B".to_string()),
                preset: None,
            }),
            latch: None,
            statetable: None,
            pins: vec![clock, data, reset, q],
        }
    }

    fn latch() -> Cell {
        let mut gate = input("GATE", 0.0017);
        gate.clock = true;
        let mut data = input("D", 0.0018);
        data.timing
            .push(check("GATE", TimingType::SetupFalling, 0.1));
        data.timing
            .push(check("GATE", TimingType::HoldFalling, -0.03));

        let mut q = output("Q", "IQ");
        let mut through = Timing::new("D", TimingType::Combinational);
        through.timing_sense = Some(TimingSense::PositiveUnate);
        through.cell_rise = Some(delay(0.25));
        through.cell_fall = Some(delay(0.27));
        through.rise_transition = Some(delay(0.03));
        through.fall_transition = Some(delay(0.02));
        let mut open = Timing::new("GATE", TimingType::RisingEdge);
        open.timing_sense = Some(TimingSense::NonUnate);
        open.cell_rise = Some(delay(0.28));
        open.cell_fall = Some(delay(0.29));
        open.rise_transition = Some(delay(0.03));
        open.fall_transition = Some(delay(0.02));
        q.timing.extend([through, open]);

        Cell {
            name: "test_dlxtp".to_string(),
            area: 15.0144,
            clock_gating_integrated_cell: None,
            pg_pins: supplies(),
            ff: None,
            latch: Some(Latch {
                state: "IQ".to_string(),
                state_inverted: "IQ_N".to_string(),
                enable: "GATE".to_string(),
                data_in: "D".to_string(),
                clear: None,
                preset: None,
            }),
            statetable: None,
            pins: vec![gate, data, q],
        }
    }

    fn clock_gate() -> Cell {
        let mut clock = input("CLK", 0.0041);
        clock.clock = true;
        clock.clock_gate = Some(ClockGatePin::Clock);
        let mut enable = input("GATE", 0.0017);
        enable.clock_gate = Some(ClockGatePin::Enable);
        enable
            .timing
            .push(check("CLK", TimingType::SetupRising, 0.15));
        enable
            .timing
            .push(check("CLK", TimingType::HoldRising, -0.02));

        let mut gated = output("GCLK", "");
        gated.function = None;
        gated.state_function = Some("CLK & M0".to_string());
        gated.clock_gate = Some(ClockGatePin::Out);
        let mut through = Timing::new("CLK", TimingType::Combinational);
        through.timing_sense = Some(TimingSense::PositiveUnate);
        through.cell_rise = Some(delay(0.2));
        through.cell_fall = Some(delay(0.22));
        through.rise_transition = Some(delay(0.03));
        through.fall_transition = Some(delay(0.02));
        gated.timing.push(through);

        let mut node = Pin::new("M0", Direction::Internal);
        node.internal_node = Some("M0".to_string());

        Cell {
            name: "test_dlclkp".to_string(),
            area: 17.5168,
            clock_gating_integrated_cell: Some("latch_posedge".to_string()),
            pg_pins: supplies(),
            ff: None,
            latch: None,
            statetable: Some(Statetable {
                inputs: vec!["CLK".to_string(), "GATE".to_string()],
                internal: vec!["M0".to_string()],
                rows: vec![
                    "L L : - : L".to_string(),
                    "L H : - : H".to_string(),
                    "H - : - : N".to_string(),
                ],
            }),
            pins: vec![clock, enable, gated, node],
        }
    }

    fn library(name: &str, cells: Vec<Cell>) -> Library {
        Library {
            name: name.to_string(),
            header: kit_header(),
            specification: "specs/test.toml".to_string(),
            cells,
        }
    }

    // -----------------------------------------------------------------------
    // Units and refusals
    // -----------------------------------------------------------------------

    #[test]
    fn values_follow_the_header_units() {
        let path =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header_good.lib");
        let mut cell = flip_flop();
        cell.pg_pins = vec![
            PgPin {
                name: "VPWR".to_string(),
                pg_type: PgType::PrimaryPower,
                voltage_name: "VDD".to_string(),
            },
            PgPin {
                name: "VGND".to_string(),
                pg_type: PgType::PrimaryGround,
                voltage_name: "VSS".to_string(),
            },
        ];
        let library = Library {
            name: "test_units".to_string(),
            header: Header::read(&path).unwrap(),
            specification: "specs/test.toml".to_string(),
            cells: vec![cell],
        };
        let text = write(&library).unwrap();
        for line in [
            "time_unit : \"1ps\";",
            "capacitive_load_unit (1, ff);",
            "default_max_transition : 1250;",
            "nom_voltage : 1650;",
            "voltage_map (VDD, 1650);",
            "input_threshold_pct_fall : 55;",
            "slew_derate_from_library : 0.5;",
            "capacitance : 1.8;",
            "max_capacitance : 200;",
            "index_1 (\"10, 100, 1500\");",
            "index_2 (\"0.5, 10, 200\");",
            "values (\"350, 2350, 4350\", \\",
        ] {
            assert!(text.contains(line), "no `{line}` in\n{text}");
        }
    }

    #[test]
    fn first_line_names_the_specification() {
        let text = write(&library("test_ff", vec![flip_flop()])).unwrap();
        assert_eq!(
            text.lines().next(),
            Some("/* Generated by sunode from specs/test.toml. */")
        );
    }

    #[test]
    fn templates_cover_each_shape_once() {
        let text = write(&library(
            "test_ff",
            vec![flip_flop(), latch(), clock_gate()],
        ))
        .unwrap();
        let templates: Vec<&str> = text
            .lines()
            .filter(|line| line.contains("lu_table_template"))
            .map(str::trim)
            .collect();
        assert_eq!(
            templates,
            [
                "lu_table_template (\"delay_3x3\") {",
                "lu_table_template (\"constraint_3\") {",
                "lu_table_template (\"constraint_3x2\") {"
            ]
        );
    }

    fn refused(edit: impl Fn(&mut Library), expected: &str) {
        let mut library = library("test_ff", vec![flip_flop()]);
        edit(&mut library);
        let error = format!("{:#}", write(&library).unwrap_err());
        assert!(error.contains(expected), "`{expected}` not in `{error}`");
    }

    #[test]
    fn inconsistent_libraries_are_refused() {
        refused(|library| library.cells.clear(), "no cells");
        refused(|library| library.cells.push(flip_flop()), "given twice");
        refused(
            |library| library.specification = "a */ b".to_string(),
            "comment",
        );
        refused(
            |library| library.cells[0].pg_pins[0].voltage_name = "VDDX".to_string(),
            "VDDX",
        );
        refused(
            |library| library.cells[0].pins[3].related_power_pin = Some("VGND".to_string()),
            "related_power_pin VGND",
        );
        refused(
            |library| library.cells[0].pins[3].timing[0].related_pin = "CK".to_string(),
            "related_pin CK",
        );
        refused(
            |library| library.cells[0].pins[1].name = "CLK".to_string(),
            "pin CLK is given twice",
        );
        refused(|library| library.cells[0].area = 0.0, "area");
        refused(
            |library| library.cells[0].pins[0].capacitance = Some(f64::NAN),
            "capacitance",
        );
        refused(
            |library| library.cells[0].pins[3].max_capacitance = Some(0.0),
            "max_capacitance",
        );
        refused(
            |library| {
                library.cells[0].pins[3].timing[0].cell_rise =
                    Some(Table::new_1d(vec![0.1, 0.2], vec![1.0, 2.0]).unwrap())
            },
            "cell_rise must index both",
        );
        refused(
            |library| library.cells[0].pins[3].timing[0].rise_constraint = Some(constraint(0.1)),
            "delay arc cannot carry rise_constraint",
        );
        refused(
            |library| library.cells[0].pins[1].timing[0].cell_rise = Some(delay(0.1)),
            "constraint arc cannot carry cell_rise",
        );
        refused(
            |library| {
                let timing = &mut library.cells[0].pins[1].timing[0];
                timing.rise_constraint = None;
                timing.fall_constraint = None;
            },
            "no rise_constraint",
        );
        refused(
            |library| {
                library.cells[0].pins[3].timing[0]
                    .cell_rise
                    .as_mut()
                    .unwrap()
                    .values[1][2] = f64::INFINITY
            },
            "table cell_rise",
        );
        refused(
            |library| {
                library.cells[0].pins[3].timing[0]
                    .cell_rise
                    .as_mut()
                    .unwrap()
                    .index_2 = vec![0.2, 0.1, 0.3]
            },
            "does not rise",
        );
    }
}
