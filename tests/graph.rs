// ---------------------------------------------------------------------------
// graph.rs   DCCC decomposition, levels and loops
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use sunode::graph::{levels, Graph};
use sunode::netlist::{self, Subckt};

fn case(name: &str, cell: &str) -> Subckt {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/graph")
        .join(name);
    netlist::read_file(&path, cell).unwrap()
}

fn kit_netlist() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
}

fn build(subckt: &Subckt) -> Graph {
    Graph::build(subckt, &["VPWR".into()], &["VGND".into()]).unwrap()
}

fn names(graph: &Graph, nets: &[usize]) -> Vec<String> {
    let mut names: Vec<String> = nets
        .iter()
        .map(|&net| graph.name(net).to_string())
        .collect();
    names.sort();
    names
}

#[test]
fn buffer_has_two_components() {
    let graph = build(&case("buffer.spice", "buffer"));
    assert_eq!(graph.dcccs.len(), 2);
    let found = levels::analyse(&graph);
    assert!(found.broken.is_empty());
    assert_eq!(found.level, vec![1, 2]);
}

#[test]
fn switch_has_three_components() {
    let graph = build(&case("switch.spice", "switch"));
    assert_eq!(graph.dcccs.len(), 3);
    let switch = graph.owner[&graph.net("y").unwrap()];
    assert_eq!(graph.dcccs[switch].channels.len(), 2);
    assert_eq!(names(&graph, &graph.dcccs[switch].nets), vec!["A", "y"]);
}

#[test]
fn resistor_joins_supply_nets_into_one_chain() {
    let graph = build(&case("supply_resistor.spice", "supply_resistor"));
    assert_eq!(graph.supply.len(), 2);
    assert!(graph.supply.contains(&graph.net("vpwr_local").unwrap()));
    assert_eq!(graph.dcccs.len(), 1);
}

#[test]
fn latch_has_one_loop() {
    let graph = build(&case("latch.spice", "latch"));
    let found = levels::analyse(&graph);
    assert_eq!(found.components.len(), 1);
    assert_eq!(found.broken.len(), 1);
    assert_eq!(found.loops.len(), 1);
    assert_eq!(names(&graph, &found.loops[0].nets), vec!["s", "sb"]);
    assert_eq!(names(&graph, &found.broken[0].nets), vec!["sb"]);
}

#[test]
fn missing_supply_net_fails() {
    let subckt = case("buffer.spice", "buffer");
    let error = Graph::build(&subckt, &["VDD".into()], &["VGND".into()]).unwrap_err();
    assert!(error.to_string().contains("VDD"));
}

#[test]
fn dfrtp_4_is_one_component_with_two_loops() {
    let subckt = netlist::read_file(&kit_netlist(), "sky130_fd_sc_hd__dfrtp_4").unwrap();
    let graph = build(&subckt);
    let found = levels::analyse(&graph);
    assert_eq!(graph.dcccs.len(), 6);
    assert_eq!(found.components.len(), 1);
    assert_eq!(found.components[0].len(), 3);
    assert_eq!(found.loops.len(), 2);
    let loops: Vec<Vec<String>> = found
        .loops
        .iter()
        .map(|found| names(&graph, &found.nets))
        .collect();
    assert!(
        loops.contains(&vec!["a_543_47#".to_string(), "a_761_289#".to_string()]),
        "{:?}",
        loops
    );
    assert!(
        loops.contains(&vec!["a_1108_47#".to_string(), "a_1283_21#".to_string()]),
        "{:?}",
        loops
    );
    let broken: Vec<Vec<String>> = found
        .broken
        .iter()
        .map(|edge| names(&graph, &edge.nets))
        .collect();
    assert_eq!(
        broken,
        vec![
            vec!["a_761_289#".to_string()],
            vec!["a_1283_21#".to_string()]
        ]
    );
}

#[test]
fn dfrtp_4_reads_the_same_in_reverse_order() {
    let forward = netlist::read_file(&kit_netlist(), "sky130_fd_sc_hd__dfrtp_4").unwrap();
    let mut reverse = forward.clone();
    reverse.devices.reverse();
    let (first, second) = (build(&forward), build(&reverse));
    let (a, b) = (levels::analyse(&first), levels::analyse(&second));
    let view = |graph: &Graph, found: &levels::ComponentLevels| {
        let broken: Vec<Vec<String>> = found
            .broken
            .iter()
            .map(|edge| names(graph, &edge.nets))
            .collect();
        let levels: Vec<(Vec<String>, usize)> = graph
            .dcccs
            .iter()
            .zip(&found.level)
            .map(|(dccc, level)| (names(graph, &dccc.nets), *level))
            .collect();
        (broken, levels)
    };
    assert_eq!(view(&first, &a), view(&second, &b));
    assert_eq!(
        view(&first, &a),
        view(&build(&forward), &levels::analyse(&build(&forward)))
    );
}

#[test]
fn dfrtp_4_reads_the_same_under_renamed_devices() {
    let forward = netlist::read_file(&kit_netlist(), "sky130_fd_sc_hd__dfrtp_4").unwrap();
    let view = |subckt: &Subckt| {
        let graph = build(subckt);
        let found = levels::analyse(&graph);
        let broken: Vec<Vec<String>> = found
            .broken
            .iter()
            .map(|edge| names(&graph, &edge.nets))
            .collect();
        let mut levels: Vec<(Vec<String>, usize)> = graph
            .dcccs
            .iter()
            .zip(&found.level)
            .map(|(dccc, level)| (names(&graph, &dccc.nets), *level))
            .collect();
        levels.sort();
        (broken, levels)
    };
    let reference = view(&forward);

    // Fixed-seed shuffles of the device names
    let mut seed: u64 = 0x5eed;
    for _ in 0..40 {
        let mut renamed = forward.clone();
        let count = renamed.devices.len();
        let mut numbers: Vec<usize> = (0..count).collect();
        for index in (1..count).rev() {
            seed = seed
                .wrapping_mul(6364136223846793005)
                .wrapping_add(1442695040888963407);
            numbers.swap(index, (seed >> 33) as usize % (index + 1));
        }
        for (device, number) in renamed.devices.iter_mut().zip(numbers) {
            device.name = format!("X{}", number);
        }
        assert_eq!(view(&renamed), reference);
    }
}
