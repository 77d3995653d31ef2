// ---------------------------------------------------------------------------
// liberty.rs   sequential groups of the sample cells as written
// ---------------------------------------------------------------------------

use std::path::Path;

use sunode::characterise;
use sunode::liberty::header::Header;
use sunode::liberty::writer::{self, Library};
use sunode::logic;
use sunode::netlist;
use sunode::spec::Spec;

const SAMPLE: &str = include_str!("../lib/sunode_hd_sample__tt_025C_1v80.lib");

/// Lines of the group of cell `name`, from its head to its closing brace.
fn cell_lines(text: &str, name: &str) -> Vec<String> {
    let head = format!("cell (\"{}\") {{", name);
    let mut lines = text
        .lines()
        .skip_while(|line| line.trim() != head)
        .map(String::from);
    let first = lines.next().unwrap_or_else(|| panic!("no cell {}", name));
    let indent = first.len() - first.trim_start().len();
    let mut found = vec![first];
    for line in lines {
        let closing = line.trim() == "}" && line.len() - line.trim_start().len() == indent;
        found.push(line);
        if closing {
            return found;
        }
    }
    panic!("cell {} is not closed", name);
}

/// The cell's lines without its `pg_pin` groups and signal pins, which
/// leaves the area, the clock-gating attribute, the sequential group and
/// the internal pins in their written order.
fn storage_lines(cell: &[String]) -> Vec<String> {
    let depth = |line: &String| line.len() - line.trim_start().len();
    let inner = depth(&cell[0]) + 4;
    let mut kept = Vec::new();
    let mut index = 0;
    while index < cell.len() {
        let line = &cell[index];
        let opens = depth(line) == inner && line.ends_with('{');
        if !opens {
            kept.push(line.clone());
            index += 1;
            continue;
        }
        let end = index
            + cell[index..]
                .iter()
                .position(|line| depth(line) == inner && line.trim() == "}")
                .expect("group is closed");
        let group = &cell[index..=end];
        let signal = group
            .iter()
            .any(|line| matches!(line.trim(), "direction : input;" | "direction : output;"));
        if !(line.trim_start().starts_with("pg_pin (") || signal) {
            kept.extend(group.iter().cloned());
        }
        index = end + 1;
    }
    kept
}

#[test]
fn sequential_groups_match_the_sample_library() {
    let spec = Spec::read(Path::new("specs/hd_sample.toml")).unwrap();
    let header = Header::read(&spec.liberty_header(&spec.corner[0]).unwrap()).unwrap();
    assert_eq!(spec.cells.len(), 3);
    for name in &spec.cells {
        let subckt = netlist::read_file(&spec.cell_netlist(name).unwrap(), name).unwrap();
        let (_, _, cell) =
            logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
        let committed = storage_lines(&cell_lines(SAMPLE, name));
        let area: f64 = committed[1]
            .trim()
            .strip_prefix("area : ")
            .and_then(|value| value.strip_suffix(';'))
            .unwrap()
            .parse()
            .unwrap();

        let mut written = writer::Cell {
            name: name.clone(),
            area,
            clock_gating_integrated_cell: None,
            pg_pins: Vec::new(),
            ff: None,
            latch: None,
            statetable: None,
            pins: Vec::new(),
        };
        characterise::sequential_groups(&mut written, &cell.sequential);
        let library = Library {
            name: "sunode_hd_sample".into(),
            header: header.clone(),
            specification: "specs/hd_sample.toml".into(),
            cells: vec![written],
        };
        let text = writer::write(&library).unwrap();
        assert_eq!(cell_lines(&text, name), committed, "{}", name);
    }
}
