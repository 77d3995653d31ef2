// ---------------------------------------------------------------------------
// netlist.rs   SPICE subcircuit reader
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Debug, PartialEq)]
pub enum DeviceKind {
    Mos {
        polarity: Polarity,
        drain: String,
        gate: String,
        source: String,
        bulk: String,
        model: String,
        /// Metres, after SI suffixes; `w` is per finger.
        w: f64,
        l: f64,
        /// `m` times `mult`.
        mult: f64,
        nf: f64,
    },
    Resistor {
        a: String,
        b: String,
        ohms: f64,
    },
    Capacitor {
        a: String,
        b: String,
        farads: f64,
    },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: DeviceKind,
    /// Line number in the source file, from 1, of the device's first line.
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// The `.subckt` to `.ends` lines as read, for inlining into decks.
    pub text: String,
    pub file: PathBuf,
}

impl Subckt {
    pub fn mos(&self) -> impl Iterator<Item = (&Device, Polarity, [&str; 4])> {
        self.devices.iter().filter_map(|device| match &device.kind {
            DeviceKind::Mos {
                polarity,
                drain,
                gate,
                source,
                bulk,
                ..
            } => Some((
                device,
                *polarity,
                [
                    drain.as_str(),
                    gate.as_str(),
                    source.as_str(),
                    bulk.as_str(),
                ],
            )),
            _ => None,
        })
    }
}

// ---------------------------------------------------------------------------
// Numbers and models
// ---------------------------------------------------------------------------

/// SPICE number with an optional scale suffix; trailing unit letters are ignored.
pub fn parse_number(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|&(index, c)| {
            !(c.is_ascii_digit()
                || c == '.'
                || c == '+'
                || c == '-'
                || (c == 'e'
                    && lower[index + 1..]
                        .starts_with(|n: char| n.is_ascii_digit() || n == '-' || n == '+')))
        })
        .map(|(index, _)| index)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().ok()?;
    if !suffix.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if suffix.starts_with("meg") {
        1e6
    } else if suffix.starts_with("mil") {
        25.4e-6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            Some(c) if c.is_ascii_alphabetic() => 1.0,
            Some(_) => return None,
        }
    };
    Some(value * scale)
}

/// A number as ngspice reads it, in plain SI units, to 12 significant
/// digits so that sums print as written.
pub fn number(value: f64) -> String {
    let rounded: f64 = format!("{:.11e}", value).parse().unwrap_or(value);
    format!("{:e}", rounded)
}

/// Polarity of a MOS model, or `None` for any other model.
pub fn mos_polarity(model: &str) -> Option<Polarity> {
    let name = model.to_ascii_lowercase();
    let name = name.strip_prefix("sky130_fd_pr__").unwrap_or(&name);
    let name = name.strip_prefix("special_").unwrap_or(name);
    if name.starts_with("nfet") || name == "nmos" {
        Some(Polarity::N)
    } else if name.starts_with("pfet") || name == "pmos" {
        Some(Polarity::P)
    } else {
        None
    }
}

fn is_resistor_model(model: &str) -> bool {
    model.to_ascii_lowercase().starts_with("sky130_fd_pr__res_")
}

fn is_capacitor_model(model: &str) -> bool {
    model.to_ascii_lowercase().starts_with("sky130_fd_pr__cap_")
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

pub fn read_file(path: &Path, cell: &str) -> Result<Subckt> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| anyhow::anyhow!("{}: {}", path.display(), error))?;
    parse(&text, path, cell)
}

/// Logical lines with their first physical line number; `+` lines are joined.
pub(crate) fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest);
                continue;
            }
        }
        lines.push((index + 1, line.to_string()));
    }
    lines
}

pub fn parse(text: &str, file: &Path, cell: &str) -> Result<Subckt> {
    let place = |line: usize| format!("{}:{}", file.display(), line);
    let mut found: Option<Subckt> = None;
    let mut inside = false;
    let mut kept = String::new();

    for (number, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let first_lower = first.to_ascii_lowercase();

        if !inside {
            if first_lower == ".subckt"
                && words
                    .get(1)
                    .is_some_and(|name| name.eq_ignore_ascii_case(cell))
            {
                if found.is_some() {
                    bail!("{}: subcircuit {} is defined twice", place(number), cell);
                }
                let ports: Vec<String> = words[2..]
                    .iter()
                    .take_while(|word| !word.contains('='))
                    .map(|word| word.to_string())
                    .collect();
                found = Some(Subckt {
                    name: words[1].to_string(),
                    ports,
                    devices: Vec::new(),
                    text: String::new(),
                    file: file.to_path_buf(),
                });
                inside = true;
                kept.clear();
                kept.push_str(&line);
                kept.push('\n');
            }
            continue;
        }

        kept.push_str(&line);
        kept.push('\n');
        if first.starts_with('*') || first.starts_with(';') {
            continue;
        }
        if first_lower == ".ends" {
            inside = false;
            if let Some(subckt) = found.as_mut() {
                subckt.text = std::mem::take(&mut kept);
            }
            continue;
        }
        if first.starts_with('.') {
            bail!(
                "{}: '{}' is not read inside a cell subcircuit",
                place(number),
                first
            );
        }
        let device = parse_device(&words)
            .map_err(|why| anyhow::anyhow!("{}: {}: {}", place(number), why, line.trim()))?;
        let device = Device {
            line: number,
            ..device
        };
        found
            .as_mut()
            .expect("inside a subcircuit")
            .devices
            .push(device);
    }

    let Some(subckt) = found else {
        bail!("{}: no subcircuit {}", file.display(), cell);
    };
    if inside {
        bail!("{}: subcircuit {} has no .ends", file.display(), cell);
    }
    if subckt.devices.is_empty() {
        bail!("{}: subcircuit {} holds no devices", file.display(), cell);
    }
    Ok(subckt)
}

fn parameters(words: &[&str]) -> Result<Vec<(String, f64)>, String> {
    let mut found = Vec::new();
    for word in words {
        let Some((key, value)) = word.split_once('=') else {
            return Err(format!("expected key=value, found '{}'", word));
        };
        let number = parse_number(value).ok_or_else(|| format!("unreadable number '{}'", value))?;
        found.push((key.to_ascii_lowercase(), number));
    }
    Ok(found)
}

fn parse_device(words: &[&str]) -> Result<Device, String> {
    let name = words[0].to_string();
    let kind = match name.chars().next().map(|c| c.to_ascii_lowercase()) {
        Some('x') | Some('m') => {
            let positional: Vec<&str> = words[1..]
                .iter()
                .take_while(|w| !w.contains('='))
                .copied()
                .collect();
            let params = parameters(&words[1 + positional.len()..])?;
            let Some((model, nodes)) = positional.split_last() else {
                return Err("device has no model".into());
            };
            let get = |key: &str, default: f64| {
                params
                    .iter()
                    .find(|(k, _)| k == key)
                    .map(|(_, v)| *v)
                    .unwrap_or(default)
            };
            if let Some(polarity) = mos_polarity(model) {
                if nodes.len() != 4 {
                    return Err(format!("MOS device needs 4 nodes, found {}", nodes.len()));
                }
                let w = get("w", f64::NAN);
                let l = get("l", f64::NAN);
                if !(w > 0.0 && l > 0.0) {
                    return Err("MOS device needs positive w and l".into());
                }
                // The kit writes w=420000u, so sizes are read in metres as given.
                DeviceKind::Mos {
                    polarity,
                    drain: nodes[0].to_string(),
                    gate: nodes[1].to_string(),
                    source: nodes[2].to_string(),
                    bulk: nodes[3].to_string(),
                    model: model.to_string(),
                    w,
                    l,
                    mult: get("m", 1.0) * get("mult", 1.0),
                    nf: get("nf", 1.0),
                }
            } else if is_resistor_model(model) && nodes.len() >= 2 {
                DeviceKind::Resistor {
                    a: nodes[0].to_string(),
                    b: nodes[1].to_string(),
                    ohms: get("r", 0.0),
                }
            } else if is_capacitor_model(model) && nodes.len() >= 2 {
                DeviceKind::Capacitor {
                    a: nodes[0].to_string(),
                    b: nodes[1].to_string(),
                    farads: get("c", 0.0),
                }
            } else {
                return Err(format!("unknown device model '{}'", model));
            }
        }
        Some('r') | Some('c') => {
            if words.len() < 4 {
                return Err("two nodes and a value are needed".into());
            }
            let value = parse_number(words[3])
                .or_else(|| {
                    parameters(&words[3..4])
                        .ok()
                        .and_then(|p| p.first().map(|(_, v)| *v))
                })
                .ok_or_else(|| format!("unreadable value '{}'", words[3]))?;
            let (a, b) = (words[1].to_string(), words[2].to_string());
            if name.starts_with(['r', 'R']) {
                DeviceKind::Resistor { a, b, ohms: value }
            } else {
                DeviceKind::Capacitor {
                    a,
                    b,
                    farads: value,
                }
            }
        }
        _ => return Err(format!("unknown device '{}'", name)),
    };
    Ok(Device {
        name,
        kind,
        line: 0,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_with_suffixes() {
        assert_eq!(parse_number("420000u"), Some(0.42));
        assert!((parse_number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((parse_number("5f").unwrap() - 5e-15).abs() < 1e-27);
        assert!((parse_number("2meg").unwrap() - 2e6).abs() < 1e-6);
        assert!((parse_number("1.5e-3").unwrap() - 1.5e-3).abs() < 1e-15);
        assert_eq!(parse_number("abc"), None);
    }

    #[test]
    fn continuation_names_and_multipliers() {
        let text = "* test\n.subckt cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8\n+ w=420000u l=150000u m=2 nf=2\nX1 Y A a_1# VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nC1 a_1# VGND 1.5f\n.ends\n";
        let subckt = parse(text, Path::new("t.spice"), "cell").unwrap();
        assert_eq!(subckt.ports, vec!["A", "Y", "VGND", "VPWR"]);
        assert_eq!(subckt.devices.len(), 3);
        match &subckt.devices[0].kind {
            DeviceKind::Mos {
                polarity,
                w,
                mult,
                nf,
                ..
            } => {
                assert_eq!(*polarity, Polarity::N);
                assert!((w - 0.42).abs() < 1e-12);
                assert_eq!(*mult, 2.0);
                assert_eq!(*nf, 2.0);
            }
            other => panic!("{:?}", other),
        }
        assert_eq!(subckt.devices[1].line, 5);
        match &subckt.devices[1].kind {
            DeviceKind::Mos { source, .. } => assert_eq!(source, "a_1#"),
            other => panic!("{:?}", other),
        }
    }

    #[test]
    fn unknown_model_names_the_line() {
        let text = ".subckt cell A Y\nX0 Y A VGND VGND sky130_fd_pr__diode w=1u l=1u\n.ends\n";
        let error = parse(text, Path::new("t.spice"), "cell")
            .unwrap_err()
            .to_string();
        assert!(error.contains("t.spice:2"), "{}", error);
        assert!(error.contains("unknown device model"), "{}", error);
    }

    #[test]
    fn garbled_and_missing() {
        let garbled =
            ".subckt cell A Y\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=4x2u l=1u\n.ends\n";
        assert!(parse(garbled, Path::new("g.spice"), "cell")
            .unwrap_err()
            .to_string()
            .contains("g.spice:2"));
        let short = ".subckt cell A Y\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=1u l=1u\n.ends\n";
        assert!(parse(short, Path::new("s.spice"), "cell").is_err());
        assert!(
            parse(".subckt other A\n.ends\n", Path::new("m.spice"), "cell")
                .unwrap_err()
                .to_string()
                .contains("no subcircuit")
        );
        let open = ".subckt cell A Y\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1u l=1u\n";
        assert!(parse(open, Path::new("o.spice"), "cell")
            .unwrap_err()
            .to_string()
            .contains(".ends"));
    }
}
