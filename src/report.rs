// ---------------------------------------------------------------------------
// report.rs   aligned tables for the terminal and reports
// ---------------------------------------------------------------------------

/// Number to three decimals, without trailing zeros.
pub fn three_decimals(value: f64) -> String {
    let text = format!("{:.3}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

/// A plain table: left-aligned text columns, right-aligned numbers.
pub struct TextTable {
    headers: Vec<String>,
    rows: Vec<Vec<String>>,
}

impl TextTable {
    pub fn new(headers: &[&str]) -> TextTable {
        TextTable {
            headers: headers.iter().map(|h| h.to_string()).collect(),
            rows: Vec::new(),
        }
    }

    pub fn row(&mut self, cells: Vec<String>) -> &mut TextTable {
        self.rows.push(cells);
        self
    }

    fn widths(&self) -> Vec<usize> {
        let mut widths: Vec<usize> = self.headers.iter().map(|h| h.chars().count()).collect();
        for row in &self.rows {
            for (index, cell) in row.iter().enumerate() {
                if index < widths.len() {
                    widths[index] = widths[index].max(cell.chars().count());
                } else {
                    widths.push(cell.chars().count());
                }
            }
        }
        widths
    }

    fn numeric(cell: &str) -> bool {
        !cell.is_empty() && cell.parse::<f64>().is_ok()
    }

    /// Terminal form, two spaces between columns.
    pub fn render(&self) -> String {
        let widths = self.widths();
        let mut out = String::new();
        let line = |cells: &[String], out: &mut String| {
            let mut text = String::new();
            for (index, width) in widths.iter().enumerate() {
                let cell = cells.get(index).map(String::as_str).unwrap_or("");
                if index > 0 {
                    text.push_str("  ");
                }
                if Self::numeric(cell) {
                    text.push_str(&format!("{:>width$}", cell, width = width));
                } else {
                    text.push_str(&format!("{:<width$}", cell, width = width));
                }
            }
            out.push_str(text.trim_end());
            out.push('\n');
        };
        line(&self.headers, &mut out);
        line(
            &widths.iter().map(|w| "-".repeat(*w)).collect::<Vec<_>>(),
            &mut out,
        );
        for row in &self.rows {
            line(row, &mut out);
        }
        out
    }

    /// Markdown form, for committed reports.
    pub fn markdown(&self) -> String {
        let widths = self.widths();
        let mut out = String::new();
        let line = |cells: &[String], out: &mut String| {
            out.push('|');
            for (index, width) in widths.iter().enumerate() {
                let cell = cells.get(index).map(String::as_str).unwrap_or("");
                if Self::numeric(cell) {
                    out.push_str(&format!(" {:>width$} |", cell, width = width));
                } else {
                    out.push_str(&format!(" {:<width$} |", cell, width = width));
                }
            }
            out.push('\n');
        };
        line(&self.headers, &mut out);
        out.push('|');
        for width in &widths {
            out.push_str(&format!("{}|", "-".repeat(width + 2)));
        }
        out.push('\n');
        for row in &self.rows {
            line(row, &mut out);
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn columns_align() {
        let mut table = TextTable::new(&["pin", "cap"]);
        table
            .row(vec!["CLK".into(), "1.5".into()])
            .row(vec!["RESET_B".into(), "12.25".into()]);
        let text = table.render();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "pin      cap");
        assert_eq!(lines[2], "CLK        1.5");
        assert_eq!(lines[3], "RESET_B  12.25");
        assert!(
            table
                .markdown()
                .starts_with("| pin     | cap   |\n|---------|-------|"),
            "{}",
            table.markdown()
        );
    }
}

// ---------------------------------------------------------------------------
// Cell structure
// ---------------------------------------------------------------------------

use crate::graph::levels::ComponentLevels;
use crate::graph::Graph;
use crate::logic::{Cell, CellKind, Vector};

fn net_list(graph: &Graph, nets: &[usize]) -> String {
    nets.iter()
        .map(|&net| graph.name(net))
        .collect::<Vec<_>>()
        .join(" ")
}

fn levels_text(levels: &crate::logic::PinLevels) -> String {
    levels
        .iter()
        .map(|(name, level)| format!("{}={}", name, *level as u8))
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn vector_text(vector: &Vector) -> String {
    let mut text = levels_text(&vector.start);
    text.push_str(&format!(
        ", {} {}",
        vector.related,
        vector.related_edge.name()
    ));
    if let Some((pin, edge)) = &vector.constrained {
        text.push_str(&format!(", {} {}", pin, edge.name()));
    }
    match vector.output_edge {
        Some(edge) => text.push_str(&format!(
            ", {} {} to {}",
            vector.output,
            vector.output_before as u8,
            edge.to_level() as u8
        )),
        None => text.push_str(&format!(
            ", {} stays {}",
            vector.output, vector.output_before as u8
        )),
    }
    match vector.preamble.len() {
        0 => text.push_str(", from the operating point"),
        1 => text.push_str(", after 1 preamble vector"),
        count => text.push_str(&format!(", after {} preamble vectors", count)),
    }
    text
}

/// The DCCCs, levels, loops, pins and arcs of a cell, as `sunode arcs` prints them.
pub fn structure(graph: &Graph, levels: &ComponentLevels, cell: &Cell) -> String {
    let mut out = format!("cell {}\n\n", cell.name);

    let mut table = TextTable::new(&["dccc", "level", "devices", "nets", "outputs"]);
    for (id, dccc) in graph.dcccs.iter().enumerate() {
        table.row(vec![
            format!("D{}", id),
            levels.level[id].to_string(),
            dccc.channels.len().to_string(),
            net_list(graph, &dccc.nets),
            net_list(graph, &dccc.outputs),
        ]);
    }
    out.push_str(&table.render());

    let mut table = TextTable::new(&["broken edge", "net", "loop", "storage nets"]);
    for (edge, found) in levels.broken.iter().zip(&levels.loops) {
        let members = found
            .dcccs
            .iter()
            .map(|id| format!("D{}", id))
            .collect::<Vec<_>>()
            .join(" ");
        table.row(vec![
            format!("D{} -> D{}", edge.from, edge.to),
            net_list(graph, &edge.nets),
            members,
            net_list(graph, &found.nets),
        ]);
    }
    out.push('\n');
    out.push_str(&table.render());

    let mut table = TextTable::new(&["pin", "role", "function"]);
    for pin in &cell.pins {
        let function = match (&pin.function, &pin.bias, cell.functions.get(&pin.name)) {
            (Some(function), _, _) => format!("{:?}", function).to_lowercase(),
            (_, Some(bias), _) => format!("biased at {}", bias),
            (_, _, Some(function)) => function.clone(),
            _ => String::new(),
        };
        let role = match pin.role {
            crate::logic::PinRole::PrimaryPower => "primary_power",
            crate::logic::PinRole::PrimaryGround => "primary_ground",
            crate::logic::PinRole::Nwell => "nwell",
            crate::logic::PinRole::Pwell => "pwell",
            crate::logic::PinRole::Input => "input",
            crate::logic::PinRole::Output => "output",
        };
        table.row(vec![pin.name.clone(), role.into(), function]);
    }
    out.push('\n');
    out.push_str(&table.render());

    out.push('\n');
    let sequential = &cell.sequential;
    let kind = sequential.kind;
    let group = format!("{} ({})", kind.group(), kind.states().join(", "));
    match kind {
        CellKind::FlipFlop => {
            out.push_str(&format!(
                "{}: clocked_on \"{}\", next_state \"{}\"",
                group,
                sequential.clock_condition(),
                sequential.next_state
            ));
            if let Some(clear) = &sequential.clear {
                out.push_str(&format!(", clear \"{}\"", clear));
            }
            if let Some(preset) = &sequential.preset {
                out.push_str(&format!(", preset \"{}\"", preset));
            }
        }
        CellKind::Latch => out.push_str(&format!(
            "{}: enable \"{}\", data_in \"{}\"",
            group,
            sequential.clock_condition(),
            sequential.next_state
        )),
        CellKind::ClockGate => out.push_str(&format!(
            "clock gate {}: {} = {} & latched {}",
            kind.clock_gating().unwrap_or_default(),
            sequential.output,
            sequential.clock,
            sequential.next_state
        )),
    }
    out.push_str("\n\n");

    let mut table = TextTable::new(&[
        "pin",
        "related",
        "timing_type",
        "sense",
        "when",
        "table",
        "side states",
    ]);
    for arc in &cell.arcs {
        for (edge, vectors) in &arc.tables {
            table.row(vec![
                arc.pin.clone(),
                arc.related_pin.clone(),
                arc.timing_type.liberty().into(),
                arc.sense
                    .map(|sense| sense.liberty().to_string())
                    .unwrap_or_default(),
                arc.when.clone().unwrap_or_default(),
                edge.name().into(),
                vectors.len().to_string(),
            ]);
        }
    }
    out.push_str(&table.render());
    out
}
