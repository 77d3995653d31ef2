// ---------------------------------------------------------------------------
// logic.rs   recognition of the release cells from the kit netlist
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use sunode::deck::Bench;
use sunode::liberty::header::Header;
use sunode::logic::{self, CellKind, Edge, InputFunction, PinRole, Sense, Sequential, TimingType};
use sunode::measure::constraint;
use sunode::netlist;
use sunode::spec::Spec;

fn dfrtp_4() -> (
    sunode::graph::Graph,
    sunode::graph::levels::ComponentLevels,
    logic::Cell,
) {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits");
    let path =
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let subckt = netlist::read_file(&path, "sky130_fd_sc_hd__dfrtp_4").unwrap();
    let wells = BTreeMap::from([
        ("VPB".to_string(), "VPWR".to_string()),
        ("VNB".to_string(), "VGND".to_string()),
    ]);
    logic::read_cell(&subckt, &["VPWR".into()], &["VGND".into()], &wells).unwrap()
}

#[test]
fn dfrtp_4_pins() {
    let (_, _, cell) = dfrtp_4();
    let role = |name: &str| {
        cell.pins
            .iter()
            .find(|pin| pin.name == name)
            .unwrap()
            .clone()
    };
    assert_eq!(role("VPWR").role, PinRole::PrimaryPower);
    assert_eq!(role("VGND").role, PinRole::PrimaryGround);
    assert_eq!(role("VPB").role, PinRole::Nwell);
    assert_eq!(role("VNB").role, PinRole::Pwell);
    assert_eq!(role("Q").role, PinRole::Output);
    assert_eq!(role("CLK").function, Some(InputFunction::Clock));
    assert_eq!(role("D").function, Some(InputFunction::Data));
    assert_eq!(role("RESET_B").function, Some(InputFunction::Clear));
    assert_eq!(cell.functions["Q"], logic::STATE);
}

#[test]
fn dfrtp_4_is_a_flip_flop_with_clear() {
    let (graph, levels, cell) = dfrtp_4();
    assert_eq!(levels.components.len(), 1);
    assert_eq!(levels.loops.len(), 2);
    for found in &levels.loops {
        assert_eq!(
            found.nets.len(),
            2,
            "{:?}",
            found
                .nets
                .iter()
                .map(|&n| graph.name(n))
                .collect::<Vec<_>>()
        );
    }
    assert_eq!(
        cell.sequential,
        Sequential {
            kind: CellKind::FlipFlop,
            clock: "CLK".into(),
            open_level: false,
            next_state: "D".into(),
            clear: Some("!RESET_B".into()),
            preset: None,
            output: "Q".into(),
        }
    );
}

#[test]
fn dfrtp_4_arcs() {
    let (_, _, cell) = dfrtp_4();
    let listed: Vec<(
        String,
        String,
        TimingType,
        Option<Sense>,
        Option<String>,
        Vec<Edge>,
    )> = cell
        .arcs
        .iter()
        .map(|arc| {
            (
                arc.related_pin.clone(),
                arc.pin.clone(),
                arc.timing_type,
                arc.sense,
                arc.when.clone(),
                arc.tables.iter().map(|t| t.0).collect(),
            )
        })
        .collect();
    let expected = vec![
        (
            "CLK",
            "Q",
            TimingType::RisingEdge,
            Some(Sense::NonUnate),
            vec![Edge::Rise, Edge::Fall],
        ),
        (
            "RESET_B",
            "Q",
            TimingType::Clear,
            Some(Sense::PositiveUnate),
            vec![Edge::Fall],
        ),
        (
            "CLK",
            "D",
            TimingType::SetupRising,
            None,
            vec![Edge::Rise, Edge::Fall],
        ),
        (
            "CLK",
            "D",
            TimingType::HoldRising,
            None,
            vec![Edge::Rise, Edge::Fall],
        ),
        (
            "CLK",
            "RESET_B",
            TimingType::RecoveryRising,
            None,
            vec![Edge::Rise],
        ),
        (
            "CLK",
            "RESET_B",
            TimingType::RemovalRising,
            None,
            vec![Edge::Rise],
        ),
        (
            "CLK",
            "CLK",
            TimingType::MinPulseWidth,
            None,
            vec![Edge::Rise, Edge::Fall],
        ),
        (
            "RESET_B",
            "RESET_B",
            TimingType::MinPulseWidth,
            None,
            vec![Edge::Fall],
        ),
    ];
    let expected: Vec<_> = expected
        .into_iter()
        .map(|(related, pin, kind, sense, edges)| {
            (
                related.to_string(),
                pin.to_string(),
                kind,
                sense,
                None,
                edges,
            )
        })
        .collect();
    let (mut listed, mut expected) = (listed, expected);
    listed.sort();
    expected.sort();
    assert_eq!(listed, expected);
}

#[test]
fn dfrtp_4_clear_pulse_is_tried_at_both_clock_levels() {
    let (_, _, cell) = dfrtp_4();
    let pulse = cell
        .arcs
        .iter()
        .find(|arc| arc.timing_type == TimingType::MinPulseWidth && arc.pin == "RESET_B")
        .unwrap();
    let levels: Vec<bool> = pulse.tables[0]
        .1
        .iter()
        .map(|vector| vector.start["CLK"])
        .collect();
    assert!(levels.contains(&true) && levels.contains(&false));
}

#[test]
fn recognition_is_the_same_in_reverse_order() {
    let root = std::env::var("PDK_ROOT").unwrap();
    let path =
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let mut subckt = netlist::read_file(&path, "sky130_fd_sc_hd__dfrtp_4").unwrap();
    subckt.devices.reverse();
    let wells = BTreeMap::from([
        ("VPB".to_string(), "VPWR".to_string()),
        ("VNB".to_string(), "VGND".to_string()),
    ]);
    let (_, _, reversed) =
        logic::read_cell(&subckt, &["VPWR".into()], &["VGND".into()], &wells).unwrap();
    let (_, _, forward) = dfrtp_4();
    assert_eq!(reversed.arcs, forward.arcs);
    assert_eq!(reversed.sequential, forward.sequential);
}

#[test]
fn unbiased_well_pin_fails() {
    let root = std::env::var("PDK_ROOT").unwrap();
    let path =
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let subckt = netlist::read_file(&path, "sky130_fd_sc_hd__dfrtp_4").unwrap();
    let wells = BTreeMap::from([("VPB".to_string(), "VPWR".to_string())]);
    let error = logic::read_cell(&subckt, &["VPWR".into()], &["VGND".into()], &wells).unwrap_err();
    assert!(error.to_string().contains("VNB"), "{}", error);
}

#[test]
fn dfrtp_4_removal_is_searched_from_every_history() {
    let (_, _, cell) = dfrtp_4();
    for kind in [TimingType::RemovalRising, TimingType::RecoveryRising] {
        let arc = cell
            .arcs
            .iter()
            .find(|arc| arc.timing_type == kind)
            .unwrap();
        let preambles: Vec<usize> = arc.tables[0]
            .1
            .iter()
            .map(|vector| vector.preamble.len())
            .collect();
        assert_eq!(preambles, vec![0, 1, 4], "{:?}", kind);

        // Q stored at 1, CLK back low, then RESET_B asserted at the start
        let cleared = &arc.tables[0].1[2];
        assert!(cleared.preamble[..3].iter().all(|levels| levels["D"]));
        assert!(cleared.preamble.iter().all(|levels| levels["RESET_B"]));
        assert!(!cleared.preamble[3]["CLK"] && !cleared.start["CLK"]);
        assert!(!cleared.start["RESET_B"] && !cleared.output_before);
    }
}

fn kit_cell(name: &str) -> logic::Cell {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits");
    let path =
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let subckt = netlist::read_file(&path, name).unwrap();
    let wells = BTreeMap::from([
        ("VPB".to_string(), "VPWR".to_string()),
        ("VNB".to_string(), "VGND".to_string()),
    ]);
    logic::read_cell(&subckt, &["VPWR".into()], &["VGND".into()], &wells)
        .unwrap()
        .2
}

fn arc_keys(
    cell: &logic::Cell,
) -> Vec<(String, String, TimingType, Option<Sense>, Option<String>)> {
    let mut keys: Vec<_> = cell
        .arcs
        .iter()
        .map(|arc| {
            (
                arc.related_pin.clone(),
                arc.pin.clone(),
                arc.timing_type,
                arc.sense,
                arc.when.clone(),
            )
        })
        .collect();
    keys.sort();
    keys
}

fn key(
    related: &str,
    pin: &str,
    kind: TimingType,
    sense: Option<Sense>,
    when: Option<&str>,
) -> (String, String, TimingType, Option<Sense>, Option<String>) {
    (
        related.into(),
        pin.into(),
        kind,
        sense,
        when.map(String::from),
    )
}

#[test]
fn sdfxtp_1_is_a_scan_flip_flop_with_two_loops() {
    let cell = kit_cell("sky130_fd_sc_hd__sdfxtp_1");
    assert_eq!(
        cell.sequential,
        Sequential {
            kind: CellKind::FlipFlop,
            clock: "CLK".into(),
            open_level: false,
            next_state: "(D&!SCE) | (SCD&SCE)".into(),
            clear: None,
            preset: None,
            output: "Q".into(),
        }
    );
    let keys = arc_keys(&cell);
    assert!(keys.contains(&key(
        "CLK",
        "D",
        TimingType::SetupRising,
        None,
        Some("!SCE")
    )));
    assert!(keys.contains(&key(
        "CLK",
        "SCD",
        TimingType::HoldRising,
        None,
        Some("SCE")
    )));
    assert!(keys.contains(&key(
        "CLK",
        "SCE",
        TimingType::SetupRising,
        None,
        Some("(D&!SCD) | (!D&SCD)")
    )));
    assert!(keys.contains(&key(
        "CLK",
        "Q",
        TimingType::RisingEdge,
        Some(Sense::NonUnate),
        None
    )));
    // Capturing 1 and capturing 0 through SCE are both searched
    let sce = cell
        .arcs
        .iter()
        .find(|arc| arc.pin == "SCE" && arc.timing_type == TimingType::SetupRising)
        .unwrap();
    for (_, vectors) in &sce.tables {
        assert_eq!(vectors.len(), 2);
    }
}

#[test]
fn edfxtp_1_feeds_its_state_back_through_the_hold_mux() {
    let root = std::env::var("PDK_ROOT").unwrap();
    let path =
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let subckt = netlist::read_file(&path, "sky130_fd_sc_hd__edfxtp_1").unwrap();
    let wells = BTreeMap::from([
        ("VPB".to_string(), "VPWR".to_string()),
        ("VNB".to_string(), "VGND".to_string()),
    ]);
    let (_, levels, cell) =
        logic::read_cell(&subckt, &["VPWR".into()], &["VGND".into()], &wells).unwrap();
    // Three broken edges, two of them on the slave's output net
    assert_eq!(levels.broken.len(), 3);
    assert_eq!(
        cell.sequential,
        Sequential {
            kind: CellKind::FlipFlop,
            clock: "CLK".into(),
            open_level: false,
            next_state: "(D&DE) | (!DE&IQ)".into(),
            clear: None,
            preset: None,
            output: "Q".into(),
        }
    );
    let keys = arc_keys(&cell);
    assert!(keys.contains(&key("CLK", "D", TimingType::SetupRising, None, Some("DE"))));
    assert!(keys.contains(&key("CLK", "DE", TimingType::HoldRising, None, None)));
    // DE's tables hold both stored states, and some passes keep the output
    let de = cell
        .arcs
        .iter()
        .find(|arc| arc.pin == "DE" && arc.timing_type == TimingType::SetupRising)
        .unwrap();
    assert!(de.tables.iter().all(|(_, vectors)| vectors.len() == 2));
}

#[test]
fn dlxtp_1_is_a_transparent_high_latch() {
    let cell = kit_cell("sky130_fd_sc_hd__dlxtp_1");
    assert_eq!(
        cell.sequential,
        Sequential {
            kind: CellKind::Latch,
            clock: "GATE".into(),
            open_level: true,
            next_state: "D".into(),
            clear: None,
            preset: None,
            output: "Q".into(),
        }
    );
    assert_eq!(arc_keys(&cell), {
        let mut expected = vec![
            key(
                "D",
                "Q",
                TimingType::Combinational,
                Some(Sense::PositiveUnate),
                None,
            ),
            key(
                "GATE",
                "Q",
                TimingType::RisingEdge,
                Some(Sense::NonUnate),
                None,
            ),
            key("GATE", "D", TimingType::SetupFalling, None, None),
            key("GATE", "D", TimingType::HoldFalling, None, None),
            key("GATE", "GATE", TimingType::MinPulseWidth, None, None),
        ];
        expected.sort();
        expected
    });
    // A latch hold keeps the captured value, so it has no output edge
    let hold = cell
        .arcs
        .iter()
        .find(|arc| arc.timing_type == TimingType::HoldFalling)
        .unwrap();
    assert!(hold
        .tables
        .iter()
        .all(|(_, vectors)| vectors.iter().all(|vector| vector.output_edge.is_none())));
}

#[test]
fn dlxtn_1_is_open_while_its_enable_is_low() {
    let cell = kit_cell("sky130_fd_sc_hd__dlxtn_1");
    let sequential = &cell.sequential;
    assert_eq!(sequential.kind, CellKind::Latch);
    assert_eq!(
        (sequential.clock.as_str(), sequential.open_level),
        ("GATE_N", false)
    );
    assert_eq!(sequential.clock_condition(), "!GATE_N");

    // Constraint searches run against the enable pin, not its expression
    let spec = Spec::read(Path::new("specs/hd_seq.toml")).unwrap();
    let header = Header::read(&spec.liberty_header(&spec.corner[0]).unwrap()).unwrap();
    let subckt = netlist::read_file(&spec.netlist().unwrap(), &cell.name).unwrap();
    let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
    let searches = constraint::searches(sequential, &cell.arcs, &bench, &header, &spec).unwrap();
    assert!(searches.iter().all(|search| search.related_pin == "GATE_N"));
    assert!(!searches.is_empty());
}

#[test]
fn dlclkp_1_is_a_latch_posedge_clock_gate() {
    let cell = kit_cell("sky130_fd_sc_hd__dlclkp_1");
    assert_eq!(
        cell.sequential,
        Sequential {
            kind: CellKind::ClockGate,
            clock: "CLK".into(),
            open_level: false,
            next_state: "GATE".into(),
            clear: None,
            preset: None,
            output: "GCLK".into(),
        }
    );
    assert_eq!(arc_keys(&cell), {
        let mut expected = vec![
            key(
                "CLK",
                "GCLK",
                TimingType::Combinational,
                Some(Sense::PositiveUnate),
                None,
            ),
            key("CLK", "GATE", TimingType::SetupRising, None, None),
            key("CLK", "GATE", TimingType::HoldRising, None, None),
            key("CLK", "CLK", TimingType::MinPulseWidth, None, None),
        ];
        expected.sort();
        expected
    });
    // Disabling setup passes only when GCLK stays low
    let setup = cell
        .arcs
        .iter()
        .find(|arc| arc.timing_type == TimingType::SetupRising)
        .unwrap();
    let disabling = &setup
        .tables
        .iter()
        .find(|(edge, _)| *edge == Edge::Fall)
        .unwrap()
        .1[0];
    assert_eq!(disabling.output_edge, None);
    assert!(!disabling.output_before);
}

#[test]
fn preset_and_clear_arcs_have_one_edge_each() {
    let preset = kit_cell("sky130_fd_sc_hd__dfstp_2");
    let arc = preset
        .arcs
        .iter()
        .find(|arc| arc.timing_type == TimingType::Preset)
        .unwrap();
    assert_eq!(arc.sense, Some(Sense::NegativeUnate));
    assert_eq!(
        arc.tables.iter().map(|table| table.0).collect::<Vec<_>>(),
        vec![Edge::Rise]
    );
    let (_, _, clear) = dfrtp_4();
    let arc = clear
        .arcs
        .iter()
        .find(|arc| arc.timing_type == TimingType::Clear)
        .unwrap();
    assert_eq!(arc.sense, Some(Sense::PositiveUnate));
    assert_eq!(
        arc.tables.iter().map(|table| table.0).collect::<Vec<_>>(),
        vec![Edge::Fall]
    );
}
