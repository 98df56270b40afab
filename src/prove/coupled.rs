//! The coupled-delay proof: the calculator's quiet, same and opposite extremes against ngspice's own τ search.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::bound::ratio;
use super::coupled_deck::{self, CopyTimes, CoupledDeck, LineDrive};
use crate::bus::{self, Case};
use crate::characterise::CellSetup;
use crate::liberty::model::TimingLibrary;
use crate::spice::{Pool, Schedule, Spent};
use crate::wire::FittedLayer;
use crate::xtalk::delay::{self, Bus, Row};
use crate::xtalk::search::{self, Batch, Extreme, Plan, Stage};
use crate::xtalk::{Mode, nearest};

/// ngspice's own search: a grid of 7 copies in one deck, then five rounds of 4 copies around the extreme, each
/// round a deck of its own.
pub const NGSPICE_SEARCH: Plan = Plan { grid: 7, rounds: 5, per_round: 4, widenings: 2, flat: 1e-15, jump_rounds: 0 };
/// Rounds after the last of NGSPICE_SEARCH while the extreme lies at a jump. There the error is the distance to
/// the jump, which a round divides by 5, where a smooth extreme's error falls with the square of its spacing.
pub const JUMP_ROUNDS: usize = 2;
/// Decks the proof may run.
pub const DECK_LIMIT: usize = 200;

pub use super::cases::{ProofCase, written};

/// The proof's cases with their buses, read from `file` and the bus folder beside it.
pub fn read_cases(file: &Path, buses: &Path) -> Result<Vec<(ProofCase, Case, PathBuf)>> {
    super::cases::read_cases(file, buses, "coupled-delay")
}

/// ngspice's figure of one row: its extreme over τ, or the late glitch across the threshold.
#[derive(Debug, Clone, PartialEq)]
pub enum Found {
    Delay { tau: Option<f64>, delay: f64 },
    Glitch { tau: f64, crossing: f64 },
}

/// One row of the proof: the calculator's and ngspice's figures of one victim, edge, mode and count.
#[derive(Debug, Clone)]
pub struct Compared {
    pub bus: String,
    pub net: String,
    pub rising: bool,
    pub mode: Mode,
    pub count: usize,
    pub calculator: Row,
    pub ngspice: Found,
    /// ngspice's grounded delay of the victim, s.
    pub ngspice_grounded: f64,
    pub decks: usize,
    /// Delay and Δd each over max(5 %, 2 ps) and max(5 % of ngspice's Δd, 2 ps); None where both see the glitch.
    pub delay_ratio: Option<f64>,
    pub delta_ratio: Option<f64>,
    /// The victim's driver arc as an `xtalk:` key.
    pub key: String,
    /// The `xtalk:` row of the pending list that holds this row out of the gated figures.
    pub held: Option<String>,
}

/// A class of rows that misses, as an `xtalk:` row of the pending list names it: the same-direction rows at one
/// aggressor count of a victim whose driver arc it names, such as `xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-2`.
#[derive(Debug, Clone, PartialEq)]
pub struct Hold {
    pub key: String,
    pub line: usize,
}

/// The `xtalk:` rows of a pending list.
pub fn read_holds(pending: &Path) -> Result<Vec<Hold>> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("cannot read the pending list {}", pending.display()))?;
    let mut holds = vec![];
    for (index, line) in text.lines().enumerate() {
        let Some(key) = line.split_whitespace().next().filter(|key| key.starts_with("xtalk:")) else { continue };
        if line.split_whitespace().nth(1).is_none() {
            bail!("{}:{}: the row {key} gives no reason", pending.display(), index + 1);
        }
        holds.push(Hold { key: key.to_string(), line: index + 1 });
    }
    Ok(holds)
}

/// A victim's driver arc as an `xtalk:` key.
pub fn victim_key(case: &Case, victim: usize) -> Result<String> {
    let line = &case.lines[victim];
    let cell = crate::kit::catalogue::find(&line.driver.cell)?;
    let state = bus::side_state(cell, &line.driver.pin, line.driver.when.as_deref())?;
    let side: Vec<String> = state.held.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
    let side = if side.is_empty() { String::new() } else { format!("/{}", side.join(",")) };
    Ok(format!("xtalk:{}/{}-{}{side}", cell.name, line.driver.pin, cell.output))
}

/// Holds each row that a hold names, and fails where a hold names no row or holds none that misses.
pub fn apply_holds(rows: &mut [Compared], holds: &[Hold], pending: &str) -> Result<()> {
    for hold in holds {
        let mut held = 0;
        let mut missing = 0;
        for row in rows.iter_mut() {
            if row.mode == Mode::Same && format!("{}/same-{}", row.key, row.count) == hold.key {
                row.held = Some(hold.key.clone());
                held += 1;
                if row.delay_ratio.is_some_and(|ratio| ratio > 1.0) || row.delta_ratio.is_some_and(|ratio| ratio > 1.0) {
                    missing += 1;
                }
            }
        }
        if held == 0 {
            bail!("{pending}:{}: the row {} holds no row of the coupled-delay proof", hold.line, hold.key);
        }
        if missing == 0 {
            bail!("{pending}:{}: the row {} stands idle: every row it holds is within its bound", hold.line, hold.key);
        }
    }
    Ok(())
}

/// The latest receiver pin of a copy.
fn latest(times: &CopyTimes) -> f64 {
    times.latest
}

/// The aggressor lines of a mode, with the edge of the case's line transitions: the victim's own edge for
/// same, the other for opposite.
fn others(case: &Case, rises: bool, switching: &[usize], mode: Mode) -> Vec<LineDrive> {
    (0..case.lines.len())
        .map(|line| match mode {
            Mode::Same if switching.contains(&line) => LineDrive::Switch { line_rises: rises },
            Mode::Opposite if switching.contains(&line) => LineDrive::Switch { line_rises: !rises },
            _ => LineDrive::Held { line_high: !rises },
        })
        .collect()
}

/// Everything one case needs: the bus as written, the calculator's reading of it, and the case's couplings.
pub struct Prepared<'a> {
    pub proof: &'a ProofCase,
    pub case: &'a Case,
    pub bus: Bus<'a>,
    /// Each line's coupling to the victim from the case's own capacitances, F.
    pub couplings: Vec<f64>,
}

/// The calculator's rows of one case: quiet, then same and opposite at each count, both edges.
pub fn calculator_rows(bus: &Bus, proof: &ProofCase) -> Result<Vec<Row>> {
    let mut rows = vec![];
    for rises in [true, false] {
        rows.push(delay::row(bus, proof.victim, rises, Mode::Quiet, 0)?);
        for count in &proof.counts {
            for mode in [Mode::Same, Mode::Opposite] {
                rows.push(delay::row(bus, proof.victim, rises, mode, *count)?);
            }
        }
    }
    Ok(rows)
}

/// One deck of a row: what it was for, its copies and span, and what it cost.
#[derive(Debug, Clone, PartialEq)]
pub struct RowDeck {
    /// grounded, quiet, settled, or the search's batch (grid, widening k, round k).
    pub stage: String,
    pub copies: usize,
    /// The `.tran` stop and largest step, s.
    pub stop: f64,
    pub step: f64,
    pub spent: Spent,
}

/// The ngspice work of one row, or of the grounded run of a victim and edge (mode none).
#[derive(Debug, Clone, PartialEq)]
pub struct Cost {
    pub bus: String,
    pub net: String,
    pub rising: bool,
    pub mode: Option<Mode>,
    pub count: usize,
    pub decks: Vec<RowDeck>,
    /// The search's batches with the extreme after each; none where the row was not searched.
    pub batches: Vec<Batch>,
    /// The tighter of the row's delay and Δd bounds on ngspice's figures, s; none for a grounded run or a glitch.
    pub bound: Option<f64>,
}

impl Cost {
    pub fn copies(&self) -> usize {
        self.decks.iter().map(|deck| deck.copies).sum()
    }

    pub fn seconds(&self) -> f64 {
        self.decks.iter().map(|deck| deck.spent.seconds).sum()
    }

    pub fn cpu(&self) -> f64 {
        self.decks.iter().map(|deck| deck.spent.cpu).sum()
    }

    /// The longest stop and step of the row's decks, s.
    pub fn stop(&self) -> f64 {
        self.decks.iter().map(|deck| deck.stop).fold(0.0, f64::max)
    }

    pub fn step(&self) -> f64 {
        self.decks.iter().map(|deck| deck.step).fold(0.0, f64::max)
    }

    pub fn mode_name(&self) -> &'static str {
        self.mode.map_or("grounded", Mode::name)
    }
}

/// Every row of the proof, and the ngspice work of every row and grounded run.
#[derive(Debug, Clone)]
pub struct Proof {
    pub rows: Vec<Compared>,
    pub costs: Vec<Cost>,
}

/// One job of the proof: a case, an edge, a mode (none for the grounded run) and a count.
type Job = (usize, bool, Option<Mode>, usize);

/// What runs a round's copies: its round, counted from 1, and its τ, giving a delay for each.
pub type RoundEvaluator<'a> = dyn FnMut(usize, &[f64]) -> Result<Vec<f64>> + 'a;
/// Every point of a search in τ order, and its rounds.
pub type Refined = (Vec<(f64, f64)>, Vec<Batch>);

/// `plan.rounds` rounds of `round_taus` after the points of the `grid`, and up to JUMP_ROUNDS more while the
/// extreme lies at a jump, each a batch for `evaluate`.
pub fn refine(evaluate: &mut RoundEvaluator, grid: Vec<(f64, f64)>, plan: Plan, extreme: Extreme, what: &str) -> Result<Refined> {
    let mut points = grid;
    if points.is_empty() {
        bail!("{what}: no grid to refine");
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut batches = vec![];
    let mut at_jump = false;
    for round in 1..=plan.rounds + JUMP_ROUNDS {
        let (taus, jump) = round_taus(&points, extreme, plan.per_round, at_jump);
        if round > plan.rounds && !jump {
            break;
        }
        at_jump = jump;
        let values = evaluate(round, &taus)?;
        if values.len() != taus.len() {
            bail!("{what}: {} values for {} alignments", values.len(), taus.len());
        }
        for (tau, value) in taus.iter().zip(values) {
            if !value.is_finite() {
                bail!("{what}: no number at τ = {:.3} ps", tau * 1e12);
            }
            points.push((*tau, value));
        }
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        let (tau, value) = points[search::best(&points, extreme)];
        batches.push(Batch { stage: Stage::Round(round), points: taus.len(), tau, value });
    }
    Ok((points, batches))
}

/// The τ of one round of ngspice's refinement around the extreme of `points`, sorted by τ, and whether the
/// extreme lies at a jump. Both sides of the extreme are split into equal parts, `count / 2` points each. Where
/// the extreme and its neighbour on one side lie on a line of slope 1 (the later neighbour of a smallest delay,
/// the earlier one of a largest), the victim's last crossing moves with the aggressors there, so the extreme
/// lies towards the other neighbour, up to the jump where the crossing stops following them, and all `count`
/// points go to that side. Once an earlier round found the jump (`at_jump`), every round goes there: close to
/// the jump the crossing falls faster than τ, and the slope alone would lose it.
pub fn round_taus(points: &[(f64, f64)], extreme: Extreme, count: usize, at_jump: bool) -> (Vec<f64>, bool) {
    let at = search::best(points, extreme);
    let centre = points[at];
    let left = at.checked_sub(1).map(|k| points[k]);
    let right = points.get(at + 1).copied();
    let jump = search::at_jump(points, at, extreme, at_jump);
    let split = |side: (f64, f64), parts: usize| (1..parts).map(move |k| centre.0 + (side.0 - centre.0) * k as f64 / parts as f64);
    match jump {
        Some(side) => (split(side, count + 1).collect(), true),
        None => ([left, right].into_iter().flatten().flat_map(|side| split(side, count / 2 + 1)).collect(), false),
    }
}

/// ngspice's figure of one row, its decks and its search's batches. The τ range is the calculator's grounded
/// window, where ngspice's own search widens it where its extreme lies at an end.
fn ngspice_row(prepared: &Prepared, rises: bool, mode: Mode, count: usize, setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<(Found, Vec<RowDeck>, Vec<Batch>)> {
    let (case, victim) = (prepared.case, prepared.proof.victim);
    let mut decks = vec![];
    let plan = NGSPICE_SEARCH;

    // One deck a batch, waiting behind decks of a larger estimate with the copies still to come counted in
    let mut run = |stage: &str, others: &[LineDrive], taus: &[f64], waiting: usize| -> Result<Vec<CopyTimes>> {
        let expected = coupled_deck::expected(&prepared.bus, victim, rises, others);
        let deck = CoupledDeck { case, victim, victim_rises: rises, others: others.to_vec(), taus: taus.to_vec(), grounded: false, expected };
        let measured = coupled_deck::run_in_turn(&deck, waiting, setups, layers, pool)?;
        decks.push(RowDeck { stage: stage.into(), copies: taus.len(), stop: measured.stop, step: measured.step, spent: measured.spent });
        Ok(measured.copies)
    };
    if mode == Mode::Quiet {
        let copies = run("quiet", &others(case, rises, &[], Mode::Quiet), &[0.0], 0)?;
        return Ok((Found::Delay { tau: None, delay: latest(&copies[0]) }, decks, vec![]));
    }
    let aggressors = nearest(victim, &prepared.couplings, count)?;
    let edge = if mode == Mode::Same { rises } else { !rises };
    let drives = others(case, rises, &aggressors, mode);

    // The window: before the aggressors' own crossings to past the victim's, on the grounded figures
    let (_, victim_delay, victim_slew) = prepared.bus.lines[victim].latest(rises);
    let before = aggressors.iter().map(|line| {
        let (_, delay, slew) = prepared.bus.lines[*line].latest(edge);
        delay + delay::REACH * slew
    });
    let range = (-before.fold(0.0, f64::max), victim_delay + delay::REACH * victim_slew);

    // Opposite aggressors on the settled victim first
    let searched = plan.grid + plan.rounds * plan.per_round;
    if mode == Mode::Opposite {
        let tau = delay::settled_tau(&prepared.bus, victim, rises);
        let copies = run("settled", &drives, &[tau], searched)?;
        if latest(&copies[0]) > tau {
            return Ok((Found::Glitch { tau, crossing: latest(&copies[0]) }, decks, vec![]));
        }
    }

    // The grid and its widenings, then the rounds
    let extreme = if mode == Mode::Opposite { Extreme::Largest } else { Extreme::Smallest };
    let what = format!("ngspice: bus {} line {victim} {} {} with {count} aggressors", case.name, if rises { "rise" } else { "fall" }, mode.name());
    let rounds_copies = plan.rounds * plan.per_round;
    let mut evaluate = |taus: &[f64]| -> Result<Vec<f64>> { Ok(run("search", &drives, taus, rounds_copies)?.iter().map(latest).collect()) };
    let grid = search::extreme(&mut evaluate, range, Plan { rounds: 0, ..plan }, extreme, &what)?;
    let mut evaluate = |round: usize, taus: &[f64]| -> Result<Vec<f64>> { Ok(run("search", &drives, taus, plan.rounds.saturating_sub(round) * plan.per_round)?.iter().map(latest).collect()) };
    let (points, mut batches) = refine(&mut evaluate, grid.points, plan, extreme, &what)?;
    batches.splice(0..0, grid.batches);

    // Each search deck named by its batch, in the order the batches ran
    let first = decks.iter().position(|deck| deck.stage == "search").unwrap_or(decks.len());
    if decks.len() - first != batches.len() {
        bail!("{what}: {} search decks for {} batches", decks.len() - first, batches.len());
    }
    for (deck, batch) in decks[first..].iter_mut().zip(&batches) {
        deck.stage = batch.stage.name();
    }
    let (tau, delay) = points[search::best(&points, extreme)];
    Ok((Found::Delay { tau: Some(tau), delay }, decks, batches))
}

/// The grounded run of a victim and edge.
fn grounded_run(one: &Prepared, rises: bool, setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<(Found, Vec<RowDeck>, Vec<Batch>)> {
    let held = others(one.case, rises, &[], Mode::Quiet);
    let expected = coupled_deck::expected(&one.bus, one.proof.victim, rises, &held);
    let deck = CoupledDeck { case: one.case, victim: one.proof.victim, victim_rises: rises, others: held, taus: vec![0.0], grounded: true, expected };
    let measured = coupled_deck::run_in_turn(&deck, 0, setups, layers, pool)?;
    let delay = measured.copies.first().context("the grounded copy")?.latest;
    let spent = RowDeck { stage: "grounded".into(), copies: 1, stop: measured.stop, step: measured.step, spent: measured.spent };
    Ok((Found::Delay { tau: None, delay }, vec![spent], vec![]))
}

/// The proof of every case as `prove_spent` runs it, without its costs.
pub fn prove(cases: &[(ProofCase, Case, PathBuf)], library: &TimingLibrary, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool) -> Result<Vec<Compared>> {
    Ok(prove_spent(cases, library, layers, setups, pool)?.rows)
}

/// The proof of every case: the calculator's rows, and ngspice's, each search on a thread of its own so that
/// the pool's workers stay busy, with the decks and core-seconds of each.
pub fn prove_spent(cases: &[(ProofCase, Case, PathBuf)], library: &TimingLibrary, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool) -> Result<Proof> {
    let mut read = vec![];
    for (_, case, source) in cases {
        read.push(written(case, source, layers)?);
    }
    let mut prepared = vec![];
    for ((proof, case, _), (nets, spef, couplings)) in cases.iter().zip(&read) {
        let bus = Bus::new(library, nets, spef).with_context(|| format!("bus {}", case.name))?;
        prepared.push(Prepared { proof, case, bus, couplings: couplings[proof.victim].clone() });
    }
    let calculated: Vec<Vec<Row>> = prepared.iter().map(|one| calculator_rows(&one.bus, one.proof).with_context(|| format!("bus {}", one.case.name))).collect::<Result<_>>()?;

    // Every row's ngspice search and the grounded run of each victim and edge
    let mut jobs: Vec<Job> = vec![];
    for (index, one) in prepared.iter().enumerate() {
        for rises in [true, false] {
            jobs.push((index, rises, None, 0));
            jobs.push((index, rises, Some(Mode::Quiet), 0));
            for count in &one.proof.counts {
                jobs.push((index, rises, Some(Mode::Same), *count));
                jobs.push((index, rises, Some(Mode::Opposite), *count));
            }
        }
    }
    let results: Vec<Result<(Found, Vec<RowDeck>, Vec<Batch>)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .iter()
            .map(|(index, rises, mode, count)| {
                let one = &prepared[*index];
                scope.spawn(move || match mode {
                    Some(mode) => ngspice_row(one, *rises, *mode, *count, setups, layers, pool),
                    None => grounded_run(one, *rises, setups, layers, pool),
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a search thread panicked")))).collect()
    });

    let mut found: Vec<(Job, Found, Cost)> = vec![];
    for (job, result) in jobs.iter().zip(results) {
        let (index, rises, mode, count) = *job;
        let one = &prepared[index];
        let (result, decks, batches) = result.with_context(|| format!("bus {} line {} {} {}", one.case.name, one.proof.victim, edge(rises), mode.map_or("grounded", Mode::name)))?;
        let cost = Cost { bus: one.case.name.clone(), net: one.bus.lines[one.proof.victim].entry.name.clone(), rising: rises, mode, count, decks, batches, bound: None };
        found.push((*job, result, cost));
    }
    let total: usize = found.iter().map(|(_, _, cost)| cost.decks.len()).sum();
    if total > DECK_LIMIT {
        bail!("the coupled-delay proof ran {total} decks, over its {DECK_LIMIT}");
    }

    let mut compared = vec![];
    for (index, one) in prepared.iter().enumerate() {
        let victim_key = victim_key(one.case, one.proof.victim)?;
        for row in &calculated[index] {
            let count = row.aggressors.len();
            let key = |mode: Option<Mode>, count: usize| found.iter().find(|(job, _, _)| *job == (index, row.rising, mode, count)).map(|(_, result, cost)| (result.clone(), cost.decks.len()));
            let (grounded, _) = key(None, 0).context("the grounded run")?;
            let Found::Delay { delay: ngspice_grounded, .. } = grounded else { bail!("the grounded run gave a glitch") };
            let (ngspice, decks) = key(Some(row.mode), count).context("ngspice's row")?;
            let (delay_ratio, delta_ratio) = match (&ngspice, row.delay()) {
                (Found::Delay { delay, .. }, Some(ours)) => (Some(ratio(ours, *delay)), Some(ratio(ours - row.grounded, delay - ngspice_grounded))),
                (Found::Glitch { .. }, None) => (None, None),
                (Found::Delay { delay, .. }, None) => bail!("bus {} {} {} {} {count}: ngspice's delay is {:.2} ps, and the calculator sees a glitch past the threshold", one.case.name, row.net, edge(row.rising), row.mode.name(), delay * 1e12),
                (Found::Glitch { crossing, .. }, Some(ours)) => bail!("bus {} {} {} {} {count}: ngspice's glitch crosses the threshold at {:.1} ps, and the calculator gives a delay of {:.2} ps", one.case.name, row.net, edge(row.rising), row.mode.name(), crossing * 1e12, ours * 1e12),
            };
            compared.push(Compared { bus: one.case.name.clone(), net: row.net.clone(), rising: row.rising, mode: row.mode, count, calculator: row.clone(), ngspice, ngspice_grounded, decks, delay_ratio, delta_ratio, key: victim_key.clone(), held: None });
        }
    }

    // Each row's bound on ngspice's own figures
    let mut costs = vec![];
    for (job, result, mut cost) in found {
        let (index, rises, _, _) = job;
        let grounded = found_grounded(&compared, &prepared[index].case.name, rises);
        if let (Found::Delay { delay, .. }, Some(grounded), Some(_)) = (&result, grounded, cost.mode) {
            cost.bound = Some(super::bound::bound(*delay).min(super::bound::bound(delay - grounded)));
        }
        costs.push(cost);
    }
    Ok(Proof { rows: compared, costs })
}

fn found_grounded(rows: &[Compared], bus: &str, rising: bool) -> Option<f64> {
    rows.iter().find(|row| row.bus == bus && row.rising == rising).map(|row| row.ngspice_grounded)
}

/// One row's cost as fields: bus, net, edge, mode, count, decks, copies, longest window (ps), largest step (ps),
/// core-seconds and processor seconds, the seconds to `places` decimals.
fn cost_fields(cost: &Cost, places: usize) -> Vec<String> {
    vec![
        cost.bus.clone(),
        cost.net.clone(),
        edge(cost.rising).to_string(),
        cost.mode_name().to_string(),
        cost.count.to_string(),
        cost.decks.len().to_string(),
        cost.copies().to_string(),
        format!("{:.0}", cost.stop() * 1e12),
        format!("{:.3}", cost.step() * 1e12),
        format!("{:.places$}", cost.seconds()),
        format!("{:.places$}", cost.cpu()),
    ]
}

/// The cost table: each row's decks, copies, longest window and step, and core-seconds.
pub fn cost_table(costs: &[Cost]) -> String {
    let mut text = String::from("| bus | net | edge | mode | count | decks | copies | window ps | max step ps | core-seconds | CPU s |\n| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n");
    for cost in costs {
        let _ = writeln!(text, "| {} |", cost_fields(cost, 1).join(" | "));
    }
    let decks: usize = costs.iter().map(|cost| cost.decks.len()).sum();
    let copies: usize = costs.iter().map(Cost::copies).sum();
    let seconds: f64 = costs.iter().map(Cost::seconds).sum();
    let cpu: f64 = costs.iter().map(Cost::cpu).sum();
    let _ = writeln!(text, "| all | | | | | {decks} | {copies} | | | {seconds:.1} | {cpu:.1} |");
    text
}

pub fn cost_csv(costs: &[Cost]) -> String {
    let mut text = String::from("bus,net,edge,mode,count,decks,copies,window_ps,max_step_ps,core_seconds,cpu_seconds\n");
    for cost in costs {
        let _ = writeln!(text, "{}", cost_fields(cost, 2).join(","));
    }
    text
}

/// Every deck of every row with its stage, span, cost and times from the pool's start.
pub fn deck_csv(costs: &[Cost]) -> String {
    let mut text = String::from("bus,net,edge,mode,count,stage,copies,stop_ps,step_ps,core_seconds,cpu_seconds,started_s,ended_s,cached,tau_after_ps,extreme_after_ps,deck\n");
    for cost in costs {
        for deck in &cost.decks {
            let after = cost.batches.iter().find(|batch| batch.stage.name() == deck.stage).map(|batch| format!("{:.3},{:.3}", batch.tau * 1e12, batch.value * 1e12)).unwrap_or_else(|| ",".into());
            let _ = writeln!(
                text,
                "{},{},{},{},{},{},{},{:.0},{:.3},{:.2},{:.2},{:.2},{:.2},{},{after},\"{}\"",
                cost.bus,
                cost.net,
                edge(cost.rising),
                cost.mode_name(),
                cost.count,
                deck.stage,
                deck.copies,
                deck.stop * 1e12,
                deck.step * 1e12,
                deck.spent.seconds,
                deck.spent.cpu,
                deck.spent.started,
                deck.spent.ended,
                deck.spent.cached,
                deck.spent.deck
            );
        }
    }
    text
}

/// What one stage of the search cost over every searched row and how far it moved the extremes.
#[derive(Debug, Clone, PartialEq)]
pub struct StageCost {
    pub stage: String,
    pub rows: usize,
    pub copies: usize,
    pub seconds: f64,
    pub cpu: f64,
    /// The largest move of a row's extreme in this stage, s, and as a share of that row's bound.
    pub moved: f64,
    pub moved_share: f64,
    /// The largest distance left from a row's extreme after this stage to its final one, as a share of its bound.
    pub left_share: f64,
}

/// The search's cost and moves by stage, in the order the stages run: grid, widenings, rounds.
pub fn stage_costs(costs: &[Cost]) -> Vec<StageCost> {
    let mut stages: Vec<StageCost> = vec![];
    for cost in costs {
        let (Some(bound), Some(last)) = (cost.bound, cost.batches.last()) else { continue };
        let mut before: Option<f64> = None;
        for batch in &cost.batches {
            let name = batch.stage.name();
            let decks: Vec<&RowDeck> = cost.decks.iter().filter(|deck| deck.stage == name).collect();
            let moved = before.map_or(0.0, |value| (batch.value - value).abs());
            let left = (last.value - batch.value).abs() / bound;
            before = Some(batch.value);
            let at = match stages.iter().position(|stage| stage.stage == name) {
                Some(at) => at,
                None => {
                    stages.push(StageCost { stage: name.clone(), rows: 0, copies: 0, seconds: 0.0, cpu: 0.0, moved: 0.0, moved_share: 0.0, left_share: 0.0 });
                    stages.len() - 1
                }
            };
            let stage = &mut stages[at];
            stage.rows += 1;
            stage.copies += batch.points;
            stage.seconds += decks.iter().map(|deck| deck.spent.seconds).sum::<f64>();
            stage.cpu += decks.iter().map(|deck| deck.spent.cpu).sum::<f64>();
            stage.moved = stage.moved.max(moved);
            stage.moved_share = stage.moved_share.max(moved / bound);
            stage.left_share = stage.left_share.max(left);
        }
    }
    let order = |name: &str| match name {
        "grid" => (0, 0),
        _ => {
            let (kind, k) = name.split_once(' ').unwrap_or((name, "0"));
            (if kind == "widening" { 1 } else { 2 }, k.parse().unwrap_or(0))
        }
    };
    stages.sort_by_key(|stage| order(&stage.stage));
    stages
}

/// The stage table of the search.
pub fn stage_table(stages: &[StageCost]) -> String {
    let mut text = String::from("| stage | rows | copies | core-seconds | CPU s | largest move ps | largest move of its bound | largest left after it, of its bound |\n| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n");
    for stage in stages {
        let _ = writeln!(text, "| {} | {} | {} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} |", stage.stage, stage.rows, stage.copies, stage.seconds, stage.cpu, stage.moved * 1e12, stage.moved_share, stage.left_share);
    }
    text
}

/// The pool's schedule in a sentence; none where every deck came from the cache.
pub fn schedule_line(schedule: Option<&Schedule>) -> String {
    let Some(schedule) = schedule else { return "Every deck came from the cache, so no ngspice run has a schedule.".into() };
    format!(
        "The {} ngspice runs took {:.1} s from the first start to the last end. The last deck to start ({}) began at {:.1} s and ended at {:.1} s; one run went on alone for the last {:.1} s, and fewer runs than workers for the last {:.1} s.",
        schedule.runs, schedule.wall, schedule.last_deck, schedule.last_started, schedule.last_ended, schedule.alone, schedule.short
    )
}

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// The worst of some ratios and where; none to judge fails.
pub fn worst(rows: &[Compared], pick: fn(&Compared) -> Option<f64>) -> Result<(usize, f64)> {
    let mut found: Option<(usize, f64)> = None;
    for (index, row) in rows.iter().enumerate() {
        if let Some(value) = pick(row) {
            if !value.is_finite() {
                bail!("row {index}: a ratio that is no number");
            }
            if found.is_none_or(|(_, best)| value > best) {
                found = Some((index, value));
            }
        }
    }
    found.context("no row has a figure to judge")
}

/// The ratios the gated figures take: none of a held row.
pub fn gated_delay(row: &Compared) -> Option<f64> {
    row.held.is_none().then_some(row.delay_ratio).flatten()
}

pub fn gated_delta(row: &Compared) -> Option<f64> {
    row.held.is_none().then_some(row.delta_ratio).flatten()
}

fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

pub fn csv(rows: &[Compared]) -> String {
    let mut text = String::from("bus,net,edge,mode,count,ngspice_tau_ps,ngspice_ps,calculator_tau_ps,calculator_ps,ngspice_grounded_ps,calculator_grounded_ps,ngspice_delta_ps,calculator_delta_ps,delay_ratio,delta_ratio,decks,held\n");
    for row in rows {
        let (tau, delay) = match &row.ngspice {
            Found::Delay { tau, delay } => (tau.map(ps).unwrap_or_default(), ps(*delay)),
            Found::Glitch { tau, .. } => (ps(*tau), "glitch".into()),
        };
        let ngspice_delta = match &row.ngspice {
            Found::Delay { delay, .. } => ps(delay - row.ngspice_grounded),
            Found::Glitch { .. } => String::new(),
        };
        let _ = writeln!(
            text,
            "{},{},{},{},{},{tau},{delay},{},{},{},{},{ngspice_delta},{},{},{},{},{}",
            row.bus,
            row.net,
            edge(row.rising),
            row.mode.name(),
            row.count,
            row.calculator.tau.map(ps).unwrap_or_default(),
            row.calculator.delay().map(ps).unwrap_or_else(|| "glitch".into()),
            ps(row.ngspice_grounded),
            ps(row.calculator.grounded),
            row.calculator.delta().map(ps).unwrap_or_default(),
            row.delay_ratio.map(|value| format!("{value:.3}")).unwrap_or_default(),
            row.delta_ratio.map(|value| format!("{value:.3}")).unwrap_or_default(),
            row.decks,
            row.held.as_deref().unwrap_or_default()
        );
    }
    text
}

/// The report: the design, then the figures, then the table, then what the decks cost.
pub fn report(proof: &Proof, run: &str, budget: &str, schedule: Option<&Schedule>, pending: &str) -> Result<String> {
    let rows = &proof.rows;
    let (at_delay, delay) = worst(rows, gated_delay)?;
    let (at_delta, delta) = worst(rows, gated_delta)?;
    let (at_all_delay, all_delay) = worst(rows, |row| row.delay_ratio)?;
    let (at_all_delta, all_delta) = worst(rows, |row| row.delta_ratio)?;
    let name = |row: &Compared| format!("{} {} {} {} {}", row.bus, row.net, edge(row.rising), row.mode.name(), row.count);
    let mut text = String::from("# Coupled-delay proof\n\n");
    let _ = writeln!(text, "Written by the coupled-delay proof (src/prove/coupled.rs), run as {run}.\n");
    text.push_str(
        "Each case of tests/cases/coupled/cases.toml names a bus of tests/cases/bus/, a victim line and aggressor counts. The\n\
         calculator takes the SPEF, Verilog and nets file that `rumble-couple bus` writes, and runs its coupled transient with\n\
         every line driven by its CCS noise model (or its fallback) on the reduced coupled network. ngspice runs the kit cells on\n\
         every line's ladder with each coupling between its two lines, built from the bus description, the aggressors' edges\n\
         from the case's line transitions. Both search τ, the aggressor input's offset from the victim's, on their own: the\n\
         calculator on a grid of 13 with 10 rounds of bisection, ngspice on a grid of 7 copies in one deck and then five\n\
         rounds of 4 copies around its extreme, a deck each. A round splits both sides of the extreme into thirds. Where\n\
         the extreme and its neighbour lie on a line of slope 1, the victim's last crossing follows the aggressors there\n\
         and the extreme lies at a jump on the other side, so all 4 copies split that side into fifths, and up to two\n\
         more such rounds follow the fifth. Both start from the window that the release-1 grounded figures give and\n\
         widen it where the extreme lies at an end. Each extreme is compared with the other's own, never at one τ.\n\n\
         The largest opposite delay, the smallest same-direction delay and the quiet delay are held to max(5 %, 2 ps) of\n\
         ngspice's. Δd is each delay less its own grounded delay (ngspice's grounded run of the victim, the calculator's\n\
         release-1 figure), held to max(5 % of ngspice's Δd, 2 ps). Where opposite aggressors that switch on the settled\n\
         victim take it back across its threshold, neither gives a delay, and the row is a noise failure that both must see.\n\n",
    );
    let _ = writeln!(text, "| figure | value | where |\n| --- | ---: | --- |");
    let _ = writeln!(text, "| coupled_delay_ratio | {delay:.4} | {} |", name(&rows[at_delay]));
    let _ = writeln!(text, "| delta_delay_ratio | {delta:.4} | {} |", name(&rows[at_delta]));
    let _ = writeln!(text, "| coupled delay, all rows | {all_delay:.4} | {} |", name(&rows[at_all_delay]));
    let _ = writeln!(text, "| Δd, all rows | {all_delta:.4} | {} |", name(&rows[at_all_delta]));
    let held: Vec<String> = rows.iter().filter_map(|row| row.held.as_ref().map(|key| format!("{} ({key})", name(row)))).collect();
    if !held.is_empty() {
        let _ = writeln!(text, "\nThe gated figures leave out {} rows that an `xtalk:` row of the pending list {pending} holds: {}.", held.len(), held.join(", "));
    }
    let glitches = rows.iter().filter(|row| row.delay_ratio.is_none()).count();
    let _ = writeln!(text, "\n{} rows, {glitches} of them a glitch past the threshold in both. {budget}\n", rows.len());
    let _ = writeln!(text, "| bus | net | edge | mode | count | ngspice τ ps | ngspice ps | ours τ ps | ours ps | ratio | ngspice Δd ps | our Δd ps | Δd ratio | decks |");
    let _ = writeln!(text, "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |");
    for row in rows {
        let (tau, delay, delta) = match &row.ngspice {
            Found::Delay { tau, delay } => (tau.map(ps).unwrap_or_else(|| "-".into()), ps(*delay), ps(delay - row.ngspice_grounded)),
            Found::Glitch { tau, .. } => (ps(*tau), "glitch".into(), "-".into()),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {tau} | {delay} | {} | {} | {} | {delta} | {} | {} | {} |",
            row.bus,
            row.net,
            edge(row.rising),
            row.mode.name(),
            row.count,
            row.calculator.tau.map(ps).unwrap_or_else(|| "-".into()),
            row.calculator.delay().map(ps).unwrap_or_else(|| "glitch".into()),
            row.delay_ratio.map(|value| format!("{value:.3}")).unwrap_or_else(|| "-".into()),
            row.calculator.delta().map(ps).unwrap_or_else(|| "-".into()),
            row.delta_ratio.map(|value| format!("{value:.3}")).unwrap_or_else(|| "-".into()),
            row.decks
        );
    }
    text.push_str("\n## Cost\n\n");
    let _ = writeln!(text, "{}\n", schedule_line(schedule));
    text.push_str("Each row's ngspice work, with the grounded run of each victim and edge on a row of its own. The window is the longest `.tran` stop of the row's decks, and the step ngspice's largest.\n\n");
    text.push_str(&cost_table(&proof.costs));
    text.push_str("\nThe search by stage over every searched row. A move is the change of a row's extreme in that stage, and what is left is the distance from its extreme after that stage to its final one, each over the tighter of the row's delay and Δd bounds. Core-seconds are each run's wall time on its one thread, and CPU seconds its processor time, which a loaded machine does not stretch.\n\n");
    text.push_str(&stage_table(&stage_costs(&proof.costs)));
    Ok(text)
}

/// A worst row's figure on the reduced network and again on the whole network at the fixed step.
#[derive(Debug, Clone, PartialEq)]
pub struct AgainstExact {
    pub figure: String,
    pub row: String,
    pub reduced: f64,
    pub exact: f64,
}

/// The rows at the worst delay and the worst Δd ratio searched again on the whole network.
pub fn against_exact(cases: &[(ProofCase, Case, PathBuf)], library: &TimingLibrary, layers: &[FittedLayer], rows: &[Compared]) -> Result<Vec<AgainstExact>> {
    let mut found = vec![];
    for (figure, pick) in [("coupled delay", (|row: &Compared| row.delay_ratio) as fn(&Compared) -> Option<f64>), ("Δd", |row: &Compared| row.delta_ratio)] {
        let (at, _) = worst(rows, pick)?;
        let row = &rows[at];
        let (proof, case, source) = cases.iter().find(|(_, case, _)| case.name == row.bus).with_context(|| format!("no case of bus {}", row.bus))?;
        let (nets, spef, _) = written(case, source, layers)?;
        let mut bus = Bus::new(library, &nets, &spef).with_context(|| format!("bus {}", case.name))?;
        bus.exact = true;
        let exact = delay::row(&bus, proof.victim, row.rising, row.mode, row.count)?;
        let name = format!("{} {} {} {} {}", row.bus, row.net, edge(row.rising), row.mode.name(), row.count);
        let (reduced, exact) = match figure {
            "Δd" => (row.calculator.delta(), exact.delta()),
            _ => (row.calculator.delay(), exact.delay()),
        };
        let (Some(reduced), Some(exact)) = (reduced, exact) else { bail!("{name}: a glitch past the threshold on one network and a delay on the other") };
        found.push(AgainstExact { figure: figure.into(), row: name, reduced, exact });
    }
    Ok(found)
}

/// The report's section of the reduced network against the whole, in `unit` at `scale` a unit.
pub fn exact_section(found: &[AgainstExact], unit: &str, scale: f64) -> String {
    let mut text = String::from("\n## Reduced against exact\n\n");
    text.push_str("The worst rows are searched again on the whole coupled network at the fixed step (`--exact`), which the reduced network must meet. These figures are reported and not gated.\n\n");
    let _ = writeln!(text, "| figure | row | reduced {unit} | exact {unit} | difference {unit} | difference % |\n| --- | --- | ---: | ---: | ---: | ---: |");
    for one in found {
        let _ = writeln!(
            text,
            "| {} | {} | {:.3} | {:.3} | {:.4} | {:.4} |",
            one.figure,
            one.row,
            one.reduced * scale,
            one.exact * scale,
            (one.reduced - one.exact) * scale,
            100.0 * (one.reduced - one.exact) / one.exact.abs()
        );
    }
    text
}
