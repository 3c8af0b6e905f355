// ---------------------------------------------------------------------------
// kit.rs
// OUT to PAD runs against the kit's Liberty tables
// ---------------------------------------------------------------------------

use std::path::Path;

use crate::config::{self, Corner};
use crate::correlate::kit::{self, Figure, KitPoint};
use crate::correlate::liberty::{self, Arc, ArcQuery};
use crate::deck;
use crate::error::Result;
use crate::extract::iv::{self, State};
use crate::extract::vt::Trace;
use crate::fail;
use crate::ibis::Edge;
use crate::measure;
use crate::ngspice::worker::{self, Task};
use crate::ngspice::{Analysis, Until};
use crate::project::{self, CornerRun, KitCorner, KitResult, Project};

// ---- Arc and loads ---------------------------------------------------------

/// The arc that the spec file names, from a kit corner's own Liberty file.
pub fn kit_arc(project: &Project, kit: &KitCorner) -> Result<Arc> {
    let spec = &project.spec.kit;
    let path = crate::kit_files::environment_kit_file(&project.spec.cell.kit, Path::new(&kit.library)).map_err(|e| fail!("kit bench: {e}"))?;
    let query = ArcQuery {
        cell:        spec.cell.clone(),
        pin:         spec.pin.clone(),
        related_pin: spec.related_pin.clone(),
        when:        spec.when.clone(),
    };
    let arc = liberty::read_arc(&path, &query)?;
    check_conditions(project, &arc, &kit.corner).map_err(|e| e.context(path.display()))?;
    Ok(arc)
}

/// Refuses a library whose nom_temperature or voltage_map differs from the
/// corner it is compared at. The spec file's map is checked again here,
/// since a project built in code has not passed read_spec.
pub fn check_conditions(project: &Project, arc: &Arc, corner: &Corner) -> Result<()> {
    config::check_voltage_map(&project.spec.kit.voltage_map)?;
    let temp = corner.temp()?;
    if (arc.temperature - temp).abs() > 1e-6 {
        return Err(fail!("library {} is at nom_temperature {} C, corner {} at {temp} C", arc.library, arc.temperature, corner.name));
    }
    for (supply, level) in &project.spec.kit.voltage_map {
        let mapped: Vec<f64> = arc.voltages.iter().filter(|(name, _)| name == supply).map(|(_, volts)| *volts).collect();
        let [volts] = mapped.as_slice() else {
            return Err(fail!("library {} has {} voltage_map entries for {supply}; it needs one", arc.library, mapped.len()));
        };
        let expected = config::level(level, corner.vdd()?, corner.param("vccd")?)?;
        if (volts - expected).abs() > 1e-6 {
            return Err(fail!("library {} maps {supply} to {volts} V, corner {} has {level} at {expected} V", arc.library, corner.name));
        }
    }
    Ok(())
}

/// One run: an edge into the load of one index_2 column.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct KitRun {
    pub edge:   Edge,
    pub column: usize,
    /// The table's index_2 value, farads.
    pub load:   f64,
}

impl KitRun {
    pub fn name(&self) -> String {
        format!("kit_{}_{}", self.edge.name(), self.column)
    }

    /// The capacitor at the pad: the table's load less the PAD pin's own.
    pub fn capacitor(&self, arc: &Arc) -> f64 {
        self.load - arc.pin_capacitance
    }
}

/// Both edges at every index_2 point whose capacitor at the pad lies within
/// the load limit. The limit is on the capacitor, not on index_2, since each
/// corner's table adds its own PAD pin capacitance to the same loads. The
/// four tables must share their grid, since one run serves a delay and a
/// transition.
pub fn kit_runs(project: &Project, arc: &Arc) -> Result<Vec<KitRun>> {
    let grid = (&arc.cell_rise.index_1, &arc.cell_rise.index_2);
    for (name, table) in [("cell_fall", &arc.cell_fall), ("rise_transition", &arc.rise_transition), ("fall_transition", &arc.fall_transition)] {
        if (&table.index_1, &table.index_2) != grid {
            return Err(fail!("kit bench: {name} of {} has another grid than cell_rise", arc.cell));
        }
    }
    let limit = project.spec.kit.load_limit * (1.0 + 1e-9);
    let mut runs = Vec::new();
    for edge in Edge::ALL {
        for (column, &load) in grid.1.iter().enumerate().filter(|(_, load)| **load - arc.pin_capacitance <= limit) {
            let run = KitRun { edge, column, load };
            if run.capacitor(arc) <= 0.0 {
                return Err(fail!("kit bench: load {:.6} pF is not above the PAD pin capacitance {:.6} pF", load * 1e12, arc.pin_capacitance * 1e12));
            }
            runs.push(run);
        }
    }
    if runs.is_empty() {
        return Err(fail!("kit bench: no index_2 point of {} lies within the load limit", arc.cell));
    }
    Ok(runs)
}

// ---- Analyses --------------------------------------------------------------

/// Levels of the pad's far slew threshold and of its output threshold.
fn pad_levels(arc: &Arc, edge: Edge, vdd: f64) -> (f64, f64) {
    let t = &arc.thresholds;
    match edge {
        Edge::Rising => (t.slew_upper_rise * vdd, t.output_rise * vdd),
        Edge::Falling => (t.slew_lower_fall * vdd, t.output_fall * vdd),
    }
}

/// OUT ramped over the library's first input transition into the run's
/// load, halted edge_margin after the pad passes its far slew threshold.
pub fn kit_analysis(project: &Project, corner: &Corner, arc: &Arc, run: KitRun) -> Result<Analysis> {
    let rising = run.edge == Edge::Rising;
    let (final_state, start_state) = if rising { (State::High, State::Low) } else { (State::Low, State::High) };
    let levels = project.levels(corner)?;
    let (oe_n, out_end) = iv::state_levels(final_state, &levels);
    let (_, out_start) = iv::state_levels(start_state, &levels);
    let pairs = [
        ("c_load", run.capacitor(arc)),
        ("oe_n", oe_n),
        ("out_start", out_start),
        ("out_end", out_end),
        ("ramp", measure::input_ramp(arc.cell_rise.index_1[0], &arc.thresholds, rising)),
        ("tmax", project.options.tmax),
        ("stop", project.spec.kit.stop),
    ];
    let (alters, line) = deck::control(project.control("kit")?, &deck::values(&pairs)).map_err(|e| fail!("decks/kit.ctl: {e}"))?;
    let mut analysis = Analysis::new(&run.name(), alters, line, &["time", "v(pad)"], None);
    let (far, _) = pad_levels(arc, run.edge, corner.vdd()?);
    analysis.until = Some(Until { vector: "v(pad)".into(), rising, level: far, margin: project.spec.kit.edge_margin });
    Ok(analysis)
}

/// Delay and transition of one run, beside the kit's values at the first
/// index_1 point.
pub fn measure_run(arc: &Arc, run: KitRun, trace: &Trace, vdd: f64) -> Result<[KitPoint; 2]> {
    let rising = run.edge == Edge::Rising;
    let t = &arc.thresholds;
    let transition = arc.cell_rise.index_1[0];
    let (_, output) = pad_levels(arc, run.edge, vdd);
    let delay = measure::delay(trace, measure::input_threshold_time(transition, t, rising), output, rising)?;
    let (lower, upper) = if rising { (t.slew_lower_rise, t.slew_upper_rise) } else { (t.slew_lower_fall, t.slew_upper_fall) };
    let slew = measure::transition(trace, lower * vdd, upper * vdd, rising, t.slew_derate)?;
    let (cell, slew_table, cell_figure, slew_figure) = match run.edge {
        Edge::Rising => (&arc.cell_rise, &arc.rise_transition, Figure::CellRise, Figure::RiseTransition),
        Edge::Falling => (&arc.cell_fall, &arc.fall_transition, Figure::CellFall, Figure::FallTransition),
    };
    Ok([
        KitPoint { figure: cell_figure, load: run.load, kit: cell.at(0, run.column), simulated: delay },
        KitPoint { figure: slew_figure, load: run.load, kit: slew_table.at(0, run.column), simulated: slew },
    ])
}

// ---- Comparison ------------------------------------------------------------

/// One netlist at one kit corner, against that corner's arc.
pub struct KitCase<'a> {
    pub project: &'a Project,
    pub run:     &'a CornerRun,
    pub arc:     &'a Arc,
}

/// Runs every kit load of every case, one worker a run, all cases sharing
/// the cores.
pub fn compare(cases: &[KitCase<'_>], executable: &Path) -> Result<Vec<KitResult>> {
    let mut tasks = Vec::new();
    let mut owners = Vec::new();
    for (index, case) in cases.iter().enumerate() {
        for kit_run in kit_runs(case.project, case.arc)? {
            let analysis = kit_analysis(case.project, &case.run.corner, case.arc, kit_run)?;
            let task = project::corner_task(case.project, case.run, 0, vec![analysis])?;
            let label = format!("{} {}", case.run.corner.name, kit_run.name());
            tasks.push(Task { label, folder: case.run.folder.join("kit").join(kit_run.name()), ..task });
            owners.push((index, kit_run));
        }
    }
    let mut found: Vec<KitResult> = Vec::new();
    let mut points: Vec<Vec<KitPoint>> = vec![Vec::new(); cases.len()];
    let mut counts = vec![(0.0, 0, 0); cases.len()];
    for ((index, kit_run), outcome) in owners.into_iter().zip(worker::run_tasks(executable, &tasks, worker::cores())) {
        let case = &cases[index];
        let name = kit_run.name();
        let context = format!("{name} at {} ({} source, {:.4} pF)", case.run.corner.name, case.project.spec.cell.source.name(), kit_run.load * 1e12);
        let outcome = outcome.map_err(|e| e.context(&context))?;
        let vectors = outcome.vectors(&name)?;
        let trace = Trace::new(iv::real(vectors, "time")?.to_vec(), iv::real(vectors, "v(pad)")?.to_vec()).map_err(|e| e.context(&context))?;
        points[index].extend(measure_run(case.arc, kit_run, &trace, case.run.corner.vdd()?).map_err(|e| e.context(&context))?);
        let (seconds, simulated, steps) = &mut counts[index];
        *steps += trace.time.len();
        for done in outcome.result.analyses.iter().filter(|d| !d.hit) {
            *seconds += done.seconds;
            *simulated += 1;
        }
    }
    for ((case, points), (seconds, simulated, steps)) in cases.iter().zip(points).zip(counts) {
        let corner = case.run.corner.name.clone();
        let summary = kit::summary(&points).map_err(|e| e.context(format!("kit corner {corner}")))?;
        found.push(KitResult { source: case.project.spec.cell.source, corner, points, summary, seconds, simulated, steps });
    }
    Ok(found)
}
