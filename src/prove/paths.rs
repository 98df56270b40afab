//! The path proof: arrivals at the end of chained stages against one ngspice deck a path.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::bus::NetsFile;
use crate::characterise::CellSetup;
use crate::dcalc::network::Counts;
use crate::dcalc::reduced::Transient;
use crate::dcalc::run::{self, Handoff, Inputs, NetResult};
use crate::liberty::model::TimingLibrary;
use crate::path::{self, Case};
use crate::spice::{Pool, cache};
use crate::wire::FittedLayer;

use super::bound::BOUND_PCT;
use super::path_sta::{self, Delays, PathRun};

/// An arrival may miss ngspice's by the larger of 5 % and this much a stage, ps.
pub const BOUND_PS_PER_STAGE: f64 = 2.0;

/// |error| over max(5 % of ngspice's arrival, 2 ps × stages).
pub fn ratio(found: f64, reference: f64, stages: usize) -> f64 {
    (found - reference).abs() / (BOUND_PCT / 100.0 * reference.abs()).max(BOUND_PS_PER_STAGE * 1e-12 * stages as f64)
}

/// The largest of a list with its index, the first of equal ones; an empty list or a non-finite value fails.
pub fn worst(values: &[f64]) -> Result<(usize, f64)> {
    super::stage::worst(values)
}

/// One path at one input edge: the arrival at the end pin from each source, s.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub path: String,
    pub stages: usize,
    pub input_rises: bool,
    pub end_rises: bool,
    pub ngspice: f64,
    /// The calculator, each fed net taking the waveform, and each taking the equivalent ramp.
    pub waveform: f64,
    pub ramp: f64,
    /// OpenSTA with our SDF.
    pub sdf: f64,
    /// The calculator with the waveform hand-off on `--exact`: every network whole at the fixed step.
    pub exact: f64,
    /// OpenSTA's own calculators; None where one is left out of the path.
    pub opensta: Vec<(String, Option<f64>)>,
    /// The drivers that timed the path's nets at this edge, stage by stage.
    pub drivers: Vec<String>,
    /// Every path pin: ngspice's arrival, the calculator's with each hand-off, and OpenSTA's with our SDF, s.
    pub pins: Vec<PinRow>,
    /// The `path:` row of signoff/pending whose class holds this edge, which the gated figures then leave out.
    pub blocked: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinRow {
    pub pin: String,
    pub rises: bool,
    pub ngspice: f64,
    pub ngspice_slew: f64,
    pub waveform: f64,
    pub waveform_slew: f64,
    pub ramp: f64,
    pub sdf: f64,
}

/// Each path pin along one input edge: its SPEF name and whether its edge rises.
pub fn pins_along(case: &Case, input_rises: bool) -> Result<Vec<(String, bool)>> {
    let placed = case.placed(None)?;
    let mut pins = vec![];
    let mut rises = input_rises;
    for (index, stage) in placed.iter().enumerate() {
        rises = rises == (stage.state.sense == crate::liberty::Sense::Positive);
        pins.push((format!("{}:Y", path::stage_instance(index)), rises));
        let next = match placed.get(index + 1) {
            Some(next) => format!("{}:{}", path::stage_instance(index + 1), next.stage.pin),
            None => format!("{}:{}", path::END_INSTANCE, path::END_PIN),
        };
        pins.push((next, rises));
    }
    Ok(pins)
}

/// The calculator's arrival at each path pin along one input edge, from a run over the path's nets.
pub fn calculator_arrivals(case: &Case, nets: &NetsFile, results: &[NetResult], input_rises: bool) -> Result<Vec<(String, f64)>> {
    Ok(calculator_figures(case, nets, results, input_rises)?.into_iter().map(|(pin, arrival, _)| (pin, arrival)).collect())
}

/// As `calculator_arrivals`, with each pin's slew.
pub fn calculator_figures(case: &Case, nets: &NetsFile, results: &[NetResult], input_rises: bool) -> Result<Vec<(String, f64, f64)>> {
    let mut arrivals = vec![];
    for (index, (pin, rises)) in pins_along(case, input_rises)?.into_iter().enumerate() {
        let net = path::net_name(index / 2);
        let entry = nets.nets.iter().find(|entry| entry.name == net).with_context(|| format!("path {}: no net {net} in the nets file", case.name))?;
        let result = results.iter().find(|result| result.net == net && result.rising == rises).with_context(|| format!("path {}: net {net} is not timed", case.name))?;
        let (arrival, slew) = if index % 2 == 0 {
            (result.arrival + result.stage.cell_delay, result.stage.driver_slew)
        } else {
            if !entry.receivers.iter().any(|receiver| format!("{}:{}", receiver.instance, receiver.pin) == pin) {
                bail!("path {}: net {net} does not reach {pin}", case.name);
            }
            let figures = result.stage.pins.iter().find(|figures| figures.pin == pin).with_context(|| format!("path {}: no figures at {pin}", case.name))?;
            (result.arrival + figures.stage_delay, figures.slew)
        };
        arrivals.push((pin, arrival, slew));
    }
    Ok(arrivals)
}

/// The stages of a path's nets file from its input port to its end pin, each net fed by the one before. A
/// receiver pin on the way that drives no listed net fails with the case-file line of its stage.
pub fn walk(case: &Case, text: &str, source: &Path, nets: &NetsFile) -> Result<Vec<usize>> {
    let placed = case.placed(Some(text))?;
    let mut chain = vec![];
    for (index, stage) in placed.iter().enumerate() {
        let instance = path::stage_instance(index);
        let found = nets.nets.iter().position(|entry| entry.driver.instance == instance && entry.driver.from == stage.stage.pin);
        let Some(found) = found else {
            let fed = if index == 0 { format!("port {}", path::INPUT) } else { format!("{instance}:{}, a receiver pin of net {}", stage.stage.pin, path::net_name(index - 1)) };
            bail!("{}:{} (stage {}): {fed}, drives no net of the nets file", source.display(), stage.line, index + 1);
        };
        if index > 0 && nets.fed_by()[found] != Some(chain[index - 1]) {
            bail!("{}:{} (stage {}): net {} is not fed by net {}", source.display(), stage.line, index + 1, nets.nets[found].name, path::net_name(index - 1));
        }
        chain.push(found);
    }
    Ok(chain)
}

/// A class of paths that misses, as a `path:` row of the pending list names it: the arc of a stage that has no
/// CCS noise model and takes an RC tail from the line before it (design review R22).
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub key: String,
    pub line: usize,
}

/// The `path:` rows of a pending list.
pub fn read_blocks(pending: &Path) -> Result<Vec<Block>> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("cannot read the pending list {}", pending.display()))?;
    let mut blocks = vec![];
    for (index, line) in text.lines().enumerate() {
        let Some(key) = line.split_whitespace().next().filter(|key| key.starts_with("path:")) else { continue };
        if line.split_whitespace().nth(1).is_none() {
            bail!("{}:{}: the row {key} gives no reason", pending.display(), index + 1);
        }
        blocks.push(Block { key: key.to_string(), line: index + 1 });
    }
    Ok(blocks)
}

/// A stage's arc as a `path:` key, such as `path:AOI22xp5_ASAP7_75t_SL/B1-Y/A1=0,A2=0,B2=1`.
pub fn stage_key(placed: &path::Placed) -> String {
    let side: Vec<String> = placed.state.held.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
    let side = if side.is_empty() { String::new() } else { format!("/{}", side.join(",")) };
    format!("path:{}/{}-{}{side}", placed.cell.name, placed.stage.pin, placed.cell.output)
}

/// The block that holds a path at one edge: a stage after the first, named by a block, timed without a CCS
/// noise model, behind a lumped-RC or distributed line.
pub fn blocked_by(case: &Case, drivers: &[String], blocks: &[Block]) -> Result<Option<String>> {
    let placed = case.placed(None)?;
    for (index, stage) in placed.iter().enumerate().skip(1) {
        let key = stage_key(stage);
        let behind_resistance = placed[index - 1].stage.model != crate::bus::LineModel::LumpedC;
        if behind_resistance && drivers.get(index).is_some_and(|driver| driver != "CCSN") && blocks.iter().any(|block| block.key == key) {
            return Ok(Some(key));
        }
    }
    Ok(None)
}

/// Where a path's files and runs go.
pub struct Written {
    pub case: Case,
    pub source: PathBuf,
    pub folder: PathBuf,
    pub inputs: Inputs,
    pub sdf: PathBuf,
}

/// The path's netlist, SPEF and nets file in `folder`/NAME, from the case.
pub fn write_files(case: &Case, source: &Path, layers: &[FittedLayer], liberty: &Path, folder: &Path) -> Result<Written> {
    let written = crate::path::write::write(case, source, layers)?;
    let place = folder.join(&case.name);
    std::fs::create_dir_all(&place).with_context(|| format!("cannot make {}", place.display()))?;
    let file = |extension: &str| place.join(format!("{}.{extension}", case.name));
    cache::write_atomic(&file("spef"), crate::spef::write(&written.spef, crate::spef::Units::OWN)?.as_bytes(), 0)?;
    cache::write_atomic(&file("v"), written.verilog.as_bytes(), 0)?;
    cache::write_atomic(&file("nets.toml"), written.nets.as_bytes(), 0)?;
    let inputs = Inputs { libraries: vec![liberty.to_path_buf()], verilog: file("v"), spef: file("spef"), nets: file("nets.toml") };
    let sdf = file("sdf");
    Ok(Written { case: case.clone(), source: source.to_path_buf(), folder: place, sdf, inputs })
}

/// The calculator on one path with both hand-offs; the SDF is of the waveform run.
pub struct Calculated {
    pub nets: NetsFile,
    pub waveform: Vec<NetResult>,
    pub ramp: Vec<NetResult>,
    pub exact: Vec<NetResult>,
}

pub fn calculate(written: &Written, library: &TimingLibrary) -> Result<Calculated> {
    let place = || format!("path {}", written.case.name);
    let inputs = &written.inputs;
    let nets = NetsFile::read(&inputs.nets)?;
    let text = std::fs::read_to_string(&written.source).with_context(|| format!("cannot read {}", written.source.display()))?;
    walk(&written.case, &text, &written.source, &nets)?;
    run::check_netlist(&inputs.verilog, &nets)?;
    let parasitics = crate::spef::read(&inputs.spef)?;
    let waveform = run::time_nets(library, &nets, &parasitics, Handoff::Waveform, Transient::Reduced, false).with_context(place)?;
    let ramp = run::time_nets(library, &nets, &parasitics, Handoff::EquivalentRamp, Transient::Reduced, false).with_context(place)?;
    let exact = run::time_nets(library, &nets, &parasitics, Handoff::Waveform, Transient::Whole(Counts::CALCULATOR), false).with_context(place)?;
    cache::write_atomic(&written.sdf, crate::sdf::of_parts(inputs, library, &nets, &parasitics, &waveform)?.as_bytes(), 0)?;
    Ok(Calculated { nets, waveform, ramp, exact })
}

/// The proof's rows and figures.
#[derive(Debug)]
pub struct Proof {
    pub rows: Vec<Row>,
    pub waveform_ratio: (usize, f64),
    pub ramp_ratio: (usize, f64),
    pub sdf_ratio: (usize, f64),
}

/// Whether OpenSTA's calculator times a path: dmp_ceff_two_pole gives no arrival through a lumped-C line.
pub fn opensta_times(calculator: &str, case: &Case) -> bool {
    calculator != "dmp_ceff_two_pole" || case.stages.iter().all(|stage| stage.model != crate::bus::LineModel::LumpedC)
}

pub fn prove(cases: &[(Case, PathBuf)], blocks: &[Block], library: &TimingLibrary, liberty: &Path, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool, folder: &Path) -> Result<Proof> {
    // The calculator first, so that a path it cannot time stops the proof before ngspice runs
    let mut written = vec![];
    let mut calculated = vec![];
    for (case, source) in cases {
        let files = write_files(case, source, layers, liberty, folder)?;
        calculated.push(calculate(&files, library)?);
        written.push(files);
    }
    let plain: Vec<Case> = cases.iter().map(|(case, _)| case.clone()).collect();
    let measured = crate::path::deck::run(&plain, setups, layers, pool)?;

    // OpenSTA with our SDF and with its own calculators, each input edge on its own
    let mut runs = vec![];
    for files in &written {
        for input_rising in [true, false] {
            let pins = pins_along(&files.case, input_rising)?.into_iter().map(|(pin, rises)| (pin.replace(':', "/"), rises)).collect::<Vec<_>>();
            let mut delays = vec![Delays::Sdf(files.sdf.clone())];
            delays.extend(super::opensta::CALCULATORS.iter().filter(|name| opensta_times(name, &files.case)).map(|name| Delays::Calculator(name.to_string())));
            for delay in delays {
                runs.push(PathRun {
                    name: files.case.name.clone(),
                    folder: files.folder.clone(),
                    top: files.case.name.clone(),
                    verilog: files.inputs.verilog.clone(),
                    spef: files.inputs.spef.clone(),
                    liberty: vec![liberty.to_path_buf()],
                    delays: delay,
                    input_rising,
                    slew: files.case.slew * 1e-12,
                    port_load: run::PORT_LOAD,
                    pins: pins.clone(),
                });
            }
        }
    }
    let found = path_sta::run_paths(Path::new("sta"), &runs)?;
    let end = format!("{}/{}", path::END_INSTANCE, path::END_PIN);
    let opensta_run = |name: &str, input_rising: bool, delays: &Delays| -> Result<usize> {
        runs.iter().position(|run| run.name == name && run.input_rising == input_rising && run.delays == *delays).with_context(|| format!("path {name}: no OpenSTA run"))
    };
    let opensta_end = |name: &str, input_rising: bool, delays: &Delays| -> Result<f64> {
        let at = opensta_run(name, input_rising, delays)?;
        Ok(found[at].iter().find(|pin| pin.pin == end).with_context(|| format!("path {name}: OpenSTA gives no arrival at {end}"))?.arrival)
    };

    let mut rows = vec![];
    for ((files, ours), ngspice) in written.iter().zip(&calculated).zip(&measured) {
        let case = &files.case;
        for input_rises in [true, false] {
            let reference = ngspice.iter().find(|edge| edge.input_rises == input_rises).with_context(|| format!("path {}: no ngspice edge", case.name))?;
            let end_pin = format!("{}:{}", path::END_INSTANCE, path::END_PIN);
            let at_end = reference.pins.iter().find(|pin| pin.pin == end_pin).with_context(|| format!("path {}: ngspice has no {end_pin}", case.name))?;
            let along = pins_along(case, input_rises)?;
            let end_rises = along[along.len() - 1].1;
            if at_end.rises != end_rises {
                bail!("path {}: ngspice's end pin edge differs from the senses along the path", case.name);
            }
            let waveform_pins = calculator_figures(case, &ours.nets, &ours.waveform, input_rises)?;
            let exact = calculator_figures(case, &ours.nets, &ours.exact, input_rises)?.last().context("a path pin")?.1;
            let ramp_pins = calculator_arrivals(case, &ours.nets, &ours.ramp, input_rises)?;
            let sdf_run = opensta_run(&case.name, input_rises, &Delays::Sdf(files.sdf.clone()))?;
            let mut pins = vec![];
            for (((pin, rises), (_, waveform, waveform_slew)), (_, ramp)) in along.iter().zip(&waveform_pins).zip(&ramp_pins) {
                let measured = reference.pins.iter().find(|found| &found.pin == pin).with_context(|| format!("path {}: ngspice has no {pin}", case.name))?;
                let spelled = pin.replace(':', "/");
                let sdf = found[sdf_run].iter().find(|found| found.pin == spelled).with_context(|| format!("path {}: OpenSTA gives no arrival at {spelled}", case.name))?.arrival;
                pins.push(PinRow { pin: pin.clone(), rises: *rises, ngspice: measured.arrival, ngspice_slew: measured.slew, waveform: *waveform, waveform_slew: *waveform_slew, ramp: *ramp, sdf });
            }
            let last = pins.last().context("a path pin")?;
            let (waveform, ramp, sdf) = (last.waveform, last.ramp, last.sdf);
            let mut opensta = vec![];
            for name in super::opensta::CALCULATORS {
                let value = if opensta_times(name, case) { Some(opensta_end(&case.name, input_rises, &Delays::Calculator(name.to_string()))?) } else { None };
                opensta.push((name.to_string(), value));
            }
            let drivers: Vec<String> = along
                .iter()
                .step_by(2)
                .enumerate()
                .map(|(index, (_, rises))| {
                    let net = path::net_name(index);
                    ours.waveform.iter().find(|result| result.net == net && result.rising == *rises).map(|result| result.driver_model.to_string()).context("a timed net")
                })
                .collect::<Result<_>>()?;
            let blocked = blocked_by(case, &drivers, blocks)?;
            rows.push(Row { path: case.name.clone(), stages: case.stages.len(), input_rises, end_rises, ngspice: at_end.arrival, waveform, ramp, sdf, exact, opensta, drivers, pins, blocked });
        }
    }
    figures(rows, blocks)
}

/// The gated figures over the edges no block holds, and each block's edges. A block that holds no edge, or
/// none over the bound, stands idle and fails.
pub fn figures(rows: Vec<Row>, blocks: &[Block]) -> Result<Proof> {
    for block in blocks {
        let held: Vec<&Row> = rows.iter().filter(|row| row.blocked.as_deref() == Some(block.key.as_str())).collect();
        if !held.iter().any(|row| ratio(row.waveform, row.ngspice, row.stages) > 1.0 || ratio(row.sdf, row.ngspice, row.stages) > 1.0) {
            bail!("the pending row {} (line {}) holds {} path edges, none over the bound: remove it", block.key, block.line, held.len());
        }
    }
    let gated: Vec<usize> = (0..rows.len()).filter(|at| rows[*at].blocked.is_none()).collect();
    let figure = |pick: fn(&Row) -> f64| -> Result<(usize, f64)> {
        let (at, value) = worst(&gated.iter().map(|at| ratio(pick(&rows[*at]), rows[*at].ngspice, rows[*at].stages)).collect::<Vec<_>>())?;
        Ok((gated[at], value))
    };
    Ok(Proof { waveform_ratio: figure(|row| row.waveform)?, ramp_ratio: figure(|row| row.ramp)?, sdf_ratio: figure(|row| row.sdf)?, rows })
}

/// Every path case of a folder, in name order.
pub fn read_cases(folder: &Path) -> Result<Vec<(Case, PathBuf)>> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder)
        .with_context(|| format!("cannot read the path cases in {}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    files.sort();
    if files.is_empty() {
        bail!("{}: no path case (*.toml)", folder.display());
    }
    files.into_iter().map(|file| Ok((Case::read(&file)?, file))).collect()
}

fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

pub const CSV_HEAD: &str = "path,stages,input_edge,end_edge,ngspice_ps,waveform_ps,waveform_ratio,ramp_ps,ramp_ratio,sdf_ps,sdf_ratio,dmp_ceff_elmore_ps,dmp_ceff_two_pole_ps,arnoldi_ps,prima_ps,drivers,blocked";

pub fn csv(rows: &[Row]) -> String {
    let mut text = format!("{CSV_HEAD}\n");
    for row in rows {
        let theirs: Vec<String> = row.opensta.iter().map(|(_, value)| value.map(ps).unwrap_or_default()).collect();
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{:.4},{},{:.4},{},{:.4},{},{},{}",
            row.path,
            row.stages,
            edge(row.input_rises),
            edge(row.end_rises),
            ps(row.ngspice),
            ps(row.waveform),
            ratio(row.waveform, row.ngspice, row.stages),
            ps(row.ramp),
            ratio(row.ramp, row.ngspice, row.stages),
            ps(row.sdf),
            ratio(row.sdf, row.ngspice, row.stages),
            theirs.join(","),
            row.drivers.join(" "),
            row.blocked.as_deref().unwrap_or_default()
        );
    }
    text
}

pub const PINS_HEAD: &str = "path,input_edge,pin,edge,ngspice_ps,waveform_ps,ramp_ps,sdf_ps,ngspice_slew_ps,waveform_slew_ps";

/// Every path pin of every row.
pub fn pins_csv(rows: &[Row]) -> String {
    let mut text = format!("{PINS_HEAD}\n");
    for row in rows {
        for pin in &row.pins {
            let _ = writeln!(
                text,
                "{},{},{},{},{},{},{},{},{},{}",
                row.path,
                edge(row.input_rises),
                pin.pin,
                edge(pin.rises),
                ps(pin.ngspice),
                ps(pin.waveform),
                ps(pin.ramp),
                ps(pin.sdf),
                ps(pin.ngspice_slew),
                ps(pin.waveform_slew)
            );
        }
    }
    text
}

fn percent(found: f64, reference: f64) -> f64 {
    (found - reference) / reference * 100.0
}

/// The proof's report: the figures, OpenSTA's calculators beside ours, and the path table.
pub fn report(cases: &[(Case, PathBuf)], proof: &Proof, run: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Path proof, couplings grounded\n")?;
    writeln!(text, "Written by `rumble-couple prove paths` (src/prove/paths.rs): {run}.\n")?;
    writeln!(
        text,
        "Each of the {} paths of tests/cases/path/ chains 3 to 5 arcs of the library, each driving a line of M2 or M3 (5 to 200 µm,\n\
         lumped C, lumped RC, distributed, or distributed with an INVx1 tap half way) into the next stage's pin, the last into an\n\
         INVx1. ngspice runs one deck a path with the kit cells and every line's ladder, built from the case, the input rising and\n\
         then falling. The arrival at the end pin is held to max({BOUND_PCT} % of ngspice's, {BOUND_PS_PER_STAGE} ps × stages).\n\n\
         The calculator runs each path twice: each fed net taking the receiver pin's waveform into its CCS noise driver (the\n\
         calculator's figure, and the SDF), and each taking that pin's equivalent ramp, the least-squares ramp through its threshold\n\
         crossing. OpenSTA reads our SDF, and times the same SPEF with its own calculators.\n",
        cases.len()
    )?;
    let place = |(at, _): (usize, f64)| format!("{} {}", proof.rows[at].path, edge(proof.rows[at].input_rises));
    writeln!(text, "| figure | value | where |\n| --- | ---: | --- |")?;
    writeln!(text, "| path_delay_ratio (calculator, waveform hand-off) | {:.4} | {} |", proof.waveform_ratio.1, place(proof.waveform_ratio))?;
    writeln!(text, "| path_sdf_ratio (OpenSTA with our SDF) | {:.4} | {} |", proof.sdf_ratio.1, place(proof.sdf_ratio))?;
    writeln!(text, "| path_ramp_ratio (calculator, equivalent-ramp hand-off) | {:.4} | {} |\n", proof.ramp_ratio.1, place(proof.ramp_ratio))?;

    // Every source side by side
    writeln!(text, "| arrival from | paths timed | worst ratio | at | median error | over the bound |\n| --- | ---: | ---: | --- | ---: | ---: |")?;
    let mut sources: Vec<(String, Vec<(usize, f64)>)> = vec![
        ("rumble-couple, waveform hand-off".into(), proof.rows.iter().enumerate().map(|(at, row)| (at, row.waveform)).collect()),
        ("rumble-couple, equivalent-ramp hand-off".into(), proof.rows.iter().enumerate().map(|(at, row)| (at, row.ramp)).collect()),
        ("OpenSTA with our SDF".into(), proof.rows.iter().enumerate().map(|(at, row)| (at, row.sdf)).collect()),
    ];
    for (index, name) in super::opensta::CALCULATORS.iter().enumerate() {
        sources.push((format!("OpenSTA {name}"), proof.rows.iter().enumerate().filter_map(|(at, row)| row.opensta[index].1.map(|value| (at, value))).collect()));
    }
    for (name, values) in &sources {
        let ratios: Vec<f64> = values.iter().map(|(at, value)| ratio(*value, proof.rows[*at].ngspice, proof.rows[*at].stages)).collect();
        let errors: Vec<f64> = values.iter().map(|(at, value)| percent(*value, proof.rows[*at].ngspice).abs()).collect();
        let (at, largest) = worst(&ratios)?;
        writeln!(
            text,
            "| {name} | {} | {largest:.3} | {} {} | {:.2} % | {} |",
            values.len(),
            proof.rows[values[at].0].path,
            edge(proof.rows[values[at].0].input_rises),
            super::histogram::median(&errors)?,
            ratios.iter().filter(|value| **value > 1.0).count()
        )?;
    }
    let blocked: Vec<&Row> = proof.rows.iter().filter(|row| row.blocked.is_some()).collect();
    if !blocked.is_empty() {
        writeln!(text, "\nThe rows above are over all {} edges. The gated figures leave out {} edges that a `path:` row of signoff/pending holds: a stage after\nthe first whose arc has no CCS noise model in the library, so that it takes the equivalent ramp of an RC tail (design review R22).\n", proof.rows.len(), blocked.len())?;
        writeln!(text, "| pending row | edges | over the bound | worst ratio (waveform) | at | worst ratio (SDF) |\n| --- | ---: | ---: | ---: | --- | ---: |")?;
        let mut keys: Vec<&str> = blocked.iter().filter_map(|row| row.blocked.as_deref()).collect();
        keys.dedup();
        for key in keys {
            let held: Vec<&&Row> = blocked.iter().filter(|row| row.blocked.as_deref() == Some(key)).collect();
            let ratios: Vec<f64> = held.iter().map(|row| ratio(row.waveform, row.ngspice, row.stages)).collect();
            let (at, largest) = worst(&ratios)?;
            let (_, sdf) = worst(&held.iter().map(|row| ratio(row.sdf, row.ngspice, row.stages)).collect::<Vec<_>>())?;
            writeln!(text, "| `{key}` | {} | {} | {largest:.3} | {} {} | {sdf:.3} |", held.len(), ratios.iter().filter(|value| **value > 1.0).count(), held[at].path, edge(held[at].input_rises))?;
        }
    }
    writeln!(text, "\ndmp_ceff_two_pole is left out on paths with a lumped-C line: it builds its second pole from the Elmore delay, which is 0 there,\nand OpenSTA 3.1 gives no arrival.\n")?;

    // The default against --exact
    let differences: Vec<f64> = proof.rows.iter().map(|row| (row.waveform - row.exact) / row.exact * 100.0).collect();
    let (at, _) = worst(&differences.iter().map(|value| value.abs()).collect::<Vec<_>>())?;
    writeln!(
        text,
        "The calculator's networks are reduced (PRIMA, the order rising until two orders agree) and stepped under local error control.\n\
         Each path is also timed on `--exact`, every network whole at the fixed step, with the waveform hand-off. The end-pin arrivals\n\
         differ by at most {:+.4} % ({:+.4} ps) at {} {}; this is reported and gates nothing here, as the stage proof gates it.\n",
        differences[at],
        (proof.rows[at].waveform - proof.rows[at].exact) * 1e12,
        proof.rows[at].path,
        edge(proof.rows[at].input_rises)
    )?;

    // The path table
    writeln!(text, "## Paths\n\nArrivals at the end pin in ps, from the input port's threshold crossing.\n")?;
    writeln!(text, "| path | stages | edge in, out | drivers | ngspice | waveform | ramp | SDF | elmore | two_pole | arnoldi | prima |\n| --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |")?;
    for row in &proof.rows {
        let theirs: Vec<String> = row.opensta.iter().map(|(_, value)| value.map(ps).unwrap_or_else(|| "-".into())).collect();
        let case = cases.iter().find(|(case, _)| case.name == row.path).map(|(case, _)| case).context("a case of the rows")?;
        let cells: Vec<String> = case.stages.iter().map(|stage| stage.cell.split('_').next().unwrap_or_default().to_string()).collect();
        writeln!(
            text,
            "| {}{} | {} | {}, {} | {} | {} | {} ({:+.2} %) | {} ({:+.2} %) | {} ({:+.2} %) | {} |",
            row.path,
            if row.blocked.is_some() { " (held by a pending row)" } else { "" },
            cells.join(" "),
            edge(row.input_rises),
            edge(row.end_rises),
            row.drivers.join(", "),
            ps(row.ngspice),
            ps(row.waveform),
            percent(row.waveform, row.ngspice),
            ps(row.ramp),
            percent(row.ramp, row.ngspice),
            ps(row.sdf),
            percent(row.sdf, row.ngspice),
            theirs.join(" | ")
        )?;
    }
    writeln!(text, "\nHistograms of the signed errors: path-errors.txt and path-errors.svg (calculator, waveform hand-off), path-ramp-errors.* and path-sdf-errors.*.")?;
    Ok(text)
}
