//! The job pool: N workers, each with its own run folder and `.spiceinit`, each ngspice run single-threaded.
//! Results come back in the order of the decks given, so output never depends on which run ends first. A run
//! that fails, or a `.meas` that fails, is an error naming its deck; it is never cached. Limits are counts: the
//! pool kills nothing by time, and a crawling run ends by ngspice's own 'timestep too small'.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};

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
    /// Their processor time, user and system, in microseconds.
    pub cpu_micros: AtomicU64,
}

/// One deck as the pool took it: from the cache, or a ngspice run with its own seconds on one thread.
#[derive(Debug, Clone, PartialEq)]
pub struct Spent {
    pub deck: String,
    pub cached: bool,
    /// ngspice's wall time on its one thread, s; zero for a deck from the cache.
    pub seconds: f64,
    /// The processor time (user and system) of that run, s, which a loaded machine does not stretch.
    pub cpu: f64,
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
    /// Processor seconds of the ngspice runs.
    pub fn cpu_seconds(&self) -> f64 {
        self.cpu_micros.load(Ordering::SeqCst) as f64 * 1e-6
    }
}

/// The workers, handed to waiting decks by estimate, largest first, and first come first served among equals.
/// A search that runs its decks one after another would otherwise start its longest deck last, behind shorter
/// decks that arrived first, and run it alone at the end.
pub struct Gate {
    state: Mutex<GateState>,
    turn: Condvar,
}

struct GateState {
    free: Vec<usize>,
    /// Estimate and ticket of every deck waiting.
    waiting: Vec<(u64, u64)>,
    tickets: u64,
}

/// A worker held until dropped.
pub struct Slot<'g> {
    gate: &'g Gate,
    pub worker: usize,
}

impl Gate {
    pub fn new(workers: usize) -> Gate {
        Gate { state: Mutex::new(GateState { free: (0..workers).rev().collect(), waiting: vec![], tickets: 0 }), turn: Condvar::new() }
    }

    /// Waits until a worker is free and no waiting deck has a larger estimate or an equal one from before, and
    /// takes the worker.
    pub fn enter(&self, estimate: u64) -> Slot<'_> {
        let mut state = self.state.lock().expect("gate");
        let ticket = state.tickets;
        state.tickets += 1;
        state.waiting.push((estimate, ticket));
        loop {
            let first = state.waiting.iter().max_by(|a, b| a.0.cmp(&b.0).then(b.1.cmp(&a.1))).copied();
            if first == Some((estimate, ticket)) && !state.free.is_empty() {
                state.waiting.retain(|waiting| waiting.1 != ticket);
                let worker = state.free.pop().expect("a free worker");
                self.turn.notify_all();
                return Slot { gate: self, worker };
            }
            state = self.turn.wait(state).expect("gate");
        }
    }

    /// Decks waiting for a worker.
    pub fn waiting(&self) -> usize {
        self.state.lock().expect("gate").waiting.len()
    }
}

impl Drop for Slot<'_> {
    fn drop(&mut self) {
        let mut state = self.gate.state.lock().expect("gate");
        state.free.push(self.worker);
        self.gate.turn.notify_all();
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
    gate: Gate,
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
        let gate = Gate::new(config.jobs);
        Ok(Pool { config, base, includes: Includes::default(), threads, stats: Stats::default(), printed: Mutex::new(0), runs, made: std::time::Instant::now(), spent: Mutex::new(vec![]), gate })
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

    /// Runs one deck (or takes it from the cache) on the calling thread once the gate gives it a worker, larger
    /// estimates first. Many threads can call this at once, each with its own deck.
    pub fn run_in_turn(&self, deck: &Deck, estimate: u64, what: &str) -> Result<Ran> {
        let ran = self.one(deck, estimate).with_context(|| format!("{what}: 1 of 1 decks failed"))?;
        self.progress(what, 1, 1);
        Ok(ran)
    }

    /// This pool's own folder below build/run.
    pub fn runs_folder(&self) -> &Path {
        &self.runs
    }

    fn try_run_spent(&self, decks: &[Deck], what: &str) -> Vec<Result<Ran>> {
        let done = AtomicUsize::new(0);
        *self.printed.lock().expect("progress") = 0;
        let results: Vec<Result<Ran>> = self.threads.install(|| {
            decks
                .par_iter()
                .map(|deck| {
                    let found = self.one(deck, 0);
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

    fn one(&self, deck: &Deck, estimate: u64) -> Result<Ran> {
        self.stats.decks.fetch_add(1, Ordering::SeqCst);
        let key = self.key(deck)?;
        let folder = self.cache_folder();
        if let Some(measures) = cache::load(&folder, &key, &deck.measures) {
            self.stats.hits.fetch_add(1, Ordering::SeqCst);
            let now = self.since();
            let spent = Spent { deck: deck.name.clone(), cached: true, seconds: 0.0, cpu: 0.0, started: now, ended: now };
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
        let slot = self.gate.enter(estimate);
        let worker = slot.worker;
        let started = self.since();
        let mut cpu = 0.0;
        let simulated = self.simulate(deck, &key, worker, &mut cpu);
        let ended = self.since();
        drop(slot);
        let spent = Spent { deck: deck.name.clone(), cached: false, seconds: ended - started, cpu, started, ended };
        self.stats.run_micros.fetch_add((spent.seconds * 1e6).round() as u64, Ordering::SeqCst);
        self.stats.cpu_micros.fetch_add((cpu * 1e6).round() as u64, Ordering::SeqCst);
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

    fn simulate(&self, deck: &Deck, key: &str, worker: usize, cpu: &mut f64) -> Result<Measures> {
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
        let (output, used) = output_with_cpu(&mut command).with_context(|| format!("cannot run {} for {}", self.config.ngspice, deck.name))?;
        *cpu = used;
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

/// Runs a command to its end as `Command::output` does, with the processor time (user and system) that the
/// process and its own waited children used, s. Behind a launcher this is the launcher's time.
pub fn output_with_cpu(command: &mut Command) -> std::io::Result<(std::process::Output, f64)> {
    use std::io::Read;
    use std::os::unix::process::ExitStatusExt;
    let mut child = command.stdin(std::process::Stdio::null()).stdout(std::process::Stdio::piped()).stderr(std::process::Stdio::piped()).spawn()?;
    let mut stdout = child.stdout.take().expect("a piped stdout");
    let mut stderr = child.stderr.take().expect("a piped stderr");
    let errors = std::thread::spawn(move || {
        let mut text = vec![];
        stderr.read_to_end(&mut text).map(|_| text)
    });
    let mut out = vec![];
    stdout.read_to_end(&mut out)?;
    let err = errors.join().map_err(|_| std::io::Error::other("the stderr reader panicked"))??;

    // Reaped here with its usage, so the Child is never waited on
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data that wait4 fills in
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        // SAFETY: the pid is our own unreaped child, and both pointers are to live locals
        let reaped = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if reaped == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    let cpu = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    Ok((std::process::Output { status: std::process::ExitStatus::from_raw(status), stdout: out, stderr: err }, cpu))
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

#[cfg(test)]
mod tests {
    use super::*;

    /// The order in which decks of these estimates, arriving in this order while the one worker is busy, get it.
    fn turns(estimates: &[u64]) -> Vec<u64> {
        let gate = Gate::new(1);
        let order = Mutex::new(vec![]);
        let busy = gate.enter(u64::MAX);
        std::thread::scope(|scope| {
            for (arrived, estimate) in estimates.iter().enumerate() {
                let (gate, order) = (&gate, &order);
                scope.spawn(move || {
                    let _slot = gate.enter(*estimate);
                    order.lock().unwrap().push(*estimate);
                });
                while gate.waiting() < arrived + 1 {
                    std::thread::yield_now();
                }
            }
            drop(busy);
        });
        order.into_inner().unwrap()
    }

    #[test]
    fn the_gate_gives_the_larger_estimate_the_worker_in_either_order_of_arrival() {
        assert_eq!(turns(&[10, 20]), [20, 10]);
        assert_eq!(turns(&[20, 10]), [20, 10]);
        assert_eq!(turns(&[5, 30, 5, 30, 7]), [30, 30, 7, 5, 5]);
    }

    #[test]
    fn the_gate_hands_out_each_worker_once() {
        let gate = Gate::new(2);
        let (a, b) = (gate.enter(1), gate.enter(1));
        assert_ne!(a.worker, b.worker);
        let worker = a.worker;
        drop(a);
        assert_eq!(gate.enter(0).worker, worker);
    }

    fn run(started: f64, ended: f64) -> Spent {
        Spent { deck: format!("deck at {started}"), cached: false, seconds: ended - started, cpu: ended - started, started, ended }
    }

    #[test]
    fn the_schedule_finds_the_last_deck_and_the_time_it_ran_alone() {
        // Two workers: the last deck starts at 4 and runs alone from 6 to 9
        let spent = [run(1.0, 5.0), run(1.0, 3.0), run(3.0, 6.0), run(4.0, 9.0)];
        let found = schedule(&spent, 2).unwrap();
        assert_eq!((found.runs, found.wall, found.last_started, found.last_ended), (4, 8.0, 3.0, 8.0));
        assert_eq!(found.last_deck, "deck at 4");
        assert!((found.alone - 3.0).abs() < 1e-12 && (found.short - 3.0).abs() < 1e-12, "{found:?}");
        // The same in the other order, and two ending together: nothing alone
        let reversed: Vec<Spent> = spent.iter().rev().cloned().collect();
        assert_eq!(schedule(&reversed, 2).unwrap(), found);
        let together = schedule(&[run(0.0, 2.0), run(1.0, 2.0)], 2).unwrap();
        assert_eq!((together.alone, together.short), (0.0, 0.0));
        // Three workers with two busy at the end: short but never alone
        let spent = [run(0.0, 4.0), run(0.0, 2.0), run(0.0, 4.0)];
        let found = schedule(&spent, 3).unwrap();
        assert_eq!((found.alone, found.short), (0.0, 2.0));
    }

    #[test]
    fn a_busy_child_is_timed_on_the_processor_and_a_sleeping_one_is_not() {
        let (output, busy) = output_with_cpu(Command::new("sh").args(["-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done; echo done"])).unwrap();
        assert!(output.status.success() && String::from_utf8_lossy(&output.stdout).trim() == "done");
        let (output, idle) = output_with_cpu(Command::new("sh").args(["-c", "sleep 0.3; echo late >&2; exit 3"])).unwrap();
        assert_eq!((output.status.code(), String::from_utf8_lossy(&output.stderr).trim()), (Some(3), "late"));
        assert!(busy > 0.05 && idle < 0.05, "busy {busy} s, idle {idle} s");
        assert!(output_with_cpu(&mut Command::new("nokit")).is_err());
    }

    #[test]
    fn a_schedule_of_decks_all_from_the_cache_is_none() {
        let cached = Spent { deck: "hit".into(), cached: true, seconds: 0.0, cpu: 0.0, started: 1.0, ended: 1.0 };
        assert!(schedule(&[cached], 2).is_none());
        assert!(schedule(&[], 2).is_none());
    }
}
