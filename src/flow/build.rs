// ---------------------------------------------------------------------------
// flow/build.rs
// Three-corner IBIS file, its write and read back
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::error::Result;
use crate::extract::iv::{self, Selection};
use crate::fail;
use crate::ibis::{self, Column, IbisFile, IvKind, Model, Pin, Ramp, Triple, WaveformTable};
use crate::project::{self, CornerData, CornerRun, Project};
use crate::report;

pub struct Built {
    pub file: IbisFile,
    pub selections: Vec<(IvKind, Selection)>,
    /// Numbers that describe each column, in the units [Notes] prints them:
    /// vdd in V, temperature in C, C_comp at 0 V, the bias and vdd in pF.
    pub column_numbers: Vec<(Column, Vec<f64>)>,
}

// ---- Three-corner file -----------------------------------------------------

/// The model of every corner run: its I-V tables from the sweeps, C_comp and
/// ranges from the corners, and the V-t stage's [Ramp] and waveform tables.
/// The V-t stage's tables are built where the model takes them, after the
/// I-V tables, so a run in which both fail reports the I-V table.
pub fn build(
    project: &Project,
    runs: &[CornerRun],
    data: &[CornerData],
    timed: impl FnOnce() -> Result<(Ramp, Vec<WaveformTable>)>,
) -> Result<Built> {
    let corners = project::corner_sweeps(runs, data)?;
    let rule = project::row_rule(&project.spec);
    let mut tables = Vec::new();
    let mut selections = Vec::new();
    for kind in IvKind::ALL {
        let (table, selection) = iv::build_table(kind, &corners, &rule)?;
        tables.push(table);
        selections.push((kind, selection));
    }
    let cell = &project.spec.cell;
    let mut notes = format!(
        "Cell under test: {}.\n{}\nC_comp is taken at vdd/2 with the driver three-stated.\n",
        cell.name, cell.reason.trim()
    );
    let left_out = &project.spec.model.left_out;
    let mut column_numbers = Vec::new();
    for (run, d) in runs.iter().zip(data) {
        let (vdd, temp) = (run.corner.vdd()?, run.corner.temp()?);
        column_numbers.push((run.column, vec![vdd, temp, d.ccomp[0] * 1e12, d.ccomp[1] * 1e12, d.ccomp[2] * 1e12]));
        let gates: Vec<&str> = left_out.iter().filter(|e| e.corner == run.column.name()).map(|e| e.gate.as_str()).collect();
        if gates.is_empty() {
            notes.push_str(&format!(
                "Corner {} ({} {vdd} V {temp} C): C_comp {:.4} pF at 0 V, {:.4} pF at vdd.\n",
                run.corner.name,
                run.corner.process,
                d.ccomp[0] * 1e12,
                d.ccomp[2] * 1e12
            ));
        }
    }
    notes.push_str(&format!(
        "V-t tables start at the OUT edge ({} ps) and run until every corner has settled within {} mV of its operating \
         point into the same fixture. A corner that settled earlier is simulated on to the table's last row.\n",
        project.spec.transient.edge_time * 1e12,
        project.spec.transient.settle_tolerance * 1e3
    ));
    notes.push_str(&format!(
        "Simulator option set: {}, tmax {} ps to {} ns past the 80% crossing, {} ps after it.",
        project.options.name,
        project.options.tmax * 1e12,
        project.spec.transient.edge_margin * 1e9,
        project.options.tail_tmax * 1e12
    ));
    // A left-out column is named with its gate, and none of its numbers
    for entry in left_out {
        notes.push_str(&format!(
            "\nThe {} column is left out and written NA, since its process misses the gate {} ({}).",
            entry.corner, entry.gate, entry.run
        ));
    }
    let notes = report::wrap(&notes, 72);
    let c_comp = project::triple(runs, |i| Ok(data[i].ccomp[1]))?;
    let voltage_range = project::triple(runs, |i| runs[i].corner.vdd())?;
    let temperature_range = project::triple(runs, |i| runs[i].corner.temp())?;
    let (ramp, waveforms) = timed()?;
    let model = Model {
        name: cell.model.clone(),
        model_type: "3-state".into(),
        c_comp,
        voltage_range,
        temperature_range,
        iv: tables,
        ramp: Some(ramp),
        waveforms,
    };
    let zero = Triple { typ: Some(0.0), min: None, max: None };
    let file = IbisFile {
        file_name: cell.file.clone(),
        ibis_ver: String::new(),
        file_rev: "1.0".into(),
        source: "runway-ibis, from ngspice runs of the kit's transistor netlist".into(),
        notes,
        component: cell.component.clone(),
        manufacturer: "SkyWater sky130 open process kit".into(),
        package: [zero.clone(), zero.clone(), zero],
        pins: vec![Pin { name: "1".into(), signal: cell.pin.clone(), model: cell.model.clone() }],
        model,
    };
    Ok(Built { file, selections, column_numbers })
}

// ---- Write and read back ---------------------------------------------------

/// The released file and the complete one that a left-out column's
/// figures are read from.
#[derive(Debug)]
pub struct Written {
    pub path:          PathBuf,
    /// Where the complete file went; the released one when none is left out.
    pub complete_path: PathBuf,
    pub released:      (String, IbisFile),
    /// Every column as built; the released file itself when none is left out.
    pub complete:      (String, IbisFile),
    pub left_out:      Vec<Column>,
}

impl Written {
    /// The text and parsed file of one column's figures.
    pub fn of(&self, column: Column) -> (&str, &IbisFile) {
        let (text, parsed) = if self.left_out.contains(&column) { &self.complete } else { &self.released };
        (text, parsed)
    }
}

/// Writes the released file with NA in every left-out column and, when a
/// column is left out, the complete file in complete/ beside it. Both are
/// read back, and the released file must hold no number in a left-out column.
pub fn write_ibis(built: &Built, path: &Path, left_out: &[Column]) -> Result<Written> {
    let mut released = built.file.clone();
    for &column in left_out {
        released.leave_out(column);
    }
    let released = write_file(&released, path)?;
    if let Some(column) = left_out.iter().find(|column| !released.1.column_is_na(**column)) {
        return Err(fail!("{} holds numbers in the left-out {} column", path.display(), column.name()));
    }
    for (column, numbers) in built.column_numbers.iter().filter(|(column, _)| left_out.contains(column)) {
        if let Some(token) = number_in_text(&released.1.notes, numbers) {
            return Err(fail!("{} names {token} of the left-out {} column in [Notes]", path.display(), column.name()));
        }
    }
    let (complete_path, complete) = if left_out.is_empty() {
        (path.to_path_buf(), released.clone())
    } else {
        let folder = path.parent().ok_or_else(|| fail!("{} has no folder", path.display()))?;
        let name = path.file_name().ok_or_else(|| fail!("{} has no file name", path.display()))?;
        let complete_path = folder.join("complete").join(name);
        let complete = write_file(&built.file, &complete_path)?;
        (complete_path, complete)
    };
    Ok(Written { path: path.to_path_buf(), complete_path, released, complete, left_out: left_out.to_vec() })
}

/// The first number of the text that prints one of the values given, to
/// the digits it is printed with: 0.9635 prints 0.96347, 3 prints 3.0.
/// Numbers are whole words, so names such as sky130 or gpiov2 hold none.
pub fn number_in_text(text: &str, values: &[f64]) -> Option<String> {
    for word in text.split(|c: char| c.is_whitespace() || matches!(c, '(' | ')' | ',' | ';' | ':' | '=')) {
        let word = word.trim_end_matches('.');
        let Ok(printed) = word.parse::<f64>() else { continue };
        if !printed.is_finite() {
            continue;
        }
        let (mantissa, exponent) = match word.split_once(['e', 'E']) {
            Some((mantissa, exponent)) => match exponent.parse::<i32>() {
                Ok(exponent) => (mantissa, exponent),
                Err(_) => continue,
            },
            None => (word, 0),
        };
        let decimals = mantissa.split_once('.').map_or(0, |(_, fraction)| fraction.len()) as i32 - exponent;
        let half_digit = 0.5 * 10f64.powi(-decimals);
        if values.iter().any(|value| (value - printed).abs() <= half_digit * (1.0 + 1e-9)) {
            return Some(word.to_string());
        }
    }
    None
}

fn write_file(file: &IbisFile, path: &Path) -> Result<(String, IbisFile)> {
    let text = ibis::write(file).map_err(|e| fail!("writing {}: {e}", path.display()))?;
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder)?;
    }
    fs::write(path, &text)?;
    read_model(path)
}

/// Reads a written .ibs back; every figure after this comes from it.
pub fn read_model(path: &Path) -> Result<(String, IbisFile)> {
    let text = fs::read_to_string(path).map_err(|e| fail!("reading back {}: {e}", path.display()))?;
    let parsed = ibis::parse(&text).map_err(|e| fail!("reading back {}: {e}", path.display()))?;
    Ok((text, parsed))
}
