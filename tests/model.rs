// ---------------------------------------------------------------------------
// model.rs
// The three-corner file against the transistor netlist
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::deck;
use runway_ibis::extract::grid;
use runway_ibis::extract::iv::{self, State};
use runway_ibis::extract::vt::{self, Trace, Verdict};
use runway_ibis::figures;
use runway_ibis::flow;
use runway_ibis::loads::Hold;
use runway_ibis::project::{self, CornerRun};
use runway_ibis::ibis::{self, Column, IvKind};
use runway_ibis::ngspice::binding::Values;
use runway_ibis::ngspice::worker::{run_tasks, Task};
use runway_ibis::playback::solve;

mod common;

use common::{cell_netlist, corner_runs, executable, project, root, PLAIN_CELL};

fn scratch(name: &str) -> PathBuf {
    common::scratch("model", name)
}

// ---- Three-corner file -----------------------------------------------------

// One test holds the whole three-corner extraction, since every corner's
// session costs minutes; the cache in build/ serves the main job after it.
#[test]
fn three_corner_file_reads_back_and_matches_the_transistors() {
    let project = project();
    let folder = scratch("three_corners");
    let runs: Vec<CornerRun> = corner_runs(&project, &folder);
    let data = flow::extract(&project, &runs, &executable()).expect("extraction at every corner");
    let built = flow::build_model(&project, &runs, &data).expect("model");
    let text = ibis::write(&built.file).expect("writer");
    let parsed = ibis::parse(&text).expect("parser reads the file back");

    // Shared rows stay within IBIS's 100 (design review R8)
    for kind in IvKind::ALL {
        let table = parsed.model.table(kind).expect("table present");
        assert!(table.rows.len() <= 100, "[{}] has {} rows", kind.keyword(), table.rows.len());
        for row in &table.rows {
            for column in Column::ALL {
                assert!(row.current.get(column).is_some(), "[{}] NA at {} V", kind.keyword(), row.voltage);
            }
        }
    }

    // Figures of every column
    for (run, d) in runs.iter().zip(&data) {
        let figures = figures::column_figures(&project.spec, &text, &parsed, run, d).expect("figures");
        let get = |name: &str| figures.iter().find(|f| f.name == name).map(|f| f.value).expect(name);
        assert_eq!(get("iv_tables_not_ascending"), 0.0);
        assert!(get("iv_readback_error_ppm") < 1.0, "{} readback {}", run.corner.name, get("iv_readback_error_ppm"));
        assert!(get("clamp_sum_error_ratio") <= 2.0, "{} clamp sum {}", run.corner.name, get("clamp_sum_error_ratio"));
        assert!(get("ccomp_pf") > 0.0);
    }

    // Every corner simulated every point of each table's grid
    for (index, kind) in IvKind::ALL.iter().enumerate() {
        let grid = &data[0].grids[index];
        assert_eq!(grid.0, *kind);
        for (run, d) in runs.iter().zip(&data) {
            let vdd = iv::to_microvolts(run.corner.vdd().expect("vdd"));
            for &axis in &grid.1 {
                let current = iv::table_current(*kind, &d.sweep, iv::pad_voltage(*kind, vdd, axis));
                assert!(current.is_some(), "[{}] {} V not simulated at {}", kind.keyword(), iv::to_volts(axis), run.corner.name);
            }
        }
        println!("[{}]: {} grid points at every corner", kind.keyword(), grid.1.len());
    }

    // V-t tables settle on the I-V load line (design review R2)
    let bound = spec_row_max("vt_load_line");
    let tolerance = project.spec.transient.settle_tolerance;
    for (run, d) in runs.iter().zip(&data) {
        let figures = figures::transient_figures(&project.spec, &parsed, run, d).expect("V-t figures");
        let get = |name: &str| figures.iter().find(|f| f.name == name).map(|f| f.value).expect(name);
        println!(
            "{}: load line {:.5} of vdd, {} rows, row error ratio {:.3}",
            run.corner.name,
            get("vt_load_line_error_share"),
            get("vt_rows_max"),
            get("vt_row_error_ratio")
        );
        assert!(get("vt_load_line_error_share") <= bound, "{} load line {}", run.corner.name, get("vt_load_line_error_share"));
        assert!(get("vt_rows_max") <= 1000.0);
        assert!(get("vt_row_error_ratio") <= 1.0, "{} row error {}", run.corner.name, get("vt_row_error_ratio"));
        for settled in &d.transients {
            let (_, error) = settled.rounds.last().expect("rounds");
            assert!(*error <= tolerance, "{} {} ends {error} V off", run.corner.name, settled.transient.name(&project.spec));
        }
    }
    let min = runs.iter().position(|r| r.column == Column::Min).expect("min corner");
    let rule = flow::vt::settle_rule(&project.spec);
    for settled in &data[min].transients {
        let name = settled.transient.name(&project.spec);
        let (probe, probe_error) = settled.rounds[0];
        println!("min {name}: probe {:.0} ns {:.2} mV short, stops {:?}", probe * 1e9, probe_error * 1e3, settled.rounds);
        // The slow edges were refused at the probe and settled later
        if name == "vt_rising_gnd" || name == "vt_falling_vddio" {
            assert!(probe_error > tolerance && settled.rounds.len() >= 2, "min {name} accepted at its probe");
            let cut = cut_at(&settled.trace, probe);
            assert!(matches!(vt::judge(&cut, settled.level, &rule, 0), Ok(Verdict::Rerun(_))), "min {name} cut at the probe");
            assert!(vt::judge(&cut, settled.level, &rule, rule.doubling_limit + 1).is_err(), "min {name} cut passed the last round");
        }
    }

    // Every row of every waveform column lies within its own run (design review T4)
    for (run, d) in runs.iter().zip(&data) {
        for settled in d.transients.iter().filter(|s| s.transient.fixture.is_some()) {
            let name = settled.transient.name(&project.spec);
            let vdd = run.corner.vdd().expect("vdd");
            let table = figures::parsed_waveform(&parsed, &project.spec, settled.transient, run.column, vdd).expect("parsed table");
            let last = table.rows.last().expect("rows").time;
            assert!(last <= settled.trace.end() * (1.0 + 1e-12), "{} {name}: row at {last} s past its run's end {} s", run.corner.name, settled.trace.end());
            let parts = &settled.parts;
            assert!(parts.len() >= 2, "{} {name} has no continuation", run.corner.name);
            // Each continuation overlaps its predecessor by seam_overlap, to
            // the nearest accepted point, and its seam was judged there
            let overlap = project.spec.transient.seam_overlap;
            let limit = project.spec.transient.seam_share * project.spec.transient.settle_tolerance;
            for pair in parts.windows(2) {
                let shared = pair[0].end - pair[1].start;
                assert!((shared - overlap).abs() <= project.options.tail_tmax, "{} {name}: parts overlap by {shared:e} s", run.corner.name);
                let seam = pair[1].seam.expect("a continuation's seam");
                assert!(seam <= limit, "{} {name}: seam {seam:e} V", run.corner.name);
            }
        }
    }

    // A bench after the main job simulates nothing, continuations included
    // (design review T2). Its netlist includes the project's, as signoff's does.
    let again_folder = scratch("three_corners_again");
    let wrapper = again_folder.join("cells.spice");
    fs::write(&wrapper, format!("* The cells of bench model\n.include \"{}\"\n", runs[0].netlist.display())).expect("wrapper netlist");
    let again_runs: Vec<CornerRun> = corner_runs(&project, &again_folder).into_iter().map(|r| CornerRun { netlist: wrapper.clone(), ..r }).collect();
    let again = flow::extract(&project, &again_runs, &executable()).expect("extraction from the cache");
    for ((run, first), second) in again_runs.iter().zip(&data).zip(&again) {
        let simulated: Vec<&String> = second.timing.analyses.iter().filter(|(_, _, hit)| !hit).map(|(name, _, _)| name).collect();
        assert!(simulated.is_empty(), "{} simulated {simulated:?} again", run.corner.name);
        for (a, b) in first.transients.iter().zip(&second.transients) {
            let name = b.transient.name(&project.spec);
            assert_eq!(b.simulated, 0, "{} {name} simulated {} analyses again", run.corner.name, b.simulated);
            assert!(a.simulated > 0 || a.parts.iter().all(|p| !p.simulated), "{} {name} counts its simulations", run.corner.name);
            assert_eq!(a.trace, b.trace, "{} {name} came back from the cache changed", run.corner.name);
        }
    }

    // A writer that exchanged min and max on merging fails the read-back
    let mut exchanged = parsed.clone();
    for table in exchanged.model.iv.iter_mut() {
        for row in table.rows.iter_mut() {
            std::mem::swap(&mut row.current.min, &mut row.current.max);
        }
    }
    for (run, d) in runs.iter().zip(&data).filter(|(r, _)| r.column != Column::Typ) {
        let figures = figures::column_figures(&project.spec, &text, &exchanged, run, d).expect("figures");
        let readback = figures.iter().find(|f| f.name == "iv_readback_error_ppm").expect("readback").value;
        assert!(readback > 1e4, "{} column read back within {readback} ppm after the exchange", run.corner.name);
    }

    // Pulldown at typ against a direct operating point (second simulation)
    let typ = runs.iter().position(|r| r.column == Column::Typ).expect("typ corner");
    let pulldown = parsed.model.table(IvKind::Pulldown).expect("pulldown");
    let row = pulldown
        .rows
        .iter()
        .min_by(|a, b| (a.voltage - 1.2).abs().total_cmp(&(b.voltage - 1.2).abs()))
        .expect("a row near 1.2 V");
    let operating_point = |state: State| {
        project
            .operating_point(&format!("op_{}", state.name()), &runs[typ].corner, state, Hold::Pad { volts: row.voltage })
            .expect("decks/op.ctl")
    };
    let task = project::corner_task(&project, &runs[typ], 9, vec![operating_point(State::Low), operating_point(State::Off)])
        .expect("op task");
    let outcome = run_tasks(&executable(), &[task], 1).pop().expect("one result").expect("operating points");
    let current = |name: &str| match outcome.vectors(name).expect(name).get("i(vsweep)") {
        Some(Values::Real(v)) => -v[0],
        other => panic!("{name}: {other:?}"),
    };
    let direct = current("op_low") - current("op_off");
    let table = row.current.typ.expect("typ current");
    assert!(direct > 0.02, "the pulldown sinks tens of mA at {} V, got {direct}", row.voltage);
    println!("pulldown at {} V: table {table} A, operating point {direct} A", row.voltage);
    assert!((table - direct).abs() <= 0.01 * direct.abs(), "table {table} A, operating point {direct} A at {} V", row.voltage);
}

// ---- Restart against a single run -----------------------------------------

// The second simulation of the .ic restart: typ falling into fixture B, the
// run with the slowest tail at typ, once as fine part and continuations and
// once whole at tmax to the same stop.
#[test]
fn restart_meets_a_single_run_typ_falling_into_fixture_b() {
    let project = project();
    let folder = scratch("restart_typ");
    let runs: Vec<CornerRun> = corner_runs(&project, &folder);
    let typ = runs.iter().find(|r| r.column == Column::Typ).expect("typ corner").clone();
    let settled = flow::vt::settle_transients(&project, std::slice::from_ref(&typ), &executable()).expect("typ transients");
    let run = settled[0].iter().find(|s| s.transient.name(&project.spec) == "vt_falling_vddio").expect("falling into fixture B");
    let stop = run.trace.end();
    let single = flow::vt::single_analysis(&project, &typ.corner, run.transient, stop, project.options.tmax).expect("single run");
    let name = single.name.clone();
    let task = project::corner_task(&project, &typ, 8, vec![single]).expect("single task");
    let task = Task { folder: folder.join("single"), ..task };
    let outcome = run_tasks(&executable(), &[task], 1).pop().expect("one result").expect("single run");
    let whole = flow::vt::read_trace(&outcome, &name).expect("single trace");
    let fine_end = run.parts[0].end;
    let mut worst: f64 = 0.0;
    let mut at = fine_end;
    for (&t, &v) in run.trace.time.iter().zip(&run.trace.voltage).filter(|(t, _)| **t > fine_end) {
        let difference = (v - whole.at(t)).abs();
        if difference > worst {
            worst = difference;
            at = t;
        }
    }
    println!(
        "typ vt_falling_vddio: fine part to {:.3} ns, stops {:?}, single run of {} points, largest difference {:.2} uV at {:.2} ns",
        fine_end * 1e9,
        run.rounds,
        whole.time.len(),
        worst * 1e6,
        at * 1e9
    );
    assert!(whole.end() >= stop * (1.0 - 1e-12), "the single run ends at {} s", whole.end());
    assert!(worst <= 0.1e-3, "the restart is {:.3} mV off the single run at {:.2} ns", worst * 1e3, at * 1e9);
}

/// The trace up to a stop time, as a run cut there would give it.
fn cut_at(trace: &Trace, stop: f64) -> Trace {
    let count = trace.time.iter().take_while(|&&t| t <= stop).count();
    Trace::new(trace.time[..count].to_vec(), trace.voltage[..count].to_vec()).expect("cut trace")
}

/// The bound of a [[spec]] row of signoff/gpio.toml.
fn spec_row_max(row: &str) -> f64 {
    let text = fs::read_to_string(root().join("signoff/gpio.toml")).expect("signoff/gpio.toml");
    let table: toml::Value = toml::from_str(&text).expect("signoff/gpio.toml parses");
    table["spec"]
        .as_array()
        .expect("[[spec]] rows")
        .iter()
        .find(|r| r["name"].as_str() == Some(row))
        .and_then(|r| r["max"].as_float().or_else(|| r["max"].as_integer().map(|i| i as f64)))
        .unwrap_or_else(|| panic!("no [[spec]] row {row} with a max"))
}

// The build stage takes the V-t tables only after its I-V tables, so a run
// whose sweeps hold nothing reports the I-V table and never the V-t one.
#[test]
fn build_reports_an_empty_sweep_before_the_vt_tables() {
    let project = project();
    let folder = scratch("empty_sweep");
    let runs: Vec<CornerRun> = corner_runs(&project, &folder);
    let data: Vec<project::CornerData> = runs.iter().map(|_| project::CornerData::empty()).collect();
    let error = flow::build::build(&project, &runs, &data, || panic!("the V-t tables were asked for first"))
        .err()
        .expect("an empty sweep fails");
    assert!(!error.message.is_empty());
}

// ---- Dense sweep -----------------------------------------------------------

// The grid's second simulation: max, the corner with the steepest clamps,
// swept at 10 mV over the whole range while the adaptive extraction runs.
#[test]
fn adaptive_table_reproduces_the_dense_sweep_at_max() {
    let project = project();
    let folder = scratch("dense_max");
    let runs: Vec<CornerRun> = corner_runs(&project, &folder);
    let max = runs.iter().position(|r| r.column == Column::Max).expect("max corner");
    let (dense, data) = std::thread::scope(|scope| {
        let dense = scope.spawn(|| flow::iv::dense_sweep(&project, &runs[max], &executable()).expect("dense sweep"));
        let data = flow::extract(&project, &runs, &executable()).expect("extraction at every corner");
        (dense.join().expect("dense thread"), data)
    });
    let built = flow::build_model(&project, &runs, &data).expect("model");
    let parsed = ibis::parse(&ibis::write(&built.file).expect("writer")).expect("parser");
    let range = project.vdd_range().expect("vdd range");
    let vdd = iv::to_microvolts(runs[max].corner.vdd().expect("vdd"));
    let rule = project::row_rule(&project.spec);
    let check = grid::dense_check(&parsed.model.iv, Column::Max, vdd, range, &dense, &data[max].sweep, &rule, &IvKind::ALL)
        .expect("dense check");
    println!(
        "max: {} dense points, grid {:.3} and table {:.3} tolerances at worst; {} of {} currents solved",
        check.points,
        check.worst_grid,
        check.worst_table,
        data[max].sweep.solved(),
        dense.solved()
    );
    assert!(check.misses.is_empty(), "dense points off the written table: {:?}", &check.misses[..check.misses.len().min(8)]);
    assert!(data[max].sweep.solved() * 4 <= dense.solved(), "the adaptive grid solved more than a quarter of the dense points");
}

// ---- Whole pad -------------------------------------------------------------

#[test]
fn whole_pad_stops_on_the_esd_device_bin() {
    let folder = scratch("top_gpiov2");
    let netlist = cell_netlist(&folder, "sky130_fd_io__top_gpiov2");
    let message = common::whole_pad_error(&folder, &netlist, "sky130_fd_io__top_gpiov2");
    assert!(message.contains("could not find a valid modelname"), "{message}");
}

// ---- Bench inputs ----------------------------------------------------------

/// A sign-off bench started from a root at a corner, as signoff starts it.
fn bench_at(bench: &str, root: &Path, corner: &str, vdd: &str, temp: &str, folder: &Path, header: &Path, netlist: &Path) -> std::process::Command {
    let mut command = std::process::Command::new(executable());
    command
        .arg(bench)
        .current_dir(root)
        .env("SIGNOFF_CORNER", corner)
        .env("SIGNOFF_VDD", vdd)
        .env("SIGNOFF_TEMP", temp)
        .env("SIGNOFF_HEADER", header)
        .env("SIGNOFF_NETLIST", netlist)
        .env("SIGNOFF_DIR", folder);
    command
}

fn bench_command(folder: &Path, header: &Path, netlist: &Path, vdd: &str) -> std::process::Command {
    bench_at("model", &root(), "min", vdd, "125", folder, header, netlist)
}

fn bench(folder: &Path, header: &Path, netlist: &Path, vdd: &str) -> std::process::Output {
    bench_command(folder, header, netlist, vdd).output().expect("bench starts")
}

fn corner_header(project: &project::Project, folder: &Path, name: &str) -> PathBuf {
    let corner = project.corners.iter().find(|c| c.name == name).expect("corner");
    let header = folder.join("header.spice");
    let text = deck::kit_header(&project.spec.cell.kit, &corner.name, &corner.process, &corner.temp, &corner.header_params()).expect("header");
    fs::write(&header, text).expect("header written");
    header
}

fn min_header(project: &project::Project, folder: &Path) -> PathBuf {
    corner_header(project, folder, "min")
}

// Design review R5: two bench runs at once, each in its own $SIGNOFF_DIR,
// write their own files and give identical figures.
#[test]
fn two_bench_runs_at_once_give_identical_figures() {
    use std::process::Stdio;
    let project = project();
    let folder = scratch("two_benches");
    let header = min_header(&project, &folder);
    let netlist = common::source_netlist(&project, &folder);
    let start = |name: &str| {
        bench_command(&folder.join(name), &header, &netlist, "3.0").stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().expect("bench starts")
    };
    let (first, second) = (start("first"), start("second"));
    let outputs = [first.wait_with_output().expect("first bench"), second.wait_with_output().expect("second bench")];
    for output in &outputs {
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let figures: Vec<String> = outputs.iter().map(|o| String::from_utf8_lossy(&o.stdout).into_owned()).collect();
    assert!(figures[0].contains("vt_load_line_error_share = ") && figures[0].contains("dc_level_error_ratio = "), "{}", figures[0]);
    assert_eq!(figures[0], figures[1]);
    for name in ["first", "second"] {
        assert!(folder.join(name).join("gpiov2.ibs").is_file(), "{name} wrote no model of its own");
    }
}

#[test]
fn bench_refuses_a_missing_netlist_and_a_foreign_corner() {
    let project = project();
    let folder = scratch("bench_inputs");
    let header = min_header(&project, &folder);

    let missing = bench(&folder.join("missing"), &header, &folder.join("no_such_netlist.spice"), "3.0");
    assert!(!missing.status.success(), "a missing netlist passed");
    let said = String::from_utf8_lossy(&missing.stderr);
    assert!(said.contains("no_such_netlist.spice"), "{said}");
    assert!(String::from_utf8_lossy(&missing.stdout).trim().is_empty(), "figures printed without a netlist");

    let netlist = cell_netlist(&folder, PLAIN_CELL);
    let foreign = bench(&folder.join("foreign"), &header, &netlist, "3.3");
    assert!(!foreign.status.success(), "vdd 3.3 passed as corner min");

    let bare = std::process::Command::new(executable()).arg("model").current_dir(root()).env_remove("SIGNOFF_CORNER").output().expect("bench starts");
    assert!(!bare.status.success(), "the bench ran outside signoff");
}

#[test]
fn corner_header_comes_from_the_spec_files_kit() {
    let mut project = project();
    let folder = scratch("header_kit");
    project.spec.cell.kit = "nokit".into();
    let error = project::own_run(&project, &project.corners[0], &folder, &folder.join("cell.spice")).err().expect("nokit header");
    assert!(error.message.contains("'nokit'"), "{}", error.message);
}

// ---- Bench that cannot compute a figure ------------------------------------

/// A root beside the project's with its corner files, decks, options and
/// cache, and a spec file of its own.
fn root_with_spec(folder: &Path, spec: &str) -> PathBuf {
    let copy = folder.join("root");
    fs::create_dir_all(copy.join("specs")).expect("specs folder");
    fs::create_dir_all(copy.join("build")).expect("build folder");
    for name in ["corners", "decks", "options"] {
        std::os::unix::fs::symlink(root().join(name), copy.join(name)).expect("link into the project");
    }
    std::os::unix::fs::symlink(root().join("build/cache"), copy.join("build/cache")).expect("link to the cache");
    fs::write(copy.join("specs/sky130_gpiov2.toml"), spec).expect("spec written");
    copy
}

// A refused solve leaves the rising edge without its figures. The fixture
// bench must then fail as a run, since signoff counts a row without a value
// as a failed row and its faults check would count that as a catch. At max
// the rising edge runs longer than the falling one, so an axis limit between
// the two refuses the rising solve alone.
#[test]
fn bench_whose_rising_solve_is_refused_fails_without_its_figures() {
    let project = project();
    let folder = scratch("refused_solve");
    let runs = corner_runs(&project, &folder);
    let data = flow::extract(&project, &runs, &executable()).expect("extraction from the cache");
    let built = flow::build_model(&project, &runs, &data).expect("model");
    let parsed = ibis::parse(&ibis::write(&built.file).expect("writer")).expect("parser");
    let max = runs.iter().find(|r| r.column == Column::Max).expect("max corner");
    let vdd = max.corner.vdd().expect("vdd");
    let step = project.spec.playback.solve_step;
    let steps = |edge: ibis::Edge| {
        let waves = solve::edge_tables(&parsed, edge, Column::Max, vdd).expect("edge tables");
        let (_, fine_end) = solve::solve_axis(&waves, step, project.spec.transient.edge_margin, usize::MAX).expect("axis");
        (fine_end / step).ceil() as usize
    };
    let (rising, falling) = (steps(ibis::Edge::Rising), steps(ibis::Edge::Falling));
    assert!(rising > falling + 1, "at max the rising axis takes {rising} steps, the falling {falling}");
    let limit = (rising + falling) / 2;

    let shipped = fs::read_to_string(root().join("specs/sky130_gpiov2.toml")).expect("spec file");
    let line = shipped.lines().find(|l| l.trim_start().starts_with("axis_limit")).expect("axis_limit line");
    let copy = root_with_spec(&folder, &shipped.replacen(line, &format!("axis_limit = {limit}"), 1));
    let header = corner_header(&project, &folder, "max");
    let output = bench_at("fixture", &copy, "max", "3.6", "-40", &folder.join("bench"), &header, &max.netlist).output().expect("bench starts");
    let (stdout, stderr) = (String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("rising {rising} steps, falling {falling}, limit {limit}\nstdout:\n{stdout}\nstderr:\n{stderr}");
    assert!(!output.status.success(), "the bench exited 0 without its rising figures");
    assert!(stderr.contains("past the axis limit"), "the refusal is not on stderr:\n{stderr}");
    assert!(!stdout.lines().any(|l| l.starts_with("playback_rising")), "a rising figure was printed:\n{stdout}");
}
