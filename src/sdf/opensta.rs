//! OpenSTA's min and max paths through an SDF of (min:typ:max) triples, against the SDF's own sums.

use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::dcalc::run::{Inputs, PORT_LOAD};
use crate::liberty::model::TimingLibrary;

use super::Triple;

const SCRIPT: &str = include_str!("../../sta/coupled_sdf.tcl");

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Bound {
    Min,
    Max,
}

impl Bound {
    pub fn name(self) -> &'static str {
        match self {
            Bound::Min => "min",
            Bound::Max => "max",
        }
    }

    fn of(self, triple: &Triple) -> f64 {
        match self {
            Bound::Min => triple.min,
            Bound::Max => triple.max,
        }
    }
}

/// One reported path to the output: OpenSTA's arrival and the sum of the SDF's figures along it, s.
#[derive(Debug, Clone, PartialEq)]
pub struct PathArrival {
    /// The edge at the output port.
    pub rising: bool,
    pub bound: Bound,
    pub arrival: f64,
    pub sum: f64,
    /// The pins of the path from its input port, as OpenSTA names them.
    pub pins: Vec<String>,
}

/// One IOPATH or INTERCONNECT of an SDF, its figures in s. An IOPATH's pins are its instance's own.
struct Entry {
    instance: String,
    from: String,
    to: String,
    rise: Triple,
    fall: Triple,
}

/// The figures of an SDF as `write` lays it out, one entry a line.
struct Figures {
    design: String,
    iopaths: Vec<Entry>,
    wires: Vec<Entry>,
}

/// sta/coupled_sdf.tcl on the netlist, SPEF and Liberty of `inputs` with `sdf`, then `check_log`. The script and
/// OpenSTA's log (`OUTPUT.coupled_sdf.log`) go in `folder`.
pub fn min_max_paths(program: &Path, inputs: &Inputs, library: &TimingLibrary, sdf: &Path, output: &str, folder: &Path) -> Result<Vec<PathArrival>> {
    let text = std::fs::read_to_string(sdf).with_context(|| format!("cannot read the SDF {}", sdf.display()))?;
    let figures = figures(&text).with_context(|| format!("the SDF {}", sdf.display()))?;
    let header = library.libraries.first().context("no Liberty read")?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let script = folder.join("coupled_sdf.tcl");
    std::fs::write(&script, SCRIPT).with_context(|| format!("cannot write {}", script.display()))?;
    let libraries: Vec<String> = inputs.libraries.iter().map(|path| path.display().to_string()).collect();

    let run = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("SDF_LIBERTY", libraries.join(" "))
        .env("SDF_VERILOG", &inputs.verilog)
        .env("SDF_TOP", &figures.design)
        .env("SDF_SPEF", &inputs.spef)
        .env("SDF_FILE", sdf)
        .env("SDF_PORT_LOAD", format!("{}", PORT_LOAD / header.capacitance_unit))
        .env("SDF_OUTPUT", output)
        .output()
        .with_context(|| format!("cannot run {}", program.display()))?;
    let log = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    let log_path = folder.join(format!("{output}.coupled_sdf.log"));
    std::fs::write(&log_path, &log).with_context(|| format!("cannot write {}", log_path.display()))?;
    if !run.status.success() {
        bail!("{} on {} exited with {} (log {})", program.display(), sdf.display(), run.status, log_path.display());
    }
    check_log(&text, &log, output, header.time_unit).with_context(|| format!("OpenSTA's log {} of {}", log_path.display(), sdf.display()))
}

/// Each of the four paths to `output` (rise and fall, min and max) in a log of sta/coupled_sdf.tcl, its arrival
/// against the sum of the SDF's min or max figures along it. `time_unit` is the report's, s. A warning or error
/// line, a missing section, an unparsed line, a wire on a path that OpenSTA left unannotated, and a sum that
/// misses the arrival by more than the last printed digit all fail.
pub fn check_log(sdf_text: &str, log: &str, output: &str, time_unit: f64) -> Result<Vec<PathArrival>> {
    let figures = figures(sdf_text)?;
    let lines: Vec<(usize, &str)> = log.lines().enumerate().map(|(at, line)| (at + 1, line)).collect();
    if let Some((number, line)) = lines.iter().find(|(_, line)| line.contains("Warning") || line.contains("Error")) {
        bail!("line {number}: OpenSTA says '{}'", line.trim());
    }
    let unannotated = unannotated(section(&lines, "report_annotated_delay")?)?;

    let mut arrivals = vec![];
    for rising in [true, false] {
        for bound in [Bound::Min, Bound::Max] {
            let title = format!("path to {output} {} {}", if rising { "rise" } else { "fall" }, bound.name());
            let path = path_points(section(&lines, &title)?, bound).with_context(|| title.clone())?;
            let last = path.points.last().with_context(|| format!("{title}: no point"))?;
            if last.pin != output || last.rising != rising {
                bail!("{title}: line {}: the path ends at {} {}", last.line, last.pin, if last.rising { "rise" } else { "fall" });
            }

            // The SDF's figure of each step
            let mut sum = 0.0;
            let (mut cells, mut lines_crossed) = (0, 0);
            for pair in path.points.windows(2) {
                let (from, to) = (&pair[0], &pair[1]);
                let split = |pin: &str| pin.rsplit_once('/').map(|(instance, pin)| (instance.to_string(), pin.to_string()));
                let entry = match (split(&from.pin), split(&to.pin)) {
                    (Some((instance, from_pin)), Some((other, to_pin))) if instance == other => {
                        let found: Vec<&Entry> = figures.iopaths.iter().filter(|path| path.instance == instance && path.from == from_pin && path.to == to_pin).collect();
                        let [entry] = found.as_slice() else {
                            bail!("{title}: line {}: the SDF holds {} IOPATHs of {instance} from {from_pin} to {to_pin}", to.line, found.len())
                        };
                        cells += 1;
                        *entry
                    }
                    // A cell's other conditions under the same pins may stay unannotated, dead under the ties, so
                    // only wires are looked up; a cell arc's figure is held by the sum
                    (from_instance, to_instance) => {
                        if let Some((kind, _, _)) = unannotated.iter().find(|(_, arc_from, arc_to)| *arc_from == from.pin && *arc_to == to.pin) {
                            bail!("{title}: line {}: OpenSTA left the {kind} arc {} -> {} unannotated", to.line, from.pin, to.pin);
                        }
                        let found: Vec<&Entry> = figures.wires.iter().filter(|wire| wire.from == from.pin && wire.to == to.pin).collect();
                        let [entry] = found.as_slice() else {
                            bail!("{title}: line {}: the SDF holds {} INTERCONNECTs from {} to {}", to.line, found.len(), from.pin, to.pin)
                        };
                        if from_instance.is_some() && to_instance.is_some() {
                            lines_crossed += 1;
                        }
                        *entry
                    }
                };
                sum += bound.of(if to.rising { &entry.rise } else { &entry.fall });
            }
            if cells < 2 || lines_crossed < 1 {
                bail!("{title}: the path crosses {cells} cells and {lines_crossed} lines, not a driver, its line and a receiver");
            }

            // OpenSTA adds the very digits the SDF prints, so the sum may miss only by the report's last digit
            let arrival = path.arrival * time_unit;
            let miss = (arrival - sum).abs();
            if miss.is_nan() || miss > 1e-4 * time_unit {
                bail!(
                    "{title}: OpenSTA's arrival {:.4} ps against the SDF's {} sum {:.4} ps along {}",
                    arrival * 1e12,
                    bound.name(),
                    sum * 1e12,
                    path.points.iter().map(|point| point.pin.as_str()).collect::<Vec<_>>().join(" ")
                );
            }
            arrivals.push(PathArrival { rising, bound, arrival, sum, pins: path.points.iter().map(|point| point.pin.clone()).collect() });
        }
    }
    Ok(arrivals)
}

/// The lines of a section of the log, from its `== title` line to the next.
fn section<'a>(lines: &'a [(usize, &'a str)], title: &str) -> Result<&'a [(usize, &'a str)]> {
    let head = format!("== {title}");
    let start = lines.iter().position(|(_, line)| *line == head).with_context(|| format!("the log has no section '{title}'"))?;
    if lines[start + 1..].iter().any(|(_, line)| *line == head) {
        bail!("the log has the section '{title}' twice");
    }
    let length = lines[start + 1..].iter().position(|(_, line)| line.starts_with("== ")).unwrap_or(lines.len() - start - 1);
    Ok(&lines[start + 1..start + 1 + length])
}

/// The arcs that report_annotated_delay lists as unannotated: kind, from pin and to pin.
fn unannotated(lines: &[(usize, &str)]) -> Result<Vec<(String, String, String)>> {
    let rules: Vec<usize> = lines.iter().enumerate().filter(|(_, (_, line))| line.starts_with("-----")).map(|(at, _)| at).collect();
    let [first, second, ..] = rules.as_slice() else { bail!("report_annotated_delay has no table") };
    for (number, line) in &lines[first + 1..*second] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let counts = words.len() > 3 && words[words.len() - 3..].iter().all(|word| word.parse::<usize>().is_ok());
        if !counts {
            bail!("line {number}: '{line}' is no row of report_annotated_delay");
        }
    }
    let list = lines.iter().position(|(_, line)| line.trim() == "Unannotated Arcs").context("report_annotated_delay has no list of unannotated arcs")?;
    let mut arcs = vec![];
    for (number, line) in lines[list + 1..].iter().filter(|(_, line)| !line.trim().is_empty()) {
        let (before, after) = line.split_once(" -> ").with_context(|| format!("line {number}: '{line}' is no arc"))?;
        let mut before: Vec<&str> = before.split_whitespace().collect();
        let from = before.pop().with_context(|| format!("line {number}: '{line}' has no from pin"))?;
        let to = after.split_whitespace().next().with_context(|| format!("line {number}: '{line}' has no to pin"))?;
        arcs.push((before.join(" "), from.to_string(), to.to_string()));
    }
    Ok(arcs)
}

struct Point {
    rising: bool,
    pin: String,
    line: usize,
}

struct ReportedPath {
    points: Vec<Point>,
    /// In the report's time unit.
    arrival: f64,
}

/// The data path of one report_checks section: its points from the input port and its arrival.
fn path_points(lines: &[(usize, &str)], bound: Bound) -> Result<ReportedPath> {
    let path_type = lines.iter().find_map(|(_, line)| line.strip_prefix("Path Type: ")).context("no path reported")?;
    if path_type.trim() != bound.name() {
        bail!("the path is of type {path_type}, not {}", bound.name());
    }
    let head = lines
        .iter()
        .position(|(_, line)| line.split_whitespace().collect::<Vec<_>>() == ["Delay", "Time", "Description"])
        .context("no table of the path")?;
    let mut points = vec![];
    for (number, line) in lines.iter().skip(head + 2) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let number_at = |word: &str| word.parse::<f64>().with_context(|| format!("line {number}: '{word}' is no number"));
        match words.as_slice() {
            [time, "data", "arrival", "time"] => return Ok(ReportedPath { points, arrival: number_at(time)? }),
            [_, _, "clock", ..] | [_, _, _, "input", "external", "delay"] => {}
            [increment, time, mark @ ("^" | "v"), pin, _] => {
                number_at(increment)?;
                number_at(time)?;
                points.push(Point { rising: *mark == "^", pin: pin.to_string(), line: *number });
            }
            _ => bail!("line {number}: '{line}' is no point of a path"),
        }
    }
    bail!("no data arrival time")
}

/// Every IOPATH and INTERCONNECT of an SDF, with its design and timescale.
fn figures(text: &str) -> Result<Figures> {
    let mut design = None;
    let mut timescale = None;
    let mut instance = String::new();
    let (mut iopaths, mut wires) = (vec![], vec![]);
    for (number, line) in text.lines().enumerate().map(|(at, line)| (at + 1, line.trim())) {
        let place = || format!("line {number}: '{line}'");
        if let Some(rest) = line.strip_prefix("(DESIGN ") {
            design = Some(rest.trim_end_matches(')').trim().trim_matches('"').to_string());
        } else if let Some(rest) = line.strip_prefix("(TIMESCALE ") {
            timescale = Some(timescale_seconds(rest.trim_end_matches(')')).with_context(place)?);
        } else if let Some(rest) = line.strip_prefix("(INSTANCE") {
            instance = unescaped(rest.trim_end_matches(')').trim());
        } else if let Some(rest) = line.strip_prefix("(INTERCONNECT ") {
            let scale = timescale.with_context(|| format!("{}: no TIMESCALE before it", place()))?;
            let (from, to, rise, fall) = entry_of(rest, scale).with_context(place)?;
            wires.push(Entry { instance: String::new(), from, to, rise, fall });
        } else if let Some(at) = line.find("(IOPATH ") {
            let scale = timescale.with_context(|| format!("{}: no TIMESCALE before it", place()))?;
            let (from, to, rise, fall) = entry_of(&line[at + 8..], scale).with_context(place)?;
            iopaths.push(Entry { instance: instance.clone(), from, to, rise, fall });
        }
    }
    let design = design.context("the SDF has no DESIGN")?;
    timescale.context("the SDF has no TIMESCALE")?;
    Ok(Figures { design, iopaths, wires })
}

/// The pins and the rise and fall triples of `FROM TO (a:b:c) (a:b:c)` and its closing brackets.
fn entry_of(text: &str, scale: f64) -> Result<(String, String, Triple, Triple)> {
    let mut words = text.splitn(3, ' ');
    let (from, to, rest) = (words.next().unwrap_or_default(), words.next().unwrap_or_default(), words.next().unwrap_or_default());
    let mut triples = vec![];
    for part in rest.split('(').skip(1) {
        let inner = part.split(')').next().unwrap_or_default();
        let fields: Vec<f64> = inner.split(':').map(|field| field.trim().parse::<f64>().map(|value| value * scale)).collect::<Result<_, _>>().with_context(|| format!("'{inner}' is no min:typ:max triple"))?;
        let [min, typ, max] = fields.as_slice() else { bail!("'{inner}' is no min:typ:max triple") };
        triples.push(Triple { min: *min, typ: *typ, max: *max });
    }
    let [rise, fall] = triples.as_slice() else { bail!("{} triples, not a rise and a fall", triples.len()) };
    if from.is_empty() || to.is_empty() {
        bail!("no pins");
    }
    Ok((unescaped(from), unescaped(to), *rise, *fall))
}

fn unescaped(name: &str) -> String {
    let mut text = String::new();
    let mut escape = false;
    for character in name.chars() {
        if character == '\\' && !escape {
            escape = true;
            continue;
        }
        escape = false;
        text.push(character);
    }
    text
}

/// Seconds of an SDF TIMESCALE such as `1ps` or `10 ns`.
fn timescale_seconds(text: &str) -> Result<f64> {
    let text = text.trim();
    let split = text.find(|character: char| !(character.is_ascii_digit() || character == '.')).with_context(|| format!("TIMESCALE '{text}' has no unit"))?;
    let (count, unit) = text.split_at(split);
    let count: f64 = count.parse().with_context(|| format!("TIMESCALE '{text}'"))?;
    let scale = match unit.trim() {
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        other => bail!("TIMESCALE '{text}': unknown unit {other}"),
    };
    Ok(count * scale)
}
