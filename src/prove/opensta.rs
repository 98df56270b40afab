//! OpenSTA's own delay calculators at the stage-proof points, beside ngspice.

use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::bound::{BOUND_PCT, BOUND_PS, ratio};
use super::histogram::median;
use crate::bus::{NetEntry, NetsFile};

/// The calculators of OpenSTA 3.1 that take a parasitic network. Note that prima needs CCS output waveforms
/// and falls back to dmp_ceff_elmore on an NLDM Liberty such as ours, and that dmp_ceff_two_pole gives no
/// arrival through a 0 Ω net (a lumped-C line).
pub const CALCULATORS: [&str; 4] = ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima"];

const SCRIPT: &str = include_str!("../../sta/stage_points.tcl");

/// Concurrent OpenSTA runs at most.
const THREADS: usize = 4;

/// One point as the stage proof writes it: `<top>.v`, `<top>.spef` and `<top>.nets.toml` in `folder`.
#[derive(Debug, Clone, PartialEq)]
pub struct PointFiles {
    pub name: String,
    pub folder: PathBuf,
    pub top: String,
    pub input_port: String,
    pub input_rising: bool,
    /// Receiver pins as OpenSTA names them (`rcv0_0/A`).
    pub receivers: Vec<String>,
    /// Input slew, s (a Liberty slew, 10–90 %).
    pub slew: f64,
}

/// One receiver pin of one point under one calculator, s.
#[derive(Debug, Clone, PartialEq)]
pub struct OpenStaFigure {
    pub point: String,
    pub calculator: String,
    pub receiver: String,
    pub delay: f64,
    pub slew: f64,
}

/// A point made ready for OpenSTA: its files checked and the output edge found from the nets file.
struct Prepared {
    name: String,
    top: String,
    verilog: PathBuf,
    spef: PathBuf,
    script: PathBuf,
    logs: PathBuf,
    input_port: String,
    input_rising: bool,
    output_rising: bool,
    receivers: Vec<String>,
    slew_ps: f64,
}

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

impl Prepared {
    fn new(point: &PointFiles) -> Result<Prepared> {
        let place = || format!("point {} ({})", point.name, point.folder.display());
        let folder = std::path::absolute(&point.folder).with_context(place)?;
        let file = |extension: &str| -> Result<PathBuf> {
            let path = folder.join(format!("{}.{extension}", point.top));
            if !path.is_file() {
                bail!("{}: {} is missing", place(), path.display());
            }
            Ok(path)
        };
        let (verilog, spef, nets_path) = (file("v")?, file("spef")?, file("nets.toml")?);
        if !(point.slew.is_finite() && point.slew > 0.0) {
            bail!("{}: input slew {:e} s is not positive", place(), point.slew);
        }
        if point.receivers.is_empty() {
            bail!("{}: no receiver pin", place());
        }

        // The net under test is the one that holds the receivers
        let nets = NetsFile::read(&nets_path)?;
        let instances: Vec<(&str, &str)> = point
            .receivers
            .iter()
            .map(|pin| pin.split_once('/').with_context(|| format!("{}: receiver '{pin}' is not INSTANCE/PIN", place())))
            .collect::<Result<_>>()?;
        let holds =
            |entry: &NetEntry, (instance, pin): (&str, &str)| entry.receivers.iter().any(|receiver| receiver.instance == instance && receiver.pin == pin);
        let entry = nets
            .nets
            .iter()
            .find(|entry| instances.iter().all(|name| holds(entry, *name)))
            .with_context(|| format!("{}: no net of {} holds every receiver of {}", place(), nets_path.display(), point.receivers.join(" ")))?;
        let negative = match entry.driver.timing_sense.as_str() {
            "positive_unate" => false,
            "negative_unate" => true,
            other => bail!("{}: net {} has timing sense {other}", place(), entry.name),
        };
        let slew_ps = point.slew * 1e12;
        let listed = entry.driver.slew_ps.with_context(|| format!("{}: net {} has no slew_ps", place(), entry.name))?;
        if (listed - slew_ps).abs() > 1e-6 * slew_ps {
            bail!("{}: input slew {slew_ps} ps, the nets file's {listed} ps for net {}", place(), entry.name);
        }

        // The script and logs sit beside the point's files
        let logs = folder.join("opensta");
        std::fs::create_dir_all(&logs).with_context(|| format!("cannot make {}", logs.display()))?;
        let script = logs.join("stage_points.tcl");
        std::fs::write(&script, SCRIPT).with_context(|| format!("cannot write {}", script.display()))?;

        Ok(Prepared {
            name: point.name.clone(),
            top: point.top.clone(),
            verilog,
            spef,
            script,
            logs,
            input_port: point.input_port.clone(),
            input_rising: point.input_rising,
            output_rising: point.input_rising != negative,
            receivers: point.receivers.clone(),
            slew_ps,
        })
    }

    fn run(&self, program: &Path, liberty: &Path, calculator: &str) -> Result<Vec<OpenStaFigure>> {
        let output = Command::new(program)
            .args(["-no_init", "-no_splash", "-exit"])
            .arg(&self.script)
            .env("STAGE_LIBERTY", liberty)
            .env("STAGE_VERILOG", &self.verilog)
            .env("STAGE_TOP", &self.top)
            .env("STAGE_SPEF", &self.spef)
            .env("STAGE_CALCULATOR", calculator)
            .env("STAGE_INPUT", &self.input_port)
            .env("STAGE_INPUT_EDGE", edge(self.input_rising))
            .env("STAGE_SLEW_PS", format!("{:.6}", self.slew_ps))
            .env("STAGE_OUTPUT_EDGE", edge(self.output_rising))
            .env("STAGE_RECEIVERS", self.receivers.join(" "))
            .output()
            .with_context(|| format!("point {} {calculator}: cannot run {}", self.name, program.display()))?;
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let log = self.logs.join(format!("{}.{calculator}.log", self.name));
        std::fs::write(&log, &text).with_context(|| format!("cannot write {}", log.display()))?;
        if !output.status.success() {
            bail!("point {} {calculator}: {} exited with {}: {}", self.name, program.display(), output.status, text.trim());
        }
        parse_output(&self.name, calculator, &self.receivers, self.output_rising, &text)
    }
}

/// The figures of one OpenSTA run: exactly one `receiver` line per pin and nothing else.
pub fn parse_output(point: &str, calculator: &str, receivers: &[String], output_rising: bool, text: &str) -> Result<Vec<OpenStaFigure>> {
    let place = format!("point {point} {calculator}");
    if let Some(line) = text.lines().find(|line| line.contains("Warning") || line.contains("Error")) {
        bail!("{place}: OpenSTA says '{}'", line.trim());
    }
    let mut figures: Vec<OpenStaFigure> = vec![];
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [key, pin, found_edge, arrival_key, arrival, slew_key, slew] = words.as_slice() else {
            bail!("{place}: unparsed line '{line}'");
        };
        if *key != "receiver" || *arrival_key != "arrival_ps" || *slew_key != "slew_ps" {
            bail!("{place}: unparsed line '{line}'");
        }
        if *found_edge != edge(output_rising) {
            bail!("{place}: '{line}' is for the {found_edge} edge, the point's output edge is {}", edge(output_rising));
        }
        if !receivers.iter().any(|receiver| receiver == pin) {
            bail!("{place}: '{line}' names a pin that is not a receiver of the point");
        }
        if figures.iter().any(|figure| figure.receiver == *pin) {
            bail!("{place}: {pin} is reported twice");
        }
        let number = |word: &str| -> Result<f64> {
            let value: f64 = word.parse().with_context(|| format!("{place}: '{word}' in '{line}' is no number"))?;
            if !value.is_finite() {
                bail!("{place}: '{word}' in '{line}' is not finite");
            }
            Ok(value * 1e-12)
        };
        let figure =
            OpenStaFigure { point: point.into(), calculator: calculator.into(), receiver: pin.to_string(), delay: number(arrival)?, slew: number(slew)? };
        if figure.slew <= 0.0 {
            bail!("{place}: slew {slew} ps at {pin} is not positive");
        }
        figures.push(figure);
    }
    for receiver in receivers {
        if !figures.iter().any(|figure| figure.receiver == *receiver) {
            bail!("{place}: no figure for {receiver}");
        }
    }
    Ok(figures)
}

/// Every point under every calculator, with `sta` from PATH.
pub fn run_points(points: &[PointFiles], liberty: &Path, calculators: &[&str]) -> Result<Vec<OpenStaFigure>> {
    run_points_with(Path::new("sta"), points, liberty, calculators)
}

/// Every point under every calculator, with the OpenSTA binary given.
pub fn run_points_with(program: &Path, points: &[PointFiles], liberty: &Path, calculators: &[&str]) -> Result<Vec<OpenStaFigure>> {
    if points.is_empty() || calculators.is_empty() {
        bail!("OpenSTA needs a point and a calculator, given {} points and {} calculators", points.len(), calculators.len());
    }
    for (index, point) in points.iter().enumerate() {
        if points[..index].iter().any(|other| other.name == point.name) {
            bail!("point {} is given twice", point.name);
        }
    }
    let version = Command::new(program).arg("-version").output().with_context(|| format!("cannot run {}", program.display()))?;
    if !version.status.success() {
        bail!("{} -version exited with {}", program.display(), version.status);
    }
    if !liberty.is_file() {
        bail!("the Liberty file {} is missing", liberty.display());
    }
    let liberty = std::path::absolute(liberty)?;
    let prepared: Vec<Prepared> = points.iter().map(Prepared::new).collect::<Result<_>>()?;

    let runs: Vec<(&Prepared, &str)> = prepared.iter().flat_map(|point| calculators.iter().map(move |calculator| (point, *calculator))).collect();
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let threads = rayon::ThreadPoolBuilder::new().num_threads(cores.min(THREADS)).build()?;
    let results: Vec<Result<Vec<OpenStaFigure>>> =
        threads.install(|| runs.par_iter().map(|(point, calculator)| point.run(program, &liberty, calculator)).collect());

    let mut figures = vec![];
    let mut failures = vec![];
    for result in results {
        match result {
            Ok(found) => figures.extend(found),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("OpenSTA failed in {} of {} runs:\n{}", failures.len(), runs.len(), failures.join("\n"));
    }
    Ok(figures)
}

/// One calculator against ngspice over every receiver pin of every point.
#[derive(Debug, Clone, PartialEq)]
pub struct CalculatorRow {
    pub calculator: String,
    /// Receiver pins compared, over all points.
    pub points: usize,
    pub worst_delay_ratio: f64,
    /// `point pin` of the worst delay.
    pub worst_delay_point: String,
    pub median_delay_pct: f64,
    pub worst_slew_ratio: f64,
    pub worst_slew_point: String,
    pub median_slew_pct: f64,
    /// An earlier calculator that gave exactly the same figures at every pin.
    pub same_as: Option<String>,
}

impl CalculatorRow {
    pub fn within_bound(&self) -> bool {
        self.worst_delay_ratio <= 1.0 && self.worst_slew_ratio <= 1.0
    }
}

/// The largest ratio and where it is; the first of equal ones.
pub fn worst<'a>(ratios: impl IntoIterator<Item = (&'a str, f64)>) -> Result<(String, f64)> {
    let mut found: Option<(&str, f64)> = None;
    for (place, value) in ratios {
        if !value.is_finite() {
            bail!("{place}: error ratio {value}");
        }
        if found.is_none_or(|(_, largest)| value > largest) {
            found = Some((place, value));
        }
    }
    found.map(|(place, value)| (place.to_string(), value)).context("no error ratio to pick a worst from")
}

/// Per calculator, the worst error ratio and the median error of delay and slew against ngspice's
/// `(point, receiver, delay, slew)`. Every reference pin needs a figure of every calculator.
pub fn side_by_side(reference: &[(String, String, f64, f64)], figures: &[OpenStaFigure]) -> Result<Vec<CalculatorRow>> {
    if reference.is_empty() {
        bail!("no ngspice figure to compare with");
    }
    for (index, (point, receiver, delay, slew)) in reference.iter().enumerate() {
        if !(delay.is_finite() && slew.is_finite() && *slew > 0.0) {
            bail!("point {point} {receiver}: ngspice delay {delay:e} s, slew {slew:e} s");
        }
        if reference[..index].iter().any(|(other_point, other_receiver, _, _)| other_point == point && other_receiver == receiver) {
            bail!("point {point} {receiver}: ngspice figures given twice");
        }
    }

    // Figures by calculator, then point and pin
    let mut calculators: Vec<&str> = vec![];
    let mut table: HashMap<(&str, &str, &str), &OpenStaFigure> = HashMap::new();
    for figure in figures {
        let key = (figure.calculator.as_str(), figure.point.as_str(), figure.receiver.as_str());
        if table.insert(key, figure).is_some() {
            bail!("point {} {}: {} gives two figures", figure.point, figure.receiver, figure.calculator);
        }
        if !reference.iter().any(|(point, receiver, _, _)| *point == figure.point && *receiver == figure.receiver) {
            bail!("point {} {}: {} gives a figure where ngspice has none", figure.point, figure.receiver, figure.calculator);
        }
        if !calculators.contains(&key.0) {
            calculators.push(key.0);
        }
    }
    if calculators.is_empty() {
        bail!("no OpenSTA figure to compare");
    }

    let mut rows = vec![];
    for (index, calculator) in calculators.iter().enumerate() {
        let mut found = vec![];
        for (point, receiver, _, _) in reference {
            let figure = table
                .get(&(*calculator, point.as_str(), receiver.as_str()))
                .with_context(|| format!("point {point} {receiver}: no figure from {calculator}"))?;
            found.push(*figure);
        }
        let places: Vec<String> = reference.iter().map(|(point, receiver, _, _)| format!("{point} {receiver}")).collect();
        let delay_ratios: Vec<f64> = found.iter().zip(reference).map(|(figure, (_, _, delay, _))| ratio(figure.delay, *delay)).collect();
        let slew_ratios: Vec<f64> = found.iter().zip(reference).map(|(figure, (_, _, _, slew))| ratio(figure.slew, *slew)).collect();
        let delay_pct: Vec<f64> = found.iter().zip(reference).map(|(figure, (_, _, delay, _))| ((figure.delay - delay) / delay * 100.0).abs()).collect();
        let slew_pct: Vec<f64> = found.iter().zip(reference).map(|(figure, (_, _, _, slew))| ((figure.slew - slew) / slew * 100.0).abs()).collect();
        let (worst_delay_point, worst_delay_ratio) = worst(places.iter().map(String::as_str).zip(delay_ratios))?;
        let (worst_slew_point, worst_slew_ratio) = worst(places.iter().map(String::as_str).zip(slew_ratios))?;

        let same = |other: &str| {
            reference.iter().all(|(point, receiver, _, _)| {
                let (a, b) = (table[&(*calculator, point.as_str(), receiver.as_str())], table[&(other, point.as_str(), receiver.as_str())]);
                a.delay == b.delay && a.slew == b.slew
            })
        };
        rows.push(CalculatorRow {
            calculator: calculator.to_string(),
            points: reference.len(),
            worst_delay_ratio,
            worst_delay_point,
            median_delay_pct: median(&delay_pct).with_context(|| format!("{calculator}: median delay error"))?,
            worst_slew_ratio,
            worst_slew_point,
            median_slew_pct: median(&slew_pct).with_context(|| format!("{calculator}: median slew error"))?,
            same_as: calculators[..index].iter().find(|other| same(other)).map(|other| other.to_string()),
        });
    }
    Ok(rows)
}

/// The rows as a markdown table, with a line for each calculator that repeats another.
pub fn markdown(rows: &[CalculatorRow]) -> String {
    let mut text = format!(
        "Each error is divided by the larger of {BOUND_PCT} % of ngspice's figure and {BOUND_PS} ps, so a worst ratio of 1 or less is within the bound.\n\n"
    );
    text.push_str("| calculator | pins | worst delay ratio | at | median delay error | worst slew ratio | at | median slew error |\n");
    text.push_str("| --- | ---: | ---: | --- | ---: | ---: | --- | ---: |\n");
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} | {:.3} | {} | {:.2} % | {:.3} | {} | {:.2} % |",
            row.calculator,
            row.points,
            row.worst_delay_ratio,
            row.worst_delay_point,
            row.median_delay_pct,
            row.worst_slew_ratio,
            row.worst_slew_point,
            row.median_slew_pct
        );
    }
    let repeats: Vec<String> = rows
        .iter()
        .filter_map(|row| row.same_as.as_ref().map(|other| format!("{} gives exactly the figures of {other} at every pin.", row.calculator)))
        .collect();
    if !repeats.is_empty() {
        text.push('\n');
        text.push_str(&repeats.join(" "));
        text.push('\n');
    }
    text
}
