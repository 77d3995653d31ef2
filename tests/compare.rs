// ---------------------------------------------------------------------------
// compare.rs   arc-set comparison with shipped Liberty files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use sunode::compare::{
    self, differences, discovered_arcs, findings_table, liberty_arcs, parse_report, read_report,
    report_text, same_function, ArcKey, CellOutcome, Comparison, Entry, Finding, Outcome, Report,
    Scope, NOT_EXPLAINED,
};
use sunode::liberty::header::Header;
use sunode::liberty::table::Table;
use sunode::liberty::writer::{self, Direction, Library, Pin, Timing, TimingSense, TimingType};
use sunode::{logic, netlist};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/compare")
        .join(name)
}

fn kit(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits");
    Path::new(&root)
        .join("sky130A/libs.ref/sky130_fd_sc_hd")
        .join(relative)
}

fn arc(
    related_pin: &str,
    pin: &str,
    timing_type: &str,
    sense: Option<&str>,
    when: Option<&str>,
) -> ArcKey {
    ArcKey {
        related_pin: related_pin.to_string(),
        pin: pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: sense.map(str::to_string),
        when: when.map(str::to_string),
    }
}

fn texts(findings: &[Finding]) -> Vec<String> {
    let mut texts: Vec<String> = findings.iter().map(Finding::text).collect();
    texts.sort();
    texts
}

// ---------------------------------------------------------------------------
// Kit cell
// ---------------------------------------------------------------------------

#[test]
fn dfrtp_4_against_the_kit_tt_liberty() {
    let subckt = netlist::read_file(
        &kit("spice/sky130_fd_sc_hd.spice"),
        "sky130_fd_sc_hd__dfrtp_4",
    )
    .unwrap();
    let wells = BTreeMap::from([
        ("VPB".to_string(), "VPWR".to_string()),
        ("VNB".to_string(), "VGND".to_string()),
    ]);
    let (_, _, cell) =
        logic::read_cell(&subckt, &["VPWR".into()], &["VGND".into()], &wells).unwrap();

    let discovered = discovered_arcs(&cell);
    let shipped = liberty_arcs(&kit("lib/sky130_fd_sc_hd__tt_025C_1v80.lib"), &cell.name).unwrap();
    assert_eq!(discovered.len(), 8);
    assert_eq!(shipped.len(), 8);

    let findings = differences(&discovered, &shipped);
    println!("{}", findings_table(&cell.name, &findings));
    assert_eq!(texts(&findings), Vec::<String>::new());
    assert_eq!(
        texts(&differences(&shipped, &discovered)),
        Vec::<String>::new()
    );
}

// ---------------------------------------------------------------------------
// Written Liberty and planted arcs
// ---------------------------------------------------------------------------

#[test]
fn written_liberty_is_read() {
    let arcs = liberty_arcs(&case("written.lib"), "test_sdfrtp").unwrap();
    let expected = vec![
        arc("CLK", "CLK", "min_pulse_width", None, None),
        arc("CLK", "D", "setup_rising", None, Some("!SCE")),
        arc("CLK", "D", "hold_rising", None, Some("!SCE")),
        arc("CLK", "SCD", "setup_rising", None, Some("SCE")),
        arc("CLK", "SCD", "hold_rising", None, Some("SCE")),
        arc("CLK", "SCE", "setup_rising", None, None),
        arc("CLK", "SCE", "hold_rising", None, None),
        arc("CLK", "RESET_B", "recovery_rising", None, None),
        arc("CLK", "RESET_B", "removal_rising", None, None),
        arc("RESET_B", "RESET_B", "min_pulse_width", None, None),
        arc("CLK", "Q", "rising_edge", Some("non_unate"), None),
        arc("RESET_B", "Q", "clear", Some("positive_unate"), None),
    ];
    assert_eq!(arcs, expected);

    let latch = liberty_arcs(&case("written.lib"), "test_dlxtp").unwrap();
    assert_eq!(latch.len(), 5);
    assert!(latch.contains(&arc(
        "D",
        "Q",
        "combinational",
        Some("positive_unate"),
        None
    )));
}

#[test]
fn library_from_the_writer_reads_back() {
    let header = Header::read(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/header_good.lib"),
    )
    .unwrap();
    // Made-up table values; only the arc metadata is read back.
    let constraint = Table::new(
        vec![0.01, 0.5],
        vec![0.01, 0.5],
        vec![vec![0.1, 0.2], vec![0.15, 0.25]],
    )
    .unwrap();
    let delay = Table::new(
        vec![0.01, 0.5],
        vec![0.001, 0.05],
        vec![vec![0.3, 0.5], vec![0.4, 0.6]],
    )
    .unwrap();

    let mut enable = Pin::new("DE", Direction::Input);
    let mut setup = Timing::new("CLK", TimingType::SetupRising);
    setup.when = Some("D ^ Q".to_string());
    setup.rise_constraint = Some(constraint.clone());
    enable.timing.push(setup);
    let mut output = Pin::new("Q", Direction::Output);
    output.function = Some(logic::STATE.to_string());
    let mut edge = Timing::new("CLK", TimingType::RisingEdge);
    edge.timing_sense = Some(TimingSense::NonUnate);
    edge.cell_rise = Some(delay.clone());
    edge.cell_fall = Some(delay);
    output.timing.push(edge);

    let cell = writer::Cell {
        name: "test_edfxtp".to_string(),
        area: 30.0,
        clock_gating_integrated_cell: None,
        pg_pins: Vec::new(),
        ff: None,
        latch: None,
        statetable: None,
        pins: vec![
            Pin::new("CLK", Direction::Input),
            Pin::new("D", Direction::Input),
            enable,
            output,
        ],
    };
    let library = Library {
        name: "round_trip".to_string(),
        header,
        specification: "a test library".to_string(),
        cells: vec![cell],
    };
    let dir = tempfile::tempdir().unwrap();
    let path = dir.path().join("round_trip.lib");
    writer::write_file(&library, &path).unwrap();

    assert_eq!(
        liberty_arcs(&path, "test_edfxtp").unwrap(),
        vec![
            arc("CLK", "DE", "setup_rising", None, Some("D ^ Q")),
            arc("CLK", "Q", "rising_edge", Some("non_unate"), None)
        ]
    );
}

#[test]
fn planted_arcs_are_found_in_both_orders() {
    let written = liberty_arcs(&case("written.lib"), "test_sdfrtp").unwrap();
    let planted = liberty_arcs(&case("planted.lib"), "test_sdfrtp").unwrap();

    let forward = differences(&written, &planted);
    println!("{}", findings_table("test_sdfrtp", &forward));
    assert_eq!(
        texts(&forward),
        vec![
            "discovered has hold_rising SCD to CLK when SCE; shipped has no such arc",
            "shipped has combinational D to Q as positive_unate; discovered has no such arc",
        ]
    );

    let reverse = differences(&planted, &written);
    assert_eq!(
        texts(&reverse),
        vec![
            "discovered has combinational D to Q as positive_unate; shipped has no such arc",
            "shipped has hold_rising SCD to CLK when SCE; discovered has no such arc",
        ]
    );

    let latch_written = liberty_arcs(&case("written.lib"), "test_dlxtp").unwrap();
    let latch_planted = liberty_arcs(&case("planted.lib"), "test_dlxtp").unwrap();
    assert!(differences(&latch_written, &latch_planted).is_empty());
}

// ---------------------------------------------------------------------------
// Sense and when
// ---------------------------------------------------------------------------

#[test]
fn differing_when_is_one_finding_in_both_orders() {
    let discovered = vec![arc("CLK", "D", "hold_rising", None, None)];
    let shipped = vec![arc("CLK", "D", "hold_rising", None, Some("SCE"))];
    assert_eq!(
        texts(&differences(&discovered, &shipped)),
        vec!["shipped has hold_rising D to CLK when SCE; discovered has it with no when"]
    );
    assert_eq!(
        texts(&differences(&shipped, &discovered)),
        vec!["shipped has hold_rising D to CLK with no when; discovered has it when SCE"]
    );
}

#[test]
fn differing_sense_is_one_finding_in_both_orders() {
    let discovered = vec![arc(
        "CLK",
        "GCLK",
        "combinational",
        Some("positive_unate"),
        None,
    )];
    let shipped = vec![arc(
        "CLK",
        "GCLK",
        "combinational",
        Some("negative_unate"),
        None,
    )];
    assert_eq!(
        texts(&differences(&discovered, &shipped)),
        vec!["shipped has combinational CLK to GCLK as negative_unate; discovered has it as positive_unate"]
    );
    assert_eq!(
        texts(&differences(&shipped, &discovered)),
        vec!["shipped has combinational CLK to GCLK as positive_unate; discovered has it as negative_unate"]
    );
}

#[test]
fn when_in_other_syntax_is_no_finding() {
    let discovered = vec![
        arc("CLK", "D", "setup_rising", None, Some("D&!SCE")),
        arc(
            "CLK",
            "SCD",
            "setup_rising",
            None,
            Some("(SCD&SCE) | (D&!SCE)"),
        ),
    ];
    let shipped = vec![
        arc("CLK", "SCD", "setup_rising", None, Some("SCE SCD + SCE'D")),
        arc("CLK", "D", "setup_rising", None, Some("!SCE & D")),
    ];
    assert!(differences(&discovered, &shipped).is_empty());
    assert!(differences(&shipped, &discovered).is_empty());
}

#[test]
fn when_forms_that_agree() {
    for (left, right) in [
        ("D&!SCE", "!SCE & D"),
        ("D*SCE'", "D & !SCE"),
        ("A+B", "A|B"),
        ("A B", "A&B"),
        ("A'B'", "!(A|B)"),
        ("A^B", "(A&!B) | (!A&B)"),
        ("A|B&C", "A | (B&C)"),
        ("A^B&C", "(A^B)&C"),
        ("!!A", "A''"),
        ("A | !A", "1"),
        ("0", "A&!A&B"),
        ("(D&!SCE) | (SCD&SCE)", "SCE'D + SCE SCD"),
        ("Q[0] & !Q[1]", "!Q[1] Q[0]"),
    ] {
        assert!(same_function(left, right).unwrap(), "{left} and {right}");
        assert!(same_function(right, left).unwrap(), "{right} and {left}");
    }
}

#[test]
fn when_forms_that_differ() {
    for (left, right) in [
        ("D&!SCE", "D&SCE"),
        ("A|B", "A^B"),
        ("A", "B"),
        ("A", "A&B"),
        ("A|B&C", "(A|B)&C"),
        ("A^B&C", "A^(B&C)"),
        ("A'", "A"),
        ("0", "A|B"),
    ] {
        assert!(!same_function(left, right).unwrap(), "{left} and {right}");
        assert!(!same_function(right, left).unwrap(), "{right} and {left}");
    }
}

#[test]
fn unreadable_when_fails() {
    for text in ["", "A &", "(A", "A)", "A $ B", "'A", "A | | B"] {
        assert!(same_function(text, "A").is_err(), "`{text}` was read");
        assert!(same_function("A", text).is_err(), "`{text}` was read");
    }
}

#[test]
fn unreadable_when_is_a_finding_even_against_itself() {
    let garbled = vec![arc("CLK", "D", "setup_rising", None, Some("D & (SCE"))];
    let findings = differences(&garbled, &garbled);
    assert_eq!(findings.len(), 1);
    assert_eq!(findings[0].discovered, findings[0].shipped);
}

#[test]
fn when_variable_limit() {
    let names: Vec<String> = (0..17).map(|index| format!("V{index}")).collect();
    let sixteen = names[..16].join(" & ");
    let reversed = names[..16]
        .iter()
        .rev()
        .cloned()
        .collect::<Vec<_>>()
        .join(" & ");
    assert!(same_function(&sixteen, &reversed).unwrap());
    let seventeen = names.join(" & ");
    let error = same_function(&seventeen, &sixteen).unwrap_err();
    assert!(format!("{error:#}").contains("17 variables"), "{error:#}");
}

#[test]
fn missing_when_equals_constant_one() {
    let discovered = vec![arc("CLK", "D", "setup_rising", None, None)];
    let shipped = vec![arc("CLK", "D", "setup_rising", None, Some("1"))];
    assert!(differences(&discovered, &shipped).is_empty());
}

// ---------------------------------------------------------------------------
// Report table
// ---------------------------------------------------------------------------

#[test]
fn findings_table_for_a_report() {
    let discovered = vec![
        arc("CLK", "D", "setup_rising", None, Some("A | B")),
        arc("CLK", "Q", "rising_edge", Some("non_unate"), None),
    ];
    let shipped = vec![arc("CLK", "D", "setup_rising", None, None)];
    let findings = differences(&discovered, &shipped);
    let text = findings_table("test_dff", &findings);
    println!("{text}");
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[0], "Cell test_dff has 2 arc differences between the discovered arc set and the shipped Liberty.");
    assert_eq!(lines[1], "");
    assert!(lines[2].starts_with("| Arc "), "{text}");
    assert!(text.contains("when A \\| B"), "{text}");
    assert!(
        text.contains("| rising_edge CLK to Q ") && text.contains("| absent "),
        "{text}"
    );
    assert_eq!(lines.len(), 6);

    assert_eq!(
        findings_table("test_dff", &[]),
        "Cell test_dff has the same arcs as the shipped Liberty.\n"
    );
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

#[test]
fn missing_cell_fails() {
    let error = liberty_arcs(&case("written.lib"), "nocell").unwrap_err();
    assert!(
        format!("{error:#}").contains("cell nocell is not in the file"),
        "{error:#}"
    );
    let error = liberty_arcs(
        &kit("lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
        "sky130_fd_sc_hd__nocell",
    )
    .unwrap_err();
    assert!(
        format!("{error:#}").contains("cell sky130_fd_sc_hd__nocell is not in the file"),
        "{error:#}"
    );
}

#[test]
fn missing_file_fails() {
    let error = liberty_arcs(&case("nofile.lib"), "test_sdfrtp").unwrap_err();
    assert!(
        format!("{error:#}").contains("cannot read Liberty file"),
        "{error:#}"
    );
}

#[test]
fn garbled_files_fail_with_the_line() {
    for (file, expected) in [
        (
            "garbled_unclosed.lib",
            "line 2: group `library` is never closed",
        ),
        ("garbled_brace.lib", "line 21: `}` closes no group"),
        (
            "garbled_sense.lib",
            "line 16: unknown timing_sense `sideways`",
        ),
        ("garbled_when.lib", "line 9: cannot read when `!(SCE & D`"),
        (
            "garbled_attribute.lib",
            "line 9: `when` is followed by neither",
        ),
        ("garbled_string.lib", "line 9: quoted string is not closed"),
    ] {
        let error = liberty_arcs(&case(file), "test_dff").unwrap_err();
        assert!(format!("{error:#}").contains(expected), "{file}: {error:#}");
    }
}

// ---------------------------------------------------------------------------
// Committed findings report
// ---------------------------------------------------------------------------

const RELEASE_CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtp_1",
    "sky130_fd_sc_hd__dlclkp_1",
    "sky130_fd_sc_hd__dfstp_2",
];

fn committed() -> (Report, Comparison) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let report = read_report(&root.join("reports/arc_findings.md")).unwrap();
    let comparison = compare::run(&report.scope.resolved(root)).unwrap();
    (report, comparison)
}

#[test]
fn committed_findings_report_holds() {
    let (report, comparison) = committed();
    let names: Vec<&str> = report.cells.iter().map(|cell| cell.cell.as_str()).collect();
    assert_eq!(names, RELEASE_CELLS);

    let check = compare::check(&report, &comparison.cells);
    for line in &check.lines {
        println!("{line}");
    }
    assert!(
        check.passed(),
        "reports/arc_findings.md does not hold:\n{}",
        check.problems.join("\n")
    );
    assert_eq!(check.lines.len(), RELEASE_CELLS.len());
}

#[test]
fn committed_findings_report_is_as_written() {
    let (report, comparison) = committed();
    let path = Path::new("reports/arc_findings.md");
    let text = report_text(&report.scope, path, &comparison, Some(&report)).unwrap();
    let committed =
        std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(path)).unwrap();
    assert!(
        text == committed,
        "reports/arc_findings.md differs from a rewrite by `{}`",
        report.scope.command(path).unwrap()
    );
}

// ---------------------------------------------------------------------------
// Report check
// ---------------------------------------------------------------------------

fn scope() -> Scope {
    Scope {
        spec: PathBuf::from("specs/test.toml"),
        corner: "tt_025C_1v80".to_string(),
        liberty: None,
        cells: Vec::new(),
    }
}

/// A scan flip-flop with two `when` findings, a flip-flop with none and a
/// latch that recognition rejects.
fn outcomes() -> Vec<CellOutcome> {
    let discovered = vec![
        arc("CLK", "D", "setup_rising", None, Some("!SCE")),
        arc("CLK", "D", "hold_rising", None, Some("!SCE")),
        arc("CLK", "Q", "rising_edge", Some("non_unate"), None),
    ];
    let shipped = vec![
        arc("CLK", "D", "setup_rising", None, None),
        arc("CLK", "D", "hold_rising", None, None),
        arc("CLK", "Q", "rising_edge", Some("non_unate"), None),
    ];
    vec![
        CellOutcome {
            cell: "test_sdff".to_string(),
            outcome: Outcome::Compared(differences(&discovered, &shipped)),
        },
        CellOutcome {
            cell: "test_dff".to_string(),
            outcome: Outcome::Compared(Vec::new()),
        },
        CellOutcome {
            cell: "test_dlxtp".to_string(),
            outcome: Outcome::Unrecognised("test_dlxtp: 1 loops | one latch".to_string()),
        },
    ]
}

fn comparison(cells: Vec<CellOutcome>) -> Comparison {
    Comparison {
        shipped: PathBuf::from("shipped.lib"),
        cells,
    }
}

/// The report of `outcomes` with a reason of its own in every row.
fn listed_text() -> String {
    let mut text = report_text(
        &scope(),
        Path::new("build/findings.md"),
        &comparison(outcomes()),
        None,
    )
    .unwrap();
    let mut number = 0;
    while let Some(at) = text.find(&format!("| {NOT_EXPLAINED}")) {
        number += 1;
        text.replace_range(
            at..at + NOT_EXPLAINED.len() + 2,
            &format!("| reason {number}"),
        );
    }
    assert_eq!(number, 3, "{text}");
    text
}

fn check_text(text: &str, cells: &[CellOutcome]) -> compare::Check {
    compare::check(&parse_report(text).unwrap(), cells)
}

fn swap_lines(text: &str, first: &str, second: &str) -> String {
    let mut lines: Vec<&str> = text.lines().collect();
    let find = |lines: &[&str], start: &str| {
        lines
            .iter()
            .position(|line| line.starts_with(start))
            .unwrap_or_else(|| panic!("no line starts with `{start}`"))
    };
    let (first, second) = (find(&lines, first), find(&lines, second));
    lines.swap(first, second);
    lines.join("\n") + "\n"
}

#[test]
fn listed_report_passes_in_both_orders() {
    let text = listed_text();
    println!("{text}");
    let check = check_text(&text, &outcomes());
    assert!(check.passed(), "{:?}", check.problems);
    assert_eq!(
        check.lines,
        vec![
            "test_sdff: 2 differences, listed with reasons",
            "test_dff: same arcs as the shipped Liberty",
            "test_dlxtp: recognition fails as listed",
        ]
    );

    let swapped = swap_lines(&text, "| setup_rising D to CLK", "| hold_rising D to CLK");
    assert_ne!(swapped, text);
    assert!(check_text(&swapped, &outcomes()).passed());

    // Sections in another order
    let mut reordered = outcomes();
    reordered.reverse();
    assert!(check_text(&text, &reordered).passed());
}

#[test]
fn extra_listed_finding_fails() {
    let text = listed_text().replace(
        "| hold_rising D to CLK",
        "| min_pulse_width on CLK | absent | no when | reason 9 |\n| hold_rising D to CLK",
    );
    let check = check_text(&text, &outcomes());
    assert_eq!(
        check.problems,
        vec!["test_sdff: listed but no longer found: min_pulse_width on CLK, discovered absent, shipped no when"]
    );

    // A finding listed twice must be found twice
    let row = listed_text()
        .lines()
        .find(|line| line.starts_with("| setup_rising D to CLK"))
        .unwrap()
        .to_string();
    let twice = listed_text().replace(&row, &format!("{row}\n{row}"));
    let check = check_text(&twice, &outcomes());
    assert_eq!(
        check.problems,
        vec!["test_sdff: listed but no longer found: setup_rising D to CLK, discovered when !SCE, shipped no when"]
    );
}

#[test]
fn finding_missing_from_the_report_fails() {
    let text = listed_text();
    let row = text
        .lines()
        .find(|line| line.starts_with("| hold_rising D to CLK"))
        .unwrap();
    let short = text.replace(&format!("{row}\n"), "");
    let check = check_text(&short, &outcomes());
    assert_eq!(
        check.problems,
        vec!["test_sdff: not listed: hold_rising D to CLK, discovered when !SCE, shipped no when"]
    );
    assert_eq!(check.lines.len(), 2);

    // A changed recognition error is a new finding and the old one is stale
    let mut changed = outcomes();
    changed[2].outcome = Outcome::Unrecognised("test_dlxtp: 2 loops".to_string());
    let check = check_text(&text, &changed);
    assert_eq!(
        check.problems,
        vec![
            "test_dlxtp: not listed: recognition fails: test_dlxtp: 2 loops",
            "test_dlxtp: listed but no longer found: recognition fails: test_dlxtp: 1 loops | one latch",
        ]
    );
}

#[test]
fn cells_must_match_the_sections() {
    let text = listed_text();
    let mut more = outcomes();
    more.push(CellOutcome {
        cell: "test_dfstp".to_string(),
        outcome: Outcome::Compared(differences(
            &[arc("SET_B", "Q", "preset", Some("negative_unate"), None)],
            &[],
        )),
    });
    assert_eq!(
        check_text(&text, &more).problems,
        vec![
            "test_dfstp: compared, but the report has no section for it",
            "test_dfstp: not listed: preset SET_B to Q, discovered negative_unate, no when, shipped absent"
        ]
    );

    // A cell with no findings still needs its section
    more[3].outcome = Outcome::Compared(Vec::new());
    assert_eq!(
        check_text(&text, &more).problems,
        vec!["test_dfstp: compared, but the report has no section for it"]
    );

    let fewer = &outcomes()[..2];
    assert_eq!(
        check_text(&text, fewer).problems,
        vec!["test_dlxtp: listed but not compared, with 1 findings"]
    );
}

#[test]
fn unexplained_reason_fails() {
    for reason in [NOT_EXPLAINED, "Not yet explained.", " not yet explained "] {
        let text = listed_text().replace("| reason 2", &format!("| {reason}"));
        let check = check_text(&text, &outcomes());
        assert_eq!(check.problems.len(), 1, "{reason}: {:?}", check.problems);
        assert!(
            check.problems[0].starts_with("test_sdff: not yet explained: "),
            "{:?}",
            check.problems
        );
    }

    let text = listed_text().replace("| reason 3", &format!("| {NOT_EXPLAINED}"));
    assert_eq!(
        check_text(&text, &outcomes()).problems,
        vec!["test_dlxtp: not yet explained: recognition fails: test_dlxtp: 1 loops | one latch"]
    );
}

#[test]
fn garbled_reports_fail() {
    let text = listed_text();
    let first_row = text
        .lines()
        .find(|line| line.starts_with("| hold_rising D to CLK"))
        .unwrap();
    let error_row = text
        .lines()
        .find(|line| line.starts_with("| test_dlxtp"))
        .unwrap();
    let cases: Vec<(String, &str)> = vec![
        (String::new(), "the report is empty"),
        (format!("\n{text}"), "line 1: `` is not the report's title"),
        (
            text.replace("This report is generated by", "It was written by"),
            "no line gives the command",
        ),
        (
            text.replace("--write build/findings.md`.", "--write build/findings.md"),
            "the command is not closed",
        ),
        (
            text.replace("--corner tt_025C_1v80 ", ""),
            "lacks one of --spec, --corner and --write",
        ),
        (
            text.replace("--corner", "--temperature"),
            "unknown option --temperature",
        ),
        (
            text.replace("## 2. test_dff", "## 3. test_dff"),
            "is not a heading `## 2. CELL`",
        ),
        (
            text.replace("## 2. test_dff", "## 2. test_sdff"),
            "cell test_sdff is given a second time",
        ),
        (
            text.replace(first_row, &first_row.replacen(" |", " \\|", 1)),
            "3 columns under a header of 4",
        ),
        (
            text.replace(first_row, &first_row.replace("reason 1", " ")),
            "the Reason column is empty",
        ),
        (
            text.replace(first_row, first_row.trim_end_matches('|')),
            "is not a table row",
        ),
        (
            text.replace("| Discovered", "| Found     "),
            "a table headed",
        ),
        (
            text.replace("|----", "| ---- x"),
            "the table's header has no rule below it",
        ),
        (
            text.replace(error_row, &format!("{error_row}\n{error_row}")),
            "a recognition error table with more than one row",
        ),
        (
            text.replace(
                "Cell test_dff has the same arcs as the shipped Liberty.",
                "Cell test_dff has been left out.",
            ),
            "cell test_dff has neither a table nor the same arcs",
        ),
        (
            text.replace(
                "Cell test_dff has the same arcs as the shipped Liberty.",
                "Cell test_sdff has the same arcs as the shipped Liberty.",
            ),
            "names another cell",
        ),
        (
            text.replace(
                "Cell test_dff has the same arcs as the shipped Liberty.",
                "Cell test_dff has the same arcs as the shipped Liberty.\n\n\
                 | Recognition error | Reason |\n|---|---|",
            ),
            "a table with no rows",
        ),
        (
            text.replace("\n## 1. test_sdff", "\n### Notes\n\n## 1. test_sdff"),
            "stands before the first cell",
        ),
        (
            text[..text.find("\n## 1.").unwrap()].to_string(),
            "the report lists no cell",
        ),
    ];
    for (garbled, expected) in cases {
        let error = parse_report(&garbled).unwrap_err();
        assert!(
            format!("{error:#}").contains(expected),
            "expected `{expected}`, got `{error:#}` from\n{garbled}"
        );
    }
}

#[test]
fn missing_report_fails() {
    let error = read_report(&case("nofile.md")).unwrap_err();
    assert!(
        format!("{error:#}").contains("cannot read findings report"),
        "{error:#}"
    );
}

#[test]
fn reasons_survive_a_rewrite() {
    let old = parse_report(&listed_text()).unwrap();

    // setup D stays, hold D goes, hold SCD is new, and the latch error changes
    let mut fresh = outcomes();
    fresh[0].outcome = Outcome::Compared(differences(
        &[
            arc("CLK", "D", "setup_rising", None, Some("!SCE")),
            arc("CLK", "SCD", "hold_rising", None, Some("SCE")),
        ],
        &[
            arc("CLK", "D", "setup_rising", None, None),
            arc("CLK", "SCD", "hold_rising", None, None),
        ],
    ));
    fresh[2].outcome = Outcome::Unrecognised("test_dlxtp: 2 loops".to_string());
    let text = report_text(
        &scope(),
        Path::new("build/findings.md"),
        &comparison(fresh.clone()),
        Some(&old),
    )
    .unwrap();
    println!("{text}");

    let new = parse_report(&text).unwrap();
    assert_eq!(new.scope, scope());
    let reasons: Vec<(String, &str)> = new
        .cells
        .iter()
        .flat_map(|cell| &cell.listed)
        .map(|listed| (listed.entry.to_string(), listed.reason.as_str()))
        .collect();
    assert_eq!(
        reasons,
        vec![
            (
                "setup_rising D to CLK, discovered when !SCE, shipped no when".to_string(),
                "reason 2"
            ),
            (
                "hold_rising SCD to CLK, discovered when SCE, shipped no when".to_string(),
                NOT_EXPLAINED
            ),
            (
                "recognition fails: test_dlxtp: 2 loops".to_string(),
                NOT_EXPLAINED
            ),
        ]
    );

    // A second rewrite changes nothing
    let again = report_text(
        &scope(),
        Path::new("build/findings.md"),
        &comparison(fresh),
        Some(&new),
    )
    .unwrap();
    assert_eq!(again, text);
}

#[test]
fn bars_in_a_report_read_back() {
    let report = parse_report(&listed_text()).unwrap();
    assert_eq!(
        report.cells[2].listed[0].entry,
        Entry::Unrecognised("test_dlxtp: 1 loops | one latch".to_string())
    );
}

#[test]
fn command_line_reads_back() {
    let mut scope = scope();
    scope.liberty = Some(PathBuf::from("build/hd_seq/lib/written.lib"));
    scope.cells = vec!["test_dff".to_string(), "test_dlxtp".to_string()];
    let command = scope.command(Path::new("build/findings.md")).unwrap();
    assert_eq!(
        command,
        "sunode compare --spec specs/test.toml --corner tt_025C_1v80 \
         --liberty build/hd_seq/lib/written.lib --write build/findings.md test_dff test_dlxtp"
    );
    assert_eq!(Scope::from_command(&command).unwrap(), scope);

    scope.spec = PathBuf::from("specs/two words.toml");
    assert!(scope.command(Path::new("build/findings.md")).is_err());
    for garbled in [
        "sunode arcs --spec specs/test.toml",
        "sunode compare --spec specs/test.toml --corner tt_025C_1v80 --write",
        "sunode compare --spec a.toml --spec b.toml --corner tt_025C_1v80 --write r.md",
    ] {
        assert!(Scope::from_command(garbled).is_err(), "{garbled}");
    }
}
