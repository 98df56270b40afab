//! The job pool: N workers, each with its own run folder and `.spiceinit`, each ngspice run single-threaded.
//! Results come back in the order of the decks given, so output never depends on which run ends first. A run
//! that fails, or a `.meas` that fails, is an error naming its deck; it is never cached. Limits are counts: the
//! pool kills nothing by time, and a crawling run ends by ngspice's own 'timestep too small'.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::cache::{self, Entry, Includes, KeyBase};
use super::{Deck, Measures, meas};

#[derive(Debug, Clone)]
pub struct PoolConfig {
    /// The build folder: run folders go to `run/`, the cache to `cache/`, failed decks to `failed/`.
    pub build: PathBuf,
    pub jobs: usize,
    /// Words put before each ngspice call, such as `srun -n1 -c1`.
    pub launcher: Vec<String>,
    pub osdi: PathBuf,
    /// The ngspice program.
    pub ngspice: String,
    /// Print a progress line to stderr.
    pub progress: bool,
}

/// A run that ngspice gave up with "Timestep too small": a step it took fell under its least step. Near a
/// breakpoint of the input source this can hang on the rounding of one particular largest step, so the same
/// deck at a slightly different step can run.
#[derive(Debug)]
pub struct TimestepTooSmall(pub String);

impl std::fmt::Display for TimestepTooSmall {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for TimestepTooSmall {}

#[derive(Debug, Default)]
pub struct Stats {
    pub decks: AtomicUsize,
    pub runs: AtomicUsize,
    pub hits: AtomicUsize,
    /// Cache entries that did not read back and were run again.
    pub recomputed: AtomicUsize,
    /// Wall time of the ngspice runs, each on one thread, in microseconds.
    pub run_micros: AtomicU64,
}

/// One deck as the pool took it: from the cache, or a ngspice run with its own seconds on one thread.
#[derive(Debug, Clone, PartialEq)]
pub struct Spent {
    pub deck: String,
    pub cached: bool,
    /// ngspice's wall time on its one thread, s; zero for a deck from the cache.
    pub seconds: f64,
    /// Start and end from the pool's making, s.
    pub started: f64,
    pub ended: f64,
}

/// A deck's measures and what it cost.
#[derive(Debug, Clone, PartialEq)]
pub struct Ran {
    pub measures: Measures,
    pub spent: Spent,
}

/// How the ngspice runs of a pool filled its workers.
#[derive(Debug, Clone, PartialEq)]
pub struct Schedule {
    pub runs: usize,
    /// From the first run's start to the last run's end, s.
    pub wall: f64,
    /// The last run to start, its start and its end, s.
    pub last_deck: String,
    pub last_started: f64,
    pub last_ended: f64,
    /// The time at the end in which one run went on alone, s.
    pub alone: f64,
    /// The time at the end in which fewer runs went on than the pool has workers, s.
    pub short: f64,
}

/// The schedule of some ngspice runs on `jobs` workers; decks from the cache take no part. None where no deck ran.
pub fn schedule(spent: &[Spent], jobs: usize) -> Option<Schedule> {
    let runs: Vec<&Spent> = spent.iter().filter(|one| !one.cached).collect();
    let first = runs.iter().map(|one| one.started).fold(f64::INFINITY, f64::min);
    let last = *runs.iter().max_by(|a, b| a.started.total_cmp(&b.started))?;
    let end = runs.iter().map(|one| one.ended).fold(f64::NEG_INFINITY, f64::max);

    // Runs in flight after each start and end, swept in time order with ends before starts at one instant
    let mut events: Vec<(f64, i64)> = runs.iter().flat_map(|one| [(one.started, 1), (one.ended, -1)]).collect();
    events.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
    let (mut flying, mut full_until, mut two_until) = (0i64, first, first);
    for (time, change) in events {
        if change < 0 && flying >= jobs as i64 {
            full_until = time;
        }
        if change < 0 && flying >= 2 {
            two_until = time;
        }
        flying += change;
    }
    Some(Schedule { runs: runs.len(), wall: end - first, last_deck: last.deck.clone(), last_started: last.started - first, last_ended: last.ended - first, alone: end - two_until, short: end - full_until })
}

impl Stats {
    pub fn runs(&self) -> usize {
        self.runs.load(Ordering::SeqCst)
    }
    pub fn hits(&self) -> usize {
        self.hits.load(Ordering::SeqCst)
    }
    pub fn decks(&self) -> usize {
        self.decks.load(Ordering::SeqCst)
    }
    pub fn recomputed(&self) -> usize {
        self.recomputed.load(Ordering::SeqCst)
    }
    /// Core-seconds spent in ngspice.
    pub fn core_seconds(&self) -> f64 {
        self.run_micros.load(Ordering::SeqCst) as f64 * 1e-6
    }
}

pub struct Pool {
    config: PoolConfig,
    base: KeyBase,
    includes: Includes,
    threads: rayon::ThreadPool,
    pub stats: Stats,
    printed: Mutex<usize>,
    /// This pool's own folder below build/run.
    runs: PathBuf,
    made: std::time::Instant,
    /// Every deck taken, in the order each ended.
    spent: Mutex<Vec<Spent>>,
}

/// Pools made in this process, so that each has run folders of its own.
static POOLS: AtomicUsize = AtomicUsize::new(0);

impl Pool {
    pub fn new(config: PoolConfig) -> Result<Pool> {
        if config.jobs == 0 {
            bail!("the pool needs at least one worker");
        }
        let osdi = std::fs::read(&config.osdi).with_context(|| format!("cannot read the osdi file {}", config.osdi.display()))?;
        let spiceinit = spiceinit(&config.osdi);
        let version = ngspice_version(&config)?;
        let runs = config.build.join("run").join(format!("p{}-{}", std::process::id(), POOLS.fetch_add(1, Ordering::SeqCst)));
        for worker in 0..config.jobs {
            let folder = run_folder(&runs, worker);
            std::fs::create_dir_all(&folder).with_context(|| format!("cannot make the run folder {}", folder.display()))?;
            cache::write_atomic(&folder.join(".spiceinit"), spiceinit.as_bytes(), worker)?;
        }
        let threads = rayon::ThreadPoolBuilder::new().num_threads(config.jobs).build()?;
        let base = KeyBase { spiceinit, version, osdi_hash: blake3::hash(&osdi).to_hex().to_string() };
        Ok(Pool { config, base, includes: Includes::default(), threads, stats: Stats::default(), printed: Mutex::new(0), runs, made: std::time::Instant::now(), spent: Mutex::new(vec![]) })
    }

    pub fn jobs(&self) -> usize {
        self.config.jobs
    }

    pub fn cache_folder(&self) -> PathBuf {
        self.config.build.join("cache")
    }

    /// The cache key of a deck.
    pub fn key(&self, deck: &Deck) -> Result<String> {
        Ok(cache::key(&self.includes.expand(&deck.text, &deck.name)?, &self.base))
    }

    /// Every deck the pool has taken so far, in the order each ended.
    pub fn spent(&self) -> Vec<Spent> {
        self.spent.lock().expect("spent").clone()
    }

    /// Runs every deck (or takes it from the cache) and returns their measures in the order given.
    pub fn run(&self, decks: &[Deck], what: &str) -> Result<Vec<Measures>> {
        Ok(self.run_spent(decks, what)?.into_iter().map(|ran| ran.measures).collect())
    }

    /// Runs every deck as `run` does, and returns each deck's measures with its own cost.
    pub fn run_spent(&self, decks: &[Deck], what: &str) -> Result<Vec<Ran>> {
        let results = self.try_run_spent(decks, what);
        let failures: Vec<String> = results.iter().filter_map(|result| result.as_ref().err().map(|error| format!("{error:#}"))).collect();
        if !failures.is_empty() {
            let shown: Vec<&str> = failures.iter().take(3).map(String::as_str).collect();
            bail!("{what}: {} of {} decks failed; first: {}", failures.len(), decks.len(), shown.join(" | "));
        }
        Ok(results.into_iter().map(|result| result.expect("no failure")).collect())
    }

    /// Runs every deck as `run` does, and returns each deck's result, failed or not.
    pub fn try_run(&self, decks: &[Deck], what: &str) -> Vec<Result<Measures>> {
        self.try_run_spent(decks, what).into_iter().map(|result| result.map(|ran| ran.measures)).collect()
    }

    fn try_run_spent(&self, decks: &[Deck], what: &str) -> Vec<Result<Ran>> {
        let done = AtomicUsize::new(0);
        *self.printed.lock().expect("progress") = 0;
        let results: Vec<Result<Ran>> = self.threads.install(|| {
            decks
                .par_iter()
                .map(|deck| {
                    let found = self.one(deck);
                    let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                    self.progress(what, count, decks.len());
                    found
                })
                .collect()
        });
        results
    }

    fn since(&self) -> f64 {
        self.made.elapsed().as_secs_f64()
    }

    fn one(&self, deck: &Deck) -> Result<Ran> {
        self.stats.decks.fetch_add(1, Ordering::SeqCst);
        let key = self.key(deck)?;
        let folder = self.cache_folder();
        if let Some(measures) = cache::load(&folder, &key, &deck.measures) {
            self.stats.hits.fetch_add(1, Ordering::SeqCst);
            let now = self.since();
            let spent = Spent { deck: deck.name.clone(), cached: true, seconds: 0.0, started: now, ended: now };
            self.spent.lock().expect("spent").push(spent.clone());
            return Ok(Ran { measures, spent });
        }
        if let Some(reason) = cache::load_timestep_failure(&folder, &key) {
            self.stats.hits.fetch_add(1, Ordering::SeqCst);
            return Err(TimestepTooSmall(format!("{reason} (kept in the cache)")).into());
        }
        if cache::entry_path(&folder, &key).exists() {
            self.stats.recomputed.fetch_add(1, Ordering::SeqCst);
        }
        let worker = rayon::current_thread_index().unwrap_or(0);
        let started = self.since();
        let simulated = self.simulate(deck, &key, worker);
        let ended = self.since();
        let spent = Spent { deck: deck.name.clone(), cached: false, seconds: ended - started, started, ended };
        self.stats.run_micros.fetch_add((spent.seconds * 1e6).round() as u64, Ordering::SeqCst);
        self.spent.lock().expect("spent").push(spent.clone());
        let measures = match simulated {
            Err(error) if error.is::<TimestepTooSmall>() => {
                let reason = error.to_string();
                cache::store(&folder, &Entry { key, deck: deck.name.clone(), status: cache::TIMESTEP_TOO_SMALL, measures: Measures::default(), reason }, worker)?;
                return Err(error);
            }
            found => found?,
        };
        cache::store(&folder, &Entry { key, deck: deck.name.clone(), status: 0, measures: measures.clone(), reason: String::new() }, worker)?;
        Ok(Ran { measures, spent })
    }

    fn simulate(&self, deck: &Deck, key: &str, worker: usize) -> Result<Measures> {
        let folder = run_folder(&self.runs, worker);
        let file = folder.join("deck.sp");
        std::fs::write(&file, &deck.text).with_context(|| format!("cannot write {}", file.display()))?;
        let mut command = match self.config.launcher.split_first() {
            Some((first, rest)) => {
                let mut command = Command::new(first);
                command.args(rest).arg(&self.config.ngspice);
                command
            }
            None => Command::new(&self.config.ngspice),
        };
        command.args(["-b", "deck.sp"]).current_dir(&folder).env("OMP_NUM_THREADS", "1").env("SPICE_USERINIT_DIR", &folder);
        self.stats.runs.fetch_add(1, Ordering::SeqCst);
        let output = command.output().with_context(|| format!("cannot start {} for {}", self.config.ngspice, deck.name))?;
        let log = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let found = meas::read(&log);
        let mut reasons = vec![];
        if !output.status.success() {
            reasons.push(format!("ngspice exited with {}", output.status));
        }
        reasons.extend(found.errors.iter().take(3).cloned());
        let missing: Vec<&String> = deck.measures.iter().filter(|name| !found.values.contains_key(*name)).collect();
        if !missing.is_empty() {
            reasons.push(format!("the .meas {} failed", missing.iter().map(|name| name.as_str()).collect::<Vec<_>>().join(", ")));
        }
        if !reasons.is_empty() {
            let kept = self.keep_failed(deck, key, &log)?;
            let message = format!("{}: {}; the deck and its log are kept as {}", deck.name, reasons.join("; "), kept.display());
            if found.errors.iter().any(|line| line.to_ascii_lowercase().contains("timestep too small")) {
                return Err(TimestepTooSmall(message).into());
            }
            return Err(anyhow::anyhow!(message));
        }
        Ok(Measures { values: deck.measures.iter().map(|name| (name.clone(), found.values[name])).collect() })
    }

    fn keep_failed(&self, deck: &Deck, key: &str, log: &str) -> Result<PathBuf> {
        let folder = self.config.build.join("failed");
        std::fs::create_dir_all(&folder)?;
        let path = folder.join(format!("{key}.sp"));
        std::fs::write(&path, &deck.text)?;
        std::fs::write(path.with_extension("log"), log)?;
        Ok(path)
    }

    fn progress(&self, what: &str, count: usize, total: usize) {
        if !self.config.progress {
            return;
        }
        let step = (total / 20).max(1);
        let mut printed = self.printed.lock().expect("progress");
        if count == total || count >= *printed + step {
            *printed = count;
            eprint!("\r{what}: {count}/{total} decks, {} ngspice runs, {} from the cache   ", self.stats.runs(), self.stats.hits());
            if count == total {
                eprintln!();
            }
        }
    }
}

/// A worker's run folder below its pool's own, build/run/pPROCESS-POOL: signoff starts the proofs side by side
/// on one build folder, and two ngspice runs in one folder overwrite each other's deck.
pub fn run_folder(runs: &Path, worker: usize) -> PathBuf {
    runs.join(format!("w{worker:02}"))
}

impl Drop for Pool {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.runs);
    }
}

/// The start-up file of every worker: one thread, and the kit's BSIM-CMG model.
pub fn spiceinit(osdi: &Path) -> String {
    format!("* rumble-couple worker start-up\nset num_threads=1\nset ng_nomodcheck\nosdi {}\n", osdi.display())
}

fn ngspice_version(config: &PoolConfig) -> Result<String> {
    let output = Command::new(&config.ngspice)
        .arg("-v")
        .output()
        .with_context(|| format!("cannot run '{} -v': is ngspice installed and on PATH?", config.ngspice))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
        .with_context(|| format!("'{} -v' printed no version line", config.ngspice))
}
