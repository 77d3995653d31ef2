// ---------------------------------------------------------------------------
// header.rs   kit Liberty header reader
// ---------------------------------------------------------------------------

use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use super::lexer::{tokenize, Kind, Token};

/// Library-level attributes that characterisation and the writer need.
/// Percentages are kept as fractions (50 % is 0.5). Times are in ns,
/// capacitances in pF and voltages in V, whatever units the header declares.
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
    /// Name given by `default_operating_conditions`.
    pub operating_conditions: String,
    /// `process`, `voltage` (V) and `temperature` (C) of that group.
    pub operating_process: f64,
    pub operating_voltage: f64,
    pub operating_temperature: f64,
    /// `voltage_map` entries in order, in V.
    pub voltage_map: Vec<(String, f64)>,
}

impl Header {
    /// Reads the library-level attributes of a Liberty file. Reading stops at
    /// the first `cell (` group, so no cell or table of the file is read.
    pub fn read(path: &Path) -> Result<Header> {
        let text = read_until_first_cell(path)?;
        parse(&text.text, text.stopped_at_cell)
            .and_then(|library| Header::from_group(&library))
            .map_err(|error| anyhow!("Liberty header {}: {error}", path.display()))
    }

    /// ns in one `time_unit`.
    pub fn ns_per_time_unit(&self) -> Result<f64> {
        Ok(unit_scale(&self.time_unit, "s", "time_unit")? * 1e9)
    }

    /// V in one `voltage_unit`.
    pub fn volts_per_voltage_unit(&self) -> Result<f64> {
        unit_scale(&self.voltage_unit, "v", "voltage_unit")
    }

    /// pF in one `capacitive_load_unit`.
    pub fn pf_per_capacitive_unit(&self) -> Result<f64> {
        let (factor, unit) = &self.capacitive_load_unit;
        let farads = unit_scale(&format!("1{unit}"), "f", "capacitive_load_unit")?;
        Ok(factor * farads * 1e12)
    }

    fn from_group(library: &Group) -> Result<Header> {
        if library.kind != "library" {
            bail!(
                "line {}: the file starts with `{}`, not a `library` group",
                library.line,
                library.kind
            );
        }
        let name = library
            .args
            .first()
            .cloned()
            .ok_or_else(|| anyhow!("line {}: the library group has no name", library.line))?;

        let attributes = Attributes { group: library };

        let capacitive_load_unit = {
            let complex = attributes.complex("capacitive_load_unit")?;
            if complex.args.len() != 2 {
                bail!(
                    "line {}: capacitive_load_unit needs a factor and a unit",
                    complex.line
                );
            }
            let factor = number(&complex.args[0], "capacitive_load_unit", complex.line)?;
            (factor, complex.args[1].to_ascii_lowercase())
        };

        let operating_conditions = attributes.text("default_operating_conditions")?;
        let conditions = library
            .groups
            .iter()
            .find(|group| group.kind == "operating_conditions" && group.args.first() == Some(&operating_conditions))
            .ok_or_else(|| {
                anyhow!("operating_conditions group `{operating_conditions}` named by default_operating_conditions is missing")
            })?;
        let conditions = Attributes { group: conditions };

        let mut voltage_map = Vec::new();
        for complex in library
            .complex
            .iter()
            .filter(|complex| complex.name == "voltage_map")
        {
            if complex.args.len() != 2 {
                bail!(
                    "line {}: voltage_map needs a name and a voltage",
                    complex.line
                );
            }
            let volts = number(&complex.args[1], "voltage_map", complex.line)?;
            voltage_map.push((complex.args[0].clone(), volts));
        }
        if voltage_map.is_empty() {
            bail!("missing library attribute `voltage_map`");
        }

        let mut header = Header {
            library: name,
            time_unit: attributes.text("time_unit")?,
            voltage_unit: attributes.text("voltage_unit")?,
            current_unit: attributes.text("current_unit")?,
            leakage_power_unit: attributes.text("leakage_power_unit")?,
            pulling_resistance_unit: attributes.text("pulling_resistance_unit")?,
            capacitive_load_unit,
            input_threshold_rise: attributes.percent("input_threshold_pct_rise")?,
            input_threshold_fall: attributes.percent("input_threshold_pct_fall")?,
            output_threshold_rise: attributes.percent("output_threshold_pct_rise")?,
            output_threshold_fall: attributes.percent("output_threshold_pct_fall")?,
            slew_lower_rise: attributes.percent("slew_lower_threshold_pct_rise")?,
            slew_lower_fall: attributes.percent("slew_lower_threshold_pct_fall")?,
            slew_upper_rise: attributes.percent("slew_upper_threshold_pct_rise")?,
            slew_upper_fall: attributes.percent("slew_upper_threshold_pct_fall")?,
            slew_derate: attributes.number("slew_derate_from_library")?,
            default_max_transition: attributes.number("default_max_transition")?,
            nom_process: attributes.number("nom_process")?,
            nom_voltage: attributes.number("nom_voltage")?,
            nom_temperature: attributes.number("nom_temperature")?,
            operating_conditions,
            operating_process: conditions.number("process")?,
            operating_voltage: conditions.number("voltage")?,
            operating_temperature: conditions.number("temperature")?,
            voltage_map,
        };

        if header.slew_lower_rise >= header.slew_upper_rise
            || header.slew_lower_fall >= header.slew_upper_fall
        {
            bail!("slew_lower_threshold_pct is not below slew_upper_threshold_pct");
        }
        if header.slew_derate <= 0.0 {
            bail!(
                "slew_derate_from_library is {}, which must be above 0",
                header.slew_derate
            );
        }

        // Values to ns and V; the capacitance unit is checked here because
        // the writer needs it.
        let ns = header.ns_per_time_unit()?;
        let volts = header.volts_per_voltage_unit()?;
        header.pf_per_capacitive_unit()?;
        header.default_max_transition *= ns;
        header.nom_voltage *= volts;
        header.operating_voltage *= volts;
        for (_, voltage) in &mut header.voltage_map {
            *voltage *= volts;
        }

        Ok(header)
    }
}

// ---------------------------------------------------------------------------
// Units
// ---------------------------------------------------------------------------

/// Size of a unit such as `1ns`, `10ps` or `1mV` in the base unit whose
/// symbol is `symbol` (s, v or f, lower case).
fn unit_scale(text: &str, symbol: &str, attribute: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic())
        .unwrap_or(lower.len());
    let (count, unit) = lower.split_at(split);

    let count: f64 = count
        .trim()
        .parse()
        .map_err(|_| anyhow!("{attribute} `{text}` does not start with a number"))?;
    let prefix = unit
        .strip_suffix(symbol)
        .ok_or_else(|| anyhow!("{attribute} `{text}` is not a unit of `{symbol}`"))?;
    let scale = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => bail!("{attribute} `{text}` has an unknown prefix `{prefix}`"),
    };
    if !(count > 0.0 && count.is_finite()) {
        bail!("{attribute} `{text}` is not a positive unit");
    }
    Ok(count * scale)
}

fn number(text: &str, name: &str, line: usize) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("line {line}: {name} value `{text}` is not a number"),
    }
}

// ---------------------------------------------------------------------------
// Attribute access
// ---------------------------------------------------------------------------

struct Attributes<'a> {
    group: &'a Group,
}

impl Attributes<'_> {
    fn simple(&self, name: &str) -> Result<&Simple> {
        let mut found = self
            .group
            .simple
            .iter()
            .filter(|simple| simple.name == name);
        let first = found.next().ok_or_else(|| self.missing(name))?;
        if let Some(second) = found.next() {
            bail!(
                "line {}: {name} is given again after line {}",
                second.line,
                first.line
            );
        }
        Ok(first)
    }

    fn complex(&self, name: &str) -> Result<&Complex> {
        let mut found = self
            .group
            .complex
            .iter()
            .filter(|complex| complex.name == name);
        let first = found.next().ok_or_else(|| self.missing(name))?;
        if let Some(second) = found.next() {
            bail!(
                "line {}: {name} is given again after line {}",
                second.line,
                first.line
            );
        }
        Ok(first)
    }

    fn missing(&self, name: &str) -> anyhow::Error {
        if self.group.kind == "library" {
            anyhow!("missing library attribute `{name}`")
        } else {
            anyhow!(
                "missing attribute `{name}` in {} group `{}` (line {})",
                self.group.kind,
                self.group.args.join(","),
                self.group.line
            )
        }
    }

    fn text(&self, name: &str) -> Result<String> {
        let simple = self.simple(name)?;
        if simple.value.is_empty() {
            bail!("line {}: {name} has no value", simple.line);
        }
        Ok(simple.value.clone())
    }

    fn number(&self, name: &str) -> Result<f64> {
        let simple = self.simple(name)?;
        number(&simple.value, name, simple.line)
    }

    fn percent(&self, name: &str) -> Result<f64> {
        let simple = self.simple(name)?;
        let value = number(&simple.value, name, simple.line)?;
        if !(0.0..=100.0).contains(&value) {
            bail!("line {}: {name} is {value}, outside 0 to 100", simple.line);
        }
        Ok(value / 100.0)
    }
}

// ---------------------------------------------------------------------------
// Liberty syntax
// ---------------------------------------------------------------------------

struct HeaderText {
    text: String,
    stopped_at_cell: bool,
}

#[derive(Debug)]
struct Group {
    kind: String,
    args: Vec<String>,
    line: usize,
    simple: Vec<Simple>,
    complex: Vec<Complex>,
    groups: Vec<Group>,
}

#[derive(Debug)]
struct Simple {
    name: String,
    value: String,
    line: usize,
}

#[derive(Debug)]
struct Complex {
    name: String,
    args: Vec<String>,
    line: usize,
}

fn read_until_first_cell(path: &Path) -> Result<HeaderText> {
    let file =
        File::open(path).with_context(|| format!("cannot open Liberty file {}", path.display()))?;
    let mut text = String::new();
    for line in BufReader::new(file).lines() {
        let line = line.with_context(|| format!("cannot read Liberty file {}", path.display()))?;
        if starts_cell_group(&line) {
            return Ok(HeaderText {
                text,
                stopped_at_cell: true,
            });
        }
        text.push_str(&line);
        text.push('\n');
    }
    Ok(HeaderText {
        text,
        stopped_at_cell: false,
    })
}

fn starts_cell_group(line: &str) -> bool {
    line.trim_start()
        .strip_prefix("cell")
        .is_some_and(|rest| rest.trim_start().starts_with('('))
}

/// Parses the library group. When the text was cut at the first cell, the
/// library group is left open at the end and that is accepted.
fn parse(text: &str, stopped_at_cell: bool) -> Result<Group> {
    let tokens = tokenize(text)?;
    let mut parser = Parser {
        tokens: &tokens,
        at: 0,
    };

    let first = parser
        .peek()
        .ok_or_else(|| anyhow!("the file holds no Liberty statement"))?;
    let line = first.line;
    let kind = parser.word()?;
    parser.expect('(')?;
    let args = parser.arguments()?;
    parser.expect('{')?;

    let mut library = Group {
        kind,
        args,
        line,
        simple: Vec::new(),
        complex: Vec::new(),
        groups: Vec::new(),
    };
    let closed = parser.body(&mut library)?;
    if !closed && !stopped_at_cell {
        bail!("line {line}: the library group is not closed");
    }
    if closed {
        if let Some(extra) = parser.peek() {
            bail!(
                "line {}: text after the end of the library group",
                extra.line
            );
        }
    }
    Ok(library)
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn next(&mut self) -> Option<&Token> {
        let token = self.tokens.get(self.at);
        self.at += 1;
        token
    }

    fn last_line(&self) -> usize {
        self.tokens.last().map_or(1, |token| token.line)
    }

    fn word(&mut self) -> Result<String> {
        let end = self.last_line();
        match self.next() {
            Some(Token {
                kind: Kind::Word,
                text,
                ..
            }) => Ok(text.clone()),
            Some(token) => bail!(
                "line {}: expected a name, found `{}`",
                token.line,
                token.text
            ),
            None => bail!("line {end}: the file ends where a name is expected"),
        }
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let end = self.last_line();
        match self.next() {
            Some(Token {
                kind: Kind::Mark(found),
                ..
            }) if *found == mark => Ok(()),
            Some(token) => bail!(
                "line {}: expected `{mark}`, found `{}`",
                token.line,
                token.text
            ),
            None => bail!("line {end}: the file ends where `{mark}` is expected"),
        }
    }

    /// Arguments after an opening parenthesis, up to and including the closing one.
    fn arguments(&mut self) -> Result<Vec<String>> {
        let mut args = Vec::new();
        let mut current = String::new();
        let mut quoted = false;
        loop {
            let end = self.last_line();
            let token = self
                .next()
                .ok_or_else(|| anyhow!("line {end}: the file ends inside an argument list"))?;
            match &token.kind {
                Kind::Mark(')') => {
                    if !current.is_empty() || quoted || !args.is_empty() {
                        args.push(current);
                    }
                    return Ok(args);
                }
                Kind::Mark(',') => {
                    args.push(std::mem::take(&mut current));
                    quoted = false;
                }
                Kind::Mark(other) => bail!(
                    "line {}: unexpected `{other}` in an argument list",
                    token.line
                ),
                Kind::Quoted => {
                    current.push_str(&token.text);
                    quoted = true;
                }
                Kind::Word => {
                    if !current.is_empty() {
                        current.push(' ');
                    }
                    current.push_str(&token.text);
                }
            }
        }
    }

    /// Statements of a group up to its closing brace. Returns false when the
    /// text ends first.
    fn body(&mut self, group: &mut Group) -> Result<bool> {
        loop {
            let Some(token) = self.peek() else {
                return Ok(false);
            };
            if token.kind == Kind::Mark('}') {
                self.at += 1;
                return Ok(true);
            }
            if token.kind == Kind::Mark(';') {
                self.at += 1;
                continue;
            }

            let line = token.line;
            let name = self.word()?;
            let end = self.last_line();
            let mark = self
                .next()
                .ok_or_else(|| anyhow!("line {end}: the file ends after `{name}`"))?;
            match mark.kind {
                Kind::Mark(':') => {
                    let value = self.simple_value(line)?;
                    group.simple.push(Simple { name, value, line });
                }
                Kind::Mark('(') => {
                    let args = self.arguments()?;
                    match self.peek() {
                        Some(Token {
                            kind: Kind::Mark('{'),
                            ..
                        }) => {
                            self.at += 1;
                            let mut inner = Group {
                                kind: name,
                                args,
                                line,
                                simple: Vec::new(),
                                complex: Vec::new(),
                                groups: Vec::new(),
                            };
                            if !self.body(&mut inner)? {
                                bail!("line {line}: {} group is not closed", inner.kind);
                            }
                            group.groups.push(inner);
                        }
                        Some(Token {
                            kind: Kind::Mark(';'),
                            ..
                        }) => {
                            self.at += 1;
                            group.complex.push(Complex { name, args, line });
                        }
                        Some(next) if next.line != line => {
                            group.complex.push(Complex { name, args, line })
                        }
                        Some(next) => bail!(
                            "line {}: unexpected `{}` after `{name}(...)`",
                            next.line,
                            next.text
                        ),
                        None => group.complex.push(Complex { name, args, line }),
                    }
                }
                _ => bail!(
                    "line {}: expected `:` or `(` after `{name}`, found `{}`",
                    mark.line,
                    mark.text
                ),
            }
        }
    }

    /// A simple attribute's value ends at `;`, at the end of its line or
    /// before a closing brace.
    fn simple_value(&mut self, line: usize) -> Result<String> {
        let mut parts: Vec<String> = Vec::new();
        while let Some(token) = self.peek() {
            if token.line != line {
                break;
            }
            match token.kind {
                Kind::Mark(';') => {
                    self.at += 1;
                    break;
                }
                Kind::Mark('}') => break,
                Kind::Mark('{') | Kind::Mark('(') | Kind::Mark(')') | Kind::Mark(':') => {
                    bail!(
                        "line {}: unexpected `{}` in a simple attribute",
                        token.line,
                        token.text
                    )
                }
                _ => {
                    parts.push(token.text.clone());
                    self.at += 1;
                }
            }
        }
        if parts.is_empty() {
            bail!("line {line}: attribute has no value");
        }
        Ok(parts.join(" "))
    }
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;

    fn kit_tt() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kit");
        PathBuf::from(root)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    /// Kit header text up to its first cell, with `edit` applied, in a
    /// temporary file.
    fn edited_kit(edit: impl Fn(&str) -> String) -> (tempfile::TempDir, PathBuf) {
        let text = read_until_first_cell(&kit_tt()).unwrap().text;
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("edited.lib");
        std::fs::write(&path, edit(&text) + "    cell (\"x\") {\n").unwrap();
        (dir, path)
    }

    #[test]
    fn kit_tt_header() {
        let header = Header::read(&kit_tt()).unwrap();
        assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        for threshold in [
            header.input_threshold_rise,
            header.input_threshold_fall,
            header.output_threshold_rise,
            header.output_threshold_fall,
        ] {
            assert!(close(threshold, 0.5), "{threshold}");
        }
        for lower in [header.slew_lower_rise, header.slew_lower_fall] {
            assert!(close(lower, 0.2), "{lower}");
        }
        for upper in [header.slew_upper_rise, header.slew_upper_fall] {
            assert!(close(upper, 0.8), "{upper}");
        }
        assert!(close(header.slew_derate, 1.0));
        assert!(close(header.default_max_transition, 1.5));
        assert_eq!(header.operating_conditions, "tt_025C_1v80");
        assert!(close(header.operating_process, 1.0));
        assert!(close(header.operating_voltage, 1.8));
        assert!(close(header.operating_temperature, 25.0));
        assert!(close(header.nom_voltage, 1.8));
        assert!(close(header.nom_temperature, 25.0));
        assert_eq!(header.voltage_map.len(), 8);
        assert!(header
            .voltage_map
            .iter()
            .any(|(name, volts)| name == "VPWR" && close(*volts, 1.8)));
        assert!(header
            .voltage_map
            .iter()
            .any(|(name, volts)| name == "VGND" && *volts == 0.0));
    }

    #[test]
    fn own_header_in_other_units() {
        let header = Header::read(&case("header_good.lib")).unwrap();
        assert_eq!(header.library, "header_good");
        assert!(close(header.input_threshold_rise, 0.45));
        assert!(close(header.input_threshold_fall, 0.55));
        assert!(close(header.output_threshold_rise, 0.40));
        assert!(close(header.output_threshold_fall, 0.60));
        assert!(close(header.slew_lower_rise, 0.10));
        assert!(close(header.slew_lower_fall, 0.30));
        assert!(close(header.slew_upper_rise, 0.90));
        assert!(close(header.slew_upper_fall, 0.70));
        assert!(close(header.slew_derate, 0.5));
        assert!(close(header.default_max_transition, 1.25));
        assert!(close(header.nom_voltage, 1.65));
        assert!(close(header.operating_voltage, 1.65));
        assert!(close(header.operating_process, 1.5));
        assert!(close(header.operating_temperature, -40.0));
        assert!(close(header.pf_per_capacitive_unit().unwrap(), 1e-3));
        let names: Vec<&str> = header
            .voltage_map
            .iter()
            .map(|(name, _)| name.as_str())
            .collect();
        assert_eq!(names, ["VDD", "VSS"]);
        assert!(close(header.voltage_map[0].1, 1.65));
        assert_eq!(header.voltage_map[1].1, 0.0);
    }

    #[test]
    fn garbled_number_names_its_line() {
        let error = Header::read(&case("header_garbled.lib"))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("line 20") && error.contains("slew_derate_from_library"),
            "{error}"
        );
    }

    #[test]
    fn missing_attribute_is_named() {
        let error = Header::read(&case("header_missing.lib"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("`nom_voltage`"), "{error}");
    }

    #[test]
    fn edited_kit_headers_fail() {
        let (_dir, path) = edited_kit(|text| text.replace("    nom_voltage : 1.8000000000;\n", ""));
        let error = Header::read(&path).unwrap_err().to_string();
        assert!(error.contains("`nom_voltage`"), "{error}");

        let text = read_until_first_cell(&kit_tt()).unwrap().text;
        let line = 1 + text
            .lines()
            .position(|line| line.contains("slew_derate_from_library"))
            .unwrap();
        let (_dir, path) = edited_kit(|text| {
            text.replace(
                "slew_derate_from_library : 1.0000000000",
                "slew_derate_from_library : 1,0000000000",
            )
        });
        let error = Header::read(&path).unwrap_err().to_string();
        assert!(error.contains(&format!("line {line}")), "{error}");

        let (_dir, path) = edited_kit(|text| {
            text.replace(
                "operating_conditions (\"tt_025C_1v80\")",
                "operating_conditions (\"tt_other\")",
            )
        });
        let error = Header::read(&path).unwrap_err().to_string();
        assert!(error.contains("tt_025C_1v80"), "{error}");
    }

    #[test]
    fn percent_just_past_its_range_fails() {
        let good = std::fs::read_to_string(case("header_good.lib")).unwrap();
        let dir = tempfile::tempdir().unwrap();
        for (from, to) in [
            (
                "input_threshold_pct_rise : 45;",
                "input_threshold_pct_rise : 100.001;",
            ),
            (
                "input_threshold_pct_rise : 45;",
                "input_threshold_pct_rise : -0.001;",
            ),
        ] {
            let path = dir.path().join("edited.lib");
            std::fs::write(&path, good.replace(from, to)).unwrap();
            let error = Header::read(&path).unwrap_err().to_string();
            assert!(error.contains("input_threshold_pct_rise"), "{error}");
        }
        let path = dir.path().join("edited.lib");
        std::fs::write(
            &path,
            good.replace(
                "input_threshold_pct_rise : 45;",
                "input_threshold_pct_rise : 100;",
            ),
        )
        .unwrap();
        assert!(close(
            Header::read(&path).unwrap().input_threshold_rise,
            1.0
        ));
    }

    #[test]
    fn missing_file_fails() {
        assert!(Header::read(&case("no_such_header.lib")).is_err());
    }

    #[test]
    fn unit_scales() {
        assert_eq!(unit_scale("1ns", "s", "time_unit").unwrap() * 1e9, 1.0);
        assert!((unit_scale("10ps", "s", "time_unit").unwrap() - 1e-11).abs() < 1e-24);
        assert!((unit_scale("1mV", "v", "voltage_unit").unwrap() - 1e-3).abs() < 1e-15);
        assert!(unit_scale("1nV", "s", "time_unit").is_err());
        assert!(unit_scale("ns", "s", "time_unit").is_err());
        assert!(unit_scale("1qs", "s", "time_unit").is_err());
    }

    #[test]
    fn simple_complex_and_nested_groups() {
        let text = "library (\"demo\") {\n  a : 1.5 ;\n  b : \"x y\";\n  c (1.0, \"pf\");\n  g (\"n\") {\n    d : 2;\n  }\n  e : top\n}\n";
        let library = parse(text, false).unwrap();
        assert_eq!(library.args, vec!["demo"]);
        assert_eq!(library.simple.len(), 3);
        assert_eq!(library.simple[1].value, "x y");
        assert_eq!(library.simple[2].value, "top");
        assert_eq!(library.complex[0].args, vec!["1.0", "pf"]);
        assert_eq!(library.groups[0].simple[0].line, 6);
    }

    #[test]
    fn open_library_only_when_cut_at_a_cell() {
        let text = "library (demo) {\n  a : 1;\n";
        assert!(parse(text, true).is_ok());
        assert!(parse(text, false).is_err());
        let open_inner = "library (demo) {\n  g (x) {\n  a : 1;\n";
        let error = parse(open_inner, true).unwrap_err().to_string();
        assert!(error.contains("line 2"), "{error}");
    }

    #[test]
    fn missing_colon_names_its_line() {
        let text = "library (demo) {\n  a : 1;\n  b 2;\n}\n";
        let error = parse(text, false).unwrap_err().to_string();
        assert!(error.contains("line 3"), "{error}");
    }

    #[test]
    fn cell_line_detection() {
        assert!(starts_cell_group("    cell (\"x\") {"));
        assert!(starts_cell_group("cell(x){"));
        assert!(!starts_cell_group("    cell_footprint : \"x\";"));
        assert!(!starts_cell_group("    /* cell (x) */"));
    }
}
