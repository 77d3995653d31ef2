// ---------------------------------------------------------------------------
// cutcap.rs   terminal capacitance runs of cut-away devices
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};

use crate::deck::{self, Bench};
use crate::netlist::{self, Polarity};
use crate::reduce::geometry::{Geometry, TerminalCapacitance};
use crate::sim::{Job, Pool, Values};

/// Ramp of every edge, in seconds.
pub const RAMP: f64 = 100e-12;
/// Time after each ramp over which charge is still counted, in seconds.
pub const WINDOW: f64 = 1e-9;
const START: f64 = 0.5e-9;
const STEP: f64 = 1e-12;
const MAX_STEP: f64 = 10e-12;
const TERMINALS: [&str; 2] = ["gate", "diffusion"];
const EDGES: [&str; 2] = ["rise", "fall"];

// ---------------------------------------------------------------------------
// Deck and reading
// ---------------------------------------------------------------------------

/// Deck that measures one geometry at the bench's corner.
pub fn job(bench: &Bench, geometry: &Geometry) -> Result<Job> {
    match netlist::mos_polarity(&geometry.model) {
        None => bail!("{}: {} is not a MOS model", geometry, geometry.model),
        Some(polarity) if polarity != geometry.polarity => bail!(
            "{}: the model is {:?}-type, the geometry says {:?}-type",
            geometry,
            polarity,
            geometry.polarity
        ),
        Some(_) => {}
    }
    if geometry.model.split_whitespace().count() != 1 || geometry.params.contains(['\n', '\r']) {
        bail!(
            "{}: the model must be one word and the parameters one line",
            geometry.to_string().escape_debug()
        );
    }

    let rail = match geometry.polarity {
        Polarity::N => 0.0,
        Polarity::P => bench.vdd,
    };
    let rise_to = deck::femtoseconds(START + RAMP + WINDOW);
    let fall_to = deck::femtoseconds(rise_to + RAMP + WINDOW);

    let text = deck::fill(
        deck::CUTCAP,
        &[
            ("title", geometry.to_string()),
            ("models", bench.models.display().to_string()),
            ("section", bench.section.clone()),
            ("temp", bench.temp.to_string()),
            (
                "params",
                deck::params(&[
                    ("vdd", bench.vdd),
                    ("rail", rail),
                    ("off", rail),
                    ("trise", START),
                    ("tfall", rise_to),
                    ("tramp", RAMP),
                ]),
            ),
            ("model", geometry.model.clone()),
            ("geometry", geometry.params.clone()),
            ("step", deck::number(STEP)),
            ("tmax", deck::number(MAX_STEP)),
            ("end", deck::number(fall_to + 1e-12)),
            ("rise_from", deck::number(START)),
            ("rise_to", deck::number(rise_to)),
            ("fall_from", deck::number(rise_to)),
            ("fall_to", deck::number(fall_to)),
        ],
    )?;

    let mut expect = Vec::new();
    for terminal in TERMINALS {
        for edge in EDGES {
            expect.push(format!("{}_{}_charge", terminal, edge));
        }
    }
    Ok(Job::new(
        &format!("cut capacitance {}", geometry),
        text,
        expect,
    ))
}

/// Mean charge of both edges over the supply, for each terminal. Every
/// charge must be finite and positive.
pub fn read(values: &Values, vdd: f64) -> Result<TerminalCapacitance> {
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("the supply of {} V is not positive", vdd);
    }
    let mut found = [0.0; 2];
    for (slot, terminal) in TERMINALS.iter().enumerate() {
        let mut sum = 0.0;
        for edge in EDGES {
            let name = format!("{}_{}_charge", terminal, edge);
            let charge = *values
                .get(&name)
                .with_context(|| format!("the run printed no {}", name))?;
            if !(charge.is_finite() && charge > 0.0) {
                bail!("{} = {:e} C is not a positive charge", name, charge);
            }
            sum += charge;
        }
        found[slot] = sum / 2.0 / vdd;
    }
    Ok(TerminalCapacitance {
        gate: found[0],
        diffusion: found[1],
    })
}

// ---------------------------------------------------------------------------
// Measurement
// ---------------------------------------------------------------------------

/// Measures every geometry once at the bench's corner.
pub fn measure(
    pool: &Pool,
    bench: &Bench,
    geometries: &[Geometry],
) -> Result<BTreeMap<Geometry, TerminalCapacitance>> {
    let distinct: Vec<&Geometry> = geometries
        .iter()
        .collect::<BTreeSet<_>>()
        .into_iter()
        .collect();
    let jobs = distinct
        .iter()
        .map(|geometry| job(bench, geometry))
        .collect::<Result<Vec<Job>>>()?;
    let results = pool.run(jobs);
    if results.len() != distinct.len() {
        bail!(
            "the pool returned {} results for {} geometries",
            results.len(),
            distinct.len()
        );
    }

    let mut found = BTreeMap::new();
    for (geometry, result) in distinct.into_iter().zip(results) {
        let capacitance = result
            .and_then(|values| read(&values, bench.vdd))
            .with_context(|| format!("cut capacitance of {}", geometry))?;
        found.insert(geometry.clone(), capacitance);
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::geometry::tests::nfet;
    use crate::spec::Spec;

    fn charges(gate: [f64; 2], diffusion: [f64; 2]) -> Values {
        [
            ("gate_rise_charge", gate[0]),
            ("gate_fall_charge", gate[1]),
            ("diffusion_rise_charge", diffusion[0]),
            ("diffusion_fall_charge", diffusion[1]),
        ]
        .into_iter()
        .map(|(name, charge)| (name.to_string(), charge))
        .collect()
    }

    #[test]
    fn read_charges() {
        // 1.8 fC and 2.7 fC at 1.8 V average to 1.25 fF
        let found = read(&charges([1.8e-15, 2.7e-15], [0.9e-15, 0.9e-15]), 1.8).unwrap();
        assert!((found.gate - 1.25e-15).abs() < 1e-27, "{:?}", found);
        assert!((found.diffusion - 0.5e-15).abs() < 1e-27, "{:?}", found);
        assert!(read(&charges([f64::MIN_POSITIVE, 1e-15], [1e-15, 1e-15]), 1.8).is_ok());
    }

    #[test]
    fn read_rejects_missing_garbled_and_unsigned_charges() {
        let good = charges([1e-15, 1e-15], [1e-15, 1e-15]);
        for name in good.keys() {
            let mut missing = good.clone();
            missing.remove(name);
            assert!(read(&missing, 1.8).is_err(), "{} missing", name);
            for bad in [f64::NAN, f64::INFINITY, 0.0, -0.0, -1e-15] {
                let mut garbled = good.clone();
                garbled.insert(name.clone(), bad);
                let error = read(&garbled, 1.8).unwrap_err();
                assert!(error.to_string().contains(name.as_str()), "{}", error);
            }
        }
        assert!(read(&good, 0.0).is_err());
        assert!(read(&good, f64::NAN).is_err());
    }

    #[test]
    fn job_of_each_polarity() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = Spec::read(&root.join("specs/hd_sample.toml")).unwrap();
        let subckt =
            netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__inv_1").unwrap();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();

        let job = job(&bench, &nfet()).unwrap();
        assert!(job.deck.starts_with("sunode cut capacitance: "));
        assert!(job.deck.contains(".param rail=0e0\n"), "{}", job.deck);
        assert!(job
            .deck
            .contains("Xgate miller gate rail rail sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"));
        assert_eq!(job.expect.len(), 4);

        let pfet =
            Geometry::from_line("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
                .unwrap();
        let job = super::job(&bench, &pfet).unwrap();
        assert!(job.deck.contains(".param rail=1.8e0\n"), "{}", job.deck);
        assert!(job.deck.contains(".param off=1.8e0\n"), "{}", job.deck);
    }

    #[test]
    fn job_rejects_other_models() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let spec = Spec::read(&root.join("specs/hd_sample.toml")).unwrap();
        let subckt =
            netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__inv_1").unwrap();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();

        let resistor = Geometry {
            model: "sky130_fd_pr__res_generic_po".into(),
            ..nfet()
        };
        let error = job(&bench, &resistor).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("sky130_fd_pr__res_generic_po w=650000u"),
            "{}",
            error
        );
        let flipped = Geometry {
            polarity: Polarity::P,
            ..nfet()
        };
        assert!(job(&bench, &flipped).is_err());
        let broken = Geometry {
            params: "w=650000u\nVbad gate 0 0".into(),
            ..nfet()
        };
        assert!(job(&bench, &broken).is_err());
    }
}
