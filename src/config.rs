// ---------------------------------------------------------------------------
// config.rs
// Corner file, spec file and option set
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use serde::Deserialize;

use crate::error::Result;
use crate::fail;
use crate::ibis::Column;
use crate::netlist::Source;

// ---- Value ranges ----------------------------------------------------------

/// Values a number of the corner file, spec file or option set may take.
/// Each also has to be finite, so NaN and infinity never pass.
#[derive(Clone, Copy, Debug, PartialEq)]
pub(crate) enum Range {
    Finite,
    Positive,
    Share,
    AtLeast(f64),
}

impl Range {
    fn holds(self, value: f64) -> bool {
        value.is_finite()
            && match self {
                Range::Finite => true,
                Range::Positive => value > 0.0,
                Range::Share => value > 0.0 && value <= 1.0,
                Range::AtLeast(low) => value >= low,
            }
    }

    fn describe(self) -> String {
        match self {
            Range::Finite => "be finite".to_string(),
            Range::Positive => "be positive".to_string(),
            Range::Share => "lie above 0 and at most 1".to_string(),
            Range::AtLeast(low) => format!("be at least {low}"),
        }
    }
}

/// Fails on the first value outside its range, naming its key.
pub(crate) fn check_ranges<K: std::fmt::Display>(values: &[(K, f64, Range)]) -> Result<()> {
    match values.iter().find(|(_, value, range)| !range.holds(*value)) {
        Some((key, value, range)) => Err(fail!("{key} must {}, not {value}", range.describe())),
        None => Ok(()),
    }
}

/// Fails on the first relation between values that does not hold.
pub(crate) fn check_relations(relations: &[(bool, String)]) -> Result<()> {
    match relations.iter().find(|(holds, _)| !holds) {
        Some((_, message)) => Err(fail!("{message}")),
        None => Ok(()),
    }
}

// ---- Corner file -----------------------------------------------------------

/// One [[corner]] table, shared with signoff.
#[derive(Clone, Debug, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: toml::Value,
    pub temp: toml::Value,
    #[serde(default)]
    pub params: BTreeMap<String, toml::Value>,
}

impl Corner {
    pub fn vdd(&self) -> Result<f64> {
        number(&self.vdd).ok_or_else(|| fail!("corner {}: vdd is not a number", self.name))
    }

    pub fn temp(&self) -> Result<f64> {
        number(&self.temp).ok_or_else(|| fail!("corner {}: temp is not a number", self.name))
    }

    pub fn param(&self, name: &str) -> Result<f64> {
        let value = self.params.get(name).ok_or_else(|| fail!("corner {} has no parameter {name}", self.name))?;
        number(value).ok_or_else(|| fail!("corner {}: {name} is not a number", self.name))
    }

    /// Parameters as the header writes them: vdd first, then the corner's own.
    pub fn header_params(&self) -> Vec<(String, toml::Value)> {
        let mut params = vec![("vdd".to_string(), self.vdd.clone())];
        params.extend(self.params.iter().map(|(k, v)| (k.clone(), v.clone())));
        params
    }
}

pub fn number(value: &toml::Value) -> Option<f64> {
    match value {
        toml::Value::Float(x) => Some(*x),
        toml::Value::Integer(n) => Some(*n as f64),
        _ => None,
    }
}

#[derive(Debug, Deserialize)]
struct CornerFile {
    corner: Vec<Corner>,
}

pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let text = fs::read_to_string(path).map_err(|e| fail!("corner file {}: {e}", path.display()))?;
    parse_corners(&text).map_err(|e| e.context(format!("corner file {}", path.display())))
}

pub fn parse_corners(text: &str) -> Result<Vec<Corner>> {
    let file: CornerFile = toml::from_str(text)?;
    if file.corner.is_empty() {
        return Err(fail!("no [[corner]] table"));
    }
    for corner in &file.corner {
        let mut values = vec![
            ("vdd".to_string(),  corner.vdd()?,  Range::Positive),
            ("temp".to_string(), corner.temp()?, Range::Finite),
        ];
        for (name, value) in &corner.params {
            if let Some(value) = number(value) {
                values.push((format!("params.{name}"), value, Range::Finite));
            }
        }
        check_ranges(&values).map_err(|e| e.context(format!("corner {}", corner.name)))?;
    }
    Ok(file.corner)
}

// ---- Spec file -------------------------------------------------------------

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub cell: CellSpec,
    pub control: BTreeMap<String, String>,
    /// Session net of each cell port, by port name.
    pub ports: BTreeMap<String, String>,
    pub sweep: SweepSpec,
    pub ccomp: CcompSpec,
    pub fixture: FixtureSpec,
    pub transient: TransientSpec,
    pub dc_playback: DcPlaybackSpec,
    pub correlation: CorrelationSpec,
    pub playback: PlaybackSpec,
    pub kit: KitSpec,
    pub model: ModelSpec,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    /// The cell's name in the chosen source, set from `extracted` or `plain`.
    #[serde(skip)]
    pub name: String,
    #[serde(default = "extracted_source")]
    pub source: Source,
    pub extracted: String,
    pub plain: String,
    pub kit: String,
    pub component: String,
    pub model: String,
    pub pin: String,
    pub file: String,
    pub reason: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SweepSpec {
    pub base_step: f64,
    pub finest_step: f64,
    pub clamp_step: f64,
    pub refine_factor: u32,
    pub refine_limit: u32,
    pub interpolation_floor: f64,
    pub interpolation_share: f64,
    pub split_jump_share: f64,
    pub row_fit_share: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CcompSpec {
    pub bias_share: f64,
    pub frequency: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FixtureSpec {
    pub r_fixture: f64,
    pub l_fixture: f64,
    pub c_fixture: f64,
    /// Where each V-t fixture ends: "0" or "vdd".
    pub v_fixture: Vec<String>,
    pub r_load: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TransientSpec {
    pub edge_time: f64,
    pub settle_tolerance: f64,
    pub probe_stop: f64,
    pub stop_quantum: f64,
    pub stop_margin: f64,
    pub doubling_limit: usize,
    pub row_error_share: f64,
    /// The fine part runs this long past the 80% crossing, seconds.
    pub edge_margin: f64,
    /// A continuation's samples over the overlap may differ from its
    /// predecessor's trace by this share of settle_tolerance.
    pub seam_share: f64,
    /// A continuation restarts this long before its predecessor's end,
    /// seconds, and the two are compared over that overlap.
    pub seam_overlap: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DcPlaybackSpec {
    /// Load resistors, ohms.
    pub resistances: Vec<f64>,
    /// Where each resistor ends: "0" or "vdd".
    pub terminations: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CorrelationSpec {
    /// Largest settled-level error of the model against the transistors, V.
    pub level_bound: f64,
    /// Shares of the reference's swing whose crossings are timed.
    pub crossing_shares: Vec<f64>,
    /// A timing error is within bound at this share of the reference's time
    /// from the stimulus or at the floor, whichever is larger.
    pub timing_share: f64,
    pub timing_floor: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlaybackSpec {
    /// Step of the solve axis over the edge, s.
    pub solve_step: f64,
    /// Largest condition number of a point's 2 by 2 system.
    pub condition_limit: f64,
    /// Most steps of the fine stretch of the solve axis.
    pub axis_limit: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitSpec {
    /// Corner file of the kit's shipped corners, relative to the root.
    pub corners: String,
    /// Liberty file of each kit corner, relative to the kit's folder.
    pub libraries: BTreeMap<String, String>,
    /// Level each supply of the library's voltage_map takes, one supply to
    /// each of vdd and vccd.
    pub voltage_map: BTreeMap<String, String>,
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub when: String,
    /// Largest capacitor at the pad, an index_2 point less the PAD pin
    /// capacitance, farads.
    pub load_limit: f64,
    /// Latest end of a run, seconds.
    pub stop: f64,
    /// A run ends this long after the pad passes its far slew threshold.
    pub edge_margin: f64,
    /// Median of the absolute errors that each source may reach.
    pub extracted_bound: f64,
    pub plain_bound: f64,
}

impl KitSpec {
    pub fn bound(&self, source: Source) -> f64 {
        match source {
            Source::Extracted => self.extracted_bound,
            Source::Plain => self.plain_bound,
        }
    }
}

/// A corner left out of the written model, with the gate it missed.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub corner: String,
    pub gate:   String,
    /// The measured figure, in the gate's own unit.
    pub figure: f64,
    /// The run that measured it.
    pub run:    String,
}

impl LeftOut {
    /// The column the entry leaves out: min or max, never typ, the one IBIS
    /// never lets stand NA.
    pub fn column(&self) -> Result<Column> {
        match Column::from_name(&self.corner) {
            Some(Column::Typ) => Err(fail!("typ cannot be left out; its column must hold data")),
            Some(column) => Ok(column),
            None => Err(fail!("corner '{}' is none of min and max", self.corner)),
        }
    }
}

/// A gate of the model that a column can miss, by its [[spec]] row's name.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Gate {
    /// Median error of the transistor netlist against the kit's table, at
    /// the kit corner of the column's process.
    KitMedian,
}

impl Gate {
    pub const ALL: [Gate; 1] = [Gate::KitMedian];

    pub fn name(self) -> &'static str {
        match self {
            Gate::KitMedian => "kit_median",
        }
    }

    pub fn unit(self) -> &'static str {
        match self {
            Gate::KitMedian => "%",
        }
    }

    pub fn from_name(name: &str) -> Option<Gate> {
        Gate::ALL.into_iter().find(|gate| gate.name() == name)
    }

    pub fn names() -> String {
        Gate::ALL.map(Gate::name).join(", ")
    }
}

#[derive(Clone, Debug, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ModelSpec {
    #[serde(default)]
    pub left_out: Vec<LeftOut>,
}

fn extracted_source() -> Source {
    Source::Extracted
}

impl Spec {
    /// The spec with another netlist source, and the cell named by it.
    pub fn with_source(mut self, source: Source) -> Spec {
        self.cell.source = source;
        self.cell.name = match source {
            Source::Extracted => self.cell.extracted.clone(),
            Source::Plain => self.cell.plain.clone(),
        };
        self
    }

    /// The session net of a cell port; SPICE names are case blind.
    pub fn port_net(&self, port: &str) -> Option<&str> {
        self.ports.iter().find(|(name, _)| name.eq_ignore_ascii_case(port)).map(|(_, net)| net.as_str())
    }
}

/// Nets of the session deck that a cell port may join.
pub const SESSION_NETS: &[&str] = &[
    "dm_h2", "dm_h1", "dm_h0", "dm_h_n2", "dm_h_n1", "dm_h_n0", "hld_i_h_n", "hld_i_ovr_h", "od_h", "slow",
    "oe_n", "out", "pad", "vddio", "vccd", "tie_hi_esd", "tie_lo_esd", "0",
];

pub fn read_spec(path: &Path) -> Result<Spec> {
    let text = fs::read_to_string(path).map_err(|e| fail!("spec file {}: {e}", path.display()))?;
    let spec: Spec = toml::from_str(&text).map_err(|e| fail!("spec file {}: {e}", path.display()))?;
    let source = spec.cell.source;
    let spec = spec.with_source(source);
    for (port, net) in &spec.ports {
        if !SESSION_NETS.contains(&net.as_str()) {
            return Err(fail!("spec file {}: port {port} joins {net}, which is no net of the session", path.display()));
        }
    }
    if spec.port_net(&spec.cell.pin).is_none_or(|net| net != "pad") {
        return Err(fail!("spec file {}: the pin {} must join the session net pad", path.display(), spec.cell.pin));
    }
    for (port, expression) in &spec.control {
        if !control_names().any(|name| name == port) {
            return Err(fail!("spec file {}: unknown control port {port}", path.display()));
        }
        level(expression, 1.0, 1.0).map_err(|e| e.context(format!("spec file {}", path.display())))?;
    }
    if let Some(missing) = control_names().find(|name| !spec.control.contains_key(*name)) {
        return Err(fail!("spec file {}: no control level for {missing}", path.display()));
    }
    let context = format!("spec file {}", path.display());
    check_ranges(&spec_ranges(&spec)).map_err(|e| e.context(&context))?;
    check_relations(&spec_relations(&spec)).map_err(|e| e.context(&context))?;
    check_left_out(&spec.model.left_out).map_err(|e| e.context(&context))?;
    check_voltage_map(&spec.kit.voltage_map).map_err(|e| e.context(&context))?;
    let loads = &spec.dc_playback;
    if loads.resistances.is_empty() {
        return Err(fail!("spec file {}: dc_playback needs resistances", path.display()));
    }
    if loads.terminations.is_empty() {
        return Err(fail!("spec file {}: dc_playback needs terminations", path.display()));
    }
    for termination in &loads.terminations {
        if !matches!(termination.trim(), "0" | "vdd") {
            return Err(fail!("spec file {}: dc_playback termination {termination:?} is neither 0 nor vdd", path.display()));
        }
    }
    let fixture = &spec.fixture;
    if fixture.l_fixture != 0.0 {
        return Err(fail!(
            "spec file {}: L_fixture {} is refused; the session has no fixture inductor until package parasitics arrive",
            path.display(),
            fixture.l_fixture
        ));
    }
    let mut ends: Vec<&str> = fixture.v_fixture.iter().map(|v| v.trim()).collect();
    ends.sort();
    if ends != ["0", "vdd"] {
        return Err(fail!("spec file {}: v_fixture must hold \"0\" and \"vdd\" once each, not {:?}", path.display(), fixture.v_fixture));
    }
    Ok(spec)
}

/// Every number of the spec file with its key and range. The refine factor
/// divides an interval into its finer sweep, so a factor of 1 would add no
/// point.
fn spec_ranges(spec: &Spec) -> Vec<(&'static str, f64, Range)> {
    let (sweep, ccomp, fixture, transient, kit) = (&spec.sweep, &spec.ccomp, &spec.fixture, &spec.transient, &spec.kit);
    let mut ranges = vec![
        ("sweep.base_step",            sweep.base_step,                 Range::Positive),
        ("sweep.finest_step",          sweep.finest_step,               Range::Positive),
        ("sweep.clamp_step",           sweep.clamp_step,                Range::Positive),
        ("sweep.refine_factor",        f64::from(sweep.refine_factor),  Range::AtLeast(2.0)),
        ("sweep.refine_limit",         f64::from(sweep.refine_limit),   Range::AtLeast(1.0)),
        ("sweep.interpolation_floor",  sweep.interpolation_floor,       Range::Positive),
        ("sweep.interpolation_share",  sweep.interpolation_share,       Range::Share),
        ("sweep.split_jump_share",     sweep.split_jump_share,          Range::Share),
        ("sweep.row_fit_share",        sweep.row_fit_share,             Range::Share),
        ("ccomp.bias_share",           ccomp.bias_share,                Range::Share),
        ("ccomp.frequency",            ccomp.frequency,                 Range::Positive),
        ("fixture.r_fixture",          fixture.r_fixture,               Range::Positive),
        ("fixture.l_fixture",          fixture.l_fixture,               Range::AtLeast(0.0)),
        ("fixture.c_fixture",          fixture.c_fixture,               Range::AtLeast(0.0)),
        ("fixture.r_load",             fixture.r_load,                  Range::Positive),
        ("transient.edge_time",        transient.edge_time,             Range::Positive),
        ("transient.settle_tolerance", transient.settle_tolerance,      Range::Positive),
        ("transient.probe_stop",       transient.probe_stop,            Range::Positive),
        ("transient.stop_quantum",     transient.stop_quantum,          Range::Positive),
        ("transient.stop_margin",      transient.stop_margin,           Range::AtLeast(1.0)),
        ("transient.doubling_limit",   transient.doubling_limit as f64, Range::AtLeast(1.0)),
        ("transient.row_error_share",  transient.row_error_share,       Range::Share),
        ("transient.edge_margin",      transient.edge_margin,           Range::Positive),
        ("transient.seam_share",       transient.seam_share,            Range::Share),
        ("transient.seam_overlap",     transient.seam_overlap,          Range::Positive),
        ("correlation.level_bound",    spec.correlation.level_bound,    Range::Positive),
        ("correlation.timing_share",   spec.correlation.timing_share,   Range::Share),
        ("correlation.timing_floor",   spec.correlation.timing_floor,   Range::Positive),
        ("playback.solve_step",        spec.playback.solve_step,        Range::Positive),
        ("playback.condition_limit",   spec.playback.condition_limit,   Range::AtLeast(1.0)),
        ("playback.axis_limit",        spec.playback.axis_limit as f64, Range::AtLeast(1.0)),
        ("kit.load_limit",             kit.load_limit,                  Range::Positive),
        ("kit.stop",                   kit.stop,                        Range::Positive),
        ("kit.edge_margin",            kit.edge_margin,                 Range::Positive),
        ("kit.extracted_bound",        kit.extracted_bound,             Range::Positive),
        ("kit.plain_bound",            kit.plain_bound,                 Range::Positive),
    ];
    ranges.extend(spec.dc_playback.resistances.iter().map(|&ohms| ("dc_playback.resistances", ohms, Range::Positive)));
    ranges.extend(spec.correlation.crossing_shares.iter().map(|&share| ("correlation.crossing_shares", share, Range::Share)));
    ranges
}

/// Each [model] left_out entry names min or max, a gate of the model, a
/// finite figure and its run, once for each corner and gate.
fn check_left_out(entries: &[LeftOut]) -> Result<()> {
    for (index, entry) in entries.iter().enumerate() {
        let what = format!("model.left_out entry {}", index + 1);
        entry.column().map_err(|e| e.context(&what))?;
        if Gate::from_name(&entry.gate).is_none() {
            return Err(fail!("{what}: gate '{}' is no gate of the model; the gates are {}", entry.gate, Gate::names()));
        }
        check_ranges(&[(format!("{what} figure"), entry.figure, Range::Finite)])?;
        if entry.run.trim().is_empty() {
            return Err(fail!("{what}: names no run"));
        }
        if entries[..index].iter().any(|e| e.corner == entry.corner && e.gate == entry.gate) {
            return Err(fail!("{what}: {} is left out for {} twice", entry.corner, entry.gate));
        }
    }
    Ok(())
}

/// Levels of a kit corner that [kit.voltage_map] must map.
const SUPPLY_LEVELS: &[&str] = &["vdd", "vccd"];

/// Each supply of [kit.voltage_map] takes vdd or vccd, and each of those is
/// taken by one supply. A level left out would let a library at another
/// level of that supply pass the kit bench on its other conditions.
pub fn check_voltage_map(map: &BTreeMap<String, String>) -> Result<()> {
    for (supply, level_name) in map {
        if !SUPPLY_LEVELS.contains(&level_name.trim()) {
            return Err(fail!("kit.voltage_map {supply} = {level_name:?} is neither vdd nor vccd"));
        }
    }
    let mut wrong = Vec::new();
    for level_name in SUPPLY_LEVELS {
        let supplies: Vec<&str> = map.iter().filter(|(_, name)| name.trim() == *level_name).map(|(supply, _)| supply.as_str()).collect();
        match supplies.len() {
            1 => {}
            0 => wrong.push(format!("{level_name} 0 times")),
            count => wrong.push(format!("{level_name} {count} times ({})", supplies.join(", "))),
        }
    }
    if wrong.is_empty() {
        return Ok(());
    }
    Err(fail!("kit.voltage_map maps {}; each level of a kit corner needs one supply", wrong.join(" and ")))
}

/// Relations between numbers of the spec file, each with its message.
fn spec_relations(spec: &Spec) -> Vec<(bool, String)> {
    let (base, finest) = (spec.sweep.base_step, spec.sweep.finest_step);
    let transient = &spec.transient;
    let (edge, probe, margin, share) = (transient.edge_time, transient.probe_stop, transient.edge_margin, transient.row_error_share);
    let overlap = transient.seam_overlap;
    let shares = &spec.correlation.crossing_shares;
    vec![
        (!shares.is_empty() && shares.iter().all(|&s| s < 1.0), format!("correlation.crossing_shares {shares:?} must list shares below 1")),
        (base >= finest,   format!("sweep.base_step {base} is finer than sweep.finest_step {finest}")),
        (probe > edge,     format!("transient.probe_stop {probe} is not longer than transient.edge_time {edge}")),
        (margin < probe,   format!("transient.edge_margin {margin} is not shorter than transient.probe_stop {probe}")),
        (share < 1.0,      format!("transient.row_error_share {share} is not below 1")),
        (overlap < margin, format!("transient.seam_overlap {overlap} is not shorter than transient.edge_margin {margin}")),
    ]
}

/// Ports held at one level through every analysis.
pub const STATIC_PORTS: &[&str] =
    &["dm_h2", "dm_h1", "dm_h0", "dm_h_n2", "dm_h_n1", "dm_h_n0", "hld_i_h_n", "hld_i_ovr_h", "od_h", "slow"];

/// Levels that the driver states switch OE_N and OUT between.
pub const STATE_LEVELS: &[&str] = &["oe_n_driving", "oe_n_off", "out_low", "out_high"];

fn control_names() -> impl Iterator<Item = &'static str> {
    STATIC_PORTS.iter().chain(STATE_LEVELS).copied()
}

/// A control level of the spec file as a voltage at this corner.
pub fn level(expression: &str, vdd: f64, vccd: f64) -> Result<f64> {
    match expression.trim() {
        "vdd" => Ok(vdd),
        "vccd" => Ok(vccd),
        "0" => Ok(0.0),
        other => Err(fail!("control level {other:?} is none of 0, vdd, vccd")),
    }
}
