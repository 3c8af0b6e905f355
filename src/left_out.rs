// ---------------------------------------------------------------------------
// left_out.rs
// Corners left out of the written model
// ---------------------------------------------------------------------------

use crate::config::{Gate, LeftOut};
use crate::error::Result;
use crate::fail;
use crate::ibis::Column;

// ---- Outcomes --------------------------------------------------------------

/// One gate judged for one column, at the corner where it was measured.
#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub gate:   Gate,
    pub column: Column,
    /// Corner of the run, such as the kit's ss for the min column.
    pub at:     String,
    /// Figure and bound in the gate's unit; the figure may be at most the bound.
    pub figure: f64,
    pub bound:  f64,
}

impl Outcome {
    pub fn met(&self) -> bool {
        self.figure <= self.bound
    }

    fn describe(&self) -> String {
        let unit = self.gate.unit();
        format!("{} at {} is {:.2}{unit} against its bound of {}{unit}", self.gate.name(), self.at, self.figure, self.bound)
    }
}

/// The columns that the spec file leaves out, in typ, min, max order.
pub fn columns(entries: &[LeftOut]) -> Result<Vec<Column>> {
    let mut columns = Vec::new();
    for entry in entries {
        let column = entry.column()?;
        if !columns.contains(&column) {
            columns.push(column);
        }
    }
    columns.sort_by_key(|column| column.index());
    Ok(columns)
}

/// Whether the spec file leaves a column out for this gate.
pub fn left_out_for(entries: &[LeftOut], column: Column, gate: Gate) -> bool {
    entries.iter().any(|entry| entry.corner == column.name() && entry.gate == gate.name())
}

// ---- Verdict ---------------------------------------------------------------

/// A listed figure may differ from the measured one by one unit of its last
/// printed digit, the hundredth that every report prints.
pub const LISTED_DIGIT: f64 = 0.01;

/// Fails when the figure that the spec file lists for a left-out column has
/// gone stale against the one the run measured.
fn check_listed(entry: &LeftOut, outcome: &Outcome) -> Result<()> {
    if (entry.figure - outcome.figure).abs() > LISTED_DIGIT * (1.0 + 1e-9) {
        let unit = outcome.gate.unit();
        return Err(fail!(
            "[model] left_out lists {} of the {} column at {}{unit} ({}), but this run measured {:.2}{unit} at {}; bring the entry and the pending row runway-ibis:left_out_{} up to date from this run",
            entry.gate,
            entry.corner,
            entry.figure,
            entry.run,
            outcome.figure,
            outcome.at,
            entry.corner
        ));
    }
    Ok(())
}

/// Judges the gates' outcomes against the spec file's left_out list. A gate
/// judged at all must be judged for every column. A written column fails on
/// any gate it misses. A left-out column fails once it meets every gate it
/// was left out for, so that it is written again, and so does one whose gate
/// no run judged.
pub fn judge(entries: &[LeftOut], outcomes: &[Outcome]) -> Result<()> {
    if let Some(outcome) = outcomes.iter().find(|o| !o.figure.is_finite() || !o.bound.is_finite()) {
        return Err(fail!("{} holds no number", outcome.describe()));
    }
    for gate in Gate::ALL.into_iter().filter(|gate| outcomes.iter().any(|o| o.gate == *gate)) {
        if let Some(column) = Column::ALL.into_iter().find(|column| !outcomes.iter().any(|o| o.gate == gate && o.column == *column)) {
            return Err(fail!("no run judged {} for the {} column; each column is judged at a corner of its process", gate.name(), column.name()));
        }
    }
    let left = columns(entries)?;
    for outcome in outcomes.iter().filter(|o| !o.met()) {
        if outcome.column == Column::Typ {
            return Err(fail!("{}; the typ column is built from the same process models and cannot be left out", outcome.describe()));
        }
        if !left_out_for(entries, outcome.column, outcome.gate) {
            return Err(fail!(
                "{}; the {} column is built from the same process models, so the spec file's [model] left_out lists it or the bench is mended",
                outcome.describe(),
                outcome.column.name()
            ));
        }
    }
    for column in left {
        let mut judged = Vec::new();
        for entry in entries.iter().filter(|e| e.corner == column.name()) {
            let gate = Gate::from_name(&entry.gate).ok_or_else(|| fail!("left_out names gate '{}', which is no gate of the model", entry.gate))?;
            let found: Vec<&Outcome> = outcomes.iter().filter(|o| o.gate == gate && o.column == column).collect();
            if found.is_empty() {
                return Err(fail!("{} is left out for {}, but no run judged that gate for it", column.name(), gate.name()));
            }
            judged.extend(found.into_iter().map(|outcome| (entry, outcome)));
        }
        if judged.iter().all(|(_, o)| o.met()) {
            let met: Vec<String> = judged.iter().map(|(_, o)| o.describe()).collect();
            return Err(fail!(
                "{} is left out of the written model, but it meets every gate it was left out for ({}); write it again by removing its [model] left_out entries and the pending row runway-ibis:left_out_{}",
                column.name(),
                met.join("; "),
                column.name()
            ));
        }
        for (entry, outcome) in judged {
            check_listed(entry, outcome)?;
        }
    }
    Ok(())
}

// ---- Tests -----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(corner: &str) -> LeftOut {
        LeftOut { corner: corner.into(), gate: "kit_median".into(), figure: 15.89, run: "a test".into() }
    }

    fn listed(corner: &str, figure: f64) -> LeftOut {
        LeftOut { figure, ..entry(corner) }
    }

    fn outcome(column: Column, at: &str, figure: f64) -> Outcome {
        Outcome { gate: Gate::KitMedian, column, at: at.into(), figure, bound: 10.0 }
    }

    fn kit(tt: f64, ss: f64, ff: f64) -> Vec<Outcome> {
        vec![outcome(Column::Typ, "tt", tt), outcome(Column::Min, "ss", ss), outcome(Column::Max, "ff", ff)]
    }

    #[test]
    fn left_out_corner_that_still_misses_passes() {
        judge(&[entry("min")], &kit(8.18, 15.89, 6.18)).expect("min left out for its miss");
        judge(&[listed("max", 10.01)], &kit(8.18, 9.0, 10.01)).expect("max left out for its miss");
    }

    #[test]
    fn written_corner_just_past_its_bound_fails_by_name() {
        let error = judge(&[], &kit(8.18, 10.01, 6.18)).unwrap_err().message;
        assert!(error.contains("kit_median at ss is 10.01%") && error.contains("min column"), "{error}");
        judge(&[], &kit(8.18, 10.0, 6.18)).expect("a median at its bound meets it");
        let error = judge(&[entry("min")], &kit(10.01, 15.89, 6.18)).unwrap_err().message;
        assert!(error.contains("at tt") && error.contains("typ column") && error.contains("cannot be left out"), "{error}");
    }

    #[test]
    fn left_out_corner_meeting_its_gate_fails() {
        let error = judge(&[entry("min")], &kit(8.18, 9.99, 6.18)).unwrap_err().message;
        assert!(error.contains("min is left out") && error.contains("runway-ibis:left_out_min"), "{error}");
        judge(&[listed("min", 10.01)], &kit(8.18, 10.01, 6.18)).expect("just past its bound it stays out");
    }

    #[test]
    fn stale_listed_figure_fails_naming_both() {
        judge(&[listed("min", 15.72)], &kit(8.18, 15.721984, 6.18)).expect("the figure as printed");
        judge(&[listed("min", 15.72)], &kit(8.18, 15.7299, 6.18)).expect("within one hundredth above");
        judge(&[listed("min", 15.72)], &kit(8.18, 15.7101, 6.18)).expect("within one hundredth below");
        for measured in [15.7301, 15.7099, 17.64] {
            let error = judge(&[listed("min", 15.72)], &kit(8.18, measured, 6.18)).unwrap_err().message;
            assert!(error.contains("lists kit_median of the min column at 15.72%") && error.contains(&format!("measured {measured:.2}%")), "{error}");
        }
    }

    #[test]
    fn left_out_gate_with_no_outcome_fails() {
        let error = judge(&[entry("max")], &[]).unwrap_err().message;
        assert!(error.contains("no run judged"), "{error}");
    }

    #[test]
    fn column_that_no_run_judged_fails() {
        let error = judge(&[], &kit(8.18, 9.0, 6.18)[..2]).unwrap_err().message;
        assert!(error.contains("no run judged kit_median for the max column"), "{error}");
        let error = judge(&[entry("min")], &kit(8.18, 15.89, 6.18)[1..]).unwrap_err().message;
        assert!(error.contains("for the typ column"), "{error}");
    }

    #[test]
    fn figure_that_is_no_number_fails() {
        let error = judge(&[entry("min")], &kit(8.18, f64::NAN, 6.18)).unwrap_err().message;
        assert!(error.contains("no number"), "{error}");
    }

    #[test]
    fn columns_come_in_column_order_and_refuse_typ() {
        assert_eq!(columns(&[entry("max"), entry("min")]).expect("columns"), [Column::Min, Column::Max]);
        assert!(columns(&[entry("typ")]).unwrap_err().message.contains("typ cannot be left out"));
    }
}
