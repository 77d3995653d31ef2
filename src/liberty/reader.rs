// ---------------------------------------------------------------------------
// reader.rs   timing tables of a Liberty that sunode wrote
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::header::Header;
use super::lexer::{tokenize, Kind, Token};
use super::table::Table;
use crate::logic::{Sense, TimingType};

// ---------------------------------------------------------------------------
// Library model
// ---------------------------------------------------------------------------
//
// Only the layout that writer.rs produces is accepted: every simple
// attribute ends in `;`, and every table holds index_1, index_2 (unless
// its template has one variable) and values once. Times are returned in
// ns and loads in pF.

#[derive(Clone, Debug)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub line: usize,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub line: usize,
    pub timing: Vec<Timing>,
}

/// One `timing` group: delay and transition tables in a delay group,
/// constraint tables in a constraint group.
#[derive(Clone, Debug)]
pub struct Timing {
    pub line: usize,
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: Option<Sense>,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_constraint: Option<CheckTable>,
    pub fall_constraint: Option<CheckTable>,
}

/// Template variable of a constraint table's axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CheckVariable {
    RelatedPinTransition,
    ConstrainedPinTransition,
}

impl CheckVariable {
    pub fn liberty(self) -> &'static str {
        match self {
            CheckVariable::RelatedPinTransition => "related_pin_transition",
            CheckVariable::ConstrainedPinTransition => "constrained_pin_transition",
        }
    }
}

/// A constraint table with the variable of each axis, as its
/// `lu_table_template` names them; index and values in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct CheckTable {
    pub table: Table,
    /// variable_1, then variable_2 where the table has two axes.
    pub variables: Vec<CheckVariable>,
}

impl CheckTable {
    /// Value at `related` and `constrained` slews in ns. Each axis is
    /// given the slew that its variable names, as OpenSTA's check tables
    /// do, and the table is interpolated by `Table::lookup`.
    pub fn lookup(&self, related: f64, constrained: f64) -> f64 {
        let slew = |variable: CheckVariable| match variable {
            CheckVariable::RelatedPinTransition => related,
            CheckVariable::ConstrainedPinTransition => constrained,
        };
        let x = slew(self.variables[0]);
        let y = self
            .variables
            .get(1)
            .map_or(0.0, |variable| slew(*variable));
        self.table.lookup(x, y)
    }
}

/// Variables of each `lu_table_template` of the library, by name.
type Templates = BTreeMap<String, Vec<String>>;

const TIMING_TYPES: [TimingType; 14] = [
    TimingType::Combinational,
    TimingType::RisingEdge,
    TimingType::FallingEdge,
    TimingType::Clear,
    TimingType::Preset,
    TimingType::SetupRising,
    TimingType::SetupFalling,
    TimingType::HoldRising,
    TimingType::HoldFalling,
    TimingType::RecoveryRising,
    TimingType::RecoveryFalling,
    TimingType::RemovalRising,
    TimingType::RemovalFalling,
    TimingType::MinPulseWidth,
];

const SENSES: [Sense; 3] = [Sense::PositiveUnate, Sense::NegativeUnate, Sense::NonUnate];

const DELAY_TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

const CHECK_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

/// Reads the header (through the kit header reader, for the units) and every
/// cell, pin, timing group and delay table of a Liberty written by sunode.
pub fn read_file(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    let header = Header::read(path)?;
    let library =
        read(&text, header).with_context(|| format!("Liberty file {}", path.display()))?;
    Ok(library)
}

/// Reads `text` with the units of `header`.
pub fn read(text: &str, header: Header) -> Result<Library> {
    let units = Units {
        time: header.ns_per_time_unit()?,
        capacitance: header.pf_per_capacitive_unit()?,
    };
    let tokens = tokenize(text)?;
    let mut parser = Parser {
        tokens: &tokens,
        at: 0,
    };
    let first = parser.peek().map_or(1, |token| token.line);
    let library = match parser.statement()? {
        Statement::Group(group) if group.kind == "library" => group,
        _ => bail!("line {first}: the file does not start with a library group"),
    };
    if let Some(extra) = parser.peek() {
        bail!(
            "line {}: text after the end of the library group",
            extra.line
        );
    }
    let name = library
        .args
        .first()
        .cloned()
        .ok_or_else(|| anyhow!("line {}: the library group has no name", library.line))?;
    if name != header.library {
        bail!(
            "line {}: library {} is not the library {} of the header",
            library.line,
            name,
            header.library
        );
    }

    let templates = read_templates(&library)?;
    let mut cells: Vec<Cell> = Vec::new();
    for group in library.groups.iter().filter(|group| group.kind == "cell") {
        let cell = read_cell(group, &units, &templates)?;
        if let Some(first) = cells.iter().find(|found| found.name == cell.name) {
            bail!(
                "line {}: cell {} is given a second time, first at line {}",
                cell.line,
                cell.name,
                first.line
            );
        }
        cells.push(cell);
    }
    if cells.is_empty() {
        bail!("line {}: the library holds no cell", library.line);
    }
    Ok(Library {
        name,
        header,
        cells,
    })
}

struct Units {
    /// ns in one time unit
    time: f64,
    /// pF in one capacitance unit
    capacitance: f64,
}

fn group_name(group: &Group) -> Result<String> {
    match group.args.as_slice() {
        [name] if !name.is_empty() => Ok(name.clone()),
        _ => bail!(
            "line {}: {} group needs one name, found `{}`",
            group.line,
            group.kind,
            group.args.join(", ")
        ),
    }
}

/// Every `lu_table_template` of the library and its variables, in order.
fn read_templates(library: &Group) -> Result<Templates> {
    let mut templates = Templates::new();
    for group in library
        .groups
        .iter()
        .filter(|group| group.kind == "lu_table_template")
    {
        let name = group_name(group)?;
        let mut variables = Vec::new();
        for (number, key) in ["variable_1", "variable_2"].iter().enumerate() {
            let mut found = group.simple.iter().filter(|simple| simple.name == *key);
            match (found.next(), found.next()) {
                (Some(one), None) if variables.len() == number => variables.push(one.value.clone()),
                (None, _) => {}
                _ => bail!(
                    "line {}: template {} gives {} twice or without variable_1",
                    group.line,
                    name,
                    key
                ),
            }
        }
        if variables.is_empty() {
            bail!("line {}: template {} has no variable_1", group.line, name);
        }
        if templates.insert(name.clone(), variables).is_some() {
            bail!(
                "line {}: template {} is given a second time",
                group.line,
                name
            );
        }
    }
    Ok(templates)
}

fn read_cell(group: &Group, units: &Units, templates: &Templates) -> Result<Cell> {
    let name = group_name(group)?;
    let mut pins: Vec<Pin> = Vec::new();
    for inner in group.groups.iter().filter(|inner| inner.kind == "pin") {
        let pin = read_pin(inner, units, templates)?;
        if let Some(first) = pins.iter().find(|found| found.name == pin.name) {
            bail!(
                "line {}: pin {} of cell {} is given a second time, first at line {}",
                pin.line,
                pin.name,
                name,
                first.line
            );
        }
        pins.push(pin);
    }
    Ok(Cell {
        name,
        line: group.line,
        pins,
    })
}

fn read_pin(group: &Group, units: &Units, templates: &Templates) -> Result<Pin> {
    let name = group_name(group)?;
    let timing = group
        .groups
        .iter()
        .filter(|inner| inner.kind == "timing")
        .map(|inner| read_timing(inner, units, templates))
        .collect::<Result<Vec<_>>>()?;
    Ok(Pin {
        name,
        line: group.line,
        timing,
    })
}

fn read_timing(group: &Group, units: &Units, templates: &Templates) -> Result<Timing> {
    let line = group.line;
    let single = |name: &str| -> Result<Option<&Simple>> {
        let mut found = group.simple.iter().filter(|simple| simple.name == name);
        let first = found.next();
        if let Some(second) = found.next() {
            bail!(
                "line {}: second `{name}` in the timing group of line {line}",
                second.line
            );
        }
        Ok(first)
    };

    let related_pin = single("related_pin")?
        .ok_or_else(|| anyhow!("line {line}: timing group has no related_pin"))?
        .value
        .clone();
    let timing_type = single("timing_type")?
        .ok_or_else(|| anyhow!("line {line}: timing group has no timing_type"))?;
    let timing_type = TIMING_TYPES
        .into_iter()
        .find(|known| known.liberty() == timing_type.value)
        .ok_or_else(|| {
            anyhow!(
                "line {}: unknown timing_type `{}`",
                timing_type.line,
                timing_type.value
            )
        })?;
    let timing_sense = match single("timing_sense")? {
        None => None,
        Some(simple) => Some(
            SENSES
                .into_iter()
                .find(|known| known.liberty() == simple.value)
                .ok_or_else(|| {
                    anyhow!(
                        "line {}: unknown timing_sense `{}`",
                        simple.line,
                        simple.value
                    )
                })?,
        ),
    };
    let when = single("when")?.map(|simple| simple.value.clone());
    if related_pin.trim().is_empty() || when.as_deref().is_some_and(|text| text.trim().is_empty()) {
        bail!("line {line}: timing group has an empty related_pin or when");
    }

    // A table may appear once, and only in a group of its own class
    let table_group = |name: &str, allowed: bool| -> Result<Option<&Group>> {
        let mut found = group.groups.iter().filter(|inner| inner.kind == name);
        let Some(first) = found.next() else {
            return Ok(None);
        };
        if let Some(second) = found.next() {
            bail!(
                "line {}: second {name} table in the timing group of line {line}",
                second.line
            );
        }
        if !allowed {
            bail!(
                "line {}: a {} timing group cannot hold {name}",
                first.line,
                timing_type.liberty()
            );
        }
        Ok(Some(first))
    };

    let mut tables: [Option<Table>; 4] = Default::default();
    for (slot, name) in DELAY_TABLES.iter().enumerate() {
        if let Some(found) = table_group(name, timing_type.is_delay())? {
            tables[slot] = Some(read_table(found, units)?);
        }
    }
    if timing_type.is_delay() && tables.iter().all(Option::is_none) {
        bail!(
            "line {line}: {} timing group holds no delay or transition table",
            timing_type.liberty()
        );
    }

    let mut checks: [Option<CheckTable>; 2] = Default::default();
    for (slot, name) in CHECK_TABLES.iter().enumerate() {
        if let Some(found) = table_group(name, !timing_type.is_delay())? {
            checks[slot] = Some(read_check_table(found, units, templates)?);
        }
    }
    if !timing_type.is_delay() && checks.iter().all(Option::is_none) {
        bail!(
            "line {line}: {} timing group holds no constraint table",
            timing_type.liberty()
        );
    }

    let [cell_rise, cell_fall, rise_transition, fall_transition] = tables;
    let [rise_constraint, fall_constraint] = checks;
    Ok(Timing {
        line,
        related_pin,
        timing_type,
        timing_sense,
        when,
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
        rise_constraint,
        fall_constraint,
    })
}

/// A constraint table: both indexes and the values in time units, mapped
/// by the variables of the template that the group names.
fn read_check_table(group: &Group, units: &Units, templates: &Templates) -> Result<CheckTable> {
    let line = group.line;
    let template = group_name(group)?;
    let names = templates
        .get(&template)
        .ok_or_else(|| anyhow!("line {line}: {} names no template {}", group.kind, template))?;
    let variables = names
        .iter()
        .map(|name| {
            [
                CheckVariable::RelatedPinTransition,
                CheckVariable::ConstrainedPinTransition,
            ]
            .into_iter()
            .find(|variable| variable.liberty() == name)
            .ok_or_else(|| {
                anyhow!(
                    "line {line}: template {} of {} has the variable {}, not a pin transition",
                    template,
                    group.kind,
                    name
                )
            })
        })
        .collect::<Result<Vec<_>>>()?;
    if variables.len() == 2 && variables[0] == variables[1] {
        bail!(
            "line {line}: template {} names one variable twice",
            template
        );
    }
    let table = read_axes(
        group,
        units.time,
        (variables.len() == 2).then_some(units.time),
        units.time,
    )?;
    Ok(CheckTable { table, variables })
}

/// index_1 in time units, index_2 in capacitance units and values in time units.
fn read_table(group: &Group, units: &Units) -> Result<Table> {
    read_axes(group, units.time, Some(units.capacitance), units.time)
}

/// A table whose index_1 is scaled by `scale_1` and index_2 by `scale_2`,
/// or which has no index_2 when `scale_2` is None, and whose values are
/// scaled by `scale_values`.
fn read_axes(
    group: &Group,
    scale_1: f64,
    scale_2: Option<f64>,
    scale_values: f64,
) -> Result<Table> {
    let line = group.line;
    if !group.simple.is_empty() || !group.groups.is_empty() {
        bail!(
            "line {line}: {} table holds more than its index and values",
            group.kind
        );
    }
    let complex = |name: &str| -> Result<&Complex> {
        let mut found = group.complex.iter().filter(|complex| complex.name == name);
        let first = found
            .next()
            .ok_or_else(|| anyhow!("line {line}: {} table has no {name}", group.kind))?;
        if let Some(second) = found.next() {
            bail!(
                "line {}: second {name} in the {} table",
                second.line,
                group.kind
            );
        }
        Ok(first)
    };
    if let Some(other) = group
        .complex
        .iter()
        .find(|complex| !["index_1", "index_2", "values"].contains(&complex.name.as_str()))
    {
        bail!(
            "line {}: unexpected `{}` in the {} table",
            other.line,
            other.name,
            group.kind
        );
    }

    let index = |name: &str, scale: f64| -> Result<Vec<f64>> {
        let found = complex(name)?;
        match found.args.as_slice() {
            [arg] => numbers(&arg.text, arg.line, scale),
            _ => bail!("line {}: {name} needs one quoted list", found.line),
        }
    };
    let index_1 = index("index_1", scale_1)?;
    let values = complex("values")?;
    let Some(scale_2) = scale_2 else {
        if let Some(extra) = group
            .complex
            .iter()
            .find(|complex| complex.name == "index_2")
        {
            bail!(
                "line {}: {} table has an index_2 that its template does not name",
                extra.line,
                group.kind
            );
        }
        let row = match values.args.as_slice() {
            [row] => numbers(&row.text, row.line, scale_values)?,
            _ => bail!(
                "line {}: a one-axis table needs one quoted list",
                values.line
            ),
        };
        return Table::new_1d(index_1, row)
            .with_context(|| format!("line {line}: {} table", group.kind));
    };
    let index_2 = index("index_2", scale_2)?;
    let rows = values
        .args
        .iter()
        .map(|row| numbers(&row.text, row.line, scale_values))
        .collect::<Result<Vec<_>>>()?;
    Table::new(index_1, index_2, rows).with_context(|| format!("line {line}: {} table", group.kind))
}

fn numbers(text: &str, line: usize, scale: f64) -> Result<Vec<f64>> {
    text.split(',')
        .map(|part| match part.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value * scale),
            _ => bail!("line {line}: `{}` is not a number", part.trim()),
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Liberty syntax
// ---------------------------------------------------------------------------

struct Group {
    kind: String,
    args: Vec<String>,
    line: usize,
    simple: Vec<Simple>,
    complex: Vec<Complex>,
    groups: Vec<Group>,
}

struct Simple {
    name: String,
    value: String,
    line: usize,
}

struct Complex {
    name: String,
    args: Vec<Arg>,
    line: usize,
}

/// One argument and the line it starts on.
struct Arg {
    text: String,
    line: usize,
}

enum Statement {
    Simple(Simple),
    Complex(Complex),
    Group(Group),
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn last_line(&self) -> usize {
        self.tokens.last().map_or(1, |token| token.line)
    }

    fn next(&mut self) -> Result<&Token> {
        let end = self.last_line();
        let token = self
            .tokens
            .get(self.at)
            .ok_or_else(|| anyhow!("line {end}: the file ends inside a statement"))?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let token = self.next()?;
        if token.kind != Kind::Mark(mark) {
            bail!(
                "line {}: expected `{mark}`, found `{}`",
                token.line,
                token.text
            );
        }
        Ok(())
    }

    /// `name : value ;`, `name (args) ;` or `name (args) { ... }`.
    fn statement(&mut self) -> Result<Statement> {
        let token = self.next()?;
        let line = token.line;
        if token.kind != Kind::Word {
            bail!("line {line}: expected a name, found `{}`", token.text);
        }
        let name = token.text.clone();

        let mark = self.next()?;
        match mark.kind {
            Kind::Mark(':') => {
                let value = self.next()?;
                if !matches!(value.kind, Kind::Word | Kind::Quoted) {
                    bail!("line {}: `{name}` has no value", value.line);
                }
                let value = value.text.clone();
                self.expect(';')?;
                Ok(Statement::Simple(Simple { name, value, line }))
            }
            Kind::Mark('(') => {
                let args = self.arguments()?;
                let after = self.next()?;
                match after.kind {
                    Kind::Mark(';') => Ok(Statement::Complex(Complex { name, args, line })),
                    Kind::Mark('{') => {
                        let mut group = Group {
                            kind: name,
                            args: args.into_iter().map(|arg| arg.text).collect(),
                            line,
                            simple: Vec::new(),
                            complex: Vec::new(),
                            groups: Vec::new(),
                        };
                        self.body(&mut group)?;
                        Ok(Statement::Group(group))
                    }
                    _ => bail!(
                        "line {}: expected `;` or `{{` after `{name} (...)`, found `{}`",
                        after.line,
                        after.text
                    ),
                }
            }
            _ => bail!(
                "line {}: expected `:` or `(` after `{name}`, found `{}`",
                mark.line,
                mark.text
            ),
        }
    }

    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            let Some(token) = self.peek() else {
                bail!("line {}: {} group is not closed", group.line, group.kind);
            };
            if token.kind == Kind::Mark('}') {
                self.at += 1;
                return Ok(());
            }
            match self.statement()? {
                Statement::Simple(simple) => group.simple.push(simple),
                Statement::Complex(complex) => group.complex.push(complex),
                Statement::Group(inner) => group.groups.push(inner),
            }
        }
    }

    /// Comma-separated arguments up to and including the closing parenthesis.
    fn arguments(&mut self) -> Result<Vec<Arg>> {
        let mut args = Vec::new();
        let mut current: Option<Arg> = None;
        loop {
            let token = self.next()?;
            match &token.kind {
                Kind::Mark(')') => {
                    match current {
                        Some(arg) => args.push(arg),
                        None if !args.is_empty() => {
                            bail!("line {}: empty argument before `)`", token.line)
                        }
                        None => {}
                    }
                    return Ok(args);
                }
                Kind::Mark(',') => {
                    let arg = current
                        .take()
                        .ok_or_else(|| anyhow!("line {}: empty argument", token.line))?;
                    args.push(arg);
                }
                Kind::Mark(other) => bail!(
                    "line {}: unexpected `{other}` in an argument list",
                    token.line
                ),
                Kind::Quoted | Kind::Word => {
                    if current.is_some() {
                        bail!(
                            "line {}: `{}` follows an argument without a comma",
                            token.line,
                            token.text
                        );
                    }
                    current = Some(Arg {
                        text: token.text.clone(),
                        line: token.line,
                    });
                }
            }
        }
    }
}
