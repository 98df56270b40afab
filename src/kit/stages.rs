//! Channel-connected blocks of a kit cell, and the stages that a timing group passes through.

use std::collections::{HashMap, HashSet};
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use super::netlist::{CellNetlist, SpiceFile, Subckt};
use crate::ccsn::StageType;

/// How deep subckt calls may nest below the cell.
const DEEPEST_CALL: usize = 8;

/// One channel-connected block that a timing group passes through, with the nodes that a deck forces.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    /// The block's transistors as ngspice names them (`NM0` …), in netlist order.
    pub devices: Vec<String>,
    pub input: StageNet,
    pub output: StageNet,
    /// The block's other gate nets, in order of first use.
    pub others: Vec<GateLevel>,
    /// The output is low with the input high.
    pub is_inverting: bool,
    pub stage_type: StageType,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StageNet {
    pub net: String,
    pub is_pin: bool,
    /// The node a deck forces: a pin's own port, else a device terminal of the block on the net.
    pub node: String,
}

/// A gate net of a stage other than its input, at its level with the switching pin low and with it high. The two
/// differ where the pin also gates the block past its input (XOR2's AOI21 half), and there the caller takes the
/// level after its edge.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GateLevel {
    pub net: String,
    pub is_pin: bool,
    pub with_pin_low: bool,
    pub with_pin_high: bool,
}

/// The stages of a timing group, first to last: `output` switched by `pin` with the side inputs at their levels.
pub fn chain(cell: &CellNetlist, output: &str, pin: &str, side: &[(&str, bool)]) -> Result<Vec<Stage>> {
    Circuit::read(cell)?.chain(output, pin, side)
}

/// The cell as a subckt called `name` that holds only the stage's transistors, with every parasitic element and
/// `PM_` subckt kept. Its ports are the cell's, then the stage's input node and its output node where each is
/// internal. The `PM_` subckts keep their names, and beside the whole cell in one deck ngspice keeps the first of
/// the two identical definitions with a warning.
pub fn stage_netlist(cell: &CellNetlist, stage: &Stage, name: &str) -> Result<String> {
    let ports: Vec<&str> = [&stage.input, &stage.output].into_iter().filter(|net| !net.is_pin).map(|net| net.node.as_str()).collect();
    let note = format!("the stage {} of {}, its internal nodes forced through its ports", stage.devices.join(" "), cell.name);
    variant(cell, &|device| stage.devices.iter().any(|kept| kept.eq_ignore_ascii_case(device)), &stage.devices, &ports, name, &note)
}

/// The cell as a subckt called `name` without the transistors `removed`, every parasitic element kept, and the
/// internal nodes `ports` added to its ports. Each removed transistor must be in the cell.
pub fn cell_variant(cell: &CellNetlist, removed: &[String], ports: &[&str], name: &str) -> Result<String> {
    let note = if removed.is_empty() { format!("{} with {} as ports", cell.name, ports.join(" ")) } else { format!("{} without {}, with {} as ports", cell.name, removed.join(" "), ports.join(" ")) };
    let all = devices(cell)?;
    let kept: Vec<String> = all.iter().filter(|device| !removed.iter().any(|gone| gone.eq_ignore_ascii_case(device))).cloned().collect();
    if let Some(missing) = removed.iter().find(|gone| !all.iter().any(|device| device.eq_ignore_ascii_case(gone))) {
        bail!("{}: the transistor {missing} is not in the cell's subckt", cell.name);
    }
    variant(cell, &|device| kept.iter().any(|keep| keep.eq_ignore_ascii_case(device)), &kept, ports, name, &note)
}

/// The transistors of the cell's own subckt, in netlist order.
pub fn devices(cell: &CellNetlist) -> Result<Vec<String>> {
    let mut found = vec![];
    let mut inside = false;
    for line in cell.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let head = first.to_ascii_lowercase();
        if head == ".subckt" {
            inside = words.get(1).is_some_and(|called| called.eq_ignore_ascii_case(&cell.name));
        } else if head == ".ends" {
            inside = false;
        } else if inside && head.starts_with(['m', 'n']) {
            found.push(first.to_string());
        }
    }
    if found.is_empty() {
        bail!("{}: the cell's subckt holds no transistor", cell.name);
    }
    Ok(found)
}

fn variant(cell: &CellNetlist, keep: &dyn Fn(&str) -> bool, kept: &[String], ports: &[&str], name: &str, note: &str) -> Result<String> {
    if name.is_empty() || name.contains(char::is_whitespace) {
        bail!("'{name}' cannot name the subckt of a stage of {}", cell.name);
    }
    let mut all_ports = cell.ports.clone();
    all_ports.extend(ports.iter().map(|port| port.to_string()));
    let mut text = format!("* {name}: {note}\n");
    let mut found: HashSet<String> = HashSet::new();
    let mut inside = false;
    let mut kept_line = true;
    for line in cell.text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('*') {
            continue;
        }
        let head = first.to_ascii_lowercase();
        if head == ".subckt" && words.get(1).is_some_and(|called| called.eq_ignore_ascii_case(&cell.name)) {
            inside = true;
            text.push_str(&format!(".subckt {name} {}\n", all_ports.join(" ")));
            continue;
        }
        if head == ".ends" {
            inside = false;
        }
        if inside && !first.starts_with('+') {
            kept_line = !head.starts_with(['m', 'n']) || keep(first);
            if head.starts_with(['m', 'n']) && kept_line {
                found.insert(head.clone());
            }
        }
        if !inside || kept_line {
            text.push_str(line);
            text.push('\n');
        }
    }
    if let Some(missing) = kept.iter().find(|device| !found.contains(&device.to_ascii_lowercase())) {
        bail!("{}: the stage's transistor {missing} is not in the cell's subckt", cell.name);
    }
    Ok(text)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Node {
    Vdd,
    Vss,
    Net(usize),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    Nmos,
    Pmos,
}

#[derive(Debug)]
struct Device {
    name: String,
    kind: Kind,
    drain: Node,
    gate: Node,
    source: Node,
    drain_node: String,
    gate_node: String,
    source_node: String,
}

#[derive(Debug)]
struct Net {
    name: String,
    /// The port of the cell on the net.
    port: Option<String>,
}

#[derive(Debug)]
struct Block {
    devices: Vec<usize>,
    /// Gate nets in order of first use; a gate on a supply is a constant and no input.
    inputs: Vec<usize>,
    /// Nets that gate another block or hold a port.
    outputs: Vec<usize>,
}

/// The cell's nets, transistors and blocks.
#[derive(Debug)]
struct Circuit {
    cell: String,
    nets: Vec<Net>,
    devices: Vec<Device>,
    blocks: Vec<Block>,
    /// The block whose channels hold each net.
    block_of: Vec<Option<usize>>,
}

/// Union-find; each set's root is its first member.
#[derive(Default)]
struct Forest {
    parent: Vec<usize>,
}

impl Forest {
    fn of(count: usize) -> Forest {
        Forest { parent: (0..count).collect() }
    }

    fn add(&mut self) -> usize {
        self.parent.push(self.parent.len());
        self.parent.len() - 1
    }

    fn find(&mut self, mut at: usize) -> usize {
        while self.parent[at] != at {
            self.parent[at] = self.parent[self.parent[at]];
            at = self.parent[at];
        }
        at
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// The flattened nodes, keyed in lower case as ngspice reads them.
#[derive(Default)]
struct Sets {
    index: HashMap<String, usize>,
    forest: Forest,
    /// Each node as first written, in netlist order; nodes inside a call are `call.node`.
    names: Vec<String>,
}

impl Sets {
    fn node(&mut self, name: &str) -> usize {
        let key = name.to_ascii_lowercase();
        if let Some(found) = self.index.get(&key) {
            return *found;
        }
        let at = self.forest.add();
        self.names.push(name.to_string());
        self.index.insert(key, at);
        at
    }

    fn find(&mut self, at: usize) -> usize {
        self.forest.find(at)
    }

    fn join(&mut self, a: usize, b: usize) {
        self.forest.join(a, b);
    }

    fn root(&mut self, name: &str) -> usize {
        let at = self.index[&name.to_ascii_lowercase()];
        self.find(at)
    }
}

/// The flattened cell before its nets are named.
struct Flat<'a> {
    file: &'a SpiceFile,
    sets: Sets,
    /// Transistor lines of the cell's own subckt: line, name, drain, gate, source and model.
    devices: Vec<(usize, [String; 5])>,
    /// Each call of the cell's subckt: its subckt's name and every node it touches.
    calls: Vec<(String, Vec<usize>)>,
}

impl Flat<'_> {
    fn walk(&mut self, part: &Subckt, prefix: &str, ports: &HashMap<String, String>, call: Option<usize>, depth: usize) -> Result<()> {
        let path = self.file.path.display().to_string();
        if depth > DEEPEST_CALL {
            bail!("{path}: .subckt {} lies deeper than {DEEPEST_CALL} calls", part.name);
        }
        let local = |name: &str| match ports.get(&name.to_ascii_lowercase()) {
            Some(outer) => outer.clone(),
            None if prefix.is_empty() => name.to_string(),
            None => format!("{prefix}.{name}"),
        };
        for (number, line) in &part.lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let head = words[0].to_ascii_lowercase();
            let mut touched = vec![];
            match head.chars().next() {
                Some('r') => {
                    let (a, b) = (self.sets.node(&local(words[1])), self.sets.node(&local(words[2])));
                    self.sets.join(a, b);
                    touched.extend([a, b]);
                }
                Some('c') => touched.extend([self.sets.node(&local(words[1])), self.sets.node(&local(words[2]))]),
                Some('m' | 'n') => {
                    if !prefix.is_empty() {
                        bail!("{path}:{number}: the transistor {} lies inside .subckt {}; only the cell's own subckt may hold one", words[0], part.name);
                    }
                    for word in &words[1..4] {
                        self.sets.node(&local(word));
                    }
                    let fields = [words[0], words[1], words[2], words[3], words[5]].map(str::to_string);
                    self.devices.push((*number, fields));
                }
                Some('x') => {
                    let plain: Vec<&str> = words[1..].iter().copied().filter(|word| !word.contains('=')).collect();
                    let Some((called, nodes)) = plain.split_last() else { bail!("{path}:{number}: {} calls no subckt", words[0]) };
                    let inner = self.file.subckts.get(&called.to_ascii_lowercase()).with_context(|| format!("{path}:{number}: {} calls .subckt {called}, which the text lacks", words[0]))?;
                    if nodes.len() != inner.ports.len() {
                        bail!("{path}:{number}: {} gives {} nodes to .subckt {called}, which has {} ports", words[0], nodes.len(), inner.ports.len());
                    }
                    let mapped: HashMap<String, String> = inner.ports.iter().zip(nodes).map(|(port, node)| (port.to_ascii_lowercase(), local(node))).collect();
                    let below = match call {
                        Some(call) => call,
                        None => {
                            self.calls.push((inner.name.clone(), vec![]));
                            self.calls.len() - 1
                        }
                    };
                    for node in nodes {
                        let at = self.sets.node(&local(node));
                        self.calls[below].1.push(at);
                    }
                    let inner_prefix = if prefix.is_empty() { head } else { format!("{prefix}.{head}") };
                    self.walk(inner, &inner_prefix, &mapped, Some(below), depth + 1)?;
                }
                _ => bail!("{path}:{number}: '{}' is no element of a cell netlist", words[0]),
            }
            if let Some(call) = call {
                self.calls[call].1.extend(touched);
            }
        }
        Ok(())
    }
}

impl Circuit {
    fn read(cell: &CellNetlist) -> Result<Circuit> {
        let label = PathBuf::from(format!("{} ({} as ngspice runs it)", cell.source.display(), cell.name));
        let file = SpiceFile::parse(&cell.text, &label)?;
        let top = file.subckts.get(&cell.name.to_ascii_lowercase()).with_context(|| format!("{}: the text holds no .subckt {}", label.display(), cell.name))?;
        let mut flat = Flat { file: &file, sets: Sets::default(), devices: vec![], calls: vec![] };
        for port in &top.ports {
            flat.sets.node(port);
        }
        flat.walk(top, "", &HashMap::new(), None, 0)?;
        let Flat { mut sets, devices: lines, calls, .. } = flat;

        // supplies
        let supply = |sets: &mut Sets, name: &str| -> Result<usize> {
            if !sets.index.contains_key(name) {
                bail!("{}: the cell has no {} node", cell.name, name.to_ascii_uppercase());
            }
            Ok(sets.root(name))
        };
        let (vdd, vss) = (supply(&mut sets, "vdd")?, supply(&mut sets, "vss")?);
        if vdd == vss {
            bail!("{}: resistors join VDD and VSS", cell.name);
        }

        // nets of the ports and transistors
        let mut net_of: HashMap<usize, usize> = HashMap::new();
        let mut nets: Vec<Net> = vec![];
        let mut node = |sets: &mut Sets, name: &str, nets: &mut Vec<Net>| -> Node {
            let root = sets.root(name);
            if root == vdd {
                return Node::Vdd;
            }
            if root == vss {
                return Node::Vss;
            }
            Node::Net(*net_of.entry(root).or_insert_with(|| {
                nets.push(Net { name: String::new(), port: None });
                nets.len() - 1
            }))
        };
        for port in &top.ports {
            let found = node(&mut sets, port, &mut nets);
            if let Node::Net(at) = found {
                if let Some(other) = &nets[at].port {
                    bail!("{}: the ports {other} and {port} are one net", cell.name);
                }
                nets[at].port = Some(port.clone());
            }
        }
        let mut devices = vec![];
        for (number, [name, drain, gate, source, model]) in lines {
            let kind = match model.to_ascii_lowercase() {
                lower if lower.starts_with("nmos") => Kind::Nmos,
                lower if lower.starts_with("pmos") => Kind::Pmos,
                _ => bail!("{}:{number}: the transistor {name} has the model {model}, neither nmos_* nor pmos_*", label.display()),
            };
            let terminals = [&drain, &gate, &source].map(|word| node(&mut sets, word, &mut nets));
            devices.push(Device { name, kind, drain: terminals[0], gate: terminals[1], source: terminals[2], drain_node: drain, gate_node: gate, source_node: source });
        }
        name_nets(&mut nets, &net_of, &mut sets, &calls);

        // channel-connected blocks
        let mut channels = Forest::of(nets.len());
        let mut on_channel = vec![false; nets.len()];
        for device in &devices {
            for terminal in [device.drain, device.source] {
                if let Node::Net(at) = terminal {
                    on_channel[at] = true;
                }
            }
            if let (Node::Net(a), Node::Net(b)) = (device.drain, device.source) {
                channels.join(a, b);
            }
        }
        let mut block_of: Vec<Option<usize>> = vec![None; nets.len()];
        let mut blocks: Vec<Block> = vec![];
        let mut by_root: HashMap<usize, usize> = HashMap::new();
        for (at, device) in devices.iter().enumerate() {
            let Some(net) = [device.drain, device.source].into_iter().find_map(|terminal| match terminal {
                Node::Net(net) => Some(net),
                _ => None,
            }) else {
                continue;
            };
            let root = channels.find(net);
            let block = *by_root.entry(root).or_insert_with(|| {
                blocks.push(Block { devices: vec![], inputs: vec![], outputs: vec![] });
                blocks.len() - 1
            });
            blocks[block].devices.push(at);
        }
        for net in 0..nets.len() {
            if on_channel[net] {
                block_of[net] = Some(by_root[&channels.find(net)]);
            }
        }
        for block in &mut blocks {
            for &device in &block.devices {
                if let Node::Net(gate) = devices[device].gate
                    && !block.inputs.contains(&gate)
                {
                    block.inputs.push(gate);
                }
            }
        }
        let device_block = |device: &Device| {
            [device.drain, device.source].into_iter().find_map(|terminal| match terminal {
                Node::Net(net) => block_of[net],
                _ => None,
            })
        };
        for net in 0..nets.len() {
            let Some(block) = block_of[net] else { continue };
            let gates_another = devices.iter().any(|device| device.gate == Node::Net(net) && device_block(device) != Some(block));
            if gates_another || nets[net].port.is_some() {
                blocks[block].outputs.push(net);
            }
        }
        Ok(Circuit { cell: cell.name.clone(), nets, devices, blocks, block_of })
    }

    fn chain(&self, output: &str, pin: &str, side: &[(&str, bool)]) -> Result<Vec<Stage>> {
        let state = describe(pin, side);
        let out = self.port(output)?;
        if self.block_of[out].is_none() {
            bail!("{}: no transistor drives the output {output}", self.cell);
        }
        let switching = self.port(pin)?;
        let mut given: Vec<(usize, bool)> = vec![];
        for (name, high) in side {
            let at = self.port(name)?;
            if at == switching || given.iter().any(|(seen, _)| *seen == at) {
                bail!("{}: {name} is given twice in {state}", self.cell);
            }
            given.push((at, *high));
        }
        for (at, _) in given.iter().chain([&(switching, false)]) {
            if self.block_of[*at].is_some() {
                bail!("{}: {} is driven by the cell's own transistors, so it cannot be an input ({state})", self.cell, self.nets[*at].name);
            }
        }
        for (at, net) in self.nets.iter().enumerate() {
            if net.port.is_some() && self.block_of[at].is_none() && at != switching && !given.iter().any(|(seen, _)| *seen == at) {
                bail!("{}: the input {} has no level in {state}", self.cell, net.name);
            }
        }
        let low = self.levels(&given, switching, false, &state)?;
        let high = self.levels(&given, switching, true, &state)?;
        if low[out] == high[out] {
            bail!("{}: {output} stays at {} for either level of {pin} in {state}", self.cell, u8::from(low[out] == Some(true)));
        }

        let mut stages: Vec<Stage> = vec![];
        let mut target = out;
        loop {
            let block = self.block_of[target].with_context(|| format!("{}: no block drives {} ({state})", self.cell, self.nets[target].name))?;
            let mut matters = vec![];
            for &input in &self.blocks[block].inputs {
                if low[input] != high[input] && self.matters(block, target, input, [&low, &high], &state)? {
                    matters.push(input);
                }
            }
            let input = match matters[..] {
                [one] => one,
                [] => bail!("{}: no input of {} changes it alone in {state}", self.cell, self.block_name(block)),
                _ => bail!("{}: {} each change {} alone in {state}, so the group has no single stage there", self.cell, self.names(&matters), self.block_name(block)),
            };
            stages.insert(0, self.stage(block, input, target, [&low, &high], &state)?);
            if input == switching {
                return Ok(stages);
            }
            if stages.len() == 2 {
                bail!("{}: {pin} reaches {output} through more than two stages in {state}", self.cell);
            }
            target = input;
        }
    }

    /// A port's net; supplies are not nets.
    fn port(&self, name: &str) -> Result<usize> {
        match self.nets.iter().position(|net| net.port.as_deref().is_some_and(|port| port.eq_ignore_ascii_case(name))) {
            Some(at) => Ok(at),
            None => bail!("{}: {name} is no signal port of the cell ({})", self.cell, self.nets.iter().filter_map(|net| net.port.clone()).collect::<Vec<_>>().join(", ")),
        }
    }

    /// Every block output's level, blocks taken once all their gate nets are known.
    fn levels(&self, given: &[(usize, bool)], switching: usize, high: bool, state: &str) -> Result<Vec<Option<bool>>> {
        let mut levels: Vec<Option<bool>> = vec![None; self.nets.len()];
        for (at, level) in given.iter().chain([&(switching, high)]) {
            levels[*at] = Some(*level);
        }
        let state = format!("{state}, {} {}", self.nets[switching].name, if high { "high" } else { "low" });
        let mut done = vec![false; self.blocks.len()];
        loop {
            let ready = (0..self.blocks.len()).find(|block| !done[*block] && self.blocks[*block].inputs.iter().all(|input| levels[*input].is_some()));
            let Some(block) = ready else { break };
            let inputs: HashMap<usize, bool> = self.blocks[block].inputs.iter().map(|input| (*input, levels[*input].expect("ready"))).collect();
            for &output in &self.blocks[block].outputs {
                levels[output] = Some(self.output(block, output, &inputs, &state)?);
            }
            done[block] = true;
        }
        if let Some(block) = (0..self.blocks.len()).find(|block| !done[*block]) {
            bail!("{}: {} waits on a gate net that no block settles first ({state})", self.cell, self.block_name(block));
        }
        Ok(levels)
    }

    /// Whether the block's output changes with `input` alone, the other gate nets at their levels, in either
    /// level of the switching pin.
    fn matters(&self, block: usize, output: usize, input: usize, states: [&[Option<bool>]; 2], state: &str) -> Result<bool> {
        for levels in states {
            let (low, high) = self.swept(block, output, input, levels, state)?;
            if low != high {
                return Ok(true);
            }
        }
        Ok(false)
    }

    /// The block's output with `input` low and high, the other gate nets at their levels.
    fn swept(&self, block: usize, output: usize, input: usize, levels: &[Option<bool>], state: &str) -> Result<(bool, bool)> {
        let mut inputs: HashMap<usize, bool> = self.blocks[block].inputs.iter().map(|at| (*at, levels[*at].expect("every gate net evaluated"))).collect();
        let mut at = |level: bool| {
            inputs.insert(input, level);
            self.output(block, output, &inputs, state)
        };
        Ok((at(false)?, at(true)?))
    }

    fn stage(&self, block: usize, input: usize, output: usize, states: [&[Option<bool>]; 2], state: &str) -> Result<Stage> {
        let mut inverting = vec![];
        let mut reached = (false, false);
        for levels in states {
            let (low, high) = self.swept(block, output, input, levels, state)?;
            if low == high {
                bail!("{}: {} holds {} at {} for either level of {} in {state}", self.cell, self.block_name(block), self.nets[output].name, u8::from(low), self.nets[input].name);
            }
            inverting.push(low);
            for level in [false, true] {
                let mut inputs: HashMap<usize, bool> = self.blocks[block].inputs.iter().map(|at| (*at, levels[*at].expect("every gate net evaluated"))).collect();
                inputs.insert(input, level);
                let (up, down) = self.reaches(block, output, &inputs);
                reached = (reached.0 || up, reached.1 || down);
            }
        }
        if inverting[0] != inverting[1] {
            bail!("{}: {} inverts {} into {} for one level of the switching pin only ({state})", self.cell, self.block_name(block), self.nets[input].name, self.nets[output].name);
        }
        let stage_type = match reached {
            (true, true) => StageType::Both,
            (true, false) => StageType::PullUp,
            (false, true) => StageType::PullDown,
            (false, false) => bail!("{}: {} reaches no supply from {} ({state})", self.cell, self.block_name(block), self.nets[output].name),
        };
        let devices = &self.blocks[block].devices;
        let input_node = match &self.nets[input].port {
            Some(port) => port.clone(),
            None => devices.iter().map(|at| &self.devices[*at]).find(|device| device.gate == Node::Net(input)).expect("an input gates its block").gate_node.clone(),
        };
        let output_node = match &self.nets[output].port {
            Some(port) => port.clone(),
            None => {
                let on = |device: &&Device| device.drain == Node::Net(output);
                let first = devices.iter().map(|at| &self.devices[*at]);
                match first.clone().find(on) {
                    Some(device) => device.drain_node.clone(),
                    None => first.into_iter().find(|device| device.source == Node::Net(output)).expect("an output lies on its block").source_node.clone(),
                }
            }
        };
        let others = self.blocks[block]
            .inputs
            .iter()
            .filter(|at| **at != input)
            .map(|at| GateLevel {
                net: self.nets[*at].name.clone(),
                is_pin: self.nets[*at].port.is_some(),
                with_pin_low: states[0][*at].expect("every gate net evaluated"),
                with_pin_high: states[1][*at].expect("every gate net evaluated"),
            })
            .collect();
        Ok(Stage {
            devices: devices.iter().map(|at| self.devices[*at].name.clone()).collect(),
            input: StageNet { net: self.nets[input].name.clone(), is_pin: self.nets[input].port.is_some(), node: input_node },
            output: StageNet { net: self.nets[output].name.clone(), is_pin: self.nets[output].port.is_some(), node: output_node },
            others,
            is_inverting: inverting[0],
            stage_type,
        })
    }

    /// Switch level: a pmos conducts with its gate low and an nmos with its gate high. The net reads 1 where it
    /// reaches VDD only and 0 where it reaches VSS only.
    fn output(&self, block: usize, net: usize, inputs: &HashMap<usize, bool>, state: &str) -> Result<bool> {
        let gates = || {
            let levels: Vec<String> = self.blocks[block].inputs.iter().map(|at| format!("{}={}", self.nets[*at].name, u8::from(inputs[at]))).collect();
            levels.join(", ")
        };
        match self.reaches(block, net, inputs) {
            (true, false) => Ok(true),
            (false, true) => Ok(false),
            (true, true) => bail!("{}: {} fights in {} with {}, reaching both VDD and VSS ({state})", self.cell, self.nets[net].name, self.block_name(block), gates()),
            (false, false) => bail!("{}: {} floats in {} with {}, reaching neither VDD nor VSS ({state})", self.cell, self.nets[net].name, self.block_name(block), gates()),
        }
    }

    /// Whether the net reaches VDD and VSS through the block's conducting transistors.
    fn reaches(&self, block: usize, net: usize, inputs: &HashMap<usize, bool>) -> (bool, bool) {
        let mut seen = HashSet::from([net]);
        let mut open = vec![net];
        let (mut up, mut down) = (false, false);
        while let Some(at) = open.pop() {
            for &index in &self.blocks[block].devices {
                let device = &self.devices[index];
                let gate = match device.gate {
                    Node::Vdd => true,
                    Node::Vss => false,
                    Node::Net(gate) => inputs[&gate],
                };
                if gate != (device.kind == Kind::Nmos) {
                    continue;
                }
                let other = if device.drain == Node::Net(at) {
                    device.source
                } else if device.source == Node::Net(at) {
                    device.drain
                } else {
                    continue;
                };
                match other {
                    Node::Vdd => up = true,
                    Node::Vss => down = true,
                    Node::Net(next) => {
                        if seen.insert(next) {
                            open.push(next);
                        }
                    }
                }
            }
        }
        (up, down)
    }

    fn block_name(&self, block: usize) -> String {
        let devices: Vec<&str> = self.blocks[block].devices.iter().map(|at| self.devices[*at].name.as_str()).collect();
        format!("the block {}", devices.join(" "))
    }

    fn names(&self, nets: &[usize]) -> String {
        nets.iter().map(|at| self.nets[*at].name.as_str()).collect::<Vec<_>>().join(" and ")
    }
}

/// A net takes its port's name, else the suffix of the first `PM_` call on it (`%4`), else its first node in
/// netlist order. A suffix that two nets would share goes to neither.
fn name_nets(nets: &mut [Net], net_of: &HashMap<usize, usize>, sets: &mut Sets, calls: &[(String, Vec<usize>)]) {
    let mut suffix: Vec<Option<String>> = vec![None; nets.len()];
    for (called, nodes) in calls {
        let Some(at) = called.rfind('%') else { continue };
        for node in nodes {
            let root = sets.find(*node);
            if let Some(net) = net_of.get(&root)
                && suffix[*net].is_none()
            {
                suffix[*net] = Some(called[at..].to_string());
            }
        }
    }
    let mut first: Vec<Option<String>> = vec![None; nets.len()];
    for at in 0..sets.names.len() {
        let root = sets.find(at);
        if let Some(net) = net_of.get(&root)
            && first[*net].is_none()
            && !sets.names[at].contains('.')
        {
            first[*net] = Some(sets.names[at].clone());
        }
    }
    for at in 0..nets.len() {
        let shared = suffix[at].is_some() && suffix.iter().filter(|other| **other == suffix[at]).count() > 1;
        nets[at].name = match (&nets[at].port, &suffix[at]) {
            (Some(port), _) => port.clone(),
            (None, Some(name)) if !shared => name.clone(),
            _ => first[at].clone().expect("every net holds a port or a transistor terminal"),
        };
    }
}

/// `A with B=1, C=0`, or `A alone`.
fn describe(pin: &str, side: &[(&str, bool)]) -> String {
    if side.is_empty() {
        return format!("{pin} alone");
    }
    let levels: Vec<String> = side.iter().map(|(name, high)| format!("{name}={}", u8::from(*high))).collect();
    format!("{pin} with {}", levels.join(", "))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str, ports: &str, body: &str) -> CellNetlist {
        let text = format!("* {name} for the tests\n.subckt PM_{name}%5 vss 1 2 3\nr1 1 2 10\nr2 2 3 10\nc1 2 vss 0.1f\n.ends\n.subckt {name} {ports}\n{body}.ends\n");
        CellNetlist { name: name.into(), ports: ports.split_whitespace().map(str::to_string).collect(), text, source: PathBuf::from("made_up.sp") }
    }

    /// Two inverters: A to %5 (NM0 NM1, drains joined by a top-level resistor) and %5 to Y (NM2 NM3, gates on
    /// the PM_ network). The coupling cc_1 from %5 to A joins nothing.
    fn two() -> CellNetlist {
        cell(
            "TWO",
            "VSS VDD A Y",
            "NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=1\nNM1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=1\nr1 N_M0_d N_M1_d 5\n\
             x_PM_TWO%5 vss N_M1_d N_M2_g N_M3_g PM_TWO%5\ncc_1 N_M0_d A 0.01f\n\
             NM2 Y N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1\nNM3 Y N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=1\n",
        )
    }

    fn fails(cell: &CellNetlist, pin: &str, side: &[(&str, bool)], said: &[&str]) {
        let error = format!("{:#}", chain(cell, "Y", pin, side).unwrap_err());
        for part in said {
            assert!(error.contains(part), "'{part}' is not in: {error}");
        }
    }

    #[test]
    fn two_inverters_are_two_stages_through_the_named_net() {
        let stages = chain(&two(), "Y", "A", &[]).unwrap();
        assert_eq!(stages.len(), 2);
        assert_eq!(stages[0].devices, ["NM0", "NM1"]);
        assert_eq!(stages[0].output, StageNet { net: "%5".into(), is_pin: false, node: "N_M0_d".into() });
        assert_eq!(stages[1].devices, ["NM2", "NM3"]);
        assert_eq!(stages[1].input, StageNet { net: "%5".into(), is_pin: false, node: "N_M2_g".into() });
        assert!(stages.iter().all(|stage| stage.is_inverting && stage.stage_type == StageType::Both));
    }

    #[test]
    fn a_third_stage_is_one_past_the_limit() {
        let three = cell(
            "THREE",
            "VSS VDD A Y",
            "NM0 noxref_1 A VSS VSS nmos_rvt\nNM1 noxref_1 A VDD VDD pmos_rvt\nNM2 noxref_2 noxref_1 VSS VSS nmos_rvt\n\
             NM3 noxref_2 noxref_1 VDD VDD pmos_rvt\nNM4 Y noxref_2 VSS VSS nmos_rvt\nNM5 Y noxref_2 VDD VDD pmos_rvt\n",
        );
        fails(&three, "A", &[], &["THREE", "more than two stages", "A alone"]);
    }

    #[test]
    fn a_floating_output_fails() {
        // NM0 alone pulls Y down: with A low nothing holds it.
        let float = cell("FLOAT", "VSS VDD A Y", "NM0 Y A VSS VSS nmos_rvt\n");
        fails(&float, "A", &[], &["FLOAT", "Y floats", "the block NM0", "A=0"]);
    }

    #[test]
    fn a_fighting_output_fails() {
        // NM1's gate is tied to VSS, so it always pulls Y up; with A high NM0 pulls it down as well.
        let fight = cell("FIGHT", "VSS VDD A Y", "NM0 Y A VSS VSS nmos_rvt\nNM1 Y VSS VDD VDD pmos_rvt\n");
        fails(&fight, "A", &[], &["FIGHT", "Y fights", "the block NM0 NM1", "A=1"]);
    }

    #[test]
    fn a_pin_and_an_internal_net_that_both_matter_fail() {
        // Y = !(A & n2) with n2 = A through two inverters: either input of the NAND changes Y alone.
        let both = cell(
            "BOTH",
            "VSS VDD A Y",
            "NM0 n1 A VSS VSS nmos_rvt\nNM1 n1 A VDD VDD pmos_rvt\nNM2 n2 n1 VSS VSS nmos_rvt\nNM3 n2 n1 VDD VDD pmos_rvt\n\
             NM4 Y A mid VSS nmos_rvt\nNM5 mid n2 VSS VSS nmos_rvt\nNM6 Y A VDD VDD pmos_rvt\nNM7 Y n2 VDD VDD pmos_rvt\n",
        );
        fails(&both, "A", &[], &["BOTH", "A and n2", "A alone"]);
    }

    #[test]
    fn an_output_that_does_not_switch_fails() {
        // NAND2 with B low holds Y high.
        let nand = cell(
            "NAND",
            "VSS VDD A B Y",
            "NM0 mid A VSS VSS nmos_rvt\nNM1 Y B mid VSS nmos_rvt\nNM2 Y A VDD VDD pmos_rvt\nNM3 Y B VDD VDD pmos_rvt\n",
        );
        fails(&nand, "A", &[("B", false)], &["NAND", "Y stays at 1", "A with B=0"]);
        assert_eq!(chain(&nand, "Y", "A", &[("B", true)]).unwrap().len(), 1);
    }

    #[test]
    fn wrong_pins_and_levels_fail() {
        let nand = cell(
            "NAND",
            "VSS VDD A B Y",
            "NM0 mid A VSS VSS nmos_rvt\nNM1 Y B mid VSS nmos_rvt\nNM2 Y A VDD VDD pmos_rvt\nNM3 Y B VDD VDD pmos_rvt\n",
        );
        fails(&nand, "A", &[], &["NAND", "the input B has no level"]);
        fails(&nand, "C", &[("B", true)], &["NAND", "C is no signal port"]);
        fails(&nand, "A", &[("B", true), ("B", false)], &["NAND", "B is given twice"]);
        fails(&nand, "A", &[("B", true), ("Y", false)], &["NAND", "Y is driven by the cell's own transistors"]);
        let error = format!("{:#}", chain(&nand, "VDD", "A", &[("B", true)]).unwrap_err());
        assert!(error.contains("VDD is no signal port"), "{error}");
    }

    #[test]
    fn a_cell_that_the_text_lacks_fails() {
        let mut other = two();
        other.name = "nokit".into();
        let error = format!("{:#}", chain(&other, "Y", "A", &[]).unwrap_err());
        assert!(error.contains("no .subckt nokit"), "{error}");
    }

    #[test]
    fn garbled_transistors_fail_with_their_line() {
        let odd = cell("ODD", "VSS VDD A Y", "NM0 Y A VSS VSS res_rvt\n");
        let error = format!("{:#}", chain(&odd, "Y", "A", &[]).unwrap_err());
        assert!(error.contains("made_up.sp (ODD as ngspice runs it):8") && error.contains("res_rvt"), "{error}");

        let mut inside = two();
        inside.text = inside.text.replace("c1 2 vss 0.1f", "NM9 2 1 vss vss nmos_rvt");
        let error = format!("{:#}", chain(&inside, "Y", "A", &[]).unwrap_err());
        assert!(error.contains(":5:") && error.contains("NM9 lies inside .subckt PM_TWO%5"), "{error}");

        let mut short = two();
        short.text = short.text.replace("x_PM_TWO%5 vss N_M1_d N_M2_g N_M3_g", "x_PM_TWO%5 vss N_M1_d N_M2_g");
        let error = format!("{:#}", chain(&short, "Y", "A", &[]).unwrap_err());
        assert!(error.contains("gives 3 nodes to .subckt PM_TWO%5, which has 4 ports"), "{error}");
    }

    #[test]
    fn a_shared_suffix_names_neither_net() {
        // The PM_ network of %5 split in two, its node 3 now a stack node under NM3 that NM4 ties to VDD. Each
        // half is named by its first node instead.
        let mut split = two();
        split.text = split.text.replace("r2 2 3 10", "c2 3 vss 0.1f").replace("NM3 Y N_M3_g VDD", "NM3 Y N_M2_g N_M3_g");
        split.text = split.text.replace("nfin=1\n.ends", "nfin=1\nNM4 N_M3_g VSS VDD VDD pmos_rvt\n.ends");
        let stages = chain(&split, "Y", "A", &[]).unwrap();
        assert_eq!(stages[0].output.net, "N_M0_d");
        assert_eq!(stages[1].input.net, "N_M0_d");
        assert_eq!(stages[1].devices, ["NM2", "NM3", "NM4"]);
    }

    #[test]
    fn the_stage_netlist_keeps_the_parasitics_and_its_own_transistors() {
        let cell = two();
        let stages = chain(&cell, "Y", "A", &[]).unwrap();
        let last = stage_netlist(&cell, &stages[1], "TWO_LAST").unwrap();
        assert!(last.contains(".subckt TWO_LAST VSS VDD A Y N_M2_g\n"), "{last}");
        assert!(last.contains(".subckt PM_TWO%5 vss 1 2 3\nr1 1 2 10\n"), "{last}");
        assert!(last.contains("r1 N_M0_d N_M1_d 5\n") && last.contains("cc_1 N_M0_d A 0.01f\n") && last.contains("x_PM_TWO%5 "), "{last}");
        assert!(last.contains("NM2 Y N_M2_g") && last.contains("NM3 Y N_M3_g"), "{last}");
        assert!(!last.contains("NM0 ") && !last.contains("NM1 "), "{last}");
        let first = stage_netlist(&cell, &stages[0], "TWO_FIRST").unwrap();
        assert!(first.contains(".subckt TWO_FIRST VSS VDD A Y N_M0_d\n") && first.contains("NM0 ") && !first.contains("NM2 "), "{first}");

        let mut unknown = stages[1].clone();
        unknown.devices.push("NM7".into());
        assert!(stage_netlist(&cell, &unknown, "TWO_LAST").unwrap_err().to_string().contains("NM7"));
        assert!(stage_netlist(&cell, &stages[1], "TWO LAST").is_err());
    }
}
