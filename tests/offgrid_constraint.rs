// ---------------------------------------------------------------------------
// offgrid_constraint.rs   off-grid gate of constraint tables
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use sunode::liberty::reader::{self, CheckTable, CheckVariable, Library};
use sunode::liberty::table::Table;
use sunode::logic::{Edge, TimingType};
use sunode::measure::constraint::{Check, Criterion, Rule};
use sunode::offgrid::constraint::{
    self, allowed, bound, points, read_decisions, three_runs, worst, Decisions, Depth, Probe,
};
use sunode::sim::Values;
use sunode::spec::{NamedPoint, Spec};

mod common;
use common::silent_pool;

const VDD: f64 = 1.8;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/offgrid")
        .join(name)
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn close(found: f64, expected: f64) -> bool {
    (found - expected).abs() <= 1e-12 * expected.abs().max(1.0)
}

// ---------------------------------------------------------------------------
// Interpolation
// ---------------------------------------------------------------------------

/// Related slew 0.01, 0.5, 1.5 ns by constrained slew 0.02, 0.4, 1.2 ns;
/// every corner differs, so a swapped axis or corner shows. Values are
/// made up, in ns.
fn setup_table(variables: Vec<CheckVariable>) -> CheckTable {
    CheckTable {
        table: Table::new(
            vec![0.01, 0.5, 1.5],
            vec![0.02, 0.4, 1.2],
            vec![
                vec![0.040, 0.127, 0.153],
                vec![0.016, 0.085, 0.105],
                vec![0.047, 0.120, 0.129],
            ],
        )
        .unwrap(),
        variables,
    }
}

/// Bilinear value inside the cell whose corners are `x0 x1` and `y0 y1`,
/// written out apart from the product's interpolation.
#[allow(clippy::too_many_arguments)]
fn by_formula(x: f64, y: f64, x0: f64, x1: f64, y0: f64, y1: f64, corners: [f64; 4]) -> f64 {
    let [v00, v01, v10, v11] = corners;
    let along_y0 = v00 + (v10 - v00) * (x - x0) / (x1 - x0);
    let along_y1 = v01 + (v11 - v01) * (x - x0) / (x1 - x0);
    along_y0 + (along_y1 - along_y0) * (y - y0) / (y1 - y0)
}

#[test]
fn constraint_table_off_the_grid_in_both_axes_and_the_last_interval() {
    let table = setup_table(vec![
        CheckVariable::RelatedPinTransition,
        CheckVariable::ConstrainedPinTransition,
    ]);
    // Off the grid in both axes, first cell
    let expected = by_formula(0.2, 0.3, 0.01, 0.5, 0.02, 0.4, [0.040, 0.127, 0.016, 0.085]);
    assert!(close(table.lookup(0.2, 0.3), expected));
    // Last interval of the related axis, first of the constrained
    let expected = by_formula(1.1, 0.1, 0.5, 1.5, 0.02, 0.4, [0.016, 0.085, 0.047, 0.120]);
    assert!(close(table.lookup(1.1, 0.1), expected));
    // First interval of the related axis, last of the constrained
    let expected = by_formula(0.3, 0.9, 0.01, 0.5, 0.4, 1.2, [0.127, 0.153, 0.085, 0.105]);
    assert!(close(table.lookup(0.3, 0.9), expected));
    // Last cell in both axes
    let expected = by_formula(1.2, 1.0, 0.5, 1.5, 0.4, 1.2, [0.085, 0.105, 0.120, 0.129]);
    assert!(close(table.lookup(1.2, 1.0), expected));
    // At the centre of the last cell the bilinear value is the mean of
    // its four corners
    assert!(close(
        table.lookup(1.0, 0.8),
        (0.085 + 0.105 + 0.120 + 0.129) / 4.0
    ));
}

#[test]
fn constraint_axes_follow_their_template_variables() {
    let written = setup_table(vec![
        CheckVariable::RelatedPinTransition,
        CheckVariable::ConstrainedPinTransition,
    ]);
    let swapped = setup_table(vec![
        CheckVariable::ConstrainedPinTransition,
        CheckVariable::RelatedPinTransition,
    ]);
    // The swapped template reads its index_1 as the constrained slew
    assert!(close(swapped.lookup(0.3, 0.2), written.lookup(0.2, 0.3)));
    assert!(!close(swapped.lookup(0.2, 0.3), written.lookup(0.2, 0.3)));

    // A one-axis table reads the slew that its variable names
    let width = CheckTable {
        table: Table::new_1d(vec![0.01, 0.5, 1.5], vec![0.121, 0.174, 0.193]).unwrap(),
        variables: vec![CheckVariable::RelatedPinTransition],
    };
    assert!(close(width.lookup(1.0, 99.0), (0.174 + 0.193) / 2.0));
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

#[test]
fn gate_points_cover_every_interval_at_every_grid_point_and_every_cell_centre() {
    let table = setup_table(vec![
        CheckVariable::RelatedPinTransition,
        CheckVariable::ConstrainedPinTransition,
    ])
    .table;
    let found = points(&table).unwrap();
    let (x, y) = ([0.255, 1.0], [0.21, 0.8]);
    let mut expected = Vec::new();
    for a in x {
        for b in [0.02, 0.4, 1.2] {
            expected.push((a, Some(b)));
        }
    }
    for a in [0.01, 0.5, 1.5] {
        for b in y {
            expected.push((a, Some(b)));
        }
    }
    for a in x {
        for b in y {
            expected.push((a, Some(b)));
        }
    }
    assert_eq!(found.len(), 16);
    for (found, expected) in found.iter().zip(&expected) {
        assert!(close(found.0, expected.0) && close(found.1.unwrap(), expected.1.unwrap()));
    }

    // A 5 by 5 table: 4 by 5 and 5 by 4 interval centres and 16 cells
    let five = vec![0.01, 0.035, 0.1225, 0.4287, 1.5];
    let square = Table::new(five.clone(), five.clone(), vec![vec![0.1; 5]; 5]).unwrap();
    assert_eq!(points(&square).unwrap().len(), 56);

    // One axis: the centre of each interval
    let width = Table::new_1d(vec![0.01, 0.5, 1.5], vec![0.1, 0.2, 0.3]).unwrap();
    assert_eq!(points(&width).unwrap(), vec![(0.255, None), (1.0, None)]);

    // An axis of one point has no interval
    let single = Table::new_1d(vec![0.5], vec![0.1]).unwrap();
    assert!(points(&single).is_err());
}

// ---------------------------------------------------------------------------
// Bounds
// ---------------------------------------------------------------------------

#[test]
fn half_width_and_bound_just_past_each_limit() {
    // Below 42 ps the three runs lie 2 ps away; above it 5% / 1.05
    assert!(close(allowed(0.010), 0.002));
    assert!(close(allowed(-0.010), 0.002));
    assert!(close(allowed(0.105), 0.005));
    assert!(close(allowed(-0.105), 0.005));
    // A direct value inside the half width is within the bound
    for table in [0.105, -0.105, 0.03, 0.5] {
        for direct in [table - allowed(table), table + allowed(table)] {
            assert!((table - direct).abs() <= bound(direct) + 1e-15);
        }
    }

    // A searched point passes at its bound and misses just past it
    let probe = |table: f64, direct: f64| Probe {
        related: 0.5,
        constrained: Some(0.5),
        table,
        allowed: allowed(table),
        source: None,
        three_runs: Some(false),
        direct: Some(direct),
        last_bracket: Some(0.0009),
    };
    assert!(probe(0.1049, 0.1).passes());
    assert!(!probe(0.1051, 0.1).passes());
    assert!(probe(0.0119, 0.010).passes());
    assert!(!probe(0.0121, 0.010).passes());
    assert!(probe(-0.2095, -0.2).passes());
    assert!(!probe(-0.2105, -0.2).passes());

    // An unsearched point passes by its three runs alone
    let unsearched = |three_runs| Probe {
        direct: None,
        three_runs,
        ..probe(0.1, 0.1)
    };
    assert!(unsearched(Some(true)).passes());
    assert!(!unsearched(Some(false)).passes());
    assert!(!unsearched(None).passes());
}

#[test]
fn worst_searched_point_in_both_orders() {
    let probe = |table: f64, direct: Option<f64>| Probe {
        related: table,
        constrained: None,
        table,
        allowed: allowed(table),
        source: None,
        three_runs: Some(direct.is_none()),
        direct,
        last_bracket: direct.map(|_| 0.0009),
    };
    // 4 ps of 2 ps is the larger share; 10 ps of 400 ps the larger error
    let small = probe(0.014, Some(0.010));
    let large = probe(0.410, Some(0.400));
    let unsearched = probe(0.3, None);
    for order in [
        vec![small.clone(), large.clone(), unsearched.clone()],
        vec![unsearched.clone(), large.clone(), small.clone()],
    ] {
        assert_eq!(worst(&order), Some(&small));
    }
    assert_eq!(worst(&[unsearched]), None);
}

// ---------------------------------------------------------------------------
// Three-run verdict on recorded runs
// ---------------------------------------------------------------------------

/// The values of a recorded check deck, as the simulation cache keeps them.
fn recorded(name: &str) -> Values {
    let text = std::fs::read_to_string(case(name)).unwrap();
    text.lines()
        .filter(|line| !line.starts_with('#'))
        .map(|line| {
            let (name, value) = line.split_once(" = ").unwrap();
            (name.to_string(), value.parse().unwrap())
        })
        .collect()
}

/// dfrtp_4's setup of D rise against CLK: Q low, rising within the push-out.
fn setup() -> Criterion {
    Criterion {
        check: Check::Setup,
        rule: Rule::Edge { clean: false },
        vdd: VDD,
        before: false,
        after: true,
    }
}

/// dfrtp_4's hold of D rise against CLK: Q high, falling cleanly within the
/// push-out, the old value.
fn hold() -> Criterion {
    Criterion {
        check: Check::Hold,
        rule: Rule::Edge { clean: true },
        vdd: VDD,
        before: true,
        after: false,
    }
}

fn offsets(values: &Values, point: &str) -> [f64; 3] {
    ["long", "above", "below"].map(|label| values[&format!("{}_{}_offset", point, label)])
}

fn decide(values: &Values, point: &str, criterion: &Criterion) -> anyhow::Result<Decisions> {
    read_decisions(values, point, "offset", offsets(values, point), criterion)
}

#[test]
fn recorded_setup_and_hold_points_pass_above_and_fail_below() {
    // Setup passes at long offsets and hold at late data, so in the
    // data's time their pass regions lie on opposite sides of the clock;
    // both decks print the offset by which the constraint is met
    for (name, criterion) in [
        ("setup_check.values", setup()),
        ("hold_check.values", hold()),
    ] {
        let values = recorded(name);
        let pass = decide(&values, "p0", &criterion).unwrap();
        assert_eq!(
            pass,
            Decisions {
                above: true,
                below: false
            },
            "{name}"
        );
        assert!(three_runs(&[pass]).unwrap(), "{name}");

        let below_passes = decide(&values, "p1", &criterion).unwrap();
        assert_eq!(
            below_passes,
            Decisions {
                above: true,
                below: true
            },
            "{name}"
        );
        assert!(!three_runs(&[below_passes]).unwrap(), "{name}");

        let above_fails = decide(&values, "p2", &criterion).unwrap();
        assert!(!above_fails.above, "{name}");
        assert!(!three_runs(&[above_fails]).unwrap(), "{name}");

        // Side states: every one must pass above, one failing below is
        // enough, in either order
        for states in [[pass, below_passes], [below_passes, pass]] {
            assert!(three_runs(&states).unwrap(), "{name}");
        }
        for states in [[pass, above_fails], [above_fails, pass]] {
            assert!(!three_runs(&states).unwrap(), "{name}");
        }
    }
    assert!(three_runs(&[]).is_err());
}

#[test]
fn missing_garbled_or_contradicted_runs_fail() {
    let values = recorded("setup_check.values");
    let criterion = setup();
    let broken = |edit: &dyn Fn(&mut Values)| {
        let mut values = values.clone();
        edit(&mut values);
        format!("{:#}", decide(&values, "p0", &criterion).unwrap_err())
    };
    let error = broken(&|values| {
        values.remove("p0_below_final");
    });
    assert!(error.contains("p0_below_final was not printed"), "{error}");
    let error = broken(&|values| {
        values.insert("p0_above_pass".into(), 0.5);
    });
    assert!(error.contains("neither 0 nor 1"), "{error}");
    let error = broken(&|values| {
        values.insert("p0_above_delay".into(), f64::NAN);
    });
    assert!(error.contains("p0_above_delay is NaN"), "{error}");
    let error = broken(&|values| {
        values.insert("p0_below_pass".into(), 1.0);
    });
    assert!(
        error.contains("the deck decided pass and the gate fail"),
        "{error}"
    );
    let error = broken(&|values| {
        values.remove("limit_push_out");
    });
    assert!(error.contains("limit_push_out was not printed"), "{error}");

    // A run at another offset than the gate gives
    let mut at = offsets(&values, "p0");
    at[1] += 1e-12;
    let error = format!(
        "{:#}",
        read_decisions(&values, "p0", "offset", at, &criterion).unwrap_err()
    );
    assert!(error.contains("above offset ran at"), "{error}");

    // A long end that fails leaves nothing to compare against
    let mut failing = values.clone();
    failing.insert("p0_long_final".into(), 0.0);
    failing.insert("p0_long_pass".into(), 0.0);
    let error = format!("{:#}", decide(&failing, "p0", &criterion).unwrap_err());
    assert!(error.contains("the long end"), "{error}");
}

// ---------------------------------------------------------------------------
// Gate runs that fail
// ---------------------------------------------------------------------------

/// The committed sample Liberty cut down to dfrtp_4's removal of RESET_B
/// against CLK, a constraint table that it holds.
fn removal_of_reset() -> Library {
    let mut library =
        reader::read_file(&root().join("lib/sunode_hd_sample__tt_025C_1v80.lib")).unwrap();
    library
        .cells
        .retain(|cell| cell.name == "sky130_fd_sc_hd__dfrtp_4");
    let cell = &mut library.cells[0];
    cell.pins.retain(|pin| pin.name == "RESET_B");
    let timing = &mut cell.pins[0].timing;
    timing.retain(|timing| timing.timing_type == TimingType::RemovalRising);
    assert_eq!(timing.len(), 1);
    assert!(timing[0].rise_constraint.is_some());
    library
}

#[test]
fn failed_runs_and_stray_named_points_fail_the_gate() {
    let mut spec = Spec::read(&root().join("specs/hd_sample.toml")).unwrap();
    spec.constraint.point.clear();
    let folder = tempfile::tempdir().unwrap();
    let pool = silent_pool(folder.path(), &spec);
    let library = removal_of_reset();
    for depth in [Depth::ThreeRuns, Depth::SearchEvery] {
        let gate = constraint::check(&spec, &spec.corner[0], &library, &pool, depth);
        assert_eq!(gate.tables.len(), 1);
        assert_eq!(
            gate.tables[0].label(),
            "sky130_fd_sc_hd__dfrtp_4 removal_rising CLK to RESET_B rise"
        );
        assert_eq!(gate.tables[0].edge, Edge::Rise);
        let error = gate.tables[0].outcome.as_ref().unwrap_err();
        assert!(error.contains("ngspice run failed"), "{error}");
        assert!(!gate.passed());
        assert!(gate.table().render().contains("run failed"));
    }

    // A named point of a recognised table that the Liberty does not hold
    // is listed as left out; one of no recognised table fails the gate
    spec.constraint.point.push(NamedPoint {
        table: "sky130_fd_sc_hd__dfrtp_4 setup_rising CLK to D fall".into(),
        slews: vec![1.0, 0.01],
        source: "a test".into(),
    });
    let gate = constraint::check(&spec, &spec.corner[0], &library, &pool, Depth::ThreeRuns);
    assert_eq!((gate.left_out.len(), gate.unmatched.len()), (1, 0));
    assert!(gate
        .markdown()
        .contains("arcs the characterisation left out"));
    spec.constraint.point.push(NamedPoint {
        table: "sky130_fd_sc_hd__dfrtp_4 setup_rising CLK to Q fall".into(),
        slews: vec![1.0, 0.01],
        source: "a test".into(),
    });
    let gate = constraint::check(&spec, &spec.corner[0], &library, &pool, Depth::ThreeRuns);
    assert_eq!((gate.left_out.len(), gate.unmatched.len()), (1, 1));
    assert!(gate
        .markdown()
        .contains("name no constraint table of a recognised cell"));

    // A cell that recognition does not know
    let mut library = removal_of_reset();
    library.cells[0].name = "sky130_fd_sc_hd__nocell".into();
    let gate = constraint::check(&spec, &spec.corner[0], &library, &pool, Depth::ThreeRuns);
    assert!(gate.tables[0].outcome.is_err() && !gate.passed());
}

#[test]
fn the_sample_names_the_measured_points_of_the_three_point_grid() {
    let spec = Spec::read(&root().join("specs/hd_sample.toml")).unwrap();
    let setup = "sky130_fd_sc_hd__dfrtp_4 setup_rising CLK to D fall";
    let hold = "sky130_fd_sc_hd__dfrtp_4 hold_rising CLK to D rise";
    let mut expected = vec![(setup, vec![1.5, 0.01]), (setup, vec![1.0, 0.01])];
    for clock in [0.01, 0.255, 0.5, 0.75, 1.0, 1.25, 1.5] {
        expected.push((hold, vec![clock, 0.01]));
    }
    let named: Vec<(&str, Vec<f64>)> = spec
        .constraint
        .point
        .iter()
        .map(|point| (point.table.as_str(), point.slews.clone()))
        .collect();
    assert_eq!(named, expected);
}

#[test]
fn worst_table_of_a_check_in_both_orders() {
    let probe = |table: f64, direct: f64| Probe {
        related: 0.5,
        constrained: Some(0.5),
        table,
        allowed: allowed(table),
        source: None,
        three_runs: Some(false),
        direct: Some(direct),
        last_bracket: Some(0.0009),
    };
    let table = |pin: &str, probes: Vec<Probe>| constraint::TableGate {
        cell: "sky130_fd_sc_hd__dfrtp_4".into(),
        timing_type: TimingType::SetupRising,
        related_pin: "CLK".into(),
        pin: pin.into(),
        edge: Edge::Rise,
        runs: 0,
        search_runs: 0,
        states: 1,
        outcome: Ok(probes),
    };
    // 3 ps over 20 ps is the larger share; 8 ps over 400 ps the larger error
    let harsher = table("D", vec![probe(0.023, 0.020)]);
    let milder = table("SCD", vec![probe(0.408, 0.400)]);
    for tables in [
        vec![milder.clone(), harsher.clone()],
        vec![harsher.clone(), milder.clone()],
    ] {
        let gate = constraint::ConstraintGate {
            tables,
            ..Default::default()
        };
        let summary = gate.summary().render();
        let row = summary
            .lines()
            .find(|line| line.starts_with("setup"))
            .unwrap();
        assert!(row.contains("CLK to D rise"), "{row}");
        assert!(row.contains("3.00"), "{row}");
        assert!(!gate.passed());
    }
}
