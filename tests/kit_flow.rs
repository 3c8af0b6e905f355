// ---------------------------------------------------------------------------
// kit_flow.rs
// Kit bench loads, analyses and measures on the kit's arc
// ---------------------------------------------------------------------------

mod common;

use runway_ibis::correlate::kit::Figure;
use runway_ibis::correlate::liberty::Arc;
use runway_ibis::extract::vt::Trace;
use runway_ibis::flow::kit::{self, KitRun};
use runway_ibis::ibis::{Column, Edge};
use runway_ibis::project::{KitCorner, Project};

use common::project;

const PIN_PICOFARADS: f64 = 1.117215;

fn kit_corner<'a>(project: &'a Project, name: &str) -> &'a KitCorner {
    project.kit_corners.iter().find(|k| k.corner.name == name).expect("a kit corner")
}

fn kit_arc_at(project: &Project, name: &str) -> Arc {
    kit::kit_arc(project, kit_corner(project, name)).expect("the kit's arc from $PDK_ROOT")
}

fn kit_arc(project: &Project) -> Arc {
    kit_arc_at(project, "tt")
}

/// A straight edge from one level to the other between 1 ns and 2 ns.
fn straight_edge(from: f64, to: f64) -> Trace {
    let time: Vec<f64> = (0..=300).map(|k| k as f64 * 1e-11).collect();
    let voltage = time.iter().map(|&t| from + (to - from) * ((t - 1e-9) / 1e-9).clamp(0.0, 1.0)).collect();
    Trace::new(time, voltage).expect("trace")
}

// ---- Loads -----------------------------------------------------------------

#[test]
fn loads_are_the_index_2_points_up_to_the_limit_less_the_pin() {
    let mut project = project();
    let arc = kit_arc(&project);
    assert!((arc.pin_capacitance * 1e12 - PIN_PICOFARADS).abs() < 1e-9);
    let runs = kit::kit_runs(&project, &arc).expect("runs");
    assert_eq!(runs.len(), 12, "six loads and two edges");
    let loads: Vec<f64> = runs.iter().filter(|r| r.edge == Edge::Rising).map(|r| r.load * 1e12).collect();
    let expected = [1.12721, 1.17888, 1.49751, 3.46242, 15.5797, 90.3044];
    for (load, want) in loads.iter().zip(expected) {
        assert!((load - want).abs() < 1e-9, "{loads:?}");
    }
    assert!((runs[0].capacitor(&arc) * 1e12 - (1.12721 - PIN_PICOFARADS)).abs() < 1e-9);

    // A limit just under the 90.3 pF point's capacitor drops it
    project.spec.kit.load_limit = (90.3044 - PIN_PICOFARADS - 1e-4) * 1e-12;
    assert_eq!(kit::kit_runs(&project, &arc).expect("runs").len(), 10);
    project.spec.kit.load_limit = (90.3044 - PIN_PICOFARADS + 1e-4) * 1e-12;
    assert_eq!(kit::kit_runs(&project, &arc).expect("runs").len(), 12);

    // A pin as large as the first load leaves it no capacitor
    let heavy = Arc { pin_capacitance: 1.12721e-12, ..arc.clone() };
    let error = kit::kit_runs(&project, &heavy).expect_err("a load at the pin capacitance passed").message;
    assert!(error.contains("1.127210"), "{error}");
}

#[test]
fn analysis_ramps_out_over_the_first_transition_and_stops_past_the_far_threshold() {
    let project = project();
    let arc = kit_arc(&project);
    let typ = project.corners.iter().find(|c| c.name == "typ").expect("typ corner");
    let rising = KitRun { edge: Edge::Rising, column: 3, load: 3.46242e-12 };
    let analysis = kit::kit_analysis(&project, typ, &arc, rising).expect("analysis");
    let alters = analysis.alters.join("\n");
    assert!(alters.contains(&format!("alter cnear = {}", 3.46242e-12 - arc.pin_capacitance)), "{alters}");
    // 0.01 ns between 20% and 80% is a straight ramp of 0.01 / 0.6 ns
    assert!(alters.contains(&format!("alter @vout[pwl] = [ 0 0 {} 1.8 ]", 0.01e-9 / 0.6)), "{alters}");
    let until = analysis.until.expect("a breakpoint");
    assert!(until.rising && (until.level - 0.8 * 3.3).abs() < 1e-12, "{until:?}");

    let falling = KitRun { edge: Edge::Falling, ..rising };
    let until = kit::kit_analysis(&project, typ, &arc, falling).expect("analysis").until.expect("a breakpoint");
    assert!(!until.rising && (until.level - 0.2 * 3.3).abs() < 1e-12, "{until:?}");
}

// ---- Kit corners -----------------------------------------------------------

#[test]
fn each_kit_corner_reads_its_own_library_in_the_column_of_its_process() {
    let project = project();
    let names: Vec<(&str, Column)> = project.kit_corners.iter().map(|k| (k.corner.name.as_str(), k.column)).collect();
    assert_eq!(names, [("tt", Column::Typ), ("ss", Column::Min), ("ff", Column::Max)]);
    for (name, library, pin) in [
        ("tt", "sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30", 1.117215),
        ("ss", "sky130_ef_io__gpiov2_pad_wrapped_ss_ss_100C_1v60_3v00", 1.163007),
        ("ff", "sky130_ef_io__gpiov2_pad_wrapped_ff_ff_n40C_1v95_5v50", 1.047768),
    ] {
        let arc = kit_arc_at(&project, name);
        assert_eq!(arc.library, library);
        assert!((arc.pin_capacitance * 1e12 - pin).abs() < 1e-6, "{name}: {}", arc.pin_capacitance);
        // The same six loads at the pad at every corner, though index_2 moves
        // with the pin
        let runs = kit::kit_runs(&project, &arc).expect("runs");
        assert_eq!(runs.len(), 12, "{name}");
        let last = runs.iter().map(|r| r.capacitor(&arc)).fold(0.0, f64::max);
        assert!((last * 1e12 - 89.187).abs() < 0.02, "{name}: {last}");
    }
}

#[test]
fn library_of_another_corner_is_refused_by_its_conditions() {
    let project = project();
    let ss = kit_arc_at(&project, "ss");
    let tt = &kit_corner(&project, "tt").corner;
    let error = kit::check_conditions(&project, &ss, tt).expect_err("the ss library passed at tt").message;
    assert!(error.contains("nom_temperature 100") && error.contains("corner tt at 25"), "{error}");

    // The right temperature with another VDDIO
    let mut shifted = kit_corner(&project, "ss").corner.clone();
    kit::check_conditions(&project, &ss, &shifted).expect("ss library at ss");
    shifted.vdd = toml::Value::Float(3.3);
    let error = kit::check_conditions(&project, &ss, &shifted).expect_err("3.3 V passed against 3.00 V").message;
    assert!(error.contains("maps VDDIO to 3 V") && error.contains("3.3 V"), "{error}");

    // A library that maps VDDIO twice, once to the corner's level
    let mut twice = ss.clone();
    twice.voltages.push(("VDDIO".to_string(), 5.5));
    let error = kit::check_conditions(&project, &twice, &kit_corner(&project, "ss").corner).expect_err("VDDIO twice passed").message;
    assert!(error.contains("2 voltage_map entries for VDDIO"), "{error}");

    // A library without the supply the spec file maps
    let bare = Arc { voltages: ss.voltages.iter().filter(|(name, _)| name != "VCCD").cloned().collect(), ..ss.clone() };
    let error = kit::check_conditions(&project, &bare, &kit_corner(&project, "ss").corner).expect_err("no VCCD passed").message;
    assert!(error.contains("0 voltage_map entries for VCCD"), "{error}");
}

// ---- Measures --------------------------------------------------------------

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-12 * expected.abs()
}

#[test]
fn measures_of_a_straight_edge_match_a_hand_calculation() {
    let project = project();
    let arc = kit_arc(&project);
    let vdd = 3.3;
    // Input at 50% half way through its 0.01 / 0.6 ns ramp
    let input = 0.5 * 0.01e-9 / 0.6;
    let rising = KitRun { edge: Edge::Rising, column: 3, load: 3.46242e-12 };
    let [delay, slew] = kit::measure_run(&arc, rising, &straight_edge(0.0, vdd), vdd).expect("measures");
    assert_eq!((delay.figure, slew.figure), (Figure::CellRise, Figure::RiseTransition));
    assert!((delay.simulated - (1.5e-9 - input)).abs() < 1e-15, "{delay:?}");
    assert!((slew.simulated - 0.6e-9).abs() < 1e-15, "{slew:?}");
    assert!(close(delay.kit, 3.7187524e-9) && close(slew.kit, 1.3196082e-9), "{delay:?} {slew:?}");

    let falling = KitRun { edge: Edge::Falling, ..rising };
    let [delay, slew] = kit::measure_run(&arc, falling, &straight_edge(vdd, 0.0), vdd).expect("measures");
    assert_eq!((delay.figure, slew.figure), (Figure::CellFall, Figure::FallTransition));
    assert!((delay.simulated - (1.5e-9 - input)).abs() < 1e-15, "{delay:?}");
    assert!(close(delay.kit, 3.7651851e-9) && close(slew.kit, 1.0226805e-9), "{delay:?} {slew:?}");

    // A falling run measured as rising fails rather than passing
    assert!(kit::measure_run(&arc, rising, &straight_edge(vdd, 0.0), vdd).is_err(), "a swapped edge passed");
}
