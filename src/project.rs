// ---------------------------------------------------------------------------
// project.rs
// Project inputs, corner runs and session decks
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use crate::config::{self, Corner, Spec};
use crate::options::{self, OptionSet};
use crate::correlate::kit::{KitPoint, Summary};
use crate::deck;
use crate::error::Result;
use crate::extract::iv::{self, CornerSweep, Levels, Microvolts, RowRule, State, Stretch, Sweep};
use crate::extract::restart::{self, Nets};
use crate::extract::vt::Trace;
use crate::fail;
use crate::ibis::{self, Column, Edge, Triple};
use crate::netlist::{self, Source};
use crate::ngspice::worker::Task;
use crate::loads::{DcLoad, Hold};
use crate::ngspice::{Analysis, Job};

// ---- Inputs ----------------------------------------------------------------

#[derive(Clone)]
pub struct Project {
    pub root: PathBuf,
    pub corners: Vec<Corner>,
    /// The kit's shipped corners, where the kit bench runs.
    pub kit_corners: Vec<KitCorner>,
    pub spec: Spec,
    pub options: OptionSet,
    /// Simulation cache, build/cache under the root unless a test moves it.
    pub cache: PathBuf,
    pub template: String,
    pub playback_template: String,
    /// Control templates of decks/, by name.
    pub controls: BTreeMap<String, String>,
    /// Port nets by cell and netlist path. Every task writes its session
    /// deck, and the extracted netlist takes about 9 ms to read and parse,
    /// so each netlist is read for its ports once.
    ports: Arc<Mutex<BTreeMap<(String, PathBuf), String>>>,
}

impl Project {
    pub fn load(root: &Path, corners: &Path, spec: &Path, options: &Path) -> Result<Project> {
        let corners = config::read_corners(&root.join(corners))?;
        let spec = config::read_spec(&root.join(spec))?;
        let options = options::read_options(&root.join(options))?;
        let read = |name: &str| {
            let path = root.join("decks").join(name);
            fs::read_to_string(&path).map_err(|e| fail!("{}: {e}", path.display()))
        };
        let template = read("session.cir")?;
        let playback_template = read("playback.cir")?;
        let mut controls = BTreeMap::new();
        for name in ["iv_sweep", "ac", "op", "playback_op", "playback_tran", "vt", "ramp", "kit"] {
            controls.insert(name.to_string(), read(&format!("{name}.ctl"))?);
        }
        // The overlap holds a sample past the one that .ic holds
        if spec.transient.seam_overlap < 2.0 * options.tail_tmax {
            return Err(fail!(
                "seam_overlap {:e} s is shorter than two tail steps of {:e} s",
                spec.transient.seam_overlap,
                options.tail_tmax
            ));
        }
        let mut names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        names.sort();
        if names != ["max", "min", "typ"] {
            return Err(fail!("the corner set must hold typ, min and max once each, not {names:?}"));
        }
        let kit_corners = kit_corners(&config::read_corners(&root.join(&spec.kit.corners))?, &corners, &spec)?;
        Ok(Project {
            root: root.to_path_buf(),
            corners,
            kit_corners,
            spec,
            options,
            cache: root.join("build/cache"),
            template,
            playback_template,
            controls,
            ports: Arc::default(),
        })
    }

    pub fn loads_path(&self) -> PathBuf {
        self.root.join("decks/loads.cir")
    }

    pub fn vdd_range(&self) -> Result<(Microvolts, Microvolts)> {
        let mut low = Microvolts::MAX;
        let mut high = Microvolts::MIN;
        for corner in &self.corners {
            let vdd = iv::to_microvolts(corner.vdd()?);
            low = low.min(vdd);
            high = high.max(vdd);
        }
        Ok((low, high))
    }

    /// The whole sweep range at the finest step, as a dense sweep takes it.
    pub fn dense_stretch(&self) -> Result<Stretch> {
        let (_, high) = self.vdd_range()?;
        let step = iv::to_microvolts(self.spec.sweep.finest_step);
        if step <= 0 || high % step != 0 {
            return Err(fail!("the finest step must divide vdd(max) on the microvolt grid"));
        }
        Ok(Stretch { from: -high, to: 2 * high, step })
    }

    pub fn levels(&self, corner: &Corner) -> Result<Levels> {
        let vdd = corner.vdd()?;
        let vccd = corner.param("vccd")?;
        let get = |name: &str| -> Result<f64> {
            let expression = self.spec.control.get(name).ok_or_else(|| fail!("spec file has no control level {name}"))?;
            config::level(expression, vdd, vccd)
        };
        Ok(Levels {
            oe_n_driving: get("oe_n_driving")?,
            oe_n_off: get("oe_n_off")?,
            out_low: get("out_low")?,
            out_high: get("out_high")?,
        })
    }

    pub fn control(&self, name: &str) -> Result<&str> {
        self.controls.get(name).map(String::as_str).ok_or_else(|| fail!("no control template decks/{name}.ctl"))
    }

    /// An operating point of the transistor session from decks/op.ctl.
    pub fn operating_point(&self, name: &str, corner: &Corner, state: State, hold: Hold) -> Result<Analysis> {
        let (oe_n, out) = iv::state_levels(state, &self.levels(corner)?);
        let mut pairs = vec![("oe_n", oe_n), ("out", out)];
        pairs.extend(hold.values());
        let values = deck::values(&pairs);
        let (alters, line) = deck::control(self.control("op")?, &values).map_err(|e| fail!("decks/op.ctl: {e}"))?;
        Ok(Analysis::new(name, alters, line, &["v(pad)", "i(vsweep)"], Some(1)))
    }

    /// Nets of a corner's session circuit: the deck, the cell netlist and
    /// the loads, by the names ngspice gives them.
    /// The netlist is read with its .include files in place, since signoff's
    /// netlist only includes the project's, and a cell left undefined would
    /// quietly hold none of its own nets.
    pub fn session_nets(&self, run: &CornerRun) -> Result<Nets> {
        let context = || format!("nets of the session at {}", run.corner.name);
        let netlist = deck::flatten(&run.netlist).map_err(|e| fail!("{}: {e}", run.netlist.display()))?;
        let cell = &self.spec.cell.name;
        if !netlist::subcircuit_names(&netlist).iter().any(|name| name.eq_ignore_ascii_case(cell)) {
            return Err(fail!("{}: the cell {cell} is not defined there", run.netlist.display()).context(context()));
        }
        let loads = fs::read_to_string(self.loads_path()).map_err(|e| fail!("{}: {e}", self.loads_path().display()))?;
        let text = [self.session_deck(&run.corner, &run.header, &run.netlist)?, netlist, loads].join("\n");
        restart::circuit_nets(&text).map_err(|e| e.context(context()))
    }

    /// Session nets in the order of the cell's ports, read from the netlist
    /// with its includes in place.
    pub fn port_nets(&self, netlist: &Path) -> Result<String> {
        let cell = &self.spec.cell.name;
        let key = (cell.clone(), netlist.to_path_buf());
        if let Some(nets) = self.ports.lock().map_err(|_| fail!("the port table's lock is poisoned"))?.get(&key) {
            return Ok(nets.clone());
        }
        let text = deck::flatten(netlist).map_err(|e| fail!("{}: {e}", netlist.display()))?;
        let ports = netlist::subcircuit_ports(&text, cell).map_err(|e| fail!("{}: {e}", netlist.display()))?;
        let mut nets = Vec::new();
        for port in &ports {
            let net = self
                .spec
                .port_net(port)
                .ok_or_else(|| fail!("{}: port {port} of {cell} has no session net in the spec file's [ports] table", netlist.display()))?;
            nets.push(net);
        }
        if !ports.iter().any(|port| port.eq_ignore_ascii_case(&self.spec.cell.pin)) {
            return Err(fail!("{}: {cell} has no port {}", netlist.display(), self.spec.cell.pin));
        }
        let nets = nets.join(" ");
        self.ports.lock().map_err(|_| fail!("the port table's lock is poisoned"))?.insert(key, nets.clone());
        Ok(nets)
    }

    /// The session deck of one corner, filled from the template.
    pub fn session_deck(&self, corner: &Corner, header: &Path, netlist: &Path) -> Result<String> {
        let vdd = corner.vdd()?;
        let vccd = corner.param("vccd")?;
        let mut values = BTreeMap::new();
        let mut put = |k: &str, v: String| {
            values.insert(k.to_string(), v);
        };
        put("header", header.display().to_string());
        put("netlist", netlist.display().to_string());
        put("loads", self.loads_path().display().to_string());
        put("options", self.options.card());
        put("vdd", format!("{vdd}"));
        put("vccd", format!("{vccd}"));
        put("cell", self.spec.cell.name.clone());
        put("ports", self.port_nets(netlist)?);
        for &port in config::STATIC_PORTS {
            let expression = self.spec.control.get(port).ok_or_else(|| fail!("spec file has no control level {port}"))?;
            put(port, format!("{}", config::level(expression, vdd, vccd)?));
        }
        let levels = self.levels(corner)?;
        put("oe_n", format!("{}", levels.oe_n_off));
        put("out", format!("{}", levels.out_low));
        deck::fill(&self.template, &values).map_err(|e| fail!("decks/session.cir: {e}"))
    }
}

// ---- Kit corners -----------------------------------------------------------

/// A corner of the kit's shipped Liberty tables, with the model column of
/// its process and its Liberty file.
#[derive(Clone, Debug)]
pub struct KitCorner {
    pub corner:  Corner,
    pub column:  Column,
    /// Relative to the kit's folder.
    pub library: String,
}

/// Pairs each kit corner with the one model corner of its process and with
/// its Liberty file, and refuses a library that names no kit corner.
pub fn kit_corners(kit: &[Corner], model: &[Corner], spec: &Spec) -> Result<Vec<KitCorner>> {
    let mut found = Vec::new();
    for corner in kit {
        let same: Vec<&Corner> = model.iter().filter(|c| c.process == corner.process).collect();
        let [own] = same.as_slice() else {
            return Err(fail!("kit corner {} ({}) matches {} corners of the model's set; it needs one", corner.name, corner.process, same.len()));
        };
        let library = spec.kit.libraries.get(&corner.name).ok_or_else(|| fail!("kit corner {} has no Liberty file in the spec file's kit.libraries", corner.name))?;
        found.push(KitCorner { corner: corner.clone(), column: column_of(own)?, library: library.clone() });
    }
    if let Some(name) = spec.kit.libraries.keys().find(|name| !kit.iter().any(|c| &c.name == *name)) {
        return Err(fail!("kit.libraries names {name}, which is no corner of {}", spec.kit.corners));
    }
    Ok(found)
}

/// The row rule of the I-V tables, from the spec file's [sweep] table.
pub fn row_rule(spec: &Spec) -> RowRule {
    RowRule {
        step: spec.sweep.clamp_step,
        floor: spec.sweep.interpolation_floor,
        share: spec.sweep.interpolation_share,
        fit_share: spec.sweep.row_fit_share,
        max_rows: ibis::writer::IV_TABLE_ROWS,
    }
}

// ---- Corner runs -----------------------------------------------------------

/// Where one corner's session reads its header and netlist and keeps its files.
#[derive(Clone)]
pub struct CornerRun {
    pub corner: Corner,
    pub column: Column,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
}

#[derive(Clone, Debug, Default)]
pub struct Timing {
    /// The version line that the corner's workers read from libngspice.
    pub version: String,
    pub load: Option<f64>,
    pub analyses: Vec<(String, f64, bool)>,
}

pub struct CornerData {
    pub sweep: Sweep,
    /// C_comp at pad 0, at the spec's bias and at vdd.
    pub ccomp: [f64; 3],
    /// Pad voltage of the transistor session into each DC load.
    pub dc: Vec<(DcLoad, f64)>,
    /// Axis points of each table's grid, the same at every corner.
    pub grids: Vec<(ibis::IvKind, Vec<Microvolts>)>,
    /// V-t and [Ramp] runs in the order of Transient::all.
    pub transients: Vec<Settled>,
    pub timing: Timing,
}

impl CornerData {
    pub fn empty() -> CornerData {
        CornerData {
            sweep: Sweep::default(),
            ccomp: [f64::NAN; 3],
            dc: Vec::new(),
            grids: Vec::new(),
            transients: Vec::new(),
            timing: Timing::default(),
        }
    }
}

pub fn column_of(corner: &Corner) -> Result<Column> {
    Column::from_name(&corner.name).ok_or_else(|| fail!("corner {} is not typ, min or max", corner.name))
}

/// Writes the project's own header of a corner, from the spec file's kit,
/// into its run folder.
pub fn own_run(project: &Project, corner: &Corner, folder: &Path, netlist: &Path) -> Result<CornerRun> {
    run_in_column(project, corner, column_of(corner)?, folder, netlist)
}

/// A kit corner's run with the project's own header, in the column of its
/// process.
pub fn kit_run(project: &Project, kit: &KitCorner, folder: &Path, netlist: &Path) -> Result<CornerRun> {
    run_in_column(project, &kit.corner, kit.column, folder, netlist)
}

fn run_in_column(project: &Project, corner: &Corner, column: Column, folder: &Path, netlist: &Path) -> Result<CornerRun> {
    fs::create_dir_all(folder)?;
    let header_text = deck::kit_header(&project.spec.cell.kit, &corner.name, &corner.process, &corner.temp, &corner.header_params())
        .map_err(|e| fail!("header of corner {}: {e}", corner.name))?;
    let header = folder.join("header.spice");
    fs::write(&header, header_text)?;
    Ok(CornerRun { corner: corner.clone(), column, header, netlist: netlist.to_path_buf(), folder: folder.to_path_buf() })
}

/// Each corner's sweep, with its column and vdd.
pub fn corner_sweeps<'a>(runs: &[CornerRun], data: &'a [CornerData]) -> Result<Vec<CornerSweep<'a>>> {
    runs.iter()
        .zip(data)
        .map(|(run, d)| Ok(CornerSweep { column: run.column, vdd: iv::to_microvolts(run.corner.vdd()?), sweep: &d.sweep }))
        .collect()
}

/// One value of each corner run, placed in its IBIS column.
pub fn triple(runs: &[CornerRun], value: impl Fn(usize) -> Result<f64>) -> Result<Triple> {
    let mut t = Triple { typ: None, min: None, max: None };
    for (index, run) in runs.iter().enumerate() {
        let v = Some(value(index)?);
        match run.column {
            Column::Typ => t.typ = v,
            Column::Min => t.min = v,
            Column::Max => t.max = v,
        }
    }
    Ok(t)
}

// ---- Session decks ---------------------------------------------------------

/// Writes a deck that workers may be reading. The I-V rounds and the
/// transients build tasks of one corner from two threads, and a worker that
/// read a deck while another task rewrote it in place would simulate and
/// cache a truncated circuit. A deck that already holds the text is left
/// alone, and a new one is written aside and renamed into place.
fn write_unchanged(path: &Path, text: &str) -> Result<()> {
    if fs::read_to_string(path).map_or(false, |old| old == text) {
        return Ok(());
    }
    static WRITES: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let serial = WRITES.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let aside = path.with_extension(format!("cir.{}.{serial}", std::process::id()));
    fs::write(&aside, text)?;
    fs::rename(&aside, path)?;
    Ok(())
}

/// A worker task that restarts a corner's session from .ic lines, with the
/// deck written in the task's own folder.
pub fn restart_task(project: &Project, run: &CornerRun, folder: &Path, ic: &str, analysis: Analysis) -> Result<Task> {
    let session = project.session_deck(&run.corner, &run.header, &run.netlist)?;
    let body = session.trim_end().strip_suffix(".end").ok_or_else(|| fail!("decks/session.cir does not end with .end"))?;
    fs::create_dir_all(folder)?;
    let deck_path = folder.join("restart.cir");
    write_unchanged(&deck_path, &format!("{body}\n* ---- Restart\n{ic}.end\n"))?;
    let task = corner_task(project, run, 0, vec![analysis])?;
    Ok(Task { folder: folder.join("run"), job: Job { deck: fs::canonicalize(&deck_path)?, ..task.job }, ..task })
}

/// A worker task for one corner's session, in the round's own folder.
pub fn corner_task(project: &Project, run: &CornerRun, round: usize, analyses: Vec<Analysis>) -> Result<Task> {
    let deck_text = project.session_deck(&run.corner, &run.header, &run.netlist)?;
    let deck_path = run.folder.join("session.cir");
    fs::create_dir_all(&run.folder)?;
    write_unchanged(&deck_path, &deck_text)?;
    let deck_path = fs::canonicalize(&deck_path)?;
    Ok(Task {
        label: format!("{} round {round}", run.corner.name),
        folder: run.folder.join(format!("round{round}")),
        job: Job {
            deck: deck_path,
            cache: project.cache.clone(),
            init: project.options.init.clone(),
            options: project.options.canonical(),
            analyses,
            stepping: false,
        },
    })
}

// ---- Transient runs --------------------------------------------------------

/// One transient of a corner: an output edge into a V-t fixture, or into
/// R_load alone for [Ramp].
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transient {
    pub edge: Edge,
    /// Index into the spec file's v_fixture list; None for the [Ramp] load.
    pub fixture: Option<usize>,
}

impl Transient {
    /// Four V-t runs, then the two [Ramp] runs.
    pub fn all(spec: &Spec) -> Vec<Transient> {
        let mut list = Vec::new();
        for fixture in 0..spec.fixture.v_fixture.len() {
            for edge in Edge::ALL {
                list.push(Transient { edge, fixture: Some(fixture) });
            }
        }
        for edge in Edge::ALL {
            list.push(Transient { edge, fixture: None });
        }
        list
    }

    pub fn name(&self, spec: &Spec) -> String {
        match self.fixture {
            Some(index) => {
                let end = if spec.fixture.v_fixture[index].trim() == "vdd" { "vddio" } else { "gnd" };
                crate::extract::vt::table_name(self.edge, end)
            }
            None => format!("ramp_{}", self.edge.name()),
        }
    }

    /// Driver state after the edge, and before it.
    pub fn states(&self) -> (State, State) {
        match self.edge {
            Edge::Rising => (State::High, State::Low),
            Edge::Falling => (State::Low, State::High),
        }
    }

    /// Where the load ends at a corner. The [Ramp] runs pull against the
    /// edge, rising into R_load to ground and falling into R_load to VDDIO.
    pub fn termination(&self, spec: &Spec, vdd: f64) -> Result<f64> {
        match self.fixture {
            Some(index) => config::level(&spec.fixture.v_fixture[index], vdd, 0.0),
            None => Ok(match self.edge {
                Edge::Rising => 0.0,
                Edge::Falling => vdd,
            }),
        }
    }

    pub fn ohms(&self, spec: &Spec) -> f64 {
        match self.fixture {
            Some(_) => spec.fixture.r_fixture,
            None => spec.fixture.r_load,
        }
    }
}

/// One simulated part of a run: the fine part at tmax, or a continuation
/// from an .ic restart at tail_tmax.
#[derive(Clone, Debug, PartialEq)]
pub struct Part {
    /// Run times of its first and last points.
    pub start: f64,
    pub end: f64,
    /// Largest step.
    pub step: f64,
    pub points: usize,
    /// A continuation's worst difference from its predecessor over the
    /// overlap; none for the fine part.
    pub seam: Option<f64>,
    pub seconds: f64,
    /// False where the cache served it.
    pub simulated: bool,
}

/// A transient run to its settled level, with the stop and last-sample
/// error of every judged round and each part that made it.
#[derive(Clone, Debug)]
pub struct Settled {
    pub transient: Transient,
    pub trace: Trace,
    /// Operating points of the start and final states into the same load.
    pub start: f64,
    pub level: f64,
    pub rounds: Vec<(f64, f64)>,
    pub parts: Vec<Part>,
    /// Held nets' voltages at the restart point, seam_overlap before the
    /// end, where a later continuation starts, and that point's run time.
    pub voltages: BTreeMap<String, f64>,
    pub restart: f64,
    pub seconds: f64,
    /// Analyses of the run, its two levels and every part, that the cache
    /// did not serve.
    pub simulated: usize,
}

// ---- Kit tables ------------------------------------------------------------

/// Every point of one netlist source against the kit at one kit corner.
#[derive(Clone, Debug)]
pub struct KitResult {
    pub source:    Source,
    pub corner:    String,
    pub points:    Vec<KitPoint>,
    pub summary:   Summary,
    /// Seconds of the runs that the cache did not serve, and their count.
    pub seconds:   f64,
    pub simulated: usize,
    /// Time points of every run, simulated or served by the cache.
    pub steps:     usize,
}

#[cfg(test)]
mod tests {
    use super::write_unchanged;

    // Two threads building tasks of one corner rewrite its deck while
    // workers read it; a reader must never see a partial deck.
    #[test]
    fn deck_rewritten_under_readers_is_never_partial() {
        let folder = std::env::temp_dir().join(format!("runway_deck_race_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).expect("scratch folder");
        let path = folder.join("session.cir");
        let texts: Vec<String> = (0..2).map(|k| format!("* deck {k}\n{}.end\n", "R1 a b 1k\n".repeat(20_000))).collect();
        write_unchanged(&path, &texts[0]).expect("first write");
        std::thread::scope(|scope| {
            for writer in 0..4 {
                let (path, texts) = (&path, &texts);
                scope.spawn(move || {
                    for round in 0..50 {
                        write_unchanged(path, &texts[(writer + round) % 2]).expect("rewrite");
                    }
                });
            }
            for _ in 0..2 {
                let (path, texts) = (&path, &texts);
                scope.spawn(move || {
                    for _ in 0..200 {
                        let read = std::fs::read_to_string(path).expect("deck readable");
                        assert!(texts.contains(&read), "a reader saw a partial deck of {} bytes", read.len());
                    }
                });
            }
        });
        let _ = std::fs::remove_dir_all(&folder);
    }
}
