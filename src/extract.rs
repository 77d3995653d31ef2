// ---------------------------------------------------------------------------
// extract.rs   Magic capacitance extraction and its comparison
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{bail, Context, Result};

use crate::netlist::{self, DeviceKind, Subckt};
use crate::spec::{self, Spec};

/// The project's Magic script, built into the binary so that sunode runs
/// from any folder.
pub const SCRIPT: &str = include_str!("../scripts/extract.tcl");

/// Technology start-up file of the kit.
pub const MAGICRC: &str = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc";

/// Largest relative difference of a net's total capacitance against the
/// netlist that `signoff extract` writes.
pub const CAPACITANCE_LIMIT: f64 = 0.01;

/// Prefix of every line that the script itself prints.
const SCRIPT_PREFIX: &str = "sunode-extract:";

/// One cell's extraction.
#[derive(Clone, Debug)]
pub struct Extraction {
    pub cell: String,
    pub layout: PathBuf,
    pub netlist: PathBuf,
    pub transistors: usize,
    pub capacitors: usize,
    /// Wall time of the Magic process.
    pub seconds: f64,
}

/// Magic and the technology it runs with.
#[derive(Clone, Debug)]
pub struct Extractor {
    pub magic: PathBuf,
    pub magicrc: PathBuf,
}

// ---------------------------------------------------------------------------
// Tools
// ---------------------------------------------------------------------------

/// Finds a program on `PATH`.
pub fn locate(program: &str) -> Result<PathBuf> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    for folder in std::env::split_paths(&path) {
        let candidate = folder.join(program);
        if candidate.is_file() {
            return Ok(candidate);
        }
    }
    bail!(
        "{} is not on PATH; extraction needs Magic with the sky130A technology",
        program
    )
}

impl Extractor {
    /// Magic from `PATH` and the kit's magicrc under `$PDK_ROOT`.
    pub fn from_env() -> Result<Extractor> {
        Extractor::with_program("magic")
    }

    pub fn with_program(program: &str) -> Result<Extractor> {
        let magic = locate(program)?;
        let magicrc = spec::expand(Path::new(MAGICRC))?;
        if !magicrc.is_file() {
            bail!("no Magic technology start-up file {}", magicrc.display());
        }
        Ok(Extractor { magic, magicrc })
    }

    /// Extracts `cell` from `layout` into `output`, with Magic working in
    /// `scratch`. The written netlist must keep the ports of `plain`, the
    /// cell as the kit's SPICE netlist gives it, and its transistors.
    pub fn run(
        &self,
        cell: &str,
        layout: &Path,
        plain: &Subckt,
        scratch: &Path,
        output: &Path,
    ) -> Result<Extraction> {
        // A failed run must not leave an older netlist for characterisation to read
        if output.exists() {
            std::fs::remove_file(output)
                .with_context(|| format!("removing the old {}", output.display()))?;
        }
        if !layout.is_file() {
            bail!("{}: no layout {}", cell, layout.display());
        }

        // Scratch folder with a copy of the layout, since Magic writes the
        // .ext file next to the cell it loads.
        if scratch.exists() {
            std::fs::remove_dir_all(scratch)
                .with_context(|| format!("emptying {}", scratch.display()))?;
        }
        std::fs::create_dir_all(scratch)
            .with_context(|| format!("creating {}", scratch.display()))?;
        std::fs::copy(layout, scratch.join(format!("{}.mag", cell)))
            .with_context(|| format!("copying {}", layout.display()))?;
        std::fs::write(scratch.join("extract.tcl"), SCRIPT)?;
        let magic_netlist = format!("{}.magic.spice", cell);

        // Magic in batch mode
        let started = Instant::now();
        let result = Command::new(&self.magic)
            .args(["-dnull", "-noconsole", "-rcfile"])
            .arg(&self.magicrc)
            .arg("extract.tcl")
            .current_dir(scratch)
            .env("SUNODE_CELL", cell)
            .env("SUNODE_NETLIST", &magic_netlist)
            .stdin(Stdio::null())
            .output()
            .with_context(|| format!("starting {}", self.magic.display()))?;
        let seconds = started.elapsed().as_secs_f64();
        let mut log = String::from_utf8_lossy(&result.stdout).to_string();
        log.push_str(&String::from_utf8_lossy(&result.stderr));
        let log_path = scratch.join("magic.out");
        std::fs::write(&log_path, &log)?;
        if !result.status.success() {
            bail!(
                "{}: Magic failed ({}) on {}: {}; its output is in {}",
                cell,
                result.status,
                layout.display(),
                unexpected_lines(&log, cell, &magic_netlist).join(" | "),
                log_path.display()
            );
        }
        check_log(&log, cell, &magic_netlist).with_context(|| {
            format!(
                "{}: Magic on {}, output in {}",
                cell,
                layout.display(),
                log_path.display()
            )
        })?;

        // Netlist as sunode writes it
        let text = std::fs::read_to_string(scratch.join(&magic_netlist))
            .with_context(|| format!("{}: reading Magic's netlist", cell))?;
        let written = netlist_text(&text, cell, layout, magic_version(&log))?;
        let extracted = netlist::parse(&written, output, cell)
            .with_context(|| format!("{}: reading the extracted netlist", cell))?;
        check_against_plain(&extracted, plain).with_context(|| {
            format!(
                "{}: {} against {}",
                cell,
                layout.display(),
                plain.file.display()
            )
        })?;
        if let Some(parent) = output.parent() {
            std::fs::create_dir_all(parent)?;
        }
        std::fs::write(output, &written)
            .with_context(|| format!("writing {}", output.display()))?;

        Ok(Extraction {
            cell: cell.to_string(),
            layout: layout.to_path_buf(),
            netlist: output.to_path_buf(),
            transistors: extracted.mos().count(),
            capacitors: extracted
                .devices
                .iter()
                .filter(|device| matches!(device.kind, DeviceKind::Capacitor { .. }))
                .count(),
            seconds,
        })
    }
}

/// Extracts every named cell of a specification into OUT/extract/.
pub fn run(spec: &Spec, cells: &[String]) -> Result<Vec<Extraction>> {
    let extractor = Extractor::from_env()?;
    let plain = spec.netlist()?;
    let mut done = Vec::new();
    for cell in cells {
        let subckt = netlist::read_file(&plain, cell)?;
        let scratch = spec.out.join("extract").join("magic").join(cell);
        done.push(extractor.run(
            cell,
            &spec.layout(cell)?,
            &subckt,
            &scratch,
            &spec.extracted_netlist(cell),
        )?);
    }
    Ok(done)
}

// ---------------------------------------------------------------------------
// Magic's output
// ---------------------------------------------------------------------------

/// Lines after the script starts that a clean extraction does not print.
fn unexpected_lines<'a>(log: &'a str, cell: &str, netlist: &str) -> Vec<&'a str> {
    let expected = expected_lines(cell, netlist);
    log.lines()
        .skip_while(|line| !is_script_start(line))
        .skip(1)
        .map(str::trim_end)
        .filter(|line| !line.is_empty() && !expected.iter().any(|known| known == line))
        .collect()
}

fn expected_lines(cell: &str, netlist: &str) -> [String; 3] {
    [
        format!("Extracting {} into {}.ext:", cell, cell),
        "exttospice finished.".to_string(),
        format!("{} wrote {}", SCRIPT_PREFIX, netlist),
    ]
}

fn is_script_start(line: &str) -> bool {
    line.starts_with("Loading \"") && line.contains("from command line")
}

fn magic_version(log: &str) -> Option<String> {
    log.lines()
        .find_map(|line| line.strip_prefix("Magic "))
        .and_then(|rest| rest.split(" - ").next())
        .map(|version| format!("Magic {}", version.trim()))
}

/// After the script starts, Magic may print only the lines of a clean
/// extraction. Magic reports a garbled layout ("contained format error",
/// "Unrecognized layer") and goes on with what it could read, so any other
/// line fails the run.
pub fn check_log(log: &str, cell: &str, netlist: &str) -> Result<()> {
    if !log.lines().any(is_script_start) {
        bail!("Magic did not load the extraction script");
    }
    let unexpected = unexpected_lines(log, cell, netlist);
    if !unexpected.is_empty() {
        bail!("Magic reported: {}", unexpected.join(" | "));
    }
    let finished = &expected_lines(cell, netlist)[2];
    if !log.lines().any(|line| line.trim_end() == finished) {
        bail!("the extraction script did not finish");
    }
    Ok(())
}

/// Magic's netlist with a header naming the run, and without the
/// `$ **FLOATING` remarks that ext2spice appends to capacitors on the
/// untapped well.
pub fn netlist_text(
    magic: &str,
    cell: &str,
    layout: &Path,
    version: Option<String>,
) -> Result<String> {
    let mut out = format!(
        "* {} extracted with capacitance only by sunode (scripts/extract.tcl)\n* {} on {}\n",
        cell,
        version.as_deref().unwrap_or("Magic"),
        layout.display()
    );
    let mut subcircuits = 0;
    let mut capacitors: Vec<Vec<String>> = Vec::new();
    for line in magic.lines() {
        let trimmed = line.trim_end();
        if trimmed.starts_with('*') || trimmed.is_empty() {
            continue;
        }
        if trimmed.to_ascii_lowercase().starts_with(".subckt") {
            subcircuits += 1;
        }
        let kept = match trimmed.find(" $ ") {
            Some(index) => trimmed[..index].trim_end(),
            None => trimmed,
        };

        // Magic lists the capacitors in an order that changes from run to
        // run, so they are written sorted and renumbered; otherwise every
        // deck that inlines the cell would miss the simulation cache
        let words: Vec<String> = kept.split_whitespace().map(String::from).collect();
        if words.len() == 4 && words[0].starts_with(['C', 'c']) {
            capacitors.push(words[1..].to_vec());
            continue;
        }
        if kept.to_ascii_lowercase().starts_with(".ends") {
            capacitors.sort();
            for (index, capacitor) in capacitors.drain(..).enumerate() {
                out.push_str(&format!("C{} {}\n", index, capacitor.join(" ")));
            }
        }
        out.push_str(kept);
        out.push('\n');
    }
    if !capacitors.is_empty() {
        bail!("{}: Magic's netlist has capacitors after its .ends", cell);
    }
    if subcircuits != 1 {
        bail!(
            "{}: Magic's netlist holds {} subcircuits, not one",
            cell,
            subcircuits
        );
    }
    Ok(out)
}

/// The extraction must keep the kit's ports in order and its transistors
/// (model, w, l), so that the same recognition reads both netlists.
pub fn check_against_plain(extracted: &Subckt, plain: &Subckt) -> Result<()> {
    if extracted.ports.is_empty() {
        bail!(
            "the layout gives no ports, the kit's are {}",
            plain.ports.join(" ")
        );
    }
    if extracted.ports != plain.ports {
        bail!(
            "ports {} differ from the kit's {}",
            extracted.ports.join(" "),
            plain.ports.join(" ")
        );
    }
    let sizes = |subckt: &Subckt| -> BTreeMap<String, usize> {
        let mut found = BTreeMap::new();
        for (device, _, _) in subckt.mos() {
            *found.entry(size_key(&device.kind)).or_default() += 1;
        }
        found
    };
    let (ours, kit) = (sizes(extracted), sizes(plain));
    if ours != kit {
        let mut differ = Vec::new();
        for key in ours.keys().chain(kit.keys()).collect::<BTreeSet<_>>() {
            let (left, right) = (
                ours.get(key).copied().unwrap_or(0),
                kit.get(key).copied().unwrap_or(0),
            );
            if left != right {
                differ.push(format!("{} {} against {}", key, left, right));
            }
        }
        bail!(
            "transistors differ from the kit's netlist: {}",
            differ.join(", ")
        );
    }
    Ok(())
}

fn size_key(kind: &DeviceKind) -> String {
    match kind {
        DeviceKind::Mos {
            model,
            w,
            l,
            mult,
            nf,
            ..
        } => format!(
            "{} w={} l={} m={} nf={}",
            model,
            round(*w),
            round(*l),
            mult,
            nf
        ),
        _ => String::new(),
    }
}

/// Sizes to 1e-6 of their unit, so 0.42 and 420000u compare equal.
fn round(value: f64) -> String {
    format!("{:.6}", value)
}

// ---------------------------------------------------------------------------
// Comparison with another extraction
// ---------------------------------------------------------------------------

/// Total capacitance of one net in both netlists, in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct NetCapacitance {
    pub net: String,
    pub ours: f64,
    pub reference: f64,
}

impl NetCapacitance {
    /// Difference relative to the reference; infinite when only ours has any.
    pub fn difference(&self) -> f64 {
        if self.ours == self.reference {
            0.0
        } else if self.reference == 0.0 {
            f64::INFINITY
        } else {
            (self.ours - self.reference).abs() / self.reference
        }
    }
}

#[derive(Clone, Debug)]
pub struct NetlistComparison {
    pub ports: (Vec<String>, Vec<String>),
    pub matched_devices: usize,
    pub only_ours: Vec<String>,
    pub only_reference: Vec<String>,
    pub nets: Vec<NetCapacitance>,
}

impl NetlistComparison {
    /// The net with the largest relative difference; the first in name order
    /// among equals.
    pub fn largest(&self) -> Option<&NetCapacitance> {
        let mut worst: Option<&NetCapacitance> = None;
        for net in &self.nets {
            if worst.map_or(true, |found| net.difference() > found.difference()) {
                worst = Some(net);
            }
        }
        worst
    }

    pub fn nets_over(&self, limit: f64) -> Vec<&NetCapacitance> {
        self.nets
            .iter()
            .filter(|net| !(net.difference() <= limit))
            .collect()
    }

    /// Every reason that the two netlists disagree, empty when they agree.
    pub fn problems(&self, limit: f64) -> Vec<String> {
        let mut found = Vec::new();
        if self.ports.0 != self.ports.1 {
            found.push(format!(
                "ports {} against {}",
                self.ports.0.join(" "),
                self.ports.1.join(" ")
            ));
        }
        for device in &self.only_ours {
            found.push(format!("only in ours: {}", device));
        }
        for device in &self.only_reference {
            found.push(format!("only in the reference: {}", device));
        }
        for net in self.nets_over(limit) {
            found.push(format!(
                "net {}: {:.4} fF against {:.4} fF, {:.2}%",
                net.net,
                net.ours * 1e15,
                net.reference * 1e15,
                net.difference() * 100.0
            ));
        }
        found
    }
}

/// Net names as `signoff extract` writes them: the flat netlist drops `#`
/// and turns the hierarchy separator `/` into `_`.
pub fn net_key(name: &str) -> String {
    name.replace('#', "").replace('/', "_")
}

fn net_names(subckt: &Subckt) -> Result<BTreeMap<String, String>> {
    let mut names: BTreeMap<String, String> = BTreeMap::new();
    let mut add = |name: &str| -> Result<()> {
        let key = net_key(name);
        if let Some(other) = names.get(&key) {
            if other != name {
                bail!(
                    "{}: nets {} and {} have the same name once # and / are dropped",
                    subckt.file.display(),
                    other,
                    name
                );
            }
        }
        names.insert(key, name.to_string());
        Ok(())
    };
    for port in &subckt.ports {
        add(port)?;
    }
    for device in &subckt.devices {
        match &device.kind {
            DeviceKind::Mos {
                drain,
                gate,
                source,
                bulk,
                ..
            } => {
                for net in [drain, gate, source, bulk] {
                    add(net)?;
                }
            }
            DeviceKind::Resistor { a, b, .. } | DeviceKind::Capacitor { a, b, .. } => {
                add(a)?;
                add(b)?;
            }
        }
    }
    Ok(names)
}

/// A transistor by model, size and terminal nets, with drain and source in
/// name order.
fn device_key(kind: &DeviceKind) -> Option<String> {
    match kind {
        DeviceKind::Mos {
            drain,
            gate,
            source,
            bulk,
            ..
        } => {
            let (first, second) = {
                let (drain, source) = (net_key(drain), net_key(source));
                if drain <= source {
                    (drain, source)
                } else {
                    (source, drain)
                }
            };
            Some(format!(
                "{} g={} sd={},{} b={}",
                size_key(kind),
                net_key(gate),
                first,
                second,
                net_key(bulk)
            ))
        }
        _ => None,
    }
}

/// Sum of every capacitor at each net, to any other net, in farads.
pub fn net_capacitance(subckt: &Subckt) -> Result<BTreeMap<String, f64>> {
    let mut totals: BTreeMap<String, f64> = net_names(subckt)?
        .into_keys()
        .map(|key| (key, 0.0))
        .collect();
    for device in &subckt.devices {
        if let DeviceKind::Capacitor { a, b, farads } = &device.kind {
            if !(farads.is_finite() && *farads >= 0.0) {
                bail!(
                    "{}:{}: capacitor {} has value {}",
                    subckt.file.display(),
                    device.line,
                    device.name,
                    farads
                );
            }
            let (a, b) = (net_key(a), net_key(b));
            if a == b {
                continue;
            }
            *totals.entry(a).or_default() += farads;
            *totals.entry(b).or_default() += farads;
        }
    }
    Ok(totals)
}

/// Compares our extraction with a reference netlist of the same cell:
/// ports, transistors matched by their terminal nets, and every net's total
/// capacitance.
pub fn compare(ours: &Subckt, reference: &Subckt) -> Result<NetlistComparison> {
    let keyed = |subckt: &Subckt| -> BTreeMap<String, usize> {
        let mut found = BTreeMap::new();
        for device in &subckt.devices {
            if let Some(key) = device_key(&device.kind) {
                *found.entry(key).or_default() += 1;
            }
        }
        found
    };
    let (left, right) = (keyed(ours), keyed(reference));
    let mut matched = 0;
    let mut only_ours = Vec::new();
    let mut only_reference = Vec::new();
    for key in left.keys().chain(right.keys()).collect::<BTreeSet<_>>() {
        let (a, b) = (
            left.get(key).copied().unwrap_or(0),
            right.get(key).copied().unwrap_or(0),
        );
        matched += a.min(b);
        for _ in b..a {
            only_ours.push(key.clone());
        }
        for _ in a..b {
            only_reference.push(key.clone());
        }
    }

    let (left, right) = (net_capacitance(ours)?, net_capacitance(reference)?);
    let nets = left
        .keys()
        .chain(right.keys())
        .collect::<BTreeSet<_>>()
        .into_iter()
        .map(|net| NetCapacitance {
            net: net.clone(),
            ours: left.get(net).copied().unwrap_or(0.0),
            reference: right.get(net).copied().unwrap_or(0.0),
        })
        .collect();

    Ok(NetlistComparison {
        ports: (
            ours.ports.iter().map(|port| net_key(port)).collect(),
            reference.ports.iter().map(|port| net_key(port)).collect(),
        ),
        matched_devices: matched,
        only_ours,
        only_reference,
        nets,
    })
}

#[cfg(test)]
mod tests {

    #[test]
    fn capacitors_are_written_in_one_order() {
        let layout = Path::new("cell.mag");
        let first = ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 A Y 0.1f\nC1 Y VGND 0.2f\n.ends\n";
        let second = ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 Y VGND 0.2f\nC1 A Y 0.1f\n.ends\n";
        let (one, two) = (
            netlist_text(first, "cell", layout, None).unwrap(),
            netlist_text(second, "cell", layout, None).unwrap(),
        );
        assert_eq!(one, two);
        assert!(
            one.contains("C0 A Y 0.1f\nC1 Y VGND 0.2f\n.ends"),
            "{}",
            one
        );
    }

    use super::*;

    fn cell(text: &str) -> Subckt {
        netlist::parse(text, Path::new("t.spice"), "cell").unwrap()
    }

    const OURS: &str = ".subckt cell A Y VGND VPWR\n\
        X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 pd=1 ps=1 w=0.42 l=0.15\n\
        X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n\
        C0 a_1# VGND 1f\n\
        C1 Y A 2f\n\
        C2 a_1# Y 0.5f\n\
        .ends\n";

    fn reference(a: &str, y: &str, extra: &str) -> Subckt {
        cell(&format!(
            ".subckt cell A Y VGND VPWR\n\
             X7 VGND A Y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
             X8 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n\
             Cw0 a_1 VGND 1e-15\n\
             Cw1 A Y {}\n\
             Cw2 Y a_1 {}\n{}\
             .ends\n",
            a, y, extra
        ))
    }

    #[test]
    fn equal_netlists_agree() {
        let comparison = compare(&cell(OURS), &reference("2e-15", "0.5e-15", "")).unwrap();
        assert_eq!(comparison.matched_devices, 2);
        assert!(comparison.problems(CAPACITANCE_LIMIT).is_empty());
        assert_eq!(comparison.largest().unwrap().difference(), 0.0);
    }

    #[test]
    fn just_past_the_limit_fails() {
        // Ours has 2 fF at A, so the reference's A to Y capacitor sets the
        // difference at A: 0.9999% and 1.0050% above, 0.9999% and 1.0048% below.
        for (value, passes) in [
            ("1.9802e-15", true),
            ("1.9801e-15", false),
            ("2.0202e-15", true),
            ("2.0203e-15", false),
        ] {
            let comparison = compare(&cell(OURS), &reference(value, "0.5e-15", "")).unwrap();
            let problems = comparison.problems(CAPACITANCE_LIMIT);
            assert_eq!(problems.is_empty(), passes, "{}: {:?}", value, problems);
            if !passes {
                assert_eq!(problems.len(), 1, "{:?}", problems);
                assert!(problems[0].starts_with("net A:"), "{:?}", problems);
            }
        }
    }

    #[test]
    fn largest_difference_in_both_orders() {
        // The worst net comes last in name order (a_1), then first (A)
        let comparison = compare(&cell(OURS), &reference("2e-15", "0.4e-15", "")).unwrap();
        assert_eq!(comparison.largest().unwrap().net, "a_1");
        let comparison = compare(&cell(OURS), &reference("2e-15", "0.6e-15", "")).unwrap();
        assert_eq!(comparison.largest().unwrap().net, "a_1");
        let comparison = compare(&cell(OURS), &reference("1e-15", "0.5e-15", "")).unwrap();
        assert_eq!(comparison.largest().unwrap().net, "A");
        let comparison = compare(&cell(OURS), &reference("4e-15", "0.5e-15", "")).unwrap();
        assert_eq!(comparison.largest().unwrap().net, "A");
    }

    #[test]
    fn device_and_net_differences() {
        let other = cell(
            ".subckt cell A Y VGND VPWR\n\
             X7 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
             X8 Y VGND VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n\
             Cw0 a_1 VGND 1e-15\n\
             Cw1 A Y 2e-15\n\
             Cw2 Y a_1 0.5e-15\n\
             Cw3 Y b_2 0.1e-15\n\
             .ends\n",
        );
        let comparison = compare(&cell(OURS), &other).unwrap();
        assert_eq!(comparison.matched_devices, 1);
        assert_eq!(comparison.only_ours.len(), 1);
        assert_eq!(comparison.only_reference.len(), 1);
        assert!(comparison.only_reference[0].contains("g=VGND"));
        let b = comparison.nets.iter().find(|net| net.net == "b_2").unwrap();
        assert_eq!(b.ours, 0.0);
        assert_eq!(b.difference(), 1.0);
        let wider = cell(&OURS.replace("w=0.64", "w=0.65"));
        let comparison = compare(&wider, &reference("2e-15", "0.5e-15", "")).unwrap();
        assert_eq!(comparison.only_ours.len(), 1);
        assert!(!comparison.problems(CAPACITANCE_LIMIT).is_empty());
    }

    #[test]
    fn ports_must_agree() {
        let swapped = cell(&OURS.replace("cell A Y VGND VPWR", "cell Y A VGND VPWR"));
        let comparison = compare(&swapped, &reference("2e-15", "0.5e-15", "")).unwrap();
        assert!(comparison.problems(CAPACITANCE_LIMIT)[0].starts_with("ports"));
    }

    #[test]
    fn only_ours_has_capacitance() {
        let net = NetCapacitance {
            net: "n".into(),
            ours: 1e-15,
            reference: 0.0,
        };
        assert!(net.difference().is_infinite());
        let net = NetCapacitance {
            net: "n".into(),
            ours: f64::NAN,
            reference: 1e-15,
        };
        let comparison = NetlistComparison {
            ports: (vec![], vec![]),
            matched_devices: 0,
            only_ours: vec![],
            only_reference: vec![],
            nets: vec![net],
        };
        assert_eq!(comparison.nets_over(CAPACITANCE_LIMIT).len(), 1);
    }

    #[test]
    fn colliding_names_fail() {
        let text = ".subckt cell A Y\nX0 Y A a_1# a_1 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n";
        let error = net_capacitance(&cell(text)).unwrap_err().to_string();
        assert!(error.contains("same name"), "{}", error);
    }

    #[test]
    fn log_of_a_clean_run() {
        let log = "Magic 8.3 revision 629 - Compiled\nSourcing design .magicrc\n\
                   Loading \"extract.tcl\" from command line.\n\
                   Extracting cell into cell.ext:\nexttospice finished.\n\
                   sunode-extract: wrote cell.magic.spice\n";
        check_log(log, "cell", "cell.magic.spice").unwrap();
        assert_eq!(magic_version(log).unwrap(), "Magic 8.3 revision 629");
    }

    #[test]
    fn log_with_a_format_error_fails() {
        let log = "Loading \"extract.tcl\" from command line.\n\
                   File cell contained format error\n\
                   Extracting cell into cell.ext:\nexttospice finished.\n\
                   sunode-extract: wrote cell.magic.spice\n";
        let error = check_log(log, "cell", "cell.magic.spice")
            .unwrap_err()
            .to_string();
        assert!(error.contains("format error"), "{}", error);
    }

    #[test]
    fn log_without_the_last_line_fails() {
        let log = "Loading \"extract.tcl\" from command line.\n\
                   Extracting cell into cell.ext:\nexttospice finished.\n";
        assert!(check_log(log, "cell", "cell.magic.spice").is_err());
        assert!(check_log("", "cell", "cell.magic.spice").is_err());
    }

    #[test]
    fn netlist_text_drops_remarks() {
        let magic = "* NGSPICE file created from cell.ext\n\n.subckt cell A Y VGND VPWR\n\
                     X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
                     C0 Y VGND 0.2f $ **FLOATING\n.ends\n";
        let text = netlist_text(magic, "cell", Path::new("cell.mag"), None).unwrap();
        assert!(text.contains("C0 Y VGND 0.2f\n"), "{}", text);
        assert!(!text.contains("FLOATING"));
        assert!(netlist_text("* nothing\n", "cell", Path::new("cell.mag"), None).is_err());
    }

    #[test]
    fn plain_check_needs_ports_and_sizes() {
        let plain = cell(
            ".subckt cell A Y VGND VPWR\n\
             X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n\
             X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n\
             .ends\n",
        );
        check_against_plain(&cell(OURS), &plain).unwrap();
        let swapped = cell(&OURS.replace("cell A Y VGND VPWR", "cell Y A VGND VPWR"));
        assert!(check_against_plain(&swapped, &plain)
            .unwrap_err()
            .to_string()
            .contains("ports"));
        let wider = cell(&OURS.replace("w=0.64", "w=0.65"));
        assert!(check_against_plain(&wider, &plain)
            .unwrap_err()
            .to_string()
            .contains("transistors differ"));
    }

    #[test]
    fn missing_magic_is_named() {
        let error = Extractor::with_program("nomagic-sunode")
            .unwrap_err()
            .to_string();
        assert!(error.contains("nomagic-sunode is not on PATH"), "{}", error);
    }
}
