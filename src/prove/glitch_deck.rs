//! The ngspice deck of a held victim: copies of the whole bus, each with its own aggressor offsets.

use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use super::coupled_deck::{self, Expected, LineDrive, LONGEST_STEP, SETTLE_SLEWS, edge, final_name, measure_name, victim_pins, whole_ps};
use crate::bus::Case;
use crate::characterise::{CellSetup, stimulus};
use crate::spice::{Deck, Measures, Pool, Spent};
use crate::wire::FittedLayer;
use crate::xtalk::delay::Bus;
use crate::xtalk::glitch::{PinPeak, Polarity};

/// One deck: copies of the whole bus with the victim held at the polarity's rail. Copy k switches each
/// aggressor whose entry in `copies[k]` is an offset (s), its input crossing its threshold then, and holds the
/// rest at the victim's level.
#[derive(Debug, Clone)]
pub struct GlitchDeck<'a> {
    pub case: &'a Case,
    pub victim: usize,
    pub polarity: Polarity,
    /// Nearest first.
    pub aggressors: Vec<usize>,
    pub copies: Vec<Vec<Option<f64>>>,
    /// One entry a line: an aggressor's figures at its edge size the step and the window, and the victim's at
    /// the edge back to its rail its recovery.
    pub expected: Vec<Expected>,
}

impl GlitchDeck<'_> {
    fn drive(&self, line: usize) -> LineDrive {
        let held_high = self.polarity.held_high();
        if self.aggressors.contains(&line) { LineDrive::Switch { line_rises: !held_high } } else { LineDrive::Held { line_high: held_high } }
    }

    fn check(&self) -> Result<()> {
        let (name, lines) = (&self.case.name, self.case.lines.len());
        if self.victim >= lines {
            bail!("bus {name}: victim line {} is past the bus of {lines} lines", self.victim);
        }
        if self.aggressors.is_empty() || self.aggressors.iter().any(|line| *line >= lines || *line == self.victim) {
            bail!("bus {name}: aggressors {:?} of victim line {} on a bus of {lines} lines", self.aggressors, self.victim);
        }
        if (1..self.aggressors.len()).any(|k| self.aggressors[..k].contains(&self.aggressors[k])) {
            bail!("bus {name}: aggressors {:?} name a line twice", self.aggressors);
        }
        if self.expected.len() != lines {
            bail!("bus {name}: expected figures of {} lines for {lines} lines", self.expected.len());
        }
        for line in self.aggressors.iter().copied().chain([self.victim]) {
            let Expected { delay, slew } = self.expected[line];
            if !(delay.is_finite() && slew.is_finite() && slew > 0.0) {
                bail!("bus {name}: line {line} with an expected delay of {delay:e} s and slew of {slew:e} s");
            }
        }
        if self.copies.is_empty() {
            bail!("bus {name}: no copy to run");
        }
        for (copy, offsets) in self.copies.iter().enumerate() {
            if offsets.len() != self.aggressors.len() || offsets.iter().all(Option::is_none) || offsets.iter().flatten().any(|offset| !offset.is_finite()) {
                bail!("bus {name}: copy {copy} gives offsets {offsets:?} to aggressors {:?}", self.aggressors);
            }
        }
        Ok(())
    }

    /// The deck's name, which its messages and the cache show.
    pub fn name(&self) -> String {
        let copies: Vec<String> = self
            .copies
            .iter()
            .map(|offsets| offsets.iter().map(|offset| offset.map_or("-".into(), |at| format!("{}", (at * 1e15).round() / 1e3))).collect::<Vec<_>>().join(" "))
            .collect();
        let aggressors: Vec<String> = self.aggressors.iter().map(|line| format!("line{line}")).collect();
        format!("bus {} victim line{} {}; aggressors {}; offsets ps {}", self.case.name, self.victim, self.polarity.name(), aggressors.join(" "), copies.join(" | "))
    }
}

/// The `.meas` names of a pin's peak and its time in a copy.
pub fn peak_name(copy: usize, pin: &str) -> String {
    measure_name(copy, pin) + "_pk"
}

pub fn peak_time_name(copy: usize, pin: &str) -> String {
    measure_name(copy, pin) + "_at"
}

/// A deck with the span ngspice runs it over.
#[derive(Debug, Clone, PartialEq)]
pub struct Built {
    pub deck: Deck,
    /// The longest copy's stop and the largest step, s.
    pub stop: f64,
    pub step: f64,
    /// Each copy's reference time, where an aggressor at offset 0 crosses its threshold, and its stop, s.
    pub windows: Vec<(f64, f64)>,
    /// Each copy's sample times of the probe's nodes, s from the start of the run.
    pub samples: Vec<Vec<f64>>,
}

/// What a deck of the glitch budget's shares changes in the proof's deck: its step scaled, and nodes read
/// at every step of each copy's window.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub step_scale: f64,
    /// Nodes as the deck names them, such as l1_y for line 1's driver pin.
    pub sampled: Vec<String>,
}

impl Probe {
    /// The proof's own deck.
    pub fn none() -> Probe {
        Probe { step_scale: 1.0, sampled: vec![] }
    }
}

/// The `.meas` name of a node's sample k in a copy.
pub fn sample_name(copy: usize, node: &str, k: usize) -> String {
    format!("c{copy}_{}_s{k}", node.to_ascii_lowercase())
}

/// A sampled node's waveform in one copy, times from the copy's reference; a missing sample is an error
/// naming the deck, the copy, the node and the time.
pub fn sampled(run: &GlitchDeck, built: &Built, measures: &Measures, copy: usize, node: &str) -> Result<crate::net::measure::Waveform> {
    let name = run.name();
    let times = built.samples.get(copy).with_context(|| format!("{name}: no copy {copy}"))?;
    let (reference, _) = built.windows[copy];
    let mut volts = vec![];
    for (k, time) in times.iter().enumerate() {
        let value = measures.get(&sample_name(copy, node, k)).with_context(|| format!("{name}: copy {copy}, node {node} at {:.3} ps", time * 1e12))?;
        volts.push(value);
    }
    crate::net::measure::Waveform::new(times.iter().map(|time| time - reference).collect(), volts).with_context(|| format!("{name}: copy {copy}, node {node}"))
}

/// The finals are read here before the stop, so that the last time point is not the one read.
const AFTER_WINDOW: f64 = 1e-12;

pub fn deck(run: &GlitchDeck, setups: &[CellSetup], layers: &[FittedLayer]) -> Result<Deck> {
    Ok(build(run, setups, layers)?.deck)
}

/// The deck of every copy, with its title, windows and measures.
pub fn build(run: &GlitchDeck, setups: &[CellSetup], layers: &[FittedLayer]) -> Result<Built> {
    build_probed(run, setups, layers, &Probe::none())
}

/// The deck of every copy with a probe's step and samples; with `Probe::none()` the proof's deck, byte for byte.
pub fn build_probed(run: &GlitchDeck, setups: &[CellSetup], layers: &[FittedLayer], probe: &Probe) -> Result<Built> {
    run.check()?;
    if !(probe.step_scale > 0.0 && probe.step_scale.is_finite()) {
        bail!("{}: a step scale of {}", run.name(), probe.step_scale);
    }
    let case = run.case;
    let name = run.name();
    let place = || name.clone();
    let parts = coupled_deck::parts(case, setups, &name, |line| run.drive(line))?;
    let victim = &parts[run.victim];
    let vdd = victim.driver.vdd;
    let held_high = run.polarity.held_high();
    let line_edge = edge(!held_high);

    // The step from the shortest aggressor edge, the settling time from the slowest edge or the victim's recovery
    let mut slowest = run.expected[run.victim].slew;
    let mut shortest = f64::INFINITY;
    for &line in &run.aggressors {
        slowest = slowest.max(run.expected[line].slew);
        shortest = shortest.min(run.expected[line].slew * parts[line].driver.header.ramp_per_slew(line_edge).with_context(place)?);
    }
    let step = (shortest * stimulus::STEP_SHARE).min(LONGEST_STEP) * probe.step_scale;

    // Each copy's reference, late enough for its earliest aggressor to start after T_START, and its window
    let mut windows = vec![];
    for offsets in &run.copies {
        let mut t0: f64 = 0.0;
        let mut last = f64::NEG_INFINITY;
        for (line, offset) in run.aggressors.iter().zip(offsets) {
            let Some(at) = offset else { continue };
            let (ramp, _) = parts[*line].ramp.expect("an aggressor has a ramp");
            t0 = t0.max(ramp.t_mid - ramp.t_start - at);
            last = last.max(at + (ramp.t_end - ramp.t_mid).max(run.expected[*line].delay));
        }
        let t0 = whole_ps(stimulus::T_START + t0);
        windows.push((t0, whole_ps(t0 + last + SETTLE_SLEWS * slowest)));
    }

    // An aggressor held in a copy keeps its input at the level it starts from
    let input_pwl = |line: usize, copy: usize| -> String {
        let (ramp, rises) = parts[line].ramp.expect("an aggressor has a ramp");
        let k = run.aggressors.iter().position(|aggressor| *aggressor == line).expect("an aggressor");
        match run.copies[copy][k] {
            Some(at) => coupled_deck::ramp_pwl(&ramp, rises, windows[copy].0 + at, vdd),
            None => {
                let level = if rises { 0.0 } else { vdd };
                format!("0 {level} {} {level}", stimulus::spice(windows[copy].1 + AFTER_WINDOW))
            }
        }
    };
    let starts_high = vec![held_high; case.lines.len()];
    let circuit = coupled_deck::circuit(case, &parts, layers, &name, &starts_high, &|line| input_pwl(line, 0), false)?;
    let victim_nodes = circuit.receivers[run.victim].clone();

    // Each copy a transient of its own, its victim pins read for their peak from the rail and at the window's end
    let pins = victim_pins(case, run.victim)?.split_off(1);
    let (kind, at_kind) = if held_high { ("min", "min_at") } else { ("max", "max_at") };
    let mut runs = String::new();
    let mut measures = vec![];
    let mut samples = vec![];
    for (copy, (offsets, (_, stop))) in run.copies.iter().zip(&windows).enumerate() {
        let shown: Vec<String> = offsets.iter().map(|offset| offset.map_or("held".into(), |at| format!("{} ps", (at * 1e15).round() / 1e3))).collect();
        writeln!(runs, "* copy {copy}: {}", shown.join(", "))?;
        if copy > 0 {
            for &line in &run.aggressors {
                writeln!(runs, "alter @vin{line}[pwl] = [ {} ]", input_pwl(line, copy))?;
            }
        }
        writeln!(runs, "tran {step:e} {} 0 {step:e}", stimulus::spice(stop + AFTER_WINDOW))?;
        let mut measure = |text: String, name: String| -> Result<()> {
            writeln!(runs, "meas tran {name} {text}")?;
            measures.push(name);
            Ok(())
        };
        for (pin, node) in pins.iter().zip(&victim_nodes) {
            let span = format!("from=0 to={}", stimulus::spice(*stop));
            measure(format!("{kind} v({node}) {span}"), peak_name(copy, pin))?;
            measure(format!("{at_kind} v({node}) {span}"), peak_time_name(copy, pin))?;
            measure(format!("find v({node}) at={}", stimulus::spice(*stop)), final_name(copy, pin))?;
        }
        let times: Vec<f64> = if probe.sampled.is_empty() { vec![] } else { (0..=(stop / step).floor() as usize).map(|k| k as f64 * step).collect() };
        for node in &probe.sampled {
            for (k, time) in times.iter().enumerate() {
                measure(format!("find v({node}) at={time:e}"), sample_name(copy, node, k))?;
            }
        }
        samples.push(times);
        writeln!(runs, "destroy all")?;
    }

    let deck = coupled_deck::render(name, victim.driver, vdd, circuit, &runs, measures)?;
    let stop = windows.iter().map(|(_, stop)| stop + AFTER_WINDOW).fold(0.0, f64::max);
    Ok(Built { deck, stop, step, windows, samples })
}

/// Each copy's peak at every victim receiver pin, from the rail, with its time from the copy's reference. A
/// pin still more than half its peak from the rail at the end of the window has not been seen through its
/// glitch, and is an error naming the deck, the copy and the pin.
pub fn peaks(run: &GlitchDeck, built: &Built, setups: &[CellSetup], measures: &Measures) -> Result<Vec<Vec<PinPeak>>> {
    run.check()?;
    let name = run.name();
    let driver = setups.iter().find(|setup| setup.spec.name == run.case.lines[run.victim].driver.cell).with_context(|| format!("{name}: no setup for the victim's driver"))?;
    let rail = if run.polarity.held_high() { driver.vdd } else { 0.0 };
    let pins = victim_pins(run.case, run.victim)?.split_off(1);
    let mut found = vec![];
    for (copy, (reference, _)) in built.windows.iter().enumerate() {
        let place = |pin: &str| format!("{name}: copy {copy}, pin {pin}");
        let mut copy_pins = vec![];
        for pin in &pins {
            let peak = run.polarity.deviation(measures.get(&peak_name(copy, pin)).with_context(|| place(pin))?, rail);
            let time = measures.get(&peak_time_name(copy, pin)).with_context(|| place(pin))? - reference;
            let end = run.polarity.deviation(measures.get(&final_name(copy, pin)).with_context(|| place(pin))?, rail);
            if end.abs() > 0.5 * peak.abs() + crate::characterise::SETTLED * driver.vdd {
                bail!("{}: {:.2} mV from the rail at the end of the window against a peak of {:.2} mV, so the glitch is not over", place(pin), end * 1e3, peak * 1e3);
            }
            copy_pins.push(PinPeak { pin: pin.clone(), peak, time });
        }
        found.push(copy_pins);
    }
    Ok(found)
}

/// A count-based estimate of a deck's cost: lines × the steps of every copy's window at the largest step.
pub fn estimate(run: &GlitchDeck, built: &Built) -> u64 {
    let steps: u64 = built.windows.iter().map(|(_, stop)| (stop / built.step).ceil().max(1.0) as u64).sum();
    run.case.lines.len() as u64 * steps
}

/// One deck's peaks with its span and what it cost.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub copies: Vec<Vec<PinPeak>>,
    pub stop: f64,
    pub step: f64,
    pub spent: Spent,
}

/// One deck run on the calling thread once the pool's gate gives it a worker, behind decks of a larger estimate,
/// where `waiting` copies to run later in decks of its own size count towards its own.
pub fn run_in_turn(run: &GlitchDeck, waiting: usize, setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<Measured> {
    let built = build(run, setups, layers)?;
    let own = estimate(run, &built);
    let later = own / run.copies.len() as u64 * waiting as u64;
    let ran = pool.run_in_turn(&built.deck, own + later, "glitch decks")?;
    Ok(Measured { copies: peaks(run, &built, setups, &ran.measures)?, stop: built.stop, step: built.step, spent: ran.spent })
}

/// Each line's expected figures in a glitch deck, from the calculator's release-1 grounded runs: an aggressor's
/// at its edge away from the victim's level, every other line's at the edge back to it.
pub fn expected(bus: &Bus, polarity: Polarity, aggressors: &[usize]) -> Vec<Expected> {
    (0..bus.lines.len())
        .map(|line| {
            let rises = if aggressors.contains(&line) { polarity.aggressor_rises() } else { polarity.held_high() };
            let (_, delay, slew) = bus.lines[line].latest(rises);
            Expected { delay, slew }
        })
        .collect()
}
