// ---------------------------------------------------------------------------
// playback/dc.rs
// Settled levels into resistive loads, three ways
// ---------------------------------------------------------------------------

use crate::config::DcPlaybackSpec;
use crate::error::Result;
use crate::extract::iv::State;
use crate::fail;
use crate::pick::worst;
use crate::loads::DcLoad;

use super::Buffer;

// ---- Loads -----------------------------------------------------------------

/// Every load of the spec file, driver low and high.
pub fn loads(spec: &DcPlaybackSpec) -> Vec<DcLoad> {
    let mut list = Vec::new();
    for state in [State::Low, State::High] {
        for &ohms in &spec.resistances {
            for termination in &spec.terminations {
                list.push(DcLoad { state, ohms, to_vdd: termination.trim() == "vdd" });
            }
        }
    }
    list
}

// ---- Load line -------------------------------------------------------------

/// The pad voltage where the buffer's current meets the load line, solved
/// on the parsed tables. Between breakpoints every table is a straight line,
/// so each crossing is found exactly; more than one crossing is refused.
pub fn solve_level(buffer: &Buffer, state: State, ohms: f64, termination: f64) -> Result<f64> {
    // Current into the buffer less the current the resistor brings to the pad
    let excess = |pad: f64| -> Result<f64> { Ok(buffer.current(state, pad)? - (termination - pad) / ohms) };
    let points = buffer.breakpoints(state)?;
    let values: Vec<f64> = points.iter().map(|&p| excess(p)).collect::<Result<_>>()?;
    let (first, last) = match (points.first(), points.last()) {
        (Some(&a), Some(&b)) => (a, b),
        _ => return Err(fail!("the model has no rows")),
    };
    let mut roots = Vec::new();
    // Beyond the outer rows every table holds, so only the resistor's slope is left
    if values[0] > 0.0 {
        roots.push(first - values[0] * ohms);
    }
    for (index, pair) in points.windows(2).enumerate() {
        let (fa, fb) = (values[index], values[index + 1]);
        if fa == 0.0 {
            roots.push(pair[0]);
        } else if fa * fb < 0.0 {
            roots.push(pair[0] - fa * (pair[1] - pair[0]) / (fb - fa));
        }
    }
    let end = values[values.len() - 1];
    if end == 0.0 {
        roots.push(last);
    } else if end < 0.0 {
        roots.push(last - end * ohms);
    }
    match roots.as_slice() {
        [level] => Ok(*level),
        [] => Err(fail!("driver {} into {ohms} ohm to {termination} V: the tables never meet the load line", state.name())),
        many => Err(fail!(
            "driver {} into {ohms} ohm to {termination} V: the tables meet the load line {} times, at {many:?} V",
            state.name(),
            many.len()
        )),
    }
}

// ---- Comparison ------------------------------------------------------------

/// One load's settled pad voltage, solved three ways.
#[derive(Clone, Debug, PartialEq)]
pub struct DcPoint {
    pub load: DcLoad,
    /// Operating point of the transistor session.
    pub transistor: f64,
    /// Operating point of the playback circuit.
    pub playback: f64,
    /// Intersection of the parsed tables with the load line.
    pub solved: f64,
}

impl DcPoint {
    pub fn error(&self) -> f64 {
        (self.playback - self.transistor).abs()
    }

    pub fn solver_error(&self) -> f64 {
        (self.playback - self.solved).abs()
    }
}

/// The worst of a corner's points against the level bound.
#[derive(Clone, Debug, PartialEq)]
pub struct DcSummary {
    pub worst_load: String,
    pub worst_error: f64,
    pub worst_solver_error: f64,
    /// Loads past the bound, by name, with their errors.
    pub misses: Vec<(String, f64)>,
}

pub fn summarise(points: &[DcPoint], bound: f64) -> Result<DcSummary> {
    let (index, worst_error) = worst(points, DcPoint::error).ok_or_else(|| fail!("no DC level to compare, or one that is not a number"))?;
    let (_, worst_solver_error) = worst(points, DcPoint::solver_error).ok_or_else(|| fail!("a solved DC level is not a number"))?;
    let misses = points.iter().filter(|p| p.error() > bound).map(|p| (p.load.name(), p.error())).collect();
    Ok(DcSummary { worst_load: points[index].load.name(), worst_error, worst_solver_error, misses })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ibis::{Column, IbisFile, IvKind, IvRow, IvTable, Model, Pin, Triple};
    use crate::loads::Hold;

    fn typ(value: f64) -> Triple {
        Triple { typ: Some(value), min: None, max: None }
    }

    fn table(kind: IvKind, rows: &[(f64, f64)]) -> IvTable {
        IvTable { kind, rows: rows.iter().map(|&(voltage, current)| IvRow { voltage, current: typ(current) }).collect() }
    }

    /// A 40 ohm pulldown, a 50 ohm pullup and clamps that carry nothing.
    fn linear() -> IbisFile {
        IbisFile {
            file_name: "linear.ibs".into(),
            ibis_ver: String::new(),
            file_rev: "1.0".into(),
            source: String::new(),
            notes: String::new(),
            component: "linear".into(),
            manufacturer: "none".into(),
            package: [typ(0.0), typ(0.0), typ(0.0)],
            pins: vec![Pin { name: "1".into(), signal: "PAD".into(), model: "linear".into() }],
            model: Model {
                name: "linear".into(),
                model_type: "3-state".into(),
                c_comp: typ(1e-12),
                voltage_range: typ(3.3),
                temperature_range: typ(25.0),
                iv: vec![
                    table(IvKind::Pulldown, &[(-3.3, -3.3 / 40.0), (6.6, 6.6 / 40.0)]),
                    table(IvKind::Pullup, &[(-3.3, 3.3 / 50.0), (6.6, -6.6 / 50.0)]),
                    table(IvKind::GndClamp, &[(-3.3, 0.0), (3.3, 0.0)]),
                    table(IvKind::PowerClamp, &[(-3.3, 0.0), (0.0, 0.0)]),
                ],
                ramp: None,
                waveforms: Vec::new(),
            },
        }
    }

    fn point(state: State, ohms: f64, transistor: f64, playback: f64) -> DcPoint {
        DcPoint { load: DcLoad { state, ohms, to_vdd: false }, transistor, playback, solved: playback }
    }

    // ---- Load line

    #[test]
    fn load_line_meets_hand_calculation() {
        let file = linear();
        let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
        // Low into 100 ohm to 3.3 V: V / 40 = (3.3 - V) / 100, so V = 3.3 * 40 / 140
        let low = solve_level(&buffer, State::Low, 100.0, 3.3).expect("low level");
        assert!((low - 3.3 * 40.0 / 140.0).abs() < 1e-12, "{low}");
        // High into 100 ohm to ground: (3.3 - V) / 50 = V / 100, so V = 2.2
        let high = solve_level(&buffer, State::High, 100.0, 0.0).expect("high level");
        assert!((high - 2.2).abs() < 1e-12, "{high}");
        // Three-stated into 1000 ohm to 3.3 V: nothing flows, so the pad sits at 3.3 V
        let off = solve_level(&buffer, State::Off, 1000.0, 3.3).expect("off level");
        assert!((off - 3.3).abs() < 1e-12, "{off}");
    }

    #[test]
    fn load_line_beyond_the_rows_follows_the_resistor() {
        let mut file = linear();
        // A gnd clamp that sinks 1 mA everywhere pulls a three-stated pad
        // 1 V below a 1000 ohm termination at 9 V, past the last row.
        file.model.iv[2] = table(IvKind::GndClamp, &[(-3.3, 1e-3), (3.3, 1e-3)]);
        let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
        let level = solve_level(&buffer, State::Off, 1000.0, 9.0).expect("off level");
        assert!((level - 8.0).abs() < 1e-12, "{level}");
        let below = solve_level(&buffer, State::Off, 1000.0, -9.0).expect("off level");
        assert!((below - (-10.0)).abs() < 1e-12, "{below}");
    }

    #[test]
    fn load_line_met_twice_fails() {
        let mut file = linear();
        // A pulldown that falls by 30 mA between 1 and 1.1 V crosses a
        // 100 ohm line to 3.3 V three times.
        file.model.iv[0] =
            table(IvKind::Pulldown, &[(-3.3, -0.1), (0.0, 0.0), (1.0, 0.05), (1.1, 0.0), (2.0, 0.05), (6.6, 0.2)]);
        let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
        let error = solve_level(&buffer, State::Low, 100.0, 3.3).expect_err("three crossings");
        assert!(error.message.contains("3 times"), "{error}");
    }

    #[test]
    fn na_in_the_played_column_fails() {
        let mut file = linear();
        file.model.iv[1].rows[1].current.typ = None;
        let error = Buffer::new(&file, Column::Typ).expect_err("NA refused");
        assert!(error.message.contains("[Pullup] has NA"), "{error}");
        let error = Buffer::new(&linear(), Column::Min).expect_err("min column is NA");
        assert!(error.message.contains("min column"), "{error}");
    }

    // ---- Worst and bound

    #[test]
    fn worst_picks_the_larger_in_either_order() {
        let a = point(State::High, 25.0, 1.0, 1.005);
        let b = point(State::Low, 100.0, 0.5, 0.493);
        for points in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let summary = summarise(&points, 0.02).expect("summary");
            assert_eq!(summary.worst_load, "low_100ohm_to_gnd");
            assert!((summary.worst_error - 0.007).abs() < 1e-12);
            assert!(summary.misses.is_empty());
        }
        assert_eq!(worst(&[2.0, 5.0, 5.0, 1.0], |x| *x), Some((1, 5.0)));
        assert_eq!(worst(&[1.0, f64::NAN], |x| *x), None);
        assert!(summarise(&[], 0.02).is_err(), "no points");
    }

    #[test]
    fn a_load_just_past_the_bound_is_named() {
        let inside = point(State::High, 25.0, 1.0, 1.0199);
        let past = point(State::Low, 1000.0, 0.1, 0.1201);
        let summary = summarise(&[inside.clone(), past], 0.02).expect("summary");
        assert_eq!(summary.misses.len(), 1);
        assert_eq!(summary.misses[0].0, "low_1000ohm_to_gnd");
        assert!((summary.misses[0].1 - 0.0201).abs() < 1e-9);
        assert!(summarise(&[inside], 0.02).expect("summary").misses.is_empty());
    }

    #[test]
    fn loads_name_state_resistor_and_termination() {
        let spec = DcPlaybackSpec { resistances: vec![25.0, 1000.0], terminations: vec!["0".into(), "vdd".into()] };
        let names: Vec<String> = loads(&spec).iter().map(DcLoad::name).collect();
        assert_eq!(
            names,
            [
                "low_25ohm_to_gnd",
                "low_25ohm_to_vddio",
                "low_1000ohm_to_gnd",
                "low_1000ohm_to_vddio",
                "high_25ohm_to_gnd",
                "high_25ohm_to_vddio",
                "high_1000ohm_to_gnd",
                "high_1000ohm_to_vddio"
            ]
        );
        assert_eq!(loads(&spec)[1].hold(3.0), Hold::Resistor { ohms: 25.0, termination: 3.0 });
    }
}
