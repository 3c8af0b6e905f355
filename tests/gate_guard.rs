// ---------------------------------------------------------------------------
// gate_guard.rs
// Pending rows against the accuracy gates
// ---------------------------------------------------------------------------

use std::fs;
use std::path::Path;
use std::process::Command;

mod common;

use common::{executable, root, scratch};

const REASON: &str = "   a reason";
const CASES:  &str = "tests/cases/gate_guard";

/// The guard's exit status and its message on a configuration and a
/// pending list, both named from the project's root.
fn run_guard(config: &str, pending: &Path) -> (bool, String) {
    let output = Command::new(executable())
        .args(["gate-guard", config])
        .arg(pending)
        .current_dir(root())
        .output()
        .expect("runway-ibis runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

/// The guard on the model's configuration with one pending row below the
/// project's own rows.
fn guard(row: &str) -> (bool, String) {
    guard_on("signoff/gpio.toml", row)
}

fn guard_on(config: &str, row: &str) -> (bool, String) {
    let folder = scratch("gate_guard", &format!("{:x}", config.bytes().chain(row.bytes()).fold(0u64, |h, b| h.wrapping_mul(31).wrapping_add(b as u64))));
    let pending = folder.join("pending");
    let own = fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    fs::write(&pending, format!("{own}{row}\n")).expect("pending copy");
    run_guard(config, &pending)
}

fn case(name: &str) -> String {
    format!("{CASES}/{name}.toml")
}

/// A row that covers gate dc_level of a case must fail, naming the gate and
/// the row's key, and a row beside it that covers no gate must pass.
fn assert_gate_found(name: &str) {
    let key = format!("{name}:spec:dc_level");
    let (passed, message) = guard_on(&case(name), &format!("{key}{REASON}"));
    assert!(!passed, "{key} passed");
    assert!(message.contains("accuracy gate dc_level stands on") && message.contains(&key), "{key}: {message}");
    let (passed, message) = guard_on(&case(name), &format!("{name}:spec:iv_rows{REASON}"));
    assert!(passed, "{name}:spec:iv_rows failed: {message}");
}

fn assert_refused(name: &str, words: &str) {
    let (passed, message) = guard_on(&case(name), "");
    assert!(!passed, "{name} passed");
    assert!(message.starts_with("runway-ibis: ") && message.contains(words), "{name}: no '{words}' in {message}");
}

// ---- Project's configurations ----------------------------------------------

#[test]
fn every_key_form_covering_a_gate_fails() {
    for key in ["gpio:spec:dc_level", "gpio:spec", "gpio:spec:*", "gpio*:spec:dc_level", "gpio:spec:dc_*", "*:spec:vt_load_line", "gpio-dense:spec:vt_load_line"] {
        let (passed, message) = guard(&format!("{key}{REASON}"));
        assert!(!passed, "{key} passed");
        assert!(message.contains("accuracy gate") && message.contains(key), "{key}: {message}");
    }
}

#[test]
fn kit_median_gate_never_stands_pending() {
    for key in ["gpio_kit:spec:kit_median", "gpio_kit:spec", "*:spec:kit_*", "gpio_kit:spec:kit_*"] {
        let (passed, message) = guard_on("signoff/gpio_kit.toml", &format!("{key}{REASON}"));
        assert!(!passed, "{key} passed");
        assert!(message.contains("accuracy gate") && message.contains(key), "{key}: {message}");
    }
    // The printed median of a left-out column gates nothing
    let (passed, message) = guard_on("signoff/gpio_kit.toml", &format!("gpio_kit:spec:kit_median_left_out{REASON}"));
    assert!(passed, "{message}");
    assert!(guard_on("signoff/gpio_kit.toml", "").0, "the project's own list failed on the kit's configuration");
}

#[test]
fn rows_that_cover_no_gate_pass() {
    for key in ["gpio:spec:iv_rows", "gpio:spec:iv_*", "gpio:faults", "gpio:bench:dc_level", "other:spec:dc_level", "runway-ibis:dc_level"] {
        let (passed, message) = guard(&format!("{key}{REASON}"));
        assert!(passed, "{key} failed: {message}");
    }
    assert!(guard("").0, "the project's own list failed");
}

#[test]
fn garbled_rows_and_missing_files_fail() {
    for row in ["gpio", "gpio:spec:dc_level:extra   a reason", ":spec:dc_level   a reason", "gpio::dc_level   a reason", "gpio:spec:", "gpio:spec:dc_level"] {
        let (passed, message) = guard(row);
        assert!(!passed, "{row:?} passed");
        assert!(message.contains("garbled"), "{row:?}: {message}");
    }
    let (passed, _) = run_guard("signoff/gpio.toml", &root().join("signoff/no_such_list"));
    assert!(!passed, "a missing pending list passed");
    let (passed, message) = run_guard(&case("no_such_configuration"), &root().join("signoff/pending"));
    assert!(!passed && message.contains("no_such_configuration.toml"), "a missing configuration passed: {message}");
}

// ---- Forms of TOML ---------------------------------------------------------

#[test]
fn about_in_single_quotes_is_a_gate() {
    assert_gate_found("single_quotes");
}

#[test]
fn about_before_name_is_a_gate() {
    assert_gate_found("about_first");
}

#[test]
fn indented_keys_hold_a_gate() {
    assert_gate_found("indented");
}

#[test]
fn gate_of_an_included_file_is_found() {
    assert_gate_found("include_once");
}

#[test]
fn gate_two_includes_down_is_found() {
    assert_gate_found("include_twice");
}

#[test]
fn three_forms_on_one_list_fail_by_each_gate() {
    let (passed, message) = run_guard(&case("three_forms"), &root().join(CASES).join("three_forms.pending"));
    assert!(!passed, "three_forms passed");
    for gate in ["dc_level", "vt_load_line", "dc_solver"] {
        assert!(message.contains(&format!("accuracy gate {gate} stands on")) && message.contains(&format!("three_forms:spec:{gate}")), "no {gate} in {message}");
    }
    assert!(!message.contains("iv_rows"), "{message}");
}

// ---- Names -----------------------------------------------------------------

#[test]
fn name_is_filled_from_vars() {
    for key in ["pad-dense:spec:dc_level", "pad-dense:spec", "pad-*:spec:dc_level", "variant:spec:dc_level"] {
        let (passed, message) = guard_on(&case("variant"), &format!("{key}{REASON}"));
        assert!(!passed, "{key} passed");
        assert!(message.contains("accuracy gate dc_level") && message.contains(key), "{key}: {message}");
    }
    for key in ["pad-sparse:spec:dc_level", "pad:spec:dc_level", "pad-$variant:spec:dc_level"] {
        let (passed, message) = guard_on(&case("variant"), &format!("{key}{REASON}"));
        assert!(passed, "{key} failed: {message}");
    }
}

#[test]
fn configuration_file_named_signoff_is_main() {
    for key in ["main:spec:dc_level", "signoff:spec"] {
        let (passed, message) = guard_on(&case("signoff"), &format!("{key}{REASON}"));
        assert!(!passed, "{key} passed");
        assert!(message.contains("accuracy gate dc_level") && message.contains(key), "{key}: {message}");
    }
}

// ---- Configurations that can't be read -------------------------------------

#[test]
fn rows_without_an_accuracy_gate_fail() {
    assert_refused("no_gate", "no accuracy gate");
}

#[test]
fn missing_include_fails_by_its_path() {
    assert_refused("missing_include", "tests/cases/gate_guard/no_such_file.toml");
}

#[test]
fn include_that_is_not_toml_fails_by_its_path() {
    assert_refused("garbled_include", "tests/cases/gate_guard/garbled.toml");
}

#[test]
fn include_cycle_fails() {
    assert_refused("cycle", "include cycle");
}

#[test]
fn spec_row_without_a_name_fails() {
    assert_refused("nameless", "[[spec]] row without a name");
}
