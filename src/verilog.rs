//! The flat Verilog that `rumble-couple bus` writes: ports and one instance a line.

use std::path::Path;

use anyhow::{Context, Result, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    /// Pin and net pairs in the order written, such as ("A", "line0") or ("B", "1'b1").
    pub pins: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Netlist {
    pub fn read(path: &Path) -> Result<Netlist> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the netlist {}", path.display()))?;
        Netlist::parse(&text).with_context(|| format!("the netlist {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Netlist> {
        let mut netlist = Netlist { inputs: vec![], outputs: vec![], instances: vec![] };
        for (index, line) in text.lines().enumerate() {
            let line = line.split("//").next().unwrap_or_default().trim();
            let Some(body) = line.strip_suffix(';') else { continue };
            let mut words = body.split_whitespace();
            let Some(first) = words.next() else { continue };
            match first {
                "module" | "wire" | "endmodule" => {}
                "input" | "output" => {
                    let names = body[first.len()..].split(',').map(|name| name.trim().to_string()).filter(|name| !name.is_empty());
                    if first == "input" { netlist.inputs.extend(names) } else { netlist.outputs.extend(names) }
                }
                cell => {
                    let rest = body[cell.len()..].trim_start();
                    let no_instance = || format!("line {}: '{line}' is no instance", index + 1);
                    // An escaped identifier such as `\end ` runs to the first white space and may hold a parenthesis
                    let (name, after) = match rest.strip_prefix('\\') {
                        Some(escaped) => escaped.split_at(escaped.find(char::is_whitespace).with_context(no_instance)?),
                        None => rest.split_at(rest.find('(').with_context(no_instance)?),
                    };
                    let name = name.trim().to_string();
                    let inner = after.trim().strip_prefix('(').with_context(no_instance)?;
                    let inner = inner.strip_suffix(')').with_context(|| format!("line {}: the instance {name} is not closed", index + 1))?;
                    let pins = inner.split(',').map(|pin| named_pin(pin.trim())).collect::<Option<Vec<_>>>();
                    let pins = pins.with_context(|| format!("line {}: the instance {name} has a pin that is not written .PIN(net)", index + 1))?;
                    if name.is_empty() {
                        bail!("line {}: an instance of {cell} has no name", index + 1);
                    }
                    netlist.instances.push(Instance { cell: cell.to_string(), name, pins });
                }
            }
        }
        Ok(netlist)
    }

    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|instance| instance.name == name).with_context(|| format!("the netlist has no instance {name}"))
    }
}

impl Instance {
    /// The net on a pin; None where the pin is left open.
    pub fn net(&self, pin: &str) -> Option<&str> {
        self.pins.iter().find(|(name, _)| name == pin).map(|(_, net)| net.as_str())
    }
}

/// The level of a constant net: 1'b0 and 1'b1.
pub fn tie_level(net: &str) -> Option<bool> {
    match net {
        "1'b0" => Some(false),
        "1'b1" => Some(true),
        _ => None,
    }
}

fn named_pin(text: &str) -> Option<(String, String)> {
    let (pin, net) = text.strip_prefix('.')?.split_once('(')?;
    let net = net.strip_suffix(')')?.trim();
    Some((pin.trim().to_string(), net.to_string()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_escaped_instance_name_reads_without_its_backslash() {
        let text = "module chain (in, out);\n  input in;\n  output out;\n  wire n1;\n  INVx1_ASAP7_75t_R s1 (.A(in), .Y(n1));\n  INVx1_ASAP7_75t_R \\end  (.A(n1), .Y(out));\n  INVx1_ASAP7_75t_R \\a(b) (.A(n1), .Y(out));\nendmodule\n";
        let netlist = Netlist::parse(text).unwrap();
        let names: Vec<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["s1", "end", "a(b)"]);
        assert_eq!(netlist.instance("end").unwrap().net("A"), Some("n1"));
        assert!(Netlist::parse("  INVx1_ASAP7_75t_R \\end;\n").unwrap_err().to_string().contains("line 1"));
        assert!(Netlist::parse("  INVx1_ASAP7_75t_R s1 .A(in);\n").unwrap_err().to_string().contains("line 1"));
    }
}
