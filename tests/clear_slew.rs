// ---------------------------------------------------------------------------
// clear_slew.rs   dfrtp_4 clear slew between slew points
// ---------------------------------------------------------------------------
//
// The largest fall slew of Q over the clear arc's four side states is not
// monotonic in RESET_B's slew: with CLK high it falls from 0.28 to 0.65 ns,
// with CLK low it rises. The written table at the centre of that interval
// is checked here against direct runs on the kit netlist at a small load.

use std::path::Path;

use sunode::deck::Bench;
use sunode::liberty::header::Header;
use sunode::liberty::reader;
use sunode::logic::{self, Edge, TimingType};
use sunode::measure::gate::bound;
use sunode::measure::{self, Point, Sweep};
use sunode::netlist;
use sunode::sim::Pool;
use sunode::spec::Spec;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// fall_transition of RESET_B to Q in the committed plain sample at
/// `point`, in ns.
fn written_slew(point: Point) -> f64 {
    let library =
        reader::read_file(&root().join("lib/sunode_hd_sample__tt_025C_1v80.lib")).unwrap();
    let cell = library.cells.iter().find(|cell| cell.name == CELL).unwrap();
    let pin = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
    let timing = pin
        .timing
        .iter()
        .find(|timing| timing.timing_type == TimingType::Clear)
        .expect("the sample holds the clear arc");
    timing
        .fall_transition
        .as_ref()
        .unwrap()
        .lookup(point.slew, point.load)
}

/// The largest fall slew of Q over the clear arc's side states on the kit
/// netlist at `point`, in ns, with the number of side states run.
fn direct_slew(point: Point) -> (f64, usize) {
    let spec = Spec::read(&root().join("specs/hd_sample.toml")).unwrap();
    let corner = &spec.corner[0];
    let subckt = netlist::read_file(&spec.netlist().unwrap(), CELL).unwrap();
    let (_, _, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
    let arc = cell
        .arcs
        .iter()
        .find(|arc| arc.related_pin == "RESET_B" && arc.timing_type == TimingType::Clear)
        .unwrap();
    let vectors = &arc
        .tables
        .iter()
        .find(|(edge, _)| *edge == Edge::Fall)
        .unwrap()
        .1;
    let header = Header::read(&spec.liberty_header(corner).unwrap()).unwrap();
    let bench = Bench::new(&spec, corner, &subckt).unwrap();
    let jobs = vectors
        .iter()
        .enumerate()
        .map(|(index, vector)| {
            measure::sweep_job(
                &bench,
                &header,
                &format!("clear slew side state {}", index),
                vector,
                &[point],
                Sweep::Table,
            )
            .unwrap()
        })
        .collect();
    let folder = tempfile::tempdir().unwrap();
    let pool = Pool::new(folder.path(), 1, &spec.models().unwrap(), &corner.process).unwrap();
    let mut largest = f64::NEG_INFINITY;
    for (vector, result) in vectors.iter().zip(pool.run(jobs)) {
        let measured =
            measure::read_sweep(&result.unwrap(), vector, &[point], bench.vdd, Sweep::Table)
                .unwrap();
        largest = largest.max(measured[0].slew);
    }
    (largest, vectors.len())
}

fn within_bound(point: Point) {
    let (direct, states) = direct_slew(point);
    assert_eq!(states, 4, "CLK and D low and high");
    let written = written_slew(point);
    assert!(
        (written - direct).abs() <= bound(direct),
        "at {:?}: written {:.2} ps, direct {:.2} ps, bound {:.2} ps",
        point,
        written * 1e3,
        direct * 1e3,
        bound(direct) * 1e3
    );
}

// RESET_B 0.4665 ns lies between the slews 0.282311 and 0.650743 ns

#[test]
fn clear_slew_holds_between_slew_points_at_the_smallest_load() {
    within_bound(Point {
        slew: 0.5 * (0.282311 + 0.650743),
        load: 0.0005,
    });
}

#[test]
fn clear_slew_holds_at_a_cell_centre() {
    within_bound(Point {
        slew: 0.5 * (0.282311 + 0.650743),
        load: 0.5 * (0.0005 + 0.0016147),
    });
}
