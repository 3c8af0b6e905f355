// ---------------------------------------------------------------------------
// plot.rs
// SVG plots of played-back edges
// ---------------------------------------------------------------------------

use std::path::Path;

use plotters::prelude::*;

use crate::error::Result;
use crate::extract::vt::Trace;
use crate::fail;
use crate::playback::EdgePlayback;

/// Most points drawn of one curve; a played-back run holds tens of
/// thousands, far more than an SVG needs.
const CURVE_POINTS: usize = 1500;

const TABLE_COLOURS:  [RGBColor; 2] = [RGBColor(31, 119, 180), RGBColor(214, 39, 40)];
const PLAYED_COLOURS: [RGBColor; 2] = [RGBColor(120, 180, 230), RGBColor(250, 150, 130)];

fn plot_error(what: &str, error: impl std::fmt::Display) -> crate::error::Error {
    fail!("plot {what}: {error}")
}

/// Samples of a trace up to `end`, thinned to CURVE_POINTS, in ns and V.
fn curve(trace: &Trace, end: f64) -> Vec<(f64, f64)> {
    let inside: Vec<(f64, f64)> = trace.time.iter().zip(&trace.voltage).filter(|(t, _)| **t <= end).map(|(t, v)| (t * 1e9, *v)).collect();
    let stride = inside.len().div_ceil(CURVE_POINTS).max(1);
    let mut points: Vec<(f64, f64)> = inside.iter().step_by(stride).copied().collect();
    // A table's rows are sparse, so its line is carried on to the end
    if trace.end() > end {
        points.push((end * 1e9, trace.at(end)));
    }
    points
}

fn span(values: impl Iterator<Item = f64>) -> (f64, f64) {
    let (low, high) = values.fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| (lo.min(v), hi.max(v)));
    let pad = 0.05 * (high - low).max(1e-3);
    (low - pad, high + pad)
}

type Chart<'a> = ChartContext<'a, SVGBackend<'a>, Cartesian2d<plotters::coord::types::RangedCoordf64, plotters::coord::types::RangedCoordf64>>;

/// One curve with its legend entry.
fn draw(chart: &mut Chart, what: &str, label: String, points: Vec<(f64, f64)>, colour: RGBColor, width: u32) -> Result<()> {
    chart
        .draw_series(LineSeries::new(points, colour.stroke_width(width)))
        .map_err(|e| plot_error(what, e))?
        .label(label)
        .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], colour.stroke_width(width)));
    Ok(())
}

/// Every corner's and edge's plot in a folder, by file name.
pub fn edge_plots(folder: &Path, corners: &[Vec<EdgePlayback>]) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for played in corners.iter().flatten() {
        let name = format!("fixture_{}_{}.svg", played.corner, played.coefficients.edge.name());
        edge_plot(&folder.join(&name), played)?;
        names.push(name);
    }
    Ok(names)
}

/// One edge over the fine stretch of its solve: each table and its
/// played-back run above, Ku and Kd below.
pub fn edge_plot(path: &Path, played: &EdgePlayback) -> Result<()> {
    let solve = &played.coefficients;
    let what = path.display().to_string();
    let end = solve.fine_end;
    let root = SVGBackend::new(path, (900, 700)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| plot_error(&what, e))?;
    let (upper, lower) = root.split_vertically(420);

    // ---- Pad voltage
    // Each playback is drawn broad and pale under its table, which the two
    // would otherwise hide from each other
    let curves: Vec<(String, Vec<(f64, f64)>, RGBColor, u32)> = played
        .comparisons
        .iter()
        .enumerate()
        .flat_map(|(i, c)| {
            [
                (format!("{} playback", c.name), curve(&played.played[i], end), PLAYED_COLOURS[i % 2], 4),
                (format!("{} table", c.name), curve(&played.tables[i], end), TABLE_COLOURS[i % 2], 1),
            ]
        })
        .collect();
    let (low, high) = span(curves.iter().flat_map(|(_, points, _, _)| points.iter().map(|p| p.1)));
    let title = format!("{} {} edge into its fixtures", played.corner, solve.edge.name());
    let mut chart = ChartBuilder::on(&upper)
        .caption(title, ("sans-serif", 18))
        .margin(10)
        .x_label_area_size(35)
        .y_label_area_size(55)
        .build_cartesian_2d(0.0..end * 1e9, low..high)
        .map_err(|e| plot_error(&what, e))?;
    chart.configure_mesh().x_desc("time from the stimulus, ns").y_desc("pad, V").draw().map_err(|e| plot_error(&what, e))?;
    for (label, points, colour, width) in curves {
        draw(&mut chart, &what, label, points, colour, width)?;
    }
    chart.configure_series_labels().background_style(WHITE.mix(0.8)).border_style(BLACK).draw().map_err(|e| plot_error(&what, e))?;

    // ---- Switching coefficients
    let shown = solve.time.iter().filter(|t| **t <= end).count().max(2);
    let stride = shown.div_ceil(CURVE_POINTS).max(1);
    let pick = |values: &[f64]| -> Vec<(f64, f64)> { solve.time.iter().zip(values).take(shown).step_by(stride).map(|(t, v)| (t * 1e9, *v)).collect() };
    let (ku, kd) = (pick(&solve.pullup), pick(&solve.pulldown));
    let (low, high) = span(ku.iter().chain(&kd).map(|p| p.1));
    let mut chart = ChartBuilder::on(&lower)
        .margin(10)
        .x_label_area_size(35)
        .y_label_area_size(55)
        .build_cartesian_2d(0.0..end * 1e9, low..high)
        .map_err(|e| plot_error(&what, e))?;
    chart.configure_mesh().x_desc("time from the stimulus, ns").y_desc("Ku, Kd").draw().map_err(|e| plot_error(&what, e))?;
    for (label, points, colour) in [("Ku", ku, TABLE_COLOURS[0]), ("Kd", kd, TABLE_COLOURS[1])] {
        draw(&mut chart, &what, label.to_string(), points, colour, 2)?;
    }
    chart.configure_series_labels().background_style(WHITE.mix(0.8)).border_style(BLACK).draw().map_err(|e| plot_error(&what, e))?;
    root.present().map_err(|e| plot_error(&what, e))?;
    Ok(())
}
