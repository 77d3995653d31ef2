// ---------------------------------------------------------------------------
// qcrit.rs   critical-charge pulse, search, check and report tests
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use sunode::deck::Bench;
use sunode::logic::{self, PinLevels};
use sunode::netlist;
use sunode::qcrit::{
    self, Charges, CheckRun, Deck, Found, Key, Row, Setting, Step, Verdict, RETURN,
};
use sunode::sim::{Job, Pool, Values};
use sunode::spec::{Qcrit, Spec};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/qcrit").join(name)
}

fn spec() -> Spec {
    Spec::read(&root().join("specs/hd_sample.toml")).unwrap()
}

/// One temperature keeps the ngspice tests short.
fn plan() -> Qcrit {
    Qcrit {
        tau_rise: 5e-12,
        tau_fall: 150e-12,
        temps: vec![25.0],
        q_min: 0.1e-15,
        q_max: 200e-15,
        steps: 14,
        tolerance: 0.02,
        note: Vec::new(),
    }
}

fn capacitor(name: &str) -> netlist::Subckt {
    netlist::read_file(&case("capacitor.spice"), name).unwrap()
}

/// OUT of a capacitor cell at `value`, clock low throughout the preamble.
fn capacitor_setting(value: bool) -> Setting {
    Setting {
        net: "OUT".into(),
        value,
        clock: "CLK".into(),
        sequence: vec![PinLevels::from([("CLK".to_string(), false)])],
        output: "OUT".into(),
        output_levels: [value, value],
    }
}

/// One worker a test, so that the ngspice tests together use three cores.
fn pool(folder: &Path) -> Pool {
    let spec = spec();
    Pool::new(folder, 1, &spec.models().unwrap(), "tt").unwrap()
}

fn capacitor_job(cell: &str, setting: &Setting, plan: &Qcrit, check: Option<&[Found]>) -> Job {
    let spec = spec();
    let copy = qcrit::injected(&capacitor(cell), &setting.net, setting.value).unwrap();
    let bench = Bench::new(&spec, &spec.corner[0], &copy).unwrap();
    match check {
        None => qcrit::search_job(cell, &bench, setting, plan).unwrap(),
        Some(found) => qcrit::check_job(cell, &bench, setting, plan, found).unwrap(),
    }
}

// ---------------------------------------------------------------------------
// Pulse
// ---------------------------------------------------------------------------

#[test]
fn amplitude_of_a_10_fc_pulse() {
    // 10 fC over tau_fall - tau_rise = 145 ps gives I0 = 68.9655 uA
    let amplitude = qcrit::amplitude(10e-15, 5e-12, 150e-12).unwrap();
    assert!((amplitude - 68.965_517e-6).abs() < 1e-11, "{}", amplitude);
    assert!(qcrit::amplitude(10e-15, 150e-12, 5e-12).is_err());
    assert!(qcrit::amplitude(10e-15, 0.0, 150e-12).is_err());
}

#[test]
fn source_direction_follows_the_stored_value() {
    let discharge = qcrit::source_line("a_543_47#", true);
    assert!(
        discharge.starts_with(&format!("Iqcrit a_543_47# {} EXP(0 ", RETURN)),
        "{}",
        discharge
    );
    let charge = qcrit::source_line("a_543_47#", false);
    assert!(
        charge.starts_with(&format!("Iqcrit {} a_543_47# EXP(0 ", RETURN)),
        "{}",
        charge
    );
}

/// 5 fC into 10 fF: the charge integrated from the source current must be
/// I0 * (tau_fall - tau_rise) = 34.4828 uA * 145 ps = 5 fC, and the
/// capacitor must move by Q / C = 0.5 V, in both directions.
#[test]
fn pulse_into_a_capacitor() {
    let folder = tempfile::tempdir().unwrap();
    let pool = pool(folder.path());
    let mut plan = plan();
    plan.q_max = 5e-15;
    let driven = [Found {
        temp: 25.0,
        clock: false,
        verdict: Verdict::Driven,
    }];
    let jobs = vec![
        capacitor_job("qcrit_low", &capacitor_setting(false), &plan, Some(&driven)),
        capacitor_job("qcrit_high", &capacitor_setting(true), &plan, Some(&driven)),
    ];
    let results = pool.run(jobs);

    let expected = qcrit::amplitude(5e-15, 5e-12, 150e-12).unwrap() * (150e-12 - 5e-12);
    assert!((expected - 5e-15).abs() < 1e-24);
    for (result, sign) in results.into_iter().zip([-1.0, 1.0]) {
        let values = result.unwrap();
        let injected = values["r0_injected"];
        assert!(
            (injected - sign * expected).abs() <= 0.01 * expected,
            "integrated {} C against {} C",
            injected,
            sign * expected
        );
        let swing = values["r0_net_after"] - values["r0_net_before"];
        assert!(
            (swing + sign * 0.5).abs() <= 0.005,
            "the capacitor moved {} V",
            swing
        );
    }
}

// ---------------------------------------------------------------------------
// Search on capacitor cells
// ---------------------------------------------------------------------------

#[test]
fn searches_on_capacitors() {
    let folder = tempfile::tempdir().unwrap();
    let pool = pool(folder.path());
    let plan = plan();
    let cells = [
        ("qcrit_low", false),
        ("qcrit_high", true),
        ("qcrit_driven", false),
        ("qcrit_tiny", false),
    ];
    let jobs: Vec<Job> = cells
        .iter()
        .map(|(cell, value)| capacitor_job(cell, &capacitor_setting(*value), &plan, None))
        .collect();
    let results = pool.run(jobs);
    let replayed: Vec<_> = results
        .into_iter()
        .zip(cells)
        .map(|(result, (_, value))| {
            qcrit::replay(&result.unwrap(), &capacitor_setting(value), &plan, 1.8)
        })
        .collect();

    // 10 fF crosses 0.9 V at 9 fC, at either clock level
    for found in replayed[..2].iter() {
        let found = found.as_ref().unwrap();
        assert_eq!(found.len(), 2);
        for case in found {
            match case.verdict {
                Verdict::Charge(charge) => {
                    assert!((charge - 9.0).abs() < 0.02, "{}", charge)
                }
                Verdict::Driven => panic!("{:?}", case),
            }
        }
    }

    // Pulled back through 10 kohm before the sample: no flip, so driven
    let driven = replayed[2].as_ref().unwrap();
    assert!(driven.iter().all(|case| case.verdict == Verdict::Driven));

    // 0.05 fF flips at q_min
    let error = format!("{:#}", replayed[3].as_ref().unwrap_err());
    assert!(error.contains("flips at q_min"), "{}", error);

    // The full-netlist check holds 9 fC and the driven verdict
    let low = replayed[0].as_ref().unwrap().clone();
    let checks = pool.run(vec![
        capacitor_job("qcrit_low", &capacitor_setting(false), &plan, Some(&low)),
        capacitor_job(
            "qcrit_driven",
            &capacitor_setting(false),
            &plan,
            Some(driven),
        ),
    ]);
    let confirmed = qcrit::confirm(
        checks[0].as_ref().unwrap(),
        &capacitor_setting(false),
        &plan,
        1.8,
        &low,
    )
    .unwrap();
    assert_eq!(confirmed.len(), 2);
    for checked in &confirmed {
        let runs = &checked.runs;
        assert_eq!(runs.len(), 2);
        assert!(!runs[0].flipped && runs[1].flipped);
        assert!(runs.iter().all(|run| run.injected_error() < 0.01));
        assert_eq!(checked.miss, None);
    }
    let confirmed = qcrit::confirm(
        checks[1].as_ref().unwrap(),
        &capacitor_setting(false),
        &plan,
        1.8,
        driven,
    )
    .unwrap();
    assert!(confirmed
        .iter()
        .all(|checked| checked.runs.len() == 1 && !checked.runs[0].flipped));

    // A charge found too low holds at 1.05 Q on the whole cell: a miss
    // with its figures, not a failed check
    let low_found = vec![Found {
        temp: 25.0,
        clock: false,
        verdict: Verdict::Charge(5.0),
    }];
    let result = pool.run(vec![capacitor_job(
        "qcrit_low",
        &capacitor_setting(false),
        &plan,
        Some(&low_found),
    )]);
    let confirmed = qcrit::confirm(
        result[0].as_ref().unwrap(),
        &capacitor_setting(false),
        &plan,
        1.8,
        &low_found,
    )
    .unwrap();
    assert_eq!(
        confirmed[0].miss.as_deref(),
        Some("held at 1.05 Q (5.2500 fC)")
    );
}

#[test]
fn failed_or_missing_step_fails() {
    let folder = tempfile::tempdir().unwrap();
    let pool = pool(folder.path());
    let plan = plan();
    let setting = capacitor_setting(false);
    let job = capacitor_job("qcrit_low", &setting, &plan, None);

    // A measurement that fails in step 3 only
    let mut failed = job.clone();
    failed.label = "failed step".into();
    failed.deck = job.deck.replacen(
        "\n      let flip =",
        "\n      if run eq 3\n        meas tran net_after find v(OUT) at=1\n      end\n      let flip =",
        1,
    );
    assert_ne!(failed.deck, job.deck);

    // Step 5 prints no charge
    let mut missing = job.clone();
    missing.label = "missing step".into();
    missing.deck = job.deck.replacen(
        "      foreach field charge flip\n",
        "      if run ne 5\n        echo -n \"value: \"\n        \
         print t{$&temperature_index}_p{$&phase}_s{$&run}_charge\n      end\n      \
         foreach field flip\n",
        1,
    );
    assert_ne!(missing.deck, job.deck);

    let results = pool.run(vec![failed, missing]);
    let error = format!("{:#}", results[0].as_ref().unwrap_err());
    assert!(
        error.contains("meas tran net_after find v(out) at=1 failed!"),
        "{}",
        error
    );
    assert_eq!(
        fs::read_dir(folder.path().join("cache")).unwrap().count(),
        1
    );

    let error = format!(
        "{:#}",
        qcrit::replay(results[1].as_ref().unwrap(), &setting, &plan, 1.8).unwrap_err()
    );
    assert!(
        error.contains("step 5") && error.contains("t0_p0_s5_charge was not printed"),
        "{}",
        error
    );
}

// ---------------------------------------------------------------------------
// Replay on printed values
// ---------------------------------------------------------------------------

/// Values that the search deck would print for a net that flips from
/// `threshold` fC up.
fn printed(threshold: f64, setting: &Setting, plan: &Qcrit) -> Values {
    let rail = |level: bool| if level { 1.8 } else { 0.0 };
    let (q_min, q_max) = (plan.q_min * 1e15, plan.q_max * 1e15);
    let mut values = Values::new();
    values.insert("half".into(), 0.9);
    for (index, temp) in plan.temps.iter().enumerate() {
        for phase in 0..2usize {
            let output = setting.output_levels[phase];
            let (mut low, mut high) = (q_min, q_max);
            let mut run = 0;
            loop {
                let at = match run {
                    0 => q_min,
                    1 => q_max,
                    _ => (low * high).sqrt(),
                };
                let flip = at >= threshold;
                let head = format!("t{}_p{}_s{}", index, phase, run);
                for (field, value) in [
                    ("charge", at),
                    ("net_before", rail(setting.value)),
                    ("output_before", rail(output)),
                    ("net_after", rail(setting.value ^ flip)),
                    ("output_after", rail(output ^ flip)),
                    ("temperature", *temp),
                    ("flip", if flip { 1.0 } else { 0.0 }),
                ] {
                    values.insert(format!("{}_{}", head, field), value);
                }
                run += 1;
                let stop = (run == 1 && flip) || (run == 2 && !flip);
                if run > 2 {
                    if flip {
                        high = at;
                    } else {
                        low = at;
                    }
                }
                if stop || run == plan.steps + 2 {
                    break;
                }
            }
            values.insert(format!("t{}_p{}_runs", index, phase), run as f64);
        }
    }
    values
}

fn dfrtp_setting() -> Setting {
    let levels = |clock: bool| {
        PinLevels::from([
            ("CLK".to_string(), clock),
            ("D".to_string(), true),
            ("RESET_B".to_string(), true),
        ])
    };
    Setting {
        net: "a_1108_47#".into(),
        value: true,
        clock: "CLK".into(),
        sequence: vec![levels(false), levels(true)],
        output: "Q".into(),
        output_levels: [true, true],
    }
}

fn three_temperatures() -> Qcrit {
    Qcrit {
        temps: vec![-40.0, 25.0, 125.0],
        ..plan()
    }
}

#[test]
fn replay_finds_the_threshold() {
    let plan = three_temperatures();
    let setting = dfrtp_setting();
    let found = qcrit::replay(&printed(12.5, &setting, &plan), &setting, &plan, 1.8).unwrap();
    assert_eq!(found.len(), 6);
    for case in &found {
        match case.verdict {
            Verdict::Charge(charge) => assert!((charge / 12.5 - 1.0).abs() < 1e-3, "{}", charge),
            Verdict::Driven => panic!("{:?}", case),
        }
    }
    assert_eq!(
        found
            .iter()
            .map(|case| (case.temp, case.clock))
            .collect::<Vec<_>>(),
        vec![
            (-40.0, false),
            (-40.0, true),
            (25.0, false),
            (25.0, true),
            (125.0, false),
            (125.0, true)
        ]
    );
}

#[test]
fn bracket_ends() {
    let plan = three_temperatures();
    let setting = dfrtp_setting();

    let driven = qcrit::replay(&printed(500.0, &setting, &plan), &setting, &plan, 1.8).unwrap();
    assert!(driven.iter().all(|case| case.verdict == Verdict::Driven));

    let error = qcrit::replay(&printed(0.05, &setting, &plan), &setting, &plan, 1.8).unwrap_err();
    assert!(
        format!("{:#}", error).contains("flips at q_min"),
        "{:#}",
        error
    );

    // q_max itself flips; a hair above does not
    let at_max = qcrit::replay(&printed(200.0, &setting, &plan), &setting, &plan, 1.8).unwrap();
    assert!(at_max
        .iter()
        .all(|case| matches!(case.verdict, Verdict::Charge(charge) if charge > 199.0)));
}

#[test]
fn replay_rejects_tampered_output() {
    let plan = three_temperatures();
    let setting = dfrtp_setting();
    let good = printed(12.5, &setting, &plan);
    let fails = |values: &Values, wanted: &str| {
        let error = format!(
            "{:#}",
            qcrit::replay(values, &setting, &plan, 1.8).unwrap_err()
        );
        assert!(error.contains(wanted), "{} lacks {}", error, wanted);
    };

    let mut missing = good.clone();
    missing.remove("t1_p0_s7_net_after");
    fails(&missing, "t1_p0_s7_net_after was not printed");

    let mut decided = good.clone();
    let flip = decided["t0_p1_s4_flip"];
    decided.insert("t0_p1_s4_flip".into(), 1.0 - flip);
    fails(&decided, "the deck decided");

    let mut moved = good.clone();
    let charge = moved["t2_p0_s9_charge"];
    moved.insert("t2_p0_s9_charge".into(), charge * 1.001);
    fails(&moved, "the search gives");

    let mut extra = good.clone();
    extra.insert("t0_p0_s16_charge".into(), 1.0);
    fails(&extra, "beyond the search");

    let mut short = good.clone();
    short.insert("t0_p0_runs".into(), 10.0);
    fails(&short, "beyond the 10 runs printed");

    let mut cold = good.clone();
    cold.insert("t0_p0_s3_temperature".into(), 27.0);
    fails(&cold, "ran at 27 C, not -40 C");

    let mut unsettled = good.clone();
    unsettled.insert("t1_p1_s0_net_before".into(), 1.5);
    fails(&unsettled, "not settled at 1");

    let mut nan = good.clone();
    nan.insert("t1_p1_s2_output_after".into(), f64::NAN);
    fails(&nan, "is NaN");

    let mut no_half = good.clone();
    no_half.remove("half");
    fails(&no_half, "half was not printed");

    let mut other_supply = good;
    other_supply.insert("half".into(), 0.975);
    fails(&other_supply, "half is 9.75e-1, the supply's midpoint 9e-1");
}

// ---------------------------------------------------------------------------
// Flip decision
// ---------------------------------------------------------------------------

fn step(net_after: f64, output_after: f64) -> Step {
    Step {
        charge: 10.0,
        net_before: 1.8,
        output_before: 1.8,
        net_after,
        output_after,
        temperature: 25.0,
    }
}

#[test]
fn flip_needs_net_and_output_past_the_midpoint() {
    assert!(qcrit::flipped(&step(0.1, 0.0), true, true, 1.8));
    // the net has recovered by the sample time
    assert!(!qcrit::flipped(&step(1.7, 0.0), true, true, 1.8));
    // the output has not followed
    assert!(!qcrit::flipped(&step(0.1, 1.7), true, true, 1.8));
    // exactly at the midpoint is not past it
    assert!(!qcrit::flipped(&step(0.9, 0.0), true, true, 1.8));
    assert!(qcrit::flipped(&step(0.899, 0.0), true, true, 1.8));
    // a net at 0 with an output at 1 flips upward and downward
    let rising = Step {
        net_before: 0.0,
        ..step(1.0, 0.8)
    };
    assert!(qcrit::flipped(&rising, false, true, 1.8));
    assert!(!qcrit::flipped(&rising, false, false, 1.8));
}

/// ngspice reads the midpoint 9.75e-1 of a 1.95 V supply one unit in the
/// last place high. A net that samples exactly there has not flipped in the
/// deck, so the replay must decide about the printed midpoint.
#[test]
fn flip_is_decided_about_the_printed_midpoint() {
    let printed = 0.975f64.next_up();
    let rising = Step {
        net_before: 0.0,
        output_before: 0.0,
        ..step(printed, 1.9)
    };
    assert!(qcrit::flipped(&rising, false, false, 1.95));
    assert!(!qcrit::flipped_across(&rising, false, false, printed));
}

// ---------------------------------------------------------------------------
// Settings and the cell copy
// ---------------------------------------------------------------------------

fn dfrtp_4() -> (
    netlist::Subckt,
    sunode::graph::Graph,
    sunode::graph::levels::ComponentLevels,
    logic::Cell,
) {
    let spec = spec();
    let subckt = netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__dfrtp_4").unwrap();
    let (graph, levels, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
    (subckt, graph, levels, cell)
}

#[test]
fn dfrtp_4_settings() {
    let (_, graph, levels, cell) = dfrtp_4();
    let mut nets = qcrit::storage_nets(&graph, &levels);
    nets.sort();
    assert_eq!(
        nets,
        vec!["a_1108_47#", "a_1283_21#", "a_543_47#", "a_761_289#"]
    );

    // Q follows the slave net a_1108_47# in either phase
    for value in [false, true] {
        let setting = qcrit::setting(&graph, &levels, &cell, "a_1108_47#", value).unwrap();
        assert_eq!(setting.output, "Q");
        assert_eq!(setting.output_levels, [value, value]);
        assert!(setting.sequence.iter().all(|vector| vector["RESET_B"]));
        assert!(setting.sequence.iter().all(|vector| vector["D"] == value));
        assert!(setting.sequence.len() >= 2, "{:?}", setting.sequence);
    }
    for net in &nets {
        for value in [false, true] {
            qcrit::setting(&graph, &levels, &cell, net, value).unwrap();
        }
    }
    assert!(qcrit::setting(&graph, &levels, &cell, "a_27_47#", true).is_err());
}

#[test]
fn copy_carries_the_source_inside() {
    let (subckt, ..) = dfrtp_4();
    let copy = qcrit::injected(&subckt, "a_543_47#", true).unwrap();
    assert_eq!(copy.name, "sky130_fd_sc_hd__dfrtp_4_qcrit");
    assert_eq!(
        copy.ports.join(" "),
        format!("CLK D RESET_B VGND VNB VPB VPWR Q a_543_47# {}", RETURN)
    );
    let lines: Vec<&str> = copy.text.lines().collect();
    assert_eq!(
        lines[0],
        format!(
            ".subckt sky130_fd_sc_hd__dfrtp_4_qcrit CLK D RESET_B VGND VNB VPB VPWR Q a_543_47# {}",
            RETURN
        )
    );
    assert_eq!(
        lines[lines.len() - 2],
        qcrit::source_line("a_543_47#", true)
    );
    assert_eq!(lines[lines.len() - 1], ".ends");
    assert_eq!(lines.len(), subckt.text.lines().count() + 1);

    // a port already reached from outside is not added twice
    let port = qcrit::injected(&capacitor("qcrit_low"), "OUT", false).unwrap();
    assert_eq!(
        port.ports.join(" "),
        format!("CLK VGND VPWR OUT {}", RETURN)
    );

    let error = qcrit::injected(&subckt, "a_999_1#", true).unwrap_err();
    assert!(error.to_string().contains("no net a_999_1#"), "{}", error);
}

#[test]
fn search_deck_is_complete() {
    let job = capacitor_job(
        "qcrit_low",
        &capacitor_setting(false),
        &three_temperatures(),
        None,
    );
    assert!(job.deck.starts_with("sunode critical charge: qcrit_low\n"));
    assert!(job
        .deck
        .contains("compose temperatures values (-4e1) (2.5e1) (1.25e2) 0\n"));
    assert!(job.deck.contains("let last = 14 + 1\n"));
    assert!(!job.deck.contains("{{"));
    assert_eq!(job.expect.len(), 1 + 3 * 2 * 8);
    assert!(job.expect.contains(&"half".to_string()));
    assert!(job.expect.contains(&"t2_p1_runs".to_string()));
    assert!(job.expect.contains(&"t0_p0_s0_flip".to_string()));
}

// ---------------------------------------------------------------------------
// Tolerance and the committed report
// ---------------------------------------------------------------------------

#[test]
fn tolerance_in_both_orders() {
    assert!(qcrit::within(100.0, 101.99, 0.02));
    assert!(!qcrit::within(100.0, 102.01, 0.02));
    assert!(qcrit::within(100.0, 98.01, 0.02));
    assert!(!qcrit::within(100.0, 97.99, 0.02));
    // the reference sets the scale
    assert!(qcrit::within(101.99, 100.0, 0.02));
    assert!(!qcrit::within(102.05, 100.0, 0.02));
    assert!(!qcrit::within(0.0, 0.0, 0.02));
}

fn key(net: &str, value: bool, clock: bool, temp: &str) -> Key {
    Key {
        net: net.into(),
        value,
        clock,
        temp: temp.into(),
    }
}

fn row(key: Key, verdict: Verdict) -> Row {
    let checks = match verdict {
        Verdict::Charge(charge) => vec![
            CheckRun {
                charge: 0.95 * charge,
                flipped: false,
                injected: 0.95 * charge * 1.0002,
            },
            CheckRun {
                charge: 1.05 * charge,
                flipped: true,
                injected: 1.05 * charge * 0.9999,
            },
        ],
        Verdict::Driven => vec![CheckRun {
            charge: 200.0,
            flipped: false,
            injected: 199.99,
        }],
    };
    Row {
        key,
        verdict,
        checks,
        miss: None,
        full: Some(verdict),
        same: false,
    }
}

fn deck(net: &str, value: bool, kept: usize, seconds: [f64; 2]) -> Deck {
    Deck {
        net: net.into(),
        value,
        transistors: 34,
        kept,
        same: false,
        reduced_seconds: Some(seconds[0]),
        full_seconds: Some(seconds[1]),
    }
}

fn charges() -> Charges {
    let mut twin = row(key("a_543_47#", true, true, "-40"), Verdict::Charge(21.5));
    twin.full = Some(Verdict::Charge(21.4));
    Charges {
        cell: "sky130_fd_sc_hd__dfrtp_4".into(),
        depth: 1,
        rows: vec![
            row(key("a_543_47#", true, false, "-40"), Verdict::Driven),
            twin,
            row(
                key("a_1108_47#", false, false, "125"),
                Verdict::Charge(0.1234),
            ),
            row(key("a_1108_47#", false, true, "125"), Verdict::Driven),
        ],
        decks: vec![
            deck("a_543_47#", true, 34, [20.25, 20.5]),
            deck("a_1108_47#", false, 24, [12.0, 19.75]),
        ],
    }
}

fn report_of(charges: &Charges) -> anyhow::Result<String> {
    let spec = spec();
    qcrit::report_text(
        "sunode qcrit --spec specs/hd_sample.toml sky130_fd_sc_hd__dfrtp_4 --write reports/qcrit",
        &spec,
        &spec.corner[0],
        charges,
    )
}

fn report() -> String {
    report_of(&charges()).unwrap()
}

#[test]
fn report_reads_back() {
    let text = report();
    assert_eq!(text, fs::read_to_string(case("committed.md")).unwrap());
    assert!(text.contains("| tau_rise | 5 ps   |"), "{}", text);
    let committed = qcrit::parse_report(&text).unwrap();
    assert_eq!(committed.cell, "sky130_fd_sc_hd__dfrtp_4");
    assert_eq!(committed.rows.len(), 4);
    assert_eq!(
        committed.rows[&key("a_1108_47#", false, false, "125")],
        Verdict::Charge(0.1234)
    );
    assert_eq!(
        committed.rows[&key("a_543_47#", true, false, "-40")],
        Verdict::Driven
    );
    assert!(qcrit::compare(&committed, &charges(), &spec().qcrit).is_empty());
}

fn with_charge(index: usize, verdict: Verdict) -> Charges {
    let mut fresh = charges();
    fresh.rows[index].verdict = verdict;
    fresh
}

#[test]
fn comparison_with_the_committed_report() {
    let committed = qcrit::parse_report(&report()).unwrap();
    let plan = spec().qcrit;
    let problems = |fresh: &Charges| qcrit::compare(&committed, fresh, &plan);

    // 21.5 fC committed: 1.99% either way passes, 2.01% fails
    assert!(problems(&with_charge(1, Verdict::Charge(21.5 * 1.0199))).is_empty());
    assert!(problems(&with_charge(1, Verdict::Charge(21.5 * 0.9801))).is_empty());
    let high = problems(&with_charge(1, Verdict::Charge(21.5 * 1.0201)));
    assert_eq!(high.len(), 1, "{:?}", high);
    assert!(high[0].contains("beyond qcrit.tolerance"), "{}", high[0]);
    assert_eq!(
        problems(&with_charge(1, Verdict::Charge(21.5 * 0.9799))).len(),
        1
    );

    // driven must match driven
    let driven = problems(&with_charge(1, Verdict::Driven));
    assert!(driven[0].contains("driven where the committed report has 21.5000 fC"));
    let flipped = problems(&with_charge(0, Verdict::Charge(150.0)));
    assert!(flipped[0].contains("where the committed report has it driven"));

    // a case on one side only
    let mut fewer = charges();
    fewer.rows.pop();
    let gone = problems(&fewer);
    assert!(
        gone[0].contains("in the committed report but not measured"),
        "{:?}",
        gone
    );
    let mut more = charges();
    more.rows
        .push(row(key("a_761_289#", true, true, "25"), Verdict::Driven));
    assert!(problems(&more)[0].contains("missing from the committed report"));

    // a report made with other pulse constants
    let mut other = plan.clone();
    other.tau_fall = 300e-12;
    let constants = qcrit::compare(&committed, &charges(), &other);
    assert!(constants[0].contains("tau_fall 150 ps"), "{:?}", constants);
}

#[test]
fn committed_charge_in_the_other_order() {
    // the fresh run is the lower charge here: 21.5 committed as 21.93 fails
    let text = report_of(&with_charge(1, Verdict::Charge(21.94))).unwrap();
    let committed = qcrit::parse_report(&text).unwrap();
    let problems = qcrit::compare(&committed, &charges(), &spec().qcrit);
    assert_eq!(problems.len(), 1, "{:?}", problems);
    let text = report_of(&with_charge(1, Verdict::Charge(21.9))).unwrap();
    let committed = qcrit::parse_report(&text).unwrap();
    assert!(qcrit::compare(&committed, &charges(), &spec().qcrit).is_empty());
}

#[test]
fn garbled_or_missing_report_fails() {
    let good = report();
    for (from, to, wanted) in [
        (
            "|    21.5000 |",
            "|    21.5x00 |",
            "neither a positive number nor driven",
        ),
        (
            "|    21.5000 |",
            "|    -1.0000 |",
            "neither a positive number nor driven",
        ),
        (
            "| high  |      -40 |",
            "| hi    |      -40 |",
            "neither low nor high",
        ),
        (
            "|      1 | high  |",
            "|      2 | high  |",
            "neither 0 nor 1",
        ),
        (
            "|      -40 |    21.5000",
            "|      cold |    21.5000",
            "is not a number",
        ),
        ("| Temp (C) |", "| Temp     |", "no table headed Net"),
        ("| Constant |", "| Name     |", "no table headed Constant"),
        ("# Critical charge of", "# Charge of", "first line"),
        (
            "| held at q_max                     |",
            "| held at q_max |  |",
            "8 cells",
        ),
    ] {
        assert!(good.contains(from), "{}", from);
        let text = good.replacen(from, to, 1);
        let error = format!("{:#}", qcrit::parse_report(&text).unwrap_err());
        assert!(error.contains(wanted), "{} lacks {}", error, wanted);
    }

    // a row given twice
    let line = good
        .lines()
        .find(|line| line.contains("21.5000"))
        .unwrap()
        .to_string();
    let twice = good.replacen(&line, &format!("{}\n{}", line, line), 1);
    let error = format!("{:#}", qcrit::parse_report(&twice).unwrap_err());
    assert!(error.contains("given twice"), "{}", error);

    // no rows at all
    let body: String = good
        .lines()
        .filter(|line| !line.starts_with("| a_"))
        .map(|line| format!("{}\n", line))
        .collect();
    let error = format!("{:#}", qcrit::parse_report(&body).unwrap_err());
    assert!(error.contains("is empty"), "{}", error);

    // a missing file is a failed check, not a pass
    let folder = tempfile::tempdir().unwrap();
    let problems =
        qcrit::check_against(&folder.path().join("absent.md"), &charges(), &spec().qcrit);
    assert_eq!(problems.len(), 1);
    assert!(
        problems[0].contains("reading the committed report"),
        "{:?}",
        problems
    );
    let path = folder.path().join("garbled.md");
    fs::write(&path, good.replacen("|    21.5000 |", "|    lots |", 1)).unwrap();
    assert_eq!(
        qcrit::check_against(&path, &charges(), &spec().qcrit).len(),
        1
    );
    fs::write(&path, &good).unwrap();
    assert!(qcrit::check_against(&path, &charges(), &spec().qcrit).is_empty());
}

#[test]
fn corner_is_the_tt_one() {
    let mut spec = spec();
    assert_eq!(qcrit::corner(&spec).unwrap().name, "tt_025C_1v80");
    spec.corner[0].process = "ss".into();
    assert!(qcrit::corner(&spec).is_err());
}

#[test]
fn constants_on_the_terminal() {
    assert_eq!(
        qcrit::constants_line(&spec().qcrit),
        "tau_rise 5 ps, tau_fall 150 ps, q_min 0.1 fC, q_max 200 fC, steps 14"
    );
}

// ---------------------------------------------------------------------------
// Reduced charges against their full-deck twins
// ---------------------------------------------------------------------------

#[test]
fn twin_error_by_hand_in_both_orders() {
    // 10 fC on the whole cell: qcrit.tolerance of 2% allows 9.8 to 10.2 fC
    let tolerance = spec().qcrit.tolerance;
    assert_eq!(tolerance, 0.02);
    assert!((qcrit::twin_error(10.199, 10.0) - 0.0199).abs() < 1e-12);
    assert!((qcrit::twin_error(9.801, 10.0) + 0.0199).abs() < 1e-12);
    let agrees = |reduced: f64, full: f64| {
        qcrit::twin_agrees(
            Verdict::Charge(reduced),
            Verdict::Charge(full),
            tolerance,
            200.0,
        )
    };
    assert!(agrees(10.199, 10.0));
    assert!(!agrees(10.201, 10.0));
    assert!(agrees(9.801, 10.0));
    assert!(!agrees(9.799, 10.0));

    // The full charge sets the scale: 10 fC reduced against 10.2041 fC is
    // -2.0002%, against 10.204 fC -1.9992%
    assert!(!agrees(10.0, 10.2041));
    assert!(agrees(10.0, 10.204));

    // Driven agrees with driven, and with a charge within the tolerance of
    // q_max (200 fC / 1.02 = 196.08 fC), in either order
    let driven =
        |reduced: Verdict, full: Verdict| qcrit::twin_agrees(reduced, full, tolerance, 200.0);
    assert!(driven(Verdict::Driven, Verdict::Driven));
    assert!(!driven(Verdict::Driven, Verdict::Charge(150.0)));
    assert!(!driven(Verdict::Charge(150.0), Verdict::Driven));
    assert!(driven(Verdict::Driven, Verdict::Charge(196.1)));
    assert!(driven(Verdict::Charge(196.1), Verdict::Driven));
    assert!(!driven(Verdict::Driven, Verdict::Charge(196.0)));
    assert!(!driven(Verdict::Charge(196.0), Verdict::Driven));
}

fn with_twin(index: usize, reduced: f64, full: f64) -> Charges {
    let mut fresh = charges();
    fresh.rows[index].verdict = Verdict::Charge(reduced);
    fresh.rows[index].checks = row(fresh.rows[index].key.clone(), Verdict::Charge(reduced)).checks;
    fresh.rows[index].full = Some(Verdict::Charge(full));
    fresh
}

#[test]
fn worst_twin_error_in_both_orders() {
    // +0.5% on row 1 and -1.2% on row 2, then the sizes swapped
    let mut fresh = with_twin(1, 10.05, 10.0);
    let other = with_twin(2, 9.88, 10.0);
    fresh.rows[2] = other.rows[2].clone();
    let (error, key) = fresh.worst_twin_error().unwrap();
    assert!((error + 0.012).abs() < 1e-12, "{}", error);
    assert_eq!(key.net, "a_1108_47#");

    fresh.rows[1] = with_twin(1, 10.12, 10.0).rows[1].clone();
    fresh.rows[2] = with_twin(2, 9.95, 10.0).rows[2].clone();
    let (error, key) = fresh.worst_twin_error().unwrap();
    assert!((error - 0.012).abs() < 1e-12, "{}", error);
    assert_eq!(key.net, "a_543_47#");

    // Driven twins give no error
    let mut driven = charges();
    driven.rows.retain(|row| row.verdict == Verdict::Driven);
    assert!(driven.worst_twin_error().is_none());

    // A twin beyond the tolerance is named with its figures
    let beyond = with_twin(1, 10.3, 10.0).twin_misses(&spec().qcrit);
    assert_eq!(beyond.len(), 1);
    assert!(
        beyond[0].contains(
            "10.3000 fC on the reduced deck against 10.0000 fC on the whole cell, +3.00%, more than the 2% of qcrit.tolerance"
        ),
        "{}",
        beyond[0]
    );
    let flipped = {
        let mut fresh = charges();
        fresh.rows[0].full = Some(Verdict::Charge(150.0));
        fresh.twin_misses(&spec().qcrit)
    };
    assert!(flipped[0].contains("driven on the reduced deck against 150.0000 fC"));
}

#[test]
fn histogram_bins_count_edges_and_outliers() {
    let edges = qcrit::error_edges(0.02);
    assert_eq!(edges.len(), 17);
    assert_eq!((edges[0], edges[8], edges[16]), (-2.0, 0.0, 2.0));
    assert_eq!(edges[9], 0.25);

    let errors = [-2.6, -0.3, 0.0, 0.25, 0.1, 1.99, 2.0, 7.0];
    let bins = sunode::histogram::counts(&errors, &edges).unwrap();
    let names = sunode::histogram::bin_names(&edges);
    let count = |name: &str| bins[names.iter().position(|found| found == name).unwrap()];
    assert_eq!(count("below -2"), 1, "-2.6 in the open end bin");
    assert_eq!(count("-0.5 to -0.25"), 1);
    assert_eq!(count("0 to 0.25"), 2, "0 on its edge and 0.1");
    assert_eq!(count("0.25 to 0.5"), 1, "0.25 on its edge");
    assert_eq!(count("1.75 to 2"), 1);
    assert_eq!(
        count("2 and above"),
        2,
        "2 on its edge and 7 in the open end bin"
    );
    assert_eq!(bins.iter().sum::<usize>(), errors.len());

    // The report counts an error beyond the range in an end bin and says so
    let text = report_of(&with_twin(2, 10.3, 10.0)).unwrap();
    assert!(
        text.contains("1 of the 2 errors lie at or beyond 2% and are counted in the end bins."),
        "{}",
        text
    );
    assert!(text.contains("| 2 and above   |     1 |"), "{}", text);
    assert!(
        text.contains("outside the tolerance of its twin"),
        "{}",
        text
    );
    assert!(!report().contains("counted in the end bins"));

    // The drawing holds one bar a bin
    let drawing = qcrit::reduction_svg(&charges(), &spec().qcrit).unwrap();
    assert_eq!(drawing.matches("<rect").count(), edges.len() + 1);
    assert!(drawing.contains("(2 cases)"), "{}", drawing);
}

#[test]
fn report_needs_every_twin_and_its_seconds() {
    let mut fresh = charges();
    fresh.rows[3].full = None;
    let error = format!("{:#}", report_of(&fresh).unwrap_err());
    assert!(
        error.contains(
            "a_1108_47# at 0, clock high, 125 C: the full-deck twin of the search is missing"
        ),
        "{}",
        error
    );

    let mut fresh = charges();
    fresh.decks[1].full_seconds = None;
    let error = format!("{:#}", report_of(&fresh).unwrap_err());
    assert!(error.contains("kept no ngspice seconds"), "{}", error);

    let mut fresh = charges();
    fresh.decks.clear();
    assert!(report_of(&fresh).is_err());
}

#[test]
fn garbled_missing_or_empty_reduction_section_fails() {
    let good = report();
    let parse = |text: &str| format!("{:#}", qcrit::parse_report(text).unwrap_err());

    // A garbled full-deck charge
    let line = good
        .lines()
        .find(|line| line.contains("21.4000"))
        .unwrap()
        .to_string();
    let error = parse(&good.replacen(&line, &line.replace("21.4000", "21.4x00"), 1));
    assert!(
        error.contains("neither a positive number nor driven"),
        "{}",
        error
    );

    // A case with no twin row
    let error = parse(&good.replacen(&format!("{}\n", line), "", 1));
    assert!(error.contains("has no full-deck twin"), "{}", error);

    // A twin row whose reduced charge is not the charge table's
    let error = parse(&good.replacen(&line, &line.replacen("21.5000", "21.6000", 1), 1));
    assert!(error.contains("not in the charge table"), "{}", error);

    // Each section's table with no rows
    for (header, first) in [
        ("| Net        | Stored | Transistors |", "| a_543_47#  |"),
        ("| Error (%)     | Cases |", "| below -2"),
    ] {
        let start = good.find(header).unwrap_or_else(|| panic!("{}", header));
        let rows_start = start + good[start..].find(first).unwrap();
        let rows_end = rows_start + good[rows_start..].find("\n\n").unwrap() + 1;
        let text = format!("{}{}", &good[..rows_start], &good[rows_end..]);
        let error = parse(&text);
        assert!(error.contains("is empty"), "{}: {}", header, error);
    }
    let error = parse(
        &good
            .replacen("### 4.1 Error", "### 4.1 Errors", 1)
            .replacen("| Full (fC) | Error (%) |", "| Full (fC) | Err (%)   |", 1),
    );
    assert!(
        error.contains("no table headed Net | Stored | Clock | Temp (C) | Reduced (fC)"),
        "{}",
        error
    );
}

#[test]
fn misses_of_the_full_netlist_check_on_either_side() {
    let mut missed = charges();
    missed.rows[2].miss = Some("held at 1.05 Q (0.1296 fC)".into());
    let text = report_of(&missed).unwrap();
    assert!(
        text.contains("| missed: held at 1.05 Q (0.1296 fC) |"),
        "{}",
        text
    );
    assert!(
        text.contains("full-netlist check held at 1.05 Q (0.1296 fC)"),
        "{}",
        text
    );
    assert!(report().contains("Every reduced charge passed its full-netlist check"));
    let with_miss = qcrit::parse_report(&text).unwrap();
    assert_eq!(with_miss.missed.len(), 1);
    let plan = spec().qcrit;

    // The same miss on both sides is the listed case
    assert!(qcrit::compare(&with_miss, &missed, &plan).is_empty());
    let problems = qcrit::compare(&with_miss, &charges(), &plan);
    assert_eq!(problems.len(), 1, "{:?}", problems);
    assert!(problems[0].contains("where the committed report lists a miss"));
    let clean = qcrit::parse_report(&report()).unwrap();
    let problems = qcrit::compare(&clean, &missed, &plan);
    assert_eq!(problems.len(), 1, "{:?}", problems);
    assert!(problems[0].contains("where the committed report has it passing"));
}

#[test]
fn reduction_section_lists_decks_and_seconds() {
    let text = report();
    assert!(
        text.contains(
            "| a_1108_47# |      0 |          34 |   24 |             12.0 |          19.8 |"
        ),
        "{}",
        text
    );
    assert!(
        text.contains(
            "| all        |        |             |      |             32.2 |          40.2 |"
        ),
        "{}",
        text
    );
    assert!(
        text.contains("1 of the 2 decks keep 75% or more of the transistors."),
        "{}",
        text
    );
    assert!(
        text.contains("|      21.5000 |   21.4000 |    +0.467 |"),
        "{}",
        text
    );
}

#[test]
fn edits_that_contradict_the_report_fail() {
    let good = report();
    let parse = |text: &str| format!("{:#}", qcrit::parse_report(text).unwrap_err());
    for (from, to, wanted) in [
        (
            "| 0.25 to 0.5   |     1 |",
            "| 0.25 to 0.5   |     x |",
            "is not a count",
        ),
        (
            "| 0.25 to 0.5   |     1 |",
            "| 0.25 to 0.5   |     7 |",
            "where the errors give 1",
        ),
        (
            "| 0.25 to 0.5   |",
            "| 0.3 to 0.5    |",
            "does not start where",
        ),
        (
            "|          34 |   24 |",
            "|          34 |   99 |",
            "keeps 99 of 34",
        ),
        (
            "|    +0.467 |",
            "|    +9.999 |",
            "where the charges give '+0.467'",
        ),
        (
            "| a_1108_47# |      0 |          34 |",
            "| a_1109_47# |      0 |          34 |",
            "has no case in the charge table",
        ),
        (
            "|             32.2 |",
            "|             52.2 |",
            "not the sums of its rows",
        ),
        (
            "| held at 0.95 Q, flipped at 1.05 Q |              0.020 |",
            "| flipped at 0.95 Q, held at 1.05 Q |              0.020 |",
            "neither 'held at 0.95 Q, flipped at 1.05 Q' nor a miss",
        ),
        (
            "| held at q_max                     |              0.005 |",
            "| held at q_max                     |              lots  |",
            "injected error",
        ),
        (
            "Every reduced charge passed its full-netlist check",
            "Every charge passed",
            "neither lists misses nor says",
        ),
    ] {
        assert!(good.contains(from), "{}", from);
        let error = parse(&good.replacen(from, to, 1));
        assert!(error.contains(wanted), "{} lacks {}", error, wanted);
    }

    // A miss in the charge table that section 5 does not list
    let mut missed = charges();
    missed.rows[2].miss = Some("held at 1.05 Q (0.1296 fC)".into());
    let text = report_of(&missed).unwrap();
    let line = text
        .lines()
        .find(|line| line.contains("| full-netlist check held"))
        .unwrap()
        .to_string();
    let error = parse(&text.replacen(
        &line,
        &line.replace(
            "full-netlist check held at 1.05 Q (0.1296 fC)",
            "outside the tolerance of its twin",
        ),
        1,
    ));
    assert!(error.contains("not those of the charge table"), "{}", error);
    let error = parse(&text.replacen(
        "missed: held at 1.05 Q (0.1296 fC)",
        "missed: wobbled at 1.05 Q (0.1296 fC)",
        1,
    ));
    assert!(error.contains("names no outcome and share"), "{}", error);
}

#[test]
fn misses_of_another_kind_and_whole_cell_twins_are_compared() {
    let plan = spec().qcrit;
    let mut held = charges();
    held.rows[2].miss = Some("held at 1.05 Q (0.1296 fC)".into());
    let committed = qcrit::parse_report(&report_of(&held).unwrap()).unwrap();

    // The same kind at another charge is the listed miss; another kind is not
    let mut again = held.clone();
    again.rows[2].miss = Some("held at 1.05 Q (0.1300 fC)".into());
    assert!(qcrit::compare(&committed, &again, &plan).is_empty());
    let mut flipped = held.clone();
    flipped.rows[2].miss = Some("flipped at 0.95 Q (0.1172 fC)".into());
    let problems = qcrit::compare(&committed, &flipped, &plan);
    assert_eq!(problems.len(), 1, "{:?}", problems);
    assert!(problems[0].contains("where the committed report lists held at 1.05 Q"));

    // A fresh twin is held to the committed one: 21.4 fC committed
    let committed = qcrit::parse_report(&report()).unwrap();
    let twin = |full: f64| {
        let mut fresh = charges();
        fresh.rows[1].full = Some(Verdict::Charge(full));
        qcrit::compare(&committed, &fresh, &plan)
    };
    assert!(twin(21.4 * 1.0199).is_empty());
    let problems = twin(21.4 * 1.0201);
    assert_eq!(problems.len(), 1, "{:?}", problems);
    assert!(problems[0].contains("the whole cell"), "{}", problems[0]);
    assert_eq!(twin(21.4 * 0.9799).len(), 1);
}

#[test]
fn twins_of_ci_take_one_cutting_deck_of_each_net() {
    use sunode::twins::Twins;
    // Net, stored value and whether the deck keeps the whole cell
    let decks = [
        ("a", false, false),
        ("a", true, false),
        ("b", false, false),
        ("b", true, false),
        ("c", false, false),
        ("c", true, true),
        ("d", false, true),
        ("d", true, true),
    ];
    // 0 on the first net, 1 on the second, the other value where the
    // preferred deck cuts nothing, none where neither cuts
    assert_eq!(
        qcrit::twinned(Twins::Fixed, &decks),
        [true, false, false, true, true, false, false, false]
    );
    assert_eq!(
        qcrit::twinned(Twins::Every, &decks),
        [true, true, true, true, true, false, false, false]
    );
    let swapped = [("a", false, true), ("a", true, false)];
    assert_eq!(qcrit::twinned(Twins::Fixed, &swapped), [false, true]);
}

#[test]
fn decks_that_keep_the_whole_cell_are_their_own_twins() {
    let mut fresh = charges();
    fresh.decks[0].same = true;
    fresh.decks[0].full_seconds = None;
    for row in fresh.rows.iter_mut().take(2) {
        row.same = true;
        row.full = Some(row.verdict);
    }
    let text = report_of(&fresh).unwrap();
    assert!(
        text.contains("|             20.2 | same deck     |"),
        "{}",
        text
    );
    assert!(
        text.contains("|      21.5000 |   21.5000 | same deck |"),
        "{}",
        text
    );
    assert!(
        text.contains(
            "1 of the 2 decks keep 75% or more of the transistors, 1 of them the whole cell."
        ),
        "{}",
        text
    );
    let committed = qcrit::parse_report(&text).unwrap();
    assert_eq!(committed.same.len(), 2);
    assert_eq!(fresh.twinned(), 2);
    assert_eq!(fresh.same(), 2);

    // A same deck that differs from itself, or keeps fewer transistors
    let line = text
        .lines()
        .find(|line| line.contains("| same deck |") && line.contains("21.5000"))
        .unwrap()
        .to_string();
    let error = format!(
        "{:#}",
        qcrit::parse_report(&text.replacen(
            &line,
            &line.replacen("|   21.5000 |", "|   21.4000 |", 1),
            1
        ))
        .unwrap_err()
    );
    assert!(error.contains("differs from itself"), "{}", error);
    let error = format!(
        "{:#}",
        qcrit::parse_report(&text.replacen("|          34 |   34 |", "|          34 |   33 |", 1))
            .unwrap_err()
    );
    assert!(error.contains("not the same deck"), "{}", error);

    // The terminal line never says what a fault's catch looks for
    let line = qcrit::twin_line(&fresh, &spec().qcrit);
    assert!(!line.contains("beyond qcrit.tolerance"), "{}", line);
    assert!(
        line.contains("2 cases run on the whole cell too and 2 on decks that keep it whole"),
        "{}",
        line
    );
}

// ---------------------------------------------------------------------------
// A second simulation of one latch case
// ---------------------------------------------------------------------------

#[test]
fn dlxtp_1_latch_charge_is_taken_at_the_leakage_balance() {
    // A deck written apart from sunode's, starting with GATE low at its
    // operating point, gives 9.79 fC for a_560_47# at 1 with GATE low at
    // 25 C. A pulse 2 ns after GATE falls, before the floating a_659_47#
    // reaches its leakage balance, gave 9.6845 fC, 1.1% lower.
    let spec = spec();
    let subckt = netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__dlxtp_1").unwrap();
    let (graph, levels, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells).unwrap();
    let setting = qcrit::setting(&graph, &levels, &cell, "a_560_47#", true).unwrap();
    let copy = qcrit::injected(&subckt, &setting.net, setting.value).unwrap();
    let bench = Bench::new(&spec, &spec.corner[0], &copy).unwrap();
    let job = qcrit::search_job("dlxtp_1 a_560_47#=1", &bench, &setting, &plan()).unwrap();

    let folder = tempfile::tempdir().unwrap();
    let values = pool(folder.path()).run(vec![job]).remove(0).unwrap();
    let found = qcrit::replay(&values, &setting, &plan(), 1.8).unwrap();
    let low = found.iter().find(|case| !case.clock).unwrap();
    let Verdict::Charge(charge) = low.verdict else {
        panic!("{:?}", low)
    };
    assert!((charge / 9.79 - 1.0).abs() < 0.003, "{} fC", charge);
}

#[test]
fn share_that_keeps_most_of_the_cell_and_deck_totals_at_their_limits() {
    // 26 of 34 transistors is 76.5%, past 75%; 25 of 34 is 73.5%
    let kept = |count: usize| {
        let mut fresh = charges();
        fresh.decks[1].kept = count;
        report_of(&fresh).unwrap()
    };
    assert!(kept(26).contains("2 of the 2 decks keep 75% or more of the transistors."));
    assert!(kept(25).contains("1 of the 2 decks keep 75% or more of the transistors."));

    // Two rows of 0.1 s and the total allow 0.15 s of rounding: a total
    // 0.1 s from the rows' 32.2 s reads, 0.2 s does not
    let good = report();
    let total = "|             32.2 |          40.2 |";
    assert!(good.contains(total));
    let near = good.replacen(total, "|             32.3 |          40.2 |", 1);
    assert!(qcrit::parse_report(&near).is_ok());
    let far = good.replacen(total, "|             32.4 |          40.2 |", 1);
    let error = format!("{:#}", qcrit::parse_report(&far).unwrap_err());
    assert!(error.contains("not the sums of its rows"), "{}", error);
}
