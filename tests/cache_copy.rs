// ---------------------------------------------------------------------------
// cache_copy.rs   judging the moved copy's characterisation log
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Exit status and messages of `scripts/cache_copy --judge` on a case log.
fn judge(case: &str) -> (bool, String) {
    let output = Command::new(root().join("scripts/cache_copy"))
        .arg("--judge")
        .arg(root().join("tests/cases/cache_copy").join(case))
        .output()
        .expect("scripts/cache_copy runs");
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    (output.status.success(), text)
}

#[test]
fn two_characterisations_from_the_cache_pass() {
    let (passed, text) = judge("cached.txt");
    assert!(passed, "{}", text);
    assert_eq!(text.matches("0 decks run").count(), 2, "{}", text);
}

#[test]
fn one_deck_run_fails_in_either_characterisation() {
    for case in ["first_ran_one.txt", "second_ran_one.txt"] {
        let (passed, text) = judge(case);
        assert!(!passed, "{}: {}", case, text);
        assert!(text.contains("ran decks"), "{}: {}", case, text);
    }
}

#[test]
fn a_missing_extra_or_garbled_count_fails() {
    for (case, expected) in [
        ("one_characterisation.txt", "expected two characterisations"),
        (
            "three_characterisations.txt",
            "expected two characterisations",
        ),
        ("no_count.txt", "expected two characterisations"),
        ("garbled.txt", "unreadable count"),
        ("nothing.txt", "no log"),
    ] {
        let (passed, text) = judge(case);
        assert!(!passed, "{}: {}", case, text);
        assert!(text.contains(expected), "{}: {}", case, text);
    }
}
