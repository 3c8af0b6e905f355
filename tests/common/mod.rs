// ---------------------------------------------------------------------------
// common/mod.rs
// Paths and project inputs shared by the tests
// ---------------------------------------------------------------------------
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::deck;
use runway_ibis::ibis::{Edge, IbisFile, IvKind, IvRow, IvTable, Model, Pin, Triple, WaveformRow, WaveformTable};
use runway_ibis::netlist;
use runway_ibis::ngspice::worker::{Task, run_tasks};
use runway_ibis::ngspice::{Analysis, Job};
use runway_ibis::project::{self, CornerRun, Project};

/// The output path as the kit's netlist and its layout name it.
pub const PLAIN_CELL:     &str = "sky130_fd_io__gpiov2_opath";
pub const EXTRACTED_CELL: &str = "sky130_fd_io__gpio_opathv2";

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn executable() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_runway-ibis"))
}

/// An emptied folder of one test under the target's scratch space.
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// The embedded default: corner file, spec file and option set.
pub fn project() -> Project {
    Project::load(
        &root(),
        Path::new("corners/sky130.toml"),
        Path::new("specs/sky130_gpiov2.toml"),
        Path::new("options/default.toml"),
    )
    .expect("project inputs")
}

/// A cell cut from the kit's netlist.
pub fn cell_netlist(folder: &Path, cell: &str) -> PathBuf {
    let path = folder.join(format!("{cell}.spice"));
    netlist::write_cell_netlist("sky130", cell, &path).expect("netlist step");
    path
}

/// The project's cell from its spec file's source. Extractions are kept in
/// the project's cache, so the tests and the main job extract once.
pub fn source_netlist(project: &Project, folder: &Path) -> PathBuf {
    let cell = &project.spec.cell;
    let path = folder.join(format!("{}.spice", cell.name));
    netlist::build(cell.source, &cell.kit, &cell.name, &root().join("build/cache"), &path).expect("netlist step");
    path
}

/// The cell's netlist and one run folder a corner, all under `folder`.
pub fn corner_runs(project: &Project, folder: &Path) -> Vec<CornerRun> {
    let netlist = source_netlist(project, folder);
    project
        .corners
        .iter()
        .map(|c| project::own_run(project, c, &folder.join(&c.name), &netlist).expect("corner run"))
        .collect()
}

/// The error of an operating point of a whole pad at typ, every port on a
/// net of its own and the pad at 0 V. A pad that simulates fails the test.
pub fn whole_pad_error(folder: &Path, netlist: &Path, cell: &str) -> String {
    let project = project();
    let typ = project.corners.iter().find(|c| c.name == "typ").expect("typ corner");
    let header = deck::kit_header(&project.spec.cell.kit, &typ.name, &typ.process, &typ.temp, &typ.header_params()).expect("header");
    let text = deck::flatten(netlist).expect("netlist");
    let ports = netlist::subcircuit_ports(&text, cell).expect("top cell ports");
    let nodes: Vec<String> = ports.iter().map(|p| format!("n_{}", p.to_ascii_lowercase().replace(['[', ']'], "_"))).collect();
    let deck_path = folder.join("top.cir");
    let deck = format!("* whole pad\n{header}.include {}\nXtop {} {cell}\nVsweep n_pad 0 dc 0\n.end\n", netlist.display(), nodes.join(" "));
    fs::write(&deck_path, deck).expect("deck");
    let job = Job {
        deck: deck_path,
        cache: folder.join("cache"),
        init: project.options.init.clone(),
        options: project.options.canonical(),
        analyses: vec![Analysis::new("op", vec![], "op".into(), &["i(vsweep)"], Some(1))],
        stepping: false,
    };
    let outcome = run_tasks(&executable(), &[Task { label: "whole pad".into(), folder: folder.join("run"), job }], 1).pop().expect("one result");
    outcome.err().expect("the whole pad must not simulate on this kit").message
}

// ---- Driver of fixed resistance --------------------------------------------

// Pullup and pulldown are 50 ohm each, the clamps carry nothing and C_comp is
// 1 pF. Into 50 ohm fixtures at 3.3 V, each edge moves the pad by 1.65 V in a
// straight line from 1 ns to 2 ns.
pub const VDD:    f64 = 3.3;
pub const OHMS:   f64 = 50.0;
pub const C_COMP: f64 = 1e-12;

pub fn typ(value: f64) -> Triple {
    Triple { typ: Some(value), min: None, max: None }
}

pub fn iv(kind: IvKind, rows: &[(f64, f64)]) -> IvTable {
    IvTable { kind, rows: rows.iter().map(|&(voltage, current)| IvRow { voltage, current: typ(current) }).collect() }
}

fn wave(edge: Edge, v_fixture: f64, rows: &[(f64, f64)]) -> WaveformTable {
    WaveformTable {
        edge,
        r_fixture: OHMS,
        v_fixture: typ(v_fixture),
        c_fixture: Some(0.0),
        l_fixture: Some(0.0),
        rows: rows.iter().map(|&(time, v)| WaveformRow { time, voltage: typ(v) }).collect(),
    }
}

/// A typ-only model of one pin at 3.3 V and 25 C.
pub fn typ_model(name: &str, c_comp: f64, iv: Vec<IvTable>, waveforms: Vec<WaveformTable>) -> IbisFile {
    IbisFile {
        file_name: format!("{name}.ibs"),
        ibis_ver: String::new(),
        file_rev: "1.0".into(),
        source: String::new(),
        notes: String::new(),
        component: name.into(),
        manufacturer: "none".into(),
        package: [typ(0.0), typ(0.0), typ(0.0)],
        pins: vec![Pin { name: "1".into(), signal: "PAD".into(), model: name.into() }],
        model: Model {
            name: name.into(),
            model_type: "3-state".into(),
            c_comp: typ(c_comp),
            voltage_range: typ(VDD),
            temperature_range: typ(25.0),
            iv,
            ramp: None,
            waveforms,
        },
    }
}

pub fn resistive_model() -> IbisFile {
    let (low, mid, high) = (0.0, VDD / 2.0, VDD);
    let iv = vec![
        iv(IvKind::Pulldown, &[(-VDD, -VDD / OHMS), (0.0, 0.0), (2.0 * VDD, 2.0 * VDD / OHMS)]),
        iv(IvKind::Pullup, &[(-VDD, VDD / OHMS), (0.0, 0.0), (2.0 * VDD, -2.0 * VDD / OHMS)]),
        iv(IvKind::GndClamp, &[(-VDD, 0.0), (2.0 * VDD, 0.0)]),
        iv(IvKind::PowerClamp, &[(-VDD, 0.0), (2.0 * VDD, 0.0)]),
    ];
    let waveforms = vec![
        wave(Edge::Rising, 0.0, &[(0.0, low), (1e-9, low), (2e-9, mid), (5e-9, mid)]),
        wave(Edge::Rising, VDD, &[(0.0, mid), (1e-9, mid), (2e-9, high), (5e-9, high)]),
        wave(Edge::Falling, 0.0, &[(0.0, mid), (1e-9, mid), (2e-9, low), (5e-9, low)]),
        wave(Edge::Falling, VDD, &[(0.0, high), (1e-9, high), (2e-9, mid), (5e-9, mid)]),
    ];
    typ_model("resistive", C_COMP, iv, waveforms)
}
