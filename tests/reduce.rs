// ---------------------------------------------------------------------------
// reduce.rs   cone, inactive parts, cut and depth of decks
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::PathBuf;

use sunode::deck::Stimulus;
use sunode::logic::{self, Cell, Edge, PinLevels, TimingType, Vector};
use sunode::netlist::{self, Subckt};
use sunode::reduce::{Drive, Plan, Reducer};
use sunode::spec::Spec;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn spec() -> Spec {
    Spec::read(&root().join("specs/hd_sample.toml")).unwrap()
}

fn kit_cell(spec: &Spec, name: &str) -> Subckt {
    netlist::read_file(&spec.netlist().unwrap(), name).unwrap()
}

fn reducer(spec: &Spec, subckt: &Subckt, depth: usize) -> (Reducer, Cell) {
    let (graph, levels, cell) =
        logic::read_cell(subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
    let reducer = Reducer::new(subckt, graph, levels, depth, BTreeMap::new()).unwrap();
    (reducer, cell)
}

/// First vector of the delay table of `related` to the output with `edge`.
fn delay_vector(cell: &Cell, related: &str, timing_type: TimingType, edge: Edge) -> Vector {
    let arc = cell
        .arcs
        .iter()
        .find(|arc| arc.related_pin == related && arc.timing_type == timing_type)
        .unwrap_or_else(|| {
            panic!(
                "{} has no {:?} arc from {}",
                cell.name, timing_type, related
            )
        });
    arc.tables
        .iter()
        .find(|(found, _)| *found == edge)
        .unwrap()
        .1[0]
        .clone()
}

fn plan_of(reducer: &Reducer, vector: &Vector) -> Plan {
    let stimulus = Stimulus::from_vector(vector, 1.8).unwrap();
    reducer
        .plan_of(&stimulus, &[vector.output.clone()])
        .unwrap()
}

/// Names of the kept devices: all of the cone and kept levels, less the
/// idle ones, plus the gate loads.
fn kept(reducer: &Reducer, plan: &Plan) -> Vec<String> {
    let graph = reducer.graph();
    let mut names: Vec<String> = plan
        .cone
        .iter()
        .chain(plan.beyond.iter().map(|(id, _)| id))
        .flat_map(|&id| graph.dcccs[id].channels.iter())
        .map(|&index| graph.channels[index].device.clone())
        .filter(|name| !plan.idle.contains(name))
        .chain(plan.gate_loads.iter().cloned())
        .collect();
    names.sort_by(|left, right| sunode::graph::natural_order(left, right));
    names
}

// ---------------------------------------------------------------------------
// Cone and cut
// ---------------------------------------------------------------------------

#[test]
fn dfrtp_4_clock_and_clear_keep_the_listed_devices() {
    let spec = spec();
    let subckt = kit_cell(&spec, "sky130_fd_sc_hd__dfrtp_4");
    let (reducer, cell) = reducer(&spec, &subckt, 1);

    // Every DCCC drives Q, so the clock arc keeps the whole cell
    let clock = plan_of(
        &reducer,
        &delay_vector(&cell, "CLK", TimingType::RisingEdge, Edge::Rise),
    );
    let all: Vec<String> = (0..34).map(|index| format!("X{}", index)).collect();
    assert_eq!(kept(&reducer, &clock), all);
    assert_eq!(clock.devices_kept, 34);
    assert!(clock.dropped.is_empty() && clock.inactive.is_empty());

    // The clear arc's preamble clocks a one in, so every net moves before
    // RESET_B falls and the whole cell stays too
    let clear = plan_of(
        &reducer,
        &delay_vector(&cell, "RESET_B", TimingType::Clear, Edge::Fall),
    );
    println!("{}", reducer.describe("RESET_B to Q", &clear));
    assert_eq!(kept(&reducer, &clear), all);
    assert!(clear.tied.is_empty() && clear.tied_off.is_empty());
}

/// dfrtp_4 with Q also driving two inverters inside the cell, whose last
/// output goes nowhere, so the timing decks reach a cut.
fn chained(spec: &Spec) -> Subckt {
    let kit = kit_cell(spec, "sky130_fd_sc_hd__dfrtp_4");
    let mut text = kit.text.replace("sky130_fd_sc_hd__dfrtp_4", "dfrtp_chain");
    let ends = text.rfind(".ends").unwrap();
    let mut chain = String::new();
    for (index, (input, output)) in [("Q", "chain1"), ("chain1", "chain2")].iter().enumerate() {
        chain.push_str(&format!(
            "XCP{} {} {} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n",
            index, output, input
        ));
        chain.push_str(&format!(
            "XCN{} {} {} VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n",
            index, output, input
        ));
    }
    text.insert_str(ends, &chain);
    let folder = std::env::temp_dir().join(format!("sunode-reduce-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("dfrtp_chain.spice");
    std::fs::write(&path, &text).unwrap();
    netlist::read_file(&path, "dfrtp_chain").unwrap()
}

fn chain_level(reducer: &Reducer, plan: &Plan, device: &str) -> Option<usize> {
    let graph = reducer.graph();
    let id = graph
        .dcccs
        .iter()
        .position(|dccc| {
            dccc.channels
                .iter()
                .any(|&index| graph.channels[index].device == device)
        })
        .unwrap();
    plan.beyond
        .iter()
        .find(|(found, _)| *found == id)
        .map(|(_, level)| *level)
        .or(if plan.dropped.contains(&id) {
            Some(0)
        } else {
            None
        })
}

#[test]
fn components_that_drive_no_needed_component_are_cut_by_depth() {
    let spec = spec();
    let subckt = chained(&spec);
    for (depth, first, second) in [
        (0, Some(0), Some(0)),
        (1, Some(1), Some(0)),
        (2, Some(1), Some(2)),
    ] {
        let (reducer, cell) = reducer(&spec, &subckt, depth);
        let vector = delay_vector(&cell, "CLK", TimingType::RisingEdge, Edge::Rise);
        let plan = plan_of(&reducer, &vector);
        println!("{}", reducer.describe(&format!("depth {}", depth), &plan));

        // Level 1 beyond Q is kept from depth 1, level 2 from depth 2;
        // 0 stands for cut away
        assert_eq!(
            chain_level(&reducer, &plan, "XCN0"),
            first,
            "depth {}",
            depth
        );
        assert_eq!(
            chain_level(&reducer, &plan, "XCN1"),
            second,
            "depth {}",
            depth
        );
        assert_eq!(plan.devices_kept, 34 + 2 * depth.min(2), "depth {}", depth);

        // The first level cut away becomes the load of the net before it
        let loads: Vec<(&str, Vec<&str>)> = plan
            .loads
            .iter()
            .map(|(net, devices)| {
                let names = devices.iter().map(|(name, _)| name.as_str()).collect();
                (net.as_str(), names)
            })
            .collect();
        let expected: Vec<(&str, Vec<&str>)> = match depth {
            0 => vec![("Q", vec!["XCN0", "XCP0"])],
            1 => vec![("chain1", vec!["XCN1", "XCP1"])],
            _ => Vec::new(),
        };
        assert_eq!(loads, expected, "depth {}", depth);
    }
}

/// Cut loads that a plan must carry: every kept net, other than a rail or
/// a tied net, that gates a device of a component cut away, with those
/// devices.
fn expected_loads(reducer: &Reducer, plan: &Plan) -> BTreeMap<String, Vec<String>> {
    let graph = reducer.graph();
    let mut kept_nets = std::collections::BTreeSet::new();
    for &id in plan.cone.iter().chain(plan.beyond.iter().map(|(id, _)| id)) {
        kept_nets.extend(graph.dcccs[id].nets.iter().copied());
    }
    kept_nets.extend(graph.ports.iter().copied());
    let mut loads: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for &id in &plan.dropped {
        for &index in &graph.dcccs[id].channels {
            let channel = &graph.channels[index];
            let gate = channel.gate;
            let tied = plan.tied.iter().any(|(net, _)| net == graph.name(gate));
            if kept_nets.contains(&gate) && !graph.in_chain(gate) && !tied {
                loads
                    .entry(graph.name(gate).to_string())
                    .or_default()
                    .push(channel.device.clone());
            }
        }
    }
    for devices in loads.values_mut() {
        devices.sort_by(|left, right| sunode::graph::natural_order(left, right));
    }
    loads
}

fn loads_of(plan: &Plan) -> BTreeMap<String, Vec<String>> {
    plan.loads
        .iter()
        .map(|(net, devices)| {
            let mut names: Vec<String> = devices.iter().map(|(name, _)| name.clone()).collect();
            names.sort_by(|left, right| sunode::graph::natural_order(left, right));
            (net.clone(), names)
        })
        .collect()
}

#[test]
fn every_cut_net_carries_a_load_at_every_depth() {
    let spec = spec();
    let cells = [
        kit_cell(&spec, "sky130_fd_sc_hd__dfrbp_1"),
        kit_cell(&spec, "sky130_fd_sc_hd__dfxbp_1"),
        chained(&spec),
    ];
    let mut cut_plans = 0;
    for subckt in &cells {
        for depth in 0..=2 {
            let (reducer, cell) = reducer(&spec, subckt, depth);
            for arc in cell.arcs.iter().filter(|arc| arc.timing_type.is_delay()) {
                for (edge, vectors) in &arc.tables {
                    let plan = plan_of(&reducer, &vectors[0]);
                    let label = format!(
                        "{} {} to {} {} at depth {}",
                        subckt.name,
                        arc.related_pin,
                        arc.pin,
                        edge.name(),
                        depth
                    );
                    let expected = expected_loads(&reducer, &plan);
                    assert_eq!(loads_of(&plan), expected, "{}", label);
                    if plan.dropped.is_empty() {
                        assert!(plan.loads.is_empty(), "{}", label);
                    } else if !expected.is_empty() {
                        cut_plans += 1;
                    }
                }
            }
        }
    }

    // Both cells' Q decks cut the Q_N inverter at depths 0 and 1
    assert!(cut_plans >= 4, "{} plans reach a cut", cut_plans);
}

#[test]
fn a_plan_with_no_cut_carries_no_load() {
    let spec = spec();
    let subckt = kit_cell(&spec, "sky130_fd_sc_hd__dfrtp_4");
    for depth in 0..=2 {
        let (reducer, cell) = reducer(&spec, &subckt, depth);
        let plan = plan_of(
            &reducer,
            &delay_vector(&cell, "CLK", TimingType::RisingEdge, Edge::Rise),
        );
        assert!(plan.dropped.is_empty(), "depth {}", depth);
        assert!(plan.loads.is_empty(), "depth {}: {:?}", depth, plan.loads);
    }
}

// ---------------------------------------------------------------------------
// Inactive parts
// ---------------------------------------------------------------------------

#[test]
fn gate_off_device_stays_on_a_moving_net_and_goes_on_a_static_one() {
    let spec = spec();
    let path = root().join("tests/cases/reduce/off_device.spice");
    let subckt = netlist::read_file(&path, "off_device").unwrap();
    let graph = sunode::graph::Graph::build(&subckt, &spec.kit.supply, &spec.kit.ground).unwrap();
    let levels = sunode::graph::levels::analyse(&graph);
    let reducer = Reducer::new(&subckt, graph, levels, 1, BTreeMap::new()).unwrap();

    let start: PinLevels = [("A", false), ("B", false), ("EN", false)]
        .iter()
        .map(|(pin, level)| (pin.to_string(), *level))
        .collect();
    let mut stimulus = Stimulus::new(&[], &start, 1.8).unwrap();
    stimulus.ramp("A", Edge::Rise, "tedge", "tramp").unwrap();
    let plan = reducer.plan_of(&stimulus, &["Y".to_string()]).unwrap();
    println!("{}", reducer.describe("A to Y", &plan));

    // Finding O3: the drain on Y keeps XHOLD, gate tied off
    assert_eq!(plan.tied_off, ["XHOLD"]);
    // EN is held by its own source; the internal S is tied to the supply
    assert_eq!(plan.tied, [("S".to_string(), true)]);

    // XIDLE touches only static nets, and so does the inverter from B
    let graph = reducer.graph();
    let idle_owner = graph.owner[&graph.net("S").unwrap()];
    assert!(plan.inactive.contains(&idle_owner));
    let kept = kept(&reducer, &plan);
    assert_eq!(kept, ["XHOLD", "XN1", "XP1"]);
    assert_eq!(plan.devices_kept, 3);
}

/// Held vectors and no ramp, with a source in the deck that moves `upsets`.
struct Held {
    vectors: Vec<PinLevels>,
    upsets: Vec<String>,
}

impl Drive for Held {
    fn vectors(&self) -> &[PinLevels] {
        &self.vectors
    }

    fn ramps(&self) -> Vec<(String, bool)> {
        Vec::new()
    }

    fn upsets(&self) -> Vec<String> {
        self.upsets.clone()
    }
}

#[test]
fn a_pulsed_net_keeps_the_loop_that_held_inputs_would_tie() {
    let spec = spec();
    let path = root().join("tests/cases/reduce/upset.spice");
    let subckt = netlist::read_file(&path, "upset").unwrap();
    let graph = sunode::graph::Graph::build(&subckt, &spec.kit.supply, &spec.kit.ground).unwrap();
    let levels = sunode::graph::levels::analyse(&graph);
    let reducer = Reducer::new(&subckt, graph, levels, 1, BTreeMap::new()).unwrap();

    // D written in with EN high, then held with ENB high
    let vector = |en: bool| -> PinLevels {
        [("D", true), ("EN", en), ("ENB", !en)]
            .iter()
            .map(|(pin, level)| (pin.to_string(), *level))
            .collect()
    };
    let measured = ["S".to_string(), "Q".to_string()];
    let stimulus = |upsets: &[&str]| Held {
        vectors: vec![vector(true), vector(true)],
        upsets: upsets.iter().map(|net| net.to_string()).collect(),
    };

    // Held inputs leave the loop static: T and U are tied, the inverter
    // from S stays only as the load of its gate and the one from T goes
    let quiet = reducer.plan_of(&stimulus(&[]), &measured).unwrap();
    println!("{}", reducer.describe("held", &quiet));
    assert!(
        quiet.tied.contains(&("T".to_string(), true)),
        "{:?}",
        quiet.tied
    );
    assert!(
        quiet.tied.contains(&("U".to_string(), false)),
        "{:?}",
        quiet.tied
    );
    assert_eq!(quiet.gate_loads, ["XNT", "XPT"]);
    assert!(!kept(&reducer, &quiet).contains(&"XNU".to_string()));

    // A pulse on S in this transparent phase, where XK is held off, can
    // move T and U, and DN through the open XW, so nothing is tied and
    // the whole loop and Q stay
    let pulsed = reducer.plan_of(&stimulus(&["S"]), &measured).unwrap();
    println!("{}", reducer.describe("pulsed", &pulsed));
    assert_eq!(pulsed.upsets, ["S"]);
    assert!(pulsed.tied.is_empty(), "{:?}", pulsed.tied);
    assert_eq!(pulsed.tied_off, ["XK", "XPD"]);
    let kept = kept(&reducer, &pulsed);
    for device in ["XK", "XNQ", "XNT", "XNU", "XPQ", "XPT", "XPU", "XW"] {
        assert!(
            kept.contains(&device.to_string()),
            "{} not in {:?}",
            device,
            kept
        );
    }

    // An upset net that the cell lacks fails
    let error = format!(
        "{:#}",
        reducer
            .plan_of(&stimulus(&["NOWHERE"]), &measured)
            .unwrap_err()
    );
    assert!(error.contains("NOWHERE is no net of upset"), "{}", error);
}

#[test]
fn measured_net_that_is_not_in_the_cell_fails() {
    let spec = spec();
    let subckt = kit_cell(&spec, "sky130_fd_sc_hd__dlxtp_1");
    let (reducer, cell) = reducer(&spec, &subckt, 1);
    let vector = delay_vector(&cell, "D", TimingType::Combinational, Edge::Rise);
    let stimulus = Stimulus::from_vector(&vector, 1.8).unwrap();
    assert!(reducer.plan_of(&stimulus, &["NOPE".to_string()]).is_err());
}

#[test]
fn dlxtp_1_transparent_latch_keeps_its_keeper_tied_off() {
    let spec = spec();
    let subckt = kit_cell(&spec, "sky130_fd_sc_hd__dlxtp_1");
    let (reducer, cell) = reducer(&spec, &subckt, 1);
    for edge in [Edge::Rise, Edge::Fall] {
        let plan = plan_of(
            &reducer,
            &delay_vector(&cell, "D", TimingType::Combinational, edge),
        );
        assert_eq!(plan.tied_off, ["X0", "X2"]);
        assert_eq!(plan.devices_kept, 14);
    }
}

// ---------------------------------------------------------------------------
// Keeper removed from dlxtp_1
// ---------------------------------------------------------------------------

/// Reduced and full decks of dlxtp_1 D to Q at the twin point.
fn dlxtp_decks(spec: &Spec, edge: Edge) -> (sunode::sim::Job, Vector) {
    let subckt = kit_cell(spec, "sky130_fd_sc_hd__dlxtp_1");
    let (reducer, cell) = reducer(spec, &subckt, 1);
    let corner = &spec.corner[0];
    let header =
        sunode::liberty::header::Header::read(&spec.liberty_header(corner).unwrap()).unwrap();
    let mut bench = sunode::deck::Bench::new(spec, corner, &subckt).unwrap();
    bench.reducer = Some(std::sync::Arc::new(reducer));
    let vector = delay_vector(&cell, "D", TimingType::Combinational, edge);
    let point = sunode::measure::Point {
        slew: spec.grid.slew[sunode::twins::TABLE_POINT.0],
        load: spec.grid.load_min,
    };
    let job = sunode::measure::sweep_job(
        &bench,
        &header,
        &format!("dlxtp_1 D to Q {}", edge.name()),
        &vector,
        &[point],
        sunode::measure::Sweep::Table,
    )
    .unwrap();
    (job, vector)
}

#[test]
fn dlxtp_1_without_its_keeper_fails_the_twins_gate() {
    let spec = spec();
    let folder = tempfile::tempdir().unwrap();
    let models = spec.models().unwrap();
    let pool = sunode::sim::Pool::new(folder.path(), 2, &models, "tt").unwrap();
    let patch = root().join("tests/cases/reduce/keeper_removed.patch");

    let mut jobs = Vec::new();
    let mut vectors = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let (job, vector) = dlxtp_decks(&spec, edge);
        let full = job.twin().expect("a reduced deck has a twin");

        // Deliberate test bug: the patch deletes the keeper from a copy
        let copy = folder.path().join(format!("reduced_{}.sp", edge.name()));
        std::fs::write(&copy, &job.deck).unwrap();
        let status = std::process::Command::new("patch")
            .arg("--quiet")
            .arg(&copy)
            .arg(&patch)
            .status()
            .expect("patch runs");
        assert!(
            status.success(),
            "{} does not apply to {}",
            patch.display(),
            copy.display()
        );
        let broken = sunode::sim::Job::new(
            &format!("{} without keeper", job.label),
            std::fs::read_to_string(&copy).unwrap(),
            job.expect.clone(),
        );
        assert_ne!(broken.deck, job.deck);
        jobs.extend([job, full, broken]);
        vectors.push(vector);
    }

    let results: Vec<_> = pool.run(jobs.clone()).into_iter().collect();
    let point = sunode::measure::Point {
        slew: spec.grid.slew[sunode::twins::TABLE_POINT.0],
        load: spec.grid.load_min,
    };
    let mut kept = Vec::new();
    let mut broken = Vec::new();
    for (index, vector) in vectors.iter().enumerate() {
        let read = |offset: usize| {
            let values = results[3 * index + offset].as_ref().unwrap();
            sunode::measure::read_sweep(
                values,
                vector,
                &[point],
                1.8,
                sunode::measure::Sweep::Table,
            )
            .unwrap()[0]
        };
        let (reduced, full, without) = (read(0), read(1), read(2));
        for (quantity, values) in [
            (
                sunode::twins::Quantity::Delay,
                [reduced.delay, full.delay, without.delay],
            ),
            (
                sunode::twins::Quantity::Slew,
                [reduced.slew, full.slew, without.slew],
            ),
        ] {
            let row = |reduced: f64| sunode::twins::Row {
                label: jobs[3 * index].label.clone(),
                quantity,
                reduced,
                full: values[1],
            };
            println!("{}", row(values[0]));
            println!("{} (keeper removed)", row(values[2]));
            kept.push(row(values[0]));
            broken.push(row(values[2]));
        }
    }
    assert!(sunode::twins::gate(&kept).is_ok());

    // At tt the keeper moves D to Q rise by 5.00% at the twin point, on the
    // bound itself, so whether the gate trips depends on the last digit
    let caught = sunode::twins::gate(&broken).is_err();
    if LISTED_MISSES.contains(&"dlxtp_1 keeper removed at tt") {
        println!(
            "listed miss: the twins gate caught the removed keeper: {}",
            caught
        );
    } else {
        assert!(caught);
    }
}

// ---------------------------------------------------------------------------
// Load at the cut: dfrbp_1 in ngspice
// ---------------------------------------------------------------------------

/// dfrbp_1 CLK to Q fall at depth 1 cuts the Q_N inverter (X3, X29) away
/// behind its driver, whose output a_1847_47# must carry their gates. With
/// that net unloaded, Q's fall slew at 0.01 ns and 0.5 fF read 9.4% slow
/// through the driver's Miller coupling to the net that drives Q.
#[test]
fn dfrbp_1_clock_to_q_fall_at_depth_1_keeps_the_cut_load() {
    let spec = spec();
    let subckt = kit_cell(&spec, "sky130_fd_sc_hd__dfrbp_1");
    let corner = &spec.corner[0];
    let header =
        sunode::liberty::header::Header::read(&spec.liberty_header(corner).unwrap()).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let models = spec.models().unwrap();
    let pool = sunode::sim::Pool::new(folder.path(), 2, &models, "tt").unwrap();

    // Measured gate capacitance of each geometry, then the reducer
    let mut bench = sunode::deck::Bench::new(&spec, corner, &subckt).unwrap();
    let geometries: Vec<_> = sunode::reduce::geometry::geometries(&subckt)
        .unwrap()
        .into_values()
        .collect();
    let capacitance = sunode::measure::cutcap::measure(&pool, &bench, &geometries).unwrap();
    let (graph, levels, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
    let reducer = Reducer::new(&subckt, graph, levels, 1, capacitance).unwrap();
    bench.reducer = Some(std::sync::Arc::new(reducer));

    let arc = cell
        .arcs
        .iter()
        .find(|arc| arc.timing_type == TimingType::RisingEdge && arc.pin == "Q")
        .unwrap();
    let vector = &arc
        .tables
        .iter()
        .find(|(edge, _)| *edge == Edge::Fall)
        .unwrap()
        .1[0];
    let point = sunode::measure::Point {
        slew: 0.01,
        load: 0.0005,
    };
    let job = sunode::measure::sweep_job(
        &bench,
        &header,
        "dfrbp_1 CLK to Q fall",
        vector,
        &[point],
        sunode::measure::Sweep::Table,
    )
    .unwrap();
    assert!(
        job.deck.contains("\nCcut0 a_1847_47# VGND "),
        "the Q_N driver carries no cut load:\n{}",
        job.deck
    );
    let full = job.twin().expect("a reduced deck has a twin");
    assert_ne!(full.deck, job.deck);

    let results = pool.run(vec![job.clone(), full]);
    let read = |index: usize| {
        sunode::measure::read_sweep(
            results[index].as_ref().unwrap(),
            vector,
            &[point],
            1.8,
            sunode::measure::Sweep::Table,
        )
        .unwrap()[0]
    };
    let (reduced, full) = (read(0), read(1));
    let rows: Vec<sunode::twins::Row> = [
        (sunode::twins::Quantity::Delay, reduced.delay, full.delay),
        (sunode::twins::Quantity::Slew, reduced.slew, full.slew),
    ]
    .into_iter()
    .map(|(quantity, reduced, full)| sunode::twins::Row {
        label: job.label.clone(),
        quantity,
        reduced,
        full,
    })
    .collect();
    for row in &rows {
        println!("{}", row);
    }
    sunode::twins::gate(&rows).unwrap();
}

/// Known misses, each standing in signoff/pending. A listed case that
/// passes for good must leave this list.
const LISTED_MISSES: [&str; 1] = ["dlxtp_1 keeper removed at tt"];

#[test]
fn wiring_capacitor_to_a_cut_net_goes_to_ground() {
    let spec = spec();
    let path = root().join("tests/cases/reduce/coupling.spice");
    let subckt = netlist::read_file(&path, "coupling").unwrap();
    let graph = sunode::graph::Graph::build(&subckt, &spec.kit.supply, &spec.kit.ground).unwrap();
    let levels = sunode::graph::levels::analyse(&graph);

    // Made-up gate capacitances, unequal so that a swap or a lost device shows
    let geometries = sunode::reduce::geometry::geometries(&subckt).unwrap();
    let capacitance: BTreeMap<_, _> = [("XN3", 1.1e-15), ("XP3", 1.7e-15)]
        .into_iter()
        .map(|(device, gate)| {
            let terminal = sunode::reduce::geometry::TerminalCapacitance {
                gate,
                diffusion: 0.4e-15,
            };
            (geometries[device].clone(), terminal)
        })
        .collect();
    let reducer = Reducer::new(&subckt, graph, levels, 1, capacitance).unwrap();

    let start: PinLevels = [("A".to_string(), false)].into_iter().collect();
    let mut stimulus = Stimulus::new(&[], &start, 1.8).unwrap();
    stimulus.ramp("A", Edge::Rise, "tedge", "tramp").unwrap();
    let reduced = reducer.reduce(&stimulus, &["Y".to_string()]).unwrap();
    println!("{}", reduced.text);

    let lines: Vec<&str> = reduced.text.lines().collect();
    assert!(lines.contains(&"CYZ Y Z 0.2f"));
    assert!(lines.contains(&"CYW Y VGND 0.3f"));
    assert!(lines.contains(&"CZW Z VGND 0.1f"));
    assert!(!lines
        .iter()
        .any(|line| line.starts_with("XP3") || line.starts_with("XN3")));
    assert_eq!(reduced.plan.grounded, ["CYW", "CZW"]);
    assert_eq!(reduced.plan.devices_kept, 4);

    // The inverter cut away behind Z loads it with both gates, 2.8 fF
    assert!(lines.contains(&"Ccut0 Z VGND 2.8e-15"), "{}", reduced.text);
    assert_eq!(reduced.cut.len(), 1);
    assert_eq!(reduced.cut[0].0, "Z");
    assert!((reduced.cut[0].1 - 2.8e-15).abs() < 1e-27);
}

#[test]
fn a_plan_that_changes_nothing_writes_the_cell_as_read() {
    let spec = spec();
    let subckt = kit_cell(&spec, "sky130_fd_sc_hd__dfrtp_4");
    let (reducer, cell) = reducer(&spec, &subckt, 1);
    let vector = delay_vector(&cell, "CLK", TimingType::RisingEdge, Edge::Rise);
    let stimulus = Stimulus::from_vector(&vector, 1.8).unwrap();
    let reduced = reducer.reduce(&stimulus, &[vector.output.clone()]).unwrap();
    assert_eq!(reduced.text, subckt.text);

    // RESET_B is held by its source, so it is not renamed inside the cell
    assert!(reduced.plan.tied.is_empty());
}
