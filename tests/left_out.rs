// ---------------------------------------------------------------------------
// left_out.rs
// Left-out columns beside the pending list and the gate rows
// ---------------------------------------------------------------------------

mod common;

use std::fs;

use runway_ibis::config::Gate;
use runway_ibis::ibis::Column;
use runway_ibis::left_out;
use runway_ibis::project::Project;

fn read(path: &str) -> String {
    fs::read_to_string(common::root().join(path)).expect(path)
}

/// The [[spec]] row of a sign-off file by name.
fn spec_row(config: &toml::Value, name: &str) -> toml::Value {
    let rows = config.get("spec").and_then(toml::Value::as_array).expect("[[spec]] rows");
    rows.iter().find(|row| row.get("name").and_then(toml::Value::as_str) == Some(name)).cloned().unwrap_or_else(|| panic!("no row {name}"))
}

fn corners_of(row: &toml::Value) -> Vec<String> {
    let list = row.get("corners").and_then(toml::Value::as_array).expect("a corners list");
    list.iter().map(|c| c.as_str().expect("a corner name").to_string()).collect()
}

/// Kit corners whose column the spec file leaves out for the kit median, or
/// writes.
fn kit_corners(project: &Project, left: bool) -> Vec<String> {
    let entries: Vec<_> = project.spec.model.left_out.iter().filter(|e| e.gate == Gate::KitMedian.name()).cloned().collect();
    let columns: Vec<Column> = left_out::columns(&entries).expect("left-out columns");
    project.kit_corners.iter().filter(|k| columns.contains(&k.column) == left).map(|k| k.corner.name.clone()).collect()
}

#[test]
fn every_left_out_column_stands_on_the_pending_list_with_its_figure() {
    let project = common::project();
    let pending = read("signoff/pending");
    assert!(!project.spec.model.left_out.is_empty(), "the test needs a left-out column");
    for entry in &project.spec.model.left_out {
        let key = format!("runway-ibis:left_out_{}", entry.corner);
        let row = pending.lines().find(|line| line.split_whitespace().next() == Some(key.as_str())).unwrap_or_else(|| panic!("no pending row {key}"));
        let unit = Gate::from_name(&entry.gate).expect("a gate").unit();
        assert!(row.contains(&format!("{:.2}{unit}", entry.figure)), "{key} lacks the figure {}{unit}: {row}", entry.figure);
        // Both name the run that measured the figure by its commit
        let commit = entry.run.split_once("commit ").and_then(|(_, rest)| rest.split([',', ' ', ')']).next()).expect("the entry's run names a commit");
        assert!(row.contains(&format!("commit {commit}")), "{key} names another run than the entry's commit {commit}: {row}");
    }
    for line in pending.lines().filter(|line| line.starts_with("runway-ibis:left_out_")) {
        let key = line.split_whitespace().next().expect("a key");
        let corner = key.trim_start_matches("runway-ibis:left_out_");
        assert!(project.spec.model.left_out.iter().any(|e| e.corner == corner), "{key} has no [model] left_out entry");
    }
}

#[test]
fn kit_median_gate_judges_the_kit_corners_of_written_columns_only() {
    let project = common::project();
    let config: toml::Value = toml::from_str(&read("signoff/gpio_kit.toml")).expect("gpio_kit.toml");
    assert_eq!(config.get("include").and_then(toml::Value::as_str), Some(project.spec.kit.corners.as_str()));

    let gate = spec_row(&config, "kit_median");
    assert_eq!(corners_of(&gate), kit_corners(&project, false));
    assert!(gate.get("about").and_then(toml::Value::as_str).is_some_and(|about| about.starts_with("accuracy gate")));
    assert!(gate.get("stretch").is_none(), "the kit median gate gates nothing");

    let printed = spec_row(&config, "kit_median_left_out");
    assert_eq!(corners_of(&printed), kit_corners(&project, true));
    assert_eq!(printed.get("stretch").and_then(toml::Value::as_bool), Some(true));
    assert_eq!(printed.get("figure"), gate.get("figure"));
    assert_eq!(printed.get("max"), gate.get("max"));
}

#[test]
fn model_bench_takes_no_kit_figure() {
    let config: toml::Value = toml::from_str(&read("signoff/gpio.toml")).expect("gpio.toml");
    let rows = config.get("spec").and_then(toml::Value::as_array).expect("[[spec]] rows");
    for row in rows {
        let figure = row.get("figure").and_then(toml::Value::as_str).expect("a figure");
        assert!(!figure.starts_with("kit."), "signoff/gpio.toml judges {figure} at the model's corners");
    }
}
