//! Coupled delay of every bus8 line, all modes and counts, on one core, beside ngspice on the same coupled decks.

use std::path::Path;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rumble_couple::bus::{self, Case, NetsFile};
use rumble_couple::characterise;
use rumble_couple::kit::{Corner, Kit, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled_deck::{self, CoupledDeck, LineDrive};
use rumble_couple::prove::speed;
use rumble_couple::wire::{self, Wiring};
use rumble_couple::xtalk::delay::Bus;
use rumble_couple::xtalk::{Mode, nearest, table};

/// Goals of architecture §12.
const GOAL_RATIO: f64 = 1000.0;
const GOAL_SECONDS: f64 = 30.0;

fn main() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = root.join("build/bench/coupled_bus8");
    std::fs::create_dir_all(&folder)?;
    let load = std::fs::read_to_string("/proc/loadavg").context("the load average")?;
    let load = load.split_whitespace().next().context("an empty /proc/loadavg")?.to_string();

    // The bus as `rumble-couple bus` writes it
    let case_path = root.join("tests/cases/bus/bus8.toml");
    let case = Case::read(&case_path)?;
    let layer = wire::fit_layer(&Wiring::from_env()?, &case.layer)?;
    let per_um = layer.bus(case.lines.len(), case.width, case.spacing)?;
    let written = bus::write(&case, &case_path, &per_um, layer.resistance_per_um(case.width)?)?;
    let nets = NetsFile::parse(&written.nets, &case_path)?;
    let library = TimingLibrary::read(&[root.join("liberty/rumble_couple_tt.lib")])?;

    // The calculator: every victim, both edges, quiet and same and opposite at counts 1 to 7
    let started = Instant::now();
    let bus = Bus::new(&library, &nets, &written.spef)?;
    let set_up = started.elapsed().as_secs_f64();
    let victims: Vec<usize> = (0..bus.lines.len()).collect();
    let counts: Vec<usize> = (1..bus.lines.len()).collect();
    let rows = table::rows(&bus, &victims, &counts, false)?;
    let calculator = started.elapsed().as_secs_f64();
    let transients: usize = rows.iter().map(|row| row.runs).sum();
    let glitches = rows.iter().filter(|row| row.glitch.is_some()).count();

    // ngspice with the kit's cells on single-copy coupled decks of line4, one thread, empty cache
    let kit = Kit::from_env()?;
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&kit, &folder, Corner::Tt, &cells)?;
    let setups = prepared.setups()?;
    let victim = 4;
    let couplings: Vec<f64> = (0..case.lines.len()).map(|line| bus.couplings_to(victim)[line]).collect();
    let mut samples = vec![];
    for (mode, count) in [(Mode::Quiet, 0), (Mode::Same, 1), (Mode::Opposite, 1), (Mode::Opposite, 7)] {
        let aggressors = if count == 0 { vec![] } else { nearest(victim, &couplings, count)? };
        let others: Vec<LineDrive> = (0..case.lines.len())
            .map(|line| match mode {
                Mode::Same if aggressors.contains(&line) => LineDrive::Switch { line_rises: true },
                Mode::Opposite if aggressors.contains(&line) => LineDrive::Switch { line_rises: false },
                _ => LineDrive::Held { line_high: false },
            })
            .collect();
        let expected = coupled_deck::expected(&bus, victim, true, &others);
        samples.push(CoupledDeck { case: &case, victim, victim_rises: true, others, taus: vec![0.0], grounded: false, expected });
    }
    let decks = samples.iter().map(|sample| coupled_deck::deck(sample, &setups, std::slice::from_ref(&layer))).collect::<Result<Vec<_>>>()?;
    let spice_seconds = speed::pool_seconds(&decks, &folder.join("ngspice"), kit.osdi_file()?, "ngspice")?;
    let per_transient = spice_seconds / decks.len() as f64;
    let ngspice = per_transient * transients as f64;
    if !(calculator > 0.0 && ngspice > 0.0) {
        bail!("a time of {calculator} s against {ngspice} s");
    }
    let ratio = ngspice / calculator;

    println!("rows = {}", rows.len());
    println!("glitch_rows = {glitches}");
    println!("transients = {transients}");
    println!("calculator_seconds = {calculator:.2}");
    println!("ngspice_seconds_per_transient = {per_transient:.2}");
    println!("ngspice_seconds = {ngspice:.0}");
    println!("ratio = {ratio:.0}");

    let commit = rumble_couple::git::COMMIT_FULL;
    let cores = std::thread::available_parallelism().map(|n| n.get()).context("the count of cores")?;
    let report = format!(
        "# Coupled-delay speed on bus8\n\n\
         Written by `cargo bench --bench coupled_bus8` (benches/coupled_bus8.rs) at commit {commit}, on a machine of {cores} cores \
         whose load average was {load} when the bench started. Every run is on one core.\n\n\
         | figure | value | goal (architecture §12) |\n| --- | ---: | ---: |\n\
         | calculator, every line of bus8, both edges, quiet and same and opposite at counts 1 to 7 | {calculator:.1} s | {GOAL_SECONDS} s |\n\
         | of which reading the bus and its release-1 grounded figures | {set_up:.2} s | |\n\
         | coupled transients | {transients} | |\n\
         | ngspice with the kit's cells, one single-copy coupled deck | {per_transient:.1} s | |\n\
         | ngspice for the same transients | {ngspice:.0} s | |\n\
         | ratio | {ratio:.0} | {GOAL_RATIO} |\n\n\
         The calculator runs {} rows ({glitches} of them opposite rows whose glitch crosses the threshold on the settled victim, \
         with no bounded delay), each same and opposite row a τ search of a grid of 13 and 10 rounds of bisection, and up to 4 more at a jump. ngspice runs \
         the coupled-delay proof's deck (decks/coupled.sp) with one copy of the whole bus, the kit cells driving every line's \
         ladder with its couplings, for line4 rising at τ = 0: quiet, same and opposite with one aggressor, and opposite with \
         seven. Its time a transient is the mean of these {} decks, each on one thread with an empty cache, and the ngspice row \
         is that mean times the calculator's count of transients.\n",
        rows.len(),
        decks.len(),
    );
    let out = root.join("build/reports");
    std::fs::create_dir_all(&out)?;
    std::fs::write(out.join("coupled-speed.md"), report)?;
    Ok(())
}
