// ---------------------------------------------------------------------------
// ibis/mod.rs
// IBIS model types shared by writer and parser
// ---------------------------------------------------------------------------

pub mod parser;
pub mod writer;

pub use parser::{parse, ParseError};
pub use writer::{write, WriteError};

/// A typ, min, max triple; NA stands as None.
#[derive(Clone, Debug, PartialEq)]
pub struct Triple {
    pub typ: Option<f64>,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

impl Triple {
    pub fn new(typ: f64, min: f64, max: f64) -> Self {
        Triple { typ: Some(typ), min: Some(min), max: Some(max) }
    }

    pub fn get(&self, column: Column) -> Option<f64> {
        match column {
            Column::Typ => self.typ,
            Column::Min => self.min,
            Column::Max => self.max,
        }
    }

    fn slot(&mut self, column: Column) -> &mut Option<f64> {
        match column {
            Column::Typ => &mut self.typ,
            Column::Min => &mut self.min,
            Column::Max => &mut self.max,
        }
    }
}

/// The three columns of an IBIS table, in the order they are written.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Column {
    Typ,
    Min,
    Max,
}

impl Column {
    pub const ALL: [Column; 3] = [Column::Typ, Column::Min, Column::Max];

    pub fn name(self) -> &'static str {
        match self {
            Column::Typ => "typ",
            Column::Min => "min",
            Column::Max => "max",
        }
    }

    /// Position in a typ, min, max list.
    pub fn index(self) -> usize {
        match self {
            Column::Typ => 0,
            Column::Min => 1,
            Column::Max => 2,
        }
    }

    pub fn from_name(name: &str) -> Option<Column> {
        match name {
            "typ" => Some(Column::Typ),
            "min" => Some(Column::Min),
            "max" => Some(Column::Max),
            _ => None,
        }
    }
}

/// One row of an I-V table: the voltage and the current of each column.
#[derive(Clone, Debug, PartialEq)]
pub struct IvRow {
    pub voltage: f64,
    pub current: Triple,
}

/// The four I-V keywords of a 3-state model.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum IvKind {
    Pulldown,
    Pullup,
    GndClamp,
    PowerClamp,
}

impl IvKind {
    pub const ALL: [IvKind; 4] = [IvKind::Pulldown, IvKind::Pullup, IvKind::GndClamp, IvKind::PowerClamp];

    /// The keyword as IBIS spells it, without brackets.
    pub fn keyword(self) -> &'static str {
        match self {
            IvKind::Pulldown => "Pulldown",
            IvKind::Pullup => "Pullup",
            IvKind::GndClamp => "GND Clamp",
            IvKind::PowerClamp => "POWER Clamp",
        }
    }

    /// Tables read against VDDIO minus PAD rather than PAD.
    pub fn supply_referenced(self) -> bool {
        matches!(self, IvKind::Pullup | IvKind::PowerClamp)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct IvTable {
    pub kind: IvKind,
    pub rows: Vec<IvRow>,
}

// ---- V-t data ----------------------------------------------------------------

/// The output edge of a [Ramp] entry or a waveform table.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Edge {
    Rising,
    Falling,
}

impl Edge {
    pub const ALL: [Edge; 2] = [Edge::Rising, Edge::Falling];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rising => "rising",
            Edge::Falling => "falling",
        }
    }

    /// The waveform keyword, without brackets.
    pub fn keyword(self) -> &'static str {
        match self {
            Edge::Rising => "Rising Waveform",
            Edge::Falling => "Falling Waveform",
        }
    }
}

/// One row of a waveform table: the time and the pad voltage of each column.
#[derive(Clone, Debug, PartialEq)]
pub struct WaveformRow {
    pub time: f64,
    pub voltage: Triple,
}

/// A [Rising Waveform] or [Falling Waveform] table with its fixture.
/// V_fixture_min and V_fixture_max stand in `v_fixture.min` and `.max`, None
/// where the file leaves them out; C_fixture and L_fixture likewise.
#[derive(Clone, Debug, PartialEq)]
pub struct WaveformTable {
    pub edge: Edge,
    pub r_fixture: f64,
    pub v_fixture: Triple,
    pub c_fixture: Option<f64>,
    pub l_fixture: Option<f64>,
    pub rows: Vec<WaveformRow>,
}

/// One dV/dt entry of [Ramp]: the 20% to 80% voltage step and its time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Slope {
    pub dv: f64,
    pub dt: f64,
}

/// [Ramp] with its typ, min and max entries in Column order; None is NA.
#[derive(Clone, Debug, PartialEq)]
pub struct Ramp {
    pub rising: [Option<Slope>; 3],
    pub falling: [Option<Slope>; 3],
    pub r_load: Option<f64>,
}

impl Ramp {
    pub fn slope(&self, edge: Edge, column: Column) -> Option<Slope> {
        match edge {
            Edge::Rising => self.rising[column.index()],
            Edge::Falling => self.falling[column.index()],
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    pub name: String,
    pub model_type: String,
    pub c_comp: Triple,
    pub voltage_range: Triple,
    pub temperature_range: Triple,
    pub iv: Vec<IvTable>,
    pub ramp: Option<Ramp>,
    /// Waveform tables in the order written.
    pub waveforms: Vec<WaveformTable>,
}

impl Model {
    pub fn table(&self, kind: IvKind) -> Option<&IvTable> {
        self.iv.iter().find(|t| t.kind == kind)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub signal: String,
    pub model: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct IbisFile {
    pub file_name: String,
    pub ibis_ver: String,
    pub file_rev: String,
    pub source: String,
    pub notes: String,
    pub component: String,
    pub manufacturer: String,
    /// R_pkg, L_pkg, C_pkg.
    pub package: [Triple; 3],
    pub pins: Vec<Pin>,
    pub model: Model,
}

// ---- Left-out columns ------------------------------------------------------

impl IbisFile {
    /// Every entry of one column as a mutable slot: the package, C_comp, the
    /// ranges, each I-V and waveform row, [Ramp] and the fixtures' own
    /// V_fixture_min or V_fixture_max.
    fn column_slots(&mut self, column: Column) -> Vec<&mut Option<f64>> {
        let model = &mut self.model;
        let mut slots: Vec<&mut Option<f64>> = self.package.iter_mut().map(|t| t.slot(column)).collect();
        slots.push(model.c_comp.slot(column));
        slots.push(model.voltage_range.slot(column));
        slots.push(model.temperature_range.slot(column));
        for table in &mut model.iv {
            slots.extend(table.rows.iter_mut().map(|row| row.current.slot(column)));
        }
        for table in &mut model.waveforms {
            if column != Column::Typ {
                slots.push(table.v_fixture.slot(column));
            }
            slots.extend(table.rows.iter_mut().map(|row| row.voltage.slot(column)));
        }
        slots
    }

    /// Writes NA throughout one column, wherever the IBIS specification
    /// allows it. The writer refuses a typ column left so.
    pub fn leave_out(&mut self, column: Column) {
        for slot in self.column_slots(column) {
            *slot = None;
        }
        if let Some(ramp) = &mut self.model.ramp {
            ramp.rising[column.index()] = None;
            ramp.falling[column.index()] = None;
        }
    }

    /// Whether one column holds no number anywhere that leave_out reaches.
    pub fn column_is_na(&self, column: Column) -> bool {
        let mut cleared = self.clone();
        cleared.leave_out(column);
        cleared == *self
    }
}

// ---- Table lookup ----------------------------------------------------------

/// One column of a table at an axis value: straight lines between rows, the
/// end row's value held beyond either end, as a simulator reads an IBIS
/// table. None where the column is NA at a row that the lookup needs.
fn lookup<R>(rows: &[R], at: f64, axis: impl Fn(&R) -> f64, value: impl Fn(&R) -> Option<f64>) -> Option<f64> {
    if at.is_nan() {
        return None;
    }
    let first = rows.first()?;
    let last = rows.last()?;
    if at <= axis(first) {
        return value(first);
    }
    if at >= axis(last) {
        return value(last);
    }
    let upper = rows.partition_point(|r| axis(r) <= at);
    let (a, b) = (&rows[upper - 1], &rows[upper]);
    if axis(a) == at {
        return value(a);
    }
    let (va, vb) = (value(a)?, value(b)?);
    Some(va + (at - axis(a)) / (axis(b) - axis(a)) * (vb - va))
}

impl IvTable {
    /// Current of one column at a table voltage.
    pub fn current(&self, column: Column, voltage: f64) -> Option<f64> {
        lookup(&self.rows, voltage, |r| r.voltage, |r| r.current.get(column))
    }
}

impl WaveformTable {
    /// Pad voltage of one column at a time.
    pub fn voltage(&self, column: Column, time: f64) -> Option<f64> {
        lookup(&self.rows, time, |r| r.time, |r| r.voltage.get(column))
    }

    /// The column's value in the last row, where the table settles.
    pub fn settled(&self, column: Column) -> Option<f64> {
        self.rows.last()?.voltage.get(column)
    }

    /// The column's value in the first row.
    pub fn start(&self, column: Column) -> Option<f64> {
        self.rows.first()?.voltage.get(column)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> IvTable {
        let row = |v: f64, t: f64, n: f64, x: f64| IvRow { voltage: v, current: Triple::new(t, n, x) };
        IvTable {
            kind: IvKind::Pulldown,
            rows: vec![row(-1.0, -0.5, -0.3, -0.7), row(0.0, 0.0, 0.01, -0.02), row(2.0, 0.1, 0.06, 0.15)],
        }
    }

    #[test]
    fn lookup_off_grid_and_in_last_interval() {
        let t = table();
        assert!((t.current(Column::Typ, -0.25).unwrap() - (-0.125)).abs() < 1e-12);
        assert!((t.current(Column::Min, -0.25).unwrap() - (-0.3 + 0.75 * 0.31)).abs() < 1e-12);
        assert!((t.current(Column::Max, 1.5).unwrap() - (-0.02 + 0.75 * 0.17)).abs() < 1e-12);
        assert!((t.current(Column::Typ, 1.5).unwrap() - 0.075).abs() < 1e-12);
    }

    #[test]
    fn lookup_holds_ends_and_refuses_na() {
        let mut t = table();
        assert_eq!(t.current(Column::Max, -5.0), Some(-0.7));
        assert_eq!(t.current(Column::Min, 9.0), Some(0.06));
        t.rows[1].current.min = None;
        assert_eq!(t.current(Column::Min, 0.5), None);
        assert!(t.current(Column::Typ, 0.5).is_some());
        t.rows[1].current.min = Some(0.01);
        t.rows[2].current.typ = None;
        assert_eq!(t.current(Column::Typ, 0.0), Some(0.0));
        assert_eq!(t.current(Column::Typ, f64::NAN), None);
    }
}
