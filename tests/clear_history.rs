// ---------------------------------------------------------------------------
// clear_history.rs   removal after a clear asserted before the edge
// ---------------------------------------------------------------------------

use std::path::Path;

use sunode::deck::{Bench, PREAMBLE_STEP};
use sunode::liberty::header::Header;
use sunode::liberty::reader;
use sunode::logic::{self, Edge, PinLevels, TimingType, Vector};
use sunode::measure::constraint::{Search, SearchDeck};
use sunode::measure::gate::bound;
use sunode::netlist;
use sunode::sim::Pool;
use sunode::spec::Spec;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn levels(clk: bool, d: bool, reset: bool) -> PinLevels {
    [("CLK", clk), ("D", d), ("RESET_B", reset)]
        .into_iter()
        .map(|(pin, level)| (pin.to_string(), level))
        .collect()
}

/// Q holds 1 from a clock pulse with D high and CLK back low, then
/// RESET_B falls and clears it.
fn cleared_from_one() -> Vector {
    Vector {
        preamble: vec![
            levels(true, true, true),
            levels(false, true, true),
            levels(true, true, true),
            levels(false, true, true),
        ],
        start: levels(false, true, false),
        related: "CLK".into(),
        related_edge: Edge::Rise,
        constrained: Some(("RESET_B".into(), Edge::Rise)),
        output: "Q".into(),
        output_edge: None,
        output_before: false,
    }
}

/// Removal in the committed plain sample at `slews` ns, in ns.
fn written_removal(slews: (f64, f64)) -> f64 {
    let library =
        reader::read_file(&root().join("lib/sunode_hd_sample__tt_025C_1v80.lib")).unwrap();
    let cell = library.cells.iter().find(|cell| cell.name == CELL).unwrap();
    let pin = cell.pins.iter().find(|pin| pin.name == "RESET_B").unwrap();
    let timing = pin
        .timing
        .iter()
        .find(|timing| timing.timing_type == TimingType::RemovalRising)
        .expect("the sample holds the removal of RESET_B");
    let table = timing.rise_constraint.as_ref().unwrap();
    table.lookup(slews.0, slews.1)
}

/// Removal searched on the kit netlist at `slews` ns with RESET_B's fall
/// 3 ns before CLK's threshold crossing, in ns.
fn removal_after_clear(slews: (f64, f64)) -> f64 {
    let spec = Spec::read(&root().join("specs/hd_sample.toml")).unwrap();
    let corner = &spec.corner[0];
    let subckt = netlist::read_file(&spec.netlist().unwrap(), CELL).unwrap();
    let (_, _, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
    let arc = cell
        .arcs
        .iter()
        .find(|arc| arc.pin == "RESET_B" && arc.timing_type == TimingType::RemovalRising)
        .unwrap();
    let header = Header::read(&spec.liberty_header(corner).unwrap()).unwrap();
    let bench = Bench::new(&spec, corner, &subckt).unwrap();
    let vector = cleared_from_one();
    let mut deck = SearchDeck::new(
        &cell.sequential,
        arc,
        Edge::Rise,
        &vector,
        &bench,
        &header,
        &spec,
    )
    .unwrap();

    // Every vector held so that the clock edge lies 3 ns after the middle
    // of RESET_B's fall
    let lead = deck.point(slews.0, Some(slews.1)).unwrap().edge_time - deck.base;
    deck.settle = 3e-9 - lead + 0.5 * PREAMBLE_STEP;
    deck.base = deck.stimulus.ready(deck.settle);
    let point = deck.point(slews.0, Some(slews.1)).unwrap();
    let fall = vector.preamble.len() as f64 * deck.settle + 0.5 * PREAMBLE_STEP;
    assert!((point.edge_time - fall - 3e-9).abs() < 1e-15);

    let search = Search::over(&deck, arc, vec![point]).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let pool = Pool::new(folder.path(), 1, &spec.models().unwrap(), &corner.process).unwrap();
    let values = pool.run(vec![search.job.clone()]).remove(0).unwrap();
    search.read(&values).unwrap().values()[0]
}

fn within_bound(slews: (f64, f64)) {
    let direct = removal_after_clear(slews);
    let written = written_removal(slews);
    assert!(
        (written - direct).abs() <= bound(direct),
        "at {:?} ns: written {:.2} ps, direct {:.2} ps, bound {:.2} ps",
        slews,
        written * 1e3,
        direct * 1e3,
        bound(direct) * 1e3
    );
}

#[test]
fn removal_holds_after_a_clear_asserted_3_ns_before_the_clock() {
    // The floating node between X33 and X16 is kicked below ground by
    // RESET_B's fall, and the cell then needs a later release than from
    // the operating point or after a clock pulse under the clear
    within_bound((0.01, 0.01));
}

#[test]
fn removal_holds_after_a_clear_at_a_cell_centre() {
    // CLK 0.9643 ns between 0.4286 and 1.5 ns, RESET_B 0.0225 ns between
    // 0.01 and 0.035 ns
    within_bound((0.5 * (0.428627 + 1.5), 0.5 * (0.01 + 0.0349964)));
}
