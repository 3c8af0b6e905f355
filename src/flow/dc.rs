// ---------------------------------------------------------------------------
// flow/dc.rs
// DC playback of the parsed model into resistive loads
// ---------------------------------------------------------------------------

use std::path::Path;

use crate::error::Result;
use crate::extract::iv;
use crate::ibis::IbisFile;
use crate::ngspice::worker;
use crate::playback::dc::{self, DcPoint};
use crate::playback::{self, Buffer, Pairs};
use crate::project::{CornerData, CornerRun, Project};

/// Plays the parsed model back into every DC load at each corner given, one
/// worker a corner, and sets each level beside the transistor session's and
/// the load line's.
pub fn play_dc(project: &Project, parsed: &IbisFile, corners: &[(&CornerRun, &CornerData)], executable: &Path) -> Result<Vec<Vec<DcPoint>>> {
    let template = project.control("playback_op")?;
    let mut buffers = Vec::new();
    let mut tasks = Vec::new();
    for (run, data) in corners {
        let buffer = Buffer::new(parsed, run.column).map_err(|e| e.context(format!("playback at {}", run.corner.name)))?;
        let analyses = data
            .dc
            .iter()
            .map(|(load, _)| playback::operating_point(template, &load.analysis(), load.state, load.hold(buffer.vdd)))
            .collect::<Result<Vec<_>>>()?;
        let label = format!("playback {}", run.corner.name);
        tasks.push(playback::task(project, &buffer, &Pairs::held(), &label, &run.folder.join("playback"), analyses)?);
        buffers.push(buffer);
    }
    let outcomes = worker::run_tasks(executable, &tasks, worker::cores());
    let mut all = Vec::new();
    for (((run, data), buffer), outcome) in corners.iter().zip(&buffers).zip(outcomes) {
        let outcome = outcome.map_err(|e| e.context(format!("playback at {}", run.corner.name)))?;
        let mut points = Vec::new();
        for (load, transistor) in &data.dc {
            let playback = iv::single(outcome.vectors(&load.analysis())?, "v(pad)")?;
            let solved = dc::solve_level(buffer, load.state, load.ohms, load.termination(buffer.vdd))
                .map_err(|e| e.context(format!("load line at {}", run.corner.name)))?;
            points.push(DcPoint { load: load.clone(), transistor: *transistor, playback, solved });
        }
        all.push(points);
    }
    Ok(all)
}
