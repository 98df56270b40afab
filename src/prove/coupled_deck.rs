//! The ngspice deck of a coupled bus, built from its case: copies of the whole bus, one aggressor offset a copy.

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::bus::{self, Case};
use crate::characterise::{self, CellSetup, stimulus};
use crate::kit::catalogue;
use crate::liberty::Sense;
use crate::liberty::function::SideState;
use crate::path::deck::ports;
use crate::prove::stage::Ladder;
use crate::spice::{self, Deck, Measures, Pool, Spent};
use crate::wire::FittedLayer;
use crate::xtalk::delay::Bus;

/// One line's part in a run: switching with its line's edge, or held at a level.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LineDrive {
    Switch { line_rises: bool },
    Held { line_high: bool },
}

/// A line's figures at the edge it makes in a deck, from its release-1 grounded run: the delay from its input's
/// crossing to its latest receiver pin's, and that pin's slew (10–90 %), s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Expected {
    pub delay: f64,
    pub slew: f64,
}

/// One deck: `taus.len()` copies of the whole bus, copy k with every switching aggressor's input crossing its
/// threshold `taus[k]` after the victim's.
#[derive(Debug, Clone)]
pub struct CoupledDeck<'a> {
    pub case: &'a Case,
    pub victim: usize,
    /// The victim line's edge, not its input's.
    pub victim_rises: bool,
    /// One entry a line; the victim's is not read.
    pub others: Vec<LineDrive>,
    /// Aggressor offsets, s.
    pub taus: Vec<f64>,
    /// Every coupling put to ground on both of its lines. Such a deck is one copy with every other line held.
    pub grounded: bool,
    /// One entry a line, read for the lines that switch: they size the window and the step.
    pub expected: Vec<Expected>,
}

/// One copy's delays from the victim's input crossing, s.
#[derive(Debug, Clone, PartialEq)]
pub struct CopyTimes {
    pub tau: f64,
    pub driver: f64,
    /// By pin as the SPEF names it, such as rcv4_0:B.
    pub receivers: Vec<(String, f64)>,
    /// The latest receiver pin.
    pub latest: f64,
}

/// The window runs this many slews of the slowest switching line past the latest expected crossing of any
/// switching line, the victim's or an aggressor's at its own offset, and each victim pin is read again at its
/// end and must have settled. Against opposite aggressors bus8's XOR2xp5 victim came within 2 % of its rail
/// 2.5 of its own grounded slews after its crossing.
pub const SETTLE_SLEWS: f64 = 3.0;

/// The finals are read here before the stop, so that the last time point is not the one read.
const AFTER_WINDOW: f64 = 1e-12;

/// ngspice's longest step, s. A fiftieth of the edge of bus8's XOR2xp5 victim alone is 17 ps, and there its
/// grounded delay came out 0.39 ps late against a step of 1 ps, and 0.11 ps late at 5 ps.
pub const LONGEST_STEP: f64 = 5e-12;

/// ngspice's current tolerance in these decks, A, where the characterisation keeps its default of 1 pA. Near a
/// jump in the last crossing the kit's cells took ten Newton iterations a step at 1 pA and four times as long,
/// and at 100 pA no crossing of 115 copies on bus8, bus5 and bus3_rc moved by more than 5 fs.
pub const ABSTOL: f64 = 1e-10;

impl CoupledDeck<'_> {
    fn drive(&self, line: usize) -> LineDrive {
        if line == self.victim { LineDrive::Switch { line_rises: self.victim_rises } } else { self.others[line] }
    }

    fn check(&self) -> Result<()> {
        let lines = self.case.lines.len();
        if self.victim >= lines {
            bail!("bus {}: victim line {} is past the bus of {lines} lines", self.case.name, self.victim);
        }
        if self.others.len() != lines {
            bail!("bus {}: {} line drives for {lines} lines", self.case.name, self.others.len());
        }
        if self.expected.len() != lines {
            bail!("bus {}: expected figures of {} lines for {lines} lines", self.case.name, self.expected.len());
        }
        for line in (0..lines).filter(|line| matches!(self.drive(*line), LineDrive::Switch { .. })) {
            let Expected { delay, slew } = self.expected[line];
            if !(delay.is_finite() && slew.is_finite() && slew > 0.0) {
                bail!("bus {}: line {line} switches with an expected delay of {delay:e} s and slew of {slew:e} s", self.case.name);
            }
        }
        if self.taus.is_empty() {
            bail!("bus {}: no tau, so no copy to run", self.case.name);
        }
        if let Some(tau) = self.taus.iter().find(|tau| !tau.is_finite()) {
            bail!("bus {}: tau {tau} s", self.case.name);
        }
        if self.grounded {
            if self.taus.len() != 1 {
                bail!("bus {}: a grounded deck is one copy, not {}", self.case.name, self.taus.len());
            }
            if let Some(line) = (0..lines).find(|line| *line != self.victim && matches!(self.others[*line], LineDrive::Switch { .. })) {
                bail!("bus {}: line {line} switches in a grounded deck", self.case.name);
            }
        }
        Ok(())
    }

    /// The deck's name, which its messages and the cache show.
    pub fn name(&self) -> String {
        let lines: Vec<String> = (0..self.case.lines.len())
            .filter(|line| *line != self.victim)
            .map(|line| match self.others.get(line) {
                Some(LineDrive::Switch { line_rises }) => format!("line{line} {}", edge(*line_rises)),
                Some(LineDrive::Held { line_high }) => format!("line{line} {}", if *line_high { "high" } else { "low" }),
                None => format!("line{line} ?"),
            })
            .collect();
        let taus: Vec<String> = self.taus.iter().map(|tau| format!("{}", (tau * 1e15).round() / 1e3)).collect();
        let grounded = if self.grounded { ", couplings grounded" } else { "" };
        format!("bus {} victim line{} {}; {}; tau {} ps{grounded}", self.case.name, self.victim, edge(self.victim_rises), lines.join(", "), taus.join(" "))
    }
}

pub(crate) fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

pub(crate) fn whole_ps(time: f64) -> f64 {
    (time * 1e12 - 1e-6).ceil() / 1e12
}

fn setup<'s, 'h>(deck: &str, setups: &'s [CellSetup<'h>], name: &str) -> Result<&'s CellSetup<'h>> {
    setups.iter().find(|setup| setup.spec.name == name).with_context(|| format!("{deck}: no setup for {name}"))
}

/// A line's input edge from its line edge through its driver arc's sense.
fn input_rises(state: &SideState, line_rises: bool) -> bool {
    match state.sense {
        Sense::Positive => line_rises,
        Sense::Negative => !line_rises,
    }
}

/// The victim's pins as the SPEF names them: the driver pin, then each receiver pin.
pub fn victim_pins(case: &Case, victim: usize) -> Result<Vec<String>> {
    let line = case.lines.get(victim).with_context(|| format!("bus {}: no line {victim}", case.name))?;
    let mut pins = vec![bus::driver_pin(victim, catalogue::find(&line.driver.cell)?)];
    for (index, receiver) in line.receivers.iter().enumerate() {
        pins.push(format!("{}:{}", bus::receiver_instance(victim, index), receiver.pin));
    }
    Ok(pins)
}

/// The `.meas` name of a pin's last crossing in a copy, such as c2_rcv4_0_b; `in` is the victim's input.
pub fn measure_name(copy: usize, pin: &str) -> String {
    format!("c{copy}_{}", pin.replace(':', "_").to_ascii_lowercase())
}

/// The `.meas` name of a pin's voltage at the end of the window.
pub fn final_name(copy: usize, pin: &str) -> String {
    measure_name(copy, pin) + "_end"
}

/// The node of section node k of a line's ladder, as `Ladder::spice_prefixed` names it. A lumped-C line is one
/// node, the driver pin.
pub(crate) fn section_node(prefix: &str, model: bus::LineModel, k: usize) -> String {
    if k == 0 || model == bus::LineModel::LumpedC { format!("{prefix}_y") } else { format!("{prefix}_{k}") }
}

/// A deck with the span ngspice runs it over.
#[derive(Debug, Clone, PartialEq)]
pub struct Built {
    pub deck: Deck,
    /// The longest copy's stop and the largest step, s.
    pub stop: f64,
    pub step: f64,
    /// Each copy's stop, s.
    pub stops: Vec<f64>,
}

/// The deck of every copy, with its title, window and measures.
pub fn deck(run: &CoupledDeck, setups: &[CellSetup], layers: &[FittedLayer]) -> Result<Deck> {
    Ok(build(run, setups, layers)?.deck)
}

/// One line's cells, side state and input: its ramp and whether it rises where it switches in the deck, else
/// the level its input is held at.
pub(crate) struct Part<'s, 'h> {
    pub driver: &'s CellSetup<'h>,
    pub state: SideState,
    pub ramp: Option<(stimulus::Ramp, bool)>,
    pub input_high: bool,
    pub receivers: Vec<(&'s CellSetup<'h>, SideState)>,
}

/// Each line's part, from what it does in the deck.
pub(crate) fn parts<'s, 'h>(case: &Case, setups: &'s [CellSetup<'h>], name: &str, drive: impl Fn(usize) -> LineDrive) -> Result<Vec<Part<'s, 'h>>> {
    let mut parts = vec![];
    for (index, line) in case.lines.iter().enumerate() {
        let driver = setup(name, setups, &line.driver.cell)?;
        let state = bus::side_state(driver.spec, &line.driver.pin, line.driver.when.as_deref()).with_context(|| format!("{name}: line {index}"))?;
        let (ramp, input_high) = match drive(index) {
            LineDrive::Switch { line_rises } => {
                let rises = input_rises(&state, line_rises);
                (Some((stimulus::ramp(driver.header, line.slew * 1e-12, rises)?, rises)), false)
            }
            LineDrive::Held { line_high } => (None, input_rises(&state, line_high)),
        };
        let mut receivers = vec![];
        for receiver in &line.receivers {
            let cell = setup(name, setups, &receiver.cell)?;
            receivers.push((cell, bus::side_state(cell.spec, &receiver.pin, receiver.when.as_deref()).with_context(|| format!("{name}: line {index} receiver"))?));
        }
        parts.push(Part { driver, state, ramp, input_high, receivers });
    }
    Ok(parts)
}

/// The whole bus as a SPICE circuit, with the include lines of its cells, the `.nodeset` entries and each
/// line's receiver nodes.
pub(crate) struct Circuit {
    pub text: String,
    pub includes: Vec<String>,
    pub nodesets: Vec<String>,
    pub receivers: Vec<Vec<String>>,
}

/// The bus of `case` with its lines' parts: a switching line's input is the source `vinN` with the PWL that
/// `input_pwl` gives it, a held line's input a rail. Every ladder node is set to its line's level in
/// `starts_high`, and a grounded bus puts each coupling to ground on both of its lines.
pub(crate) fn circuit(case: &Case, parts: &[Part], layers: &[FittedLayer], name: &str, starts_high: &[bool], input_pwl: &dyn Fn(usize) -> String, grounded: bool) -> Result<Circuit> {
    let place = || name.to_string();
    let layer = layers.iter().find(|layer| layer.name == case.layer).with_context(|| format!("{name}: layer {} is not fitted", case.layer))?;
    let per_um = layer.bus(case.lines.len(), case.width, case.spacing).with_context(place)?;
    let caps = bus::line_caps(case, &per_um).with_context(place)?;
    let resistance = layer.resistance_per_um(case.width).with_context(place)? * case.length;
    let weights = bus::section_weights(case.model, case.sections);
    let vdd = parts.first().context("a bus of no line")?.driver.vdd;

    // Each line's couplings, put to ground in a grounded deck
    let coupled: Vec<f64> = (0..case.lines.len()).map(|line| caps.couplings.iter().filter(|(i, j, _)| *i == line || *j == line).map(|(_, _, value)| value).sum()).collect();

    let mut circuit = String::new();
    let mut includes: Vec<String> = vec![];
    let mut include = |setup: &CellSetup| {
        let line = format!(".include \"{}\"", setup.netlist_file.display());
        if !includes.contains(&line) {
            includes.push(line);
        }
    };
    let mut receivers = vec![];
    let mut nodesets = vec![];
    for (index, (line, part)) in case.lines.iter().zip(parts).enumerate() {
        let prefix = format!("l{index}");
        let context = || format!("{name}: line {index}");

        // Input
        let input = match part.ramp {
            Some(_) => {
                writeln!(circuit, "vin{index} in{index} 0 pwl({})", input_pwl(index))?;
                format!("in{index}")
            }
            None => if part.input_high { "vdd" } else { "vss" }.to_string(),
        };

        // Driver and ladder, each ladder node set to the line's starting level
        let level = if starts_high[index] { vdd } else { 0.0 };
        let last_node = match case.model {
            bus::LineModel::Distributed => case.sections,
            bus::LineModel::LumpedRc => 1,
            bus::LineModel::LumpedC => 0,
        };
        nodesets.extend((0..=last_node).map(|k| format!("v({})={level}", section_node(&prefix, case.model, k))));
        let ground = if grounded { caps.ground[index] + coupled[index] } else { caps.ground[index] };
        let ladder = Ladder { model: case.model, sections: case.sections, resistance, capacitance: ground, places: line.receivers.iter().map(|receiver| receiver.at).collect() };
        let (text, receiver_nodes) = ladder.spice_prefixed(&prefix).with_context(context)?;
        let pins = ports(part.driver, &line.driver.pin, &input, &format!("{prefix}_y"), &part.state.held).with_context(context)?;
        writeln!(circuit, "xdrv{index} {} {}", pins.join(" "), part.driver.spec.name)?;
        include(part.driver);
        circuit.push_str(&text);

        // Receivers
        for (k, ((receiver, (cell, state)), node)) in line.receivers.iter().zip(&part.receivers).zip(&receiver_nodes).enumerate() {
            let instance = bus::receiver_instance(index, k);
            let pins = ports(cell, &receiver.pin, node, &format!("{instance}_y"), &state.held).with_context(context)?;
            writeln!(circuit, "x{instance} {} {}", pins.join(" "), cell.spec.name)?;
            include(cell);
        }
        receivers.push(receiver_nodes);
    }

    // Couplings on the shared section nodes
    if !grounded {
        for &(i, j, value) in &caps.couplings {
            for (k, weight) in weights.iter().enumerate().filter(|(_, weight)| **weight > 0.0) {
                let (a, b) = (section_node(&format!("l{i}"), case.model, k), section_node(&format!("l{j}"), case.model, k));
                writeln!(circuit, "cc_{i}_{j}_{k} {a} {b} {:e}", value * weight)?;
            }
        }
    }
    Ok(Circuit { text: circuit, includes, nodesets, receivers })
}

/// The coupled template filled with a circuit and its control section, and the `.meas` names it reads.
pub(crate) fn render(name: String, first: &CellSetup, vdd: f64, circuit: Circuit, runs: &str, measures: Vec<String>) -> Result<Deck> {
    let values = BTreeMap::from([
        ("title", name.clone()),
        ("models", first.models.display().to_string()),
        ("includes", circuit.includes.join("\n")),
        ("temp", format!("{}", first.temp)),
        ("options", format!("{} abstol={ABSTOL:e}", characterise::OPTIONS)),
        ("vdd", format!("{vdd}")),
        ("circuit", circuit.text.trim_end().to_string()),
        ("nodesets", circuit.nodesets.chunks(8).map(|chunk| format!(".nodeset {}", chunk.join(" "))).collect::<Vec<_>>().join("\n")),
        ("runs", runs.trim_end().to_string()),
    ]);
    let mut deck = spice::COUPLED.render(name, &values)?;
    deck.measures = measures;
    Ok(deck)
}

/// The input PWL of a line that crosses its threshold at `cross` (s) on its ramp.
pub(crate) fn ramp_pwl(ramp: &stimulus::Ramp, rises: bool, cross: f64, vdd: f64) -> String {
    let shift = cross - ramp.t_mid;
    let (from, to) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
    format!("0 {from} {} {from} {} {to}", stimulus::spice(ramp.t_start + shift), stimulus::spice(ramp.t_end + shift))
}

/// The deck as `deck` writes it, with its stop and step.
pub fn build(run: &CoupledDeck, setups: &[CellSetup], layers: &[FittedLayer]) -> Result<Built> {
    run.check()?;
    let case = run.case;
    let name = run.name();
    let place = || name.clone();
    let parts = parts(case, setups, &name, |line| run.drive(line))?;
    let victim = &parts[run.victim];
    let vdd = victim.driver.vdd;
    let (_, victim_input_rises) = victim.ramp.context("the victim switches")?;

    let aggressors: Vec<usize> = (0..parts.len()).filter(|line| *line != run.victim && parts[*line].ramp.is_some()).collect();
    let switching: Vec<usize> = std::iter::once(run.victim).chain(aggressors.iter().copied()).collect();
    let time = stimulus::spice;

    // The step from the shortest expected output edge, the settling time from the slowest
    let mut slowest: f64 = 0.0;
    let mut shortest = f64::INFINITY;
    for &line in &switching {
        let LineDrive::Switch { line_rises } = run.drive(line) else { unreachable!("a switching line") };
        slowest = slowest.max(run.expected[line].slew);
        shortest = shortest.min(run.expected[line].slew * parts[line].driver.header.ramp_per_slew(edge(line_rises)).with_context(place)?);
    }
    let step = (shortest * stimulus::STEP_SHARE).min(LONGEST_STEP);

    // Each copy's victim crossing, late enough for its earliest aggressor to start after T_START, and its window
    let lead = |ramp: &stimulus::Ramp| ramp.t_mid - ramp.t_start;
    let tail = |ramp: &stimulus::Ramp| ramp.t_end - ramp.t_mid;
    let mut windows = vec![];
    for tau in &run.taus {
        let offset = |line: usize| if line == run.victim { 0.0 } else { *tau };
        let mut t0: f64 = 0.0;
        let mut last: f64 = 0.0;
        let mut crossing = f64::NEG_INFINITY;
        for &line in &switching {
            let (ramp, _) = parts[line].ramp.expect("a switching line has a ramp");
            t0 = t0.max(lead(&ramp) - offset(line));
            last = last.max(offset(line) + tail(&ramp));
            crossing = crossing.max(offset(line) + run.expected[line].delay);
        }
        let t0 = whole_ps(stimulus::T_START + t0);
        windows.push((t0, whole_ps(t0 + crossing.max(last) + SETTLE_SLEWS * slowest)));
    }

    // The bus, its inputs as copy 0 drives them
    let input_pwl = |line: usize, copy: usize| -> String {
        let (ramp, rises) = parts[line].ramp.expect("a switching line has a ramp");
        let cross = windows[copy].0 + if line == run.victim { 0.0 } else { run.taus[copy] };
        ramp_pwl(&ramp, rises, cross, vdd)
    };
    let starts_high: Vec<bool> = (0..case.lines.len())
        .map(|line| match run.drive(line) {
            LineDrive::Switch { line_rises } => !line_rises,
            LineDrive::Held { line_high } => line_high,
        })
        .collect();
    let circuit = circuit(case, &parts, layers, &name, &starts_high, &|line| input_pwl(line, 0), run.grounded)?;
    let victim_nodes = circuit.receivers[run.victim].clone();

    // Each copy a transient of its own: its inputs, its window, and its victim's input, driver pin and receivers
    let line_rises = run.victim_rises;
    let pins = victim_pins(case, run.victim)?;
    let header = victim.driver.header;
    let input_threshold = header.pct(&format!("input_threshold_pct_{}", edge(victim_input_rises)))? * vdd;
    let mut thresholds = vec![header.pct(&format!("output_threshold_pct_{}", edge(line_rises)))? * vdd];
    for (cell, _) in &victim.receivers {
        thresholds.push(cell.header.pct(&format!("input_threshold_pct_{}", edge(line_rises)))? * vdd);
    }
    let mut runs = String::new();
    let mut measures = vec![];
    for (copy, (tau, (_, stop))) in run.taus.iter().zip(&windows).enumerate() {
        writeln!(runs, "* copy {copy}: tau {} ps", (tau * 1e15).round() / 1e3)?;
        if copy > 0 {
            for &line in &switching {
                writeln!(runs, "alter @vin{line}[pwl] = [ {} ]", input_pwl(line, copy))?;
            }
        }
        writeln!(runs, "tran {step:e} {} 0 {step:e}", time(stop + AFTER_WINDOW))?;
        let mut measure = |text: String, name: String| -> Result<()> {
            writeln!(runs, "meas tran {name} {text}")?;
            measures.push(name);
            Ok(())
        };
        measure(format!("when v(in{})={input_threshold} {}=LAST", run.victim, edge(victim_input_rises)), measure_name(copy, "in"))?;
        let nodes = std::iter::once(format!("l{}_y", run.victim)).chain(victim_nodes.iter().cloned());
        for ((pin, threshold), node) in pins.iter().zip(&thresholds).zip(nodes) {
            measure(format!("when v({node})={threshold} {}=LAST", edge(line_rises)), measure_name(copy, pin))?;
            measure(format!("find v({node}) at={}", time(*stop)), final_name(copy, pin))?;
        }
        writeln!(runs, "destroy all")?;
    }

    let deck = render(name, victim.driver, vdd, circuit, &runs, measures)?;
    let stops: Vec<f64> = windows.iter().map(|(_, stop)| stop + AFTER_WINDOW).collect();
    Ok(Built { deck, stop: stops.iter().copied().fold(0.0, f64::max), step, stops })
}

/// Each copy's delays from the deck's measures. A missing crossing, or a victim pin not settled at its rail by
/// the end of the window, is an error naming the deck, the copy and the pin.
pub fn times(run: &CoupledDeck, setups: &[CellSetup], measures: &Measures) -> Result<Vec<CopyTimes>> {
    run.check()?;
    let name = run.name();
    let driver = setup(&name, setups, &run.case.lines[run.victim].driver.cell)?;
    let rail = if run.victim_rises { driver.vdd } else { 0.0 };
    let pins = victim_pins(run.case, run.victim)?;
    let mut found = vec![];
    for (copy, tau) in run.taus.iter().enumerate() {
        let place = |pin: &str| format!("{name}: copy {copy} (tau {} ps), pin {pin}", (tau * 1e15).round() / 1e3);
        let start = measures.get(&measure_name(copy, "in")).with_context(|| place("input"))?;
        let mut delays = vec![];
        for pin in &pins {
            let crossing = measures.get(&measure_name(copy, pin)).with_context(|| place(pin))?;
            let end = measures.get(&final_name(copy, pin)).with_context(|| place(pin))?;
            if (end - rail).abs() > characterise::SETTLED * driver.vdd {
                bail!("{}: {end} V at the end of the window, not settled at {rail} V", place(pin));
            }
            delays.push((pin.clone(), crossing - start));
        }
        let receivers = delays.split_off(1);
        let latest = receivers.iter().map(|(_, delay)| *delay).fold(f64::NEG_INFINITY, f64::max);
        found.push(CopyTimes { tau: *tau, driver: delays[0].1, receivers, latest });
    }
    Ok(found)
}

/// Every deck in one batch of the pool, and each copy's delays. A deck that fails fails the batch.
pub fn run(decks: &[CoupledDeck], setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<Vec<Vec<CopyTimes>>> {
    Ok(run_spent(decks, setups, layers, pool)?.into_iter().map(|measured| measured.copies).collect())
}

/// A count-based estimate of a deck's cost: lines × the steps of every copy's window at the largest step.
pub fn estimate(run: &CoupledDeck, built: &Built) -> u64 {
    let steps: u64 = built.stops.iter().map(|stop| (stop / built.step).ceil().max(1.0) as u64).sum();
    run.case.lines.len() as u64 * steps
}

/// One deck run on the calling thread once the pool's gate gives it a worker. It waits behind decks of a larger
/// estimate, where `waiting` copies, run later in decks of its own size, count towards its own.
pub fn run_in_turn(run: &CoupledDeck, waiting: usize, setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<Measured> {
    let built = build(run, setups, layers)?;
    let own = estimate(run, &built);
    let later = own / run.taus.len() as u64 * waiting as u64;
    let ran = pool.run_in_turn(&built.deck, own + later, "coupled decks")?;
    Ok(Measured { copies: times(run, setups, &ran.measures)?, stop: built.stop, step: built.step, spent: ran.spent })
}

/// Each line's expected figures at its edge in a deck, from the calculator's release-1 grounded runs of the bus.
/// A held line's figures are never read, and it is given those of its rising edge.
pub fn expected(bus: &Bus, victim: usize, victim_rises: bool, others: &[LineDrive]) -> Vec<Expected> {
    (0..bus.lines.len())
        .map(|line| {
            let rises = match others.get(line) {
                _ if line == victim => victim_rises,
                Some(LineDrive::Switch { line_rises }) => *line_rises,
                _ => true,
            };
            let (_, delay, slew) = bus.lines[line].latest(rises);
            Expected { delay, slew }
        })
        .collect()
}

/// One deck's copies with its span and what it cost.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub copies: Vec<CopyTimes>,
    pub stop: f64,
    pub step: f64,
    pub spent: Spent,
}

/// Every deck as `run` runs them, each with its span and cost.
pub fn run_spent(decks: &[CoupledDeck], setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<Vec<Measured>> {
    let built = decks.iter().map(|run| build(run, setups, layers)).collect::<Result<Vec<_>>>()?;
    let texts: Vec<Deck> = built.iter().map(|one| one.deck.clone()).collect();
    let ran = pool.run_spent(&texts, "coupled decks")?;
    let mut measured = vec![];
    for ((run, built), ran) in decks.iter().zip(&built).zip(ran) {
        measured.push(Measured { copies: times(run, setups, &ran.measures)?, stop: built.stop, step: built.step, spent: ran.spent });
    }
    Ok(measured)
}
