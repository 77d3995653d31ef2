// ---------------------------------------------------------------------------
// cutcap.rs   cut capacitance against the cut-away devices
// ---------------------------------------------------------------------------

use std::path::Path;

use sunode::deck::{self, Bench};
use sunode::measure::cutcap;
use sunode::netlist::{self, Subckt};
use sunode::reduce::geometry::{self, Geometry};
use sunode::sim::{Job, Pool, Values};
use sunode::spec::Spec;
use sunode::twins;

const DELAY: &str = include_str!("cases/cutcap/delay.sp");
const SLEW: f64 = 50e-12;
const RISE: f64 = 0.5e-9;
const FALL: f64 = 1.5e-9;
const END: f64 = 2.5e-9;

fn spec() -> Spec {
    Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/hd_sample.toml")).unwrap()
}

fn kit_cell(spec: &Spec, name: &str) -> Subckt {
    netlist::read_file(&spec.netlist().unwrap(), name).unwrap()
}

/// Rise and fall delay, in ns, of the inverter's output Y into `load`.
fn delay_job(bench: &Bench, title: &str, load: String) -> Job {
    let text = deck::fill(
        DELAY,
        &[
            ("title", title.to_string()),
            ("header", bench.header()),
            ("load", load),
            (
                "params",
                deck::params(&[
                    ("vdd", bench.vdd),
                    ("trise", RISE),
                    ("tfall", FALL),
                    ("tslew", SLEW),
                ]),
            ),
            ("step", deck::number(1e-12)),
            ("tmax", deck::number(5e-12)),
            ("end", deck::number(END)),
            ("half", deck::number(bench.vdd / 2.0)),
        ],
    )
    .unwrap();
    Job::new(title, text, vec!["rise_delay".into(), "fall_delay".into()])
}

fn delays(title: &str, result: anyhow::Result<Values>) -> [f64; 2] {
    let values = result.unwrap_or_else(|error| panic!("{}: {:#}", title, error));
    ["rise_delay", "fall_delay"].map(|name| {
        let seconds = values[name];
        assert!(
            seconds.is_finite() && seconds > 0.0,
            "{}: {} = {}",
            title,
            name,
            seconds
        );
        seconds * 1e9
    })
}

// ---------------------------------------------------------------------------
// inv_1 into the gates of inv_4
// ---------------------------------------------------------------------------

/// Known misses, each standing in signoff/pending. A listed case that
/// starts to pass must leave this list. The measured capacitor holds the
/// full-swing charge of inv_4's gates, but on a falling Y most of the
/// Miller charge arrives after the 50% point, so the fall is 16% slow.
const LISTED_MISSES: [&str; 1] = ["measured fall"];

#[test]
fn gate_capacitance_stands_in_for_a_cut_inverter() {
    let spec = spec();
    let driver = kit_cell(&spec, "sky130_fd_sc_hd__inv_1");
    let cut = kit_cell(&spec, "sky130_fd_sc_hd__inv_4");
    let bench = Bench::new(&spec, &spec.corner[0], &driver).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let pool = Pool::new(folder.path(), 2, &bench.models, &bench.section).unwrap();

    // Measured geometries
    let devices = geometry::geometries(&cut).unwrap();
    assert_eq!(devices.len(), 8);
    let geometries: Vec<Geometry> = devices.values().cloned().collect();
    let measured = cutcap::measure(&pool, &bench, &geometries).unwrap();
    assert_eq!(measured.len(), 2);
    for (geometry, capacitance) in &measured {
        println!(
            "{:<52} gate {:.4} fF  diffusion {:.4} fF",
            geometry.to_string(),
            capacitance.gate * 1e15,
            capacitance.diffusion * 1e15
        );
    }
    let gate: f64 = geometries
        .iter()
        .map(|geometry| measured[geometry].gate)
        .sum();
    println!("gate capacitance of inv_4: {:.4} fF", gate * 1e15);

    // Full load and grounded capacitors
    let instance = format!(
        "{}Xload Y {} Z {}\n",
        cut.text,
        ["VGND", "VNB", "VPB", "VPWR"].join(" "),
        cut.name
    );
    let capacitor = |scale: f64| format!("Cload Y 0 {}\n", deck::number(scale * gate));
    let cases = [
        ("inv_4", instance),
        ("measured", capacitor(1.0)),
        ("half", capacitor(0.5)),
        ("twice", capacitor(2.0)),
    ];
    let jobs = cases
        .iter()
        .map(|(title, load)| delay_job(&bench, title, load.clone()))
        .collect();
    let found: Vec<[f64; 2]> = cases
        .iter()
        .zip(pool.run(jobs))
        .map(|((title, _), result)| delays(title, result))
        .collect();

    let full = found[0];
    for ((title, _), delay) in cases.iter().zip(&found) {
        println!(
            "{:<8} rise {:.4} ns ({:+.2}%)  fall {:.4} ns ({:+.2}%)",
            title,
            delay[0],
            100.0 * (delay[0] - full[0]) / full[0],
            delay[1],
            100.0 * (delay[1] - full[1]) / full[1]
        );
    }

    // Twins bound
    let mut wrong = Vec::new();
    for (edge, name) in ["rise", "fall"].iter().enumerate() {
        let reference = full[edge];
        for (case, delay) in cases.iter().zip(&found).skip(1) {
            let listed = LISTED_MISSES.contains(&format!("{} {}", case.0, name).as_str());
            let expected = case.0 == "measured" && !listed;
            if twins::passes(delay[edge], reference) != expected {
                wrong.push(format!(
                    "{} {}: {:.4} ns against {:.4} ns of inv_4 should {}",
                    case.0,
                    name,
                    delay[edge],
                    reference,
                    if expected { "pass" } else { "fail" }
                ));
            }
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}
