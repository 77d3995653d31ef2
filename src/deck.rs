// ---------------------------------------------------------------------------
// deck.rs   SPICE deck templates filled for one analysis
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::PathBuf;
use std::sync::{Arc, Mutex};

use anyhow::{bail, Context, Result};

use crate::logic::{Edge, PinLevels, Vector};
use crate::netlist::Subckt;
use crate::reduce::{Drive, Reduced, Reducer};
use crate::sim::{self, Job};
use crate::spec::{Corner, Spec};

pub const PROOF: &str = include_str!("../decks/proof.sp");
pub const TABLE: &str = include_str!("../decks/table.sp");
pub const PRESWEEP: &str = include_str!("../decks/presweep.sp");
pub const PINCAP: &str = include_str!("../decks/pincap.sp");
pub const CUTCAP: &str = include_str!("../decks/cutcap.sp");

// ---------------------------------------------------------------------------
// Template filler
// ---------------------------------------------------------------------------

/// Replaces every `{{key}}` of `template` with its value. A key that the
/// template does not hold, a key given twice and a placeholder without a
/// value are errors. Values are not scanned again.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut table: BTreeMap<&str, &str> = BTreeMap::new();
    for (key, value) in values {
        if table.insert(key, value.as_str()).is_some() {
            bail!("template key {} is given twice", key);
        }
    }

    let mut used: BTreeSet<&str> = BTreeSet::new();
    let mut out = String::with_capacity(template.len() + 1024);
    let mut rest = template;
    while let Some(open) = rest.find("{{") {
        out.push_str(&rest[..open]);
        let after = &rest[open + 2..];
        let close = after.find("}}").with_context(|| {
            format!(
                "unclosed placeholder at '{}'",
                after.lines().next().unwrap_or("")
            )
        })?;
        let key = after[..close].trim();
        let value = table
            .get_key_value(key)
            .with_context(|| format!("placeholder {{{{{}}}}} has no value", key))?;
        used.insert(value.0);
        out.push_str(value.1);
        rest = &after[close + 2..];
    }
    out.push_str(rest);

    let unknown: Vec<&str> = table
        .keys()
        .filter(|key| !used.contains(*key))
        .copied()
        .collect();
    if !unknown.is_empty() {
        bail!("template has no placeholder for {}", unknown.join(", "));
    }
    Ok(out)
}

pub use crate::netlist::number;

/// Rounds a time in seconds to whole femtoseconds, so that sums of
/// settling times print as written.
pub fn femtoseconds(seconds: f64) -> f64 {
    (seconds * 1e15).round() / 1e15
}

/// Values for `compose`, each in parentheses, because ngspice reads a
/// negative entry after another as a subtraction.
pub fn list(values: &[f64]) -> String {
    values
        .iter()
        .map(|value| format!("({})", number(*value)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// `.param` lines, one a name.
pub fn params(values: &[(&str, f64)]) -> String {
    let mut out = String::new();
    for (name, value) in values {
        writeln!(out, ".param {}={}", name, number(*value)).unwrap();
    }
    out
}

// ---------------------------------------------------------------------------
// Testbench header
// ---------------------------------------------------------------------------

/// The cell and corner that every deck of one run shares.
#[derive(Clone, Debug)]
pub struct Bench<'a> {
    pub subckt: &'a Subckt,
    pub models: PathBuf,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
    /// Rail ports of the cell with their voltage, in port order.
    pub rails: Vec<(String, f64)>,
    /// Cuts each deck down to what it measures; none runs the full cell.
    pub reducer: Option<Arc<Reducer>>,
    /// Transistors of each reduced deck made on this bench, by file name
    /// (label and reduced-cell digest): full and kept.
    pub record: Arc<Mutex<BTreeMap<String, (usize, usize)>>>,
    /// Folder where each reduced deck is written beside its full twin.
    pub decks: Option<PathBuf>,
}

/// Header of one deck as it is run and, when that deck is reduced, the
/// full-cell header of its twin.
#[derive(Clone, Debug)]
pub struct CellHeader {
    pub run: String,
    pub full: Option<String>,
    pub reduced: Option<Arc<Reduced>>,
}

/// Fills `template` once with the header that is run and once with the
/// full-cell header of a reduced deck's twin.
pub fn fill_cell(
    template: &str,
    header: &CellHeader,
    values: &[(&str, String)],
) -> Result<(String, Option<String>)> {
    let with = |text: &str| -> Result<String> {
        let mut all = values.to_vec();
        all.push(("header", text.to_string()));
        fill(template, &all)
    };
    let run = with(&header.run)?;
    let twin = match &header.full {
        Some(full) => Some(with(full)?),
        None => None,
    };
    Ok((run, twin))
}

impl<'a> Bench<'a> {
    pub fn new(spec: &Spec, corner: &Corner, subckt: &'a Subckt) -> Result<Bench<'a>> {
        // The corner's section alone, which ngspice starts from in a
        // fraction of the time that it needs for the kit's whole library
        let models = crate::models::section_library(
            &spec.models()?,
            &corner.process,
            &spec.out.join("models"),
        )?;
        let level = |net: &str| -> Option<f64> {
            if spec.kit.supply.iter().any(|name| name == net) {
                Some(corner.vdd)
            } else if spec.kit.ground.iter().any(|name| name == net) {
                Some(0.0)
            } else {
                None
            }
        };

        let mut rails = Vec::new();
        for port in &subckt.ports {
            if let Some(volts) = level(port) {
                rails.push((port.clone(), volts));
            } else if let Some(bias) = spec.kit.wells.get(port) {
                let volts = level(bias).with_context(|| {
                    format!(
                        "well pin {} of {} is biased at {}, which is neither supply nor ground",
                        port, subckt.name, bias
                    )
                })?;
                rails.push((port.clone(), volts));
            }
        }
        if !rails.iter().any(|(_, volts)| *volts == 0.0)
            || !rails.iter().any(|(_, volts)| *volts == corner.vdd)
        {
            bail!(
                "{} has no supply or no ground port among {}",
                subckt.name,
                subckt.ports.join(" ")
            );
        }

        Ok(Bench {
            subckt,
            models,
            section: corner.process.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            rails,
            reducer: None,
            record: Arc::default(),
            decks: None,
        })
    }

    /// The same bench with every deck on the full cell.
    pub fn full(&self) -> Bench<'a> {
        Bench {
            reducer: None,
            ..self.clone()
        }
    }

    /// Header of a deck with `stimulus` that reads `measured`: reduced when
    /// the bench reduces, with the full header kept for its twin.
    pub fn cell_header(&self, stimulus: &Stimulus, measured: &[&str]) -> Result<CellHeader> {
        let Some(reducer) = &self.reducer else {
            return Ok(CellHeader {
                run: self.header(),
                full: None,
                reduced: None,
            });
        };
        let measured: Vec<String> = measured.iter().map(|name| name.to_string()).collect();
        let reduced = reducer.reduce(stimulus, &measured)?;
        Ok(CellHeader {
            run: self.header_with(&reduced.text),
            full: Some(self.header()),
            reduced: Some(reduced),
        })
    }

    /// Job of a deck filled for `header`. A reduced deck is noted in the
    /// bench's record, the first of each label and reduction, and written
    /// beside its full twin when the bench keeps decks.
    pub fn job(
        &self,
        label: &str,
        header: &CellHeader,
        deck: String,
        twin: Option<String>,
        expect: Vec<String>,
    ) -> Result<Job> {
        if let (Some(reduced), Some(full)) = (&header.reduced, &twin) {
            let name = format!(
                "{}-{}",
                sim::folder_name(label),
                &sim::digest(reduced.text.as_bytes())[..8]
            );
            let mut record = self.record.lock().expect("deck record");
            if !record.contains_key(&name) {
                if let Some(folder) = &self.decks {
                    std::fs::create_dir_all(folder)
                        .with_context(|| format!("creating {}", folder.display()))?;
                    for (suffix, text) in [("sp", &deck), ("full.sp", full)] {
                        let path = folder.join(format!("{}.{}", name, suffix));
                        std::fs::write(&path, text)
                            .with_context(|| format!("writing {}", path.display()))?;
                    }
                }
                record.insert(name, (reduced.plan.devices_full, reduced.plan.devices_kept));
            }
        }
        Ok(Job {
            twin,
            ..Job::new(label, deck, expect)
        })
    }

    /// Transistor counts of the reduced decks made so far, by file name.
    pub fn reductions(&self) -> BTreeMap<String, (usize, usize)> {
        self.record.lock().expect("deck record").clone()
    }

    pub fn is_rail(&self, port: &str) -> bool {
        self.rails.iter().any(|(name, _)| name == port)
    }

    /// Model library, options, rail sources, the cell's subcircuit and its
    /// instance, whose nets carry the port names.
    pub fn header(&self) -> String {
        self.header_with(&self.subckt.text)
    }

    fn header_with(&self, cell: &str) -> String {
        let mut out = String::new();
        writeln!(
            out,
            "* cell {}, read from {}",
            self.subckt.name,
            self.subckt.file.display()
        )
        .unwrap();
        writeln!(out, ".lib {} {}", self.models.display(), self.section).unwrap();
        writeln!(out, ".temp {}", self.temp).unwrap();
        writeln!(out, ".options reltol=1e-6 trtol=1").unwrap();
        writeln!(out).unwrap();
        for (port, volts) in &self.rails {
            writeln!(out, "V{} {} 0 {}", port, port, number(*volts)).unwrap();
        }
        writeln!(out).unwrap();
        out.push_str(cell.trim_end());
        out.push('\n');
        writeln!(
            out,
            "Xcell {} {}",
            self.subckt.ports.join(" "),
            self.subckt.name
        )
        .unwrap();
        out
    }
}

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

impl Drive for Stimulus {
    fn vectors(&self) -> &[PinLevels] {
        &self.vectors
    }

    fn ramps(&self) -> Vec<(String, bool)> {
        self.ramps
            .iter()
            .map(|ramp| (ramp.pin.clone(), ramp.edge.to_level()))
            .collect()
    }
}

/// Ramp of every preamble change, in seconds.
pub const PREAMBLE_STEP: f64 = 20e-12;

/// Hold of each vector for an output whose transition is expected to last
/// `transition` seconds. A flip-flop's internal nodes settle well inside
/// 1 ns at tt_025C_1v80; the rest covers the output's own swing under
/// load, which the preamble may switch.
pub fn settle_time(transition: f64) -> f64 {
    femtoseconds(1e-9 + 4.0 * transition.max(0.0))
}

/// One input edge whose time and full-swing duration are `.param`
/// expressions, so that `alterparam` and `reset` can move them.
#[derive(Clone, Debug, PartialEq)]
pub struct Ramp {
    pub pin: String,
    pub edge: Edge,
    pub at: String,
    pub duration: String,
}

/// Time of one corner of a piecewise-linear source.
#[derive(Clone, Debug, PartialEq)]
pub enum Time {
    /// `vectors` times the `settle` parameter plus `offset` seconds.
    Held { vectors: usize, offset: f64 },
    /// A `.param` expression.
    Param(String),
}

impl Time {
    fn spice(&self) -> String {
        match self {
            Time::Held { vectors: 0, offset } => number(*offset),
            Time::Held { vectors, offset } if *offset == 0.0 => format!("{{{}*settle}}", vectors),
            Time::Held { vectors, offset } => format!("{{{}*settle+{}}}", vectors, number(*offset)),
            Time::Param(expression) => format!("{{{}}}", expression),
        }
    }
}

/// Piecewise-linear input sources: each preamble vector held for the
/// `settle` parameter, then the start vector, then the parametrised ramps.
#[derive(Clone, Debug)]
pub struct Stimulus {
    pub vdd: f64,
    pub pins: Vec<String>,
    /// Preamble vectors followed by the start vector.
    pub vectors: Vec<PinLevels>,
    pub ramps: Vec<Ramp>,
}

impl Stimulus {
    pub fn new(preamble: &[PinLevels], start: &PinLevels, vdd: f64) -> Result<Stimulus> {
        let pins: Vec<String> = start.keys().cloned().collect();
        if pins.is_empty() {
            bail!("start vector drives no pin");
        }
        for (index, vector) in preamble.iter().enumerate() {
            let these: Vec<&String> = vector.keys().collect();
            if these != pins.iter().collect::<Vec<_>>() {
                bail!(
                    "preamble vector {} drives {:?}, the start vector {:?}",
                    index,
                    these,
                    pins
                );
            }
        }
        let mut vectors = preamble.to_vec();
        vectors.push(start.clone());
        Ok(Stimulus {
            vdd,
            pins,
            vectors,
            ramps: Vec::new(),
        })
    }

    /// The vector's stimulus with its related pin's edge at `tedge`,
    /// lasting `tramp`.
    pub fn from_vector(vector: &Vector, vdd: f64) -> Result<Stimulus> {
        let mut stimulus = Stimulus::new(&vector.preamble, &vector.start, vdd)?;
        stimulus.ramp(&vector.related, vector.related_edge, "tedge", "tramp")?;
        Ok(stimulus)
    }

    /// Adds an edge of `pin`. Edges of one pin must be added in time order
    /// and alternate.
    pub fn ramp(&mut self, pin: &str, edge: Edge, at: &str, duration: &str) -> Result<()> {
        let before = match self.ramps.iter().rev().find(|ramp| ramp.pin == pin) {
            Some(last) => last.edge.to_level(),
            None => *self
                .vectors
                .last()
                .unwrap()
                .get(pin)
                .with_context(|| format!("{} is not driven", pin))?,
        };
        if before == edge.to_level() {
            bail!(
                "{} is already {} before its {} edge",
                pin,
                u8::from(before),
                edge.name()
            );
        }
        self.ramps.push(Ramp {
            pin: pin.to_string(),
            edge,
            at: at.to_string(),
            duration: duration.to_string(),
        });
        Ok(())
    }

    /// Settling times from zero to the end of the start vector, the
    /// earliest that a ramp may begin.
    pub fn held(&self) -> usize {
        self.vectors.len()
    }

    /// Time at which the start vector has settled, for a given hold.
    pub fn ready(&self, settle: f64) -> f64 {
        femtoseconds(self.held() as f64 * settle)
    }

    /// Corners of one pin's source in order.
    pub fn points(&self, pin: &str) -> Vec<(Time, f64)> {
        let volts = |level: bool| if level { self.vdd } else { 0.0 };
        let mut level = self.vectors[0][pin];
        let mut points = vec![(
            Time::Held {
                vectors: 0,
                offset: 0.0,
            },
            volts(level),
        )];
        for (index, vector) in self.vectors.iter().enumerate().skip(1) {
            if vector[pin] != level {
                points.push((
                    Time::Held {
                        vectors: index,
                        offset: 0.0,
                    },
                    volts(level),
                ));
                level = vector[pin];
                points.push((
                    Time::Held {
                        vectors: index,
                        offset: PREAMBLE_STEP,
                    },
                    volts(level),
                ));
            }
        }
        for ramp in self.ramps.iter().filter(|ramp| ramp.pin == pin) {
            points.push((Time::Param(ramp.at.clone()), volts(level)));
            level = ramp.edge.to_level();
            points.push((
                Time::Param(format!("({})+({})", ramp.at, ramp.duration)),
                volts(level),
            ));
        }
        points
    }

    /// One voltage source `V<pin>` a driven pin.
    pub fn sources(&self) -> String {
        let mut out = String::new();
        for pin in &self.pins {
            let corners: Vec<String> = self
                .points(pin)
                .iter()
                .map(|(time, volts)| format!("{} {}", time.spice(), number(*volts)))
                .collect();
            writeln!(out, "V{} {} 0 PWL({})", pin, pin, corners.join(" ")).unwrap();
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fill_replaces_every_placeholder() {
        let text = fill(
            "title {{name}}\nV1 a 0 {{ volts }}\nR1 a b {r}\n",
            &[("name", "one".into()), ("volts", "1.8".into())],
        )
        .unwrap();
        assert_eq!(text, "title one\nV1 a 0 1.8\nR1 a b {r}\n");
    }

    #[test]
    fn fill_rejects_unknown_key_and_leftover() {
        let unknown = fill(
            "title {{name}}\n",
            &[("name", "one".into()), ("load", "1f".into())],
        )
        .unwrap_err();
        assert!(unknown.to_string().contains("load"), "{}", unknown);
        let leftover = fill("title {{name}} {{load}}\n", &[("name", "one".into())]).unwrap_err();
        assert!(leftover.to_string().contains("{{load}}"), "{}", leftover);
        assert!(fill("title {{name\n", &[("name", "one".into())]).is_err());
        assert!(fill(
            "title {{name}}\n",
            &[("name", "one".into()), ("name", "two".into())]
        )
        .is_err());
    }

    #[test]
    fn values_are_not_filled_again() {
        let text = fill("{{a}} {{b}}", &[("a", "{{b}}".into()), ("b", "x".into())]).unwrap();
        assert_eq!(text, "{{b}} x");
    }

    #[test]
    fn templates_open_with_a_title() {
        for template in [PROOF, TABLE, PRESWEEP, PINCAP, CUTCAP] {
            let first = template.lines().next().unwrap();
            assert!(first.starts_with("sunode "), "{}", first);
            assert!(template.trim_end().ends_with(".end"));
        }
    }

    fn levels(pairs: &[(&str, bool)]) -> PinLevels {
        pairs
            .iter()
            .map(|(pin, level)| (pin.to_string(), *level))
            .collect()
    }

    /// dfrtp_4 CLK to Q rise: store 0, raise D, then clock.
    pub(crate) fn dfrtp_clk_rise() -> Vector {
        let before = |clk| levels(&[("CLK", clk), ("D", false), ("RESET_B", true)]);
        Vector {
            preamble: vec![before(false), before(true), before(false)],
            start: levels(&[("CLK", false), ("D", true), ("RESET_B", true)]),
            related: "CLK".into(),
            related_edge: Edge::Rise,
            constrained: None,
            output: "Q".into(),
            output_edge: Some(Edge::Rise),
            output_before: false,
        }
    }

    #[test]
    fn dfrtp_stimulus_times() {
        let stimulus = Stimulus::from_vector(&dfrtp_clk_rise(), 1.8).unwrap();
        assert_eq!(stimulus.held(), 4);
        assert_eq!(stimulus.ready(2.5e-9), 10e-9);

        let held =
            |vectors: usize, offset: f64, volts: f64| (Time::Held { vectors, offset }, volts);
        let param = |at: &str, volts: f64| (Time::Param(at.to_string()), volts);
        assert_eq!(
            stimulus.points("CLK"),
            vec![
                held(0, 0.0, 0.0),
                held(1, 0.0, 0.0),
                held(1, 20e-12, 1.8),
                held(2, 0.0, 1.8),
                held(2, 20e-12, 0.0),
                param("tedge", 0.0),
                param("(tedge)+(tramp)", 1.8),
            ]
        );
        assert_eq!(
            stimulus.points("D"),
            vec![held(0, 0.0, 0.0), held(3, 0.0, 0.0), held(3, 20e-12, 1.8)]
        );
        assert_eq!(stimulus.points("RESET_B"), vec![held(0, 0.0, 1.8)]);

        let sources = stimulus.sources();
        let clk = "VCLK CLK 0 PWL(0e0 0e0 {1*settle} 0e0 {1*settle+2e-11} 1.8e0 {2*settle} 1.8e0 {2*settle+2e-11} 0e0 {tedge} 0e0 {(tedge)+(tramp)} 1.8e0)";
        assert!(sources.contains(clk), "{}", sources);
        assert!(
            sources.contains("VD D 0 PWL(0e0 0e0 {3*settle} 0e0 {3*settle+2e-11} 1.8e0)"),
            "{}",
            sources
        );
        assert!(
            sources.contains("VRESET_B RESET_B 0 PWL(0e0 1.8e0)"),
            "{}",
            sources
        );
    }

    #[test]
    fn stimulus_rejects_bad_vectors() {
        let mut vector = dfrtp_clk_rise();
        vector.related_edge = Edge::Fall;
        assert!(Stimulus::from_vector(&vector, 1.8).is_err());

        let mut vector = dfrtp_clk_rise();
        vector.preamble[1].remove("D");
        assert!(Stimulus::from_vector(&vector, 1.8).is_err());

        let mut vector = dfrtp_clk_rise();
        vector.related = "SET_B".into();
        assert!(Stimulus::from_vector(&vector, 1.8).is_err());

        let mut stimulus = Stimulus::from_vector(&dfrtp_clk_rise(), 1.8).unwrap();
        assert!(stimulus.ramp("CLK", Edge::Rise, "tlate", "tramp").is_err());
        stimulus.ramp("CLK", Edge::Fall, "tlate", "tramp").unwrap();
    }

    #[test]
    fn bench_rails_and_instance() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = Spec::read(&root.join("specs/hd_sample.toml")).unwrap();
        let subckt =
            crate::netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__dfrtp_4")
                .unwrap();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let rails: Vec<(&str, f64)> = bench
            .rails
            .iter()
            .map(|(name, volts)| (name.as_str(), *volts))
            .collect();
        assert_eq!(
            rails,
            vec![("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8), ("VPWR", 1.8)]
        );
        assert!(bench.is_rail("VPB") && !bench.is_rail("CLK"));

        let header = bench.header();
        assert!(header.contains(" tt\n.temp 25\n"), "{}", header);
        assert!(header.contains("VVPB VPB 0 1.8e0\n"), "{}", header);
        assert!(
            header.contains("Xcell CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_4\n"),
            "{}",
            header
        );
        assert!(
            header.contains(".subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q\n")
        );

        let mut wrong = spec.clone();
        wrong.kit.wells.insert("VPB".into(), "VDDIO".into());
        assert!(Bench::new(&wrong, &spec.corner[0], &subckt).is_err());
        let mut no_ground = spec.clone();
        no_ground.kit.ground = vec!["GND".into()];
        no_ground.kit.wells.remove("VNB");
        assert!(Bench::new(&no_ground, &spec.corner[0], &subckt).is_err());
    }
}
