// ---------------------------------------------------------------------------
// config.rs
// Corner file, spec file, option set and control levels
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use runway_ibis::config::{self, read_corners, read_options, read_spec};
use runway_ibis::netlist::Source;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/config").join(name)
}

// ---- Project files ---------------------------------------------------------

#[test]
fn corner_file_reads() {
    let corners = read_corners(&root().join("corners/sky130.toml")).expect("corner file reads");
    let read: Vec<(&str, &str, f64, f64, f64)> = corners
        .iter()
        .map(|c| {
            let number = |value: Result<f64, _>| value.expect("number");
            (c.name.as_str(), c.process.as_str(), number(c.vdd()), number(c.temp()), number(c.param("vccd")))
        })
        .collect();
    assert_eq!(
        read,
        [
            ("typ", "tt", 3.3, 25.0,  1.8),
            ("min", "ss", 3.0, 125.0, 1.62),
            ("max", "ff", 3.6, -40.0, 1.98),
        ]
    );
    assert!(corners[0].param("vccio").is_err(), "a parameter the corner lacks");
}

#[test]
fn spec_file_reads() {
    let spec = read_spec(&root().join("specs/sky130_gpiov2.toml")).expect("spec file reads");
    assert_eq!(spec.cell.source, Source::Extracted);
    assert_eq!(spec.cell.name, "sky130_fd_io__gpio_opathv2");
    assert_eq!(spec.clone().with_source(Source::Plain).cell.name, "sky130_fd_io__gpiov2_opath");
    assert_eq!(spec.port_net("vssio_amx"), Some("0"));
    assert_eq!(spec.port_net("PAD"), Some("pad"));
    assert_eq!(spec.kit.corner, "typ");
    assert_eq!((spec.kit.extracted_bound, spec.kit.plain_bound), (0.10, 0.25));
    assert_eq!(spec.cell.kit, "sky130");
    assert_eq!(spec.cell.file, "gpiov2.ibs");
    assert_eq!(spec.control.get("oe_n_off").map(String::as_str), Some("vccd"));
    assert_eq!(spec.control.get("dm_h0").map(String::as_str), Some("0"));
    assert_eq!((spec.sweep.base_step, spec.sweep.finest_step, spec.sweep.clamp_step), (0.32, 0.01, 0.075));
    assert_eq!((spec.sweep.split_jump_share, spec.sweep.row_fit_share), (0.5, 0.8));
    assert_eq!((spec.sweep.refine_factor, spec.sweep.refine_limit), (10, 3));
    assert_eq!((spec.sweep.interpolation_floor, spec.sweep.interpolation_share), (2e-4, 0.01));
    assert_eq!((spec.ccomp.bias_share, spec.ccomp.frequency), (0.5, 10e6));
    assert_eq!(spec.dc_playback.resistances, [25.0, 100.0, 1000.0]);
    assert_eq!(spec.dc_playback.terminations, ["0", "vdd"]);
    assert_eq!(spec.correlation.level_bound, 20e-3);
    let fixture = &spec.fixture;
    assert_eq!((fixture.r_fixture, fixture.l_fixture, fixture.c_fixture, fixture.r_load), (50.0, 0.0, 5e-12, 50.0));
    assert_eq!(fixture.v_fixture, ["0", "vdd"]);
    let transient = &spec.transient;
    assert_eq!((transient.edge_time, transient.settle_tolerance, transient.probe_stop), (10e-12, 2e-3, 45e-9));
    assert_eq!((transient.stop_quantum, transient.stop_margin, transient.doubling_limit), (10e-9, 1.2, 3));
    assert_eq!(transient.row_error_share, 2e-3);
}

#[test]
fn option_set_reads() {
    let options = read_options(&root().join("options/default.toml")).expect("option set reads");
    assert_eq!(options.name, "default");
    assert_eq!(options.init, ["set ngbehavior=hsa", "set ng_nomodcheck"]);
    assert_eq!(options.tmax, 10e-12);
    assert_eq!(options.card(), "method=gear reltol=0.001");
}

// ---- Broken corner files ---------------------------------------------------

fn corner_error(name: &str) -> String {
    read_corners(&case(name)).expect_err(name).message
}

#[test]
fn corner_without_vdd_fails() {
    let message = corner_error("no_vdd.toml");
    assert!(message.contains("vdd"), "{message}");
}

#[test]
fn corner_with_vdd_as_text_fails() {
    let message = corner_error("vdd_string.toml");
    assert!(message.contains("corner max: vdd is not a number"), "{message}");
}

#[test]
fn corner_with_zero_vdd_fails() {
    let message = corner_error("zero_vdd.toml");
    assert!(message.contains("corner typ: vdd must be positive"), "{message}");
}

#[test]
fn empty_corner_file_fails() {
    corner_error("empty.toml");
    let message = corner_error("no_corners.toml");
    assert!(message.contains("no [[corner]] table"), "{message}");
    assert!(read_corners(&case("absent.toml")).is_err(), "file that does not exist");
}

// ---- Broken spec files -----------------------------------------------------

#[test]
fn spec_with_unknown_sweep_key_fails() {
    let error = read_spec(&case("spec_unknown_key.toml")).expect_err("unknown sweep key refused");
    assert!(error.message.contains("row_limit"), "{error}");
}

#[test]
fn spec_with_unknown_control_port_fails() {
    // The output path has no inp_dis port, so the level would never reach
    // the deck.
    let error = read_spec(&case("spec_unknown_port.toml")).expect_err("unknown control port refused");
    assert!(error.message.contains("inp_dis"), "{error}");
}

#[test]
fn spec_with_a_load_to_another_supply_fails() {
    // A resistor to VCCD would need a level the playback circuit lacks.
    let error = read_spec(&case("spec_load_to_vccd.toml")).expect_err("termination vccd refused");
    assert!(error.message.contains("\"vccd\" is neither 0 nor vdd"), "{error}");
}

#[test]
fn spec_without_c_fixture_fails() {
    let error = read_spec(&case("spec_no_c_fixture.toml")).expect_err("missing C_fixture refused");
    assert!(error.message.contains("c_fixture"), "{error}");
}

#[test]
fn spec_with_a_fixture_inductor_fails() {
    let error = read_spec(&case("spec_l_fixture.toml")).expect_err("L_fixture refused");
    assert!(error.message.contains("L_fixture 0.000000001 is refused"), "{error}");
}

#[test]
fn spec_with_both_fixtures_to_ground_fails() {
    let error = read_spec(&case("spec_two_fixtures_to_ground.toml")).expect_err("fixture B missing");
    assert!(error.message.contains("v_fixture must hold"), "{error}");
}

// ---- Control levels --------------------------------------------------------

#[test]
fn control_levels_are_0_vdd_or_vccd() {
    let (vdd, vccd) = (3.3, 1.8);
    assert_eq!(config::level("0", vdd, vccd).expect("0"), 0.0);
    assert_eq!(config::level("vdd", vdd, vccd).expect("vdd"), 3.3);
    assert_eq!(config::level(" vccd ", vdd, vccd).expect("vccd"), 1.8);
    for other in ["vddio", "VDD", "1.8", "vdd/2", "vss", ""] {
        let error = config::level(other, vdd, vccd).expect_err(other);
        assert!(error.message.contains("none of 0, vdd, vccd"), "{other}: {error}");
    }
}

// ---- Option set ------------------------------------------------------------

#[test]
fn canonical_option_set_follows_reltol() {
    let options = read_options(&root().join("options/default.toml")).expect("option set reads");
    let mut tighter = options.clone();
    tighter.options.insert("reltol".to_string(), toml::Value::Float(1.1e-3));
    assert_ne!(tighter.canonical(), options.canonical());
    assert!(tighter.canonical().contains("reltol=0.0011"), "{}", tighter.canonical());

    // The name does not decide any result, so it stays out of the key.
    let renamed = config::OptionSet { name: "renamed".to_string(), ..options.clone() };
    assert_eq!(renamed.canonical(), options.canonical());
}
