//! The glitch proof: the calculator's largest glitch on a held victim against ngspice's own offset search.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::coupled::{RowDeck, schedule_line};
use super::coupled_deck::Expected;
use super::glitch_deck::{self, GlitchDeck};
use crate::bus::Case;
use crate::characterise::CellSetup;
use crate::liberty::model::TimingLibrary;
use crate::spice::{Pool, Schedule};
use crate::wire::FittedLayer;
use crate::xtalk::delay::Bus;
use crate::xtalk::glitch::{self, PinPeak, Row};
use crate::xtalk::nearest;
use crate::xtalk::search::{self, Batch, Extreme, Plan};

/// ngspice's own search over the offset that moves every aggressor but the nearest: a grid of 7 copies in one
/// deck, then 4 copies around its largest in another. An end must beat the inner points by 0.1 mV to widen the
/// grid, as in the calculator's search.
pub const NGSPICE_SEARCH: Plan = Plan { grid: 7, rounds: 1, per_round: 4, widenings: 2, flat: 1e-4, jump_rounds: 0 };
/// Decks the proof may run.
pub const DECK_LIMIT: usize = 200;
/// The worst absolute error the proof allows, V.
pub const BOUND: f64 = 0.020;

pub use super::cases::{ProofCase, written};

/// The proof's cases with their buses, read from `file` and the bus folder beside it.
pub fn read_cases(file: &Path, buses: &Path) -> Result<Vec<(ProofCase, Case, PathBuf)>> {
    super::cases::read_cases(file, buses, "glitch")
}

/// ngspice's largest glitch of one row and how it was found.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    /// The worst pin at the largest, with its peak (V from the rail) and time.
    pub worst: PinPeak,
    /// Each aggressor's offset there, nearest first, s.
    pub offsets: Vec<f64>,
    /// The offsets that put every lone peak on the nearest's at the worst pin of their sum.
    pub first: Vec<f64>,
    /// ngspice's glitch at the calculator's own offsets, run beside the lone copies and never searched from; none
    /// for one aggressor.
    pub at_ours: Option<f64>,
    pub batches: Vec<Batch>,
}

/// One row of the proof: a victim, polarity and count, with both largest glitches.
#[derive(Debug, Clone)]
pub struct Compared {
    pub bus: String,
    pub calculator: Row,
    pub ngspice: Found,
    pub decks: Vec<RowDeck>,
}

impl Compared {
    /// The calculator's largest less ngspice's, V.
    pub fn error(&self) -> f64 {
        self.calculator.worst.peak - self.ngspice.worst.peak
    }

    pub fn copies(&self) -> usize {
        self.decks.iter().map(|deck| deck.copies).sum()
    }
}

/// The row of the largest absolute error, and that error (V); none to judge fails.
pub fn worst(rows: &[Compared]) -> Result<(usize, f64)> {
    let mut found: Option<(usize, f64)> = None;
    for (index, row) in rows.iter().enumerate() {
        let error = row.error();
        if !error.is_finite() {
            bail!("bus {} {} {} {}: an error that is no number", row.bus, row.calculator.net, row.calculator.polarity.name(), row.calculator.count());
        }
        if found.is_none_or(|(_, largest)| error.abs() > largest) {
            found = Some((index, error.abs()));
        }
    }
    found.context("no glitch row to judge")
}

/// The pin whose lone peaks add up highest, and the offsets that put each lone peak there on the nearest's.
pub fn aligned(alone: &[Vec<PinPeak>], what: &str) -> Result<(usize, Vec<f64>)> {
    let first = alone.first().with_context(|| format!("{what}: no lone copy"))?;
    if let Some(k) = alone.iter().position(|copy| copy.iter().map(|pin| &pin.pin).ne(first.iter().map(|pin| &pin.pin))) {
        bail!("{what}: lone copy {k} reads other pins than copy 0");
    }
    let summed: Vec<PinPeak> = (0..first.len()).map(|at| PinPeak { pin: first[at].pin.clone(), peak: alone.iter().map(|copy| copy[at].peak).sum(), time: first[at].time }).collect();
    let worst = glitch::worst_pin(&summed).with_context(|| what.to_string())?;
    let pin = summed.iter().position(|pin| pin.pin == worst.pin).expect("the worst pin is one of the pins");
    Ok((pin, alone.iter().map(|copy| first[pin].time - copy[pin].time).collect()))
}

/// What runs one deck: its stage, its copies' offsets, and the copies still to come in later decks of the row.
pub type DeckRunner<'a> = dyn FnMut(&str, &[Vec<Option<f64>>], usize) -> Result<Vec<Vec<PinPeak>>> + 'a;

/// ngspice's search of one row, as `run` runs its decks: every aggressor alone in one deck (with one copy more
/// at `ours`, the calculator's offsets, where there are two aggressors or more), then a grid over the offset that
/// moves every aggressor but the nearest from its aligned place, and 4 copies around the grid's largest. `slews`
/// gives each aggressor's slew, s, and the grid spans WINDOW of the slowest moved one.
pub fn search(run: &mut DeckRunner, slews: &[f64], ours: &[f64], what: &str) -> Result<Found> {
    let count = slews.len();
    if count == 0 || ours.len() != count || slews.iter().any(|slew| !(slew.is_finite() && *slew > 0.0)) {
        bail!("{what}: {count} aggressors with slews {slews:?} and our offsets {ours:?}");
    }
    let searched = if count == 1 { 0 } else { NGSPICE_SEARCH.grid + NGSPICE_SEARCH.per_round };

    // Each aggressor alone, then the calculator's own offsets
    let mut copies: Vec<Vec<Option<f64>>> = (0..count).map(|k| (0..count).map(|j| (j == k).then_some(0.0)).collect()).collect();
    if count > 1 {
        copies.push(ours.iter().copied().map(Some).collect());
    }
    let mut shots = run("alone", &copies, searched)?;
    if shots.len() != copies.len() {
        bail!("{what}: {} copies read for {}", shots.len(), copies.len());
    }
    let at_ours = if count > 1 { Some(glitch::worst_pin(&shots.pop().expect("our copy"))?.peak) } else { None };
    let alone = shots;

    // One aggressor: the victim is held, so its offset only moves the glitch in time
    if count == 1 {
        let worst = glitch::worst_pin(&alone[0])?.clone();
        return Ok(Found { worst, offsets: vec![0.0], first: vec![0.0], at_ours, batches: vec![] });
    }

    // The grid and its widenings, then one round, each a deck
    let (_, first) = aligned(&alone, what)?;
    let half = 0.5 * glitch::WINDOW * slews[1..].iter().copied().fold(0.0, f64::max);
    let offsets = |shift: f64| -> Vec<f64> { first.iter().enumerate().map(|(k, at)| if k == 0 { 0.0 } else { at + shift }).collect() };
    let mut seen: Vec<(f64, PinPeak)> = vec![];
    let mut evaluate = |shifts: &[f64]| -> Result<Vec<f64>> {
        let copies: Vec<Vec<Option<f64>>> = shifts.iter().map(|shift| offsets(*shift).into_iter().map(Some).collect()).collect();
        let stage = if seen.is_empty() { "grid" } else { "search" };
        let later = if seen.is_empty() { NGSPICE_SEARCH.per_round } else { 0 };
        let shots = run(stage, &copies, later)?;
        if shots.len() != shifts.len() {
            bail!("{what}: {} copies read for {}", shots.len(), shifts.len());
        }
        let mut values = vec![];
        for (shift, shot) in shifts.iter().zip(&shots) {
            let worst = glitch::worst_pin(shot)?.clone();
            values.push(worst.peak);
            seen.push((*shift, worst));
        }
        Ok(values)
    };
    let found = search::extreme(&mut evaluate, (-half, half), NGSPICE_SEARCH, Extreme::Largest, &format!("{what}: ngspice's offset search"))?;
    let worst = seen.iter().find(|(shift, _)| *shift == found.tau).map(|(_, worst)| worst.clone()).context("the search's largest")?;
    Ok(Found { worst, offsets: offsets(found.tau), first, at_ours, batches: found.batches })
}

/// Everything one case needs: the bus as written, the calculator's reading of it, and the case's couplings.
struct Prepared<'a> {
    proof: &'a ProofCase,
    case: &'a Case,
    bus: Bus<'a>,
    /// Each line's coupling to the victim from the case's own capacitances, F.
    couplings: Vec<f64>,
}

/// ngspice's row, each deck waiting behind decks of a larger estimate.
fn ngspice_row(one: &Prepared, row: &Row, setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<(Found, Vec<RowDeck>)> {
    let (case, victim, polarity) = (one.case, one.proof.victim, row.polarity);
    let aggressors = nearest(victim, &one.couplings, row.count())?;
    let names: Vec<String> = aggressors.iter().map(|line| format!("line{line}")).collect();
    let ours: Vec<f64> = row.aggressors.iter().map(|(_, offset, _)| *offset).collect();
    let calculator: Vec<&str> = row.aggressors.iter().map(|(name, _, _)| name.as_str()).collect();
    if calculator != names.iter().map(String::as_str).collect::<Vec<_>>() {
        bail!("bus {} line{victim} {}: the calculator's aggressors {calculator:?} are not the case's nearest {names:?}", case.name, polarity.name());
    }
    let expected: Vec<Expected> = glitch_deck::expected(&one.bus, polarity, &aggressors);
    let slews: Vec<f64> = aggressors.iter().map(|line| expected[*line].slew).collect();
    let mut decks = vec![];
    let mut run = |stage: &str, copies: &[Vec<Option<f64>>], waiting: usize| -> Result<Vec<Vec<PinPeak>>> {
        let deck = GlitchDeck { case, victim, polarity, aggressors: aggressors.clone(), copies: copies.to_vec(), expected: expected.clone() };
        let measured = glitch_deck::run_in_turn(&deck, waiting, setups, layers, pool)?;
        decks.push(RowDeck { stage: stage.into(), copies: copies.len(), stop: measured.stop, step: measured.step, spent: measured.spent });
        Ok(measured.copies)
    };
    let what = format!("bus {} line{victim} {} with {} aggressors", case.name, polarity.name(), aggressors.len());
    let found = search(&mut run, &slews, &ours, &what)?;

    // Each search deck named by its batch
    let searched: Vec<&mut RowDeck> = decks.iter_mut().filter(|deck| deck.stage != "alone").collect();
    if searched.len() != found.batches.len() {
        bail!("{what}: {} search decks for {} batches", searched.len(), found.batches.len());
    }
    for (deck, batch) in searched.into_iter().zip(&found.batches) {
        deck.stage = batch.stage.name();
    }
    Ok((found, decks))
}

/// The proof of every case: the calculator's rows, then ngspice's, each row's search on a thread of its own so
/// that the pool's workers stay busy.
pub fn prove(cases: &[(ProofCase, Case, PathBuf)], library: &TimingLibrary, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool) -> Result<Vec<Compared>> {
    let mut read = vec![];
    for (_, case, source) in cases {
        read.push(written(case, source, layers).with_context(|| format!("bus {}", case.name))?);
    }
    let mut prepared = vec![];
    for ((proof, case, _), (nets, spef, couplings)) in cases.iter().zip(&read) {
        let bus = Bus::new(library, nets, spef).with_context(|| format!("bus {}", case.name))?;
        prepared.push(Prepared { proof, case, bus, couplings: couplings[proof.victim].clone() });
    }
    let mut rows: Vec<(usize, Row)> = vec![];
    for (index, one) in prepared.iter().enumerate() {
        let found = glitch::rows(&one.bus, &[one.proof.victim], &one.proof.counts, false).with_context(|| format!("bus {}", one.case.name))?;
        rows.extend(found.into_iter().map(|row| (index, row)));
    }

    let results: Vec<Result<(Found, Vec<RowDeck>)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = rows.iter().map(|(index, row)| scope.spawn(|| ngspice_row(&prepared[*index], row, setups, layers, pool))).collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a search thread panicked")))).collect()
    });
    let mut compared = vec![];
    for ((index, row), result) in rows.into_iter().zip(results) {
        let one = &prepared[index];
        let (ngspice, decks) = result.with_context(|| format!("bus {} {} {} {}", one.case.name, row.net, row.polarity.name(), row.count()))?;
        compared.push(Compared { bus: one.case.name.clone(), calculator: row, ngspice, decks });
    }
    let total: usize = compared.iter().map(|row| row.decks.len()).sum();
    if total > DECK_LIMIT {
        bail!("the glitch proof ran {total} decks, over its {DECK_LIMIT}");
    }
    Ok(compared)
}

fn mv(value: f64) -> String {
    format!("{:.2}", value * 1e3)
}

/// Rounded before it is printed, so that an offset a rounding below zero reads 0.0 and not -0.0.
fn ps(value: f64) -> String {
    format!("{:.1}", (value * 1e13).round() / 10.0 + 0.0)
}

fn offsets(values: &[f64]) -> String {
    values.iter().map(|value| ps(*value)).collect::<Vec<_>>().join(" ")
}

pub fn csv(rows: &[Compared]) -> String {
    let mut text = String::from("bus,net,polarity,count,aggressors,ngspice_mv,ngspice_pin,ngspice_offsets_ps,ngspice_at_our_offsets_mv,calculator_mv,calculator_pin,calculator_offsets_ps,error_mv,decks,copies\n");
    for row in rows {
        let calculator = &row.calculator;
        let ours: Vec<f64> = calculator.aggressors.iter().map(|(_, offset, _)| *offset).collect();
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{},{},{},{},{},{}",
            row.bus,
            calculator.net,
            calculator.polarity.name(),
            calculator.count(),
            calculator.aggressors.iter().map(|(name, _, _)| name.as_str()).collect::<Vec<_>>().join(" "),
            mv(row.ngspice.worst.peak),
            row.ngspice.worst.pin,
            offsets(&row.ngspice.offsets),
            row.ngspice.at_ours.map(mv).unwrap_or_default(),
            mv(calculator.worst.peak),
            calculator.worst.pin,
            offsets(&ours),
            mv(row.error()),
            row.decks.len(),
            row.copies()
        );
    }
    text
}

/// The table of the report, one row per bus, polarity and count.
pub fn table(rows: &[Compared]) -> String {
    let mut text = String::from(
        "| bus | victim | polarity | count | ngspice mV | ngspice offsets ps | ngspice at our offsets mV | ours mV | our offsets ps | error mV | decks | copies |\n\
         | --- | --- | --- | ---: | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: |\n",
    );
    for row in rows {
        let calculator = &row.calculator;
        let ours: Vec<f64> = calculator.aggressors.iter().map(|(_, offset, _)| *offset).collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            row.bus,
            calculator.net,
            calculator.polarity.name(),
            calculator.count(),
            mv(row.ngspice.worst.peak),
            offsets(&row.ngspice.offsets),
            row.ngspice.at_ours.map(mv).unwrap_or_else(|| "-".into()),
            mv(calculator.worst.peak),
            offsets(&ours),
            mv(row.error()),
            row.decks.len(),
            row.copies()
        );
    }
    text
}

/// The cost of the proof's decks by stage.
fn stage_table(rows: &[Compared]) -> String {
    let mut stages: Vec<(String, usize, usize, f64, f64)> = vec![];
    for deck in rows.iter().flat_map(|row| &row.decks) {
        let at = match stages.iter().position(|stage| stage.0 == deck.stage) {
            Some(at) => at,
            None => {
                stages.push((deck.stage.clone(), 0, 0, 0.0, 0.0));
                stages.len() - 1
            }
        };
        let stage = &mut stages[at];
        stage.1 += 1;
        stage.2 += deck.copies;
        stage.3 += deck.spent.seconds;
        stage.4 += deck.spent.cpu;
    }
    let mut text = String::from("| stage | decks | copies | core-seconds | CPU s |\n| --- | ---: | ---: | ---: | ---: |\n");
    for (stage, decks, copies, seconds, cpu) in &stages {
        let _ = writeln!(text, "| {stage} | {decks} | {copies} | {seconds:.1} | {cpu:.1} |");
    }
    let decks: usize = rows.iter().map(|row| row.decks.len()).sum();
    let copies: usize = rows.iter().map(Compared::copies).sum();
    let seconds: f64 = rows.iter().flat_map(|row| &row.decks).map(|deck| deck.spent.seconds).sum();
    let cpu: f64 = rows.iter().flat_map(|row| &row.decks).map(|deck| deck.spent.cpu).sum();
    let _ = writeln!(text, "| all | {decks} | {copies} | {seconds:.1} | {cpu:.1} |");
    text
}

/// The report: the design, the figure, the table, then what the decks cost beside the coupled-delay proof's.
pub fn report(rows: &[Compared], run: &str, budget: &str, coupled: &str, schedule: Option<&Schedule>) -> Result<String> {
    report_with_shares(rows, run, budget, coupled, schedule, None)
}

/// The report with the budget's shares ahead of the cost.
pub fn report_with_shares(rows: &[Compared], run: &str, budget: &str, coupled: &str, schedule: Option<&Schedule>, shares: Option<&super::shares::Shares>) -> Result<String> {
    let (at, error) = worst(rows)?;
    let row = &rows[at];
    let mut text = String::from("# Glitch proof\n\n");
    let _ = writeln!(text, "Written by the glitch proof (src/prove/glitch.rs), run as {run}.\n");
    text.push_str(
        "Each case of tests/cases/glitch/cases.toml names a bus of tests/cases/bus/, a victim line and aggressor counts,\n\
         nearest first. The victim is held at a rail, high against falling aggressors (a dip) and low against rising\n\
         ones (a bump), and every other line rests at the victim's level. The calculator reads the SPEF, Verilog and\n\
         nets file that `rumble-couple bus` writes (bus2_pf's SPEF in pF) and gives the largest glitch of its own\n\
         search: each aggressor alone, the lone peaks aligned at the worst receiver pin, then coordinate passes over\n\
         every aggressor's offset. ngspice runs the kit cells on every line's ladder with each coupling between its two\n\
         lines, built from the bus description, the victim's input held at the rail that holds its line there. Its own\n\
         search runs every aggressor alone in one deck, one copy each, and shifts each so that its peak at the worst pin\n\
         of their sum falls on the nearest aggressor's. A grid of 7 copies in one deck then moves every aggressor but the\n\
         nearest together against it, over 4 slews of the slowest of them, and 4 copies split the grid's steps on\n\
         either side of its largest in one more deck. A largest at the grid's edge widens the grid by its own width, at\n\
         most twice, or fails the proof. With one aggressor the lone copy is the row, because an offset only moves its\n\
         glitch in time. A peak is the largest distance of a receiver pin from the rail over the copy's window, and the\n\
         row's figure is its worst pin. The lone deck carries one more copy at the calculator's own offsets, which\n\
         ngspice never searches from; it shows how much of an error is the calculator's search and how much its\n\
         waveforms. Where ngspice gives more at our offsets than at its own largest, its one-offset search has\n\
         fallen short of the calculator's, and the error is that much larger than the calculator's own.\n\n",
    );
    let _ = writeln!(text, "The calculator's largest glitch is held to ngspice's own largest within {:.0} mV.\n", BOUND * 1e3);
    let _ = writeln!(text, "| figure | value | where |\n| --- | ---: | --- |");
    let _ = writeln!(text, "| glitch_error_mv | {:.2} | {} {} {} with {} |", error * 1e3, row.bus, row.calculator.net, row.calculator.polarity.name(), row.calculator.count());
    let name = |row: &Compared| format!("{} {} {} with {}", row.bus, row.calculator.net, row.calculator.polarity.name(), row.calculator.count());
    let searched: Vec<(&Compared, f64)> = rows.iter().filter_map(|row| row.ngspice.at_ours.map(|at| (row, at))).collect();
    let same_offsets = searched.iter().max_by(|a, b| (a.0.calculator.worst.peak - a.1).abs().total_cmp(&(b.0.calculator.worst.peak - b.1).abs()));
    if let Some((row, at)) = same_offsets {
        let _ = writeln!(text, "| ours less ngspice at our offsets, largest in size (not gated) | {} | {} |", mv(row.calculator.worst.peak - at), name(row));
    }
    let short = searched.iter().max_by(|a, b| (a.1 - a.0.ngspice.worst.peak).total_cmp(&(b.1 - b.0.ngspice.worst.peak)));
    if let Some((row, at)) = short {
        let _ = writeln!(text, "| ngspice at our offsets less its own largest, most (not gated) | {} | {} |", mv(at - row.ngspice.worst.peak), name(row));
    }
    let missing: Vec<String> = rows.iter().filter(|row| row.error().abs() > BOUND).map(|row| format!("{} {} {} with {} ({} mV)", row.bus, row.calculator.net, row.calculator.polarity.name(), row.calculator.count(), mv(row.error()))).collect();
    if missing.is_empty() {
        let _ = writeln!(text, "\nEvery one of the {} rows lies within the bound.\n", rows.len());
    } else {
        let _ = writeln!(text, "\n{} of the {} rows miss the bound: {}.\n", missing.len(), rows.len(), missing.join(", "));
    }
    text.push_str("Offsets are each aggressor's input threshold crossing, nearest first, from the nearest's. The error is ours less ngspice's.\n\n");
    text.push_str(&table(rows));
    if let Some(shares) = shares {
        text.push('\n');
        text.push_str(&shares.section());
    }
    text.push_str("\n## Cost\n\n");
    let _ = writeln!(text, "{budget}\n");
    let _ = writeln!(text, "{}\n", schedule_line(schedule));
    text.push_str(&stage_table(rows));
    let _ = writeln!(text, "\n{coupled}");
    Ok(text)
}

/// What the coupled-delay proof's report in the same reports folder says it ran: decks, core-seconds, CPU
/// seconds and seconds in all, from its run line.
#[derive(Debug, Clone, PartialEq)]
pub struct CoupledRun {
    pub line: String,
    pub decks: usize,
    pub core_seconds: f64,
    pub cpu_seconds: f64,
    pub seconds: f64,
}

/// The number written just before `words` in `line`.
fn before(line: &str, words: &str) -> Option<f64> {
    let head = &line[..line.find(words)?];
    head.trim_end().rsplit([' ', '(']).next()?.parse().ok()
}

/// The coupled-delay proof's run from its report in `reports`; none where it is not there or names another
/// commit than `commit`. Signoff runs both benches side by side on one build folder, so a report left there by
/// an earlier build must not be taken for this run's. A report whose run line cannot be read is an error.
pub fn coupled_run(reports: &Path, commit: &str) -> Result<Option<CoupledRun>> {
    let file = reports.join("coupled-delay-proof.md");
    let Ok(text) = std::fs::read_to_string(&file) else { return Ok(None) };
    let (index, line) = text.lines().enumerate().find(|(_, line)| line.starts_with("Written by the coupled-delay proof")).with_context(|| format!("{}: no run line", file.display()))?;
    let place = || format!("{}:{}: the run line", file.display(), index + 1);
    let line = line.trim_start_matches("Written by the coupled-delay proof (src/prove/coupled.rs), ").trim_end_matches('.').to_string();
    if !line.contains(&format!(" at commit {commit}, ")) {
        return Ok(None);
    }
    Ok(Some(CoupledRun {
        decks: before(&line, " decks,").with_context(place)? as usize,
        core_seconds: before(&line, " core-seconds").with_context(place)?,
        cpu_seconds: before(&line, " CPU seconds").with_context(place)?,
        seconds: before(&line, " s in all").with_context(place)?,
        line,
    }))
}

/// The two coupled proofs together against architecture §12, or a sentence saying the coupled-delay proof was
/// not in this run. `own` is this proof's decks, core-seconds, CPU seconds and seconds in all.
pub fn both_proofs(coupled: Option<&CoupledRun>, own: (usize, f64, f64, f64), limit: f64) -> String {
    let Some(run) = coupled else {
        return "The coupled-delay proof was not in this run, so its decks and core-seconds are not beside these.".into();
    };
    let (decks, core, cpu, seconds) = own;
    format!(
        "The coupled-delay proof ran in the same build folder, {}. Its {} decks and {:.1} core-seconds ({:.1} CPU seconds) lie against the same {DECK_LIMIT} decks and {limit:.0} core-seconds that architecture §12 gives each coupled proof. Together the two ran {} decks and {:.1} core-seconds ({:.1} CPU seconds) of ngspice in {:.1} s, against {} decks, {:.0} core-seconds and 6 minutes on 8 cores.",
        run.line,
        run.decks,
        run.core_seconds,
        run.cpu_seconds,
        run.decks + decks,
        run.core_seconds + core,
        run.cpu_seconds + cpu,
        run.seconds + seconds,
        2 * DECK_LIMIT,
        2.0 * limit
    )
}

/// The row at the worst glitch error, then each other bus's worst, searched again on the whole coupled network
/// at the fixed step.
pub fn against_exact(cases: &[(ProofCase, Case, PathBuf)], library: &TimingLibrary, layers: &[FittedLayer], rows: &[Compared]) -> Result<Vec<super::coupled::AgainstExact>> {
    let (at, _) = worst(rows)?;
    let mut picked = vec![at];
    for (_, case, _) in cases {
        let on_bus: Vec<usize> = (0..rows.len()).filter(|index| rows[*index].bus == case.name).collect();
        let largest = on_bus.iter().copied().max_by(|a, b| rows[*a].error().abs().total_cmp(&rows[*b].error().abs()));
        if let Some(index) = largest
            && !picked.contains(&index)
        {
            picked.push(index);
        }
    }
    let mut found = vec![];
    for index in picked {
        let row = &rows[index];
        let (proof, case, source) = cases.iter().find(|(_, case, _)| case.name == row.bus).with_context(|| format!("no case of bus {}", row.bus))?;
        let (nets, spef, _) = written(case, source, layers)?;
        let mut bus = Bus::new(library, &nets, &spef).with_context(|| format!("bus {}", case.name))?;
        bus.exact = true;
        let exact = glitch::row(&bus, proof.victim, row.calculator.polarity, row.calculator.count())?;
        let name = format!("{} {} {} with {}", row.bus, row.calculator.net, row.calculator.polarity.name(), row.calculator.count());
        let figure = if found.is_empty() { "glitch, worst row" } else { "glitch, the bus's worst row" };
        found.push(super::coupled::AgainstExact { figure: figure.into(), row: name, reduced: row.calculator.worst.peak, exact: exact.worst.peak });
    }
    Ok(found)
}
