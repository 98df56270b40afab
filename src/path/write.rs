//! A path case's structural Verilog, SPEF and nets file.

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result};

use super::{Case, END, END_INSTANCE, END_PIN, INPUT, OUTPUT, Placed, line_rc, net_name, section_node, stage_instance, tap_instance};
use crate::bus::{self, DriverEntry, LineModel, NetEntry, NetsFile, ReceiverEntry};
use crate::spef::{Cap, Conn, Net, Res, Spef};
use crate::wire::FittedLayer;

/// Everything `rumble-couple path` writes for one case.
#[derive(Debug, Clone)]
pub struct Written {
    pub spef: Spef,
    pub verilog: String,
    pub nets: String,
}

/// A pin on a line: the next stage's input or the end cell at the far end, then the taps.
#[derive(Debug, Clone, PartialEq)]
struct Load {
    instance: String,
    cell: String,
    pin: String,
    at: f64,
}

impl Load {
    fn spef_pin(&self) -> String {
        format!("{}:{}", self.instance, self.pin)
    }
}

pub fn write(case: &Case, source: &Path, layers: &[FittedLayer]) -> Result<Written> {
    let placed = case.placed(None)?;
    let mut nets = vec![];
    for stage in &placed {
        let layer = layers.iter().find(|layer| layer.name == stage.stage.layer).with_context(|| {
            let given: Vec<&str> = layers.iter().map(|layer| layer.name.as_str()).collect();
            format!("stage {} is on {}, and the layers given are {}", stage.index + 1, stage.stage.layer, given.join(", "))
        })?;
        let (resistance, capacitance) = line_rc(stage.stage, layer)?;
        nets.push(spef_net(stage, &loads(case, stage.index), resistance, capacitance)?);
    }
    Ok(Written { spef: Spef { design: case.name.clone(), nets }, verilog: verilog(case, &placed, source)?, nets: nets_file(case, &placed, source)? })
}

fn loads(case: &Case, index: usize) -> Vec<Load> {
    let far = match case.stages.get(index + 1) {
        Some(next) => Load { instance: stage_instance(index + 1), cell: next.cell.clone(), pin: next.pin.clone(), at: 1.0 },
        None => Load { instance: END_INSTANCE.into(), cell: END.into(), pin: END_PIN.into(), at: 1.0 },
    };
    let taps =
        case.stages[index].taps.iter().enumerate().map(|(tap, at)| Load { instance: tap_instance(index, tap), cell: END.into(), pin: END_PIN.into(), at: *at });
    std::iter::once(far).chain(taps).collect()
}

/// One line as bus::write draws it, its couplings grounded.
fn spef_net(placed: &Placed, loads: &[Load], resistance: f64, capacitance: f64) -> Result<Net> {
    let stage = placed.stage;
    let name = net_name(placed.index);
    let driver = format!("{}:{}", stage_instance(placed.index), placed.cell.output);
    let weights = bus::section_weights(stage.model, stage.sections);
    let mut nodes: Vec<String> = (0..weights.len()).map(|k| format!("{name}:{k}")).collect();
    let mut conns = vec![Conn { port: false, pin: driver.clone(), direction: 'O' }];
    let mut joins = vec![];
    match stage.model {
        LineModel::LumpedC => joins.push(Res { a: driver, b: nodes[1].clone(), value: 0.0 }),
        LineModel::LumpedRc | LineModel::Distributed => nodes[0] = driver,
    }

    // The first pin on a section node renames it, and a second joins it by 0 Ω
    let mut taken = vec![];
    for load in loads {
        let node = section_node(stage, load.at).with_context(|| format!("net {name}: {}", load.spef_pin()))?;
        let pin = load.spef_pin();
        conns.push(Conn { port: false, pin: pin.clone(), direction: 'I' });
        if stage.model != LineModel::LumpedC && !taken.contains(&node) {
            nodes[node] = pin;
            taken.push(node);
        } else {
            joins.push(Res { a: nodes[node].clone(), b: pin, value: 0.0 });
        }
    }

    let mut res = vec![];
    if stage.model != LineModel::LumpedC {
        for k in 1..nodes.len() {
            res.push(Res { a: nodes[k - 1].clone(), b: nodes[k].clone(), value: resistance / stage.sections as f64 });
        }
    }
    res.extend(joins);
    let caps: Vec<Cap> = weights
        .iter()
        .zip(&nodes)
        .filter(|(weight, _)| **weight > 0.0)
        .map(|(weight, node)| Cap { node: node.clone(), to: None, value: capacitance * weight })
        .collect();
    let total = caps.iter().map(|cap| cap.value).sum();
    Ok(Net { name, total, conns, caps, res, merged: vec![] })
}

fn tie(level: bool) -> &'static str {
    if level { "1'b1" } else { "1'b0" }
}

/// `end` is a Verilog keyword, so the end cell goes in as an escaped identifier. OpenSTA and the project's
/// netlist reader both take it back as `end`.
fn instance_name(name: &str) -> String {
    if name == END_INSTANCE { format!("\\{name} ") } else { name.to_string() }
}

/// Structural Verilog: the stages in a chain from `in`, the taps on their lines and the end cell on `out`.
fn verilog(case: &Case, placed: &[Placed], source: &Path) -> Result<String> {
    let mut outputs = vec![OUTPUT.to_string()];
    let mut body = String::new();
    for stage in placed {
        let input = if stage.index == 0 { INPUT.to_string() } else { net_name(stage.index - 1) };
        let mut pins = vec![];
        for pin in stage.cell.inputs {
            let net = if *pin == stage.stage.pin {
                input.clone()
            } else {
                let held = stage.state.held.iter().find(|(name, _)| name == pin).is_some_and(|(_, high)| *high);
                tie(held).to_string()
            };
            pins.push(format!(".{pin}({net})"));
        }
        pins.push(format!(".{}({})", stage.cell.output, net_name(stage.index)));
        writeln!(body, "  {} {} ({});", stage.cell.name, stage_instance(stage.index), pins.join(", "))?;
        for tap in 0..stage.stage.taps.len() {
            let instance = tap_instance(stage.index, tap);
            let output = format!("{instance}_y");
            writeln!(body, "  {END} {instance} (.{END_PIN}({}), .Y({output}));", net_name(stage.index))?;
            outputs.push(output);
        }
    }
    let last = net_name(placed.len() - 1);
    writeln!(body, "  {END} {} (.{END_PIN}({last}), .Y({OUTPUT}));", instance_name(END_INSTANCE))?;

    let mut text = String::new();
    writeln!(text, "// Written by rumble-couple path from {}.", source.display())?;
    writeln!(text, "module {} ({INPUT}, {});", case.name, outputs.join(", "))?;
    writeln!(text, "  input {INPUT};")?;
    for output in &outputs {
        writeln!(text, "  output {output};")?;
    }
    writeln!(text, "  wire {};", (0..placed.len()).map(net_name).collect::<Vec<_>>().join(", "))?;
    text.push_str(&body);
    writeln!(text, "endmodule")?;
    Ok(text)
}

/// The nets file: only `n1` carries the case's slew, because every later stage is driven by the net before it.
fn nets_file(case: &Case, placed: &[Placed], source: &Path) -> Result<String> {
    let mut nets = vec![];
    for stage in placed {
        let receivers =
            loads(case, stage.index).into_iter().map(|load| ReceiverEntry { instance: load.instance, cell: load.cell, pin: load.pin, at: load.at }).collect();
        nets.push(NetEntry {
            name: net_name(stage.index),
            driver: DriverEntry {
                instance: stage_instance(stage.index),
                cell: stage.cell.name.into(),
                from: stage.stage.pin.clone(),
                to: stage.cell.output.into(),
                when: stage.state.when().unwrap_or_default(),
                sdf_cond: stage.state.sdf_cond().unwrap_or_default(),
                timing_sense: stage.state.sense.liberty().into(),
                slew_ps: (stage.index == 0).then_some(case.slew),
            },
            receivers,
        });
    }
    let file = NetsFile { design: case.name.clone(), source: source.display().to_string(), nets };
    Ok(format!("# Written by rumble-couple path from {}.\n", source.display()) + &toml::to_string(&file)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = r#"name = "tiny"
slew = 12.5

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 20.0
model = "lumped-c"
sections = 1

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M3"
length = 30.0
model = "distributed"
sections = 3

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 40.0
model = "distributed"
sections = 4
taps = [0.5, 0.5]
"#;

    fn case() -> Case {
        Case::parse(CASE, Path::new("tiny.toml")).unwrap()
    }

    fn net(case: &Case, index: usize, resistance: f64, capacitance: f64) -> Net {
        let placed = case.placed(None).unwrap();
        spef_net(&placed[index], &loads(case, index), resistance, capacitance).unwrap()
    }

    fn resistors(net: &Net) -> Vec<(&str, &str, f64)> {
        net.res.iter().map(|res| (res.a.as_str(), res.b.as_str(), res.value)).collect()
    }

    #[test]
    fn the_lumped_c_line_joins_both_pins_to_its_one_node() {
        let net = net(&case(), 0, 90.0, 2e-15);
        assert_eq!(resistors(&net), vec![("s1:Y", "n1:1", 0.0), ("n1:1", "s2:B", 0.0)]);
        assert_eq!(net.caps, vec![Cap { node: "n1:1".into(), to: None, value: 2e-15 }]);
        assert_eq!(net.total, 2e-15);
    }

    #[test]
    fn the_far_pin_renames_the_last_section_node() {
        let net = net(&case(), 1, 300.0, 3e-15);
        assert_eq!(resistors(&net), vec![("s2:Y", "n2:1", 100.0), ("n2:1", "n2:2", 100.0), ("n2:2", "s3:A", 100.0)]);
        let caps: Vec<(&str, f64)> = net.caps.iter().map(|cap| (cap.node.as_str(), cap.value * 1e15)).collect();
        let wanted = [("s2:Y", 0.5), ("n2:1", 1.0), ("n2:2", 1.0), ("s3:A", 0.5)];
        assert_eq!(caps.len(), wanted.len());
        for ((node, value), (wanted_node, wanted_value)) in caps.iter().zip(wanted) {
            assert!(*node == wanted_node && (value - wanted_value).abs() < 1e-12, "{caps:?}");
        }
    }

    #[test]
    fn a_second_tap_on_a_node_is_joined_by_zero_ohms() {
        let net = net(&case(), 2, 400.0, 4e-15);
        assert_eq!(
            resistors(&net),
            vec![("s3:Y", "n3:1", 100.0), ("n3:1", "t3_1:A", 100.0), ("t3_1:A", "n3:3", 100.0), ("n3:3", "end:A", 100.0), ("t3_1:A", "t3_2:A", 0.0)]
        );
        let pins: Vec<&str> = net.conns.iter().map(|conn| conn.pin.as_str()).collect();
        assert_eq!(pins, ["s3:Y", "end:A", "t3_1:A", "t3_2:A"]);
    }

    #[test]
    fn the_end_cell_is_an_escaped_identifier() {
        assert_eq!(instance_name("end"), "\\end ");
        assert_eq!(instance_name("s1"), "s1");
        let placed = case();
        let text = verilog(&placed, &placed.placed(None).unwrap(), Path::new("tiny.toml")).unwrap();
        assert!(text.contains("  INVx1_ASAP7_75t_R \\end  (.A(n3), .Y(out));"), "{text}");
        assert!(text.contains("  NAND2xp5_ASAP7_75t_L s2 (.A(1'b1), .B(n1), .Y(n2));"), "{text}");
    }
}
