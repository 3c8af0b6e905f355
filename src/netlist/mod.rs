// ---------------------------------------------------------------------------
// mod.rs
// Netlist step: the cell from the kit's netlist or layout
// ---------------------------------------------------------------------------

pub mod extracted;
pub mod plain;

use std::ffi::OsString;
use std::fmt;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use serde::Deserialize;

use crate::kit_files::KitError;

pub use plain::{
    HEADER, extract_cell, kit_netlist_path, kit_netlist_path_in, subcircuit_names, subcircuit_ports,
    write_cell_netlist,
};

// ---- Sources ---------------------------------------------------------------

/// Where the cell's netlist comes from.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Source {
    /// Magic's extraction of the kit's layout view.
    Extracted,
    /// The kit's schematic netlist, sky130_fd_io.spice.
    Plain,
}

impl Source {
    pub const ALL: [Source; 2] = [Source::Extracted, Source::Plain];

    pub fn name(self) -> &'static str {
        match self {
            Source::Extracted => "extracted",
            Source::Plain => "plain",
        }
    }

    pub fn from_name(name: &str) -> Option<Source> {
        Source::ALL.into_iter().find(|source| source.name() == name)
    }
}

/// Writes the cell's netlist from its source. An extraction is kept in
/// `cache` under its key, so an unchanged kit extracts once per folder.
pub fn build(source: Source, kit: &str, cell: &str, cache: &Path, out: &Path) -> Result<(), NetlistError> {
    match source {
        Source::Plain => write_cell_netlist(kit, cell, out),
        Source::Extracted => extracted::write_extracted_netlist(&extracted::Extraction::of_kit(kit)?, cell, cache, out),
    }
}

// ---- Errors ----------------------------------------------------------------

#[derive(Debug)]
pub enum NetlistError {
    Kit(KitError),
    Io { path: PathBuf, source: io::Error },
    MissingCell(String),
    Malformed { line: usize, reason: String },
    Recursive(String),
    /// A tool the step runs is missing or failed.
    Tool { tool: String, reason: String },
    /// A layout cell found in none of the layout folders.
    Layout { cell: String, folders: Vec<PathBuf> },
    /// Magic ran, and its output or log is not what the step expects.
    Extraction { log: PathBuf, reason: String },
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            NetlistError::Kit(error) => write!(f, "{error}"),
            NetlistError::Io { path, source } => write!(f, "{}: {source}", path.display()),
            NetlistError::MissingCell(cell) => {
                write!(f, "cell '{cell}' is not defined in the kit netlist")
            }
            NetlistError::Malformed { line, reason } => {
                write!(f, "kit netlist line {line}: {reason}")
            }
            NetlistError::Recursive(cell) => {
                write!(f, "subcircuit '{cell}' instantiates itself through its hierarchy")
            }
            NetlistError::Tool { tool, reason } => write!(f, "{tool}: {reason}"),
            NetlistError::Layout { cell, folders } => {
                let folders: Vec<String> = folders.iter().map(|p| p.display().to_string()).collect();
                write!(f, "layout cell '{cell}' is in none of {}", folders.join(", "))
            }
            NetlistError::Extraction { log, reason } => {
                write!(f, "extraction: {reason} (magic's log is {})", log.display())
            }
        }
    }
}

impl std::error::Error for NetlistError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            NetlistError::Kit(error) => Some(error),
            NetlistError::Io { source, .. } => Some(source),
            _ => None,
        }
    }
}

// ---- Output ----------------------------------------------------------------

fn io_error(path: &Path) -> impl FnOnce(io::Error) -> NetlistError + '_ {
    move |source| NetlistError::Io { path: path.to_path_buf(), source }
}

/// Writes beside the target and renames, so a reader never sees half a
/// file. The process id and a counter keep parallel writers apart.
fn write_text(out: &Path, text: &str) -> Result<(), NetlistError> {
    let folder = match out.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
        _ => PathBuf::from("."),
    };
    fs::create_dir_all(&folder).map_err(io_error(&folder))?;

    static WRITES: AtomicUsize = AtomicUsize::new(0);
    let file_name = out.file_name().ok_or_else(|| NetlistError::Io {
        path:   out.to_path_buf(),
        source: io::Error::new(io::ErrorKind::InvalidInput, "output path has no file name"),
    })?;
    let mut temporary_name = OsString::from(".");
    temporary_name.push(file_name);
    temporary_name.push(format!(".{}.{}.partial", std::process::id(), WRITES.fetch_add(1, Ordering::Relaxed)));
    let temporary = folder.join(temporary_name);

    fs::write(&temporary, text).and_then(|()| fs::rename(&temporary, out)).map_err(|source| {
        let _ = fs::remove_file(&temporary);
        NetlistError::Io { path: out.to_path_buf(), source }
    })
}
