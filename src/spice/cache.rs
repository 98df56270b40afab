//! The cache of ngspice results. Its key is BLAKE3 of the deck text with every `.include` written out, the
//! `.spiceinit` text, ngspice's version line and the osdi file's hash; the run folder is in none of them. An
//! entry is written to a temporary file and renamed into place; an entry that does not read back is recomputed.

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::Measures;

/// How deep includes may nest before the deck is taken to include itself.
const DEEPEST_INCLUDE: usize = 16;

/// The parts of the key that every deck of a pool shares.
#[derive(Debug, Clone)]
pub struct KeyBase {
    pub spiceinit: String,
    pub version: String,
    pub osdi_hash: String,
}

/// Hashes of included files, read once for each pool.
#[derive(Debug, Default)]
pub struct Includes {
    seen: Mutex<HashMap<PathBuf, String>>,
}

impl Includes {
    /// The deck text with each `.include` (or `.inc`) line replaced by the BLAKE3 hash of the file it names,
    /// itself with its includes written out.
    pub fn expand(&self, text: &str, deck: &str) -> Result<String> {
        self.expand_at(text, deck, None, 0)
    }

    fn expand_at(&self, text: &str, from: &str, folder: Option<&Path>, depth: usize) -> Result<String> {
        if depth > DEEPEST_INCLUDE {
            bail!("{from}: includes nest deeper than {DEEPEST_INCLUDE}; does a file include itself?");
        }
        let mut out = String::with_capacity(text.len());
        for line in text.lines() {
            match include_target(line) {
                Some(target) => {
                    let mut path = PathBuf::from(&target);
                    if path.is_relative() {
                        match folder {
                            Some(folder) => path = folder.join(path),
                            None => bail!("{from}: the include {target} is not an absolute path"),
                        }
                    }
                    let hash = self.hash(&path, from, depth)?;
                    out.push_str(&format!(".include blake3:{hash}\n"));
                }
                None => {
                    out.push_str(line);
                    out.push('\n');
                }
            }
        }
        Ok(out)
    }

    fn hash(&self, path: &Path, from: &str, depth: usize) -> Result<String> {
        if let Some(hash) = self.seen.lock().expect("include map").get(path) {
            return Ok(hash.clone());
        }
        let text = std::fs::read_to_string(path).with_context(|| format!("{from}: cannot read the included file {}", path.display()))?;
        let expanded = self.expand_at(&text, &path.display().to_string(), path.parent(), depth + 1)?;
        let hash = blake3::hash(expanded.as_bytes()).to_hex().to_string();
        self.seen.lock().expect("include map").insert(path.to_path_buf(), hash.clone());
        Ok(hash)
    }
}

/// The file named by an `.include` or `.inc` line, without quotes.
fn include_target(line: &str) -> Option<String> {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    let rest = if lower.starts_with(".include ") || lower.starts_with(".include\t") {
        &trimmed[9..]
    } else if lower.starts_with(".inc ") || lower.starts_with(".inc\t") {
        &trimmed[5..]
    } else {
        return None;
    };
    Some(rest.trim().trim_matches(|c| c == '"' || c == '\'').to_string())
}

/// The key of a deck whose includes are already written out.
pub fn key(expanded: &str, base: &KeyBase) -> String {
    let mut hasher = blake3::Hasher::new();
    for (label, part) in [("deck", expanded), ("spiceinit", &base.spiceinit), ("ngspice", &base.version), ("osdi", &base.osdi_hash)] {
        hasher.update(label.as_bytes());
        hasher.update(&(part.len() as u64).to_le_bytes());
        hasher.update(part.as_bytes());
    }
    hasher.finalize().to_hex().to_string()
}

/// One cached result.
#[derive(Debug, Serialize, Deserialize)]
pub struct Entry {
    pub key: String,
    pub deck: String,
    pub status: i32,
    pub measures: Measures,
    /// ngspice's reason where status is TIMESTEP_TOO_SMALL.
    #[serde(default)]
    pub reason: String,
}

/// The status of a deck that ngspice stopped with "Timestep too small". ngspice stops the same deck the same
/// way every time, so we keep the failure and the caller goes straight to its rerun at a shorter step.
pub const TIMESTEP_TOO_SMALL: i32 = 2;

pub fn entry_path(folder: &Path, key: &str) -> PathBuf {
    folder.join(&key[..2]).join(format!("{key}.json"))
}

/// The cached measures of a key, or None where there is no entry or it does not read back whole.
pub fn load(folder: &Path, key: &str, wanted: &[String]) -> Option<Measures> {
    let text = std::fs::read_to_string(entry_path(folder, key)).ok()?;
    let entry: Entry = serde_json::from_str(&text).ok()?;
    let whole = entry.key == key && entry.status == 0 && wanted.iter().all(|name| entry.measures.get(name).is_ok());
    whole.then_some(entry.measures)
}

/// ngspice's reason where the key's entry holds a "Timestep too small" failure.
pub fn load_timestep_failure(folder: &Path, key: &str) -> Option<String> {
    let text = std::fs::read_to_string(entry_path(folder, key)).ok()?;
    let entry: Entry = serde_json::from_str(&text).ok()?;
    (entry.key == key && entry.status == TIMESTEP_TOO_SMALL && !entry.reason.is_empty()).then_some(entry.reason)
}

/// Writes an entry through a temporary file in the same folder, then renames it into place.
pub fn store(folder: &Path, entry: &Entry, worker: usize) -> Result<()> {
    let path = entry_path(folder, &entry.key);
    let parent = path.parent().expect("an entry has a folder");
    std::fs::create_dir_all(parent).with_context(|| format!("cannot make {}", parent.display()))?;
    write_atomic(&path, serde_json::to_string(entry)?.as_bytes(), worker)
}

/// Writes a file so that a reader sees either the old or the whole new text.
pub fn write_atomic(path: &Path, bytes: &[u8], worker: usize) -> Result<()> {
    let temporary = path.with_extension(format!("tmp.{}.{worker}", std::process::id()));
    // A half-written temporary is removed, so that a full disk leaves no stray files behind
    let written = std::fs::write(&temporary, bytes).with_context(|| format!("cannot write {}", temporary.display())).and_then(|_| {
        std::fs::rename(&temporary, path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))
    });
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}

#[cfg(test)]
mod tests {
    use super::*;

    fn base() -> KeyBase {
        KeyBase { spiceinit: "set num_threads=1\n".into(), version: "ngspice-45".into(), osdi_hash: "aa".into() }
    }

    #[test]
    fn a_write_that_fails_leaves_no_temporary() {
        let folder = tempfile::tempdir().unwrap();
        // The target is a folder, so the rename fails after the temporary was written
        let target = folder.path().join("entry");
        std::fs::create_dir(&target).unwrap();
        std::fs::write(target.join("inside"), b"x").unwrap();
        assert!(write_atomic(&target, b"bytes", 3).is_err());
        let left: Vec<_> = std::fs::read_dir(folder.path()).unwrap().map(|entry| entry.unwrap().file_name()).collect();
        assert_eq!(left, vec![std::ffi::OsString::from("entry")]);
    }

    #[test]
    fn include_lines() {
        assert_eq!(include_target(".include \"/a/b.pm\""), Some("/a/b.pm".into()));
        assert_eq!(include_target(".INC /a/b.pm"), Some("/a/b.pm".into()));
        assert_eq!(include_target(".includes x"), None);
        assert_eq!(include_target("* .include x"), None);
    }

    #[test]
    fn key_parts_are_separate() {
        let one = key("ab", &base());
        let mut other = base();
        other.spiceinit = format!("b{}", other.spiceinit);
        assert_ne!(one, key("a", &other));
    }

    #[test]
    fn a_relative_include_in_a_deck_fails() {
        let error = Includes::default().expand(".include model.pm\n", "deck x").unwrap_err();
        assert!(error.to_string().contains("deck x"), "{error}");
    }

    #[test]
    fn a_missing_include_fails_naming_deck_and_file() {
        let error = Includes::default().expand(".include /nonexistent/nokit.pm\n", "deck y").unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("deck y") && text.contains("nokit.pm"), "{text}");
    }
}
