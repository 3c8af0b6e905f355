// ---------------------------------------------------------------------------
// gate_guard.rs
// Pending rows against the accuracy gates
// ---------------------------------------------------------------------------

use std::fs;
use std::process::Command;

mod common;

use common::{root, scratch};

const REASON: &str = "   a reason";

/// The guard's exit status and its message on the model's configuration
/// with one pending row below the project's own rows.
fn guard(row: &str) -> (bool, String) {
    guard_on("signoff/gpio.toml", row)
}

fn guard_on(config: &str, row: &str) -> (bool, String) {
    let folder = scratch("gate_guard", &format!("{:x}", row.bytes().fold(0u64, |h, b| h.wrapping_mul(31).wrapping_add(b as u64))));
    let pending = folder.join("pending");
    let own = fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    fs::write(&pending, format!("{own}{row}\n")).expect("pending copy");
    let output = Command::new("bash")
        .arg(root().join("scripts/gate_guard"))
        .arg(root().join(config))
        .arg(&pending)
        .output()
        .expect("bash runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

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
    let output = Command::new("bash")
        .arg(root().join("scripts/gate_guard"))
        .arg(root().join("signoff/gpio.toml"))
        .arg(root().join("signoff/no_such_list"))
        .output()
        .expect("bash runs");
    assert!(!output.status.success(), "a missing pending list passed");
}
