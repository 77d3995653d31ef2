// ---------------------------------------------------------------------------
// criteria.rs   criterion snippets in ngspice against the Rust replay
// ---------------------------------------------------------------------------

use std::path::Path;

use sunode::deck;
use sunode::measure::constraint::{Check, Criterion, Limits, Rule, Run};
use sunode::sim::{Job, Pool};
use sunode::spec::Spec;

const DECK: &str = include_str!("cases/constraints/criterion.sp");
const VDD: f64 = 1.8;
const PICO: f64 = 1e-12;
const BASE: f64 = 0.5e-9;
const TREF: f64 = 1e-9;
const TSTOP: f64 = 3e-9;
const REFERENCE: f64 = 200e-12;
const THRESHOLD: f64 = 0.9;

/// One drawn output waveform, as (seconds, volts) corners, and the verdict
/// that the criterion must give it.
struct Case {
    name: &'static str,
    criterion: Criterion,
    waveform: Vec<(f64, f64)>,
    pass: bool,
}

fn criterion(rule: Rule, before: bool, after: bool) -> Criterion {
    let check = match rule {
        Rule::Edge { clean: false } => Check::Setup,
        Rule::Edge { clean: true } => Check::Hold,
        Rule::Steady => Check::Removal,
        Rule::Follow => Check::PulseWidth,
    };
    Criterion {
        check,
        rule,
        vdd: VDD,
        before,
        after,
    }
}

/// A full edge from `from` volts that crosses the threshold `delay` after
/// the reference edge, in a 20 ps ramp, and ends at `to` volts.
fn edge(from: f64, to: f64, delay: f64) -> Vec<(f64, f64)> {
    let cross = TREF + delay;
    let share = (THRESHOLD - from) / (to - from);
    let start = cross - share * 20.0 * PICO;
    vec![(0.0, from), (start, from), (start + 20.0 * PICO, to)]
}

/// `corners` followed by dips of `depths` volts towards the other rail,
/// each 40 ps wide, from 1.5 ns on, 300 ps apart.
fn dips(mut corners: Vec<(f64, f64)>, depths: &[f64]) -> Vec<(f64, f64)> {
    let rail = corners.last().unwrap().1;
    let sign = if rail > VDD / 2.0 { -1.0 } else { 1.0 };
    for (index, depth) in depths.iter().enumerate() {
        let start = 1.5e-9 + index as f64 * 300.0 * PICO;
        corners.push((start, rail));
        corners.push((start + 20.0 * PICO, rail + sign * depth));
        corners.push((start + 40.0 * PICO, rail));
    }
    corners
}

/// A pulse from 0 that rises 100 ps after the reference, peaks at `peak`
/// volts and crosses the threshold back down `delay` after the reference.
fn pulse(peak: f64, delay: f64) -> Vec<(f64, f64)> {
    let up = TREF + 100.0 * PICO;
    let down = TREF + delay - (peak - THRESHOLD) / peak * 20.0 * PICO;
    vec![
        (0.0, 0.0),
        (up, 0.0),
        (up + 20.0 * PICO, peak),
        (down, peak),
        (down + 20.0 * PICO, 0.0),
    ]
}

fn cases() -> Vec<Case> {
    let setup = criterion(Rule::Edge { clean: false }, false, true);
    let falling = criterion(Rule::Edge { clean: false }, true, false);
    let clean = criterion(Rule::Edge { clean: true }, false, true);
    let steady = criterion(Rule::Steady, false, false);
    let follow = criterion(Rule::Follow, false, false);
    let case = |name, criterion, waveform, pass| Case {
        name,
        criterion,
        waveform,
        pass,
    };
    vec![
        // Push-out of 10% over a 200 ps reference, both edges
        case(
            "edge inside push-out",
            setup,
            edge(0.0, VDD, 219.5 * PICO),
            true,
        ),
        case(
            "edge past push-out",
            setup,
            edge(0.0, VDD, 220.5 * PICO),
            false,
        ),
        case(
            "falling inside push-out",
            falling,
            edge(VDD, 0.0, 219.5 * PICO),
            true,
        ),
        case(
            "falling past push-out",
            falling,
            edge(VDD, 0.0, 220.5 * PICO),
            false,
        ),
        // Settled level 10% from the rail
        case(
            "edge settles inside",
            setup,
            edge(0.0, 0.901 * VDD, 150.0 * PICO),
            true,
        ),
        case(
            "edge settles short",
            setup,
            edge(0.0, 0.899 * VDD, 150.0 * PICO),
            false,
        ),
        case("no edge", setup, vec![(0.0, 0.0), (TSTOP, 0.0)], false),
        // The last crossing counts: an early runt then a late edge
        case(
            "runt then late edge",
            setup,
            vec![
                (0.0, 0.0),
                (TREF + 90.0 * PICO, 0.0),
                (TREF + 110.0 * PICO, 1.2),
                (TREF + 130.0 * PICO, 0.0),
                (TREF + 290.0 * PICO, 0.0),
                (TREF + 310.0 * PICO, VDD),
            ],
            false,
        ),
        // Glitch of 10% after arrival, larger one first and last
        case(
            "clean edge, dips inside",
            clean,
            dips(edge(0.0, VDD, 150.0 * PICO), &[0.09, 0.17]),
            true,
        ),
        case(
            "clean edge, larger dip last",
            clean,
            dips(edge(0.0, VDD, 150.0 * PICO), &[0.09, 0.19]),
            false,
        ),
        case(
            "clean edge, larger dip first",
            clean,
            dips(edge(0.0, VDD, 150.0 * PICO), &[0.19, 0.09]),
            false,
        ),
        case(
            "clean edge past push-out",
            clean,
            edge(0.0, VDD, 220.5 * PICO),
            false,
        ),
        // Steady output, bumps from the rail
        case(
            "steady, bumps inside",
            steady,
            dips(vec![(0.0, 0.0)], &[0.09, 0.17]),
            true,
        ),
        case(
            "steady, larger bump last",
            steady,
            dips(vec![(0.0, 0.0)], &[0.09, 0.19]),
            false,
        ),
        case(
            "steady, larger bump first",
            steady,
            dips(vec![(0.0, 0.0)], &[0.19, 0.09]),
            false,
        ),
        case(
            "steady, drifted end",
            steady,
            vec![(0.0, 0.0), (2e-9, 0.0), (2.5e-9, 0.181)],
            false,
        ),
        // Pulse: peak 90% of the swing and return within the push-out
        case("pulse inside", follow, pulse(1.63, 219.0 * PICO), true),
        case("pulse peak short", follow, pulse(1.61, 219.0 * PICO), false),
        case(
            "pulse returns late",
            follow,
            pulse(1.8, 221.0 * PICO),
            false,
        ),
    ]
}

fn job(case: &Case) -> Job {
    let corners: Vec<String> = case
        .waveform
        .iter()
        .map(|(time, volts)| format!("{} {}", deck::number(*time), deck::number(*volts)))
        .collect();
    let measure = case
        .criterion
        .measurement("Q", THRESHOLD, "offset")
        .unwrap();
    let text = deck::fill(
        DECK,
        &[
            ("title", case.name.to_string()),
            ("waveform", corners.join(" ")),
            ("base", deck::number(BASE)),
            ("tref", deck::number(TREF)),
            ("tstop", deck::number(TSTOP)),
            ("reference", deck::number(REFERENCE)),
            ("try", deck::number(100.0 * PICO)),
            ("limits", case.criterion.limit_lines()),
            ("measure", measure),
        ],
    )
    .unwrap();
    let mut expect = case.criterion.limit_names();
    expect.extend(
        case.criterion
            .fields("offset")
            .iter()
            .map(|field| format!("p0_step_1_{}", field)),
    );
    Job::new(case.name, text, expect)
}

#[test]
fn snippets_print_the_fields_that_the_replay_reads() {
    for case in cases() {
        let text = case
            .criterion
            .measurement("Q", THRESHOLD, "offset")
            .unwrap();
        let made: Vec<String> = text
            .lines()
            .filter_map(|line| line.trim().strip_prefix("let p{$&point}_{$label}_"))
            .map(|rest| rest.split(' ').next().unwrap().to_string())
            .collect();
        let printed: Vec<String> = text
            .lines()
            .find_map(|line| line.trim().strip_prefix("foreach field "))
            .unwrap_or_else(|| panic!("{}: no print loop", case.name))
            .split_whitespace()
            .map(str::to_string)
            .collect();
        assert_eq!(made, case.criterion.fields("offset"), "{}", case.name);
        assert_eq!(printed, made, "{}", case.name);
        assert!(!text.contains("{{"), "{}", case.name);
        assert!(!text.contains("$&try\""), "{}", case.name);

        // Every limit vector that the snippet reads is made and printed
        let limits = case.criterion.limit_lines();
        for word in text.split(|c: char| !c.is_alphanumeric() && c != '_') {
            if word.starts_with("limit_") {
                assert!(
                    limits.contains(&format!("let {} = ", word)),
                    "{}: {}",
                    case.name,
                    word
                );
                assert!(
                    case.criterion.limit_names().contains(&word.to_string()),
                    "{}: {}",
                    case.name,
                    word
                );
            }
        }
    }
}

/// Each snippet decides in ngspice as `Criterion::passes` decides in Rust,
/// on both sides of every limit.
#[test]
fn snippets_and_replay_agree_at_each_limit() {
    let spec =
        Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/hd_sample.toml")).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let pool = Pool::new(
        folder.path(),
        spec.pool.jobs,
        &spec.models().unwrap(),
        &spec.corner[0].process,
    )
    .unwrap();
    let cases = cases();
    let results = pool.run(cases.iter().map(job).collect());

    let mut wrong = Vec::new();
    for (case, result) in cases.iter().zip(results) {
        let values = result.unwrap_or_else(|error| panic!("{}: {:#}", case.name, error));

        // A value that the snippet printed, then missing, garbled or not a number
        for field in case.criterion.fields("offset") {
            let name = format!("p0_step_1_{}", field);
            let mut missing = values.clone();
            missing.remove(&name);
            let mut garbled = values.clone();
            garbled.insert(name.clone(), f64::NAN);
            for broken in [missing, garbled] {
                if Run::read(&broken, "p0_step_1", "offset", &case.criterion).is_ok() {
                    wrong.push(format!("{}: read with {} broken", case.name, name));
                }
            }
        }
        let mut undecided = values.clone();
        undecided.insert("p0_step_1_pass".into(), 0.5);
        if Run::read(&undecided, "p0_step_1", "offset", &case.criterion).is_ok() {
            wrong.push(format!("{}: read a pass of 0.5", case.name));
        }

        let run = Run::read(&values, "p0_step_1", "offset", &case.criterion).unwrap();
        let limits = Limits::read(&values, &case.criterion).unwrap();
        let replayed = case
            .criterion
            .decides(&run, Some(REFERENCE), &limits)
            .unwrap();
        if run.pass != replayed || replayed != case.pass {
            wrong.push(format!(
                "{}: deck {}, replay {}, expected {}: {:?}",
                case.name, run.pass, replayed, case.pass, run
            ));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

// ---------------------------------------------------------------------------
// Limits as ngspice reads them
// ---------------------------------------------------------------------------

/// Supplies of the hd library's corners in the kit.
const SUPPLIES: [f64; 10] = [1.28, 1.35, 1.40, 1.44, 1.56, 1.60, 1.65, 1.76, 1.80, 1.95];

/// ngspice reads a number with its own parser, which is not correctly
/// rounded, so a limit written as text can read one unit in the last place
/// away from the double that Rust holds. At every supply of the kit the
/// printed limits must be accepted by the replay, and a value on a limit
/// as ngspice read it must be decided as the deck decides it.
#[test]
fn printed_limits_decide_at_every_supply() {
    let folder = tempfile::tempdir().unwrap();
    let models = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/decks/empty.lib");
    let pool = Pool::new(folder.path(), 1, &models, "tt").unwrap();
    let rules = [
        (Rule::Edge { clean: true }, false, true),
        (Rule::Follow, false, false),
    ];
    let mut jobs = Vec::new();
    let mut criteria = Vec::new();
    for vdd in SUPPLIES {
        for (rule, before, after) in rules {
            let criterion = Criterion {
                vdd,
                ..criterion(rule, before, after)
            };
            let deck = format!(
                "sunode limit check\nVload load 0 1\nRload load 0 1k\n.control\nset numdgt=17\nop\n{}\n.endc\n.end\n",
                criterion.limit_lines()
            );
            jobs.push(Job::new(
                &format!("{} V {:?}", vdd, rule),
                deck,
                criterion.limit_names(),
            ));
            criteria.push(criterion);
        }
    }

    let mut apart = Vec::new();
    for (criterion, result) in criteria.iter().zip(pool.run(jobs)) {
        let values = result.unwrap();
        let printed = Limits::read(&values, criterion).unwrap();
        let inside = Run {
            quantity: 0.0,
            initial: 0.0,
            last: printed.rail,
            delay: Some(200.0 * PICO),
            excursion: Some(0.0),
            peak: Some(criterion.vdd),
            pass: true,
        };

        // Each value on its limit as ngspice read it passes, as in the deck
        let mut on_limits = vec![
            (
                "push-out",
                Run {
                    delay: Some(printed.push_out * REFERENCE),
                    ..inside
                },
            ),
            (
                "glitch",
                Run {
                    excursion: Some(printed.glitch),
                    ..inside
                },
            ),
            (
                "peak",
                Run {
                    peak: Some(printed.peak),
                    ..inside
                },
            ),
        ];
        if printed.rail == 0.0 {
            on_limits.push((
                "band",
                Run {
                    last: printed.band,
                    ..inside
                },
            ));
        }
        for (limit, run) in &on_limits {
            let name = format!("{:.2} V {:?} {}", criterion.vdd, criterion.rule, limit);
            assert!(
                criterion.decides(run, Some(REFERENCE), &printed).unwrap(),
                "{}: {:?}",
                name,
                run
            );
            if !criterion.passes(run, Some(REFERENCE)).unwrap() {
                apart.push(name);
            }
        }
    }

    // Some of them fail on Rust's own limits
    eprintln!("decided apart on Rust's own limits: {}", apart.join(", "));
    assert!(!apart.is_empty());
}
