// ---------------------------------------------------------------------------
// offgrid.rs   off-grid gate and written Liberty reader
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use sunode::liberty::header::Header;
use sunode::liberty::reader::{self, Library};
use sunode::liberty::table::Table;
use sunode::liberty::writer::{self, Direction, PgPin, PgType, Pin, Timing};
use sunode::logic::{Sense, TimingType, STATE, STATE_INVERTED};
use sunode::measure::Point;
use sunode::offgrid::{self, Check, Kind, TableCheck, Verdict};
use sunode::sim::Pool;
use sunode::spec::Spec;

mod common;
use common::silent_pool;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/offgrid").join(name)
}

fn kit_header() -> Header {
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits");
    Header::read(
        &Path::new(&kit)
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    )
    .unwrap()
}

// Slew 0.1, 0.3, 0.7 ns by load 0.01, 0.05, 0.15 pF; every corner differs,
// so a swapped axis or corner shows. Values are made up.
fn grid(scale: f64) -> Table {
    Table::new(
        vec![0.1, 0.3, 0.7],
        vec![0.01, 0.05, 0.15],
        vec![
            vec![0.20 * scale, 0.26 * scale, 0.41 * scale],
            vec![0.23 * scale, 0.30 * scale, 0.47 * scale],
            vec![0.29 * scale, 0.37 * scale, 0.58 * scale],
        ],
    )
    .unwrap()
}

fn point(slew: f64, load: f64) -> Point {
    Point { slew, load }
}

fn close(found: f64, expected: f64) -> bool {
    (found - expected).abs() <= 1e-9 * expected.abs().max(1.0)
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

#[test]
fn points_are_cell_centres_and_outer_interval_centres() {
    let found = offgrid::points(&grid(1.0)).unwrap();
    // By slew, then by load
    let expected = [
        point(0.1, 0.03),
        point(0.1, 0.1),
        point(0.2, 0.01),
        point(0.2, 0.03),
        point(0.2, 0.1),
        point(0.2, 0.15),
        point(0.5, 0.01),
        point(0.5, 0.03),
        point(0.5, 0.1),
        point(0.5, 0.15),
        point(0.7, 0.03),
        point(0.7, 0.1),
    ];
    assert_eq!(found.len(), expected.len(), "{found:?}");
    for (found, expected) in found.iter().zip(expected) {
        assert!(
            close(found.slew, expected.slew) && close(found.load, expected.load),
            "{found:?} against {expected:?}"
        );
    }
}

#[test]
fn points_of_other_shapes() {
    let square = |size: usize| {
        let index: Vec<f64> = (1..=size).map(|step| 0.01 * step as f64).collect();
        Table::new(index.clone(), index, vec![vec![1.0; size]; size]).unwrap()
    };
    // 6 centres on each of the four outer lines, and 36 cell centres
    assert_eq!(offgrid::points(&square(7)).unwrap().len(), 60);
    assert_eq!(offgrid::points(&square(2)).unwrap().len(), 5);

    let row = Table::new(vec![0.1], vec![0.01, 0.02], vec![vec![1.0, 2.0]]).unwrap();
    assert!(offgrid::points(&row).is_err());
}

// ---------------------------------------------------------------------------
// Bound
// ---------------------------------------------------------------------------

/// Direct values equal to the table everywhere but at `planted`.
fn planted(table: &Table, planted: Point, value: impl Fn(f64) -> f64) -> Verdict {
    let points = offgrid::points(table).unwrap();
    assert!(points.contains(&planted), "{planted:?} is not checked");
    let direct: Vec<Option<f64>> = points
        .iter()
        .map(|point| {
            let interpolated = table.lookup(point.slew, point.load);
            Some(if *point == planted {
                value(interpolated)
            } else {
                interpolated
            })
        })
        .collect();
    Verdict::new(offgrid::judge(table, &points, &direct).unwrap()).unwrap()
}

#[test]
fn five_percent_bound_at_a_cell_centre_and_a_last_interval_point() {
    let table = grid(1.0);
    let inner = offgrid::points(&table).unwrap()[3];
    let last = offgrid::points(&table).unwrap()[6];
    assert!(close(inner.slew, 0.2) && close(inner.load, 0.03));
    assert!(close(last.slew, 0.5) && close(last.load, 0.01));

    for place in [inner, last] {
        // The table is over the ngspice value by error = f * ngspice.
        for (fraction, passes) in [(0.05 * 1.001, false), (0.05 * 0.999, true)] {
            let above = planted(&table, place, |value| value / (1.0 + fraction));
            let below = planted(&table, place, |value| value / (1.0 - fraction));
            for verdict in [above, below] {
                assert_eq!(verdict.passed(), passes, "{place:?} {fraction}");
                assert_eq!(
                    (verdict.worst.slew, verdict.worst.load),
                    (place.slew, place.load)
                );
                assert!(verdict.worst.bound() > 0.002);
            }
        }
    }
}

#[test]
fn two_picosecond_bound_at_a_cell_centre_and_a_last_interval_point() {
    // Values near 20 ps, whose 5% is below 2 ps
    let table = grid(0.1);
    let points = offgrid::points(&table).unwrap();
    for place in [points[3], points[6]] {
        for (error, passes) in [(0.00201, false), (0.00199, true)] {
            for sign in [1.0, -1.0] {
                let verdict = planted(&table, place, |value| value + sign * error);
                assert_eq!(verdict.passed(), passes, "{place:?} {error} {sign}");
                assert_eq!(verdict.worst.bound(), 0.002);
                assert!(close(verdict.worst.error(), error));
            }
        }
    }
}

#[test]
fn missing_direct_value_fails() {
    let table = grid(1.0);
    let points = offgrid::points(&table).unwrap();
    let mut direct: Vec<Option<f64>> = points
        .iter()
        .map(|point| Some(table.lookup(point.slew, point.load)))
        .collect();
    assert!(offgrid::judge(&table, &points, &direct).is_ok());

    direct[7] = None;
    let error = format!(
        "{:#}",
        offgrid::judge(&table, &points, &direct).unwrap_err()
    );
    assert!(error.contains("no direct run at slew 0.5"), "{error}");

    direct[7] = Some(f64::NAN);
    assert!(offgrid::judge(&table, &points, &direct).is_err());
    assert!(offgrid::judge(&table, &points, &direct[..4]).is_err());
    assert!(offgrid::judge(&table, &[], &[]).is_err());
    assert!(Verdict::new(Vec::new()).is_err());
}

// ---------------------------------------------------------------------------
// Picks
// ---------------------------------------------------------------------------

fn check(table: f64, ngspice: f64) -> Check {
    Check {
        slew: 0.1,
        load: 0.01,
        table,
        ngspice,
    }
}

#[test]
fn worst_check_in_both_orders() {
    // 10 ps of 400 ps is the larger share; 20 ps of 1000 ps the larger error
    let small = check(0.41, 0.4);
    let large = check(1.02, 1.0);
    assert!(small.share() > large.share());
    assert_eq!(offgrid::worst(&[small, large]), Some(small));
    assert_eq!(offgrid::worst(&[large, small]), Some(small));

    // Equal shares keep the first
    let twin = Check { slew: 0.2, ..small };
    assert_eq!(offgrid::worst(&[small, twin]), Some(small));
    assert_eq!(offgrid::worst(&[twin, small]), Some(twin));
    assert_eq!(offgrid::worst(&[]), None);
}

fn table_check(kind: Kind, arc: &str, checks: Vec<Check>) -> TableCheck {
    TableCheck {
        cell: "test_dfrtp".into(),
        arc: arc.into(),
        kind,
        outcome: Ok(Verdict::new(checks).unwrap()),
    }
}

#[test]
fn worst_table_of_a_type_in_both_orders() {
    let milder = table_check(Kind::CellRise, "CLK to Q", vec![check(0.405, 0.4)]);
    let harsher = table_check(Kind::CellRise, "RESET_B to Q", vec![check(0.415, 0.4)]);
    let other = table_check(Kind::CellFall, "CLK to Q", vec![check(0.5, 0.4)]);
    for tables in [
        vec![milder.clone(), harsher.clone(), other.clone()],
        vec![other.clone(), harsher.clone(), milder.clone()],
    ] {
        let gate = offgrid::Gate {
            liberty: "test.lib".into(),
            corner: "tt_025C_1v80".into(),
            tables,
            constraints: Default::default(),
        };
        let (table, worst) = gate.worst_of(Kind::CellRise).unwrap();
        assert_eq!(table.arc, "RESET_B to Q");
        assert_eq!(worst.table, 0.415);
        assert!(!gate.passed());
        assert!(gate.worst_of(Kind::FallTransition).is_none());
    }
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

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

fn small_library(header: Header) -> writer::Library {
    let rails = [
        ("VPWR", PgType::PrimaryPower),
        ("VGND", PgType::PrimaryGround),
    ];
    let pg_pins = rails
        .iter()
        .map(|(name, pg_type)| PgPin {
            name: name.to_string(),
            pg_type: *pg_type,
            voltage_name: if *pg_type == PgType::PrimaryPower {
                header.voltage_map.iter().find(|(_, volts)| *volts > 0.0)
            } else {
                header.voltage_map.iter().find(|(_, volts)| *volts == 0.0)
            }
            .unwrap()
            .0
            .clone(),
        })
        .collect();

    let mut clock = Pin::new("CLK", Direction::Input);
    clock.capacitance = Some(0.0018);
    clock.clock = true;
    let mut data = Pin::new("D", Direction::Input);
    data.capacitance = Some(0.0019);
    let mut setup = Timing::new("CLK", TimingType::SetupRising);
    setup.rise_constraint = Some(Table::new_1d(vec![0.01, 0.5], vec![0.1, 0.2]).unwrap());
    data.timing.push(setup);

    let mut q = Pin::new("Q", Direction::Output);
    q.function = Some(STATE.into());
    let mut edge = Timing::new("CLK", TimingType::RisingEdge);
    edge.timing_sense = Some(Sense::NonUnate);
    edge.cell_rise = Some(delay(0.35));
    edge.cell_fall = Some(delay(0.38));
    edge.rise_transition = Some(delay(0.03));
    edge.fall_transition = Some(delay(0.025));
    let mut through = Timing::new("D", TimingType::Combinational);
    through.timing_sense = Some(Sense::PositiveUnate);
    through.when = Some("CLK".into());
    through.cell_fall = Some(delay(0.3));
    through.fall_transition = Some(delay(0.02));
    q.timing.extend([edge, through]);

    writer::Library {
        name: "test_offgrid".into(),
        header,
        specification: "specs/test.toml".into(),
        cells: vec![writer::Cell {
            name: "test_dff".into(),
            area: 20.0,
            clock_gating_integrated_cell: None,
            pg_pins,
            ff: Some(writer::Ff {
                state: STATE.into(),
                state_inverted: STATE_INVERTED.into(),
                clocked_on: "CLK".into(),
                next_state: "D".into(),
                clear: None,
                preset: None,
            }),
            latch: None,
            statetable: None,
            pins: vec![clock, data, q],
        }],
    }
}

fn same_table(found: &Option<Table>, written: &Option<Table>) {
    let (found, written) = (found.as_ref().unwrap(), written.as_ref().unwrap());
    for (found, written) in [
        (&found.index_1, &written.index_1),
        (&found.index_2, &written.index_2),
    ] {
        assert_eq!(found.len(), written.len());
        assert!(found.iter().zip(written).all(|(a, b)| close(*a, *b)));
    }
    for (found, written) in found.values.iter().zip(&written.values) {
        assert!(
            found.iter().zip(written).all(|(a, b)| close(*a, *b)),
            "{found:?} {written:?}"
        );
    }
}

fn write_and_read(header: Header) -> (writer::Library, Library) {
    let written = small_library(header);
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("test_offgrid.lib");
    writer::write_file(&written, &path).unwrap();
    (written, reader::read_file(&path).unwrap())
}

#[test]
fn written_library_reads_back() {
    // ns and pF from the kit header; ps and fF from the test header
    let test_header = Header::read(&root().join("tests/cases/liberty/header_good.lib")).unwrap();
    assert_eq!(test_header.time_unit, "1ps");
    for header in [kit_header(), test_header] {
        let (written, found) = write_and_read(header);
        assert_eq!(found.name, "test_offgrid");
        assert_eq!(found.cells.len(), 1);
        let cell = &found.cells[0];
        assert_eq!(cell.name, "test_dff");
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["CLK", "D", "Q"]);

        let setup = &cell.pins[1].timing[0];
        assert_eq!(setup.timing_type, TimingType::SetupRising);
        assert!(setup.cell_rise.is_none() && setup.fall_constraint.is_none());
        let constraint = setup.rise_constraint.as_ref().unwrap();
        assert_eq!(
            constraint.variables,
            vec![reader::CheckVariable::RelatedPinTransition]
        );
        same_table(
            &Some(constraint.table.clone()),
            &written.cells[0].pins[1].timing[0].rise_constraint,
        );

        let source = &written.cells[0].pins[2].timing;
        let timing = &cell.pins[2].timing;
        assert_eq!(timing.len(), 2);
        assert_eq!(
            (
                timing[0].related_pin.as_str(),
                timing[0].timing_type,
                timing[0].timing_sense
            ),
            ("CLK", TimingType::RisingEdge, Some(Sense::NonUnate))
        );
        assert_eq!(timing[0].when, None);
        same_table(&timing[0].cell_rise, &source[0].cell_rise);
        same_table(&timing[0].cell_fall, &source[0].cell_fall);
        same_table(&timing[0].rise_transition, &source[0].rise_transition);
        same_table(&timing[0].fall_transition, &source[0].fall_transition);

        assert_eq!(
            (timing[1].related_pin.as_str(), timing[1].when.as_deref()),
            ("D", Some("CLK"))
        );
        assert!(timing[1].cell_rise.is_none() && timing[1].rise_transition.is_none());
        same_table(&timing[1].cell_fall, &source[1].cell_fall);
        same_table(&timing[1].fall_transition, &source[1].fall_transition);
    }
}

#[test]
fn missing_file_fails() {
    let error = format!("{:#}", reader::read_file(&case("absent.lib")).unwrap_err());
    assert!(error.contains("absent.lib"), "{error}");
}

#[test]
fn garbled_files_fail_with_the_line() {
    for (name, expected) in [
        (
            "garbled_row.lib",
            "line 94: cell_fall table: table row 2 has 2 values",
        ),
        ("garbled_number.lib", "line 85: `45.9.0` is not a number"),
        ("garbled_unclosed.lib", "line 42: cell group is not closed"),
        (
            "garbled_timing_type.lib",
            "line 78: unknown timing_type `rising_egde`",
        ),
        (
            "garbled_semicolon.lib",
            "line 80: expected `;`, found `cell_rise`",
        ),
        (
            "garbled_twice.lib",
            "line 87: second cell_rise table in the timing group of line 76",
        ),
        (
            "missing_index.lib",
            "line 87: rise_transition table has no index_2",
        ),
        (
            "missing_related_pin.lib",
            "line 76: timing group has no related_pin",
        ),
        (
            "missing_table.lib",
            "line 76: rising_edge timing group holds no delay",
        ),
        (
            "garbled_header.lib",
            "line 10: capacitive_load_unit needs a factor and a unit",
        ),
        (
            "check_unknown_template.lib",
            "line 67: rise_constraint names no template constraint_9",
        ),
        (
            "check_wrong_variable.lib",
            "template constraint_2 of rise_constraint has the variable total_output_net_capacitance",
        ),
        (
            "check_extra_index.lib",
            "line 69: rise_constraint table has an index_2 that its template does not name",
        ),
        (
            "check_no_table.lib",
            "line 64: setup_rising timing group holds no constraint table",
        ),
        (
            "check_in_delay_group.lib",
            "line 79: a rising_edge timing group cannot hold rise_constraint",
        ),
    ] {
        let error = format!("{:#}", reader::read_file(&case(name)).unwrap_err());
        assert!(
            error.contains(expected),
            "{name}: `{expected}` not in `{error}`"
        );
    }
}

// ---------------------------------------------------------------------------
// Gate on dfrtp_4
// ---------------------------------------------------------------------------

/// The committed sample Liberty cut down to dfrtp_4's CLK to Q cell_rise,
/// held at its first three slews and loads to keep the ngspice run short.
fn clock_to_q_rise() -> Library {
    let mut library =
        reader::read_file(&root().join("lib/sunode_hd_sample__tt_025C_1v80.lib")).unwrap();
    library
        .cells
        .retain(|cell| cell.name == "sky130_fd_sc_hd__dfrtp_4");
    let cell = &mut library.cells[0];
    cell.pins.retain(|pin| pin.name == "Q");
    let timing = &mut cell.pins[0].timing;
    timing.retain(|timing| timing.timing_type == TimingType::RisingEdge);
    assert_eq!(timing.len(), 1);
    timing[0].cell_fall = None;
    timing[0].rise_transition = None;
    timing[0].fall_transition = None;
    let whole = timing[0].cell_rise.take().unwrap();
    timing[0].cell_rise = Some(
        Table::new(
            whole.index_1[..3].to_vec(),
            whole.index_2[..3].to_vec(),
            whole.values[..3]
                .iter()
                .map(|row| row[..3].to_vec())
                .collect(),
        )
        .unwrap(),
    );
    library
}

fn sample_spec() -> Spec {
    Spec::read(&root().join("specs/hd_sample.toml")).unwrap()
}

#[test]
fn failed_direct_run_fails_the_gate() {
    let spec = sample_spec();
    let folder = tempfile::tempdir().unwrap();
    let pool = silent_pool(folder.path(), &spec);
    let library = clock_to_q_rise();
    let corner = offgrid::corner_of(&spec, &library).unwrap();

    let gate = offgrid::check(&spec, corner, Path::new("sample.lib"), &library, &pool);
    assert_eq!(gate.tables.len(), 1);
    let error = gate.tables[0].outcome.as_ref().unwrap_err();
    assert!(error.contains("ngspice run failed"), "{error}");
    assert!(!gate.passed());
    assert!(gate.worst_of(Kind::CellRise).is_none());
    assert!(gate.table().render().contains("run failed"));
}

#[test]
fn unknown_cell_and_arc_fail_the_gate() {
    let spec = sample_spec();
    let folder = tempfile::tempdir().unwrap();
    let pool = silent_pool(folder.path(), &spec);
    let corner = &spec.corner[0];

    let mut library = clock_to_q_rise();
    library.cells[0].name = "sky130_fd_sc_hd__nocell".into();
    let gate = offgrid::check(&spec, corner, Path::new("sample.lib"), &library, &pool);
    assert!(!gate.passed());
    assert!(gate.tables[0].outcome.is_err());

    let mut library = clock_to_q_rise();
    library.cells[0].pins[0].timing[0].related_pin = "D".into();
    let gate = offgrid::check(&spec, corner, Path::new("sample.lib"), &library, &pool);
    let error = gate.tables[0].outcome.as_ref().unwrap_err();
    assert!(error.contains("no such arc"), "{error}");

    let mut library = clock_to_q_rise();
    library.cells[0].pins[0].timing[0].timing_sense = Some(Sense::PositiveUnate);
    let gate = offgrid::check(&spec, corner, Path::new("sample.lib"), &library, &pool);
    let error = gate.tables[0].outcome.as_ref().unwrap_err();
    assert!(error.contains("timing_sense"), "{error}");

    // A Liberty with no delay table has nothing to pass
    let mut library = clock_to_q_rise();
    library.cells[0].pins[0].timing.clear();
    let gate = offgrid::check(&spec, corner, Path::new("sample.lib"), &library, &pool);
    assert!(gate.tables.is_empty() && !gate.passed());

    let mut library = clock_to_q_rise();
    library.name = "sunode_hd_sample__nokit_corner".into();
    assert!(offgrid::corner_of(&spec, &library).is_err());
}

#[test]
fn clock_to_q_rise_of_dfrtp_4_in_ngspice() {
    let spec = sample_spec();
    let folder = tempfile::tempdir().unwrap();
    let library = clock_to_q_rise();
    let corner = offgrid::corner_of(&spec, &library).unwrap();
    let pool = Pool::new(
        &folder.path().join("sim"),
        1,
        &spec.models().unwrap(),
        &corner.process,
    )
    .unwrap();

    let gate = offgrid::check(&spec, corner, Path::new("sample.lib"), &library, &pool);
    let verdict = gate.tables[0].outcome.as_ref().unwrap();
    let table = library.cells[0].pins[0].timing[0]
        .cell_rise
        .as_ref()
        .unwrap();
    assert_eq!(verdict.checks.len(), offgrid::points(table).unwrap().len());
    for check in &verdict.checks {
        assert!(check.ngspice > 0.2 && check.ngspice < 1.6, "{check}");
    }
    assert!(gate.passed(), "{}", gate.table().render());
}
