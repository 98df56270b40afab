//! The ngspice deck of a path, built from its case alone, and the arrivals read back from its measures.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use super::{Case, END, END_INSTANCE, END_PIN, INPUT, OUTPUT, Placed, line_rc, net_name, stage_instance, tap_instance};
use crate::bus::LineModel;
use crate::characterise::{self, CellSetup, stimulus};
use crate::liberty::{Header, Sense};
use crate::prove::stage::Ladder;
use crate::spice::{self, Deck, Measures, Pool};
use crate::wire::FittedLayer;

/// Every pin of a path at one edge of its input port.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub input_rises: bool,
    pub pins: Vec<PinTime>,
}

/// One pin at one edge, in s: its arrival from the input ramp's threshold crossing, and its Liberty slew.
#[derive(Debug, Clone, PartialEq)]
pub struct PinTime {
    /// SPEF spelling, such as s2:A.
    pub pin: String,
    pub rises: bool,
    pub arrival: f64,
    pub slew: f64,
}

/// The two halves of a deck, named by the input's edge in each.
const HALVES: [(bool, &str); 2] = [(true, "rise"), (false, "fall")];

/// A pin the deck measures, and the header whose thresholds it takes.
struct Probe<'a> {
    pin: String,
    /// The stage whose line the pin sits on.
    line: usize,
    /// The pin's place among the line's receivers; none at the driver pin.
    place: Option<usize>,
    header: &'a Header,
    /// Whether the pin's edge is the input's.
    follows: bool,
}

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

fn setup<'s, 'h>(case: &Case, setups: &'s [CellSetup<'h>], name: &str) -> Result<&'s CellSetup<'h>> {
    setups.iter().find(|setup| setup.spec.name == name).with_context(|| format!("path {}: no setup for {name}", case.name))
}

/// The path's pins in order: each stage's driver pin, then the pin at the line's far end, then its taps.
fn probes<'s>(case: &Case, placed: &[Placed], setups: &'s [CellSetup]) -> Result<Vec<Probe<'s>>> {
    let tap = setup(case, setups, END)?;
    let mut probes = vec![];
    let mut follows = true;
    for (k, stage) in placed.iter().enumerate() {
        if stage.state.sense == Sense::Negative {
            follows = !follows;
        }
        let driver = setup(case, setups, stage.cell.name)?;
        probes.push(Probe { pin: format!("{}:{}", stage_instance(k), stage.cell.output), line: k, place: None, header: driver.header, follows });
        let (receiver, pin) = match placed.get(k + 1) {
            Some(next) => (next.cell.name, format!("{}:{}", stage_instance(k + 1), next.stage.pin)),
            None => (END, format!("{END_INSTANCE}:{END_PIN}")),
        };
        probes.push(Probe { pin, line: k, place: Some(0), header: setup(case, setups, receiver)?.header, follows });
        for j in 0..stage.stage.taps.len() {
            probes.push(Probe { pin: format!("{}:{END_PIN}", tap_instance(k, j)), line: k, place: Some(j + 1), header: tap.header, follows });
        }
    }
    Ok(probes)
}

/// The delay threshold (the output's at a driver pin, the input's elsewhere) and both slew thresholds.
fn thresholds(probe: &Probe, rises: bool) -> Result<[(&'static str, f64); 3]> {
    let delay = if probe.place.is_none() { "output_threshold_pct" } else { "input_threshold_pct" };
    let pct = |name: &str| probe.header.pct(&format!("{name}_{}", edge(rises)));
    Ok([("mid", pct(delay)?), ("lower", pct("slew_lower_threshold_pct")?), ("upper", pct("slew_upper_threshold_pct")?)])
}

/// The `.meas` name of a pin's crossing in one half, such as rise_mid_s2_a.
pub fn measure_name(half: &str, what: &str, pin: &str) -> String {
    format!("{half}_{what}_{}", pin.replace(':', "_").to_ascii_lowercase())
}

/// A kit cell's nodes in its netlist's port order, its side inputs tied to the rails.
pub(crate) fn ports(setup: &CellSetup, pin: &str, input: &str, output: &str, held: &[(String, bool)]) -> Result<Vec<String>> {
    setup
        .netlist
        .ports
        .iter()
        .map(|port| {
            Ok(match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                name if name == pin => input.to_string(),
                name if name == setup.spec.output => output.to_string(),
                side => match held.iter().find(|(held, _)| held == side) {
                    Some((_, true)) => "vdd".to_string(),
                    Some((_, false)) => "vss".to_string(),
                    None => bail!("{} {pin} leaves its input {side} open", setup.spec.name),
                },
            })
        })
        .collect()
}

fn whole_ps(time: f64) -> f64 {
    (time * 1e12 - 1e-6).ceil() / 1e12
}

/// The path's deck: every stage's kit cell and line, the end and tap INVx1, the input rising and then falling.
pub fn deck(case: &Case, setups: &[CellSetup], layers: &[FittedLayer]) -> Result<Deck> {
    let placed = case.placed(None)?;
    let first = setup(case, setups, placed[0].cell.name)?;
    let end = setup(case, setups, END)?;
    let vdd = first.vdd;

    // Lines
    let mut ladders = String::new();
    let mut nodes: Vec<(String, Vec<String>)> = vec![];
    let mut settle = 0.0;
    for (k, stage) in placed.iter().enumerate() {
        let layer = layers.iter().find(|layer| layer.name == stage.stage.layer).with_context(|| format!("path {}: layer {} is not fitted", case.name, stage.stage.layer))?;
        let (resistance, capacitance) = line_rc(stage.stage, layer)?;
        let mut places = vec![1.0];
        places.extend(&stage.stage.taps);
        let ladder = Ladder { model: stage.stage.model, sections: stage.stage.sections, resistance, capacitance, places };
        let (text, receivers) = ladder.spice_prefixed(&net_name(k)).with_context(|| format!("path {} stage {}", case.name, k + 1))?;
        ladders.push_str(&text);
        nodes.push((format!("{}_y", net_name(k)), receivers));
        settle += 200e-12 + 10.0 * (resistance + 10e3) * (capacitance + 2e-15);
    }

    // Cells
    let mut cells = String::new();
    let mut netlists: Vec<&Path> = vec![];
    for (k, stage) in placed.iter().enumerate() {
        let cell = setup(case, setups, stage.cell.name)?;
        let input = if k == 0 { INPUT.to_string() } else { nodes[k - 1].1[0].clone() };
        let place = || format!("path {} stage {}", case.name, k + 1);
        let pins = ports(cell, &stage.stage.pin, &input, &nodes[k].0, &stage.state.held).with_context(place)?;
        writeln!(cells, "x{} {} {}", stage_instance(k), pins.join(" "), cell.spec.name)?;
        netlists.push(&cell.netlist_file);
        for (j, node) in nodes[k].1.iter().enumerate().skip(1) {
            let name = tap_instance(k, j - 1);
            let pins = ports(end, END_PIN, node, &format!("{name}_y"), &[]).with_context(place)?;
            writeln!(cells, "x{name} {} {END}", pins.join(" "))?;
        }
    }
    let last = &nodes[placed.len() - 1].1[0];
    writeln!(cells, "x{END_INSTANCE} {} {END}", ports(end, END_PIN, last, OUTPUT, &[])?.join(" "))?;
    netlists.push(&end.netlist_file);
    let mut includes: Vec<String> = vec![];
    for file in netlists {
        let line = format!(".include \"{}\"", file.display());
        if !includes.contains(&line) {
            includes.push(line);
        }
    }

    // The input edges, each in a half as long as the stage deck's window summed over the stages
    let slew = case.slew * 1e-12;
    let rising = stimulus::ramp(first.header, slew, true)?;
    let falling = stimulus::ramp(first.header, slew, false)?;
    let split = whole_ps(rising.t_end + settle);
    let stop = split + whole_ps(falling.t_end + settle);
    let time = stimulus::spice;
    let input = format!(
        "0 0 {} 0 {} {vdd} {} {vdd} {} 0",
        time(rising.t_start),
        time(rising.t_end),
        time(split + falling.t_start),
        time(split + falling.t_end)
    );
    let step = (rising.length().min(falling.length()) / 50.0).min(1e-12);

    // Measures
    let probes = probes(case, &placed, setups)?;
    let mut measures = String::new();
    for ((input_rises, half), (from, to)) in HALVES.into_iter().zip([(0.0, split), (split, stop)]) {
        let window = format!("from={} to={}", time(from), time(to));
        let threshold = first.header.pct(&format!("input_threshold_pct_{half}"))? * vdd;
        writeln!(measures, ".meas tran {} when v({INPUT})={threshold} {half}=LAST {window}", measure_name(half, "mid", INPUT))?;
        for probe in &probes {
            let rises = probe.follows == input_rises;
            let node = match probe.place {
                None => &nodes[probe.line].0,
                Some(place) => &nodes[probe.line].1[place],
            };
            for (what, share) in thresholds(probe, rises)? {
                writeln!(measures, ".meas tran {} when v({node})={} {}=LAST {window}", measure_name(half, what, &probe.pin), share * vdd, edge(rises))?;
            }
        }
    }

    let stages: Vec<String> = placed
        .iter()
        .map(|stage| {
            let when = stage.stage.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
            let line = match stage.stage.model {
                LineModel::LumpedC => "lumped-c".to_string(),
                LineModel::LumpedRc => "lumped-rc".to_string(),
                LineModel::Distributed => format!("distributed in {}", stage.stage.sections),
            };
            let taps = if stage.stage.taps.is_empty() { String::new() } else { format!(" tapped at {:?}", stage.stage.taps) };
            format!("{} {}{when}, {} µm of {} {line}{taps}", stage.cell.name, stage.stage.pin, stage.stage.length, stage.stage.layer)
        })
        .collect();
    let values = BTreeMap::from([
        ("title", format!("{} slew {} ps: {}", case.name, case.slew, stages.join("; "))),
        ("models", first.models.display().to_string()),
        ("includes", includes.join("\n")),
        ("temp", format!("{}", first.temp)),
        ("options", characterise::OPTIONS.to_string()),
        ("vdd", format!("{vdd}")),
        ("input", input),
        ("cells", cells.trim_end().to_string()),
        ("ladders", ladders.trim_end().to_string()),
        ("step", format!("{step:e}")),
        ("stop", format!("{stop:e}")),
        ("measures", measures.trim_end().to_string()),
    ]);
    spice::PATH.render(format!("path {}", case.name), &values)
}

/// Every pin's arrival and slew from the deck's measures, the input rising and then falling.
pub fn arrivals(case: &Case, setups: &[CellSetup], measures: &Measures) -> Result<Vec<Measured>> {
    let placed = case.placed(None)?;
    let probes = probes(case, &placed, setups)?;
    let mut found = vec![];
    for (input_rises, half) in HALVES {
        let read = |what: &str, pin: &str| measures.get(&measure_name(half, what, pin)).with_context(|| format!("path {}: pin {pin}, input {half}", case.name));
        let start = read("mid", INPUT)?;
        let mut pins = vec![];
        for probe in &probes {
            let derate = probe.header.number("slew_derate_from_library")?;
            let slew = (read("upper", &probe.pin)? - read("lower", &probe.pin)?).abs() / derate;
            pins.push(PinTime { pin: probe.pin.clone(), rises: probe.follows == input_rises, arrival: read("mid", &probe.pin)? - start, slew });
        }
        found.push(Measured { input_rises, pins });
    }
    Ok(found)
}

/// Every case's deck in one batch, and its arrivals. A deck that fails fails the batch.
pub fn run(cases: &[Case], setups: &[CellSetup], layers: &[FittedLayer], pool: &Pool) -> Result<Vec<Vec<Measured>>> {
    let decks = cases.iter().map(|case| deck(case, setups, layers)).collect::<Result<Vec<_>>>()?;
    let measured = pool.run(&decks, "path decks")?;
    cases.iter().zip(&measured).map(|(case, measures)| arrivals(case, setups, measures)).collect()
}
