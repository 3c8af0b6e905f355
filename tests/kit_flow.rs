// ---------------------------------------------------------------------------
// kit_flow.rs
// Kit bench loads, analyses and measures on the kit's arc
// ---------------------------------------------------------------------------

mod common;

use runway_ibis::correlate::kit::Figure;
use runway_ibis::correlate::liberty::Arc;
use runway_ibis::extract::vt::Trace;
use runway_ibis::flow::kit::{self, KitRun};
use runway_ibis::ibis::Edge;
use runway_ibis::project::Project;

use common::project;

const PIN_PICOFARADS: f64 = 1.117215;

fn kit_arc(project: &Project) -> Arc {
    kit::kit_arc(project).expect("the kit's arc from $PDK_ROOT")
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

    // A limit just under the 90.3 pF point drops it
    project.spec.kit.load_limit = 90.3e-12;
    assert_eq!(kit::kit_runs(&project, &arc).expect("runs").len(), 10);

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
