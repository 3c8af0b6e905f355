// ---------------------------------------------------------------------------
// layout.rs
// Source layout: stage files and file lengths
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

/// Longest source file, the IBIS parser and writer aside.
const LINE_LIMIT: usize = 600;
const LONG_FILES: [&str; 2] = ["src/ibis/parser.rs", "src/ibis/writer.rs"];
const STAGES:     [&str; 6] = ["iv", "vt", "build", "dc", "kit", "playback"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sources(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in fs::read_dir(folder).expect("source folder") {
        let path = entry.expect("folder entry").path();
        if path.is_dir() {
            sources(&path, found);
        } else if path.extension().is_some_and(|e| e == "rs") {
            found.push(path);
        }
    }
}

/// Names that a file's `use` lines and paths reach inside crate::flow.
fn flow_references(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.starts_with("//") {
            continue;
        }
        for (index, _) in line.match_indices("crate::flow") {
            names.push(line[index..].chars().take_while(|c| c.is_alphanumeric() || *c == ':' || *c == '_').collect());
        }
        if line.starts_with("use super::") {
            names.push(line.to_string());
        }
    }
    names
}

// ---- File lengths ----------------------------------------------------------

#[test]
fn no_source_file_but_the_parser_and_writer_passes_the_line_limit() {
    let mut files = Vec::new();
    sources(&root().join("src"), &mut files);
    assert!(files.len() > 20, "only {} source files found", files.len());
    let mut long = Vec::new();
    for path in files {
        let relative = path.strip_prefix(root()).expect("under the root").to_string_lossy().into_owned();
        let lines = fs::read_to_string(&path).expect("source readable").lines().count();
        if lines > LINE_LIMIT && !LONG_FILES.contains(&relative.as_str()) {
            long.push(format!("{relative}: {lines} lines"));
        }
    }
    assert!(long.is_empty(), "files over {LINE_LIMIT} lines: {long:?}");
}

// ---- Stage calls -----------------------------------------------------------

#[test]
fn no_stage_calls_another_stage_or_the_commands() {
    for stage in STAGES {
        let path = root().join(format!("src/flow/{stage}.rs"));
        let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let reached = flow_references(&text);
        assert!(reached.is_empty(), "src/flow/{stage}.rs reaches {reached:?}");
    }
    let mut below = Vec::new();
    sources(&root().join("src"), &mut below);
    for path in below.iter().filter(|p| !p.starts_with(root().join("src/flow")) && !p.ends_with("main.rs")) {
        let text = fs::read_to_string(path).expect("source readable");
        let reached: Vec<String> = flow_references(&text).into_iter().filter(|n| n.starts_with("crate::flow")).collect();
        assert!(reached.is_empty(), "{} reaches {reached:?}", path.display());
    }
}

#[test]
fn a_stage_reaching_another_is_found() {
    let text = "use crate::error::Result;\nuse crate::flow::vt::ramp;\n// crate::flow in a comment\n";
    assert_eq!(flow_references(text), vec!["crate::flow::vt::ramp".to_string()]);
    assert_eq!(flow_references("use super::build::Built;\n"), vec!["use super::build::Built;".to_string()]);
    assert!(flow_references("use crate::project::{self, Project};\n").is_empty());
}
