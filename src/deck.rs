// ---------------------------------------------------------------------------
// deck.rs
// Deck templates, kit header and flattening
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};

use crate::kit_files::{self, KitError};

const MODEL_LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";

// ---- Errors ----------------------------------------------------------------

#[derive(Debug)]
pub enum DeckError {
    MissingValues(Vec<String>),
    UnusedValues(Vec<String>),
    BadPlaceholder(String),
    Kit(KitError),
    UnknownProcess { process: String, library: PathBuf },
    NotANumber { name: String, value: String },
    MissingFile { path: PathBuf, from: Option<PathBuf> },
    MissingSection { section: String, path: PathBuf },
    UnclosedSection { section: String, path: PathBuf },
    IncludeCycle(PathBuf),
    Malformed { from: PathBuf, card: String },
    Io { path: PathBuf, source: io::Error },
}

impl fmt::Display for DeckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            DeckError::MissingValues(names) => {
                write!(f, "template placeholders without a value: {}", names.join(", "))
            }
            DeckError::UnusedValues(names) => {
                write!(f, "values that the template never uses: {}", names.join(", "))
            }
            DeckError::BadPlaceholder(text) => {
                write!(f, "malformed placeholder near '{text}'")
            }
            DeckError::Kit(error) => write!(f, "{error}"),
            DeckError::UnknownProcess { process, library } => {
                write!(f, "process '{process}' has no .lib section in {}", library.display())
            }
            DeckError::NotANumber { name, value } => {
                write!(f, "value of '{name}' is not a number: {value}")
            }
            DeckError::MissingFile { path, from: Some(from) } => {
                write!(f, "{} (included from {}) does not exist", path.display(), from.display())
            }
            DeckError::MissingFile { path, from: None } => {
                write!(f, "{} does not exist", path.display())
            }
            DeckError::MissingSection { section, path } => {
                write!(f, "section '{section}' is not defined in {}", path.display())
            }
            DeckError::UnclosedSection { section, path } => {
                write!(f, "section '{section}' in {} has no .endl", path.display())
            }
            DeckError::IncludeCycle(path) => {
                write!(f, "{} includes itself, directly or through other files", path.display())
            }
            DeckError::Malformed { from, card } => {
                write!(f, "{}: cannot read '{card}'", from.display())
            }
            DeckError::Io { path, source } => write!(f, "{}: {source}", path.display()),
        }
    }
}

impl std::error::Error for DeckError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            DeckError::Kit(error) => Some(error),
            DeckError::Io { source, .. } => Some(source),
            _ => None,
        }
    }
}

// ---- Templates -------------------------------------------------------------

fn is_placeholder_name(name: &str) -> bool {
    !name.is_empty()
        && name
            .chars()
            .all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'))
}

fn excerpt(text: &str) -> String {
    text.chars().take(24).collect()
}

/// Fills `{{name}}` placeholders. Single braces belong to SPICE expressions
/// and pass through.
pub fn fill(template: &str, values: &BTreeMap<String, String>) -> Result<String, DeckError> {
    let mut text = String::with_capacity(template.len());
    let mut used = BTreeSet::new();
    let mut missing = BTreeSet::new();
    let mut rest = template;

    // Placeholders in order
    while let Some(start) = rest.find("{{") {
        text.push_str(&rest[..start]);
        let inside = &rest[start + 2..];
        let end = inside
            .find("}}")
            .ok_or_else(|| DeckError::BadPlaceholder(excerpt(&rest[start..])))?;
        let name = inside[..end].trim();
        if !is_placeholder_name(name) {
            return Err(DeckError::BadPlaceholder(excerpt(&rest[start..])));
        }
        match values.get(name) {
            Some(value) => {
                text.push_str(value);
                used.insert(name);
            }
            None => {
                missing.insert(name.to_string());
            }
        }
        rest = &inside[end + 2..];
    }
    text.push_str(rest);

    // Every value used once at least
    if !missing.is_empty() {
        return Err(DeckError::MissingValues(missing.into_iter().collect()));
    }
    let unused: Vec<String> = values
        .keys()
        .filter(|name| !used.contains(name.as_str()))
        .cloned()
        .collect();
    if !unused.is_empty() {
        return Err(DeckError::UnusedValues(unused));
    }
    Ok(text)
}

// ---- Numbers ---------------------------------------------------------------

/// SPICE scale suffixes, longest first where one begins another.
const SCALES: &[(&str, f64)] = &[
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t",   1e12),
    ("g",   1e9),
    ("k",   1e3),
    ("m",   1e-3),
    ("u",   1e-6),
    ("n",   1e-9),
    ("p",   1e-12),
    ("f",   1e-15),
    ("a",   1e-18),
];

/// A SPICE number: a mantissa with its exponent and an optional scale
/// suffix, as in "1k", "2n", "1e-06" or "1.2f". Unit letters after the
/// suffix are refused, so a garbled value never reads as a number.
pub fn spice_number(token: &str) -> Option<f64> {
    let lower = token.to_ascii_lowercase();
    let bytes = lower.as_bytes();
    let mut end = usize::from(matches!(bytes.first(), Some(b'+' | b'-')));
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    // An exponent only where digits follow the e
    if bytes.get(end) == Some(&b'e') {
        let mut probe = end + 1 + usize::from(matches!(bytes.get(end + 1), Some(b'+' | b'-')));
        let digits = probe;
        while probe < bytes.len() && bytes[probe].is_ascii_digit() {
            probe += 1;
        }
        if probe > digits {
            end = probe;
        }
    }
    let (mantissa, suffix) = lower.split_at(end);
    let value: f64 = mantissa.parse().ok().filter(|v: &f64| v.is_finite())?;
    let scale = match SCALES.iter().find(|(letters, _)| *letters == suffix) {
        Some((_, scale)) => *scale,
        None if suffix.is_empty() => 1.0,
        None => return None,
    };
    Some(value * scale)
}

// ---- Card reading ----------------------------------------------------------

fn read_text(path: &Path, from: Option<&Path>) -> Result<String, DeckError> {
    let bytes = fs::read(path).map_err(|source| match source.kind() {
        io::ErrorKind::NotFound => DeckError::MissingFile {
            path: path.to_path_buf(),
            from: from.map(Path::to_path_buf),
        },
        _ => DeckError::Io { path: path.to_path_buf(), source },
    })?;
    // A stray Latin-1 byte in a model comment must not stop the run.
    Ok(String::from_utf8(bytes)
        .unwrap_or_else(|error| String::from_utf8_lossy(error.as_bytes()).into_owned()))
}

fn is_comment(line: &str) -> bool {
    line.starts_with('*')
}

fn starts_with_word(line: &str, word: &str) -> bool {
    line.len() >= word.len() && line.as_bytes()[..word.len()].eq_ignore_ascii_case(word.as_bytes())
}

/// Cuts an end-of-line comment by ngspice's rule, so that editing one keeps
/// the cache key. ';' and '//' start a comment anywhere. Outside .control a
/// '$' starts one after a blank or comma, and inside only '$ ' does, because
/// '$name' is a variable there. As in ngspice, quotes do not protect these
/// characters. Decks run with ngbehavior=ps, where '$' belongs to names, are
/// not supported.
pub(crate) fn strip_end_comment(line: &str, control: bool) -> &str {
    let bytes = line.as_bytes();
    let mut end = bytes.len();
    for (position, &byte) in bytes.iter().enumerate() {
        let next = bytes.get(position + 1).copied();
        let before = position.checked_sub(1).map(|index| bytes[index]);
        let comment = match byte {
            b';' => position > 0,
            b'/' => next == Some(b'/'),
            b'$' if control => next == Some(b' '),
            b'$' => matches!(before, Some(b' ' | b',' | b'\t')),
            _ => false,
        };
        if comment {
            end = position;
            break;
        }
    }
    line[..end].trim_end()
}

fn is_keyword(card: &str, word: &str) -> bool {
    card.split_ascii_whitespace()
        .next()
        .is_some_and(|token| token.eq_ignore_ascii_case(word))
}

/// ngspice takes any keyword that starts with `.inc` as an include.
fn is_include(card: &str) -> bool {
    card.split_ascii_whitespace()
        .next()
        .is_some_and(|token| starts_with_word(token, ".inc"))
}

/// Arguments after the keyword, with quotes stripped.
fn arguments(card: &str) -> Vec<&str> {
    let mut list = Vec::new();
    let mut rest = card.trim_start();
    rest = rest.find(char::is_whitespace).map_or("", |end| &rest[end..]);
    loop {
        rest = rest.trim_start();
        let Some(first) = rest.chars().next() else {
            break;
        };
        if first == '"' || first == '\'' {
            let body = &rest[1..];
            let end = body.find(first).unwrap_or(body.len());
            list.push(&body[..end]);
            rest = body.get(end + 1..).unwrap_or("");
        } else {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            list.push(&rest[..end]);
            rest = &rest[end..];
        }
    }
    list
}

/// Joins continuation lines to their card and drops comments and blank
/// lines, calling `visit` once per card.
fn for_each_card<'a>(
    lines: impl Iterator<Item = &'a str>,
    mut visit: impl FnMut(&str) -> Result<(), DeckError>,
) -> Result<(), DeckError> {
    let mut card = String::new();
    let mut control = false;
    for line in lines {
        let line = line.trim();
        if line.is_empty() || is_comment(line) {
            continue;
        }
        // Control block state
        if starts_with_word(line, ".control") {
            control = true;
        } else if starts_with_word(line, ".endc") {
            control = false;
        }
        let line = strip_end_comment(line, control);
        if line.is_empty() {
            continue;
        }
        // Continuation line
        if let Some(more) = line.strip_prefix('+') {
            card.push(' ');
            card.push_str(more);
            continue;
        }
        // Previous card complete
        if !card.is_empty() {
            visit(&card)?;
            card.clear();
        }
        card.push_str(line);
    }
    if !card.is_empty() {
        visit(&card)?;
    }
    Ok(())
}

/// Every card of a text, continuations joined and comments cut as ngspice
/// cuts them.
pub(crate) fn cards(text: &str) -> Vec<String> {
    let mut cards = Vec::new();
    let collected: Result<(), DeckError> = for_each_card(text.lines(), |card| {
        cards.push(card.to_string());
        Ok(())
    });
    // The visitor never fails, so neither does the walk
    debug_assert!(collected.is_ok());
    cards
}

/// Lines of the section `.lib <section>` ... `.endl`, both excluded.
fn section_lines<'a>(
    text: &'a str,
    section: &str,
    path: &Path,
) -> Result<Vec<&'a str>, DeckError> {
    let mut lines = text.lines();
    let opening = lines.find(|line| {
        let line = strip_end_comment(line.trim(), false);
        is_keyword(line, ".lib") && {
            let names = arguments(line);
            names.len() == 1 && names[0].eq_ignore_ascii_case(section)
        }
    });
    if opening.is_none() {
        return Err(DeckError::MissingSection { section: section.into(), path: path.into() });
    }
    let mut body = Vec::new();
    for line in lines {
        if is_keyword(line, ".endl") {
            return Ok(body);
        }
        body.push(line);
    }
    Err(DeckError::UnclosedSection { section: section.into(), path: path.into() })
}

// ---- Kit header ------------------------------------------------------------

pub fn model_library_path(kit: &str) -> Result<PathBuf, DeckError> {
    kit_files::environment_kit_file(kit, Path::new(MODEL_LIBRARY)).map_err(DeckError::Kit)
}

fn number(name: &str, value: &toml::Value) -> Result<String, DeckError> {
    match value {
        toml::Value::Integer(_) | toml::Value::Float(_) => Ok(value.to_string()),
        _ => Err(DeckError::NotANumber { name: name.to_string(), value: value.to_string() }),
    }
}

fn quoted_if_needed(path: &Path) -> String {
    let text = path.display().to_string();
    if text.contains(char::is_whitespace) { format!("\"{text}\"") } else { text }
}

pub fn kit_header(
    kit: &str,
    corner: &str,
    process: &str,
    temp: &toml::Value,
    params: &[(String, toml::Value)],
) -> Result<String, DeckError> {
    let library = model_library_path(kit)?;
    library_header(&library, corner, process, temp, params)
}

/// The header for a given model library, written in the sign-off tool's
/// form so that both headers flatten to the same text.
pub fn library_header(
    library: &Path,
    corner: &str,
    process: &str,
    temp: &toml::Value,
    params: &[(String, toml::Value)],
) -> Result<String, DeckError> {
    let text = read_text(library, None)?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let section = section_lines(&text, process, library).map_err(|error| match error {
        DeckError::MissingSection { .. } => DeckError::UnknownProcess {
            process: process.to_string(),
            library: library.to_path_buf(),
        },
        other => other,
    })?;

    // Section cards
    let mut header = format!("* {corner}\n");
    for_each_card(section.into_iter(), |card| {
        let names = arguments(card);
        let malformed = || DeckError::Malformed { from: library.to_path_buf(), card: card.into() };
        if is_include(card) {
            let file = names.first().ok_or_else(malformed)?;
            header.push_str(&format!(".include {}\n", quoted_if_needed(&folder.join(file))));
        } else if is_keyword(card, ".lib") {
            let [file, section] = names[..] else {
                return Err(malformed());
            };
            let file = quoted_if_needed(&folder.join(file));
            header.push_str(&format!(".lib {file} {section}\n"));
        } else {
            header.push_str(card);
            header.push('\n');
        }
        Ok(())
    })?;

    // Seed, temperature, parameters
    header.push_str(".option seed=1\n");
    header.push_str(&format!(".temp {}\n", number("temp", temp)?));
    for (name, value) in params {
        header.push_str(&format!(".param {name}={}\n", number(name, value)?));
    }
    Ok(header)
}

// ---- Flattening ------------------------------------------------------------

struct Flattener {
    text:  String,
    stack: Vec<PathBuf>,
}

impl Flattener {
    fn lines<'a>(
        &mut self,
        lines: impl Iterator<Item = &'a str>,
        base: &Path,
        from: &Path,
    ) -> Result<(), DeckError> {
        // Section definitions met in a whole file are skipped, as ngspice
        // reads them only through a `.lib FILE SECTION` call.
        let mut in_definition = false;
        for_each_card(lines, |card| {
            if in_definition {
                in_definition = !is_keyword(card, ".endl");
                return Ok(());
            }
            let malformed = || DeckError::Malformed { from: from.to_path_buf(), card: card.into() };
            // Include, section call or plain card
            if is_include(card) {
                let names = arguments(card);
                let file = names.first().ok_or_else(malformed)?;
                self.file(&base.join(file), None, from)
            } else if is_keyword(card, ".lib") {
                match arguments(card)[..] {
                    [file, section] => self.file(&base.join(file), Some(section), from),
                    [_] => {
                        in_definition = true;
                        Ok(())
                    }
                    _ => Err(malformed()),
                }
            } else {
                self.card(card);
                Ok(())
            }
        })
    }

    fn file(&mut self, path: &Path, section: Option<&str>, from: &Path) -> Result<(), DeckError> {
        // File identity
        let text = read_text(path, Some(from))?;
        let identity = fs::canonicalize(path)
            .map_err(|source| DeckError::Io { path: path.to_path_buf(), source })?;
        let folder = path.parent().unwrap_or(Path::new("."));

        // A file may appear more than once, but only once per nesting chain,
        // and a section call keeps the file name with its section.
        let mut identity = identity.into_os_string();
        if let Some(section) = section {
            identity.push(format!("#{}", section.to_ascii_lowercase()));
        }
        let identity = PathBuf::from(identity);
        if self.stack.contains(&identity) {
            return Err(DeckError::IncludeCycle(path.to_path_buf()));
        }
        self.stack.push(identity);

        // Whole file or one section
        match section {
            None => self.lines(text.lines(), folder, path)?,
            Some(section) => {
                let lines = section_lines(&text, section, path)?;
                self.lines(lines.into_iter(), folder, path)?;
            }
        }
        self.stack.pop();
        Ok(())
    }

    // White space folded to one blank
    fn card(&mut self, card: &str) {
        let mut tokens = card.split_ascii_whitespace();
        if let Some(first) = tokens.next() {
            self.text.push_str(first);
        }
        for token in tokens {
            self.text.push(' ');
            self.text.push_str(token);
        }
        self.text.push('\n');
    }
}

/// The deck as ngspice reads it, for a cache key. Includes and library
/// sections are written in place, and no path is left in the text.
pub fn flatten(path: &Path) -> Result<String, DeckError> {
    let text = read_text(path, None)?;
    let base = path.parent().unwrap_or(Path::new("."));
    let mut flattener = Flattener { text: String::with_capacity(text.len()), stack: Vec::new() };
    if let Ok(identity) = fs::canonicalize(path) {
        flattener.stack.push(identity);
    }
    flattener.lines(text.lines(), base, path)?;
    Ok(flattener.text)
}

/// Same as `flatten` for a deck held in memory, with relative paths taken
/// against `base`.
pub fn flatten_text(text: &str, base: &Path) -> Result<String, DeckError> {
    let mut flattener = Flattener { text: String::with_capacity(text.len()), stack: Vec::new() };
    flattener.lines(text.lines(), base, base)?;
    Ok(flattener.text)
}

// ---- Control templates -----------------------------------------------------

/// Placeholder values of a control template, each number as Rust prints it.
pub fn values(pairs: &[(&str, f64)]) -> BTreeMap<String, String> {
    pairs.iter().map(|(name, value)| (name.to_string(), format!("{value}"))).collect()
}

/// Fills a control template and splits it into the alter lines and the
/// analysis line, which comes last. White space is folded so that the cache
/// key does not follow the template's column alignment.
pub fn control(template: &str, values: &BTreeMap<String, String>) -> Result<(Vec<String>, String), DeckError> {
    let filled = fill(template, values)?;
    let mut lines: Vec<String> = filled
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('*'))
        .map(|line| line.split_whitespace().collect::<Vec<_>>().join(" "))
        .collect();
    let analysis = lines.pop().ok_or_else(|| DeckError::Malformed {
        from: PathBuf::from("control template"),
        card: "no analysis line".into(),
    })?;
    if let Some(stray) = lines.iter().find(|line| !line.starts_with("alter ")) {
        return Err(DeckError::Malformed { from: PathBuf::from("control template"), card: stray.clone() });
    }
    Ok((lines, analysis))
}
