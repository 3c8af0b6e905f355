// ---------------------------------------------------------------------------
// gate_guard.rs
// Pending rows against a configuration's accuracy gates
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::Result;
use crate::fail;

/// Prefix of the about text that makes a [[spec]] row an accuracy gate.
pub const GATE_PREFIX: &str = "accuracy gate";

// ---- Configuration ---------------------------------------------------------

#[derive(Deserialize)]
#[serde(untagged)]
enum Include {
    One(String),
    Many(Vec<String>),
}

#[derive(Deserialize)]
struct SpecRow {
    name:  Option<String>,
    about: Option<String>,
}

/// The keys of a signoff configuration that the guard reads. signoff
/// refuses unknown keys itself, so the others are let pass here.
#[derive(Deserialize)]
struct File {
    include: Option<Include>,
    name:    Option<String>,
    #[serde(default)]
    vars:    BTreeMap<String, toml::Value>,
    #[serde(default)]
    spec:    Vec<SpecRow>,
}

/// A configuration with every file it includes.
#[derive(Debug)]
pub struct Configuration {
    pub name:  String,
    /// The configuration file's stem, under which signoff also files rows.
    pub stem:  String,
    pub gates: Vec<String>,
}

#[derive(Default)]
struct Tree {
    name: Option<String>,
    vars: BTreeMap<String, String>,
    rows: Vec<(PathBuf, SpecRow)>,
    read: Vec<PathBuf>,
}

/// Reads a configuration and, recursively, the files it includes, by paths
/// from the project's root.
pub fn read_configuration(root: &Path, path: &Path) -> Result<Configuration> {
    if !root.join(path).is_file() {
        return Err(fail!("no configuration {}", path.display()));
    }
    let mut tree = Tree::default();
    read_file(root, path, None, &mut Vec::new(), &BTreeMap::new(), &mut tree)?;

    // signoff names a file signoff.toml main
    let stem = path.file_stem().map(|s| s.to_string_lossy().into_owned()).ok_or_else(|| fail!("{} has no file name", path.display()))?;
    let name = match tree.name.take() {
        Some(name) => expand(&name, &tree.vars, &[])?,
        None if stem == "signoff" => "main".to_string(),
        None => stem.clone(),
    };

    let mut gates = Vec::new();
    for (source, row) in &tree.rows {
        let row_name = row.name.as_deref().ok_or_else(|| fail!("{} holds a [[spec]] row without a name", source.display()))?;
        let about = match &row.about {
            Some(about) => expand(about, &tree.vars, &[])?,
            None => String::new(),
        };
        if about.starts_with(GATE_PREFIX) {
            gates.push(expand(row_name, &tree.vars, &[])?);
        }
    }
    if !tree.rows.is_empty() && gates.is_empty() {
        return Err(fail!(
            "{} has {} [[spec]] rows and no accuracy gate, a row whose about starts with \"{GATE_PREFIX}\"",
            path.display(),
            tree.rows.len()
        ));
    }
    Ok(Configuration { name, stem, gates })
}

/// Reads one file and the files it includes. Variables of an including file
/// hold in the files it includes, as signoff fills them in.
fn read_file(
    root: &Path,
    path: &Path,
    parent: Option<&Path>,
    parents: &mut Vec<PathBuf>,
    inherited: &BTreeMap<String, String>,
    tree: &mut Tree,
) -> Result<()> {
    let shown = match parent {
        Some(parent) => format!("{}, included by {},", path.display(), parent.display()),
        None => path.display().to_string(),
    };
    let full = root.join(path);
    let text = fs::read_to_string(&full).map_err(|e| fail!("{shown} can't be read: {e}"))?;
    let identity = fs::canonicalize(&full).map_err(|e| fail!("{shown} can't be read: {e}"))?;
    if parents.contains(&identity) {
        return Err(fail!("include cycle: {shown} includes itself"));
    }
    // A file included twice counts once, as in signoff
    if tree.read.contains(&identity) {
        return Ok(());
    }
    tree.read.push(identity.clone());
    let file: File = toml::from_str(&text).map_err(|e| fail!("{shown} is not a configuration: {}", e.to_string().trim_end()))?;

    // Name and variables
    let mut scope = BTreeMap::new();
    for (key, value) in &file.vars {
        let text = match value {
            toml::Value::String(text) => text.clone(),
            other => other.to_string(),
        };
        tree.vars.entry(key.clone()).or_insert_with(|| text.clone());
        scope.insert(key.clone(), text);
    }
    scope.extend(inherited.iter().map(|(k, v)| (k.clone(), v.clone())));
    if tree.name.is_none() {
        tree.name = file.name;
    }
    tree.rows.extend(file.spec.into_iter().map(|row| (path.to_path_buf(), row)));

    // Included files
    let included = match file.include {
        None => Vec::new(),
        Some(Include::One(one)) => vec![one],
        Some(Include::Many(many)) => many,
    };
    parents.push(identity);
    for other in included {
        let other = PathBuf::from(expand(&other, &scope, &[])?);
        read_file(root, &other, Some(path), parents, &scope, tree)?;
    }
    parents.pop();
    Ok(())
}

/// Fills in $NAME and ${NAME} from the variables. A dollar sign before any
/// other name stays, as in signoff.
fn expand(text: &str, vars: &BTreeMap<String, String>, open: &[&str]) -> Result<String> {
    let word = |c: char| c.is_alphanumeric() || c == '_';
    let mut out = String::new();
    let mut rest = text;
    while let Some(at) = rest.find('$') {
        out.push_str(&rest[..at]);
        let after = &rest[at + 1..];
        let (name, length) = match after.strip_prefix('{') {
            Some(braced) => match braced.find('}') {
                Some(end) if end > 0 && braced[..end].chars().all(word) => (&braced[..end], end + 2),
                _ => ("", 0),
            },
            None => {
                let end = after.find(|c: char| !word(c)).unwrap_or(after.len());
                (&after[..end], end)
            }
        };
        match vars.get(name).filter(|_| !name.is_empty()) {
            Some(value) => {
                if open.contains(&name) {
                    return Err(fail!("vars.{name} refers to itself"));
                }
                let mut deeper = open.to_vec();
                deeper.push(name);
                out.push_str(&expand(value, vars, &deeper)?);
            }
            None => out.push_str(&rest[at..at + 1 + length]),
        }
        rest = &after[length..];
    }
    out.push_str(rest);
    Ok(out)
}

// ---- Pending list ----------------------------------------------------------

/// A row's key, NAME:CHECK or NAME:CHECK:ITEM. A key without ITEM covers
/// every item.
#[derive(Debug, PartialEq)]
pub struct Key {
    pub text:  String,
    pub owner: String,
    pub check: String,
    pub item:  Option<String>,
}

/// Whitespace as the shell's [[:space:]] class counts it.
fn space(c: char) -> bool {
    matches!(c, ' ' | '\t' | '\n' | '\r' | '\x0b' | '\x0c')
}

/// The keys of a pending list. Empty lines and lines that start with # are
/// skipped. A row with no reason, or with a key of other than two or three
/// fields, fails.
pub fn read_pending(path: &Path, text: &str) -> Result<Vec<Key>> {
    let mut keys = Vec::new();
    let lines = text.strip_suffix('\n').unwrap_or(text);
    for line in lines.split('\n') {
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_at(line.find(space).unwrap_or(line.len()));
        let parts: Vec<&str> = key.split(':').collect();
        if !(2..=3).contains(&parts.len()) || key.ends_with(':') || parts[0].is_empty() || parts[1].is_empty() || reason.chars().all(space) {
            return Err(fail!("garbled row in {}: {line}", path.display()));
        }
        keys.push(Key {
            text:  key.to_string(),
            owner: parts[0].to_string(),
            check: parts[1].to_string(),
            item:  parts.get(2).map(|item| item.to_string()),
        });
    }
    Ok(keys)
}

/// Whether a pattern with * matches the whole name. Only * is special, as
/// in signoff, since item names hold brackets.
pub fn matches(pattern: &str, name: &str) -> bool {
    let pieces: Vec<&str> = pattern.split('*').collect();
    let Some((first, others)) = pieces.split_first() else { return false };
    let Some(mut rest) = name.strip_prefix(first) else { return false };
    let Some((last, middle)) = others.split_last() else { return rest.is_empty() };
    for piece in middle {
        match rest.find(piece) {
            Some(at) => rest = &rest[at + piece.len()..],
            None => return false,
        }
    }
    rest.len() >= last.len() && rest.ends_with(last)
}

impl Key {
    /// Whether the row belongs to the configuration: its NAME matches the
    /// configuration's name or file stem, or narrows one to NAME-VARIANT.
    fn belongs_to(&self, configuration: &Configuration) -> bool {
        [&configuration.name, &configuration.stem]
            .iter()
            .any(|name| matches(&self.owner, name) || self.owner.starts_with(&format!("{name}-")))
    }

    pub fn covers(&self, configuration: &Configuration, gate: &str) -> bool {
        self.check == "spec" && self.belongs_to(configuration) && self.item.as_ref().is_none_or(|item| matches(item, gate))
    }
}

// ---- Guard -----------------------------------------------------------------

/// Fails on a pending row that covers an accuracy gate of the configuration,
/// naming each gate and row, and on any file that can't be read.
pub fn run(root: &Path, config: &Path, pending: &Path) -> Result<()> {
    let configuration = read_configuration(root, config)?;
    let text = match fs::read_to_string(root.join(pending)) {
        Ok(text) => text,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Err(fail!("no pending list {}", pending.display())),
        Err(e) => return Err(fail!("pending list {}: {e}", pending.display())),
    };
    let keys = read_pending(pending, &text)?;
    let mut refusals = Vec::new();
    for key in &keys {
        for gate in configuration.gates.iter().filter(|gate| key.covers(&configuration, gate)) {
            refusals.push(format!("accuracy gate {gate} stands on {} under {}", pending.display(), key.text));
        }
    }
    if refusals.is_empty() { Ok(()) } else { Err(fail!("{}", refusals.join("; "))) }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn star_matches_any_run_of_characters() {
        for (pattern, name) in [("dc_*", "dc_level"), ("*", ""), ("*_level", "dc_level"), ("d*l*l", "dc_level"), ("dc_level", "dc_level"), ("a*a", "aa")] {
            assert!(matches(pattern, name), "{pattern} against {name}");
        }
        for (pattern, name) in [("dc_", "dc_level"), ("*_lev", "dc_level"), ("a*a", "a"), ("dc_[l]evel", "dc_level"), ("dc_leve?", "dc_level")] {
            assert!(!matches(pattern, name), "{pattern} against {name}");
        }
    }

    #[test]
    fn variables_fill_both_forms_and_refuse_themselves() {
        let vars: BTreeMap<String, String> = [("variant", "dense"), ("full", "pad-${variant}"), ("loop", "x$loop")].map(|(k, v)| (k.to_string(), v.to_string())).into();
        assert_eq!(expand("pad-$variant", &vars, &[]).expect("expands"), "pad-dense");
        assert_eq!(expand("$full.x", &vars, &[]).expect("expands"), "pad-dense.x");
        assert_eq!(expand("$other ${} $", &vars, &[]).expect("expands"), "$other ${} $");
        assert!(expand("$loop", &vars, &[]).is_err());
    }
}
