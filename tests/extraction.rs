// ---------------------------------------------------------------------------
// extraction.rs
// Magic extraction of the output path and its netlist
// ---------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::extract::iv::State;
use runway_ibis::netlist::extracted::{self, Extraction};
use runway_ibis::netlist::{self, NetlistError, Source};
use runway_ibis::ngspice::session::LOG;
use runway_ibis::ngspice::worker::run_tasks;
use runway_ibis::loads::Hold;
use runway_ibis::project;

use common::{EXTRACTED_CELL, executable, project, root, source_netlist};

fn scratch(name: &str) -> PathBuf {
    common::scratch("extraction", name)
}

fn kit_extraction() -> Extraction {
    Extraction::of_kit("sky130").expect("the kit's magicrc, technology file and Tcl script from $PDK_ROOT")
}

fn case(name: &str) -> String {
    fs::read_to_string(root().join("tests/cases/netlist").join(name)).expect("case file")
}

// ---- Canonical form --------------------------------------------------------

#[test]
fn capacitor_order_and_net_order_leave_the_netlist_unchanged() {
    let first = extracted::canonical(&case("magic_raw.spice"), "driver", "* note").expect("canonical");
    let second = extracted::canonical(&case("magic_reordered.spice"), "driver", "* note").expect("canonical");
    assert_eq!(first, second);
}

#[test]
fn canonical_netlist_sorts_drops_zero_capacitors_and_shunts_capacitor_only_nets() {
    let text = extracted::canonical(&case("magic_raw.spice"), "driver", "* note").expect("canonical");
    let body: Vec<&str> = text.lines().skip_while(|l| !l.starts_with(".subckt")).collect();
    assert_eq!(
        body,
        [
            ".subckt driver IN OUT VDD VSS",
            "X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15 M=2",
            "X1 OUT a_10_20# VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=2 l=0.15",
            "R0 IN a_10_20# sky130_fd_pr__res_generic_m1 w=0.26 l=10m",
            "C0 OUT VSUBS 5.200e-16",
            "C1 OUT a_10_20# 2.100e-16",
            "C2 VDD m1_5_5# 1.100e-16",
            "C3 VSUBS m1_5_5# 7.000e-17",
            "C4 m1_5_5# m2_7_7# 1.500e-15",
            "* ---- DC paths of capacitor-only nets",
            "Rshunt0 VSUBS 0 1e12",
            "Rshunt1 m1_5_5# 0 1e12",
            "Rshunt2 m2_7_7# 0 1e12",
            ".ends driver",
        ]
    );
    assert_eq!(text.lines().next(), Some(extracted::HEADER));
}

#[test]
fn canonical_netlist_refuses_a_second_subcircuit_a_missing_end_and_another_cell() {
    let raw = case("magic_raw.spice");
    let twice = format!("{raw}\n.subckt other A\nC0 A 0 1f\n.ends\n");
    assert!(extracted::canonical(&twice, "driver", "*").is_err(), "a second subcircuit passed");
    let open = raw.replace(".ends", "");
    assert!(extracted::canonical(&open, "driver", "*").is_err(), "a missing .ends passed");
    let error = extracted::canonical(&raw, "receiver", "*").expect_err("another cell passed");
    assert!(matches!(error, NetlistError::MissingCell(ref name) if name == "receiver"), "{error}");
    let garbled = raw.replace("C4 a_10_20# OUT 0.21f", "C4 a_10_20# 0.21f");
    assert!(extracted::canonical(&garbled, "driver", "*").is_err(), "a capacitor with two fields passed");
    let garbled = raw.replace("C4 a_10_20# OUT 0.21f", "C4 a_10_20# OUT 0.21q");
    assert!(extracted::canonical(&garbled, "driver", "*").is_err(), "a capacitor of 0.21q passed");

    // Run to run jitter of magic's sums in the seventh digit
    let jittered = raw.replace("0.11f", "0.1100001f").replace("1.5f", "1.499999f");
    assert_eq!(extracted::canonical(&jittered, "driver", "*").expect("canonical"), extracted::canonical(&raw, "driver", "*").expect("canonical"));
}

// ---- Extraction ------------------------------------------------------------

// One extraction is the project's own, through the cache that the model
// tests and the main job share, and the other runs afresh in this test's
// folder, so CI runs magic on the output path twice and not three times.
#[test]
fn two_extractions_of_the_output_path_are_byte_identical() {
    let project = project();
    let folder = scratch("second");
    let shared = fs::read_to_string(source_netlist(&project, &folder)).expect("the project's extraction");
    let raw = kit_extraction().run(EXTRACTED_CELL, &folder.join("magic")).expect("magic extracts the output path");
    let note = shared.lines().nth(1).expect("the netlist's note line");
    let again = extracted::canonical(&raw, EXTRACTED_CELL, note).expect("canonical");
    assert!(shared == again, "two extractions differ after the canonical form");
    assert!(again.lines().filter(|l| l.starts_with('X')).count() > 300, "too few devices extracted");
    assert!(again.contains("Rshunt0 "), "no capacitor-only net found");
}

#[test]
fn one_changed_byte_in_a_copied_technology_file_changes_the_key() {
    let extraction = kit_extraction();
    let key = extraction.key(EXTRACTED_CELL).expect("key");
    let folder = scratch("tech_copy");
    let copy = folder.join("sky130A.tech");
    fs::copy(&extraction.tech, &copy).expect("technology file copied");
    let copied = Extraction { tech: copy.clone(), ..extraction.clone() };
    assert_eq!(copied.key(EXTRACTED_CELL).expect("key"), key, "a byte-equal copy changed the key");
    let mut bytes = fs::read(&copy).expect("copy");
    let last = bytes.len() - 1;
    bytes[last] ^= 0x01;
    fs::write(&copy, bytes).expect("changed copy");
    assert_ne!(copied.key(EXTRACTED_CELL).expect("key"), key, "a changed technology file kept the key");
}

#[test]
fn magicrc_loads_the_kits_technology_file_and_tcl_script() {
    let extraction = kit_extraction();
    assert!(extraction.tech.ends_with("libs.tech/magic/sky130A.tech"), "{}", extraction.tech.display());
    assert!(extraction.tcl.ends_with("libs.tech/magic/sky130A.tcl"), "{}", extraction.tcl.display());
    let text = "# source $PDK_ROOT/x/BindKeys\ntech load $PDK_ROOT/k/t.tech\nsource ${PDK_ROOT}/k/s.tcl\n";
    let (tech, tcl) = extracted::loaded_files(text, Path::new("/kits")).expect("both files");
    assert_eq!((tech, tcl), (PathBuf::from("/kits/k/t.tech"), PathBuf::from("/kits/k/s.tcl")));
    assert!(extracted::loaded_files("tech load t.tech\n", Path::new("/kits")).is_none(), "a magicrc with no script passed");
}

#[test]
fn missing_magic_and_missing_layout_fail_with_their_names() {
    let extraction = Extraction { magic: PathBuf::from("nokit_magic"), ..kit_extraction() };
    let error = extraction.key(EXTRACTED_CELL).expect_err("a missing magic passed").to_string();
    assert!(error.contains("nokit_magic"), "{error}");
    let error = kit_extraction().layout_files("nokit_cell").expect_err("a missing layout passed").to_string();
    assert!(error.contains("nokit_cell") && error.contains("mag"), "{error}");
}

// ---- Operating point -------------------------------------------------------

#[test]
fn extracted_operating_point_at_minus_vdd_takes_no_fallback() {
    let mut project = project();
    assert_eq!(project.spec.cell.source, Source::Extracted);
    let folder = scratch("operating_point");
    project.cache = folder.join("cache");
    let netlist = source_netlist(&project, &folder);
    let typ = project.corners.iter().find(|c| c.name == "typ").expect("typ corner").clone();
    let run = project::own_run(&project, &typ, &folder.join("typ"), &fs::canonicalize(&netlist).expect("netlist")).expect("corner run");
    let analysis = project.operating_point("pad_minus_vdd", &typ, State::Low, Hold::Pad { volts: -3.6 }).expect("analysis");
    let task = project::corner_task(&project, &run, 0, vec![analysis]).expect("task");
    let log = task.folder.join(LOG);
    let outcome = run_tasks(&executable(), &[task], 1).pop().expect("one result");
    outcome.expect("the operating point converges");
    let text = fs::read_to_string(&log).expect("ngspice's log");
    assert!(text.contains("analysis pad_minus_vdd"), "the log lacks the analysis");
    let fallbacks: Vec<&str> = text
        .lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            l.contains("gmin") || l.contains("source stepping") || l.contains("transient op")
        })
        .collect();
    assert!(fallbacks.is_empty(), "fallback lines: {fallbacks:?}");
}

// ---- Whole pad -------------------------------------------------------------

#[test]
fn whole_pad_from_its_layout_stops_on_the_esd_device_bin() {
    let folder = scratch("top_gpiov2");
    let path = folder.join("sky130_fd_io__top_gpiov2.spice");
    netlist::build(Source::Extracted, "sky130", "sky130_fd_io__top_gpiov2", &root().join("build/cache"), &path).expect("whole pad extracts");
    let text = fs::read_to_string(&path).expect("netlist");
    assert!(
        text.lines().any(|l| l.contains("sky130_fd_pr__esd_nfet_g5v0d10v5") && l.contains(" w=5.57 ")),
        "the layout's ESD device at W = 5.57 um is missing"
    );
    let message = common::whole_pad_error(&folder, &path, "sky130_fd_io__top_gpiov2");
    assert!(message.contains("could not find a valid modelname"), "{message}");
}

// ---- Ports by name ---------------------------------------------------------

fn cell_with_ports(folder: &Path, name: &str, ports: &str) -> PathBuf {
    let path = folder.join(format!("{name}.spice"));
    fs::write(&path, format!(".subckt {EXTRACTED_CELL} {ports}\nC0 PAD 0 1f\n.ends\n")).expect("netlist");
    path
}

#[test]
fn session_joins_the_cell_by_port_name_in_either_order() {
    let project = project();
    let folder = scratch("ports");
    let one = cell_with_ports(&folder, "one", "PAD OUT VSSIO_AMX VCC_IO");
    let two = cell_with_ports(&folder, "two", "vcc_io vssio_amx out pad");
    assert_eq!(project.port_nets(&one).expect("ports"), "pad out 0 vddio");
    assert_eq!(project.port_nets(&two).expect("ports"), "vddio 0 out pad");
    let deck = project.session_deck(&project.corners[0], Path::new("header.spice"), &one).expect("deck");
    assert!(deck.contains(&format!("Xpad pad out 0 vddio {EXTRACTED_CELL}")), "{deck}");
}

#[test]
fn a_port_without_a_session_net_or_a_cell_without_its_pin_fails_by_name() {
    let project = project();
    let folder = scratch("ports_missing");
    let unmapped = cell_with_ports(&folder, "unmapped", "PAD OUT NOKIT_PORT");
    let error = project.port_nets(&unmapped).expect_err("an unmapped port passed").message;
    assert!(error.contains("NOKIT_PORT"), "{error}");
    let no_pin = cell_with_ports(&folder, "no_pin", "OUT VCC_IO");
    let error = project.port_nets(&no_pin).expect_err("a cell without PAD passed").message;
    assert!(error.contains("PAD"), "{error}");
}
