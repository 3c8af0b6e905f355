// ---------------------------------------------------------------------------
// config.rs
// Corner file, spec file, option set and control levels
// ---------------------------------------------------------------------------

use std::collections::hash_map::DefaultHasher;
use std::fs;
use std::hash::{Hash, Hasher};
use std::path::{Path, PathBuf};

use runway_ibis::config::{self, parse_corners, read_corners, read_spec};
use runway_ibis::options::{self, read_options};
use runway_ibis::netlist::Source;
use runway_ibis::project::{self, KitCorner, Project};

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
    assert_eq!(spec.kit.corners, "corners/sky130_kit.toml");
    assert_eq!(spec.kit.libraries.keys().map(String::as_str).collect::<Vec<_>>(), ["ff", "ss", "tt"]);
    assert_eq!(spec.model.left_out.iter().map(|e| (e.corner.as_str(), e.gate.as_str())).collect::<Vec<_>>(), [("min", "kit_median")]);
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

// ---- Left-out corners ------------------------------------------------------

/// The spec file with its [model] table replaced by `model`, which is its
/// last table.
fn with_model(model: &str) -> PathBuf {
    let text = fs::read_to_string(root().join(SPEC)).expect(SPEC);
    let start = text.find("[model]").expect("a [model] table");
    let mut hasher = DefaultHasher::new();
    model.hash(&mut hasher);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("config");
    fs::create_dir_all(&folder).expect("scratch folder");
    let path = folder.join(format!("model_{:016x}.toml", hasher.finish()));
    fs::write(&path, format!("{}{model}\n", &text[..start])).expect("case written");
    path
}

fn left_out(corner: &str, gate: &str) -> String {
    format!("[model]\n[[model.left_out]]\ncorner = \"{corner}\"\ngate = \"{gate}\"\nfigure = 15.72\nrun = \"a test\"\n")
}

#[test]
fn left_out_typ_is_refused_by_name() {
    let error = read_spec(&with_model(&left_out("typ", "kit_median"))).expect_err("typ left out").message;
    assert!(error.contains("typ cannot be left out"), "{error}");
}

#[test]
fn left_out_unknown_corner_is_refused_by_name() {
    let error = read_spec(&with_model(&left_out("nokit", "kit_median"))).expect_err("unknown corner").message;
    assert!(error.contains("corner 'nokit' is none of min and max"), "{error}");
    // A kit corner is no column of the written model
    let error = read_spec(&with_model(&left_out("ss", "kit_median"))).expect_err("kit corner as column").message;
    assert!(error.contains("corner 'ss'"), "{error}");
}

#[test]
fn left_out_unknown_gate_is_refused_by_name() {
    let error = read_spec(&with_model(&left_out("min", "vt_rows"))).expect_err("no such gate").message;
    assert!(error.contains("gate 'vt_rows' is no gate of the model") && error.contains("kit_median"), "{error}");
}

#[test]
fn left_out_twice_or_without_its_figure_is_refused() {
    let twice = format!("{}{}", left_out("max", "kit_median"), left_out("max", "kit_median").replace("[model]\n", ""));
    let error = read_spec(&with_model(&twice)).expect_err("entry twice").message;
    assert!(error.contains("max is left out for kit_median twice"), "{error}");
    let nan = left_out("max", "kit_median").replace("15.72", "nan");
    let error = read_spec(&with_model(&nan)).expect_err("NaN figure").message;
    assert!(error.contains("figure must be finite"), "{error}");
    let missing = left_out("max", "kit_median").replace("figure = 15.72\n", "");
    assert!(read_spec(&with_model(&missing)).is_err(), "an entry without its figure passed");
    // No entry at all writes every column
    let spec = read_spec(&with_model("[model]")).expect("an empty [model] table");
    assert!(spec.model.left_out.is_empty());
}

fn kit_corners_of(kit: &str) -> Result<Vec<KitCorner>, String> {
    let spec = read_spec(&root().join(SPEC)).expect("spec file");
    let model = read_corners(&root().join("corners/sky130.toml")).expect("corner file");
    let kit = parse_corners(kit).expect("kit corners parse");
    project::kit_corners(&kit, &model, &spec).map_err(|e| e.message)
}

const KIT_CORNER: &str = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\nparams = {vccd = 1.8}\n";

#[test]
fn kit_corner_needs_one_model_corner_of_its_process_and_a_library() {
    let error = kit_corners_of(&KIT_CORNER.replace("process = \"tt\"", "process = \"sf\"")).expect_err("an sf kit corner passed");
    assert!(error.contains("kit corner tt (sf) matches 0 corners"), "{error}");
    let error = kit_corners_of(&KIT_CORNER.replace("\"tt\"\nprocess", "\"nokit\"\nprocess")).expect_err("a corner without a library passed");
    assert!(error.contains("kit corner nokit has no Liberty file"), "{error}");
    // The spec file's libraries for ss and ff name no corner of a file with tt alone
    let error = kit_corners_of(KIT_CORNER).expect_err("libraries of absent corners passed");
    assert!(error.contains("kit.libraries names ff, which is no corner of corners/sky130_kit.toml"), "{error}");
}

#[test]
fn voltage_map_level_is_vdd_or_vccd() {
    let error = read_spec(&with_value(SPEC, "kit.voltage_map", "VCCD", "\"vdda\"")).expect_err("vdda level").message;
    assert!(error.contains("kit.voltage_map VCCD") && error.contains("neither vdd nor vccd"), "{error}");
}

#[test]
fn voltage_map_missing_or_repeating_a_level_is_refused_by_level() {
    for (file, said, unsaid) in [
        ("spec_empty_voltage_map.toml",       "kit.voltage_map maps vdd 0 times and vccd 0 times",           None),
        ("spec_voltage_map_without_vccd.toml", "kit.voltage_map maps vccd 0 times",                           Some("maps vdd")),
        ("spec_voltage_map_vdd_twice.toml",    "kit.voltage_map maps vdd 2 times (VCCD, VDDIO) and vccd 0 times", None),
    ] {
        let error = read_spec(&case(file)).expect_err(file).message;
        assert!(error.contains(file) && error.contains(said), "{file}: {error}");
        assert!(unsaid.is_none_or(|words| !error.contains(words)), "{file}: {error}");
    }
}

#[test]
fn shipped_voltage_map_maps_each_level_once() {
    let spec = read_spec(&root().join(SPEC)).expect("spec file reads");
    let map: Vec<(&str, &str)> = spec.kit.voltage_map.iter().map(|(supply, level)| (supply.as_str(), level.as_str())).collect();
    assert_eq!(map, [("VCCD", "vccd"), ("VDDIO", "vdd")]);
}

// ---- Value ranges ----------------------------------------------------------

const SPEC:    &str = "specs/sky130_gpiov2.toml";
const OPTIONS: &str = "options/default.toml";

/// A project file with one key of one table set to `value`, written to a
/// scratch file. Keys above the first heading belong to table "".
fn with_value(file: &str, table: &str, key: &str, value: &str) -> PathBuf {
    let text = fs::read_to_string(root().join(file)).expect(file);
    let mut heading = "";
    let mut found = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        if line.starts_with('[') {
            heading = line.trim_matches(['[', ']']);
        }
        if heading == table && line.split('=').next().map(str::trim) == Some(key) {
            lines.push(format!("{key} = {value}"));
            found = true;
        } else {
            lines.push(line.to_string());
        }
    }
    assert!(found, "{file} has no {table}.{key}");
    // The name leaves the key out, so only the message can name it.
    let mut hasher = DefaultHasher::new();
    (file, table, key, value).hash(&mut hasher);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("config");
    fs::create_dir_all(&folder).expect("scratch folder");
    let path = folder.join(format!("case_{:016x}.toml", hasher.finish()));
    fs::write(&path, lines.join("\n") + "\n").expect("case written");
    path
}

/// The message refusing one spec value, which must name its key
fn spec_refuses(table: &str, key: &str, value: &str) -> String {
    let case = format!("{table}.{key} = {value}");
    let message = read_spec(&with_value(SPEC, table, key, value)).expect_err(&case).message;
    assert!(message.contains(&format!("{table}.{key} must")), "{case}: {message}");
    message
}

fn spec_accepts(table: &str, key: &str, value: &str) {
    read_spec(&with_value(SPEC, table, key, value)).unwrap_or_else(|e| panic!("{table}.{key} = {value}: {e}"));
}

#[test]
fn nan_interpolation_share_is_refused_by_name() {
    // f64::max drops NaN, so the row tolerance would fall to the floor.
    let message = spec_refuses("sweep", "interpolation_share", "nan");
    assert!(message.contains("not NaN"), "{message}");
}

#[test]
fn negative_frequency_is_refused_by_name() {
    let message = spec_refuses("ccomp", "frequency", "-10e6");
    assert!(message.contains("must be positive, not -10000000"), "{message}");
}

#[test]
fn share_just_above_1_is_refused_and_1_accepted() {
    let shares = [
        ("sweep",     "interpolation_share"),
        ("sweep",     "split_jump_share"),
        ("sweep",     "row_fit_share"),
        ("ccomp",     "bias_share"),
        ("transient", "seam_share"),
        ("correlation", "timing_share"),
    ];
    for (table, key) in shares {
        spec_refuses(table, key, "1.0000001");
        spec_refuses(table, key, "0");
        spec_accepts(table, key, "1.0");
    }
}

#[test]
fn count_below_its_least_is_refused() {
    spec_refuses("sweep", "refine_limit", "0");
    spec_refuses("transient", "doubling_limit", "0");
    // A factor of 1 would sweep an interval at its own width, adding no point.
    spec_refuses("sweep", "refine_factor", "1");
    spec_accepts("sweep", "refine_factor", "2");
    spec_accepts("transient", "doubling_limit", "1");
    spec_refuses("playback", "axis_limit", "0");
    spec_accepts("playback", "axis_limit", "1");
}

#[test]
fn condition_limit_below_1_is_refused() {
    // No 2 by 2 system has a condition number below 1
    spec_refuses("playback", "condition_limit", "0.999");
    spec_accepts("playback", "condition_limit", "1");
}

#[test]
fn crossing_share_of_the_whole_swing_is_refused() {
    spec_accepts("correlation", "crossing_shares", "[0.2, 0.5, 0.999]");
    let message = read_spec(&with_value(SPEC, "correlation", "crossing_shares", "[0.2, 0.5, 1.0]")).expect_err("a share of 1").message;
    assert!(message.contains("correlation.crossing_shares") && message.contains("below 1"), "{message}");
    let message = read_spec(&with_value(SPEC, "correlation", "crossing_shares", "[]")).expect_err("no share").message;
    assert!(message.contains("correlation.crossing_shares"), "{message}");
    spec_refuses("correlation", "crossing_shares", "[0.2, 0]");
}

#[test]
fn zero_time_is_refused_by_name() {
    for (table, key) in [("transient", "edge_time"), ("transient", "stop_quantum"), ("kit", "stop"), ("kit", "edge_margin"), ("playback", "solve_step"), ("correlation", "timing_floor")] {
        spec_refuses(table, key, "0");
    }
}

#[test]
fn infinite_value_is_refused_by_name() {
    for (table, key) in [("sweep", "interpolation_floor"), ("fixture", "r_load"), ("correlation", "level_bound"), ("kit", "load_limit")] {
        let message = spec_refuses(table, key, "inf");
        assert!(message.contains("not inf"), "{message}");
    }
}

#[test]
fn seam_overlap_is_positive_and_shorter_than_the_edge_margin() {
    spec_refuses("transient", "seam_overlap", "0");
    spec_accepts("transient", "seam_overlap", "1.99e-9");
    let message = read_spec(&with_value(SPEC, "transient", "seam_overlap", "2.01e-9")).expect_err("past the edge margin").message;
    assert!(message.contains("transient.seam_overlap") && message.contains("edge_margin"), "{message}");
}

#[test]
fn seam_overlap_of_fewer_than_two_tail_steps_is_refused() {
    // 100 ps tail steps: 0.2 ns holds two, 0.19 ns does not
    let load = |overlap: &str| {
        let spec = with_value(SPEC, "transient", "seam_overlap", overlap);
        Project::load(&root(), Path::new("corners/sky130.toml"), &spec, Path::new(OPTIONS))
    };
    assert!(load("0.2e-9").is_ok(), "two tail steps refused");
    let message = load("0.19e-9").err().expect("fewer than two tail steps accepted").message;
    assert!(message.contains("seam_overlap") && message.contains("two tail steps"), "{message}");
}

#[test]
fn fixture_capacitance_may_be_0_but_not_less() {
    spec_accepts("fixture", "c_fixture", "0");
    spec_refuses("fixture", "c_fixture", "-1e-12");
    spec_refuses("fixture", "c_fixture", "nan");
}

#[test]
fn corner_with_nan_temp_is_refused() {
    let text = fs::read_to_string(root().join("corners/sky130.toml")).expect("corner file");
    let message = parse_corners(&text.replacen("temp    = 25", "temp    = nan", 1)).expect_err("NaN temp").message;
    assert!(message.contains("corner typ: temp must be finite"), "{message}");
    let message = parse_corners(&text.replacen("vccd = 1.8", "vccd = inf", 1)).expect_err("infinite vccd").message;
    assert!(message.contains("corner typ: params.vccd must be finite"), "{message}");
}

#[test]
fn option_set_with_nan_tmax_is_refused() {
    let error = read_options(&with_value(OPTIONS, "", "tmax", "nan")).expect_err("NaN tmax");
    assert!(error.message.contains("tmax must be positive, not NaN"), "{error}");
}

#[test]
fn option_set_with_negative_or_nan_reltol_is_refused() {
    for value in ["-1", "nan"] {
        let error = read_options(&with_value(OPTIONS, "options", "reltol", value)).expect_err(value);
        assert!(error.message.contains("options.reltol must be positive"), "{value}: {error}");
    }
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
    let renamed = options::OptionSet { name: "renamed".to_string(), ..options.clone() };
    assert_eq!(renamed.canonical(), options.canonical());
}
