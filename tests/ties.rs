// ---------------------------------------------------------------------------
// ties.rs   search decisions at the printed digits of each limit
// ---------------------------------------------------------------------------

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};

use sunode::measure::constraint::{
    self, Bracket, Check, Criterion, Limits, Rule, Run, GLITCH, PUSH_OUT, SETTLED,
};
use sunode::sim::{Job, Pool, Values};

const VDD: f64 = 1.8;
const STEPS: usize = 9;

/// Search p4 of the hold of SCD against CLK, fall table, of
/// sky130_fd_sc_hd__sdfrtp_1 at tt_025C_1v80 (CLK and SCD slews 0.5 ns),
/// recorded by `ngspice -b` from the reduced deck that `sunode characterise`
/// wrote for specs/hd_seq.toml cut down to that cell. With six printed
/// digits its step 8 tied the push-out: the deck decided fail and the
/// replay pass. In full its delay lies 38 units in the last place above
/// the push-out, so the tie was one of six digits only.
const RECORDING: &str = "sdfrtp_1_hold_scd_p4.out";
const POINT: &str = "p4";

/// Bracket of p4 as the deck's long_ends and short_ends give it.
const BRACKET: Bracket = Bracket {
    long: 2.166667e-9,
    short: -2.166667e-9,
};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/decks")
        .join(name)
}

/// The clean edge that the hold deck's clean_edge.sp snippet decides: Q
/// low before, rising to VDD.
fn hold() -> Criterion {
    Criterion {
        check: Check::Hold,
        rule: Rule::Edge { clean: true },
        vdd: VDD,
        before: false,
        after: true,
    }
}

// ---------------------------------------------------------------------------
// Printed text
// ---------------------------------------------------------------------------

/// The text that a recording prints for `name`.
fn printed(recording: &str, name: &str) -> String {
    let head = format!("value: {} = ", name);
    recording
        .lines()
        .find_map(|line| line.strip_prefix(&head))
        .unwrap_or_else(|| panic!("{} is not in the recording", name))
        .trim()
        .to_string()
}

/// A value as ngspice prints it with numdgt 17.
fn text(value: f64) -> String {
    format!("{:.17e}", value)
}

/// `text` with its last mantissa digit moved by `units`, carrying through
/// the digits before it. The exponent is kept as written.
fn step(text: &str, units: i64) -> String {
    let (mantissa, exponent) = text.split_once(['e', 'E']).unwrap();
    let (sign, magnitude) = match mantissa.strip_prefix('-') {
        Some(rest) => ("-", rest),
        None => ("", mantissa),
    };
    let (whole, fraction) = magnitude.split_once('.').unwrap();
    let digits: i128 = format!("{}{}", whole, fraction).parse().unwrap();
    let moved = digits + i128::from(units);
    let width = whole.len() + fraction.len();
    let moved = format!("{:0width$}", moved, width = width);
    assert_eq!(
        moved.len(),
        width,
        "{} moved by {} carries out",
        text,
        units
    );
    let (whole, fraction) = moved.split_at(whole.len());
    format!("{}{}.{}e{}", sign, whole, fraction, exponent)
}

/// Nearest text, one unit of the last digit at a time away from `text`
/// (`direction` 1 or -1), that reads as another double. The printed digits
/// go below one unit in the last place, so several units can read as the
/// same double.
fn next_text(text: &str, direction: i64) -> String {
    let value: f64 = text.parse().unwrap();
    let next = (1..10_000)
        .map(|units| step(text, direction * units))
        .find(|moved| moved.parse::<f64>().unwrap() != value)
        .unwrap();
    let expected = if direction > 0 {
        value.next_up()
    } else {
        value.next_down()
    };
    assert_eq!(
        next.parse::<f64>().unwrap(),
        expected,
        "{} to {}",
        text,
        next
    );
    next
}

/// What six significant digits, as `$&` echoes them, show of `text`.
fn six(text: &str) -> String {
    format!("{:.5e}", text.parse::<f64>().unwrap())
}

// ---------------------------------------------------------------------------
// Replay of printed runs
// ---------------------------------------------------------------------------

/// A passing run of `criterion` with `fields` replaced by printed texts,
/// read back as the replay reads it.
fn run(criterion: &Criterion, fields: &[(&str, &str)]) -> Run {
    let rail = if criterion.after { VDD } else { 0.0 };
    let old = if criterion.before { VDD } else { 0.0 };
    let mut values = Values::new();
    for (field, value) in [
        ("offset", 0.0),
        ("initial", old),
        ("final", rail),
        ("delay", 100e-12),
        ("excursion", 0.0),
        ("peak", VDD),
        ("pass", 0.0),
    ] {
        values.insert(format!("p0_step_1_{}", field), value);
    }
    for (field, printed) in fields {
        let value = printed
            .parse()
            .unwrap_or_else(|_| panic!("{} = {} does not parse", field, printed));
        values.insert(format!("p0_step_1_{}", field), value);
    }
    Run::read(&values, "p0_step_1", "offset", criterion).unwrap()
}

/// Decides on the criterion's own limits, which ngspice reads exactly at
/// 1.8 V (the recording's limits show it).
fn passes(criterion: &Criterion, fields: &[(&str, &str)], reference: &str) -> bool {
    let run = run(criterion, fields);
    criterion
        .passes(&run, Some(reference.parse().unwrap()))
        .unwrap()
}

/// Walks from `start` by one double in the failing direction while the
/// verdict stays pass, and returns the last passing value.
fn last_passing(start: f64, towards_fail: i64, pass: impl Fn(f64) -> bool) -> f64 {
    let mut value = start;
    while !pass(value) {
        value = if towards_fail > 0 {
            value.next_down()
        } else {
            value.next_up()
        };
    }
    loop {
        let next = if towards_fail > 0 {
            value.next_up()
        } else {
            value.next_down()
        };
        if !pass(next) {
            return value;
        }
        value = next;
    }
}

/// Checks that `at` passes, the next text towards the failing side fails
/// and the next text away from it passes, and that six digits cannot tell
/// the three apart.
fn either_side(name: &str, at: &str, towards_fail: i64, verdict: impl Fn(&str) -> bool) {
    let fail = next_text(at, towards_fail);
    let pass = next_text(at, -towards_fail);
    assert!(verdict(at), "{}: {} fails", name, at);
    assert!(!verdict(&fail), "{}: {} passes", name, fail);
    assert!(verdict(&pass), "{}: {} fails", name, pass);
    assert_eq!(six(at), six(&fail), "{}", name);
    assert_eq!(six(at), six(&pass), "{}", name);
}

// ---------------------------------------------------------------------------
// Recorded search
// ---------------------------------------------------------------------------

/// The recording through the pool, with a stand-in for ngspice that
/// prints it.
fn pool_values(recording: &Path, expect: Vec<String>) -> anyhow::Result<Values> {
    let folder = tempfile::tempdir().unwrap();
    let program = folder.path().join("ngspice");
    let script = format!(
        "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\ncat '{}'\n",
        recording.display()
    );
    fs::write(&program, script).unwrap();
    fs::set_permissions(&program, fs::Permissions::from_mode(0o755)).unwrap();
    let pool = Pool::with_search_path(
        &folder.path().join("sim"),
        1,
        &case("empty.lib"),
        "tt",
        folder.path().as_os_str(),
    )
    .unwrap();
    let deck = format!("recorded search\n* {}\n.end\n", recording.display());
    pool.run(vec![Job::new("recorded search", deck, expect)])
        .pop()
        .unwrap()
}

/// Names that the recording must hold: the deck's limits and p4.
fn names() -> Vec<String> {
    let mut names = hold().limit_names();
    names.extend(constraint::names(POINT, "offset", STEPS, &hold()));
    names
}

#[test]
fn recorded_search_replays_to_the_deck_verdict_at_every_step() {
    let values = pool_values(&case(RECORDING), names()).unwrap();
    let criterion = hold();
    assert_eq!(
        Limits::read(&values, &criterion).unwrap(),
        criterion.limits()
    );

    // Each run on its own
    let long = Run::read(&values, "p4_long", "offset", &criterion).unwrap();
    let reference = long.delay;
    for label in constraint::labels(STEPS) {
        let run = Run::read(
            &values,
            &format!("{}_{}", POINT, label),
            "offset",
            &criterion,
        )
        .unwrap();
        criterion.started(&run).unwrap();
        let pass = criterion.passes(&run, reference).unwrap();
        assert_eq!(pass, run.pass, "{}: {:?}", label, run);
    }

    // The whole search
    let answer = constraint::replay(&values, POINT, "offset", BRACKET, STEPS, &criterion).unwrap();
    assert_eq!(answer.edge, None);
    assert_eq!(answer.reference, reference);
    assert_eq!(answer.value, values["p4_step_9_offset"]);
}

#[test]
fn recorded_tie_is_decided_by_the_digits_beyond_six() {
    let recording = fs::read_to_string(case(RECORDING)).unwrap();
    let reference = printed(&recording, "p4_long_delay");
    let delay = printed(&recording, "p4_step_8_delay");
    let limit = (1.0 + PUSH_OUT) * reference.parse::<f64>().unwrap();

    // Six digits show the delay on the push-out, the full text past it
    assert_eq!(six(&delay), six(&text(limit)));
    assert!(
        delay.parse::<f64>().unwrap() > limit,
        "{} {}",
        delay,
        text(limit)
    );
    assert!(!passes(&hold(), &[("delay", &delay)], &reference));

    // Cut to six digits, the recording fails as the search did
    let values = pool_values(&case(RECORDING), names()).unwrap();
    let cut: Values = values
        .iter()
        .map(|(name, value)| (name.clone(), six(&text(*value)).parse().unwrap()))
        .collect();
    let error = format!(
        "{:#}",
        constraint::replay(&cut, POINT, "offset", BRACKET, STEPS, &hold()).unwrap_err()
    );
    assert!(
        error.contains("step_8: the deck decided fail and the replay pass"),
        "{}",
        error
    );
}

#[test]
fn missing_or_garbled_recorded_value_fails() {
    let recording = fs::read_to_string(case(RECORDING)).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let line = format!(
        "value: p4_step_8_delay = {}\n",
        printed(&recording, "p4_step_8_delay")
    );
    assert!(recording.contains(&line));

    let missing = folder.path().join("missing.out");
    fs::write(&missing, recording.replace(&line, "")).unwrap();
    let error = format!("{:#}", pool_values(&missing, names()).unwrap_err());
    assert!(error.contains("no value for p4_step_8_delay"), "{}", error);

    let garbled = folder.path().join("garbled.out");
    fs::write(
        &garbled,
        recording.replace(&line, "value: p4_step_8_delay = value: \n"),
    )
    .unwrap();
    let error = format!("{:#}", pool_values(&garbled, names()).unwrap_err());
    assert!(error.contains("garbled value line"), "{}", error);
}

// ---------------------------------------------------------------------------
// One printed digit either side of each limit
// ---------------------------------------------------------------------------

#[test]
fn push_out_moves_with_the_delay_and_with_the_reference() {
    let recording = fs::read_to_string(case(RECORDING)).unwrap();
    let reference = printed(&recording, "p4_long_delay");
    let delay = printed(&recording, "p4_step_8_delay");
    let setup = Criterion {
        check: Check::Setup,
        rule: Rule::Edge { clean: false },
        ..hold()
    };
    for criterion in [hold(), setup] {
        // Delay on the limit that the printed reference gives
        let limit = (1.0 + PUSH_OUT) * reference.parse::<f64>().unwrap();
        either_side("delay", &text(limit), 1, |moved| {
            passes(&criterion, &[("delay", moved)], &reference)
        });

        // Reference at the least that lets the printed delay pass
        let delay_value: f64 = delay.parse().unwrap();
        let least = last_passing(delay_value / (1.0 + PUSH_OUT), -1, |candidate| {
            passes(&criterion, &[("delay", &delay)], &text(candidate))
        });
        either_side("reference", &text(least), -1, |moved| {
            passes(&criterion, &[("delay", &delay)], moved)
        });
    }
}

#[test]
fn settled_band_moves_with_the_final_level_at_either_rail() {
    let band = SETTLED * VDD;
    for after in [true, false] {
        let criterion = Criterion {
            before: !after,
            after,
            ..hold()
        };
        let (rail, towards_fail) = if after { (VDD, -1) } else { (0.0, 1) };
        let start = if after { rail - band } else { rail + band };
        let edge = last_passing(start, towards_fail, |last| {
            passes(&criterion, &[("final", &text(last))], "1e-10")
        });
        either_side("final", &text(edge), towards_fail, |moved| {
            passes(&criterion, &[("final", moved)], "1e-10")
        });
    }
}

#[test]
fn glitch_moves_with_the_excursion() {
    let steady = Criterion {
        check: Check::Removal,
        rule: Rule::Steady,
        vdd: VDD,
        before: false,
        after: false,
    };
    for criterion in [hold(), steady] {
        let limit = text(GLITCH * VDD);
        either_side("excursion", &limit, 1, |moved| {
            passes(&criterion, &[("excursion", moved)], "1e-10")
        });
    }
}

#[test]
fn peak_moves_with_the_swing() {
    let follow = Criterion {
        check: Check::PulseWidth,
        rule: Rule::Follow,
        vdd: VDD,
        before: false,
        after: false,
    };
    let limit = text((1.0 - SETTLED) * VDD);
    either_side("peak", &limit, -1, |moved| {
        passes(&follow, &[("peak", moved)], "1e-10")
    });
}

#[test]
fn steps_carry_through_the_digits() {
    assert_eq!(
        step("2.53550000000000122e-10", 1),
        "2.53550000000000123e-10"
    );
    assert_eq!(
        step("2.53550000000000122e-10", -3),
        "2.53550000000000119e-10"
    );
    assert_eq!(
        step("1.79999999999999999e+00", 1),
        "1.80000000000000000e+00"
    );
    assert_eq!(
        step("-2.5355000000000002e-10", 1),
        "-2.5355000000000003e-10"
    );
}
