// ---------------------------------------------------------------------------
// compare.rs   arc-set comparison with shipped Liberty files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use sunode::compare::{
    differences, discovered_arcs, findings_table, liberty_arcs, same_function, ArcKey, Finding,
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
    output.function = Some("IQ".to_string());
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
        state: None,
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
