//! Bus descriptions and their SPEF, Verilog netlist and nets file.

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::kit::catalogue::{self, CellSpec};
use crate::liberty::function::{self, SideState};
use crate::spef::{Cap, Conn, Net, Res, Spef};
use crate::wire::Maxwell;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "kebab-case")]
pub enum LineModel {
    /// One node a line, joined to its pins by 0 Ω.
    LumpedC,
    /// The line's whole R, then all of its C at the far end.
    LumpedRc,
    /// n π sections.
    Distributed,
}

/// A bus case as written in tests/cases/bus/*.toml. Lengths in µm, slews in ps.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    pub layer: String,
    pub width: f64,
    pub spacing: f64,
    pub length: f64,
    pub sections: usize,
    pub model: LineModel,
    /// A pair's coupling below this fraction of the smaller of the two lines' total capacitance is put to
    /// ground on both lines.
    pub coupling_floor: f64,
    /// The capacitance unit of the SPEF that `rumble-couple bus` writes.
    #[serde(default)]
    pub spef_capacitance: CapacitanceUnit,
    #[serde(rename = "line")]
    pub lines: Vec<Line>,
}

/// A `*C_UNIT` the bus writer can give its SPEF.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq, Deserialize, Serialize)]
pub enum CapacitanceUnit {
    #[default]
    #[serde(rename = "fF")]
    Femtofarad,
    #[serde(rename = "pF")]
    Picofarad,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Line {
    pub driver: Driver,
    /// Input slew of the driver's arc, ps.
    pub slew: f64,
    #[serde(rename = "receiver")]
    pub receivers: Vec<Receiver>,
}

/// The driver's arc: the switching input `pin` to the cell's output, with its side state as Liberty's `when`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Receiver {
    pub cell: String,
    pub pin: String,
    /// Place along the line as a fraction of its length, on a section node.
    #[serde(default = "far_end")]
    pub at: f64,
    /// Levels of the receiver's other inputs; default the first state in which `pin` toggles the output.
    pub when: Option<String>,
}

fn far_end() -> f64 {
    1.0
}

/// Everything `rumble-couple bus` writes for one case.
#[derive(Debug, Clone)]
pub struct Written {
    pub spef: Spef,
    pub verilog: String,
    pub nets: String,
    pub modes: String,
}

/// One line's capacitances over its whole length, F, after the floor.
#[derive(Debug, Clone, PartialEq)]
pub struct LineCaps {
    pub ground: Vec<f64>,
    /// Upper triangle by (i, j, value), i < j.
    pub couplings: Vec<(usize, usize, f64)>,
}

impl Case {
    /// The units of the case's SPEF: the project's own, with the capacitance unit the case names.
    pub fn spef_units(&self) -> crate::spef::Units {
        let capacitance = match self.spef_capacitance {
            CapacitanceUnit::Femtofarad => 1e-15,
            CapacitanceUnit::Picofarad => 1e-12,
        };
        crate::spef::Units { capacitance, ..crate::spef::Units::OWN }
    }

    pub fn read(path: &Path) -> Result<Case> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the bus case {}", path.display()))?;
        Case::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Case> {
        let case: Case = from_toml(text, path)?;
        case.check(text, path)?;
        Ok(case)
    }

    fn check(&self, text: &str, path: &Path) -> Result<()> {
        let at_key = |key: &str| format!("{}:{}", path.display(), key_line(text, key));
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || self.name.starts_with(|c: char| c.is_ascii_digit()) {
            bail!("{}: name '{}' is no Verilog identifier", at_key("name"), self.name);
        }
        if !(2..=8).contains(&self.lines.len()) {
            bail!("{}: a bus holds 2 to 8 lines, this one {}", path.display(), self.lines.len());
        }
        for (key, value) in [("width", self.width), ("spacing", self.spacing), ("length", self.length)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{}: {key} {value} µm is not positive", at_key(key));
            }
        }
        match self.model {
            LineModel::Distributed if self.sections < 3 => bail!("{}: a distributed line needs 3 sections or more, not {}", at_key("sections"), self.sections),
            LineModel::LumpedC | LineModel::LumpedRc if self.sections != 1 => {
                bail!("{}: a lumped line has 1 section, not {}", at_key("sections"), self.sections)
            }
            _ => {}
        }
        if !(0.0..1.0).contains(&self.coupling_floor) {
            bail!("{}: coupling_floor {} is not in [0, 1)", at_key("coupling_floor"), self.coupling_floor);
        }
        for (index, line) in self.lines.iter().enumerate() {
            let place = format!("{}:{} (line {index})", path.display(), table_line(text, "[[line]]", index));
            let driver = catalogue::find(&line.driver.cell).with_context(|| format!("{place}: driver"))?;
            side_state(driver, &line.driver.pin, line.driver.when.as_deref()).with_context(|| format!("{place}: driver"))?;
            if !(line.slew.is_finite() && line.slew > 0.0) {
                bail!("{place}: slew {} ps is not positive", line.slew);
            }
            if line.receivers.is_empty() {
                bail!("{place}: the line has no receiver");
            }
            for receiver in &line.receivers {
                let cell = catalogue::find(&receiver.cell).with_context(|| format!("{place}: receiver"))?;
                side_state(cell, &receiver.pin, receiver.when.as_deref()).with_context(|| format!("{place}: receiver"))?;
                self.node_of(receiver.at).with_context(|| format!("{place}: receiver {} {}", receiver.cell, receiver.pin))?;
            }
        }
        Ok(())
    }

    /// The section node a place along the line falls on: 1 … sections.
    fn node_of(&self, at: f64) -> Result<usize> {
        if !(at > 0.0 && at <= 1.0) {
            bail!("at {at} is not in (0, 1]");
        }
        let place = at * self.sections as f64;
        let node = place.round();
        if (place - node).abs() > 1e-9 {
            bail!("at {at} falls between section nodes of {} sections", self.sections);
        }
        Ok(node as usize)
    }
}

/// The side state of an arc of `cell` from `pin`, found by its `when`. A cell of one input takes none; a pin of
/// several states needs one unless it is a receiver's, which then takes the first.
pub fn side_state(cell: &CellSpec, pin: &str, when: Option<&str>) -> Result<SideState> {
    if !cell.inputs.contains(&pin) {
        bail!("{} has no input {pin} (inputs {})", cell.name, cell.inputs.join(", "));
    }
    let states: Vec<SideState> = function::side_states(cell.function, cell.inputs)?.into_iter().filter(|state| state.pin == pin).collect();
    let Some(when) = when else {
        return states.into_iter().next().with_context(|| format!("{} {pin} has no arc", cell.name));
    };
    let wanted = function::parse(when).with_context(|| format!("when \"{when}\""))?;
    for name in wanted.pins() {
        if name == pin || !cell.inputs.contains(&name.as_str()) {
            bail!("when \"{when}\" names {name}, which is not a side input of {} {pin}", cell.name);
        }
    }
    let matching: Vec<&SideState> = states.iter().filter(|state| wanted.eval(&|name: &str| held(state, name))).collect();
    match matching.as_slice() {
        [one] => Ok((*one).clone()),
        [] => bail!("{} {pin} has no arc under \"{when}\" (its states: {})", cell.name, shown(&states)),
        _ => bail!("\"{when}\" holds for {} states of {} {pin} ({}); name one", matching.len(), cell.name, shown(&states)),
    }
}

fn shown(states: &[SideState]) -> String {
    states.iter().map(|state| state.when().unwrap_or_else(|| "none".into())).collect::<Vec<_>>().join("; ")
}

/// A TOML file read into `T`, an error naming the file and the line of the fault.
pub fn from_toml<T: serde::de::DeserializeOwned>(text: &str, path: &Path) -> Result<T> {
    toml::from_str(text).map_err(|error| {
        let line = error.span().map(|span| line_of(text, span.start)).unwrap_or(0);
        anyhow::anyhow!("{}:{line}: {}", path.display(), error.message())
    })
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// The line of `key = …` at the top of the file; 0 where it is not written.
fn key_line(text: &str, key: &str) -> usize {
    text.lines().position(|line| line.trim_start().strip_prefix(key).is_some_and(|rest| rest.trim_start().starts_with('='))).map_or(0, |at| at + 1)
}

/// The line of the index-th `[[line]]` header.
fn table_line(text: &str, header: &str, index: usize) -> usize {
    text.lines().enumerate().filter(|(_, line)| line.trim() == header).nth(index).map_or(0, |(at, _)| at + 1)
}

/// Capacitances of each line over the length from the per-µm matrix, with the couplings under the floor grounded.
pub fn line_caps(case: &Case, per_um: &Maxwell) -> Result<LineCaps> {
    let lines = case.lines.len();
    if per_um.lines() != lines {
        bail!("the capacitance matrix has {} lines, the bus {lines}", per_um.lines());
    }
    let mut ground: Vec<f64> = (0..lines).map(|i| per_um.ground(i) * case.length).collect();
    let mut couplings = vec![];
    for i in 0..lines {
        for j in i + 1..lines {
            let value = per_um.coupling(i, j) * case.length;
            let floor = case.coupling_floor * (per_um.total(i).min(per_um.total(j)) * case.length);
            if !(value.is_finite() && value >= 0.0) {
                bail!("the coupling of lines {i} and {j} is {value:e} F");
            }
            if value > floor {
                couplings.push((i, j, value));
            } else {
                ground[i] += value;
                ground[j] += value;
            }
        }
    }
    for (i, value) in ground.iter().enumerate() {
        if !(value.is_finite() && *value > 0.0) {
            bail!("line {i} has a ground capacitance of {value:e} F");
        }
    }
    Ok(LineCaps { ground, couplings })
}

/// Weights of a line's capacitance on its section nodes 0 … n: the n-section π puts C/2n on each end.
pub fn section_weights(model: LineModel, sections: usize) -> Vec<f64> {
    match model {
        LineModel::LumpedC | LineModel::LumpedRc => vec![0.0, 1.0],
        LineModel::Distributed => {
            let n = sections as f64;
            (0..=sections).map(|k| if k == 0 || k == sections { 0.5 / n } else { 1.0 / n }).collect()
        }
    }
}

/// A line's driver pin as the SPEF and nets file name it, such as drv0:Y.
pub fn driver_pin(line: usize, cell: &CellSpec) -> String {
    format!("drv{line}:{}", cell.output)
}

/// A receiver's instance, such as rcv0_1; its pin is `rcv0_1:A`.
pub fn receiver_instance(line: usize, index: usize) -> String {
    format!("rcv{line}_{index}")
}

/// The SPEF nets, the Verilog netlist, the nets file and the even/odd table of one case.
pub fn write(case: &Case, source: &Path, per_um: &Maxwell, ohm_per_um: f64) -> Result<Written> {
    if !(ohm_per_um.is_finite() && ohm_per_um > 0.0) {
        bail!("the layer's resistance {ohm_per_um} Ω/µm is not positive");
    }
    let caps = line_caps(case, per_um)?;
    let weights = section_weights(case.model, case.sections);
    let resistance = ohm_per_um * case.length;

    // Section nodes of each line, named by the pins that sit on them
    let mut node_names: Vec<Vec<String>> = vec![];
    let mut nets: Vec<Net> = vec![];
    for (i, line) in case.lines.iter().enumerate() {
        let driver = catalogue::find(&line.driver.cell)?;
        let net = format!("line{i}");
        let mut names: Vec<String> = (0..weights.len()).map(|k| format!("{net}:{k}")).collect();
        let mut res = vec![];
        let mut conns = vec![Conn { port: false, pin: driver_pin(i, driver), direction: 'O' }];
        match case.model {
            LineModel::LumpedC => {
                names[1] = format!("{net}:1");
                res.push(Res { a: driver_pin(i, driver), b: names[1].clone(), value: 0.0 });
            }
            LineModel::LumpedRc | LineModel::Distributed => names[0] = driver_pin(i, driver),
        }
        let mut joined = vec![];
        for (index, receiver) in line.receivers.iter().enumerate() {
            let node = case.node_of(receiver.at)?;
            let pin = format!("{}:{}", receiver_instance(i, index), receiver.pin);
            conns.push(Conn { port: false, pin: pin.clone(), direction: 'I' });
            let first_here = case.model != LineModel::LumpedC && !joined.contains(&node);
            if first_here {
                names[node] = pin;
                joined.push(node);
            } else {
                res.push(Res { a: names[node].clone(), b: pin, value: 0.0 });
            }
        }
        let mut series = vec![];
        for k in 1..weights.len() {
            if case.model == LineModel::LumpedC {
                break;
            }
            series.push(Res { a: names[k - 1].clone(), b: names[k].clone(), value: resistance / (weights.len() - 1) as f64 });
        }
        series.extend(res);
        let ground: Vec<Cap> =
            weights.iter().zip(&names).filter(|(weight, _)| **weight > 0.0).map(|(weight, node)| Cap { node: node.clone(), to: None, value: caps.ground[i] * weight }).collect();
        nets.push(Net { name: net, total: 0.0, conns, caps: ground, res: series, merged: vec![] });
        node_names.push(names);
    }

    // Couplings on the same section nodes, listed in both nets
    for &(i, j, value) in &caps.couplings {
        for (k, weight) in weights.iter().enumerate().filter(|(_, weight)| **weight > 0.0) {
            let (a, b) = (node_names[i][k].clone(), node_names[j][k].clone());
            nets[i].caps.push(Cap { node: a.clone(), to: Some(b.clone()), value: value * weight });
            nets[j].caps.push(Cap { node: b, to: Some(a), value: value * weight });
        }
    }
    for net in &mut nets {
        net.total = net.caps.iter().map(|cap| cap.value).sum();
    }

    Ok(Written {
        spef: Spef { design: case.name.clone(), nets },
        verilog: verilog(case, source)?,
        nets: nets_file(case, source)?,
        modes: modes(case, source, &caps),
    })
}

fn tie(level: bool) -> &'static str {
    if level { "1'b1" } else { "1'b0" }
}

/// Structural Verilog: a driver and its receivers per line, side inputs tied to their `when` levels.
pub fn verilog(case: &Case, source: &Path) -> Result<String> {
    let mut ports = vec![];
    let mut body = String::new();
    for (i, line) in case.lines.iter().enumerate() {
        let cell = catalogue::find(&line.driver.cell)?;
        let state = side_state(cell, &line.driver.pin, line.driver.when.as_deref())?;
        let input = format!("in{i}");
        let mut pins = vec![];
        for pin in cell.inputs {
            let net = if *pin == line.driver.pin { input.clone() } else { tie(held(&state, pin)).to_string() };
            pins.push(format!(".{pin}({net})"));
        }
        pins.push(format!(".{}(line{i})", cell.output));
        writeln!(body, "  {} drv{i} ({});", cell.name, pins.join(", "))?;
        ports.push((input, "input"));
        for (index, receiver) in line.receivers.iter().enumerate() {
            let cell = catalogue::find(&receiver.cell)?;
            let state = side_state(cell, &receiver.pin, receiver.when.as_deref())?;
            let output = format!("out{i}_{index}");
            let mut pins = vec![];
            for pin in cell.inputs {
                let net = if *pin == receiver.pin { format!("line{i}") } else { tie(held(&state, pin)).to_string() };
                pins.push(format!(".{pin}({net})"));
            }
            pins.push(format!(".{}({output})", cell.output));
            writeln!(body, "  {} {} ({});", cell.name, receiver_instance(i, index), pins.join(", "))?;
            ports.push((output, "output"));
        }
    }
    let mut text = String::new();
    writeln!(text, "// Written by rumble-couple bus from {}.", source.display())?;
    writeln!(text, "module {} ({});", case.name, ports.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>().join(", "))?;
    for (name, direction) in &ports {
        writeln!(text, "  {direction} {name};")?;
    }
    writeln!(text, "  wire {};", (0..case.lines.len()).map(|i| format!("line{i}")).collect::<Vec<_>>().join(", "))?;
    text.push_str(&body);
    writeln!(text, "endmodule")?;
    Ok(text)
}

fn held(state: &SideState, pin: &str) -> bool {
    state.held.iter().find(|(name, _)| name == pin).is_some_and(|(_, high)| *high)
}

/// The nets file: what the calculator needs of each net beside its parasitics.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetsFile {
    pub design: String,
    pub source: String,
    #[serde(rename = "net")]
    pub nets: Vec<NetEntry>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetEntry {
    pub name: String,
    pub driver: DriverEntry,
    #[serde(rename = "receiver")]
    pub receivers: Vec<ReceiverEntry>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DriverEntry {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    /// Empty for a cell of one input.
    pub when: String,
    pub sdf_cond: String,
    pub timing_sense: String,
    /// Input slew of the arc; none where the driver's input is a receiver pin of another net of the file,
    /// whose figures then drive it.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub slew_ps: Option<f64>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReceiverEntry {
    pub instance: String,
    pub cell: String,
    pub pin: String,
    pub at: f64,
}

impl NetsFile {
    pub fn read(path: &Path) -> Result<NetsFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the nets file {}", path.display()))?;
        NetsFile::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<NetsFile> {
        let file: NetsFile = from_toml(text, path)?;
        if file.nets.is_empty() {
            bail!("{}: the nets file names no net", path.display());
        }
        for (index, net) in file.nets.iter().enumerate() {
            let place = || format!("{}:{} (net {})", path.display(), table_line(text, "[[net]]", index), net.name);
            if let Some(slew) = net.driver.slew_ps
                && !(slew.is_finite() && slew > 0.0)
            {
                bail!("{}: slew_ps {slew} is not positive", place());
            }
            if net.receivers.is_empty() {
                bail!("{}: the net has no receiver", place());
            }
            if !matches!(net.driver.timing_sense.as_str(), "positive_unate" | "negative_unate") {
                bail!("{}: timing_sense '{}' is neither positive_unate nor negative_unate", place(), net.driver.timing_sense);
            }
        }

        // Each driver's input from the slew given or from the one net that has it as a receiver pin
        let mut holder: std::collections::HashMap<String, usize> = std::collections::HashMap::new();
        for (index, net) in file.nets.iter().enumerate() {
            for receiver in &net.receivers {
                let pin = format!("{}:{}", receiver.instance, receiver.pin);
                if let Some(other) = holder.insert(pin.clone(), index) {
                    bail!("{}:{} (net {}): the pin {pin} is also a receiver of net {}", path.display(), table_line(text, "[[net]]", index), net.name, file.nets[other].name);
                }
            }
        }
        let fed_by = file.fed_by();
        for (index, net) in file.nets.iter().enumerate() {
            let place = || format!("{}:{} (net {})", path.display(), table_line(text, "[[net]]", index), net.name);
            let input = format!("{}:{}", net.driver.instance, net.driver.from);
            match (fed_by[index], net.driver.slew_ps) {
                (None, None) => bail!("{}: no slew_ps, and the driver's input {input} is no receiver pin of another net of the file", place()),
                (Some(other), Some(_)) => bail!("{}: slew_ps is given, but the driver's input {input} is a receiver pin of net {}, whose figures drive it", place(), file.nets[other].name),
                _ => {}
            }
        }
        file.order().with_context(|| path.display().to_string())?;
        Ok(file)
    }

    /// The net whose receiver pin is each net's driver input, if any.
    pub fn fed_by(&self) -> Vec<Option<usize>> {
        self.nets
            .iter()
            .map(|net| {
                self.nets.iter().position(|other| other.receivers.iter().any(|receiver| receiver.instance == net.driver.instance && receiver.pin == net.driver.from))
            })
            .collect()
    }

    /// The nets in an order where each comes after the net that feeds it; a loop of nets is an error.
    pub fn order(&self) -> Result<Vec<usize>> {
        let fed_by = self.fed_by();
        let mut order = vec![];
        let mut done = vec![false; self.nets.len()];
        while order.len() < self.nets.len() {
            let before = order.len();
            for index in 0..self.nets.len() {
                if !done[index] && fed_by[index].is_none_or(|other| done[other]) {
                    done[index] = true;
                    order.push(index);
                }
            }
            if order.len() == before {
                let looped: Vec<&str> = (0..self.nets.len()).filter(|index| !done[*index]).map(|index| self.nets[index].name.as_str()).collect();
                bail!("the nets {} feed each other in a loop", looped.join(", "));
            }
        }
        Ok(order)
    }
}

/// The nets file: each net's driver arc, side state and input slew, and its receivers.
pub fn nets_file(case: &Case, source: &Path) -> Result<String> {
    let mut nets = vec![];
    for (i, line) in case.lines.iter().enumerate() {
        let cell = catalogue::find(&line.driver.cell)?;
        let state = side_state(cell, &line.driver.pin, line.driver.when.as_deref())?;
        let receivers = line
            .receivers
            .iter()
            .enumerate()
            .map(|(index, receiver)| ReceiverEntry { instance: receiver_instance(i, index), cell: receiver.cell.clone(), pin: receiver.pin.clone(), at: receiver.at })
            .collect();
        nets.push(NetEntry {
            name: format!("line{i}"),
            driver: DriverEntry {
                instance: format!("drv{i}"),
                cell: cell.name.into(),
                from: line.driver.pin.clone(),
                to: cell.output.into(),
                when: state.when().unwrap_or_default(),
                sdf_cond: state.sdf_cond().unwrap_or_default(),
                timing_sense: state.sense.liberty().into(),
                slew_ps: Some(line.slew),
            },
            receivers,
        });
    }
    let file = NetsFile { design: case.name.clone(), source: source.display().to_string(), nets };
    Ok(format!("# Written by rumble-couple bus from {}.\n", source.display()) + &toml::to_string(&file)?)
}

/// Even- and odd-mode capacitance of each line: C_even = Cg, C_odd = Cg + 2 Σ Cc.
pub fn modes(case: &Case, source: &Path, caps: &LineCaps) -> String {
    let mut text = format!("# Even and odd mode of {}\n\nWritten by rumble-couple bus from {}: {} lines on {}, {} µm wide, {} µm apart, {} µm long, couplings under {} of a line's total grounded.\n\n", case.name, source.display(), case.lines.len(), case.layer, case.width, case.spacing, case.length, case.coupling_floor);
    text.push_str("| line | Cg (fF) | Σ Cc (fF) | C_even (fF) | C_odd (fF) |\n| --- | --- | --- | --- | --- |\n");
    for (i, ground) in caps.ground.iter().enumerate() {
        let coupled: f64 = caps.couplings.iter().filter(|(a, b, _)| *a == i || *b == i).map(|(_, _, value)| value).sum();
        let _ = writeln!(text, "| line{i} | {:.4} | {:.4} | {:.4} | {:.4} |", ground * 1e15, coupled * 1e15, ground * 1e15, (ground + 2.0 * coupled) * 1e15);
    }
    text
}
