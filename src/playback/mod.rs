// ---------------------------------------------------------------------------
// playback/mod.rs
// The parsed model as behavioural sources in ngspice
// ---------------------------------------------------------------------------

pub mod compare;
pub mod dc;
pub mod solve;

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use crate::deck;
use crate::error::Result;
use crate::extract::iv::State;
use crate::fail;
use crate::ibis::{Column, Edge, IbisFile, IvKind, IvTable};
use crate::ngspice::worker::Task;
use crate::ngspice::{Analysis, Job};
use crate::loads::{Hold, CLOSED, OPEN};
use crate::project::Project;

// ---- Buffer of one column --------------------------------------------------

/// One column of the parsed model: its four I-V tables, C_comp and vdd.
#[derive(Clone, Debug)]
pub struct Buffer<'a> {
    pub file: &'a IbisFile,
    pub column: Column,
    pub vdd: f64,
    pub c_comp: f64,
}

impl<'a> Buffer<'a> {
    /// Takes a column of the parsed file, refusing any NA that playback
    /// would have to read.
    pub fn new(file: &'a IbisFile, column: Column) -> Result<Buffer<'a>> {
        let name = column.name();
        let model = &file.model;
        let vdd = model.voltage_range.get(column).ok_or_else(|| fail!("[Voltage Range] has NA in the {name} column"))?;
        let c_comp = model.c_comp.get(column).ok_or_else(|| fail!("C_comp has NA in the {name} column"))?;
        for kind in IvKind::ALL {
            let table = model.table(kind).ok_or_else(|| fail!("the model lacks [{}]", kind.keyword()))?;
            if table.rows.len() < 2 {
                return Err(fail!("[{}] has {} rows; playback needs two", kind.keyword(), table.rows.len()));
            }
            if let Some(row) = table.rows.iter().find(|r| r.current.get(column).is_none()) {
                return Err(fail!("[{}] has NA at {} V in the {name} column", kind.keyword(), row.voltage));
            }
            if table.rows.windows(2).any(|pair| pair[1].voltage <= pair[0].voltage) {
                return Err(fail!("[{}] is not in rising voltage order as the parser leaves it", kind.keyword()));
            }
        }
        Ok(Buffer { file, column, vdd, c_comp })
    }

    pub fn table(&self, kind: IvKind) -> Result<&'a IvTable> {
        self.file.model.table(kind).ok_or_else(|| fail!("the model lacks [{}]", kind.keyword()))
    }

    /// Table voltage of a pad voltage.
    pub fn axis(&self, kind: IvKind, pad: f64) -> f64 {
        if kind.supply_referenced() { self.vdd - pad } else { pad }
    }

    /// One table's current into the buffer at a pad voltage.
    pub fn table_current(&self, kind: IvKind, pad: f64) -> Result<f64> {
        let axis = self.axis(kind, pad);
        self.table(kind)?
            .current(self.column, axis)
            .ok_or_else(|| fail!("[{}] gives no {} current at {axis} V", kind.keyword(), self.column.name()))
    }

    /// Current into the buffer at a pad voltage with the driver in a state.
    pub fn current(&self, state: State, pad: f64) -> Result<f64> {
        let (pullup, pulldown) = coefficients(state);
        let mut total = self.table_current(IvKind::GndClamp, pad)? + self.table_current(IvKind::PowerClamp, pad)?;
        if pullup != 0.0 {
            total += pullup * self.table_current(IvKind::Pullup, pad)?;
        }
        if pulldown != 0.0 {
            total += pulldown * self.table_current(IvKind::Pulldown, pad)?;
        }
        Ok(total)
    }

    /// Pad voltages where some table the state uses has a row.
    pub fn breakpoints(&self, state: State) -> Result<Vec<f64>> {
        let (pullup, pulldown) = coefficients(state);
        let mut kinds = vec![IvKind::GndClamp, IvKind::PowerClamp];
        if pullup != 0.0 {
            kinds.push(IvKind::Pullup);
        }
        if pulldown != 0.0 {
            kinds.push(IvKind::Pulldown);
        }
        let mut points = Vec::new();
        for kind in kinds {
            points.extend(self.table(kind)?.rows.iter().map(|row| self.axis(kind, row.voltage)));
        }
        points.sort_by(f64::total_cmp);
        points.dedup();
        Ok(points)
    }
}

/// Ku and Kd of a settled driver state.
pub fn coefficients(state: State) -> (f64, f64) {
    match state {
        State::High => (1.0, 0.0),
        State::Low => (0.0, 1.0),
        State::Off => (0.0, 0.0),
    }
}

// ---- Rendering -------------------------------------------------------------

/// Node expression of each table's voltage axis in decks/playback.cir.
fn axis_expression(kind: IvKind) -> &'static str {
    if kind.supply_referenced() { "v(vddio)-v(pad)" } else { "v(pad)" }
}

/// One column of a table as an ngspice pwl() of its axis, held at its end
/// values. Numbers are written in full so that ngspice reads the parsed
/// values back unchanged.
pub fn render_table(table: &IvTable, column: Column) -> Result<String> {
    let first = table.rows.first().ok_or_else(|| fail!("[{}] has no rows", table.kind.keyword()))?;
    let last = table.rows.last().ok_or_else(|| fail!("[{}] has no rows", table.kind.keyword()))?;
    let mut text = format!("pwl(min(max({}, {:e}), {:e})", axis_expression(table.kind), first.voltage, last.voltage);
    for (index, row) in table.rows.iter().enumerate() {
        let current = row
            .current
            .get(column)
            .ok_or_else(|| fail!("[{}] has NA at {} V in the {} column", table.kind.keyword(), row.voltage, column.name()))?;
        if index % 4 == 0 {
            text.push_str("\n+ ");
        } else {
            text.push(' ');
        }
        text.push_str(&format!(", {:e}, {:e}", row.voltage, current));
    }
    text.push(')');
    Ok(text)
}

/// Source text of one switching coefficient: a pwl() over the solved points
/// with every digit kept, its dc value the first point's.
pub fn render_pwl(time: &[f64], value: &[f64]) -> Result<String> {
    if time.len() != value.len() || time.len() < 2 {
        return Err(fail!("a pwl needs two points or more, one value a time; got {} times and {} values", time.len(), value.len()));
    }
    if let Some(k) = time.windows(2).position(|pair| !(pair[1] > pair[0])) {
        return Err(fail!("pwl time {} ({:e} s) does not follow {:e} s", k + 1, time[k + 1], time[k]));
    }
    if let Some(k) = value.iter().position(|v| !v.is_finite()) {
        return Err(fail!("pwl value {k} at {:e} s is {}", time[k], value[k]));
    }
    let mut text = format!("dc {:e} pwl(", value[0]);
    for (index, (t, v)) in time.iter().zip(value).enumerate() {
        if index % 4 == 0 {
            text.push_str("\n+ ");
        } else {
            text.push(' ');
        }
        text.push_str(&format!("{t:e} {v:e}"));
    }
    text.push(')');
    Ok(text)
}

/// Sources of the four switching coefficients of decks/playback.cir.
#[derive(Clone, Debug, PartialEq)]
pub struct Pairs {
    pub ku_rising:  String,
    pub kd_rising:  String,
    pub ku_falling: String,
    pub kd_falling: String,
}

impl Pairs {
    /// Every coefficient at 0 V, for operating points that alter them.
    pub fn held() -> Pairs {
        let zero = "dc 0".to_string();
        Pairs { ku_rising: zero.clone(), kd_rising: zero.clone(), ku_falling: zero.clone(), kd_falling: zero }
    }
}

/// The playback circuit of one column, filled from decks/playback.cir.
pub fn playback_deck(template: &str, buffer: &Buffer, pairs: &Pairs, options: &str, loads: &str) -> Result<String> {
    let mut values = BTreeMap::new();
    values.insert("options".to_string(), options.to_string());
    values.insert("loads".to_string(), loads.to_string());
    values.insert("vdd".to_string(), format!("{:e}", buffer.vdd));
    values.insert("c_comp".to_string(), format!("{:e}", buffer.c_comp));
    for (name, source) in [
        ("ku_rising", &pairs.ku_rising),
        ("kd_rising", &pairs.kd_rising),
        ("ku_falling", &pairs.ku_falling),
        ("kd_falling", &pairs.kd_falling),
    ] {
        values.insert(name.to_string(), source.clone());
    }
    for (name, kind) in [
        ("pulldown", IvKind::Pulldown),
        ("pullup", IvKind::Pullup),
        ("gnd_clamp", IvKind::GndClamp),
        ("power_clamp", IvKind::PowerClamp),
    ] {
        values.insert(name.to_string(), render_table(buffer.table(kind)?, buffer.column)?);
    }
    deck::fill(template, &values).map_err(|e| fail!("decks/playback.cir: {e}"))
}

/// The playback circuit of one column, written into the folder given.
pub fn task(project: &Project, buffer: &Buffer, pairs: &Pairs, label: &str, folder: &Path, analyses: Vec<Analysis>) -> Result<Task> {
    let loads = project.loads_path().display().to_string();
    let text = playback_deck(&project.playback_template, buffer, pairs, &project.options.card(), &loads)?;
    fs::create_dir_all(folder)?;
    let deck_path = folder.join("playback.cir");
    fs::write(&deck_path, text)?;
    Ok(Task {
        label: label.to_string(),
        folder: folder.join("run"),
        job: Job {
            deck: fs::canonicalize(&deck_path)?,
            cache: project.cache.clone(),
            init: project.options.init.clone(),
            options: project.options.canonical(),
            analyses,
            // Newton's first iteration starts with Ku and Kd at 0 V, and on a
            // steep table it can cycle; ngspice then reaches the level by
            // source stepping, and the load-line solve checks that level.
            stepping: true,
        },
    })
}

// ---- Operating points ------------------------------------------------------

/// An operating point of the playback circuit from decks/playback_op.ctl.
pub fn operating_point(template: &str, name: &str, state: State, hold: Hold) -> Result<Analysis> {
    let (pullup, pulldown) = coefficients(state);
    let mut pairs = vec![("ku", pullup), ("kd", pulldown)];
    pairs.extend(hold.values());
    let (alters, line) = deck::control(template, &deck::values(&pairs)).map_err(|e| fail!("decks/playback_op.ctl: {e}"))?;
    Ok(Analysis::new(name, alters, line, &["v(pad)", "i(vsweep)"], Some(1)))
}

// ---- Transients ------------------------------------------------------------

/// Switch values of decks/loads.cir for one load of a played-back transient,
/// and the node where it is measured.
#[derive(Clone, Debug, PartialEq)]
pub struct Switches {
    pub r_fixture: f64,
    pub c_fixture: f64,
    pub v_fixture: f64,
    pub c_near:    f64,
    pub r_line:    f64,
    pub c_far:     f64,
    pub probe:     &'static str,
}

impl Switches {
    /// A V-t fixture: a resistor to its end voltage with its capacitor.
    pub fn fixture(ohms: f64, farads: f64, volts: f64) -> Switches {
        Switches { r_fixture: ohms, c_fixture: farads.max(OPEN_FARADS), v_fixture: volts, c_near: OPEN_FARADS, r_line: OPEN, c_far: OPEN_FARADS, probe: "v(pad)" }
    }

    /// The lossless line of decks/loads.cir with a capacitor at its far end,
    /// measured there.
    pub fn line(far_farads: f64) -> Switches {
        Switches { r_fixture: OPEN, c_fixture: OPEN_FARADS, v_fixture: 0.0, c_near: OPEN_FARADS, r_line: CLOSED, c_far: far_farads.max(OPEN_FARADS), probe: "v(line_far)" }
    }
}

const OPEN_FARADS: f64 = 1e-21;

/// A played-back edge into one load from decks/playback_tran.ctl: the
/// stimulus steps at time zero over `edge_time`, and the run lasts to `stop`
/// at steps of at most `tmax`.
pub fn transient(template: &str, name: &str, edge: Edge, load: &Switches, edge_time: f64, tmax: f64, stop: f64) -> Result<Analysis> {
    let (start, end) = match edge {
        Edge::Rising => (0.0, 1.0),
        Edge::Falling => (1.0, 0.0),
    };
    let pairs = [
        ("r_fixture", load.r_fixture),
        ("c_fixture", load.c_fixture),
        ("v_fixture", load.v_fixture),
        ("c_near", load.c_near),
        ("r_line", load.r_line),
        ("c_far", load.c_far),
        ("stimulus_start", start),
        ("stimulus_end", end),
        ("edge_time", edge_time),
        ("tmax", tmax),
        ("stop", stop),
    ];
    let (alters, line) = deck::control(template, &deck::values(&pairs)).map_err(|e| fail!("decks/playback_tran.ctl: {e}"))?;
    Ok(Analysis::new(name, alters, line, &["time", load.probe], None))
}

/// An edge played back into its two fixtures, each against its table, with
/// the table and played-back traces in the comparisons' order.
#[derive(Clone, Debug)]
pub struct EdgePlayback {
    pub corner:       String,
    pub coefficients: solve::Coefficients,
    pub comparisons:  Vec<compare::Comparison>,
    pub tables:       Vec<crate::extract::vt::Trace>,
    pub played:       Vec<crate::extract::vt::Trace>,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::{IvRow, Triple};

    fn pulldown() -> IvTable {
        let row = |voltage: f64, typ: f64, min: Option<f64>| IvRow { voltage, current: Triple { typ: Some(typ), min, max: None } };
        IvTable { kind: IvKind::Pulldown, rows: vec![row(-1.5, -0.25, Some(-0.2)), row(0.0, 0.0, None), row(2.5, 0.125, Some(0.1))] }
    }

    #[test]
    fn rendered_table_holds_its_ends_and_keeps_every_digit() {
        let text = render_table(&pulldown(), Column::Typ).expect("typ column renders");
        assert!(text.starts_with("pwl(min(max(v(pad), -1.5e0), 2.5e0)"), "{text}");
        assert!(text.contains(", -1.5e0, -2.5e-1"), "{text}");
        assert!(text.ends_with(", 2.5e0, 1.25e-1)"), "{text}");
        let mut pullup = pulldown();
        pullup.kind = IvKind::Pullup;
        pullup.rows[1].current.typ = Some(1.0 / 3.0);
        let text = render_table(&pullup, Column::Typ).expect("pullup renders");
        assert!(text.starts_with("pwl(min(max(v(vddio)-v(pad),"), "{text}");
        assert!(text.contains(&format!("{:e}", 1.0 / 3.0)), "{text}");
    }

    #[test]
    fn rendered_table_refuses_na() {
        let error = render_table(&pulldown(), Column::Min).expect_err("NA at 0 V");
        assert!(error.message.contains("NA at 0 V in the min column"), "{error}");
        assert!(render_table(&pulldown(), Column::Max).is_err());
    }
}
