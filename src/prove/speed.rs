//! The calculator's speed beside ngspice with the kit's cells and OpenSTA's calculators on the same bus.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};

use super::stage::{self, Ladder, ReceiverCell, StageDeck};
use crate::bus::{self, Case, NetsFile};
use crate::characterise::CellSetup;
use crate::dcalc::run::Inputs;
use crate::kit::catalogue;
use crate::spice::{Deck, Pool, PoolConfig, meas};
use crate::verilog::Netlist;
use crate::wire::FittedLayer;

/// OpenSTA's calculators that are timed beside ours.
pub const OPENSTA_CALCULATORS: [&str; 2] = ["arnoldi", "dmp_ceff_elmore"];

const SCRIPT: &str = include_str!("../../sta/time_bus.tcl");

/// One stage deck a line and output edge: the line's kit driver into its ladder and kit receivers, built from
/// the bus description with the couplings grounded. Decks come line by line, rise before fall.
pub fn bus_decks(case: &Case, layer: &FittedLayer, setups: &[CellSetup]) -> Result<Vec<Deck>> {
    let matrix = layer.bus(case.lines.len(), case.width, case.spacing)?;
    let resistance = layer.resistance_per_um(case.width)? * case.length;
    let plans = stage::arc_plans()?;
    let setup_of = |name: &str| setups.iter().find(|setup| setup.spec.name == name).with_context(|| format!("no setup for {name}"));

    let mut decks = vec![];
    for (i, line) in case.lines.iter().enumerate() {
        let place = || format!("{} line{i}", case.name);
        let spec = catalogue::find(&line.driver.cell).with_context(place)?;
        let when = bus::side_state(spec, &line.driver.pin, line.driver.when.as_deref()).with_context(place)?.when();
        let plan = plans
            .iter()
            .find(|plan| catalogue::CELLS[plan.cell].name == spec.name && plan.pin == line.driver.pin && plan.when.as_ref().map(|(when, _)| when.clone()) == when)
            .with_context(|| format!("{}: no arc {} {}", place(), spec.name, line.driver.pin))?;
        let driver = setup_of(spec.name)?;

        let mut receivers = vec![];
        for receiver in &line.receivers {
            let cell = catalogue::find(&receiver.cell).with_context(place)?;
            let state = bus::side_state(cell, &receiver.pin, receiver.when.as_deref()).with_context(place)?;
            receivers.push(ReceiverCell { setup: setup_of(cell.name)?, pin: receiver.pin.clone(), held: state.held });
        }
        let ladder = Ladder {
            model: case.model,
            sections: case.sections,
            resistance,
            capacitance: matrix.total(i) * case.length,
            places: line.receivers.iter().map(|receiver| receiver.at).collect(),
        };

        for rising in [true, false] {
            let edge = if rising { "rise" } else { "fall" };
            let title = format!(
                "{} {} {}->{}{} {edge} slew {} ps, {} µm of {} in {} sections",
                place(),
                spec.name,
                line.driver.pin,
                spec.output,
                when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default(),
                line.slew,
                case.length,
                case.layer,
                case.sections
            );
            let deck = StageDeck { title, driver, plan, rising, slew: line.slew * 1e-12, ladder: ladder.clone(), receivers: receivers.clone() };
            decks.push(stage::render(format!("{} {edge}", place()), &deck)?);
        }
    }
    Ok(decks)
}

/// Every deck run once by `ngspice`, one process at a time on one thread, through a pool on an empty cache in
/// `build`: the sum of the processes' wall times, s.
pub fn pool_seconds(decks: &[Deck], build: &Path, osdi: &Path, ngspice: &str) -> Result<f64> {
    if build.exists() {
        std::fs::remove_dir_all(build).with_context(|| format!("cannot empty {}", build.display()))?;
    }
    let config = PoolConfig { build: build.to_path_buf(), jobs: 1, launcher: vec![], osdi: osdi.to_path_buf(), ngspice: ngspice.into(), progress: false };
    let pool = Pool::new(config)?;
    pool.run(decks, "timed decks")?;
    if pool.stats.runs() != decks.len() || pool.stats.hits() != 0 {
        bail!("ngspice ran {} of {} decks and took {} from the cache; every deck must run", pool.stats.runs(), decks.len(), pool.stats.hits());
    }
    Ok(pool.stats.core_seconds())
}

/// One deck file run by `ngspice -b` in `folder` on one thread, with no start-up file of the project: the wall
/// time of the process, s. A failed run, an error line or a missing measure is an error.
pub fn batch_seconds(ngspice: &str, deck: &Path, measures: &[String], folder: &Path) -> Result<f64> {
    let started = Instant::now();
    let output = Command::new(ngspice)
        .arg("-b")
        .arg(deck)
        .env("OMP_NUM_THREADS", "1")
        .current_dir(folder)
        .output()
        .with_context(|| format!("cannot run {ngspice} on {}", deck.display()))?;
    let seconds = started.elapsed().as_secs_f64();
    let log = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let found = meas::read(&log);
    if !output.status.success() {
        bail!("{}: {ngspice} exited with {}", deck.display(), output.status);
    }
    if let Some(line) = found.errors.first() {
        bail!("{}: {line}", deck.display());
    }
    if let Some(missing) = measures.iter().find(|name| !found.values.contains_key(*name)) {
        bail!("{}: the measure {missing} is missing", deck.display());
    }
    Ok(seconds)
}

/// A bus as OpenSTA reads it, with each input port's slew in ps and every receiver pin (`rcv0_0/A`).
#[derive(Debug, Clone, PartialEq)]
pub struct BusFiles {
    pub liberty: PathBuf,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub top: String,
    pub slews: Vec<(String, f64)>,
    pub receivers: Vec<String>,
}

impl BusFiles {
    /// The calculator's inputs, the port of each driver found in the netlist.
    pub fn new(inputs: &Inputs) -> Result<BusFiles> {
        let [liberty] = inputs.libraries.as_slice() else {
            bail!("OpenSTA is timed on one Liberty file, not {}", inputs.libraries.len());
        };
        let nets = NetsFile::read(&inputs.nets)?;
        let netlist = Netlist::read_top(&inputs.verilog, Some(&nets.design))?;
        let mut slews = vec![];
        let mut receivers = vec![];
        for entry in &nets.nets {
            let driver = &entry.driver;
            let net = netlist.instance(&driver.instance)?.net(&driver.from).with_context(|| format!("{} {} is open", driver.instance, driver.from))?;
            let port = netlist.input_port(net).with_context(|| format!("net {}: the driver's input {net} is no input port of {}", entry.name, inputs.verilog.display()))?;
            slews.push((port.to_string(), driver.slew_ps.with_context(|| format!("net {}: no slew_ps", entry.name))?));
            receivers.extend(entry.receivers.iter().map(|receiver| format!("{}/{}", receiver.instance, receiver.pin)));
        }
        let absolute = |path: &Path| std::path::absolute(path).with_context(|| format!("the path {}", path.display()));
        Ok(BusFiles { liberty: absolute(liberty)?, verilog: absolute(&inputs.verilog)?, spef: absolute(&inputs.spef)?, top: nets.design, slews, receivers })
    }
}

/// One OpenSTA process on the bus: the seconds of its delay calculation alone, as sta/time_bus.tcl clocks it.
/// What OpenSTA printed goes to `log`.
pub fn opensta_seconds(program: &Path, files: &BusFiles, calculator: &str, log: &Path) -> Result<f64> {
    let folder = log.parent().context("the log's folder")?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let script = folder.join("time_bus.tcl");
    std::fs::write(&script, SCRIPT).with_context(|| format!("cannot write {}", script.display()))?;
    let slews: Vec<String> = files.slews.iter().map(|(port, slew)| format!("{port} {slew}")).collect();
    let output = Command::new(program)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("BUS_LIBERTY", &files.liberty)
        .env("BUS_VERILOG", &files.verilog)
        .env("BUS_TOP", &files.top)
        .env("BUS_SPEF", &files.spef)
        .env("BUS_CALCULATOR", calculator)
        .env("BUS_SLEWS", slews.join(" "))
        .env("BUS_RECEIVERS", files.receivers.join(" "))
        .output()
        .with_context(|| format!("{calculator}: cannot run {}", program.display()))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    if !output.status.success() {
        bail!("{calculator}: {} exited with {}: {}", program.display(), output.status, text.trim());
    }
    parse_timing(&text, &files.receivers).with_context(|| format!("{calculator}, {}", log.display()))
}

/// The seconds of one sta/time_bus.tcl run: exactly one `delay_calculation_us` line, one `receiver` line for
/// every pin with positive slews, and nothing else.
pub fn parse_timing(text: &str, receivers: &[String]) -> Result<f64> {
    if let Some(line) = text.lines().find(|line| line.contains("Warning") || line.contains("Error")) {
        bail!("OpenSTA says '{}'", line.trim());
    }
    let mut micros: Option<u64> = None;
    let mut seen: Vec<&str> = vec![];
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["delay_calculation_us", value] => {
                let value: u64 = value.parse().with_context(|| format!("'{value}' in '{line}' is no count of microseconds"))?;
                if value == 0 {
                    bail!("'{line}': the delay calculation took no time");
                }
                if micros.replace(value).is_some() {
                    bail!("'{line}': the delay calculation is reported twice");
                }
            }
            ["receiver", pin, "rise_slew_ps", rise, "fall_slew_ps", fall] => {
                if !receivers.iter().any(|receiver| receiver == pin) {
                    bail!("'{line}' names a pin that is no receiver of the bus");
                }
                if seen.contains(pin) {
                    bail!("{pin} is reported twice");
                }
                for word in [rise, fall] {
                    let slew: f64 = word.parse().with_context(|| format!("'{word}' in '{line}' is no number"))?;
                    if !(slew.is_finite() && slew > 0.0) {
                        bail!("'{line}': the slew {word} ps is not positive, so the net was not timed");
                    }
                }
                seen.push(pin);
            }
            _ => bail!("unparsed line '{line}'"),
        }
    }
    if let Some(missing) = receivers.iter().find(|receiver| !seen.contains(&receiver.as_str())) {
        bail!("no slew for {missing}");
    }
    let micros = micros.context("no delay_calculation_us line")?;
    Ok(micros as f64 * 1e-6)
}

/// The least of a run's repeats, s. Every repeat must have taken a positive, finite time.
pub fn least(seconds: &[f64]) -> Result<f64> {
    if let Some(bad) = seconds.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
        bail!("a repeat took {bad} s");
    }
    seconds.iter().copied().reduce(f64::min).context("no repeat to take the least of")
}

/// Four significant digits.
fn significant(value: f64) -> String {
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{value:.decimals$}")
}

/// The speed table: each run's seconds and its ratio to the first row, which is the calculator's.
pub fn table(rows: &[(String, f64)]) -> Result<String> {
    let Some((_, base)) = rows.first() else { bail!("no run to tabulate") };
    for (name, seconds) in rows {
        if !(seconds.is_finite() && *seconds > 0.0) {
            bail!("{name} took {seconds} s");
        }
    }
    let mut text = String::from("| run | seconds | ratio to the calculator |\n| --- | ---: | ---: |\n");
    for (name, seconds) in rows {
        writeln!(text, "| {name} | {} | {} |", significant(*seconds), significant(seconds / base))?;
    }
    Ok(text)
}
