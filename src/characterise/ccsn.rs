//! The CCS noise model of every timing group: its stage chain, the decks of each stage, and the model's proof.

use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::{ArcPlan, CellSetup, EdgeRun, expected_inside};
use super::stimulus::{self, Ramp, spice as num};
use crate::ccsn::{Caps, LEVELS, Model, RampShape};
use crate::net::measure::Waveform;
use crate::kit::stages::{self, Stage};
use crate::liberty::{Curve, Table};
use crate::ccsn::{Ccsn, CcsnStage, VoltageVector};
use crate::spice::{self, Deck, Measures, Pool};

/// The dc_current axes run from -VDD/2 to 3VDD/2 in steps of VDD/20, so that a bump past a rail lies inside.
pub const VOLT_STEPS_PER_SUPPLY: usize = 20;
pub const VOLT_LEAST: f64 = -0.5;
pub const VOLT_MOST: f64 = 1.5;

/// The Miller decks ramp the input at the grid's fastest slew, where the stage's DC current carries the least
/// charge beside the Miller charge, and read the charge this long after the ramp. The DC sweep that takes the
/// DC part off steps the input by MILLER_SWEEP_STEP.
pub const MILLER_SLEW: f64 = 5e-12;
pub const MILLER_AFTER: f64 = 50e-12;
pub const MILLER_STEP: f64 = 0.01e-12;
pub const MILLER_SWEEP_STEP: f64 = 1e-3;

/// The last stage's vectors: two slews and two loads of the cell's grid, a quarter and three quarters along each
/// index. A first stage's vectors: the same four, and every other slew of the grid at the heavier load. The
/// proof's point, the middle of both indices, is none of them.
pub const FIT_SHARES: [f64; 2] = [0.25, 0.75];

/// The points a quarter and three quarters along an index.
pub fn fit_points(index: &[f64]) -> [f64; 2] {
    FIT_SHARES.map(|share| index[((index.len() - 1) as f64 * share).round() as usize])
}

/// The last stage's vectors at the fastest slew, beside the short-wire points of the proof but none of them:
/// one load above the lightest and one below the quarter point.
pub fn fast_fit_points(setup: &CellSetup) -> [(f64, f64); 2] {
    fast_fit_points_of(&setup.slews, &setup.loads)
}

fn fast_fit_points_of(slews: &[f64], loads: &[f64]) -> [(f64, f64); 2] {
    let quarter = quarter_load(loads);
    [(slews[0], loads[1]), (slews[0], loads[quarter - 1])]
}

/// The index of the load a quarter along the grid.
fn quarter_load(loads: &[f64]) -> usize {
    ((loads.len() - 1) as f64 * SHORT_WIRE_SHARE).round() as usize
}

/// Where along the load grid the second short-wire point lies.
pub const SHORT_WIRE_SHARE: f64 = 0.25;

/// The proof's bound on delay, slew and holding current, as a share of ngspice's.
pub const BOUND: f64 = 0.02;
/// The holding current is compared at these shares of the supply.
pub const HOLDING_SHARES: [f64; 3] = [0.25, 0.5, 0.75];

/// The RC-tail input: INVx1 at a 20 ps input drives 100 µm of M2 as 20 π sections into an INVx1 pin, and the
/// far end is read at TAIL_POINTS even times over TAIL_WINDOW.
pub const TAIL_CELL: &str = "INVx1_ASAP7_75t_R";
pub const TAIL_LAYER: &str = "M2";
pub const TAIL_LENGTH_UM: f64 = 100.0;
pub const TAIL_SECTIONS: usize = 20;
pub const TAIL_SLEW: f64 = 20e-12;
pub const TAIL_POINTS: usize = 300;
pub const TAIL_WINDOW: f64 = 1500e-12;

/// The deck node of a stage's internal port.
const INTERNAL: &str = "int";

/// A netlist a deck includes: the file, its subckt and whether it has the internal node as its last port.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub file: PathBuf,
    pub subckt: String,
    pub internal: bool,
}

/// One timing group's chain, with the copy of the cell that each stage's decks include, and for two stages the
/// whole cell with its internal node as a port.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub arc: usize,
    pub stages: Vec<Stage>,
    pub netlists: Vec<Netlist>,
    pub watched: Netlist,
}

impl Group {
    pub fn two_stage(&self) -> bool {
        self.stages.len() == 2
    }
}

/// The chains of every arc, and the copies of the cells they need, written beside the cells' netlists.
pub fn groups(setups: &[CellSetup], arcs: &[ArcPlan]) -> Result<Vec<Group>> {
    let mut found = vec![];
    for (a, arc) in arcs.iter().enumerate() {
        let setup = &setups[arc.cell];
        let name = arc.name(setup);
        let chain = stages::chain(&setup.netlist, setup.spec.output, arc.pin, &arc.held).with_context(|| format!("the stages of {name}"))?;
        let whole = Netlist { file: setup.netlist_file.clone(), subckt: setup.spec.name.to_string(), internal: false };
        let group = match chain.as_slice() {
            [_] => Group { arc: a, stages: chain.clone(), netlists: vec![whole.clone()], watched: whole },
            [first, last] => {
                let folder = setup.netlist_file.parent().context("the cell netlist's folder")?;
                let write = |subckt: String, text: String| -> Result<Netlist> {
                    let file = folder.join(format!("{subckt}.sp"));
                    spice::cache::write_atomic(&file, text.as_bytes(), 0)?;
                    Ok(Netlist { file, subckt, internal: true })
                };
                let cell = &setup.netlist;
                let stem = format!("{}_{}", setup.spec.name, arc.pin);
                let side: String = arc.held.iter().map(|(pin, high)| format!("_{pin}{}", u8::from(*high))).collect();
                let first_copy = write(format!("{stem}{side}_stage1"), stages::cell_variant(cell, &last.devices, &[&first.output.node], &format!("{stem}{side}_stage1"))?)?;
                let last_copy = write(format!("{stem}{side}_stage2"), stages::cell_variant(cell, &first.devices, &[&last.input.node], &format!("{stem}{side}_stage2"))?)?;
                let watched = write(format!("{stem}{side}_watched"), stages::cell_variant(cell, &[], &[&first.output.node], &format!("{stem}{side}_watched"))?)?;
                Group { arc: a, stages: chain.clone(), netlists: vec![first_copy, last_copy], watched }
            }
            _ => bail!("{name}: a chain of {} stages", chain.len()),
        };
        found.push(group);
    }
    Ok(found)
}

/// The voltages of both dc_current axes.
pub fn dc_volts(vdd: f64) -> Vec<f64> {
    let step = vdd / VOLT_STEPS_PER_SUPPLY as f64;
    let count = ((VOLT_MOST - VOLT_LEAST) * VOLT_STEPS_PER_SUPPLY as f64).round() as usize;
    (0..=count).map(|k| round_volts(VOLT_LEAST * vdd + k as f64 * step)).collect()
}

/// Volts to a tenth of a microvolt, so that an index point is the decimal the deck sweeps.
fn round_volts(volts: f64) -> f64 {
    (volts * 1e7).round() / 1e7
}

/// The values of a deck of the cell or a copy of it, the copy's internal port last.
fn netlist_values(setup: &CellSetup, netlist: &Netlist, title: String) -> Result<BTreeMap<&'static str, String>> {
    let mut values = setup.base(title)?;
    values.insert("netlist", netlist.file.display().to_string());
    values.insert("cell", netlist.subckt.clone());
    if netlist.internal {
        let nodes = values["nodes"].clone();
        values.insert("nodes", format!("{nodes} {INTERNAL}"));
    }
    Ok(values)
}

/// Values every deck of a stage shares: the cell or its copy, its nodes, and the sources that hold every input
/// that the stage does not take, with the copy's internal port last.
fn stage_values(setup: &CellSetup, arc: &ArcPlan, group: &Group, k: usize, title: String) -> Result<BTreeMap<&'static str, String>> {
    let stage = &group.stages[k];
    let mut values = netlist_values(setup, &group.netlists[k.min(group.netlists.len() - 1)], title)?;
    let vdd = setup.vdd;
    let mut held = vec![];
    // The side inputs at their levels; the switching pin, where it gates a stage past its input, at its level
    // after the output's rising edge; the output pin, where a first stage's copy leaves it, at 0 V.
    for pin in setup.spec.inputs {
        if stage.input.is_pin && stage.input.net == *pin {
            continue;
        }
        let high = match arc.held.iter().find(|(side, _)| side == pin) {
            Some((_, high)) => *high,
            None => arc.input_rises(true),
        };
        let node = pin.to_ascii_lowercase();
        held.push(format!("v{node} {node} 0 {}", if high { vdd } else { 0.0 }));
    }
    if !(stage.output.is_pin && stage.output.net == setup.spec.output) {
        let node = setup.spec.output.to_ascii_lowercase();
        held.push(format!("v{node} {node} 0 0"));
    }
    values.insert("held", held.join("\n"));
    Ok(values)
}

/// The deck node of a stage's input or output.
fn node_of(net: &stages::StageNet) -> String {
    if net.is_pin { net.net.to_ascii_lowercase() } else { INTERNAL.to_string() }
}

/// The dc_current deck of stage `k` of a group: one nested sweep, every point echoed.
pub fn dc_deck(setup: &CellSetup, arc: &ArcPlan, group: &Group, k: usize) -> Result<Deck> {
    let stage = &group.stages[k];
    let title = format!("{} stage {} ({} to {})", arc.name(setup), k + 1, stage.input.net, stage.output.net);
    let mut values = stage_values(setup, arc, group, k, title.clone())?;
    let volts = dc_volts(setup.vdd);
    values.insert("input", node_of(&stage.input));
    values.insert("output", node_of(&stage.output));
    values.insert("v_least", format!("{}", volts[0]));
    values.insert("v_most", format!("{}", volts[volts.len() - 1]));
    values.insert("v_step", format!("{}", round_volts(setup.vdd / VOLT_STEPS_PER_SUPPLY as f64)));
    values.remove("out");
    let mut deck = spice::DC_CURRENT.render(format!("dc_current {title}"), &values)?;
    deck.measures = (0..volts.len() * volts.len()).map(|k| format!("i_{k}")).collect();
    Ok(deck)
}

/// The dc_current table from its deck's echoed points, row by input voltage.
pub fn dc_table(measures: &Measures, vdd: f64, deck: &str) -> Result<Table> {
    let volts = dc_volts(vdd);
    let mut values = Vec::with_capacity(volts.len() * volts.len());
    for k in 0..volts.len() * volts.len() {
        values.push(measures.get(&format!("i_{k}")).with_context(|| format!("{deck}: point {k} of the sweep"))?);
    }
    Table::new(volts.clone(), volts, values).with_context(|| deck.to_string())
}

/// The Miller deck of stage `k` for an edge of its output, with its input ramp.
pub fn miller_deck(setup: &CellSetup, arc: &ArcPlan, group: &Group, k: usize, output_rises: bool) -> Result<(Deck, Ramp)> {
    let stage = &group.stages[k];
    let input_rises = output_rises != stage.is_inverting;
    let edge = if output_rises { "rise" } else { "fall" };
    let title = format!("{} stage {} ({} to {}) output {edge}", arc.name(setup), k + 1, stage.input.net, stage.output.net);
    let mut values = stage_values(setup, arc, group, k, title.clone())?;
    let ramp = stimulus::ramp(setup.header, MILLER_SLEW, input_rises)?;
    let vdd = setup.vdd;
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let read = ramp.t_end + MILLER_AFTER;
    values.remove("out");
    values.insert("input", node_of(&stage.input));
    values.insert("output", node_of(&stage.output));
    values.insert("v_held", format!("{}", if output_rises { vdd } else { 0.0 }));
    values.insert("v_from", format!("{from}"));
    values.insert("v_to", format!("{to}"));
    values.insert("t_start", num(ramp.t_start));
    values.insert("t_end", num(ramp.t_end));
    values.insert("t_read", num(read));
    values.insert("stop", num(read + 1e-12));
    values.insert("step", num(MILLER_STEP));
    values.insert("v_step", format!("{MILLER_SWEEP_STEP}"));
    let mut deck = spice::MILLER.render(format!("miller {title}"), &values)?;
    deck.measures = ["q_out", "i_end", "q_dc"].iter().map(|name| name.to_string()).collect();
    Ok((deck, ramp))
}

/// The capacitance from a stage's input to its output: the charge that the ramp pushed into the held output,
/// beyond what the stage's DC current carries over the same time, over the input's swing. `q_dc` is the DC
/// sweep's integral of the output current over the input, 0 to `vdd`; over a straight ramp its time integral
/// is the ramp's length over the swing times that, and after the ramp the current at the read stays on.
pub fn miller_capacitance(measures: &Measures, ramp: &Ramp, read: f64, vdd: f64, input_rises: bool, deck: &str) -> Result<f64> {
    let get = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let (q_out, i_end, q_dc) = (get("q_out")?, get("i_end")?, get("q_dc")?);
    let dc = ramp.length() / vdd * q_dc + i_end * (read - ramp.t_end);
    let swing = if input_rises { vdd } else { -vdd };
    let farads = (q_out - dc) / swing;
    if !(farads >= 0.0 && farads.is_finite()) {
        bail!("{deck}: the input pushes {:e} C into the held output beyond the DC current's {dc:e} C over a {swing} V swing, which is no Miller capacitance", q_out - dc);
    }
    Ok(farads)
}

/// A PWL source's points.
fn pwl(wave: &Waveform) -> String {
    wave.times.iter().zip(&wave.volts).map(|(t, v)| format!("{} {}", num(*t), v)).collect::<Vec<_>>().join(" ")
}

/// What an edge deck watches: the output pin, and for two stages the internal node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Watch {
    pub output_rises: bool,
    pub internal_rises: Option<bool>,
}

/// The whole cell of a group driven by `input` into `load`, its watched nodes' crossings of LEVELS measured.
#[allow(clippy::too_many_arguments)]
pub fn edge_deck(setup: &CellSetup, arc: &ArcPlan, group: &Group, input: &Waveform, drive: &str, load: f64, watch: Watch, window: &stimulus::Window) -> Result<Deck> {
    let title = format!("{} {drive} into {:.4} fF", arc.name(setup), load * 1e15);
    let mut values = netlist_values(setup, &group.watched, title.clone())?;
    let vdd = setup.vdd;
    let held: Vec<String> = arc.held.iter().map(|(pin, high)| format!("v{0} {0} 0 {1}", pin.to_ascii_lowercase(), if *high { vdd } else { 0.0 })).collect();
    values.insert("held", held.join("\n"));
    values.insert("pin", arc.pin.to_ascii_lowercase());
    values.insert("drive", drive.to_string());
    values.insert("wave", pwl(input));
    values.insert("load", num(load));
    values.insert("step", num(window.step));
    values.insert("stop", num(window.stop + 1e-12));
    let mut measures = vec![];
    let mut watched = vec![(values["out"].clone(), watch.output_rises, "y")];
    if let Some(rising) = watch.internal_rises {
        watched.push((INTERNAL.to_string(), rising, INTERNAL));
    }
    for (node, rising, label) in watched {
        for share in LEVELS {
            let edge = if rising { "rise" } else { "fall" };
            measures.push(format!(".meas tran t_{label}_{} when v({node})={} {edge}=LAST", percent(share), share * vdd));
        }
    }
    values.insert("measures", measures.join("\n"));
    spice::CCSN_EDGE.render(format!("ccsn edge {title}"), &values)
}

fn percent(share: f64) -> u32 {
    (share * 100.0).round() as u32
}

/// The crossings of one watched node ("y" or "int"), in the order of LEVELS.
pub fn crossings(measures: &Measures, label: &str, deck: &str) -> Result<Vec<f64>> {
    LEVELS.iter().map(|share| measures.get(&format!("t_{label}_{}", percent(*share))).with_context(|| deck.to_string())).collect()
}

/// A vector from a node's crossings of LEVELS, in time order, from the input's threshold crossing.
pub fn vector(times: &[f64], rising: bool, slew: f64, load: f64, threshold: f64, vdd: f64, deck: &str) -> Result<VoltageVector> {
    let mut points: Vec<(f64, f64)> = times.iter().zip(LEVELS).map(|(t, share)| (t - threshold, share * vdd)).collect();
    if !rising {
        points.reverse();
    }
    if points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("{deck}: the node's crossings do not follow one another in time: {points:?}");
    }
    Ok(VoltageVector { slew, load, times: points.iter().map(|p| p.0).collect(), volts: points.iter().map(|p| p.1).collect() })
}

/// The ramp shape of a library's header.
pub fn ramp_shape(setup: &CellSetup) -> Result<RampShape> {
    let (rise, fall) = (setup.ramp_per_slew(true)?, setup.ramp_per_slew(false)?);
    if (rise - fall).abs() > 1e-12 * rise {
        bail!("the rising and falling ramps differ per slew ({rise} and {fall}), which the vectors' fit does not take");
    }
    Ok(RampShape {
        per_slew: rise,
        threshold_rise: setup.header.pct("input_threshold_pct_rise")?,
        threshold_fall: setup.header.pct("input_threshold_pct_fall")?,
        start: stimulus::T_START,
    })
}

/// A deck's window from the grid around a point of an arc's edge.
#[allow(clippy::too_many_arguments)]
pub fn grid_window(setup: &CellSetup, edge_runs: &[EdgeRun], arc: usize, rise: bool, slew: f64, load: f64, ramp: &Ramp) -> Result<stimulus::Window> {
    let edge = edge_index(edge_runs, arc, rise)?;
    let expected = expected_inside(&edge_runs[edge].base, slew, load);
    stimulus::window(ramp, setup.ramp_per_slew(rise)?, Some(&expected))
}

/// One edge deck of a ramp, with what it was run for.
struct EdgeJob {
    group: usize,
    rise: bool,
    slew: f64,
    load: f64,
    threshold: f64,
    watch: Watch,
    /// The output's crossings make a vector of the last stage.
    output_vector: bool,
}

/// The CCS noise data of every group: dc_current and Miller caps of each stage, and the vectors. Nothing here
/// decides whether a group keeps its model; `prove` does.
pub fn characterise(pool: &Pool, setups: &[CellSetup], arcs: &[ArcPlan], groups: &[Group], edge_runs: &[EdgeRun]) -> Result<Vec<Ccsn>> {
    // dc_current of every stage
    let mut decks = vec![];
    let mut places = vec![];
    for (g, group) in groups.iter().enumerate() {
        let arc = &arcs[group.arc];
        for k in 0..group.stages.len() {
            decks.push(dc_deck(&setups[arc.cell], arc, group, k)?);
            places.push((g, k));
        }
    }
    let results = pool.run(&decks, "ccsn dc_current")?;
    let mut tables: Vec<Vec<Option<Table>>> = groups.iter().map(|group| vec![None; group.stages.len()]).collect();
    for ((g, k), (measures, deck)) in places.into_iter().zip(results.iter().zip(&decks)) {
        let vdd = setups[arcs[groups[g].arc].cell].vdd;
        tables[g][k] = Some(dc_table(measures, vdd, &deck.name)?);
    }

    // Miller caps of every stage and edge of its output
    let mut decks = vec![];
    let mut places = vec![];
    for (g, group) in groups.iter().enumerate() {
        let arc = &arcs[group.arc];
        for k in 0..group.stages.len() {
            for output_rises in [true, false] {
                let (deck, ramp) = miller_deck(&setups[arc.cell], arc, group, k, output_rises)?;
                decks.push(deck);
                places.push((g, k, output_rises, ramp));
            }
        }
    }
    let results = pool.run(&decks, "ccsn miller")?;
    let mut miller: Vec<Vec<[f64; 2]>> = groups.iter().map(|group| vec![[f64::NAN; 2]; group.stages.len()]).collect();
    for ((g, k, output_rises, ramp), (measures, deck)) in places.into_iter().zip(results.iter().zip(&decks)) {
        let setup = &setups[arcs[groups[g].arc].cell];
        let input_rises = output_rises != groups[g].stages[k].is_inverting;
        let value = miller_capacitance(measures, &ramp, ramp.t_end + MILLER_AFTER, setup.vdd, input_rises, &deck.name)?;
        miller[g][k][usize::from(output_rises)] = value;
    }

    // Vectors: both stages at the four fit points and the two fast ones; a first stage also at every other slew
    // into the heavier load
    let mut jobs = vec![];
    for (g, group) in groups.iter().enumerate() {
        let setup = &setups[arcs[group.arc].cell];
        let (slews, loads) = (fit_points(&setup.slews), fit_points(&setup.loads));
        for rise in [true, false] {
            let watch = Watch { output_rises: rise, internal_rises: group.two_stage().then(|| internal_edge(group, rise)) };
            for slew in slews {
                for load in loads {
                    jobs.push(EdgeJob { group: g, rise, slew, load, threshold: f64::NAN, watch, output_vector: true });
                }
            }
            for (slew, load) in fast_fit_points(setup) {
                jobs.push(EdgeJob { group: g, rise, slew, load, threshold: f64::NAN, watch, output_vector: true });
            }
            if group.two_stage() {
                for &slew in setup.slews.iter().filter(|slew| !slews.contains(slew)) {
                    jobs.push(EdgeJob { group: g, rise, slew, load: loads[1], threshold: f64::NAN, watch, output_vector: false });
                }
            }
        }
    }
    let mut decks = vec![];
    for job in jobs.iter_mut() {
        let group = &groups[job.group];
        let arc = &arcs[group.arc];
        let setup = &setups[arc.cell];
        let ramp = stimulus::ramp(setup.header, job.slew, arc.input_rises(job.rise))?;
        job.threshold = ramp.t_mid;
        let window = grid_window(setup, edge_runs, group.arc, job.rise, job.slew, job.load, &ramp)?;
        let (from, to) = if arc.input_rises(job.rise) { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
        let input = Waveform::ramp(ramp.t_start, ramp.t_end, from, to)?;
        decks.push(edge_deck(setup, arc, group, &input, &format!("a ramp of slew {:.4} ps", job.slew * 1e12), job.load, job.watch, &window)?);
    }
    let results = pool.run(&decks, "ccsn vectors")?;

    // Assembly
    let mut found = vec![];
    for (g, group) in groups.iter().enumerate() {
        let arc = &arcs[group.arc];
        let setup = &setups[arc.cell];
        let mut built: Vec<CcsnStage> = vec![];
        for (k, stage) in group.stages.iter().enumerate() {
            built.push(CcsnStage {
                is_inverting: stage.is_inverting,
                stage_type: stage.stage_type,
                dc_current: tables[g][k].take().expect("a table of every stage"),
                miller_cap_rise: miller[g][k][1],
                miller_cap_fall: miller[g][k][0],
                output_voltage_rise: vec![],
                output_voltage_fall: vec![],
            });
        }
        for (job, (measures, deck)) in jobs.iter().zip(results.iter().zip(&decks)).filter(|(job, _)| job.group == g) {
            let last = built.len() - 1;
            if job.output_vector {
                let times = crossings(measures, "y", &deck.name)?;
                let v = vector(&times, job.rise, job.slew, job.load, job.threshold, setup.vdd, &deck.name)?;
                push(&mut built[last], job.rise, v);
            }
            if let Some(rising) = job.watch.internal_rises {
                let times = crossings(measures, INTERNAL, &deck.name)?;
                let v = vector(&times, rising, job.slew, job.load, job.threshold, setup.vdd, &deck.name)?;
                push(&mut built[0], rising, v);
            }
        }
        for stage in &mut built {
            for list in [&mut stage.output_voltage_rise, &mut stage.output_voltage_fall] {
                list.sort_by(|a, b| a.slew.total_cmp(&b.slew).then(a.load.total_cmp(&b.load)));
            }
        }
        let last = if built.len() == 2 { built.pop() } else { None };
        found.push(Ccsn { first: built.pop().expect("a first stage"), last });
    }
    Ok(found)
}

/// Each group's Miller capacitances fitted to its vectors beside the capacitances that Liberty has no attribute
/// for, from the ones the Miller decks measured, and written back as the Liberty will hold them. The decks hold
/// the output at its final rail while the input ramps, but a fast edge into a light load moves its output while
/// the input still ramps, so the fit takes the charge that the edge itself sees. A group whose fit fails keeps
/// its measured values, and its proof judges them.
pub fn fit_millers(setups: &[CellSetup], arcs: &[ArcPlan], groups: &[Group], models: Vec<Ccsn>, header: &crate::liberty::Header) -> Result<Vec<(Ccsn, Option<String>)>> {
    groups
        .par_iter()
        .zip(models.into_par_iter())
        .map(|(group, ccsn)| {
            let arc = &arcs[group.arc];
            let setup = &setups[arc.cell];
            let name = arc.name(setup);
            let fitted = Model::of(&ccsn, &name).and_then(|model| model.fit_with_miller(&ccsn, &ramp_shape(setup)?, setup.vdd, &name));
            match fitted {
                Ok(fit) => {
                    let mut found = ccsn.clone();
                    [found.first.miller_cap_fall, found.first.miller_cap_rise] = fit.first;
                    if let (Some(stage), Some(last)) = (found.last.as_mut(), fit.last) {
                        [stage.miller_cap_fall, stage.miller_cap_rise] = last;
                    }
                    Ok((crate::liberty::writer::as_written(&found, header)?, None))
                }
                Err(error) => Ok((ccsn, Some(format!("{error:#}")))),
            }
        })
        .collect()
}

/// The internal node's edge for an output edge: the last stage inverts it or passes it on.
fn internal_edge(group: &Group, output_rises: bool) -> bool {
    output_rises != group.stages[1].is_inverting
}

fn push(stage: &mut CcsnStage, rising: bool, vector: VoltageVector) {
    if rising { stage.output_voltage_rise.push(vector) } else { stage.output_voltage_fall.push(vector) }
}

fn edge_index(edge_runs: &[EdgeRun], arc: usize, rise: bool) -> Result<usize> {
    edge_runs.iter().position(|e| e.arc == arc && e.rise == rise).context("an edge of the arc")
}

/// The input of the proof behind a wire: the far end of TAIL_LENGTH_UM of TAIL_LAYER behind INVx1, rising
/// and falling, as read in ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct Tails {
    pub rising: Waveform,
    pub falling: Waveform,
}

impl Tails {
    pub fn of(&self, rising: bool) -> &Waveform {
        if rising { &self.rising } else { &self.falling }
    }
}

/// The tail decks: `driver` is INVx1's setup, `ohms` and `farads` the line's whole R and C.
pub fn tail_deck(driver: &CellSetup, line_rises: bool, ohms: f64, farads: f64) -> Result<Deck> {
    if driver.spec.name != TAIL_CELL {
        bail!("the RC-tail input is driven by {TAIL_CELL}, not {}", driver.spec.name);
    }
    let vdd = driver.vdd;
    let ramp = stimulus::ramp(driver.header, TAIL_SLEW, !line_rises)?;
    let title = format!("{TAIL_CELL} into {TAIL_LENGTH_UM} µm of {TAIL_LAYER}, far end {}", if line_rises { "rising" } else { "falling" });
    let mut values = driver.base(title.clone())?;
    let (from, to) = if line_rises { (vdd, 0.0) } else { (0.0, vdd) };
    let input = Waveform::ramp(ramp.t_start, ramp.t_end, from, to)?;
    values.insert("held", String::new());
    values.insert("pin", "a".into());
    values.insert("drive", format!("a ramp of slew {:.1} ps, the far end of the line read as {TAIL_POINTS} points", TAIL_SLEW * 1e12));
    values.insert("wave", pwl(&input));
    // The line replaces the lumped load: 20 π sections from y to the far end, then an INVx1 pin
    let mut ladder = vec![];
    let node = |k: usize| if k == 0 { "y".to_string() } else if k == TAIL_SECTIONS { "far".to_string() } else { format!("line{k}") };
    for k in 1..=TAIL_SECTIONS {
        ladder.push(format!("rline{k} {} {} {:e}", node(k - 1), node(k), ohms / TAIL_SECTIONS as f64));
    }
    for k in 0..=TAIL_SECTIONS {
        let share = if k == 0 || k == TAIL_SECTIONS { 0.5 } else { 1.0 } / TAIL_SECTIONS as f64;
        ladder.push(format!("cline{k} {} 0 {:e}", node(k), farads * share));
    }
    let ports: Vec<String> = driver.netlist.ports.iter().map(|port| match port.as_str() {
        "A" => "far".to_string(),
        "Y" => "rcv_y".to_string(),
        other => other.to_ascii_lowercase(),
    }).collect();
    ladder.push(format!("xrcv {} {TAIL_CELL}", ports.join(" ")));
    values.insert("out", "rcv_y".into());
    values.insert("load", "1e-18".into());
    let step = TAIL_WINDOW / (TAIL_POINTS as f64 * 20.0);
    values.insert("step", num(step));
    values.insert("stop", num(TAIL_WINDOW + 1e-12));
    let times = tail_times();
    let mut measures: Vec<String> = ladder;
    for (k, t) in times.iter().enumerate() {
        measures.push(format!(".meas tran v_{k} find v(far) at={}", num(*t)));
    }
    values.insert("measures", measures.join("\n"));
    spice::CCSN_EDGE.render(format!("ccsn tail {title}"), &values)
}

/// The far end of the tail line, rising and falling.
pub fn tails(pool: &Pool, driver: &CellSetup, ohms: f64, farads: f64) -> Result<Tails> {
    let decks = [tail_deck(driver, true, ohms, farads)?, tail_deck(driver, false, ohms, farads)?];
    let results = pool.run(&decks, "ccsn rc tails")?;
    Ok(Tails { rising: tail_waveform(&results[0], driver.vdd, true, &decks[0].name)?, falling: tail_waveform(&results[1], driver.vdd, false, &decks[1].name)? })
}

fn tail_times() -> Vec<f64> {
    (0..TAIL_POINTS).map(|k| TAIL_WINDOW * k as f64 / (TAIL_POINTS - 1) as f64).collect()
}

/// The far end's waveform from a tail deck. It must start and end within 1 % of its rails.
pub fn tail_waveform(measures: &Measures, vdd: f64, rising: bool, deck: &str) -> Result<Waveform> {
    let times = tail_times();
    let volts = (0..TAIL_POINTS).map(|k| measures.get(&format!("v_{k}")).with_context(|| deck.to_string())).collect::<Result<Vec<f64>>>()?;
    let (start, end) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    if (volts[0] - start).abs() > 0.01 * vdd || (volts[volts.len() - 1] - end).abs() > 0.01 * vdd {
        bail!("{deck}: the far end runs from {:.4} V to {:.4} V, not from rail to rail within 1 %", volts[0], volts[volts.len() - 1]);
    }
    Waveform::new(times, volts).with_context(|| deck.to_string())
}

/// One comparison of the model with the kit cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub group: String,
    pub key: String,
    pub edge: &'static str,
    /// "ramp" or "rc tail".
    pub input: &'static str,
    /// The input's 10-90 % slew over the derate, s, and the load, F.
    pub slew: f64,
    pub load: f64,
    pub delay: (f64, f64),
    pub output_slew: (f64, f64),
}

impl Compared {
    pub fn delay_ratio(&self) -> f64 {
        ratio(self.delay.0, self.delay.1)
    }

    pub fn slew_ratio(&self) -> f64 {
        ratio(self.output_slew.0, self.output_slew.1)
    }
}

/// |model - ngspice| over BOUND of ngspice.
pub fn ratio(model: f64, reference: f64) -> f64 {
    (model - reference).abs() / (BOUND * reference.abs())
}

/// The holding current of the output stage at its input's final rail against a holding curve.
#[derive(Debug, Clone, PartialEq)]
pub struct Holding {
    pub group: String,
    pub key: String,
    /// "high" or "low".
    pub level: &'static str,
    pub volts: f64,
    /// Amps into the output pin: the holding curve's, and the model's (the negative of its dc_current).
    pub curve: f64,
    pub model: f64,
}

impl Holding {
    pub fn ratio(&self) -> f64 {
        ratio(self.model, self.curve)
    }
}

/// The proof of one group's model, or why it has none.
#[derive(Debug, Clone, PartialEq)]
pub struct GroupProof {
    pub group: String,
    pub key: String,
    pub stages: usize,
    pub caps: Option<[Caps; 2]>,
    pub compared: Vec<Compared>,
    pub holding: Vec<Holding>,
    /// Why the model cannot be run, where it cannot.
    pub failed: Option<String>,
}

impl GroupProof {
    /// The worst ratio over every figure; a model that could not run has none.
    pub fn worst(&self) -> Option<f64> {
        if self.failed.is_some() {
            return None;
        }
        let ratios = self.compared.iter().flat_map(|c| [c.delay_ratio(), c.slew_ratio()]).chain(self.holding.iter().map(Holding::ratio));
        Some(ratios.fold(0.0, f64::max))
    }

    pub fn passes(&self) -> bool {
        self.worst().is_some_and(|worst| worst <= 1.0)
    }
}

/// The proof point of a cell: the middle of its first grid.
pub fn proof_point(setup: &CellSetup) -> (f64, f64) {
    (setup.slews[setup.slews.len() / 2], setup.loads[setup.loads.len() / 2])
}

/// The grid's corners that a short wire sees, each under a ramp: the fastest slew into the lightest load and
/// into the load a quarter along the grid.
pub fn short_wire_points(setup: &CellSetup) -> [(f64, f64); 2] {
    short_wire_points_of(&setup.slews, &setup.loads)
}

fn short_wire_points_of(slews: &[f64], loads: &[f64]) -> [(f64, f64); 2] {
    [(slews[0], loads[0]), (slews[0], loads[quarter_load(loads)])]
}

/// Comparisons a group's proof makes: the middle under a ramp and under the tail, and the two short-wire
/// corners under a ramp, each at both output edges.
pub const COMPARISONS: usize = 8;

/// Delay from the input's threshold crossing and slew between the slew thresholds, over the derate, from an
/// output's crossings of LEVELS.
fn delay_and_slew(setup: &CellSetup, crossings: &[f64], threshold: f64, rise: bool) -> Result<(f64, f64)> {
    let edge = if rise { "rise" } else { "fall" };
    let level = |name: &str| setup.header.pct(&format!("{name}_{edge}"));
    let at = |share: f64| -> Result<f64> {
        LEVELS.iter().position(|l| (l - share).abs() < 1e-9).map(|k| crossings[k]).with_context(|| format!("no vector level at {share}"))
    };
    let mid = at(level("output_threshold_pct")?)?;
    let (lower, upper) = (at(level("slew_lower_threshold_pct")?)?, at(level("slew_upper_threshold_pct")?)?);
    let derate = setup.header.number("slew_derate_from_library")?;
    Ok((mid - threshold, (upper - lower).abs() / derate))
}

/// The model's crossings of LEVELS at its output.
fn model_crossings(model: &Model, caps: Caps, input: &Waveform, load: f64, vdd: f64, rise: bool) -> Result<Vec<f64>> {
    let run = model.drive(input, load, caps, vdd)?;
    LEVELS.iter().map(|share| run.output_crossing(share * vdd, rise).with_context(|| format!("the model's output never crosses {:.4} V", share * vdd))).collect()
}

/// A deck's window from the model's own delay and slew at the point: the least slew and delay it can have a
/// fifth under the model's, the most a quarter over. Both the characterisation and `prove ccsn` draw it from the
/// model as written, so that both run the same decks.
fn model_window(setup: &CellSetup, ramp: &Ramp, rise: bool, figures: (f64, f64)) -> Result<stimulus::Window> {
    let (delay, slew) = figures;
    let expected = stimulus::Expected { slew_least: 0.8 * slew, delay_least: 0.8 * delay.max(0.0), delay_most: 1.25 * delay.max(0.0), slew_most: 1.25 * slew };
    stimulus::window(ramp, setup.ramp_per_slew(rise)?, Some(&expected))
}

/// The proof of every group that has a model: at the cell's proof point under a ramp and under the RC tail,
/// each output edge, the model into a lumped C against the kit cell in ngspice, and the holding current.
/// `models` and `held` are per group, and each model is the one written (`writer::as_written`).
pub fn prove(pool: &Pool, setups: &[CellSetup], arcs: &[ArcPlan], groups: &[Group], models: &[Option<&Ccsn>], held: &[Option<[Curve; 2]>], tails: &Tails) -> Result<Vec<GroupProof>> {
    // The fits, a group each on the machine's cores
    let fits: Vec<Option<Result<[Caps; 2]>>> = groups
        .par_iter()
        .enumerate()
        .map(|(g, group)| {
            let arc = &arcs[group.arc];
            let setup = &setups[arc.cell];
            let name = arc.name(setup);
            models[g].map(|ccsn| Model::of(ccsn, &name).and_then(|model| model.fit(ccsn, &ramp_shape(setup)?, setup.vdd, &name)))
        })
        .collect();

    struct Job {
        group: usize,
        rise: bool,
        input: &'static str,
        threshold: f64,
        slew: f64,
        load: f64,
        model: (f64, f64),
    }
    let mut proofs: Vec<Option<GroupProof>> = vec![];
    let mut jobs = vec![];
    let mut decks = vec![];
    for ((g, group), fit) in groups.iter().enumerate().zip(fits) {
        let arc = &arcs[group.arc];
        let setup = &setups[arc.cell];
        let name = arc.name(setup);
        let (Some(ccsn), Some(fit)) = (models[g], fit) else {
            proofs.push(None);
            continue;
        };
        let mut proof = GroupProof { group: name.clone(), key: ccsn_key(arc, setup), stages: group.stages.len(), caps: None, compared: vec![], holding: vec![], failed: None };
        let fitted = Model::of(ccsn, &name).and_then(|model| Ok((model, fit?)));
        let (model, caps) = match fitted {
            Ok(found) => found,
            Err(error) => {
                proof.failed = Some(format!("{error:#}"));
                proofs.push(Some(proof));
                continue;
            }
        };
        proof.caps = Some(caps);

        // The model at the proof point, under a ramp and under the tail
        let (slew, load) = proof_point(setup);
        let vdd = setup.vdd;
        for rise in [true, false] {
            let input_rises = arc.input_rises(rise);
            let ramp = stimulus::ramp(setup.header, slew, input_rises)?;
            let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
            let wave = Waveform::ramp(ramp.t_start, ramp.t_end, from, to)?;
            let tail = tails.of(input_rises);
            let threshold_share = if input_rises { setup.header.pct("input_threshold_pct_rise")? } else { setup.header.pct("input_threshold_pct_fall")? };
            let tail_threshold = tail.crossing(threshold_share * vdd, input_rises).context("the tail never crosses the input threshold")?;
            let mut inputs = vec![
                ("ramp", wave, ramp.t_mid, slew, load, ramp, format!("a ramp of slew {:.4} ps", slew * 1e12)),
                ("rc tail", tail.clone(), tail_threshold, tail_slew(setup, tail, input_rises)?, load, Ramp { t_start: tail.times[0], t_end: tail.end(), t_mid: tail_threshold }, format!("the far end of {TAIL_LENGTH_UM} µm of {TAIL_LAYER} behind {TAIL_CELL}")),
            ];
            for (fast, light) in short_wire_points(setup) {
                let ramp = stimulus::ramp(setup.header, fast, input_rises)?;
                let wave = Waveform::ramp(ramp.t_start, ramp.t_end, from, to)?;
                inputs.push(("ramp", wave, ramp.t_mid, fast, light, ramp, format!("a ramp of slew {:.4} ps", fast * 1e12)));
            }
            for (input, drive_wave, threshold, input_slew, load, ramp, drive) in inputs {
                let drive_wave = &drive_wave;
                let figures = model_crossings(&model, caps[usize::from(rise)], drive_wave, load, vdd, rise).and_then(|found| delay_and_slew(setup, &found, threshold, rise));
                let figures = match figures {
                    Ok(found) => found,
                    Err(error) => {
                        proof.failed = Some(format!("{name} {} {input}: {error:#}", if rise { "rise" } else { "fall" }));
                        continue;
                    }
                };
                let window = model_window(setup, &ramp, rise, figures)?;
                decks.push(edge_deck(setup, arc, group, drive_wave, &drive, load, Watch { output_rises: rise, internal_rises: None }, &window)?);
                jobs.push(Job { group: proofs.len(), rise, input, threshold, slew: input_slew, load, model: figures });
            }
        }

        // Holding current at the output stage's final input, against the holding curves
        match &held[g] {
            Some([low, high]) => {
                let stage = model.output_stage();
                for (curve, rise) in [(high, true), (low, false)] {
                    let stage_input_rises = stage.output_rises(true) == rise;
                    let input = if stage_input_rises { setup.vdd } else { 0.0 };
                    for share in HOLDING_SHARES {
                        let volts = share * setup.vdd;
                        let curve_amps = curve_at(curve, volts).with_context(|| format!("{name}: the holding curve"))?;
                        match stage.dc.current(input, volts) {
                            Ok(amps) => proof.holding.push(Holding { group: name.clone(), key: proof.key.clone(), level: if rise { "high" } else { "low" }, volts, curve: curve_amps, model: -amps }),
                            Err(error) => proof.failed = Some(format!("{error:#}")),
                        }
                    }
                }
            }
            None => proof.failed = Some(format!("{name} has no holding curves to hold its dc_current to")),
        }
        proofs.push(Some(proof));
    }

    // The kit cells at the same points
    let results = pool.run(&decks, "ccsn proof")?;
    for (job, (measures, deck)) in jobs.iter().zip(results.iter().zip(&decks)) {
        let proof = proofs[job.group].as_mut().expect("a proof of every job");
        let setup = &setups[arcs[groups[job.group].arc].cell];
        let cell = delay_and_slew(setup, &crossings(measures, "y", &deck.name)?, job.threshold, job.rise)?;
        proof.compared.push(Compared {
            group: proof.group.clone(),
            key: proof.key.clone(),
            edge: if job.rise { "rise" } else { "fall" },
            input: job.input,
            slew: job.slew,
            load: job.load,
            delay: (job.model.0, cell.0),
            output_slew: (job.model.1, cell.1),
        });
    }
    Ok(proofs.into_iter().flatten().collect())
}

/// The curve's current at a voltage that must be one of its points.
fn curve_at(curve: &Curve, volts: f64) -> Result<f64> {
    let k = curve.volts.iter().position(|v| (v - volts).abs() < 1e-9).with_context(|| format!("{volts:.4} V is not a point of the curve"))?;
    Ok(curve.amps[k])
}

/// A tail's slew in the library's terms: its time between the slew thresholds over the derate.
pub fn tail_slew(setup: &CellSetup, tail: &Waveform, rising: bool) -> Result<f64> {
    let edge = if rising { "rise" } else { "fall" };
    let vdd = setup.vdd;
    let lower = setup.header.pct(&format!("slew_lower_threshold_pct_{edge}"))? * vdd;
    let upper = setup.header.pct(&format!("slew_upper_threshold_pct_{edge}"))? * vdd;
    let (a, b) = (tail.crossing(lower, rising).context("the tail's lower crossing")?, tail.crossing(upper, rising).context("the tail's upper crossing")?);
    Ok((b - a).abs() / setup.header.number("slew_derate_from_library")?)
}

/// Every comparison of the proof, a row each, in ps, fF and µA.
pub fn csv(proofs: &[GroupProof]) -> String {
    let mut text = String::from("group,key,stages,figure,edge,input,slew_ps,load_ff,volts,model,ngspice,error_pct,ratio\n");
    for proof in proofs {
        for c in &proof.compared {
            for (figure, (model, cell), ratio) in [("delay_ps", c.delay, c.delay_ratio()), ("slew_ps", c.output_slew, c.slew_ratio())] {
                text.push_str(&format!(
                    "\"{}\",\"{}\",{},{figure},{},{},{:.4},{:.4},,{:.5},{:.5},{:+.4},{:.4}\n",
                    proof.group, proof.key, proof.stages, c.edge, c.input, c.slew * 1e12, c.load * 1e15, model * 1e12, cell * 1e12, (model - cell) / cell * 100.0, ratio
                ));
            }
        }
        for h in &proof.holding {
            text.push_str(&format!(
                "\"{}\",\"{}\",{},holding_ua,{},dc,,,{:.4},{:.5},{:.5},{:+.4},{:.4}\n",
                proof.group, proof.key, proof.stages, h.level, h.volts, h.model * 1e6, h.curve * 1e6, (h.model - h.curve) / h.curve * 100.0, h.ratio()
            ));
        }
        if let Some(reason) = &proof.failed {
            text.push_str(&format!("\"{}\",\"{}\",{},failed,,,,,,,,,\"{}\"\n", proof.group, proof.key, proof.stages, reason.replace('"', "'")));
        }
    }
    text
}

/// The pending-list key of a group whose model is left out: `ccsn:CELL/PIN-OUT`, with the side state.
pub fn ccsn_key(arc: &ArcPlan, setup: &CellSetup) -> String {
    arc.key(setup).replacen("arc:", "ccsn:", 1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        Measures { values: pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
    }

    #[test]
    fn the_miller_charge_is_what_the_dc_current_does_not_carry() {
        // A made-up stage drives I(v) = 100 µA · v / 0.7 V into the held output while its input falls from
        // 0.7 V to 0 in 6.25 ps: ∫ I dv over the swing is 100 µA · 0.35 V = 35 µA·V, so 6.25 ps / 0.7 V of it,
        // 0.3125 fC, flows over the ramp. After it the current is 0. The output took 0.3125 - 0.14 fC in all, so
        // the input pushed -0.14 fC through: over the -0.7 V swing, 0.2 fF.
        let ramp = Ramp { t_start: 10e-12, t_end: 16.25e-12, t_mid: 13.125e-12 };
        let m = measures(&[("q_out", 0.3125e-15 - 0.14e-15), ("i_end", 0.0), ("q_dc", 35e-6)]);
        let farads = miller_capacitance(&m, &ramp, 66.25e-12, 0.7, false, "d").unwrap();
        assert!((farads - 0.2e-15).abs() < 1e-21, "{farads:e}");
        // A current that stays on after the ramp comes off over the rest of the window: 1 µA over 50 ps
        let m = measures(&[("q_out", 0.3125e-15 - 0.14e-15 + 50e-21), ("i_end", 1e-9), ("q_dc", 35e-6)]);
        assert!((miller_capacitance(&m, &ramp, 66.25e-12, 0.7, false, "d").unwrap() - 0.2e-15).abs() < 1e-21);
        // A rising input pushes charge in; the wrong sign is no capacitance, and a missing measure fails
        let m = measures(&[("q_out", -0.3125e-15 + 0.14e-15), ("i_end", 0.0), ("q_dc", -35e-6)]);
        assert!((miller_capacitance(&m, &ramp, 66.25e-12, 0.7, true, "d").unwrap() - 0.2e-15).abs() < 1e-21);
        let m = measures(&[("q_out", 0.3125e-15 + 0.14e-15), ("i_end", 0.0), ("q_dc", 35e-6)]);
        assert!(miller_capacitance(&m, &ramp, 66.25e-12, 0.7, false, "deck m").unwrap_err().to_string().contains("deck m"));
        assert!(miller_capacitance(&measures(&[("q_out", 0.0)]), &ramp, 66.25e-12, 0.7, false, "deck m").is_err());
    }

    #[test]
    fn the_fast_fit_points_lie_beside_the_short_wire_points_and_on_none() {
        let slews = vec![5e-12, 7.071e-12, 10e-12];
        for (count, quarter) in [(19, 5), (23, 6)] {
            let loads: Vec<f64> = (0..count).map(|k| 0.18e-15 * 2f64.sqrt().powi(k)).collect();
            let points = fast_fit_points_of(&slews, &loads);
            assert_eq!(points, [(5e-12, loads[1]), (5e-12, loads[quarter - 1])]);
            let short = short_wire_points_of(&slews, &loads);
            assert_eq!(short, [(5e-12, loads[0]), (5e-12, loads[quarter])]);
            assert!(points.iter().all(|point| !short.contains(point)));
        }
    }

    #[test]
    fn fit_points_lie_a_quarter_and_three_quarters_along() {
        let index: Vec<f64> = (0..19).map(|k| k as f64).collect();
        assert_eq!(fit_points(&index), [5.0, 14.0]);
        let index: Vec<f64> = (0..17).map(|k| k as f64).collect();
        assert_eq!(fit_points(&index), [4.0, 12.0]);
    }

    #[test]
    fn a_tail_that_stops_short_of_its_rail_fails() {
        let rising: Vec<(String, f64)> = (0..TAIL_POINTS).map(|k| (format!("v_{k}"), 0.7 * k as f64 / (TAIL_POINTS - 1) as f64)).collect();
        let good = Measures { values: rising.iter().cloned().collect() };
        let wave = tail_waveform(&good, 0.7, true, "tail").unwrap();
        assert_eq!(wave.times.len(), TAIL_POINTS);
        assert!(tail_waveform(&good, 0.7, false, "tail").is_err());
        let mut short = good.clone();
        short.values.insert(format!("v_{}", TAIL_POINTS - 1), 0.69);
        assert!(tail_waveform(&short, 0.7, true, "tail x").unwrap_err().to_string().contains("tail x"));
        short.values.remove("v_3");
        assert!(format!("{:#}", tail_waveform(&short, 0.7, true, "tail y").unwrap_err()).contains("tail y"));
    }

    #[test]
    fn dc_axes_run_past_both_rails() {
        let volts = dc_volts(0.7);
        assert_eq!(volts.len(), 41);
        assert_eq!((volts[0], volts[10], volts[30], volts[40]), (-0.35, 0.0, 0.7, 1.05));
        assert!((volts[1] - volts[0] - 0.035).abs() < 1e-12);
    }

    #[test]
    fn a_sweep_with_a_point_missing_fails_naming_its_deck() {
        let values: Vec<(String, f64)> = (0..41 * 41 - 1).map(|k| (format!("i_{k}"), 1e-6)).collect();
        let m = Measures { values: values.into_iter().collect() };
        let error = format!("{:#}", dc_table(&m, 0.7, "dc_current NAND2 A").unwrap_err());
        assert!(error.contains("dc_current NAND2 A") && error.contains("1680"), "{error}");
    }

    #[test]
    fn vectors_come_in_time_order() {
        let falling = vector(&[50e-12, 40e-12, 30e-12, 20e-12, 10e-12], false, 20e-12, 1e-15, 5e-12, 0.7, "d").unwrap();
        assert_eq!(falling.times[0], 5e-12);
        assert!((falling.volts[0] - 0.63).abs() < 1e-12 && (falling.volts[4] - 0.07).abs() < 1e-12);
        assert!(vector(&[10e-12, 30e-12, 20e-12, 40e-12, 50e-12], true, 20e-12, 1e-15, 0.0, 0.7, "d").is_err());
    }

    #[test]
    fn the_worst_ratio_is_the_worst_in_both_orders() {
        let row = |delay: f64| Compared { group: "g".into(), key: "k".into(), edge: "rise", input: "ramp", slew: 1.0, load: 1.0, delay: (delay, 100.0), output_slew: (100.0, 100.0) };
        for (a, b) in [(101.0, 103.0), (103.0, 101.0)] {
            let proof = GroupProof { group: "g".into(), key: "k".into(), stages: 1, caps: None, compared: vec![row(a), row(b)], holding: vec![], failed: None };
            assert!((proof.worst().unwrap() - 1.5).abs() < 1e-12);
            assert!(!proof.passes());
        }
        // Just inside and just past the bound
        let proof = |delay: f64| GroupProof { group: "g".into(), key: "k".into(), stages: 1, caps: None, compared: vec![row(delay)], holding: vec![], failed: None };
        assert!(proof(101.999).passes() && !proof(102.001).passes());
        let failed = GroupProof { failed: Some("no fit".into()), ..proof(100.0) };
        assert!(failed.worst().is_none() && !failed.passes());
    }
}
