// ---------------------------------------------------------------------------
// kit.rs
// Liberty arcs, kit error statistics and edge measures
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use runway_ibis::config::{Corner, Gate};
use runway_ibis::correlate::kit::{self, Figure, KitPoint};
use runway_ibis::correlate::liberty::{self, Arc, ArcQuery, Table, Thresholds};
use runway_ibis::extract::vt::Trace;
use runway_ibis::flow::kit::check_conditions;
use runway_ibis::ibis::Column;
use runway_ibis::left_out::{self, Outcome};
use runway_ibis::measure;
use runway_ibis::project::Project;

/// Drive mode 6, strong push-pull, of the gpiov2 output arcs
const MODE_6: &str = "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";

/// The same mode as the case libraries write it, bit by bit
const MODE_6_BITS: &str = "( !OE_N & DM_2 & DM_1 & !DM_0 & !SLOW)";

/// The kit's Liberty view of the wrapped pad, under PDK_ROOT
const KIT_LIBERTY: &str = "sky130A/libs.ref/sky130_fd_io/lib/sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30.lib";

const LIBRARY_THRESHOLDS: Thresholds = Thresholds {
    input_rise:      0.5,
    input_fall:      0.5,
    output_rise:     0.5,
    output_fall:     0.5,
    slew_lower_rise: 0.2,
    slew_upper_rise: 0.8,
    slew_lower_fall: 0.2,
    slew_upper_fall: 0.8,
    slew_derate:     1.0,
};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
}

fn query(cell: &str, pin: &str, related_pin: &str, when: &str) -> ArcQuery {
    ArcQuery { cell: cell.into(), pin: pin.into(), related_pin: related_pin.into(), when: when.into() }
}

fn driver(when: &str) -> ArcQuery {
    query("driver", "PAD", "OUT", when)
}

fn buffer(file: &str) -> Arc {
    liberty::read_arc(&case(file), &query("buffer", "Y", "A", "")).expect("buffer arc")
}

fn refused(file: &str, query: &ArcQuery) -> String {
    match liberty::read_arc(&case(file), query) {
        Ok(arc) => panic!("{file} gave an arc when {}: {arc:?}", arc.when),
        Err(error) => error.message,
    }
}

fn close(found: f64, wanted: f64, share: f64) -> bool {
    (found - wanted).abs() <= share * wanted.abs()
}

fn close_all(found: &[f64], wanted: &[f64]) -> bool {
    found.len() == wanted.len() && found.iter().zip(wanted).all(|(a, b)| close(*a, *b, 1e-12))
}

fn same_table(found: &Table, wanted: &Table) {
    assert!(close_all(&found.index_1, &wanted.index_1), "{:?} against {:?}", found.index_1, wanted.index_1);
    assert!(close_all(&found.index_2, &wanted.index_2), "{:?} against {:?}", found.index_2, wanted.index_2);
    assert_eq!(found.values.len(), wanted.values.len());
    for (row, other) in found.values.iter().zip(&wanted.values) {
        assert!(close_all(row, other), "{row:?} against {other:?}");
    }
}

// ---- Arc finder ------------------------------------------------------------

#[test]
fn arc_picked_by_when() {
    let arc = liberty::read_arc(&case("arcs.lib"), &driver("( !OE_N & DM_2 &  DM_1 & !DM_0 & !SLOW)")).expect("mode 6 arc");
    assert!(close(arc.cell_rise.at(0, 0), 3.11e-9, 1e-12));
    assert!(close(arc.rise_transition.at(1, 2), 3.26e-9, 1e-12));
    assert!(close(arc.cell_fall.at(0, 1), 3.32e-9, 1e-12));
    assert!(close(arc.fall_transition.at(1, 0), 3.44e-9, 1e-12));
    assert!(close_all(&arc.cell_rise.index_1, &[0.1e-9, 0.5e-9]), "{:?}", arc.cell_rise.index_1);
    assert!(close_all(&arc.cell_rise.index_2, &[1e-12, 10e-12, 100e-12]), "{:?}", arc.cell_rise.index_2);
    assert_eq!((arc.pin.as_str(), arc.related_pin.as_str()), ("PAD", "OUT"));
    let other = liberty::read_arc(&case("arcs.lib"), &driver("!OE_N&!DM_2&DM_1&!DM_0&!SLOW")).expect("mode 2 arc");
    assert!(close(other.cell_rise.at(0, 0), 1.11e-9, 1e-12));
}

#[test]
fn bus_bit_when_matched() {
    let arc = liberty::read_arc(&case("arcs.lib"), &query("bus_driver", "PAD", "OUT", "(!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW)"))
        .expect("mode 2 arc");
    assert!(close(arc.cell_fall.at(1, 2), 5.36e-9, 1e-12));
    assert_eq!(arc.when, "(  !OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW )");
}

/// The mode 6 delay arc of bus_driver shares its bus-bit when with a
/// three-state arc just before it, and each timing group must stay apart.
#[test]
fn arc_after_same_when_kept() {
    let arc = liberty::read_arc(&case("arcs.lib"), &query("bus_driver", "PAD", "OUT", MODE_6)).expect("mode 6 arc");
    assert!(close(arc.cell_rise.at(0, 0), 7.11e-9, 1e-12), "{}", arc.cell_rise.at(0, 0));
    assert!(close(arc.fall_transition.at(1, 2), 7.46e-9, 1e-12), "{}", arc.fall_transition.at(1, 2));
    let message = refused("arcs.lib", &query("bus_driver", "PAD", "OUT", "!OE_N & DM[2] & !DM[1] & DM[0] & !SLOW"));
    assert_eq!(message.matches("\n  ").count(), 3, "{message}");
    assert!(message.contains("three_state_enable when \"(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )\""), "{message}");
}

/// internal_power groups carry a related pin and a when but no timing
/// type, so a finder that walked them would take them as combinational.
#[test]
fn internal_power_not_taken() {
    let arc = liberty::read_arc(&case("arcs.lib"), &driver("(  !OE_N & DM_2 & DM_1 & !DM_0 & !SLOW )")).expect("mode 6 arc");
    assert!(close(arc.cell_rise.at(0, 0), 3.11e-9, 1e-12), "{}", arc.cell_rise.at(0, 0));
    assert!(close(arc.cell_fall.at(1, 2), 3.36e-9, 1e-12), "{}", arc.cell_fall.at(1, 2));
    let message = refused("arcs.lib", &driver("(  !OE_N & DM_2 & !DM_1 & DM_0 & !SLOW )"));
    assert!(message.contains("no combinational arc from OUT"), "{message}");
    assert_eq!(message.matches("\n  ").count(), 3, "{message}");
}

#[test]
fn missing_arc_lists_whens() {
    let message = refused("arcs.lib", &driver("(  !OE_N & DM_2 & !DM_1 & DM_0 & !SLOW )"));
    assert!(message.contains("no combinational arc from OUT"), "{message}");
    assert!(message.contains("three_state_enable"), "{message}");
    assert_eq!(message.matches(" when \"").count(), 4, "{message}");
    assert!(message.contains("arcs.lib"), "{message}");
}

#[test]
fn missing_cell_and_pin_named() {
    let message = refused("arcs.lib", &query("receiver", "PAD", "OUT", MODE_6));
    assert!(message.contains("no cell receiver"), "{message}");
    let message = refused("arcs.lib", &query("driver", "PAD", "INP_DIS", MODE_6));
    assert!(message.contains("no pin INP_DIS"), "{message}");
}

#[test]
fn two_matching_arcs_fail() {
    let message = refused("arcs.lib", &query("twin", "Y", "A", "EN"));
    assert!(message.contains("2 combinational arcs"), "{message}");
}

#[test]
fn garbled_tables_fail() {
    let cases = [
        ("short_row", "cell_fall"),
        ("extra_row", "rise_transition"),
        ("falling_index", "cell_rise"),
        ("no_fall_transition", "fall_transition"),
        ("ragged_row", "fall_transition"),
    ];
    for (cell, table) in cases {
        let message = refused("garbled.lib", &query(cell, "Y", "A", ""));
        assert!(message.contains(&format!("{table} table garbled")), "{cell}: {message}");
    }
}

#[test]
fn missing_file_named() {
    let message = refused("absent.lib", &driver(MODE_6));
    assert!(message.contains("absent.lib"), "{message}");
}

#[test]
fn rejected_file_fails() {
    let message = refused("rejected.lib", &driver(MODE_6));
    assert!(message.contains("rejected.lib") && message.contains("does not parse"), "{message}");
    assert!(message.contains("line 8") && message.contains("expected '}'"), "{message}");
}

// ---- Kit and units ---------------------------------------------------------

#[test]
fn kit_arc_hand_read() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK for the kit's Liberty file");
    let path = Path::new(&root).join(KIT_LIBERTY);
    let arc = liberty::read_arc(&path, &query("sky130_ef_io__gpiov2_pad_wrapped", "PAD", "OUT", MODE_6)).expect("kit arc");
    assert!(close(arc.pin_capacitance, 1.117215e-12, 1e-12), "{}", arc.pin_capacitance);
    assert_eq!(arc.thresholds, LIBRARY_THRESHOLDS);
    assert!(close(arc.cell_rise.index_1[0], 0.01e-9, 1e-12), "{}", arc.cell_rise.index_1[0]);
    assert!(close(arc.cell_rise.index_2[3], 3.46242e-12, 1e-12), "{}", arc.cell_rise.index_2[3]);
    assert!(close(arc.cell_rise.at(0, 3), 3.7187524e-9, 1e-12), "{}", arc.cell_rise.at(0, 3));
    assert!(close(arc.cell_fall.index_2[3], 3.46242e-12, 1e-12), "{}", arc.cell_fall.index_2[3]);
    assert!(close(arc.cell_fall.at(0, 3), 3.7651851e-9, 1e-12), "{}", arc.cell_fall.at(0, 3));
    assert!(close(arc.fall_transition.index_1[0], 0.01e-9, 1e-12), "{}", arc.fall_transition.index_1[0]);
    assert!(close(arc.fall_transition.index_2[4], 15.5797e-12, 1e-12), "{}", arc.fall_transition.index_2[4]);
    assert!(close(arc.fall_transition.at(0, 4), 2.5249645e-9, 1e-12), "{}", arc.fall_transition.at(0, 4));
    assert_eq!((arc.cell_rise.values.len(), arc.fall_transition.values[6].len()), (7, 7));
}

#[test]
fn units_converted() {
    let nanoseconds = buffer("units_ns.lib");
    let picoseconds = buffer("units_ps.lib");
    assert!(close(nanoseconds.pin_capacitance, 1.25e-12, 1e-12));
    assert!(close(picoseconds.pin_capacitance, 1.25e-12, 1e-12));
    assert!(close(nanoseconds.cell_rise.at(1, 2), 2.5e-9, 1e-12));
    assert!(close(nanoseconds.cell_rise.index_2[0], 1.5e-12, 1e-12));
    for (own, other) in [
        (&nanoseconds.cell_rise, &picoseconds.cell_rise),
        (&nanoseconds.cell_fall, &picoseconds.cell_fall),
        (&nanoseconds.rise_transition, &picoseconds.rise_transition),
        (&nanoseconds.fall_transition, &picoseconds.fall_transition),
    ] {
        same_table(own, other);
    }
}

#[test]
fn load_first_table_turned() {
    let transition_first = buffer("units_ns.lib");
    let load_first = buffer("load_first.lib");
    same_table(&load_first.cell_rise, &transition_first.cell_rise);
    same_table(&load_first.fall_transition, &transition_first.fall_transition);
}

// ---- Error statistics ------------------------------------------------------

fn points(errors: &[f64]) -> Vec<KitPoint> {
    errors.iter().map(|e| KitPoint { figure: Figure::CellRise, load: 1e-12, kit: 2e-9, simulated: 2e-9 * (1.0 + e) }).collect()
}

#[test]
fn median_of_values() {
    assert_eq!(kit::median(&[0.3, 0.1, 0.2]).expect("median"), 0.2);
    assert_eq!(kit::median(&[0.1, 0.2, 0.3]).expect("median"), 0.2);
    assert_eq!(kit::median(&[0.4, 0.1, 0.3, 0.2]).expect("median"), 0.25);
    assert_eq!(kit::median(&[0.7]).expect("median"), 0.7);
    assert!(kit::median(&[]).is_err());
    assert!(kit::median(&[0.1, f64::NAN, 0.3]).is_err());
}

#[test]
fn worst_by_magnitude() {
    assert_eq!(kit::summary(&points(&[0.01, 0.05, 0.02])).expect("summary").worst.0, 1);
    assert_eq!(kit::summary(&points(&[0.02, 0.05, 0.01])).expect("summary").worst.0, 1);
    let summary = kit::summary(&points(&[0.02, -0.08, 0.05])).expect("summary");
    assert_eq!(summary.worst.0, 1);
    assert!(close(summary.worst.1, 0.08, 1e-9), "{}", summary.worst.1);
    assert!(close(summary.median, 0.05, 1e-9), "{}", summary.median);
    let nan = KitPoint { figure: Figure::FallTransition, load: 1e-12, kit: 1e-9, simulated: f64::NAN };
    assert!(kit::summary(&[nan]).is_err());
}

#[test]
fn bound_on_median() {
    let past = kit::summary(&points(&[0.02, 0.1001, -0.1001, 0.2, 0.3])).expect("summary");
    assert!(!kit::within(&past, 0.10), "{}", past.median);
    let inside = kit::summary(&points(&[0.02, 0.0999, -0.0999, 0.2, 0.3])).expect("summary");
    assert!(kit::within(&inside, 0.10), "{}", inside.median);
}

#[test]
fn kit_median_judged_at_each_kit_corner_in_its_own_column() {
    // Unequal errors in both orders give one median and one worst value
    let forward = [0.03, -0.12, 0.07, 0.5, -0.01];
    let backward: Vec<f64> = forward.iter().rev().copied().collect();
    let ahead = kit::summary(&points(&forward)).expect("summary");
    let behind = kit::summary(&points(&backward)).expect("summary");
    assert!(close(ahead.median, 0.07, 1e-9) && close(behind.median, 0.07, 1e-9), "{ahead:?} {behind:?}");
    assert_eq!((ahead.worst.0, behind.worst.0), (3, 1));
    assert!(close(ahead.worst.1, 0.5, 1e-9) && close(behind.worst.1, 0.5, 1e-9));

    let corners = [("tt", Column::Typ), ("ss", Column::Min), ("ff", Column::Max)];
    let outcome = |at: &str, column: Column, errors: &[f64]| Outcome {
        gate:   Gate::KitMedian,
        column,
        at:     at.to_string(),
        figure: kit::summary(&points(errors)).expect("summary").median * 1e2,
        bound:  10.0,
    };
    let inside = [0.02, 0.0999, -0.0999, 0.2, 0.3];
    let past = [0.02, 0.1001, -0.1001, 0.2, 0.3];
    let all_inside: Vec<Outcome> = corners.iter().map(|(at, column)| outcome(at, *column, &inside)).collect();
    left_out::judge(&[], &all_inside).expect("every corner within 10%");
    for (index, (at, column)) in corners.iter().enumerate() {
        let mut outcomes = all_inside.clone();
        outcomes[index] = outcome(at, *column, &past);
        let error = left_out::judge(&[], &outcomes).expect_err("a median just past 10% passed").message;
        assert!(error.contains(&format!("kit_median at {at} is 10.01%")), "{error}");
        assert!(error.contains(&format!("the {} column", column.name())), "{error}");
    }
}

// ---- Library conditions ----------------------------------------------------

/// A copy of a case library with one line replaced, under the target's
/// scratch space.
fn edited(file: &str, line: &str, replacement: &str) -> PathBuf {
    let text = std::fs::read_to_string(case(file)).expect("case library");
    assert!(text.contains(line), "{file} has no line {line}");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("kit");
    std::fs::create_dir_all(&folder).expect("scratch folder");
    let path = folder.join(format!("{}_{}.lib", file.trim_end_matches(".lib"), replacement.len()));
    std::fs::write(&path, text.replace(line, replacement)).expect("edited library");
    path
}

#[test]
fn library_conditions_read() {
    let arc = liberty::read_arc(&case("arcs.lib"), &driver(MODE_6_BITS)).expect("mode 6 arc");
    assert_eq!(arc.temperature, 25.0);
    assert_eq!(arc.voltages, [("VDDIO".to_string(), 3.3), ("VCCD".to_string(), 1.8)]);
}

#[test]
fn library_without_nom_temperature_or_with_a_garbled_voltage_map_fails() {
    let path = edited("arcs.lib", "nom_temperature : 25;", "");
    let error = liberty::read_arc(&path, &driver(MODE_6_BITS)).expect_err("no nom_temperature passed").message;
    assert!(error.contains("no nom_temperature"), "{error}");
    let path = edited("arcs.lib", "voltage_map (VCCD, 1.8);", "voltage_map (VCCD);");
    let error = liberty::read_arc(&path, &driver(MODE_6_BITS)).expect_err("a voltage_map without volts passed").message;
    assert!(error.contains("voltage_map"), "{error}");
}

fn project() -> Project {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (corners, spec, options) = (Path::new("corners/sky130.toml"), Path::new("specs/sky130_gpiov2.toml"), Path::new("options/default.toml"));
    Project::load(root, corners, spec, options).expect("project inputs")
}

/// Kit corner tt, at the 25 C, 3.3 V and 1.8 V that arcs.lib states
fn kit_tt(project: &Project) -> Corner {
    project.kit_corners.iter().find(|k| k.corner.name == "tt").expect("kit corner tt").corner.clone()
}

#[test]
fn library_at_another_vddio_is_refused() {
    let project = project();
    let arc = liberty::read_arc(&case("arcs.lib"), &driver(MODE_6_BITS)).expect("mode 6 arc");
    let mut corner = kit_tt(&project);
    check_conditions(&project, &arc, &corner).expect("arcs.lib at kit corner tt");
    corner.vdd = toml::Value::Float(3.3 + 0.9e-6);
    check_conditions(&project, &arc, &corner).expect("VDDIO within 1 uV of the corner");
    corner.vdd = toml::Value::Float(3.3 + 1.1e-6);
    let error = check_conditions(&project, &arc, &corner).expect_err("VDDIO 1.1 uV off passed").message;
    assert!(error.contains("maps VDDIO to 3.3 V"), "{error}");
    corner.vdd = toml::Value::Float(3.0);
    let error = check_conditions(&project, &arc, &corner).expect_err("a 3.3 V library passed at 3.0 V").message;
    assert!(error.contains("maps VDDIO to 3.3 V, corner tt has vdd at 3 V"), "{error}");
}

#[test]
fn conditions_refuse_a_voltage_map_without_vdd() {
    // The project is built in code here, past the spec file's own check
    let mut project = project();
    project.spec.kit.voltage_map.remove("VDDIO");
    let arc = liberty::read_arc(&case("arcs.lib"), &driver(MODE_6_BITS)).expect("mode 6 arc");
    let mut corner = kit_tt(&project);
    corner.vdd = toml::Value::Float(3.0);
    let error = check_conditions(&project, &arc, &corner).expect_err("a 3.3 V library passed at 3.0 V on temperature and VCCD alone").message;
    assert!(error.contains("kit.voltage_map maps vdd 0 times"), "{error}");
}

// ---- Edge measures ---------------------------------------------------------

const SUPPLY: f64 = 1.8;
const RC: f64 = 1e-9;
const STEP: f64 = 5e-12;

fn exponential(rising: bool) -> Trace {
    let time: Vec<f64> = (0..=2000).map(|k| k as f64 * STEP).collect();
    let voltage = time
        .iter()
        .map(|t| {
            let decay = (-t / RC).exp();
            SUPPLY * if rising { 1.0 - decay } else { decay }
        })
        .collect();
    Trace::new(time, voltage).expect("trace")
}

#[test]
fn rc_step_delay() {
    let half = RC * 2f64.ln();
    let rising = measure::delay(&exponential(true), 0.0, 0.5 * SUPPLY, true).expect("rising crossing");
    assert!((rising - half).abs() < 0.01 * STEP, "{rising:e}");
    let falling = measure::delay(&exponential(false), 0.0, 0.5 * SUPPLY, false).expect("falling crossing");
    assert!((falling - half).abs() < 0.01 * STEP, "{falling:e}");
    let late = measure::delay(&exponential(true), 0.2e-9, 0.5 * SUPPLY, true).expect("rising crossing");
    assert!((late - (half - 0.2e-9)).abs() < 0.01 * STEP, "{late:e}");
}

#[test]
fn rc_step_wrong_sense_fails() {
    let error = measure::crossing_at(&exponential(true), 0.5 * SUPPLY, false).unwrap_err();
    assert!(error.message.contains("falling") && error.message.contains("0.900000"), "{error}");
    assert!(measure::crossing_at(&exponential(false), 0.5 * SUPPLY, true).is_err());
    assert!(measure::transition(&exponential(true), 0.2 * SUPPLY, 0.8 * SUPPLY, false, 1.0).is_err());
}

#[test]
fn rc_step_transition() {
    let wanted = RC * 4f64.ln();
    for rising in [true, false] {
        let found = measure::transition(&exponential(rising), 0.2 * SUPPLY, 0.8 * SUPPLY, rising, 1.0).expect("transition");
        assert!((found - wanted).abs() < 0.01 * STEP, "{found:e}");
    }
    let derated = measure::transition(&exponential(true), 0.2 * SUPPLY, 0.8 * SUPPLY, true, 0.5).expect("transition");
    assert!((derated - 2.0 * wanted).abs() < 0.02 * STEP, "{derated:e}");
}

// Thresholds whose rise and fall fields all differ, so that a ramp or input
// time read from the other edge's fields fails. By hand, with T the table's
// transition: the rising ramp lasts T 0.5 / 0.8 = 0.625 T and passes 40% at
// 0.25 T; the falling ramp lasts T 0.5 / 0.4 = 1.25 T and passes 30%, down
// from 100%, at 0.7 of it, 0.875 T.
#[test]
fn input_ramp_reads_each_edge_from_its_own_thresholds() {
    let thresholds = Thresholds {
        input_rise:      0.4,
        input_fall:      0.3,
        output_rise:     0.6,
        output_fall:     0.45,
        slew_lower_rise: 0.1,
        slew_upper_rise: 0.9,
        slew_lower_fall: 0.3,
        slew_upper_fall: 0.7,
        slew_derate:     0.5,
    };
    let transition = 0.2e-9;
    for (rising, ramp, threshold) in [(true, 0.625, 0.25), (false, 1.25, 0.875)] {
        let found = measure::input_ramp(transition, &thresholds, rising);
        assert!(close(found, ramp * transition, 1e-12), "rising {rising}: ramp {found:e}");
        let found = measure::input_threshold_time(transition, &thresholds, rising);
        assert!(close(found, threshold * transition, 1e-12), "rising {rising}: threshold time {found:e}");
    }
}

#[test]
fn input_ramp_from_transition() {
    let ramp = measure::input_ramp(0.01e-9, &LIBRARY_THRESHOLDS, true);
    assert!(close(ramp, 0.01e-9 / 0.6, 1e-12), "{ramp:e}");
    let threshold = measure::input_threshold_time(0.01e-9, &LIBRARY_THRESHOLDS, true);
    assert!(close(threshold, 0.5 * ramp, 1e-12), "{threshold:e}");
    assert!(close(measure::input_threshold_time(0.01e-9, &LIBRARY_THRESHOLDS, false), 0.5 * ramp, 1e-12));
}

