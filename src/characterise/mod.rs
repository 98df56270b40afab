//! Characterisation: decks for every arc, grid point, pin and input state of the chosen cells, run through the
//! pool in waves so that each deck's step and window follow from a measured neighbour (architecture §3).

pub mod ccsn;
pub mod grid;
pub mod refine;
pub mod stimulus;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::kit::catalogue::CellSpec;
use crate::kit::{CellNetlist, Corner, Kit};
use crate::liberty::{self, Arc, Curve, Header, InputPin, Leakage, Library, Receiver, Sense, Table, function};
use crate::spice::{self, Deck, Measures, Pool};
use refine::{Check, Refiner, Surface};
use stimulus::{Expected, Ramp, Window, spice as num};

/// ngspice's options in every deck: the KLU solver, gear integration, and a relative tolerance ten times
/// finer than ngspice's default. The operating point starts with gmin stepping (`noopiter`) because the
/// plain Newton start meets a singular matrix in the kit's stacked cells (NAND2xp5 with both inputs high);
/// gmin stepping then finds the same point, and a singular matrix stays an error everywhere else.
pub const OPTIONS: &str = "noopiter klu method=gear reltol=1e-4 chgtol=1e-16";

/// The input slew of the pin-capacitance decks, a point of the slew grid; their load is the grid's lightest.
pub const CAPACITANCE_SLEW: f64 = 10e-12;

/// How far the receiver's first and second capacitance, weighted by their shares of the swing, may lie from
/// the pin capacitance at CAPACITANCE_SLEW.
pub const RECEIVER_AGREEMENT: f64 = 0.01;

/// How far an output may end from its rail, as a share of the supply, before a deck fails.
pub const SETTLED: f64 = 0.02;

/// Points of a holding curve, evenly from 0 V to the supply.
pub const HELD_POINTS: usize = 29;

/// The share of its largest current that a holding curve may show at its own rail or against its sign.
pub const HELD_REST: f64 = 0.01;

/// How far, as a share of its largest current, a holding curve may fall between neighbours. ngspice's reltol
/// leaves this much noise on the flat end of a curve.
pub const HELD_SLACK: f64 = 1e-4;

/// A step that its measured output shows too long is run again this much under the allowed step.
const RERUN_MARGIN: f64 = 0.95;

/// A deck that ngspice gives up with "Timestep too small" is run again at this share of its step.
pub const STEP_SHRINK: f64 = 0.99;

/// What one cell needs in every deck.
pub struct CellSetup<'a> {
    pub spec: &'static CellSpec,
    pub netlist: CellNetlist,
    pub netlist_file: PathBuf,
    pub models: PathBuf,
    pub header: &'a Header,
    pub vdd: f64,
    pub temp: f64,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl CellSetup<'_> {
    /// The values every template shares.
    fn base(&self, title: String) -> Result<BTreeMap<&'static str, String>> {
        let mut nodes = vec![];
        for port in &self.netlist.ports {
            let known = port == "VDD" || port == "VSS" || self.spec.inputs.contains(&port.as_str()) || port == self.spec.output;
            if !known {
                bail!("{}: the port {port} of the kit's netlist is no supply and no pin of the plan", self.spec.name);
            }
            nodes.push(port.to_ascii_lowercase());
        }
        Ok(BTreeMap::from([
            ("title", title),
            ("models", self.models.display().to_string()),
            ("netlist", self.netlist_file.display().to_string()),
            ("temp", format!("{}", self.temp)),
            ("options", OPTIONS.to_string()),
            ("nodes", nodes.join(" ")),
            ("cell", self.spec.name.to_string()),
            ("vdd", format!("{}", self.vdd)),
            ("out", self.spec.output.to_ascii_lowercase()),
        ]))
    }

    /// Values of an input edge into a load: the side inputs, the ramp, the window and the step.
    fn edge(&self, values: &mut BTreeMap<&'static str, String>, arc: &ArcPlan, input_rises: bool, ramp: &Ramp, load: f64, window: &Window) {
        let (from, to) = if input_rises { (0.0, self.vdd) } else { (self.vdd, 0.0) };
        values.insert("held", self.held(arc));
        values.insert("pin", arc.pin.to_ascii_lowercase());
        values.insert("v_from", format!("{from}"));
        values.insert("v_to", format!("{to}"));
        values.insert("t_start", num(ramp.t_start));
        values.insert("t_end", num(ramp.t_end));
        values.insert("load", num(load));
        values.insert("step", num(window.step));
        // ngspice's last time point may fall a rounding short of the window's end, so every value is read
        // at `stop` and the run goes a picosecond further.
        values.insert("t_read", num(window.stop));
        values.insert("stop", num(window.stop + 1e-12));
    }

    /// The side inputs' sources, at the levels of the arc's side state.
    fn held(&self, arc: &ArcPlan) -> String {
        let lines: Vec<String> = arc
            .held
            .iter()
            .map(|(pin, high)| {
                let node = pin.to_ascii_lowercase();
                format!("v{node} {node} 0 {}", if *high { self.vdd } else { 0.0 })
            })
            .collect();
        lines.join("\n")
    }

    fn ramp_per_slew(&self, output_rises: bool) -> Result<f64> {
        self.header.ramp_per_slew(if output_rises { "rise" } else { "fall" })
    }
}

/// One timing group: the input that toggles the output, its sense and the side state it holds.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcPlan {
    pub cell: usize,
    pub pin: &'static str,
    pub sense: Sense,
    /// Liberty's `when` and SDF's `sdf_cond`; None where the input alone decides.
    pub when: Option<(String, String)>,
    /// Side inputs and their levels, tied in every deck of the arc exactly as `when` states.
    pub held: Vec<(&'static str, bool)>,
}

impl ArcPlan {
    pub fn input_rises(&self, output_rises: bool) -> bool {
        match self.sense {
            Sense::Positive => output_rises,
            Sense::Negative => !output_rises,
        }
    }

    /// The arc's row key on the pending list: `arc:CELL/PIN-OUT`, and `/SIDE=LEVEL,…` for a side state.
    pub fn key(&self, setup: &CellSetup) -> String {
        let side: Vec<String> = self.held.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        let side = if side.is_empty() { String::new() } else { format!("/{}", side.join(",")) };
        format!("arc:{}/{}-{}{side}", setup.spec.name, self.pin, setup.spec.output)
    }

    pub fn name(&self, setup: &CellSetup) -> String {
        let side = self.when.as_ref().map(|(when, _)| format!(" when {when}")).unwrap_or_default();
        format!("{} {}->{}{side}", setup.spec.name, self.pin, setup.spec.output)
    }
}

/// The arcs of a cell: every side state of the Boolean difference of its function, each tied in the decks
/// exactly as its `when` states.
pub fn arcs(cell: usize, spec: &'static CellSpec) -> Result<Vec<ArcPlan>> {
    let states = function::side_states(spec.function, spec.inputs).with_context(|| format!("the function of {}", spec.name))?;
    let pin = |name: &str| *spec.inputs.iter().find(|input| **input == name).expect("a pin of the cell");
    Ok(states
        .into_iter()
        .map(|state| ArcPlan {
            cell,
            pin: pin(&state.pin),
            sense: state.sense,
            when: state.when().zip(state.sdf_cond()),
            held: state.held.iter().map(|(name, high)| (pin(name), *high)).collect(),
        })
        .collect())
}

/// Delay and slew of an output edge from the delay deck's measures.
pub fn delay_and_slew(measures: &Measures, ramp: &Ramp, header: &Header, vdd: f64, rise: bool, deck: &str) -> Result<(f64, f64)> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let (t_mid, t_last, first, second, end) = (read("t_mid")?, read("t_mid_last")?, read("t_first")?, read("t_second")?, read("v_end")?);
    let rail = if rise { vdd } else { 0.0 };
    if (end - rail).abs() > SETTLED * vdd {
        bail!("{deck}: the output ends at {end:.4} V, not within {:.0} % of {rail} V", SETTLED * 100.0);
    }
    if (t_last - t_mid).abs() > 1e-15 {
        bail!("{deck}: the output crosses its threshold more than once ({t_mid:e} s and {t_last:e} s)");
    }
    let derate = header.number("slew_derate_from_library")?;
    let slew = (second - first) / derate;
    let delay = t_mid - ramp.t_mid;
    if !(slew > 0.0 && delay.is_finite()) {
        bail!("{deck}: slew {slew:e} s, delay {delay:e} s");
    }
    Ok((delay, slew))
}

/// The delay deck of one output edge at one point.
pub fn delay_deck(setup: &CellSetup, arc: &ArcPlan, rise: bool, slew: f64, load: f64, window: &Window) -> Result<Deck> {
    let header = setup.header;
    let out_edge = if rise { "rise" } else { "fall" };
    let input_rises = arc.input_rises(rise);
    let ramp = stimulus::ramp(header, slew, input_rises)?;
    let title = format!("{} {out_edge} slew {:.4} ps load {:.4} fF step {:.4} ps", arc.name(setup), slew * 1e12, load * 1e15, window.step * 1e12);
    let mut values = setup.base(title.clone())?;
    setup.edge(&mut values, arc, input_rises, &ramp, load, window);
    let lower = header.pct(&format!("slew_lower_threshold_pct_{out_edge}"))? * setup.vdd;
    let upper = header.pct(&format!("slew_upper_threshold_pct_{out_edge}"))? * setup.vdd;
    let (first, second) = if rise { (lower, upper) } else { (upper, lower) };
    values.insert("t_half", num(half_time(&ramp, window.stop)));
    values.insert("edge", out_edge.to_string());
    values.insert("v_mid", format!("{}", header.pct(&format!("output_threshold_pct_{out_edge}"))? * setup.vdd));
    values.insert("v_first", format!("{first}"));
    values.insert("v_second", format!("{second}"));
    spice::DELAY.render(format!("delay {title}"), &values)
}

/// The spans of an energy deck: the output's rise from `rise` to `fall`, and its fall from `fall` to `stop`,
/// each input ramp ending at `rise_end` and `fall_end`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EnergySpans {
    pub rise: f64,
    pub rise_end: f64,
    pub fall: f64,
    pub fall_end: f64,
    pub stop: f64,
}

impl EnergySpans {
    pub fn rise_length(&self) -> f64 {
        self.fall - self.rise
    }

    pub fn fall_length(&self) -> f64 {
        self.stop - self.fall
    }

    /// The middle of the quiet time after each ramp, rise and fall.
    pub fn halves(&self) -> (f64, f64) {
        ((self.rise_end + self.fall) / 2.0, (self.fall_end + self.stop) / 2.0)
    }
}

/// The energy deck of one arc at one point: the input ramps at `slew` so that the output rises, and back
/// after `quiet` so that it falls, with `quiet` again after the second ramp, `step` the largest timestep.
pub fn energy_deck(setup: &CellSetup, arc: &ArcPlan, slew: f64, load: f64, quiet: f64, step: f64) -> Result<(Deck, EnergySpans)> {
    let first = stimulus::ramp(setup.header, slew, arc.input_rises(true))?;
    let second = stimulus::ramp(setup.header, slew, arc.input_rises(false))?;
    if !(quiet > 0.0 && step > 0.0 && step < quiet) {
        bail!("{}: an energy deck needs a quiet span longer than its step ({quiet:e} s, {step:e} s)", arc.name(setup));
    }
    let fall = first.t_end + quiet;
    let fall_end = fall + second.length();
    let spans = EnergySpans { rise: first.t_start, rise_end: first.t_end, fall, fall_end, stop: fall_end + quiet };
    let halves = spans.halves();
    let title = format!("{} slew {:.4} ps load {:.4} fF quiet {:.1} ps step {:.4} ps", arc.name(setup), slew * 1e12, load * 1e15, quiet * 1e12, step * 1e12);
    let mut values = setup.base(title.clone())?;
    let (from, to) = if arc.input_rises(true) { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
    values.insert("held", setup.held(arc));
    values.insert("pin", arc.pin.to_ascii_lowercase());
    values.insert("v_from", format!("{from}"));
    values.insert("v_to", format!("{to}"));
    values.insert("load", num(load));
    values.insert("step", num(step));
    values.insert("t_rise", num(spans.rise));
    values.insert("t_rise_end", num(spans.rise_end));
    values.insert("t_rise_half", num(halves.0));
    values.insert("t_fall", num(spans.fall));
    values.insert("t_fall_end", num(spans.fall_end));
    values.insert("t_fall_half", num(halves.1));
    values.insert("t_read", num(spans.stop));
    values.insert("stop", num(spans.stop + 1e-12));
    Ok((spice::ENERGY.render(format!("energy {title}"), &values)?, spans))
}

/// The volts of a holding curve's points.
pub fn held_volts(vdd: f64) -> Vec<f64> {
    let last = (HELD_POINTS - 1) as f64;
    (0..HELD_POINTS).map(|k| vdd * k as f64 / last).collect()
}

/// The DC deck of an arc's output held where an output edge ends: the switching input at its final level, the
/// side inputs at their own, and the output swept from 0 V to the supply.
pub fn held_deck(setup: &CellSetup, arc: &ArcPlan, output_rises: bool) -> Result<Deck> {
    let title = format!("{} held {}", arc.name(setup), if output_rises { "high" } else { "low" });
    let mut values = setup.base(title.clone())?;
    let levels = std::iter::once((arc.pin, arc.input_rises(output_rises))).chain(arc.held.iter().copied());
    let inputs: Vec<String> = levels
        .map(|(pin, high)| {
            let node = pin.to_ascii_lowercase();
            format!("v{node} {node} 0 {}", if high { setup.vdd } else { 0.0 })
        })
        .collect();
    values.insert("inputs", inputs.join("\n"));
    values.insert("step", num(setup.vdd / (HELD_POINTS - 1) as f64));
    let measures: Vec<String> = held_volts(setup.vdd).iter().enumerate().map(|(k, volts)| format!(".meas dc i_{k} find i(vy) at={}", num(*volts))).collect();
    values.insert("measures", measures.join("\n"));
    spice::HELD.render(format!("held {title}"), &values)
}

/// The holding curve from its deck's measures, as current into the output pin.
pub fn holding_curve(measures: &Measures, vdd: f64, output_high: bool, deck: &str) -> Result<Curve> {
    let volts = held_volts(vdd);
    let mut amps = vec![];
    for k in 0..volts.len() {
        amps.push(-measures.get(&format!("i_{k}")).with_context(|| deck.to_string())?);
    }
    let curve = Curve { volts, amps };
    check_holding(&curve, output_high, deck)?;
    Ok(curve)
}

/// A held-low output sinks current that grows with the forced voltage and a held-high output sources current
/// that shrinks towards the supply, so both curves rise from left to right and rest at their own rail.
pub fn check_holding(curve: &Curve, output_high: bool, deck: &str) -> Result<()> {
    let (amps, volts) = (&curve.amps, &curve.volts);
    let level = if output_high { "high" } else { "low" };
    let largest = amps.iter().fold(0.0_f64, |most, value| most.max(value.abs()));
    if amps.len() < 2 || amps.len() != volts.len() || amps.iter().any(|value| !value.is_finite()) || !(largest > 0.0) {
        bail!("{deck}: the output held {level} gives no curve ({} volts, {} currents, largest {largest:e} A)", volts.len(), amps.len());
    }
    let rest = HELD_REST * largest;
    let rail = if output_high { amps.len() - 1 } else { 0 };
    if amps[rail].abs() > rest {
        bail!("{deck}: the output held {level} takes {:e} A at its own rail, over {:.0} % of its largest {largest:e} A", amps[rail], HELD_REST * 100.0);
    }
    let sign = if output_high { -1.0 } else { 1.0 };
    if let Some(k) = (0..amps.len()).find(|&k| sign * amps[k] < -rest) {
        bail!("{deck}: the output held {level} takes {:e} A at {:.4} V, against the sign of a held {level} output", amps[k], volts[k]);
    }
    if let Some(k) = (1..amps.len()).find(|&k| amps[k] < amps[k - 1] - HELD_SLACK * largest) {
        bail!("{deck}: the output held {level} falls from {:e} A at {:.4} V to {:e} A at {:.4} V", amps[k - 1], volts[k - 1], amps[k], volts[k]);
    }
    Ok(())
}

/// What every deck of a corner needs: the shipped header, the model card, the load envelope, and each cell's
/// netlist and area.
pub struct Prepared {
    pub corner: Corner,
    pub header: Header,
    pub models: PathBuf,
    pub vdd: f64,
    pub temp: f64,
    /// Farads: the longest bus line in odd mode.
    pub envelope: f64,
    pub cells: Vec<(&'static CellSpec, CellNetlist, PathBuf, f64)>,
    pub tail: TailLine,
}

/// The line behind the CCS noise proof's RC-tail input: its driver's netlist, and the line's whole R and C from
/// the platform's set_layer_rc.
pub struct TailLine {
    pub driver: (&'static CellSpec, CellNetlist, PathBuf),
    pub ohms: f64,
    pub farads: f64,
}

/// Reads the kit for the cells and writes each cell's netlist, as ngspice runs it, into `build/kit/`.
pub fn prepare(kit: &Kit, build: &Path, corner: Corner, cells: &[&'static CellSpec]) -> Result<Prepared> {
    let header = kit.header(corner)?;
    let models = kit.model_card(corner)?;
    let vdd = header.vdd()?;
    let temp = header.temperature()?;
    let envelope = grid::envelope(&kit.rcx_rules()?)?;
    let folder = build.join("kit");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let mut found = vec![];
    for spec in cells {
        let netlist = kit.cell_netlist(spec.name)?;
        let netlist_file = folder.join(format!("{}.sp", spec.name));
        spice::cache::write_atomic(&netlist_file, netlist.text.as_bytes(), 0)?;
        let area = kit.area(spec.name)?;
        found.push((*spec, netlist, netlist_file, area));
    }
    let tail_spec = crate::kit::catalogue::find(ccsn::TAIL_CELL)?;
    let tail_netlist = kit.cell_netlist(tail_spec.name)?;
    let tail_file = folder.join(format!("{}.sp", tail_spec.name));
    spice::cache::write_atomic(&tail_file, tail_netlist.text.as_bytes(), 0)?;
    let rc = crate::wire::tech::layer_rc(&crate::wire::Wiring::from_env()?.set_rc, ccsn::TAIL_LAYER)?;
    let tail = TailLine { driver: (tail_spec, tail_netlist, tail_file), ohms: rc.resistance.value * ccsn::TAIL_LENGTH_UM, farads: rc.capacitance.value * ccsn::TAIL_LENGTH_UM };
    Ok(Prepared { corner, header, models, vdd, temp, envelope, cells: found, tail })
}

impl Prepared {
    /// The setup of the RC-tail line's driver.
    pub fn tail_setup(&self) -> Result<CellSetup<'_>> {
        let (spec, netlist, file) = &self.tail.driver;
        self.setup(spec, netlist, file)
    }

    pub fn setups(&self) -> Result<Vec<CellSetup<'_>>> {
        self.cells.iter().map(|(spec, netlist, file, _)| self.setup(spec, netlist, file)).collect()
    }

    fn setup(&self, spec: &'static CellSpec, netlist: &CellNetlist, file: &Path) -> Result<CellSetup<'_>> {
        Ok(CellSetup {
            spec,
            netlist: netlist.clone(),
            netlist_file: file.to_path_buf(),
            models: self.models.clone(),
            header: &self.header,
            vdd: self.vdd,
            temp: self.temp,
            slews: grid::slews()?,
            loads: grid::loads(self.envelope, spec.kit_load_top_ff * 1e-15)?,
        })
    }
}

/// One output edge of one arc: its grid as first simulated, the step and window of each point, and its tables
/// after the refinement.
pub struct EdgeRun {
    pub arc: usize,
    pub rise: bool,
    pub base: Surface,
    pub windows: Vec<Window>,
    /// Joules, Liberty's internal energy at each point of the first grid whose supply settled in its window.
    pub energy: Vec<Option<f64>>,
    pub refined: Option<Refiner>,
}

/// An arc left out of the library, with its worst middle.
#[derive(Debug, Clone)]
pub struct Missed {
    pub arc: String,
    pub key: String,
    pub table: &'static str,
    pub check: Check,
}

/// A point run at the tied step and at the reference step.
#[derive(Debug, Clone)]
pub struct Reference {
    pub arc: String,
    pub edge: &'static str,
    pub slew: f64,
    pub load: f64,
    pub step: f64,
    pub tied: (f64, f64),
    pub reference: (f64, f64),
}

/// Decks, runs and core-seconds of one stage of the characterisation.
#[derive(Debug, Clone, serde::Serialize)]
pub struct Stage {
    pub name: String,
    pub decks: usize,
    pub runs: usize,
    pub core_seconds: f64,
}

pub struct Outcome {
    pub library: Library,
    pub missed: Vec<Missed>,
    /// Every middle and edge point compared with the tables: arc, table name, check.
    pub checks: Vec<(String, &'static str, Check)>,
    pub references: Vec<Reference>,
    /// Points that the refinement added to the slew and load indices, over all tables.
    pub added: usize,
    pub stages: Vec<Stage>,
    /// Each cell's first slew and load indices.
    pub grids: Vec<(String, Vec<f64>, Vec<f64>)>,
    /// The CCS noise proof of every timing group; a group that fails it is written without its model.
    pub ccsn: Vec<ccsn::GroupProof>,
}

/// One delay deck to run and what it is tied to.
struct Point {
    edge: usize,
    slew: f64,
    load: f64,
    expected: Option<Expected>,
}

/// The measured delay and slew of a point, and the window it ran in, with its internal energy where the
/// supply had settled in that window.
struct Measured {
    delay: f64,
    slew: f64,
    energy: Option<f64>,
    window: Window,
}

struct Run<'a> {
    setups: &'a [CellSetup<'a>],
    arcs: &'a [ArcPlan],
    edges: Vec<(usize, bool)>,
    pool: &'a Pool,
    stages: Vec<Stage>,
}

impl Run<'_> {
    fn setup(&self, edge: usize) -> (&CellSetup<'_>, &ArcPlan, bool) {
        let (arc, rise) = self.edges[edge];
        let plan = &self.arcs[arc];
        (&self.setups[plan.cell], plan, rise)
    }

    /// Tracks the pool's counters across a stage.
    fn stage<T>(&mut self, name: &str, body: impl FnOnce(&mut Self) -> Result<T>) -> Result<T> {
        let before = (self.pool.stats.decks(), self.pool.stats.runs(), self.pool.stats.core_seconds());
        let found = body(self)?;
        let stats = &self.pool.stats;
        self.stages.push(Stage {
            name: name.to_string(),
            decks: stats.decks() - before.0,
            runs: stats.runs() - before.1,
            core_seconds: ((stats.core_seconds() - before.2) * 10.0).round() / 10.0,
        });
        Ok(found)
    }

    fn ramp_of(&self, edge: usize, slew: f64) -> Result<Ramp> {
        let (setup, arc, rise) = self.setup(edge);
        stimulus::ramp(setup.header, slew, arc.input_rises(rise))
    }

    fn window_of(&self, edge: usize, point: &Point, expected: Option<&Expected>) -> Result<(Ramp, f64, Window)> {
        let (setup, arc, rise) = self.setup(edge);
        let ramp = stimulus::ramp(setup.header, point.slew, arc.input_rises(rise))?;
        let per_slew = setup.ramp_per_slew(rise)?;
        let window = stimulus::window(&ramp, per_slew, expected).with_context(|| format!("{} at slew {:e} load {:e}", arc.name(setup), point.slew, point.load))?;
        Ok((ramp, per_slew, window))
    }

    /// Runs delay decks, and runs again once, with a shorter step, every deck whose measured output edge shows
    /// its step too long. A deck that ngspice gives up with "Timestep too small" runs again once at a step
    /// STEP_SHRINK shorter, which the step rule allows. A second miss of either kind is an error.
    fn measure(&self, points: &[Point], what: &str) -> Result<Vec<Measured>> {
        let mut expected: Vec<Option<Expected>> = points.iter().map(|p| p.expected).collect();
        let mut found: Vec<Option<Measured>> = points.iter().map(|_| None).collect();
        let mut retied = vec![false; points.len()];
        let mut shrunk = vec![false; points.len()];
        for attempt in 0..4 {
            let open: Vec<usize> = (0..points.len()).filter(|&at| found[at].is_none()).collect();
            if open.is_empty() {
                break;
            }
            let mut decks = vec![];
            let mut shapes = vec![];
            for &at in &open {
                let point = &points[at];
                let (setup, arc, rise) = self.setup(point.edge);
                let (ramp, per_slew, mut window) = self.window_of(point.edge, point, expected[at].as_ref())?;
                if shrunk[at] {
                    window.step *= STEP_SHRINK;
                }
                decks.push(delay_deck(setup, arc, rise, point.slew, point.load, &window)?);
                shapes.push((ramp, per_slew, window));
            }
            let label = if attempt == 0 { what.to_string() } else { format!("{what}, run again") };
            let results = self.pool.try_run(&decks, &label);
            let mut failures = vec![];
            for ((&at, result), (deck, (ramp, per_slew, window))) in open.iter().zip(results).zip(decks.iter().zip(&shapes)) {
                let measures = match result {
                    Ok(measures) => measures,
                    Err(error) if error.is::<spice::pool::TimestepTooSmall>() && !shrunk[at] => {
                        shrunk[at] = true;
                        continue;
                    }
                    Err(error) => {
                        failures.push(format!("{error:#}"));
                        continue;
                    }
                };
                let (setup, _, rise) = self.setup(points[at].edge);
                let (delay, slew) = delay_and_slew(&measures, ramp, setup.header, setup.vdd, rise, &deck.name)?;
                match stimulus::check_step(*per_slew, window.step, (delay, slew)) {
                    Ok(()) => {
                        let load = points[at].load;
                        let energy = match supply_settled(&measures, ramp, window.stop, load, setup.vdd, rise, &deck.name)? {
                            true => Some(internal_energy(&measures, ramp, window.stop, load, setup.vdd, rise, &deck.name)?),
                            false => None,
                        };
                        found[at] = Some(Measured { delay, slew, energy, window: *window })
                    }
                    Err(_) if !retied[at] => {
                        retied[at] = true;
                        expected[at] = Some(self::retied(expected[at], delay, slew));
                    }
                    Err(allowed) => bail!("{}: the step {:e} s is still longer than the {allowed:e} s its output edge allows", deck.name, window.step),
                }
            }
            if !failures.is_empty() {
                let shown: Vec<&str> = failures.iter().take(3).map(String::as_str).collect();
                bail!("{label}: {} of {} decks failed; first: {}", failures.len(), decks.len(), shown.join(" | "));
            }
        }
        found.into_iter().map(|m| m.context("a deck was never measured")).collect()
    }
}

/// Characterises the prepared cells.
pub fn characterise(prepared: &Prepared, pool: &Pool, count: usize) -> Result<Outcome> {
    let setups = prepared.setups()?;
    let mut arcs = vec![];
    for (cell, setup) in setups.iter().enumerate() {
        arcs.extend(self::arcs(cell, setup.spec)?);
    }
    let edges: Vec<(usize, bool)> = (0..arcs.len()).flat_map(|arc| [(arc, true), (arc, false)]).collect();
    let mut run = Run { setups: &setups, arcs: &arcs, edges, pool, stages: vec![] };

    let mut edge_runs = run.stage("grid", |run| grid_waves(run))?;
    run.stage("between the points", |run| refine_all(run, &mut edge_runs, count))?;
    let references = run.stage("reference step", |run| reference_check(run, &edge_runs))?;
    let energy = run.stage("energy", |run| energies(run, &edge_runs))?;
    let capacitance = run.stage("pin capacitance", |run| capacitances(run, &edge_runs))?;
    let receivers = run.stage("receiver capacitance", |run| receivers(run, &edge_runs, &capacitance))?;
    let leakage = run.stage("leakage", |run| leakages(run))?;
    let held = run.stage("holding curves", |run| holding_curves(run))?;

    // CCS noise: the stages' tables and vectors, then each group's model against the kit cell
    let groups = ccsn::groups(&setups, &arcs)?;
    let models = run.stage("ccsn tables and vectors", |run| ccsn::characterise(run.pool, run.setups, run.arcs, &groups, &edge_runs))?;
    let tail_setup = prepared.tail_setup()?;
    let tails = run.stage("ccsn rc tails", |run| ccsn::tails(run.pool, &tail_setup, prepared.tail.ohms, prepared.tail.farads))?;
    let held_of: Vec<Option<[Curve; 2]>> = groups.iter().map(|group| Some(held[group.arc].clone())).collect();
    let models = models.iter().map(|model| liberty::writer::as_written(model, &prepared.header)).collect::<Result<Vec<_>>>()?;
    let fitted = ccsn::fit_millers(&setups, &arcs, &groups, models, &prepared.header)?;
    let mut models = vec![];
    for (group, (model, failed)) in groups.iter().zip(fitted) {
        if let Some(reason) = failed {
            let arc = &arcs[group.arc];
            eprintln!("{}: the Miller capacitances keep their measured values, their fit failed: {reason}", arc.name(&setups[arc.cell]));
        }
        models.push(model);
    }
    let offered: Vec<Option<&crate::ccsn::Ccsn>> = models.iter().map(Some).collect();
    let proofs = run.stage("ccsn proof", |run| ccsn::prove(run.pool, run.setups, run.arcs, &groups, &offered, &held_of, &tails))?;
    let mut kept: Vec<Option<crate::ccsn::Ccsn>> = vec![None; arcs.len()];
    for ((group, model), proof) in groups.iter().zip(models).zip(&proofs) {
        if proof.passes() {
            kept[group.arc] = Some(model);
        }
    }

    let mut pins = vec![];
    for (setup, caps) in setups.iter().zip(&capacitance) {
        for (pin, pair) in setup.spec.inputs.iter().zip(caps) {
            pins.push((format!("{}/{pin}", setup.spec.name), pair[0].min(pair[1])));
        }
    }
    for setup in &setups {
        grid::check_floor(&setup.loads, &pins)?;
    }

    // Misses and every check, per arc.
    let mut missed = vec![];
    let mut checks = vec![];
    let mut added = 0;
    for (at, edge) in edge_runs.iter().enumerate() {
        let (setup, arc, rise) = run.setup(at);
        let names = if rise { ["cell_rise", "rise_transition"] } else { ["cell_fall", "fall_transition"] };
        let refiner = edge.refined.as_ref().expect("refined");
        added += refiner.surface.index_1.len() + refiner.surface.index_2.len() - edge.base.index_1.len() - edge.base.index_2.len();
        for check in &refiner.checks {
            checks.push((arc.name(setup), names[check.output], check.clone()));
        }
        if let Some(worst) = refine::worst(refiner.missed())? {
            let found = Missed { arc: arc.name(setup), key: arc.key(setup), table: names[worst.output], check: worst.clone() };
            match missed.iter_mut().find(|m: &&mut Missed| m.key == found.key) {
                Some(other) if other.check.ratio() >= found.check.ratio() => {}
                Some(other) => *other = found,
                None => missed.push(found),
            }
        }
    }

    let library = assemble(prepared, &setups, &arcs, &edge_runs, &energy, &capacitance, &receivers, &leakage, &held, &missed, kept)?;
    let grids = setups.iter().map(|s| (s.spec.name.to_string(), s.slews.clone(), s.loads.clone())).collect();
    Ok(Outcome { library, missed, checks, references, added, stages: run.stages, grids, ccsn: proofs })
}

/// The grid of every edge, in waves along its anti-diagonals: each point is tied to the neighbours below it in
/// slew, or, on the fastest row, in load. The first point of each edge has no neighbour.
fn grid_waves(run: &mut Run) -> Result<Vec<EdgeRun>> {
    let mut runs = vec![];
    let mut measured: Vec<Vec<Option<Measured>>> = vec![];
    for (edge, &(arc, rise)) in run.edges.iter().enumerate() {
        let (setup, _, _) = run.setup(edge);
        let n = setup.slews.len() * setup.loads.len();
        measured.push((0..n).map(|_| None).collect());
        runs.push(EdgeRun { arc, rise, base: Surface { index_1: vec![], index_2: vec![], values: vec![] }, windows: vec![], energy: vec![], refined: None });
    }
    let waves = run.setups.iter().map(|setup| setup.slews.len() + setup.loads.len() - 1).max().unwrap_or(0);
    for wave in 0..waves {
        let mut points = vec![];
        let mut places = vec![];
        for (edge, found) in measured.iter().enumerate() {
            let setup = run.setup(edge).0;
            let (slews, loads) = (&setup.slews, &setup.loads);
            for i in 0..slews.len() {
                let Some(j) = wave.checked_sub(i) else { continue };
                if j >= loads.len() {
                    continue;
                }
                let value = |i: usize, j: usize| found[i * loads.len() + j].as_ref().context("a point below was not run");
                let expected = if i > 0 {
                    let below = value(i - 1, j)?;
                    let further = if i > 1 { Some(value(i - 2, j)?) } else { None };
                    Some(Expected::from_below(below.delay, below.slew, growth(below, further, slews[i] / slews[i - 1])))
                } else if j > 0 {
                    let below = value(0, j - 1)?;
                    let further = if j > 1 { Some(value(0, j - 2)?) } else { None };
                    Some(Expected::from_below(below.delay, below.slew, growth(below, further, loads[j] / loads[j - 1])))
                } else {
                    None
                };
                points.push(Point { edge, slew: slews[i], load: loads[j], expected });
                places.push((edge, i * loads.len() + j));
            }
        }
        let results = run.measure(&points, &format!("grid wave {}/{waves}", wave + 1))?;
        for ((edge, at), result) in places.into_iter().zip(results) {
            measured[edge][at] = Some(result);
        }
    }
    for (edge, found) in measured.into_iter().enumerate() {
        let setup = run.setup(edge).0;
        let found: Vec<Measured> = found.into_iter().map(|m| m.context("a grid point was never run")).collect::<Result<_>>()?;
        runs[edge].base = Surface {
            index_1: setup.slews.clone(),
            index_2: setup.loads.clone(),
            values: vec![found.iter().map(|m| m.delay).collect(), found.iter().map(|m| m.slew).collect()],
        };
        runs[edge].windows = found.iter().map(|m| m.window).collect();
        runs[edge].energy = found.iter().map(|m| m.energy).collect();
    }
    Ok(runs)
}

/// What a deck whose step was too long is tied to when it runs again: its own measured output, a little
/// faster, in a window no shorter than before.
fn retied(before: Option<Expected>, delay: f64, slew: f64) -> Expected {
    let before = before.unwrap_or(Expected { slew_least: slew, delay_least: delay, delay_most: delay.max(0.0), slew_most: slew });
    Expected {
        slew_least: RERUN_MARGIN * slew,
        delay_least: RERUN_MARGIN * before.delay_least.min(delay),
        delay_most: before.delay_most.max(delay),
        slew_most: before.slew_most.max(slew),
    }
}

/// How much delay and slew grow over one more step of the index: as over the last step, between 1 and the
/// index's own ratio, which bounds a delay or slew that grows linearly from a positive intercept.
fn growth(below: &Measured, further: Option<&Measured>, ratio: f64) -> (f64, f64) {
    let Some(further) = further else { return (ratio, ratio) };
    let step = |now: f64, before: f64| if now > 0.0 && before > 0.0 { (now / before).clamp(1.0, ratio) } else { ratio };
    (step(below.delay, further.delay), step(below.slew, further.slew))
}

/// What a point inside the first grid can be expected to do: its cell's lower corner bounds the output slew
/// from below, its upper corner the delay and slew from above.
fn expected_inside(base: &Surface, slew: f64, load: f64) -> Expected {
    let (i, j) = base.cell_of(slew, load);
    let width = base.index_2.len();
    let at = |i: usize, j: usize| (base.values[0][i * width + j], base.values[1][i * width + j]);
    Expected::between(at(i, j), at((i + 1).min(base.index_1.len() - 1), (j + 1).min(width - 1)))
}

/// The refinement of every edge, all edges' points in one pool batch a step.
fn refine_all(run: &mut Run, edge_runs: &mut [EdgeRun], count: usize) -> Result<()> {
    for (edge, edge_run) in edge_runs.iter_mut().enumerate() {
        let (setup, arc, rise) = run.setup(edge);
        let seed = refine::SEED ^ refine::hash(&format!("{} {}", arc.name(setup), if rise { "rise" } else { "fall" }));
        edge_run.refined = Some(Refiner::new(edge_run.base.clone(), count, seed)?);
    }
    for step in 1.. {
        let mut points = vec![];
        let mut owners = vec![];
        for (edge, edge_run) in edge_runs.iter().enumerate() {
            let refiner = edge_run.refined.as_ref().expect("refiner");
            if refiner.done() {
                continue;
            }
            for &(slew, load) in refiner.wants() {
                points.push(Point { edge, slew, load, expected: Some(expected_inside(&edge_run.base, slew, load)) });
            }
            owners.push((edge, refiner.wants().len()));
        }
        if owners.is_empty() {
            break;
        }
        let mut results = run.measure(&points, &format!("between the points, step {step}"))?.into_iter();
        for (edge, taken) in owners {
            let values: Vec<Vec<f64>> = results.by_ref().take(taken).map(|m| vec![m.delay, m.slew]).collect();
            edge_runs[edge].refined.as_mut().expect("refiner").give(values)?;
        }
    }
    Ok(())
}

/// The grid corners run again at REFERENCE_STEP: the fastest input into the lightest load, the slowest into
/// the heaviest, and the fastest into the heaviest, where the step tied to the output is coarsest against the
/// input ramp.
pub fn reference_corners(slews: usize, loads: usize) -> [(usize, usize); 3] {
    [(0, 0), (slews - 1, loads - 1), (0, loads - 1)]
}

/// The edge whose tied step is longest, the earlier where two are equal. A step that is no number is an error.
pub fn coarsest(steps: &[(usize, f64)]) -> Result<Option<usize>> {
    let mut found: Option<(usize, f64)> = None;
    for &(edge, step) in steps {
        if !(step > 0.0 && step.is_finite()) {
            bail!("edge {edge} ran with a step of {step:e} s");
        }
        if found.is_none_or(|(_, longest)| step > longest) {
            found = Some((edge, step));
        }
    }
    Ok(found.map(|(edge, _)| edge))
}

/// The reference corners of each cell and output edge, in the same window as the tied run, on the cell's arc
/// whose step at the fast-input heavy-load corner is longest.
fn reference_check(run: &mut Run, edge_runs: &[EdgeRun]) -> Result<Vec<Reference>> {
    let mut decks = vec![];
    let mut edges = vec![];
    let mut found = vec![];
    for (c, setup) in run.setups.iter().enumerate() {
        for output_rises in [true, false] {
            let (slews, loads) = (setup.slews.len(), setup.loads.len());
            // Row-major: the fastest slew's heaviest load
            let heavy = loads - 1;
            let steps: Vec<(usize, f64)> = (0..edge_runs.len())
                .filter(|&edge| run.arcs[run.edges[edge].0].cell == c && run.edges[edge].1 == output_rises)
                .map(|edge| (edge, edge_runs[edge].windows[heavy].step))
                .collect();
            let edge = coarsest(&steps)?.with_context(|| format!("{}: no arc to check the step on", setup.spec.name))?;
            let (_, arc, rise) = run.setup(edge);
            let base = &edge_runs[edge].base;
            for (i, j) in reference_corners(slews, loads) {
                let at = i * base.index_2.len() + j;
                let tied = edge_runs[edge].windows[at];
                let window = Window { step: stimulus::REFERENCE_STEP, stop: tied.stop };
                let (slew, load) = (base.index_1[i], base.index_2[j]);
                decks.push(delay_deck(setup, arc, rise, slew, load, &window)?);
                edges.push(edge);
                found.push(Reference {
                    arc: arc.name(setup),
                    edge: if rise { "rise" } else { "fall" },
                    slew,
                    load,
                    step: tied.step,
                    tied: (base.values[0][at], base.values[1][at]),
                    reference: (f64::NAN, f64::NAN),
                });
            }
        }
    }
    let results = run.pool.run(&decks, "reference step")?;
    let mut failures = vec![];
    for (((reference, measures), deck), &edge) in found.iter_mut().zip(&results).zip(&decks).zip(&edges) {
        let (setup, arc, rise) = run.setup(edge);
        let ramp = stimulus::ramp(setup.header, reference.slew, arc.input_rises(rise))?;
        reference.reference = delay_and_slew(measures, &ramp, setup.header, setup.vdd, rise, &deck.name)?;
        if let Err(error) = stimulus::check_reference(&deck.name, reference.tied, reference.reference) {
            failures.push(format!("{error:#}"));
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} reference decks miss:\n  {}", failures.len(), decks.len(), failures.join("\n  "));
    }
    Ok(found)
}

/// Internal energy of each arc and edge on every other point of its first grid, from the delay decks there. A
/// point whose supply had not settled in its delay deck's window runs again in a window doubled until it has.
fn energies(run: &mut Run, edge_runs: &[EdgeRun]) -> Result<Vec<Table>> {
    let mut tables = vec![];
    let mut open = vec![];
    for (edge, edge_run) in edge_runs.iter().enumerate() {
        let base = &edge_run.base;
        let (slews, loads) = (grid::every_other(&base.index_1), grid::every_other(&base.index_2));
        let mut values = vec![];
        for &slew in &slews {
            let i = base.index_1.iter().position(|&s| s == slew).expect("a grid slew");
            for &load in &loads {
                let j = base.index_2.iter().position(|&l| l == load).expect("a grid load");
                let at = i * base.index_2.len() + j;
                match edge_run.energy[at] {
                    Some(energy) => values.push(energy),
                    None => {
                        open.push((edge, tables.len(), values.len(), slew, load, doubled_window(&run.ramp_of(edge, slew)?, edge_run.windows[at])));
                        values.push(f64::NAN);
                    }
                }
            }
        }
        tables.push((slews, loads, values));
    }

    let windows = open.iter().map(|job| job.5).collect();
    let render = |at: usize, window: &Window| -> Result<(Deck, Ramp)> {
        let (edge, _, _, slew, load, _) = open[at];
        let (setup, arc, rise) = run.setup(edge);
        Ok((delay_deck(setup, arc, rise, slew, load, window)?, run.ramp_of(edge, slew)?))
    };
    let settled = |at: usize, measures: &Measures, ramp: &Ramp, stop: f64, deck: &str| -> Result<bool> {
        let (edge, _, _, _, load, _) = open[at];
        let (setup, _, rise) = run.setup(edge);
        supply_settled(measures, ramp, stop, load, setup.vdd, rise, deck)
    };
    let found = run_until(run.pool, windows, render, settled, "the supply current", "energy")?;
    for ((edge, table, place, _, load, _), (measures, ramp, window)) in open.iter().zip(&found) {
        let (setup, arc, rise) = run.setup(*edge);
        let name = format!("energy {} {} at load {:e} F", arc.name(setup), if rise { "rise" } else { "fall" }, load);
        tables[*table].2[*place] = internal_energy(measures, ramp, window.stop, *load, setup.vdd, rise, &name)?;
    }
    tables.into_iter().map(|(slews, loads, values)| Table::new(slews, loads, values)).collect()
}

/// A delay deck's window with the time after its ramp doubled.
fn doubled_window(ramp: &Ramp, window: Window) -> Window {
    Window { step: window.step, stop: doubled(ramp, window.stop) }
}

/// The first edge of the cell's arcs in which the pin's input rises or falls.
fn pin_edge(run: &Run, cell: usize, pin: &str, rising: bool) -> Result<usize> {
    run.edges
        .iter()
        .position(|&(arc, rise)| run.arcs[arc].cell == cell && run.arcs[arc].pin == pin && run.arcs[arc].input_rises(rise) == rising)
        .with_context(|| format!("{}: no arc from {pin}", run.setups[cell].spec.name))
}

/// One deck of charge into an input pin: a pin-capacitance deck, or a receiver deck that also splits the charge
/// at the threshold.
#[derive(Debug, Clone, Copy)]
struct ChargeJob {
    edge: usize,
    rising: bool,
    slew: f64,
    window: Window,
    receiver: bool,
}

impl Run<'_> {
    fn charge_deck(&self, job: &ChargeJob, window: &Window) -> Result<(Deck, Ramp)> {
        let (setup, arc, _) = self.setup(job.edge);
        let load = setup.loads[0];
        if job.receiver {
            receiver_deck(setup, arc, job.rising, job.slew, load, window)
        } else {
            capacitance_deck(setup, arc, job.rising, job.slew, load, window)
        }
    }

    fn settled(&self, jobs: Vec<ChargeJob>, what: &str) -> Result<Vec<(Measures, Ramp, Window)>> {
        let windows = jobs.iter().map(|job| job.window).collect();
        run_settled(self.pool, windows, |at, window| self.charge_deck(&jobs[at], window), what)
    }
}

/// Runs charge decks, doubling the time after the ramp of each deck whose input current has not settled, at
/// most SETTLE_DOUBLINGS times. `render` gives the deck of a job in a window. Gives each deck's measures, ramp
/// and the window it settled in.
pub fn run_settled(
    pool: &Pool,
    windows: Vec<Window>,
    render: impl Fn(usize, &Window) -> Result<(Deck, Ramp)>,
    what: &str,
) -> Result<Vec<(Measures, Ramp, Window)>> {
    run_until(pool, windows, render, |_, measures, ramp, stop, deck| input_settled(measures, ramp, stop, deck), "the input current", what)
}

/// Runs decks, doubling the time after the ramp of each deck that `settled` finds unsettled, at most
/// SETTLE_DOUBLINGS times; `current` names what settles, for the error.
pub fn run_until(
    pool: &Pool,
    mut windows: Vec<Window>,
    render: impl Fn(usize, &Window) -> Result<(Deck, Ramp)>,
    settled: impl Fn(usize, &Measures, &Ramp, f64, &str) -> Result<bool>,
    current: &str,
    what: &str,
) -> Result<Vec<(Measures, Ramp, Window)>> {
    let mut found: Vec<Option<(Measures, Ramp, Window)>> = windows.iter().map(|_| None).collect();
    for doubling in 0..=SETTLE_DOUBLINGS {
        let open: Vec<usize> = (0..windows.len()).filter(|&at| found[at].is_none()).collect();
        if open.is_empty() {
            break;
        }
        let mut decks = vec![];
        let mut ramps = vec![];
        for &at in &open {
            let (deck, ramp) = render(at, &windows[at])?;
            decks.push(deck);
            ramps.push(ramp);
        }
        let label = if doubling == 0 { what.to_string() } else { format!("{what}, window doubled {doubling} times") };
        let results = pool.run(&decks, &label)?;
        for ((&at, measures), (deck, ramp)) in open.iter().zip(results).zip(decks.iter().zip(ramps)) {
            let window = windows[at];
            if settled(at, &measures, &ramp, window.stop, &deck.name)? {
                found[at] = Some((measures, ramp, window));
            } else if doubling == SETTLE_DOUBLINGS {
                bail!(
                    "{}: {current} has not settled {:.0} ps after the ramp, after {SETTLE_DOUBLINGS} doublings of the window",
                    deck.name,
                    (window.stop - ramp.t_end) * 1e12
                );
            } else {
                windows[at].stop = doubled(&ramp, window.stop);
            }
        }
    }
    found.into_iter().map(|m| m.context("a deck was never run to its end")).collect()
}

/// The pin-capacitance deck of one pin edge at one slew, into `load` and in `window`, with its ramp.
pub fn capacitance_deck(setup: &CellSetup, arc: &ArcPlan, rising: bool, slew: f64, load: f64, window: &Window) -> Result<(Deck, Ramp)> {
    let ramp = stimulus::ramp(setup.header, slew, rising)?;
    let title = format!("{} pin {} {}", setup.spec.name, arc.pin, if rising { "rising" } else { "falling" });
    let mut values = setup.base(title.clone())?;
    setup.edge(&mut values, arc, rising, &ramp, load, window);
    values.insert("t_half", num(half_time(&ramp, window.stop)));
    Ok((spice::CAPACITANCE.render(format!("capacitance {title}"), &values)?, ramp))
}

/// The share of an input's charge that may still flow in the second half of the time after its ramp, beyond
/// the pin's standing current. BUFx8's input goes on drawing about 1 µA for tens of picoseconds after its
/// output has settled, while its internal node moves, so the delay deck's window is too short for it.
pub const SETTLE_SHARE: f64 = 1e-3;

/// How often a charge deck's window may double before the characterisation stops.
pub const SETTLE_DOUBLINGS: usize = 6;

/// The middle of the time after the ramp.
pub fn half_time(ramp: &Ramp, stop: f64) -> f64 {
    ramp.t_end + (stop - ramp.t_end) / 2.0
}

/// The window with twice the time after the ramp, on a whole picosecond.
pub fn doubled(ramp: &Ramp, stop: f64) -> f64 {
    let stop = ramp.t_end + 2.0 * (stop - ramp.t_end);
    (stop * 1e12 - 1e-6).ceil() / 1e12
}

/// Whether the input current of a charge deck has settled: the charge of the second half of the time after the
/// ramp, less the standing current over it, within SETTLE_SHARE of the whole charge.
pub fn input_settled(measures: &Measures, ramp: &Ramp, stop: f64, deck: &str) -> Result<bool> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let (whole, half, standing) = (read("q_in")?, read("q_half")?, read("i_in_end")?);
    let tail = whole - half - standing * (stop - half_time(ramp, stop));
    if !(tail.is_finite() && whole.is_finite() && whole != 0.0) {
        bail!("{deck}: the input takes {whole:e} C, {tail:e} C of it in the second half after the ramp");
    }
    Ok(tail.abs() <= SETTLE_SHARE * whole.abs())
}

/// The share of an edge's internal charge that the second half of the time after its ramp may hold beyond the
/// supply's closing current. A stacked cell's supply current falls off about as 1/t for nanoseconds after
/// its edge while its internal nodes move by leakage (NAND2xp5 A at 5 ps into 0.18 fF), so a thousandth is
/// met only nanoseconds on.
pub const SUPPLY_SHARE: f64 = 1e-2;

/// The supply charge that a delay deck's second half may always hold beyond its closing current: 0.07 aJ at
/// 0.7 V. Where a fall returns nearly as much gate charge to the supply as it draws, the internal charge
/// nears zero and a share of it alone could never be met.
pub const SUPPLY_FLOOR: f64 = 1e-19;

/// Whether the supply current of a delay deck has settled: the supply's charge in the second half of the time
/// after the ramp, less the current at the window's end over it, within SUPPLY_SHARE of the internal charge
/// (the whole charge less the load's where the output rises), or within SUPPLY_FLOOR. Charging a heavy load
/// goes on past three output transitions: the window cut there took a tenth off INVx1's internal energy at
/// 92.16 fF, which a share of the whole charge would pass.
pub fn supply_settled(measures: &Measures, ramp: &Ramp, stop: f64, load: f64, vdd: f64, rise: bool, deck: &str) -> Result<bool> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let (whole, half, standing) = (read("q_vdd")?, read("q_vdd_half")?, read("i_vdd_end")?);
    let tail = whole - half - standing * (stop - half_time(ramp, stop));
    // A delivering supply's charge is negative
    let internal = -whole - if rise { load * vdd } else { 0.0 };
    if !(tail.is_finite() && internal.is_finite()) {
        bail!("{deck}: the supply gives {whole:e} C, {tail:e} C of it in the second half after the ramp");
    }
    Ok(tail.abs() <= (SUPPLY_SHARE * internal.abs()).max(SUPPLY_FLOOR))
}

/// Charge over swing at each input pin, rising and falling, at CAPACITANCE_SLEW into the lightest load. The
/// window starts as that of the pin's first arc at that point and grows until the input current has settled.
fn capacitances(run: &mut Run, edge_runs: &[EdgeRun]) -> Result<Vec<Vec<[f64; 2]>>> {
    let mut jobs = vec![];
    let mut places = vec![];
    for (c, setup) in run.setups.iter().enumerate() {
        for (p, pin) in setup.spec.inputs.iter().enumerate() {
            for rising in [true, false] {
                let edge = pin_edge(run, c, pin, rising)?;
                let base = &edge_runs[edge].base;
                let i = base.index_1.iter().position(|&s| s == CAPACITANCE_SLEW).context("the capacitance slew is off the grid")?;
                let window = edge_runs[edge].windows[i * base.index_2.len()];
                jobs.push(ChargeJob { edge, rising, slew: CAPACITANCE_SLEW, window, receiver: false });
                places.push((c, p, rising));
            }
        }
    }
    let results = run.settled(jobs, "pin capacitance")?;
    let mut caps: Vec<Vec<[f64; 2]>> = run.setups.iter().map(|s| vec![[f64::NAN; 2]; s.spec.inputs.len()]).collect();
    for ((c, p, rising), (measures, ramp, window)) in places.into_iter().zip(&results) {
        let name = format!("capacitance {} pin {}", run.setups[c].spec.name, run.setups[c].spec.inputs[p]);
        caps[c][p][usize::from(!rising)] = pin_capacitance(measures, ramp, window.stop, run.setups[c].vdd, rising, &name)?;
    }
    Ok(caps)
}

/// Receiver capacitance of each input pin at every slew of its first arc's grid, rising and falling, into the
/// lightest load, each window grown as the pin capacitance's is.
fn receivers(run: &mut Run, edge_runs: &[EdgeRun], capacitance: &[Vec<[f64; 2]>]) -> Result<Vec<Vec<Receiver>>> {
    let mut jobs = vec![];
    let mut places = vec![];
    let mut found = vec![];
    for (c, setup) in run.setups.iter().enumerate() {
        let mut pins = vec![];
        for (p, pin) in setup.spec.inputs.iter().enumerate() {
            let mut slews: Option<&[f64]> = None;
            for rising in [true, false] {
                let edge = pin_edge(run, c, pin, rising)?;
                let base = &edge_runs[edge].base;
                match slews {
                    Some(known) if known != base.index_1.as_slice() => bail!("{}: the rising and falling arcs of {pin} have different slews", setup.spec.name),
                    _ => slews = Some(&base.index_1),
                }
                for (i, &slew) in base.index_1.iter().enumerate() {
                    let window = edge_runs[edge].windows[i * base.index_2.len()];
                    jobs.push(ChargeJob { edge, rising, slew, window, receiver: true });
                    places.push((c, p, rising, i));
                }
            }
            let slews = slews.expect("two edges").to_vec();
            let empty = vec![f64::NAN; slews.len()];
            pins.push(Receiver { first_rise: empty.clone(), first_fall: empty.clone(), second_rise: empty.clone(), second_fall: empty, slews });
        }
        found.push(pins);
    }

    let results = run.settled(jobs, "receiver capacitance")?;
    for ((c, p, rising, i), (measures, ramp, window)) in places.into_iter().zip(&results) {
        let setup = &run.setups[c];
        let name = format!("receiver {} pin {} at slew {:.4} ps", setup.spec.name, setup.spec.inputs[p], found[c][p].slews[i] * 1e12);
        let (first, second) = first_and_second(measures, ramp, window.stop, setup.vdd, rising, &name)?;
        let receiver = &mut found[c][p];
        if receiver.slews[i] == CAPACITANCE_SLEW {
            let share = (ramp.t_mid - ramp.t_start) / ramp.length();
            let total = first * share + second * (1.0 - share);
            let pin = capacitance[c][p][usize::from(!rising)];
            if !((total - pin).abs() <= RECEIVER_AGREEMENT * pin) {
                bail!(
                    "{name}: first {first:e} F and second {second:e} F weigh to {total:e} F, {:+.3} % off the pin capacitance {pin:e} F (limit {} %)",
                    (total - pin) / pin * 100.0,
                    RECEIVER_AGREEMENT * 100.0
                );
            }
        }
        let (first_slot, second_slot) = if rising { (&mut receiver.first_rise, &mut receiver.second_rise) } else { (&mut receiver.first_fall, &mut receiver.second_fall) };
        first_slot[i] = first;
        second_slot[i] = second;
    }
    Ok(found)
}

/// The receiver deck of one pin edge at one slew, into `load` and in `window`, with its ramp.
pub fn receiver_deck(setup: &CellSetup, arc: &ArcPlan, rising: bool, slew: f64, load: f64, window: &Window) -> Result<(Deck, Ramp)> {
    let ramp = stimulus::ramp(setup.header, slew, rising)?;
    let title = format!("{} pin {} {} at slew {:.4} ps", setup.spec.name, arc.pin, if rising { "rising" } else { "falling" }, slew * 1e12);
    let mut values = setup.base(title.clone())?;
    setup.edge(&mut values, arc, rising, &ramp, load, window);
    values.insert("t_mid", num(ramp.t_mid));
    values.insert("t_half", num(half_time(&ramp, window.stop)));
    Ok((spice::RECEIVER.render(format!("receiver {title}"), &values)?, ramp))
}

/// Standing power of each input state, with the output checked at the level its function gives.
fn leakages(run: &mut Run) -> Result<Vec<Vec<Leakage>>> {
    let mut decks = vec![];
    let mut shapes = vec![];
    for (c, setup) in run.setups.iter().enumerate() {
        let spec = setup.spec;
        let expr = function::parse(spec.function).with_context(|| format!("the function of {}", spec.name))?;
        for state in function::states(spec.inputs) {
            let when = leakage_when(&state);
            let title = format!("{} when {when}", spec.name);
            let mut values = setup.base(title.clone())?;
            let mut lines = vec![];
            let mut currents = vec![];
            for (pin, high) in &state {
                let (node, volts) = (pin.to_ascii_lowercase(), if *high { setup.vdd } else { 0.0 });
                // Each held input's source and its current: a gate held high leaks too, and that power is the cell's.
                lines.push(format!("v{node} {node} 0 {volts}\n.meas tran i_in_{node} find i(v{node}) at=10p"));
                currents.push((format!("i_in_{node}"), volts));
            }
            values.insert("inputs", lines.join("\n"));
            values.insert("load", num(setup.loads[0]));
            decks.push(spice::LEAKAGE.render(format!("leakage {title}"), &values)?);
            let output_high = expr.eval(&|name: &str| state.iter().any(|(pin, high)| pin == name && *high));
            shapes.push((c, when, output_high, currents));
        }
    }
    let results = run.pool.run(&decks, "leakage")?;
    let mut found: Vec<Vec<Leakage>> = run.setups.iter().map(|_| vec![]).collect();
    for ((c, when, output_high, inputs), (measures, deck)) in shapes.into_iter().zip(results.iter().zip(&decks)) {
        let watts = leakage_power(measures, run.setups[c].vdd, output_high, &inputs, &deck.name)?;
        found[c].push(Leakage { when, watts });
    }
    Ok(found)
}

/// Each arc's output held low and held high, in that order.
fn holding_curves(run: &mut Run) -> Result<Vec<[Curve; 2]>> {
    let mut decks = vec![];
    for arc in run.arcs {
        let setup = &run.setups[arc.cell];
        for output_rises in [false, true] {
            decks.push(held_deck(setup, arc, output_rises)?);
        }
    }
    let results = run.pool.run(&decks, "holding curves")?;
    let mut found = vec![];
    for (arc, (measures, pair)) in run.arcs.iter().zip(results.chunks(2).zip(decks.chunks(2))) {
        let vdd = run.setups[arc.cell].vdd;
        let low = holding_curve(&measures[0], vdd, false, &pair[0].name)?;
        let high = holding_curve(&measures[1], vdd, true, &pair[1].name)?;
        found.push([low, high]);
    }
    Ok(found)
}

/// Liberty's `when` of one whole input state, such as "A & !B".
pub fn leakage_when(state: &[(String, bool)]) -> String {
    state.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join(" & ")
}

#[allow(clippy::too_many_arguments)]
fn assemble(
    prepared: &Prepared,
    setups: &[CellSetup],
    arcs: &[ArcPlan],
    edge_runs: &[EdgeRun],
    energy: &[Table],
    capacitance: &[Vec<[f64; 2]>],
    receivers: &[Vec<Receiver>],
    leakage: &[Vec<Leakage>],
    held: &[[Curve; 2]],
    missed: &[Missed],
    mut ccsn: Vec<Option<crate::ccsn::Ccsn>>,
) -> Result<Library> {
    let mut cells = vec![];
    for (c, setup) in setups.iter().enumerate() {
        let spec = setup.spec;
        let mut kept = vec![];
        for (a, arc) in arcs.iter().enumerate().filter(|(_, arc)| arc.cell == c) {
            if missed.iter().any(|m| m.arc == arc.name(setup)) {
                continue;
            }
            let edge = |rise: bool| edge_runs.iter().position(|e| e.arc == a && e.rise == rise).expect("an edge of the arc");
            let (rise, fall) = (edge(true), edge(false));
            let table = |edge: usize, output: usize| {
                edge_runs[edge].refined.as_ref().expect("refined").surface.table(output).with_context(|| format!("{} tables", arc.name(setup)))
            };
            kept.push(Arc {
                related: arc.pin.to_string(),
                sense: arc.sense,
                when: arc.when.clone(),
                cell_rise: table(rise, 0)?,
                rise_transition: table(rise, 1)?,
                cell_fall: table(fall, 0)?,
                fall_transition: table(fall, 1)?,
                rise_power: energy[rise].clone(),
                fall_power: energy[fall].clone(),
                held_low: Some(held[a][0].clone()),
                held_high: Some(held[a][1].clone()),
                ccsn: ccsn[a].take(),
            });
        }
        let inputs = spec
            .inputs
            .iter()
            .zip(capacitance[c].iter().zip(&receivers[c]))
            .map(|(name, (pair, receiver))| InputPin {
                name: name.to_string(),
                rise_capacitance: pair[0],
                fall_capacitance: pair[1],
                receiver: Some(receiver.clone()),
            })
            .collect();
        cells.push(liberty::Cell {
            name: spec.name.to_string(),
            area: prepared.cells[c].3,
            inputs,
            output: spec.output.to_string(),
            function: spec.function.to_string(),
            max_capacitance: *setup.loads.last().expect("a load grid"),
            max_transition: *setup.slews.last().expect("a slew grid"),
            leakage: leakage[c].clone(),
            arcs: kept,
        });
    }
    Ok(Library { name: format!("rumble_couple_{}", prepared.corner.name()), cells })
}

/// Energy that the supply gives over the edge beyond its standing current, less the load's C V^2 where the
/// output rises: Liberty's internal energy.
pub fn internal_energy(measures: &Measures, ramp: &Ramp, stop: f64, load: f64, vdd: f64, rise: bool, deck: &str) -> Result<f64> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let end = read("v_end")?;
    let rail = if rise { vdd } else { 0.0 };
    if (end - rail).abs() > SETTLED * vdd {
        bail!("{deck}: the output ends at {end:.4} V, not within {:.0} % of {rail} V", SETTLED * 100.0);
    }
    // ngspice's current through a source runs from its + node through it, so a supply that delivers is negative.
    let drawn = -vdd * (read("q_vdd")? - read("i_vdd_end")? * (stop - ramp.t_start));
    Ok(drawn - if rise { load * vdd * vdd } else { 0.0 })
}

/// Charge over swing at an input pin.
pub fn pin_capacitance(measures: &Measures, ramp: &Ramp, stop: f64, vdd: f64, rising: bool, deck: &str) -> Result<f64> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let charge = -(read("q_in")? - read("i_in_end")? * (stop - ramp.t_start));
    let swing = if rising { vdd } else { -vdd };
    let farads = charge / swing;
    if !(farads > 0.0) {
        bail!("{deck}: the input takes {charge:e} C over a {swing} V swing, which is no capacitance");
    }
    Ok(farads)
}

/// Receiver capacitance of an input edge: the charge up to the threshold crossing over the swing before it
/// (first), and the charge after it over the rest (second).
pub fn first_and_second(measures: &Measures, ramp: &Ramp, stop: f64, vdd: f64, rising: bool, deck: &str) -> Result<(f64, f64)> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    // The current at the window's end comes off both parts, over the time each spans, exactly as
    // `pin_capacitance` takes it off the whole edge. On BUFx8 it is still about 1 uA there, so taking it off
    // the second part alone would leave the pair a percent off the pin capacitance.
    let standing = read("i_in_end")?;
    let before = -(read("q_first")? - standing * (ramp.t_mid - ramp.t_start));
    let after = -(read("q_in")? - read("q_first")? - standing * (stop - ramp.t_mid));
    let share = (ramp.t_mid - ramp.t_start) / ramp.length();
    let swing = if rising { vdd } else { -vdd };
    let first = before / (share * swing);
    let second = after / ((1.0 - share) * swing);
    for (name, value, charge) in [("first", first, before), ("second", second, after)] {
        if !(value > 0.0 && value.is_finite()) {
            bail!("{deck}: the {name} part of the edge takes {charge:e} C over a {swing} V swing, which is no capacitance");
        }
    }
    Ok((first, second))
}

/// The standing power of one input state: what the supply and every held input source give, with the output
/// checked at its level. `inputs` pairs each input source's current measure with its voltage.
pub fn leakage_power(measures: &Measures, vdd: f64, output_high: bool, inputs: &[(String, f64)], deck: &str) -> Result<f64> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let out = read("v_out")?;
    let rail = if output_high { vdd } else { 0.0 };
    if (out - rail).abs() > 0.1 * vdd {
        bail!("{deck}: the output stands at {out:.4} V, not at its {rail} V level");
    }
    let mut watts = -vdd * read("i_vdd")?;
    for (name, volts) in inputs {
        watts -= volts * read(name)?;
    }
    if !(watts > 0.0) {
        bail!("{deck}: the supply gives {watts:e} W, which is no leakage");
    }
    Ok(watts)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_fast_input_heavy_load_corner_is_among_the_references() {
        let corners = reference_corners(17, 19);
        assert_eq!(corners, [(0, 0), (16, 18), (0, 18)]);
    }

    #[test]
    fn the_reference_arc_is_the_one_with_the_coarsest_step() {
        assert_eq!(coarsest(&[(4, 1e-12), (7, 2e-12)]).unwrap(), Some(7));
        assert_eq!(coarsest(&[(7, 2e-12), (4, 1e-12)]).unwrap(), Some(7));
        assert_eq!(coarsest(&[(4, 2e-12), (7, 2e-12)]).unwrap(), Some(4));
        assert_eq!(coarsest(&[]).unwrap(), None);
        assert!(coarsest(&[(4, 1e-12), (7, f64::NAN)]).is_err());
        assert!(coarsest(&[(4, 0.0)]).is_err());
    }

    #[test]
    fn an_input_current_that_goes_on_is_caught() {
        // 0.5 fC over a ramp ending at 22.5 ps and a window to 122.5 ps: the second half runs from 72.5 ps.
        // 2 pA standing takes 0.1 aC over it; 0.5 aC more than that is the limit, 1e-3 of the whole.
        let standing = 2e-12 * 50e-12;
        let at = |tail: f64| measures(&[("q_in", -0.5e-15), ("q_half", -0.5e-15 + standing + tail), ("i_in_end", -2e-12)]);
        assert!(input_settled(&at(0.499e-18), &RAMP, 122.5e-12, "d").unwrap());
        assert!(!input_settled(&at(0.501e-18), &RAMP, 122.5e-12, "d").unwrap());
        assert!(!input_settled(&at(-0.501e-18), &RAMP, 122.5e-12, "d").unwrap());
        // A falling input's charge has the other sign
        let falling = measures(&[("q_in", 0.5e-15), ("q_half", 0.5e-15 - 0.6e-18), ("i_in_end", 0.0)]);
        assert!(!input_settled(&falling, &RAMP, 122.5e-12, "d").unwrap());
        let error = input_settled(&measures(&[("q_in", -0.5e-15), ("i_in_end", 0.0)]), &RAMP, 122.5e-12, "deck y").unwrap_err();
        assert!(format!("{error:#}").contains("deck y"), "{error:#}");
        assert!(input_settled(&measures(&[("q_in", f64::NAN), ("q_half", 0.0), ("i_in_end", 0.0)]), &RAMP, 122.5e-12, "d").is_err());
    }

    #[test]
    fn a_window_doubles_after_the_ramp() {
        // The ramp ends at 22.5 ps: 50 ps after it become 100 ps, so the stop moves from 72.5 to 123 ps.
        assert!((doubled(&RAMP, 72.5e-12) - 123e-12).abs() < 1e-24);
        assert!((half_time(&RAMP, 72.5e-12) - 47.5e-12).abs() < 1e-24);
    }

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        Measures { values: pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
    }

    const RAMP: Ramp = Ramp { t_start: 10e-12, t_end: 22.5e-12, t_mid: 16.25e-12 };

    #[test]
    fn a_rerun_takes_a_step_its_output_allows() {
        // Tied to a 40 ps output, the step was 1 ps; the output came out at 16 ps, which allows 0.4 ps.
        let ramp = Ramp { t_start: 10e-12, t_end: 60e-12, t_mid: 35e-12 };
        let first = Expected::from_below(30e-12, 40e-12, (1.0, 1.0));
        let step = stimulus::window(&ramp, 1.25, Some(&first)).unwrap().step;
        let allowed = stimulus::check_step(1.25, step, (31e-12, 16e-12)).unwrap_err();
        let again = retied(Some(first), 31e-12, 16e-12);
        let window = stimulus::window(&ramp, 1.25, Some(&again)).unwrap();
        assert!(stimulus::check_step(1.25, window.step, (31e-12, 16e-12)).is_ok());
        assert!((window.step - RERUN_MARGIN * allowed).abs() < 1e-24, "{} against {allowed}", window.step);
        // The window does not shrink: the earlier 40 ps expectation still sets it.
        assert!(window.stop >= stimulus::window(&ramp, 1.25, Some(&first)).unwrap().stop);
        // A first deck, tied to nothing, is tied to its own output.
        assert_eq!(retied(None, 5e-12, 8e-12).slew_least, RERUN_MARGIN * 8e-12);
    }

    #[test]
    fn internal_energy_takes_off_the_load_on_a_rise_only() {
        // 1e-15 C drawn over 1 ns with no standing current, 0.7 V: 0.7 fJ; a 0.5 fF load takes 0.245 fJ.
        let m = measures(&[("q_vdd", -1e-15), ("i_vdd_end", 0.0), ("v_end", 0.7)]);
        let rise = internal_energy(&m, &RAMP, 1e-9, 0.5e-15, 0.7, true, "d").unwrap();
        assert!((rise - (0.7e-15 - 0.245e-15)).abs() < 1e-21, "{rise}");
        let m = measures(&[("q_vdd", -1e-15), ("i_vdd_end", 0.0), ("v_end", 0.0)]);
        let fall = internal_energy(&m, &RAMP, 1e-9, 0.5e-15, 0.7, false, "d").unwrap();
        assert!((fall - 0.7e-15).abs() < 1e-21, "{fall}");
    }

    #[test]
    fn standing_current_is_taken_off_the_charge() {
        // -1 uA standing over 990 ps is -0.99 fC of the -1.99 fC drawn.
        let m = measures(&[("q_vdd", -1.99e-15), ("i_vdd_end", -1e-6), ("v_end", 0.0)]);
        let fall = internal_energy(&m, &RAMP, 1e-9, 0.5e-15, 0.7, false, "d").unwrap();
        assert!((fall - 0.7e-15).abs() < 1e-21, "{fall}");
    }

    #[test]
    fn a_supply_still_drawing_at_the_window_end_is_caught() {
        // 2 fC drawn into a rising output over a 0.5 fF load at 0.7 V: 0.35 fC of it is the load's, so the internal
        // charge is 1.65 fC and its hundredth 16.5 aC. The ramp ends at 22.5 ps and the window at 122.5 ps, so
        // the second half runs 50 ps, over which 1 nA standing takes 0.05 aC.
        let standing = -1e-9 * 50e-12;
        let at = |tail: f64| measures(&[("q_vdd", -2e-15), ("q_vdd_half", -2e-15 - standing - tail), ("i_vdd_end", -1e-9)]);
        assert!(supply_settled(&at(-16.4e-18), &RAMP, 122.5e-12, 0.5e-15, 0.7, true, "d").unwrap());
        assert!(!supply_settled(&at(-16.6e-18), &RAMP, 122.5e-12, 0.5e-15, 0.7, true, "d").unwrap());
        assert!(!supply_settled(&at(16.6e-18), &RAMP, 122.5e-12, 0.5e-15, 0.7, true, "d").unwrap());
        // A falling output keeps the whole 2 fC as internal charge, so 16.6 aC passes and 20.1 aC does not.
        assert!(supply_settled(&at(-16.6e-18), &RAMP, 122.5e-12, 0.5e-15, 0.7, false, "d").unwrap());
        assert!(!supply_settled(&at(-20.1e-18), &RAMP, 122.5e-12, 0.5e-15, 0.7, false, "d").unwrap());
        // An internal charge of 5 aC allows 0.05 aC by its share, and the floor 0.1 aC.
        let small = |tail: f64| measures(&[("q_vdd", -5e-18), ("q_vdd_half", -5e-18 - standing - tail), ("i_vdd_end", -1e-9)]);
        assert!(supply_settled(&small(0.099e-18), &RAMP, 122.5e-12, 0.0, 0.7, false, "d").unwrap());
        assert!(!supply_settled(&small(-0.101e-18), &RAMP, 122.5e-12, 0.0, 0.7, false, "d").unwrap());
        let error = supply_settled(&measures(&[("q_vdd", -2e-15), ("i_vdd_end", 0.0)]), &RAMP, 122.5e-12, 0.0, 0.7, false, "deck s").unwrap_err();
        assert!(format!("{error:#}").contains("deck s"), "{error:#}");
        assert!(supply_settled(&measures(&[("q_vdd", f64::NAN), ("q_vdd_half", 0.0), ("i_vdd_end", 0.0)]), &RAMP, 122.5e-12, 0.0, 0.7, false, "d").is_err());
    }

    #[test]
    fn pin_capacitance_has_one_sign_for_both_edges() {
        let up = pin_capacitance(&measures(&[("q_in", -0.42e-15), ("i_in_end", 0.0)]), &RAMP, 1e-9, 0.7, true, "d").unwrap();
        let down = pin_capacitance(&measures(&[("q_in", 0.42e-15), ("i_in_end", 0.0)]), &RAMP, 1e-9, 0.7, false, "d").unwrap();
        assert!((up - 0.6e-15).abs() < 1e-24 && (down - 0.6e-15).abs() < 1e-24, "{up} {down}");
        assert!(pin_capacitance(&measures(&[("q_in", 0.42e-15), ("i_in_end", 0.0)]), &RAMP, 1e-9, 0.7, true, "d").is_err());
    }

    #[test]
    fn receiver_charge_splits_at_the_threshold() {
        // A 50 % threshold halves the 0.7 V swing: 0.35 V takes 0.14 fC first and 0.245 fC after, so 0.4 and 0.7 fF.
        let ramp = Ramp { t_start: 10e-12, t_end: 60e-12, t_mid: 35e-12 };
        let falling = measures(&[("q_first", 0.14e-15), ("q_in", 0.385e-15), ("i_in_end", 0.0)]);
        let (first, second) = first_and_second(&falling, &ramp, 1e-9, 0.7, false, "d").unwrap();
        assert!((first - 0.4e-15).abs() < 1e-24 && (second - 0.7e-15).abs() < 1e-24, "{first} {second}");
        let rising = measures(&[("q_first", -0.14e-15), ("q_in", -0.385e-15), ("i_in_end", 0.0)]);
        assert!(first_and_second(&rising, &ramp, 1e-9, 0.7, true, "d").is_ok());
        let error = first_and_second(&falling, &ramp, 1e-9, 0.7, true, "deck x").unwrap_err().to_string();
        assert!(error.contains("deck x"), "{error}");
    }

    #[test]
    fn an_unsettled_output_or_a_double_crossing_fails() {
        let header = crate::kit::Kit::from_env().unwrap().header(Corner::Tt).unwrap();
        let good = [("t_mid", 30e-12), ("t_mid_last", 30e-12), ("t_first", 25e-12), ("t_second", 41e-12), ("v_end", 0.7)];
        let (d, s) = delay_and_slew(&measures(&good), &RAMP, &header, 0.7, true, "d").unwrap();
        assert!((d - 13.75e-12).abs() < 1e-18 && (s - 16e-12).abs() < 1e-18, "{d} {s}");
        let mut late = good;
        late[4] = ("v_end", 0.68);
        assert!(delay_and_slew(&measures(&late), &RAMP, &header, 0.7, true, "d").is_err());
        let mut twice = good;
        twice[1] = ("t_mid_last", 60e-12);
        assert!(delay_and_slew(&measures(&twice), &RAMP, &header, 0.7, true, "d").is_err());
    }

    #[test]
    fn leakage_needs_the_output_at_its_level() {
        let m = measures(&[("i_vdd", -70e-12), ("v_out", 0.7), ("i_in_a", 0.0)]);
        let low = [("i_in_a".to_string(), 0.0)];
        assert!((leakage_power(&m, 0.7, true, &low, "d").unwrap() - 49e-12).abs() < 1e-18);
        assert!(leakage_power(&m, 0.7, false, &low, "d").is_err());
    }

    #[test]
    fn a_high_input_adds_its_gate_leakage() {
        // 70 pA from the 0.7 V supply and 10 pA from the input held at 0.7 V: 49 pW + 7 pW.
        let m = measures(&[("i_vdd", -70e-12), ("v_out", 0.0), ("i_in_a", -10e-12)]);
        let high = [("i_in_a".to_string(), 0.7)];
        assert!((leakage_power(&m, 0.7, false, &high, "d").unwrap() - 56e-12).abs() < 1e-18);
        let missing = [("i_in_b".to_string(), 0.7)];
        assert!(leakage_power(&m, 0.7, false, &missing, "d").is_err());
    }
}
