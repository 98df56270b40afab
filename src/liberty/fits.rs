//! The CCS noise models' fitted capacitances, kept beside their Liberty file under a hash of its text.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::ccsn::Caps;

const TITLE: &str = "rumble-couple CCS noise fits 1";

/// The build's source, dependencies, compiler and profile (build.rs).
pub const BUILD: &str = env!("RUMBLE_COUPLE_SOURCE");

/// Fits of one timing group and related pin, [fall, rise], keyed by the group's line and the related pin.
pub type Entries = BTreeMap<(usize, String), [Caps; 2]>;

/// The fit file of one Liberty text. A file is read only where its title, its Liberty hash and build all match
/// and its closing check holds; any other file is left as if absent, and the fit runs in the process.
#[derive(Debug)]
pub struct FitFile {
    path: PathBuf,
    liberty: String,
    entries: Mutex<Option<Entries>>,
}

impl PartialEq for FitFile {
    fn eq(&self, other: &FitFile) -> bool {
        self.path == other.path && self.liberty == other.liberty
    }
}

impl FitFile {
    /// The fit file beside `liberty` (its name with `.fit` added), for the text read from it.
    pub fn beside(liberty: &Path, text: &str) -> FitFile {
        FitFile { path: path_beside(liberty), liberty: blake3::hash(text.as_bytes()).to_hex().to_string(), entries: Mutex::new(None) }
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    /// The fit kept for the group at `line` and its related pin, if the file holds it.
    pub fn get(&self, line: usize, related_pin: &str) -> Option<[Caps; 2]> {
        let mut entries = self.entries.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let entries = entries.get_or_insert_with(|| read(&self.path, &self.liberty).unwrap_or_default());
        entries.get(&(line, related_pin.to_string())).copied()
    }

    /// Keeps a fit, and writes the file again with it and with whatever another process has added since. A
    /// folder that cannot be written leaves the fits in this process alone.
    pub fn put(&self, line: usize, related_pin: &str, caps: [Caps; 2]) {
        let mut entries = self.entries.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        let entries = entries.get_or_insert_with(Entries::new);
        entries.insert((line, related_pin.to_string()), caps);
        for (key, caps) in read(&self.path, &self.liberty).unwrap_or_default() {
            entries.entry(key).or_insert(caps);
        }
        let _ = write(&self.path, &self.liberty, entries);
    }
}

pub fn path_beside(liberty: &Path) -> PathBuf {
    let mut name = liberty.as_os_str().to_owned();
    name.push(".fit");
    PathBuf::from(name)
}

/// The text of a fit file: the title, the hashes, one line a group with each capacitance as its f64 bits in
/// hex (so that a figure comes back exactly), and a closing check over everything above it.
pub fn text(liberty: &str, build: &str, entries: &Entries) -> String {
    let mut text = format!("{TITLE}\nliberty {liberty}\nbuild {build}\n");
    for ((line, related_pin), caps) in entries {
        text.push_str(&format!("arc {line} {related_pin}"));
        for caps in caps {
            for value in [caps.internal, caps.feedback, caps.output, caps.output_change] {
                text.push_str(&format!(" {:016x}", value.to_bits()));
            }
        }
        text.push('\n');
    }
    let check = blake3::hash(text.as_bytes()).to_hex();
    text.push_str(&format!("check {check}\n"));
    text
}

/// The entries of a fit file that belongs to this Liberty text and build; None for a missing, stale or
/// garbled file.
pub fn read(path: &Path, liberty: &str) -> Option<Entries> {
    let text = std::fs::read_to_string(path).ok()?;
    let body = text.strip_suffix('\n')?;
    let (body, check) = body.rsplit_once('\n').map(|(body, check)| (format!("{body}\n"), check))?;
    if check.strip_prefix("check ")? != blake3::hash(body.as_bytes()).to_hex().as_str() {
        return None;
    }
    let mut lines = body.lines();
    if lines.next()? != TITLE || lines.next()? != format!("liberty {liberty}") || lines.next()? != format!("build {BUILD}") {
        return None;
    }
    let mut entries = Entries::new();
    for line in lines {
        let fields: Vec<&str> = line.split(' ').collect();
        let ["arc", number, related_pin, values @ ..] = fields.as_slice() else { return None };
        if values.len() != 8 {
            return None;
        }
        let mut bits = [0.0; 8];
        for (slot, value) in bits.iter_mut().zip(values) {
            *slot = f64::from_bits(u64::from_str_radix(value, 16).ok()?);
        }
        let caps = |at: usize| Caps { internal: bits[at], feedback: bits[at + 1], output: bits[at + 2], output_change: bits[at + 3] };
        entries.insert((number.parse().ok()?, related_pin.to_string()), [caps(0), caps(4)]);
    }
    Some(entries)
}

fn write(path: &Path, liberty: &str, entries: &Entries) -> anyhow::Result<()> {
    // Threads of one process may each hold a library read from the same file, so every write takes a
    // temporary of its own
    static WRITES: AtomicUsize = AtomicUsize::new(0);
    crate::spice::cache::write_atomic(path, text(liberty, BUILD, entries).as_bytes(), WRITES.fetch_add(1, Ordering::Relaxed))
}
