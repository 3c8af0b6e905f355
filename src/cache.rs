// ---------------------------------------------------------------------------
// cache.rs
// Content-keyed store of analysis vectors
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs::{self, File, OpenOptions};
use std::io::{BufRead, BufReader, Read, Write};
use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

use crate::error::Result;
use crate::fail;
use crate::ngspice::binding::Values;

pub type Vectors = BTreeMap<String, Values>;

const MAGIC: &str = "runway-ibis vectors 1";

// ---- Keys ------------------------------------------------------------------

/// Everything that decides an analysis result. The deck enters as the hash of
/// its flattened text; the start-up files and option set enter whole, because
/// an option sent outside the deck changes results without changing the deck.
#[derive(Clone, Debug)]
pub struct KeyParts<'a> {
    pub version: &'a str,
    pub spinit: &'a str,
    pub spiceinit: &'a str,
    pub options: &'a str,
    pub deck_hash: &'a str,
    pub alters: &'a [String],
    pub line: &'a str,
    pub save: &'a [String],
    /// The breakpoint and margin that end a transient early, if any.
    pub until: Option<&'a str>,
    pub last: &'a [String],
    pub restart: Option<f64>,
}

pub fn sha256_hex(bytes: &[u8]) -> String {
    let digest = Sha256::digest(bytes);
    digest.iter().map(|b| format!("{b:02x}")).collect()
}

pub fn key(parts: &KeyParts) -> String {
    let mut text = String::new();
    for (label, value) in [
        ("version", parts.version),
        ("spinit", parts.spinit),
        ("spiceinit", parts.spiceinit),
        ("options", parts.options),
        ("deck", parts.deck_hash),
        ("line", parts.line),
    ] {
        text.push_str(&format!("{label} {}\n{value}\n", value.len()));
    }
    for alter in parts.alters {
        text.push_str(&format!("alter {alter}\n"));
    }
    for name in parts.save {
        text.push_str(&format!("save {name}\n"));
    }
    if let Some(until) = parts.until {
        text.push_str(&format!("until {until}\n"));
    }
    for name in parts.last {
        text.push_str(&format!("last {name}\n"));
    }
    if let Some(before) = parts.restart {
        text.push_str(&format!("restart {before:e}\n"));
    }
    sha256_hex(text.as_bytes())
}

// ---- Store -----------------------------------------------------------------

pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: impl Into<PathBuf>) -> Cache {
        Cache { dir: dir.into() }
    }

    fn entry(&self, key: &str) -> Result<PathBuf> {
        if key.len() != 64 || !key.bytes().all(|b| b.is_ascii_hexdigit()) {
            return Err(fail!("malformed cache key {key:?}"));
        }
        Ok(self.dir.join(&key[..2]).join(format!("{key}.vec")))
    }

    pub fn contains(&self, key: &str) -> Result<bool> {
        Ok(self.entry(key)?.is_file())
    }

    pub fn read(&self, key: &str) -> Result<Vectors> {
        let path = self.entry(key)?;
        let file = File::open(&path).map_err(|e| fail!("cache entry {}: {e}", path.display()))?;
        decode(BufReader::new(file)).map_err(|e| e.context(format!("cache entry {}", path.display())))
    }

    /// Writes under a temporary name and renames, so no reader sees half an entry.
    pub fn write(&self, key: &str, vectors: &Vectors) -> Result<()> {
        let path = self.entry(key)?;
        let folder = path.parent().ok_or_else(|| fail!("cache entry without folder"))?;
        fs::create_dir_all(folder)?;
        let temporary = folder.join(format!("{key}.{}.tmp", std::process::id()));
        {
            let mut file = File::create(&temporary)?;
            file.write_all(&encode(vectors))?;
            file.sync_all()?;
        }
        fs::rename(&temporary, &path)?;
        Ok(())
    }

    /// Holds an exclusive lock on the key while `work` runs.
    pub fn with_lock<T>(&self, key: &str, work: impl FnOnce() -> Result<T>) -> Result<T> {
        let path = self.entry(key)?.with_extension("lock");
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder)?;
        }
        let lock = OpenOptions::new().create(true).truncate(false).write(true).open(&path)?;
        lock.lock()?;
        let outcome = work();
        lock.unlock()?;
        outcome
    }

    /// Bytes held by entries, for the README's cache figure.
    pub fn size_bytes(&self) -> Result<u64> {
        fn walk(path: &Path) -> Result<u64> {
            let mut total = 0;
            if !path.exists() {
                return Ok(0);
            }
            for item in fs::read_dir(path)? {
                let item = item?;
                let meta = item.metadata()?;
                total += if meta.is_dir() { walk(&item.path())? } else { meta.len() };
            }
            Ok(total)
        }
        walk(&self.dir)
    }
}

// ---- Entry format ----------------------------------------------------------

fn encode(vectors: &Vectors) -> Vec<u8> {
    let mut head = format!("{MAGIC}\n");
    for (name, values) in vectors {
        let (kind, length) = match values {
            Values::Real(v) => ("real", v.len()),
            Values::Complex(v) => ("complex", v.len()),
        };
        head.push_str(&format!("{kind} {length} {name}\n"));
    }
    head.push_str("data\n");
    let mut bytes = head.into_bytes();
    for values in vectors.values() {
        match values {
            Values::Real(v) => v.iter().for_each(|x| bytes.extend_from_slice(&x.to_le_bytes())),
            Values::Complex(v) => v.iter().for_each(|(re, im)| {
                bytes.extend_from_slice(&re.to_le_bytes());
                bytes.extend_from_slice(&im.to_le_bytes());
            }),
        }
    }
    bytes
}

fn decode(mut reader: impl BufRead) -> Result<Vectors> {
    let mut line = String::new();
    reader.read_line(&mut line)?;
    if line.trim_end() != MAGIC {
        return Err(fail!("not a vector entry"));
    }
    let mut heads = Vec::new();
    loop {
        line.clear();
        if reader.read_line(&mut line)? == 0 {
            return Err(fail!("entry ends before its data"));
        }
        let text = line.trim_end();
        if text == "data" {
            break;
        }
        let mut fields = text.splitn(3, ' ');
        let (Some(kind), Some(length), Some(name)) = (fields.next(), fields.next(), fields.next()) else {
            return Err(fail!("garbled vector line {text:?}"));
        };
        let length: usize = length.parse().map_err(|_| fail!("garbled length in {text:?}"))?;
        heads.push((kind.to_string(), length, name.to_string()));
    }
    let mut vectors = Vectors::new();
    let read_f64 = |reader: &mut dyn Read| -> Result<f64> {
        let mut buffer = [0u8; 8];
        reader.read_exact(&mut buffer).map_err(|_| fail!("entry data cut short"))?;
        Ok(f64::from_le_bytes(buffer))
    };
    for (kind, length, name) in heads {
        let values = match kind.as_str() {
            "real" => Values::Real((0..length).map(|_| read_f64(&mut reader)).collect::<Result<_>>()?),
            "complex" => Values::Complex(
                (0..length)
                    .map(|_| Ok((read_f64(&mut reader)?, read_f64(&mut reader)?)))
                    .collect::<Result<_>>()?,
            ),
            other => return Err(fail!("unknown vector kind {other}")),
        };
        vectors.insert(name, values);
    }
    let mut rest = Vec::new();
    reader.read_to_end(&mut rest)?;
    if !rest.is_empty() {
        return Err(fail!("{} bytes after the last vector", rest.len()));
    }
    Ok(vectors)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parts<'a>(options: &'a str, alters: &'a [String], save: &'a [String]) -> KeyParts<'a> {
        KeyParts {
            version: "ngspice-45",
            spinit: "spinit text",
            spiceinit: "set ngbehavior=hsa",
            options,
            deck_hash: "d",
            alters,
            line: "dc vsweep -3.6 7.2 0.01",
            save,
            until: None,
            last: &[],
            restart: None,
        }
    }

    #[test]
    fn reltol_alone_changes_the_key() {
        let alters = vec!["alter voe dc=0".to_string()];
        let save = vec!["v(pad)".to_string()];
        let first = key(&parts("method=gear reltol=1e-3", &alters, &save));
        let second = key(&parts("method=gear reltol=1e-4", &alters, &save));
        assert_ne!(first, second);
        assert_eq!(first, key(&parts("method=gear reltol=1e-3", &alters, &save)));
    }

    #[test]
    fn entry_round_trip_and_garbled_entry() {
        let dir = std::env::temp_dir().join(format!("runway-cache-test-{}", std::process::id()));
        let cache = Cache::new(&dir);
        let mut vectors = Vectors::new();
        vectors.insert("v(pad)".into(), Values::Real(vec![0.0, -1.5, 3.25]));
        vectors.insert("i(vsweep)".into(), Values::Complex(vec![(1e-3, -2e-12)]));
        let key = sha256_hex(b"entry");
        cache.write(&key, &vectors).unwrap();
        assert_eq!(cache.read(&key).unwrap(), vectors);
        let path = cache.entry(&key).unwrap();
        let bytes = fs::read(&path).unwrap();
        fs::write(&path, &bytes[..bytes.len() - 3]).unwrap();
        assert!(cache.read(&key).is_err());
        assert!(cache.read("not-a-key").is_err());
        fs::remove_dir_all(&dir).unwrap();
    }
}
