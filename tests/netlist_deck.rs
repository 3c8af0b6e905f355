// ---------------------------------------------------------------------------
// netlist_deck.rs
// Netlist extraction, templates, kit header and flattening
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::ffi::OsString;
use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::deck::{self, DeckError};
use runway_ibis::kit_files::KitError;
use runway_ibis::netlist::{self, NetlistError};

const OPATH:          &str  = "sky130_fd_io__gpiov2_opath";
const OPATH_COUNT:    usize = 54;
const TOP_GPIO:       &str  = "sky130_fd_io__top_gpiov2";
const TOP_GPIO_COUNT: usize = 95;

fn cases(folder: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(folder)
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("netlist_deck").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("clearing scratch folder");
    }
    fs::create_dir_all(&folder).expect("creating scratch folder");
    folder
}

fn copy_tree(from: &Path, to: &Path) {
    fs::create_dir_all(to).expect("creating copy folder");
    for entry in fs::read_dir(from).expect("listing case folder") {
        let entry = entry.expect("reading case folder");
        let target = to.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), &target).expect("copying case file");
        }
    }
}

fn kit_text() -> String {
    let path = netlist::kit_netlist_path("sky130").expect("kit netlist from PDK_ROOT and PDK");
    read(&path)
}

fn numbers(pairs: &[(&str, f64)]) -> Vec<(String, toml::Value)> {
    pairs
        .iter()
        .map(|(name, value)| (name.to_string(), toml::Value::Float(*value)))
        .collect()
}

fn values(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
    pairs.iter().map(|(name, value)| (name.to_string(), value.to_string())).collect()
}

// ---- Netlist extraction ----------------------------------------------------

#[test]
fn extract_small_kit_keeps_used_cells_leaves_first() {
    let kit = read(&cases("netlist").join("small_kit.spice"));
    let text = netlist::extract_cell(&kit, "driver").expect("driver extracts");
    assert_eq!(text, read(&cases("netlist").join("driver.expected")));
    assert_eq!(netlist::subcircuit_names(&text), ["inverter", "buffer", "driver"]);
}

#[test]
fn extract_missing_cell_fails() {
    let kit = read(&cases("netlist").join("small_kit.spice"));
    let error = netlist::extract_cell(&kit, "receiver").unwrap_err();
    assert!(matches!(error, NetlistError::MissingCell(_)));
    assert!(error.to_string().contains("receiver"));
}

#[test]
fn kit_path_unknown_kit_fails() {
    let error = netlist::kit_netlist_path("nokit").unwrap_err();
    assert!(matches!(error, NetlistError::Kit(KitError::Unknown(_))));
    assert!(error.to_string().contains("'nokit'"));
    assert!(error.to_string().contains("serves sky130"));
}

#[test]
fn kit_path_without_pdk_root_fails() {
    let error =
        netlist::kit_netlist_path_in("sky130", None, Some(OsString::from("sky130A"))).unwrap_err();
    assert!(matches!(error, NetlistError::Kit(KitError::NoRoot(_))));
    assert!(error.to_string().contains("$PDK_ROOT/sky130A"), "{error}");
}

#[test]
fn kit_path_without_pdk_takes_sky130a() {
    let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT names the kits of this machine");
    let path = netlist::kit_netlist_path_in("sky130", Some(root.clone()), None)
        .expect("kit netlist from PDK_ROOT alone");
    assert!(path.starts_with(Path::new(&root).join("sky130A")), "{}", path.display());
}

#[test]
fn kit_path_missing_folder_or_file_fails() {
    let root = scratch("empty_root");
    let error = netlist::kit_netlist_path_in(
        "sky130",
        Some(root.clone().into_os_string()),
        Some(OsString::from("sky130A")),
    )
    .unwrap_err();
    assert!(matches!(error, NetlistError::Kit(KitError::MissingFolder(_))));
    assert!(error.to_string().contains(root.join("sky130A").to_string_lossy().as_ref()), "{error}");

    fs::create_dir_all(root.join("sky130A")).expect("empty kit folder");
    let error = netlist::kit_netlist_path_in("sky130", Some(root.clone().into_os_string()), None)
        .unwrap_err();
    assert!(matches!(error, NetlistError::Kit(KitError::MissingFile(_))));
    let expected = root.join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
    assert!(error.to_string().contains(expected.to_string_lossy().as_ref()), "{error}");
}

#[test]
fn kit_opath_extracts() {
    let text = netlist::extract_cell(&kit_text(), OPATH).expect("opath extracts");
    let names = netlist::subcircuit_names(&text);
    assert_eq!(names.len(), OPATH_COUNT);
    assert_eq!(names.last().map(String::as_str), Some(OPATH));
    assert!(!text.contains(".SUBCKT sky130_fd_pr__"));
}

#[test]
fn kit_top_gpio_extracts() {
    let text = netlist::extract_cell(&kit_text(), TOP_GPIO).expect("top_gpiov2 extracts");
    let names = netlist::subcircuit_names(&text);
    assert_eq!(names.len(), TOP_GPIO_COUNT);
    assert!(names.iter().any(|name| name == OPATH));
}

#[test]
fn written_netlist_has_header_and_no_partial_file() {
    let folder = scratch("written").join("netlist");
    let out = folder.join("opath.spice");
    netlist::write_cell_netlist("sky130", OPATH, &out).expect("netlist written");
    let text = read(&out);
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some(netlist::HEADER));
    assert_eq!(lines.next(), Some(format!("* cell {OPATH}").as_str()));
    let entries = fs::read_dir(&folder).expect("listing output folder").count();
    assert_eq!(entries, 1);
}

// ---- Templates -------------------------------------------------------------

#[test]
fn fill_missing_value_fails() {
    let error = deck::fill("V1 pad 0 {{vpad}}\n", &values(&[])).unwrap_err();
    assert!(matches!(error, DeckError::MissingValues(_)));
    assert!(error.to_string().contains("vpad"));
}

#[test]
fn fill_unused_value_fails() {
    let template = "V1 pad 0 {{vpad}}\n";
    let error = deck::fill(template, &values(&[("vpad", "1.0"), ("rload", "50")])).unwrap_err();
    assert!(matches!(error, DeckError::UnusedValues(_)));
    assert!(error.to_string().contains("rload"));
}

#[test]
fn fill_leaves_spice_braces() {
    let template = "V1 pad 0 {vdd}\nR1 pad out {{rload}}\nE1 a 0 {vdd*0.5}\n";
    let text = deck::fill(template, &values(&[("rload", "50")])).expect("template fills");
    assert_eq!(text, "V1 pad 0 {vdd}\nR1 pad out 50\nE1 a 0 {vdd*0.5}\n");
}

// ---- Flattening ------------------------------------------------------------

#[test]
fn flatten_nested_include_and_section() {
    let text = deck::flatten(&cases("deck").join("nested/top.spice")).expect("deck flattens");
    assert_eq!(text, read(&cases("deck").join("nested.expected")));
}

#[test]
fn flatten_missing_include_fails() {
    let error = deck::flatten_text(".include absent.spice\n", &cases("deck")).unwrap_err();
    assert!(matches!(error, DeckError::MissingFile { .. }));
    assert!(error.to_string().contains("absent.spice"));
}

#[test]
fn flatten_missing_section_fails() {
    let deck_text = ".lib nested/models/library.lib fast\n";
    let error = deck::flatten_text(deck_text, &cases("deck")).unwrap_err();
    assert!(matches!(error, DeckError::MissingSection { .. }));
    assert!(error.to_string().contains("fast"));
}

#[test]
fn flatten_ignores_deck_folder() {
    let root = scratch("copies");
    copy_tree(&cases("deck").join("nested"), &root.join("first"));
    copy_tree(&cases("deck").join("nested"), &root.join("second/deeper"));
    let first = deck::flatten(&root.join("first/top.spice")).expect("first copy");
    let second = deck::flatten(&root.join("second/deeper/top.spice")).expect("second copy");
    assert_eq!(first, second);
    assert!(!first.contains(root.to_string_lossy().as_ref()));
}

// ---- Kit header ------------------------------------------------------------

#[test]
fn kit_header_matches_signoff_form() {
    let library = deck::model_library_path("sky130").expect("model library from PDK_ROOT and PDK");
    let folder = library.parent().expect("library folder");
    let template = read(&cases("deck").join("signoff_min.spice"));
    let signoff = deck::fill(&template, &values(&[("library", &folder.to_string_lossy())]))
        .expect("sign-off form fills");

    let params = numbers(&[("vdd", 3.0), ("vccd", 1.62)]);
    let header = deck::kit_header("sky130", "min", "ss", &toml::Value::Integer(125), &params)
        .expect("header for ss");
    let signoff_lines: Vec<&str> = signoff.lines().map(str::trim_end).collect();
    assert_eq!(header.lines().collect::<Vec<_>>(), signoff_lines);

    let flat_header = deck::flatten_text(&header, folder).expect("header flattens");
    let flat_signoff = deck::flatten_text(&signoff, folder).expect("sign-off form flattens");
    assert!(flat_header == flat_signoff, "flattened headers differ");
    assert!(!flat_header.contains(folder.to_string_lossy().as_ref()));
}

#[test]
fn kit_header_unknown_process_fails() {
    let error = deck::kit_header("sky130", "min", "xx", &toml::Value::Integer(125), &[]).unwrap_err();
    assert!(matches!(error, DeckError::UnknownProcess { .. }));
    assert!(error.to_string().contains("xx"));
}


// ---- Control templates -----------------------------------------------------

#[test]
fn control_template_splits_alters_from_the_analysis() {
    let template = "* banner\nalter rsweep    = 1e-6\nalter vout dc   = {{out}}\n\ndc vsweep {{from}} 1 0.5\n";
    let mut values = BTreeMap::new();
    values.insert("out".to_string(), "1.8".to_string());
    values.insert("from".to_string(), "-1".to_string());
    let (alters, line) = deck::control(template, &values).expect("control template");
    assert_eq!(alters, ["alter rsweep = 1e-6", "alter vout dc = 1.8"]);
    assert_eq!(line, "dc vsweep -1 1 0.5");
}

#[test]
fn control_template_without_analysis_or_with_stray_line_fails() {
    let values = BTreeMap::new();
    assert!(deck::control("* only a comment\n", &values).is_err());
    assert!(deck::control("alter rsweep = 1e-6\nprint v(pad)\nop\n", &values).is_err());
}

#[test]
fn subcircuit_ports_read_case_blind_from_the_joined_card() {
    let kit = read(&cases("netlist").join("small_kit.spice"));
    let ports = netlist::subcircuit_ports(&kit, "DRIVER").expect("driver ports");
    assert_eq!(ports, ["IN", "PAD", "VDD", "VSS"]);
    assert!(netlist::subcircuit_ports(&kit, "nokit_cell").is_err());
}
