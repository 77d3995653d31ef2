// ---------------------------------------------------------------------------
// extract.rs   Magic extraction against signoff extract
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use sunode::extract::{self, Extraction, Extractor, CAPACITANCE_LIMIT};
use sunode::logic;
use sunode::netlist::{self, Subckt};
use sunode::spec::{Spec, Variant};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";

/// One Magic process at a time in this test binary.
static MAGIC: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch() -> tempfile::TempDir {
    let folder = root().join("build/tests");
    std::fs::create_dir_all(&folder).unwrap();
    tempfile::tempdir_in(folder).unwrap()
}

fn spec() -> Spec {
    Spec::read(&root().join("specs/hd_sample_extracted.toml")).unwrap()
}

fn plain(spec: &Spec) -> Subckt {
    netlist::read_file(&spec.netlist().unwrap(), CELL).unwrap()
}

fn run(layout: &Path, folder: &Path) -> anyhow::Result<Extraction> {
    let spec = spec();
    let _magic = MAGIC
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner());
    Extractor::from_env()?.run(
        CELL,
        layout,
        &plain(&spec),
        &folder.join("magic"),
        &folder.join(format!("{}.spice", CELL)),
    )
}

fn dfrtp_4(folder: &Path) -> (Extraction, Subckt) {
    let spec = spec();
    let done = run(&spec.layout(CELL).unwrap(), folder).unwrap();
    let subckt = netlist::read_file(&done.netlist, CELL).unwrap();
    (done, subckt)
}

// ---------------------------------------------------------------------------
// Against signoff extract
// ---------------------------------------------------------------------------

#[test]
fn dfrtp_4_matches_signoff_extract() {
    let folder = scratch();
    let (done, ours) = dfrtp_4(folder.path());

    let to = folder.path().join("signoff");
    let status = Command::new("signoff")
        .args([
            "extract",
            "signoff/hd_sample_extracted.toml",
            CELL,
            "-j",
            "1",
        ])
        .arg("--to")
        .arg(&to)
        .arg("--out")
        .arg(folder.path().join("signoff_out"))
        .current_dir(root())
        .status()
        .expect("signoff must be on PATH");
    assert!(status.success(), "signoff extract failed: {}", status);
    let reference = netlist::read_file(&to.join(format!("{}.spice", CELL)), CELL).unwrap();

    let comparison = extract::compare(&ours, &reference).unwrap();
    let largest = comparison.largest().unwrap();
    println!(
        "{}: {} transistors matched, largest net difference at {}: {:.5} fF against {:.5} fF, \
         {:.1e} relative; Magic {:.2} s",
        CELL,
        comparison.matched_devices,
        largest.net,
        largest.ours * 1e15,
        largest.reference * 1e15,
        largest.difference(),
        done.seconds
    );
    let problems = comparison.problems(CAPACITANCE_LIMIT);
    for problem in &problems {
        println!("{}", problem);
    }
    assert!(problems.is_empty(), "{} differences", problems.len());
    assert_eq!(comparison.matched_devices, plain(&spec()).mos().count());
    assert_eq!(comparison.matched_devices, done.transistors);
}

// ---------------------------------------------------------------------------
// Recognition
// ---------------------------------------------------------------------------

#[test]
fn dfrtp_4_extracted_reads_as_the_plain_cell() {
    let folder = scratch();
    let (_, extracted) = dfrtp_4(folder.path());
    let spec = spec();
    let plain = plain(&spec);
    assert_eq!(extracted.ports, plain.ports);

    let read = |subckt: &Subckt| {
        logic::read_cell(subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
            .unwrap()
            .2
    };
    let (ours, kit) = (read(&extracted), read(&plain));
    assert!(!kit.arcs.is_empty());
    assert_eq!(ours.arcs, kit.arcs);
    assert_eq!(ours.pins, kit.pins);
    assert_eq!(ours.sequential, kit.sequential);
    assert_eq!(ours.functions, kit.functions);
}

#[test]
fn extracted_netlist_keeps_device_parameters() {
    let folder = scratch();
    let (done, subckt) = dfrtp_4(folder.path());
    assert!(done.capacitors > 0);
    let text = std::fs::read_to_string(&done.netlist).unwrap();
    assert!(!text.contains("FLOATING"));
    let first = subckt.mos().next().unwrap().0.line;
    let line = text.lines().nth(first - 1).unwrap();
    for key in ["ad=", "as=", "pd=", "ps=", "w=", "l="] {
        assert!(line.contains(key), "{}", line);
    }
    assert!(subckt.text.contains(line));
}

// ---------------------------------------------------------------------------
// Broken layouts
// ---------------------------------------------------------------------------

fn failure(case: &str) -> String {
    let folder = scratch();
    let output = folder.path().join(format!("{}.spice", CELL));
    std::fs::write(&output, "* netlist of an earlier run\n").unwrap();
    let layout = root().join("tests/cases/extract").join(case);
    let error = run(&layout, folder.path()).unwrap_err();
    assert!(!output.exists());
    format!("{:#}", error)
}

#[test]
fn garbled_layout_fails() {
    let error = failure("garbled.mag");
    assert!(error.contains("contained format error"), "{}", error);
    assert!(error.contains("garbled.mag"), "{}", error);
}

#[test]
fn unknown_layer_fails() {
    let error = failure("unknown_layer.mag");
    assert!(error.contains("nosuchlayer"), "{}", error);
}

#[test]
fn layout_without_ports_fails() {
    let error = failure("no_ports.mag");
    assert!(error.contains("the layout gives no ports"), "{}", error);
}

#[test]
fn layout_without_geometry_fails() {
    let error = failure("empty.mag");
    assert!(error.contains("nothing here to extract"), "{}", error);
}

#[test]
fn missing_layout_fails() {
    let error = failure("absent.mag");
    assert!(error.contains("no layout"), "{}", error);
    assert!(error.contains("absent.mag"), "{}", error);
}

// ---------------------------------------------------------------------------
// Specification variant
// ---------------------------------------------------------------------------

#[test]
fn extracted_variant_reads_the_extracted_netlist() {
    let folder = scratch();
    let mut spec = spec();
    spec.out = folder.path().to_path_buf();
    assert_eq!(spec.netlist_variant().unwrap(), Variant::Extracted);
    let error = format!("{:#}", spec.cell_netlist(CELL).unwrap_err());
    assert!(error.contains("sunode extract"), "{}", error);

    let done = {
        let _magic = MAGIC
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        extract::run(&spec, &[CELL.to_string()]).unwrap()
    };
    assert_eq!(done[0].netlist, spec.extracted_netlist(CELL));
    assert_eq!(
        spec.cell_netlist(CELL).unwrap(),
        spec.extracted_netlist(CELL)
    );
    assert_eq!(
        spec.netlist().unwrap(),
        sunode::spec::expand(&spec.kit.netlist).unwrap()
    );

    spec.variant = vec!["plain".into()];
    assert_eq!(spec.cell_netlist(CELL).unwrap(), spec.netlist().unwrap());
}
