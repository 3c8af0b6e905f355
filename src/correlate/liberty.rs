// ---------------------------------------------------------------------------
// liberty.rs
// Delay and transition tables of one Liberty timing arc
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::Path;

use liberty_parse::Value;
use liberty_parse::ast::{GroupItem, LibertyAst};

use crate::error::Result;
use crate::fail;

/// Timing type of the delay arcs the bench compares against.
const COMBINATIONAL: &str = "combinational";

/// When condition of a group that holds in every state, as a query gives it.
const ALWAYS: &str = "";

/// Table variables of a delay template.
const TRANSITION: &str = "input_net_transition";
const LOAD: &str = "total_output_net_capacitance";

/// Threshold attributes that a pin may set for itself.
const PIN_THRESHOLDS: [&str; 9] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
];

/// Liberty's own thresholds, in percent, for a library that leaves one out.
const DEFAULT_INPUT_OUTPUT: f64 = 50.0;
const DEFAULT_SLEW_LOWER:   f64 = 20.0;
const DEFAULT_SLEW_UPPER:   f64 = 80.0;
const DEFAULT_SLEW_DERATE:  f64 = 1.0;

// ---- Arc -------------------------------------------------------------------

/// The library's measurement points as shares of the swing, 0 to 1.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise:      f64,
    pub input_fall:      f64,
    pub output_rise:     f64,
    pub output_fall:     f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    /// Library transition times this factor equal the time between the
    /// slew thresholds.
    pub slew_derate:     f64,
}

/// One table of an arc in seconds and farads. Index 1 is always the input
/// transition and index 2 the output load; a table stored the other way
/// round in the library is turned over on reading.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// One row for each index 1 value.
    pub values:  Vec<Vec<f64>>,
}

impl Table {
    /// Value at a grid point.
    pub fn at(&self, i: usize, j: usize) -> f64 {
        self.values[i][j]
    }
}

/// What to look for: the timing group of a pin with this related pin and
/// this when condition, whose timing type is combinational.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcQuery {
    pub cell:        String,
    pub pin:         String,
    pub related_pin: String,
    pub when:        String,
}

/// A combinational arc as the library states it, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub library:         String,
    pub cell:            String,
    pub pin:             String,
    pub related_pin:     String,
    /// The arc's own when condition, as the file writes it.
    pub when:            String,
    pub thresholds:      Thresholds,
    /// The library's nom_temperature, degrees C, and its voltage_map in volts.
    pub temperature:     f64,
    pub voltages:        Vec<(String, f64)>,
    /// Farads.
    pub pin_capacitance: f64,
    pub cell_rise:       Table,
    pub cell_fall:       Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

// ---- Reading ---------------------------------------------------------------

/// Reads one arc from a Liberty file.
pub fn read_arc(path: &Path, query: &ArcQuery) -> Result<Arc> {
    let text = std::fs::read_to_string(path).map_err(|e| fail!("cannot read the Liberty file {}: {e}", path.display()))?;
    let tree = LibertyAst::from_string(&text).map_err(|e| {
        // Keep the innermost entry of the parser's trace, which names the
        // line and what was found there. The others repeat enclosing groups.
        let trace = e.to_string();
        let innermost = trace.split("\n\n").next().map_or("", str::trim_end).to_string();
        fail!("the Liberty file {} does not parse: {innermost}", path.display())
    })?;
    arc_of(&tree.0, query).map_err(|e| e.context(path.display()))
}

fn arc_of(top: &[GroupItem], query: &ArcQuery) -> Result<Arc> {
    let file = Group { name: "", items: top };
    let library = only(file.groups("library"), || "the file holds no library".to_string(), |n| {
        format!("the file holds {n} libraries")
    })?;
    let cell = only(
        library.groups("cell").filter(|cell| cell.name == query.cell),
        || format!("no cell {}", query.cell),
        |n| format!("{n} cells are named {}", query.cell),
    )?;
    let pin = find_pin(cell, &query.cell, &query.pin)?;
    let related = find_pin(cell, &query.cell, &query.related_pin)?;
    own_thresholds(pin, &query.pin)?;
    own_thresholds(related, &query.related_pin)?;
    let timing = find_timing(pin, query)?;

    // Units
    let units = units(library)?;
    let capacitance = pin
        .number("capacitance")?
        .ok_or_else(|| fail!("pin {} of cell {} has no capacitance", query.pin, query.cell))?;

    let table = |name: &str| {
        table_of(library, timing, name, units).map_err(|e| e.context(format!("{name} table garbled")))
    };
    Ok(Arc {
        library:         library.name.to_string(),
        cell:            query.cell.clone(),
        pin:             query.pin.clone(),
        related_pin:     query.related_pin.clone(),
        when:            when_of(timing)?,
        thresholds:      thresholds(library)?,
        temperature:     library.number("nom_temperature")?.ok_or_else(|| fail!("library {} has no nom_temperature", library.name))?,
        voltages:        voltage_map(library)?,
        pin_capacitance: capacitance * units.load,
        cell_rise:       table("cell_rise")?,
        cell_fall:       table("cell_fall")?,
        rise_transition: table("rise_transition")?,
        fall_transition: table("fall_transition")?,
    })
}

/// A pin group of the cell, alone or inside a bus or bundle group.
fn find_pin<'a>(cell: Group<'a>, cell_name: &str, name: &str) -> Result<Group<'a>> {
    let buses = cell.groups("bus").chain(cell.groups("bundle"));
    let pins = cell.groups("pin").chain(buses.flat_map(|bus| bus.groups("pin")));
    only(
        pins.filter(|pin| pin.name.split(',').any(|own| own.trim() == name)),
        || format!("cell {cell_name} has no pin {name}"),
        |n| format!("cell {cell_name} has {n} pins named {name}"),
    )
}

/// Pin-level thresholds would override the library's and are refused,
/// since the reader applies only the library's own.
fn own_thresholds(pin: Group<'_>, name: &str) -> Result<()> {
    match PIN_THRESHOLDS.iter().find(|attribute| pin.has(attribute)) {
        Some(attribute) => Err(fail!("pin {name} sets its own {attribute}, which the reader does not apply")),
        None => Ok(()),
    }
}

/// The one item an iterator gives, or a failure naming none or how many.
fn only<T>(
    found: impl Iterator<Item = T>,
    none: impl FnOnce() -> String,
    many: impl FnOnce(usize) -> String,
) -> Result<T> {
    at_most_one(found, many)?.ok_or_else(|| fail!("{}", none()))
}

/// The item an iterator gives if any, refusing a second.
fn at_most_one<T>(mut found: impl Iterator<Item = T>, many: impl FnOnce(usize) -> String) -> Result<Option<T>> {
    let first = found.next();
    match found.next() {
        None => Ok(first),
        Some(_) => Err(fail!("{}", many(2 + found.count()))),
    }
}

// ---- Syntax tree -----------------------------------------------------------

/// One group of the parsed file, borrowed from the tree.
#[derive(Clone, Copy, Debug)]
struct Group<'a> {
    name:  &'a str,
    items: &'a [GroupItem],
}

impl<'a> Group<'a> {
    /// Groups of one type directly inside, in file order.
    fn groups(self, kind: &'a str) -> impl Iterator<Item = Group<'a>> + 'a {
        self.items.iter().filter_map(move |item| match item {
            GroupItem::Group(own, name, items) if own == kind => Some(Group { name, items }),
            _ => None,
        })
    }

    fn has(self, name: &str) -> bool {
        self.items.iter().any(|item| matches!(item, GroupItem::SimpleAttr(own, _) if own == name))
    }

    /// A simple attribute, refused when the group sets it twice.
    fn simple(self, name: &str) -> Result<Option<&'a Value>> {
        let found = self.items.iter().filter_map(|item| match item {
            GroupItem::SimpleAttr(own, value) if own == name => Some(value),
            _ => None,
        });
        at_most_one(found, |n| format!("{} sets {name} {n} times", self.described()))
    }

    /// A complex attribute, refused when the group sets it twice.
    fn complex(self, name: &str) -> Result<Option<&'a [Value]>> {
        let found = self.items.iter().filter_map(|item| match item {
            GroupItem::ComplexAttr(own, values) if own == name => Some(values.as_slice()),
            _ => None,
        });
        at_most_one(found, |n| format!("{} sets {name} {n} times", self.described()))
    }

    /// A simple attribute written as a word or a quoted string.
    fn text(self, name: &str) -> Result<Option<String>> {
        match self.simple(name)? {
            None => Ok(None),
            Some(value) => {
                text_of(value).map(Some).ok_or_else(|| fail!("{name} of {} is not text", self.described()))
            }
        }
    }

    fn number(self, name: &str) -> Result<Option<f64>> {
        match self.simple(name)? {
            None => Ok(None),
            Some(value) => {
                number_of(value).map(Some).ok_or_else(|| fail!("{name} of {} is not a number", self.described()))
            }
        }
    }

    fn described(self) -> String {
        if self.name.is_empty() { "a group".to_string() } else { format!("group {}", self.name) }
    }
}

fn text_of(value: &Value) -> Option<String> {
    match value {
        Value::String(text) | Value::Expression(text) => Some(text.clone()),
        _ => None,
    }
}

/// A number, bare or as the only entry of a quoted list.
fn number_of(value: &Value) -> Option<f64> {
    match value {
        Value::Float(number) => Some(*number),
        Value::FloatGroup(list) if list.len() == 1 => Some(list[0]),
        _ => None,
    }
}

// ---- Arc finder ------------------------------------------------------------

/// A when condition without spaces or an outer pair of parentheses.
fn normalised(when: &str) -> String {
    let mut text: String = when.chars().filter(|c| !c.is_whitespace()).collect();
    while text.starts_with('(') && text.ends_with(')') && enclosed(&text) {
        text = text[1..text.len() - 1].to_string();
    }
    text
}

/// A when condition in a form that two writings of it share. The literals
/// of a plain AND are sorted, since generators write them in any order.
/// Any other condition compares as normalised text.
fn canonical(when: &str) -> String {
    let text = normalised(when);
    let mut literals: Vec<&str> = text.split('&').collect();
    if !literals.iter().all(|literal| is_literal(literal)) {
        return text;
    }
    literals.sort_unstable();
    literals.dedup();
    literals.join("&")
}

/// A pin or bus bit, perhaps inverted, such as !DM[0].
fn is_literal(text: &str) -> bool {
    let name = text.strip_prefix('!').unwrap_or(text);
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']'))
}

/// Whether the first parenthesis closes at the last character.
fn enclosed(text: &str) -> bool {
    let mut depth = 0;
    for (k, c) in text.char_indices() {
        match c {
            '(' => depth += 1,
            ')' => depth -= 1,
            _ => {}
        }
        if depth == 0 {
            return k == text.len() - 1;
        }
    }
    false
}

/// A timing group of the pin from the related pin, with what identifies it.
struct Candidate<'a> {
    group:       Group<'a>,
    timing_type: String,
    when:        String,
}

fn when_of(group: Group<'_>) -> Result<String> {
    Ok(group.text("when")?.unwrap_or_else(|| ALWAYS.to_string()))
}

/// The one combinational timing group of the pin with the related pin and
/// the when condition, compared in canonical form.
fn find_timing<'a>(pin: Group<'a>, query: &ArcQuery) -> Result<Group<'a>> {
    let mut related = Vec::new();
    for group in pin.groups("timing") {
        let Some(pins) = group.text("related_pin")? else { continue };
        if pins.split_whitespace().any(|name| name == query.related_pin) {
            // Liberty takes a timing group without a timing type as combinational
            let timing_type = group.text("timing_type")?.unwrap_or_else(|| COMBINATIONAL.to_string());
            related.push(Candidate { group, timing_type, when: when_of(group)? });
        }
    }

    let wanted = canonical(&query.when);
    let found: Vec<&Candidate> = related
        .iter()
        .filter(|candidate| candidate.timing_type == COMBINATIONAL && canonical(&candidate.when) == wanted)
        .collect();

    match found.as_slice() {
        [one] => Ok(one.group),
        [] => {
            let mut listing = String::new();
            for candidate in &related {
                let _ = write!(listing, "\n  {} when \"{}\"", candidate.timing_type, candidate.when);
            }
            if related.is_empty() {
                listing.push_str(" none");
            }
            Err(fail!(
                "pin {} of cell {} has no combinational arc from {} when \"{}\"; its timing groups from {} are:{listing}",
                query.pin,
                query.cell,
                query.related_pin,
                query.when,
                query.related_pin
            ))
        }
        many => Err(fail!(
            "pin {} of cell {} has {} combinational arcs from {} when \"{}\"",
            query.pin,
            query.cell,
            many.len(),
            query.related_pin,
            query.when
        )),
    }
}

// ---- Units and thresholds --------------------------------------------------

/// Seconds and farads in one library unit.
#[derive(Clone, Copy, Debug)]
struct Units {
    time: f64,
    load: f64,
}

fn units(library: Group<'_>) -> Result<Units> {
    let time_text = library.text("time_unit")?.ok_or_else(|| fail!("the library sets no time_unit"))?;
    let number = time_text.trim().trim_end_matches(|c: char| c.is_ascii_alphabetic());
    let scale = si_scale(&time_text.trim()[number.len()..], 's');
    let time = number.trim().parse::<f64>().ok().zip(scale).map(|(count, scale)| count * scale);
    let time = time.ok_or_else(|| fail!("time_unit \"{time_text}\" is not a time"))?;

    let load = match library.complex("capacitive_load_unit")? {
        None => return Err(fail!("the library sets no capacitive_load_unit")),
        Some([count, unit]) => number_of(count).zip(text_of(unit).and_then(|unit| si_scale(&unit, 'f'))),
        Some(_) => None,
    };
    let load = load
        .map(|(count, scale)| count * scale)
        .ok_or_else(|| fail!("capacitive_load_unit is not a count and a capacitance unit"))?;

    if !(time > 0.0 && load > 0.0) {
        return Err(fail!("the library's units are not positive, {time} s and {load} F"));
    }
    Ok(Units { time, load })
}

/// Scale of a unit such as ns or pf, whose last letter names the quantity.
fn si_scale(unit: &str, quantity: char) -> Option<f64> {
    let unit = unit.trim().to_ascii_lowercase();
    let prefix = unit.strip_suffix(quantity)?;
    match prefix {
        "" => Some(1.0),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    }
}

fn thresholds(library: Group<'_>) -> Result<Thresholds> {
    let share = |name: &str, default: f64| -> Result<f64> {
        let percent = library.number(name)?.unwrap_or(default);
        let value = percent / 100.0;
        if value > 0.0 && value < 1.0 { Ok(value) } else { Err(fail!("{name} is {percent}%, outside 0 to 100%")) }
    };
    let found = Thresholds {
        input_rise:      share("input_threshold_pct_rise", DEFAULT_INPUT_OUTPUT)?,
        input_fall:      share("input_threshold_pct_fall", DEFAULT_INPUT_OUTPUT)?,
        output_rise:     share("output_threshold_pct_rise", DEFAULT_INPUT_OUTPUT)?,
        output_fall:     share("output_threshold_pct_fall", DEFAULT_INPUT_OUTPUT)?,
        slew_lower_rise: share("slew_lower_threshold_pct_rise", DEFAULT_SLEW_LOWER)?,
        slew_upper_rise: share("slew_upper_threshold_pct_rise", DEFAULT_SLEW_UPPER)?,
        slew_lower_fall: share("slew_lower_threshold_pct_fall", DEFAULT_SLEW_LOWER)?,
        slew_upper_fall: share("slew_upper_threshold_pct_fall", DEFAULT_SLEW_UPPER)?,
        slew_derate:     library.number("slew_derate_from_library")?.unwrap_or(DEFAULT_SLEW_DERATE),
    };
    if !(found.slew_derate > 0.0 && found.slew_derate <= 1.0) {
        return Err(fail!("slew_derate_from_library is {}, outside 0 to 1", found.slew_derate));
    }
    if found.slew_lower_rise >= found.slew_upper_rise || found.slew_lower_fall >= found.slew_upper_fall {
        return Err(fail!("a lower slew threshold is not below its upper one: {found:?}"));
    }
    Ok(found)
}

/// Every voltage_map entry as its supply and volts.
fn voltage_map(library: Group<'_>) -> Result<Vec<(String, f64)>> {
    let entries = library.items.iter().filter_map(|item| match item {
        GroupItem::ComplexAttr(own, values) if own == "voltage_map" => Some(values.as_slice()),
        _ => None,
    });
    let pair = |values: &[Value]| match values {
        [name, volts] => text_of(name).zip(number_of(volts)),
        _ => None,
    };
    entries.map(|values| pair(values).ok_or_else(|| fail!("a voltage_map of library {} is not a supply and a number", library.name))).collect()
}

// ---- Tables ----------------------------------------------------------------

/// Which of the template's indices holds the input transition.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Layout {
    TransitionFirst,
    LoadFirst,
}

fn layout(template: Group<'_>) -> Result<Layout> {
    let variables = (template.text("variable_1")?, template.text("variable_2")?, template.text("variable_3")?);
    match variables {
        (Some(first), Some(second), None) if first == TRANSITION && second == LOAD => Ok(Layout::TransitionFirst),
        (Some(first), Some(second), None) if first == LOAD && second == TRANSITION => Ok(Layout::LoadFirst),
        _ => Err(fail!("template {} does not index {TRANSITION} and {LOAD} alone", template.name)),
    }
}

/// A table of the timing group in seconds and farads, transition first.
/// Indices missing from the table come from its template, as Liberty has it.
fn table_of(library: Group<'_>, timing: Group<'_>, name: &str, units: Units) -> Result<Table> {
    let found = only(timing.groups(name), || "the arc has no such table".to_string(), |n| {
        format!("the arc gives it {n} times")
    })?;
    if found.name.is_empty() {
        return Err(fail!("the table names no template"));
    }
    let template = only(
        library.groups("lu_table_template").filter(|template| template.name == found.name),
        || format!("template {} is not defined", found.name),
        |n| format!("template {} is defined {n} times", found.name),
    )?;
    let layout = layout(template)?;
    let index = |name: &str| -> Result<Vec<f64>> {
        let given = match found.complex(name)? {
            Some(given) => given,
            None => template.complex(name)?.ok_or_else(|| fail!("{name} is missing from the table and its template"))?,
        };
        match given {
            [Value::FloatGroup(points)] => rising(name, points).map(|()| points.clone()),
            _ => Err(fail!("{name} is not one quoted list of numbers")),
        }
    };
    let first = index("index_1")?;
    let second = index("index_2")?;

    // Values, one quoted row for each index 1 point
    let given = found.complex("values")?.ok_or_else(|| fail!("the table has no values"))?;
    if given.len() != first.len() {
        return Err(fail!("{} rows of values for {} index_1 points", given.len(), first.len()));
    }
    let mut rows = Vec::with_capacity(given.len());
    for (i, row) in given.iter().enumerate() {
        let Value::FloatGroup(row) = row else {
            return Err(fail!("row {i} of values is not a quoted list of numbers"));
        };
        if row.len() != second.len() {
            return Err(fail!("row {i} of values holds {} values for {} index_2 points", row.len(), second.len()));
        }
        if let Some(j) = row.iter().position(|v| !v.is_finite()) {
            return Err(fail!("value {j} of row {i} is {}", row[j]));
        }
        rows.push(row.iter().map(|v| v * units.time).collect::<Vec<f64>>());
    }

    Ok(match layout {
        Layout::TransitionFirst => Table {
            index_1: first.iter().map(|t| t * units.time).collect(),
            index_2: second.iter().map(|c| c * units.load).collect(),
            values:  rows,
        },
        Layout::LoadFirst => Table {
            index_1: second.iter().map(|t| t * units.time).collect(),
            index_2: first.iter().map(|c| c * units.load).collect(),
            values:  (0..second.len()).map(|j| rows.iter().map(|row| row[j]).collect()).collect(),
        },
    })
}

fn rising(name: &str, index: &[f64]) -> Result<()> {
    if index.is_empty() {
        return Err(fail!("{name} is empty"));
    }
    if let Some(k) = index.iter().position(|v| !v.is_finite()) {
        return Err(fail!("{name} point {k} is {}", index[k]));
    }
    if let Some(k) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(fail!("{name} does not rise strictly, {} after {}", index[k + 1], index[k]));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::{canonical, normalised, si_scale};

    #[test]
    fn when_text_normalised() {
        assert_eq!(normalised("(  !OE_N & DM[2] & !SLOW )"), "!OE_N&DM[2]&!SLOW");
        assert_eq!(normalised("((A & B))"), "A&B");
        assert_eq!(normalised("(A) & (B)"), "(A)&(B)");
        assert_eq!(normalised(""), "");
    }

    #[test]
    fn when_literals_sorted() {
        assert_eq!(canonical("(!SLOW&DM[1] & DM[2]&!OE_N)"), canonical("!OE_N & DM[2] & DM[1] & !SLOW"));
        assert_ne!(canonical("!OE_N & DM[2]"), canonical("OE_N & !DM[2]"));
        assert_eq!(canonical("(A | B) & C"), "(A|B)&C");
        assert_eq!(canonical(""), "");
    }

    #[test]
    fn unit_scales() {
        assert_eq!(si_scale("ns", 's'), Some(1e-9));
        assert_eq!(si_scale("PF", 'f'), Some(1e-12));
        assert_eq!(si_scale("ff", 'f'), Some(1e-15));
        assert_eq!(si_scale("f", 'f'), Some(1.0));
        assert_eq!(si_scale("kohm", 'f'), None);
    }
}
