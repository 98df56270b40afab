//! The path proof: arrivals at the end of chained stages against one ngspice deck a path.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::bus::NetsFile;
use crate::characterise::CellSetup;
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
    /// OpenSTA's own calculators; None where one is left out of the path.
    pub opensta: Vec<(String, Option<f64>)>,
    /// The drivers that timed the path's nets at this edge, stage by stage.
    pub drivers: Vec<String>,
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
    let mut arrivals = vec![];
    for (index, (pin, rises)) in pins_along(case, input_rises)?.into_iter().enumerate() {
        let net = path::net_name(index / 2);
        let entry = nets.nets.iter().find(|entry| entry.name == net).with_context(|| format!("path {}: no net {net} in the nets file", case.name))?;
        let result = results.iter().find(|result| result.net == net && result.rising == rises).with_context(|| format!("path {}: net {net} is not timed", case.name))?;
        let arrival = if index % 2 == 0 {
            result.arrival + result.stage.cell_delay
        } else {
            if !entry.receivers.iter().any(|receiver| format!("{}:{}", receiver.instance, receiver.pin) == pin) {
                bail!("path {}: net {net} does not reach {pin}", case.name);
            }
            result.arrival + result.stage.pins.iter().find(|figures| figures.pin == pin).with_context(|| format!("path {}: no figures at {pin}", case.name))?.stage_delay
        };
        arrivals.push((pin, arrival));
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
    Ok(Written { case: case.clone(), source: source.to_path_buf(), folder: place, sdf: file("sdf"), inputs })
}

/// The calculator on one path with both hand-offs; the SDF is of the waveform run.
pub struct Calculated {
    pub nets: NetsFile,
    pub waveform: Vec<NetResult>,
    pub ramp: Vec<NetResult>,
}

pub fn calculate(written: &Written, library: &TimingLibrary) -> Result<Calculated> {
    let place = || format!("path {}", written.case.name);
    let inputs = &written.inputs;
    let nets = NetsFile::read(&inputs.nets)?;
    let text = std::fs::read_to_string(&written.source).with_context(|| format!("cannot read {}", written.source.display()))?;
    walk(&written.case, &text, &written.source, &nets)?;
    run::check_netlist(&inputs.verilog, &nets)?;
    let parasitics = crate::spef::read(&inputs.spef)?;
    let waveform = run::time_nets(library, &nets, &parasitics, Handoff::Waveform, false).with_context(place)?;
    let ramp = run::time_nets(library, &nets, &parasitics, Handoff::EquivalentRamp, false).with_context(place)?;
    cache::write_atomic(&written.sdf, crate::sdf::of_parts(inputs, library, &nets, &parasitics, &waveform)?.as_bytes(), 0)?;
    Ok(Calculated { nets, waveform, ramp })
}

/// The proof's rows and figures.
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

pub fn prove(cases: &[(Case, PathBuf)], library: &TimingLibrary, liberty: &Path, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool, folder: &Path) -> Result<Proof> {
    // The calculator first, so that a path it cannot time stops the proof before ngspice runs
    let mut written = vec![];
    let mut calculated = vec![];
    for (case, source) in cases {
        let files = write_files(case, source, layers, liberty, folder)?;
        calculated.push(calculate(&files, library)?);
        written.push(files);
    }
    let decks: Vec<_> = cases.iter().map(|(case, _)| crate::path::deck::deck(case, setups, layers)).collect::<Result<_>>()?;
    let measured = pool.run(&decks, "path proof")?;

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
    let opensta_end = |name: &str, input_rising: bool, delays: &Delays| -> Result<f64> {
        let at = runs.iter().position(|run| run.name == name && run.input_rising == input_rising && run.delays == *delays).with_context(|| format!("path {name}: no OpenSTA run"))?;
        Ok(found[at].iter().find(|pin| pin.pin == end).with_context(|| format!("path {name}: OpenSTA gives no arrival at {end}"))?.arrival)
    };

    let mut rows = vec![];
    for ((files, ours), measures) in written.iter().zip(&calculated).zip(&measured) {
        let case = &files.case;
        let ngspice = crate::path::deck::arrivals(case, setups, measures)?;
        for input_rises in [true, false] {
            let reference = ngspice.iter().find(|edge| edge.input_rises == input_rises).with_context(|| format!("path {}: no ngspice edge", case.name))?;
            let end_pin = format!("{}:{}", path::END_INSTANCE, path::END_PIN);
            let at_end = reference.pins.iter().find(|pin| pin.pin == end_pin).with_context(|| format!("path {}: ngspice has no {end_pin}", case.name))?;
            let along = pins_along(case, input_rises)?;
            let end_rises = along[along.len() - 1].1;
            if at_end.rises != end_rises {
                bail!("path {}: ngspice's end pin edge differs from the senses along the path", case.name);
            }
            let last = |arrivals: Vec<(String, f64)>| arrivals.last().map(|(_, arrival)| *arrival).context("no pin");
            let waveform = last(calculator_arrivals(case, &ours.nets, &ours.waveform, input_rises)?)?;
            let ramp = last(calculator_arrivals(case, &ours.nets, &ours.ramp, input_rises)?)?;
            let sdf = opensta_end(&case.name, input_rises, &Delays::Sdf(files.sdf.clone()))?;
            let mut opensta = vec![];
            for name in super::opensta::CALCULATORS {
                let value = if opensta_times(name, case) { Some(opensta_end(&case.name, input_rises, &Delays::Calculator(name.to_string()))?) } else { None };
                opensta.push((name.to_string(), value));
            }
            let drivers = along
                .iter()
                .step_by(2)
                .enumerate()
                .map(|(index, (_, rises))| {
                    let net = path::net_name(index);
                    ours.waveform.iter().find(|result| result.net == net && result.rising == *rises).map(|result| result.driver_model.to_string()).context("a timed net")
                })
                .collect::<Result<_>>()?;
            rows.push(Row { path: case.name.clone(), stages: case.stages.len(), input_rises, end_rises, ngspice: at_end.arrival, waveform, ramp, sdf, opensta, drivers });
        }
    }
    let figure = |pick: fn(&Row) -> f64| worst(&rows.iter().map(|row| ratio(pick(row), row.ngspice, row.stages)).collect::<Vec<_>>());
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

pub const CSV_HEAD: &str = "path,stages,input_edge,end_edge,ngspice_ps,waveform_ps,waveform_ratio,ramp_ps,ramp_ratio,sdf_ps,sdf_ratio,dmp_ceff_elmore_ps,dmp_ceff_two_pole_ps,arnoldi_ps,prima_ps,drivers";

pub fn csv(rows: &[Row]) -> String {
    let mut text = format!("{CSV_HEAD}\n");
    for row in rows {
        let theirs: Vec<String> = row.opensta.iter().map(|(_, value)| value.map(ps).unwrap_or_default()).collect();
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{:.4},{},{:.4},{},{:.4},{},{}",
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
            row.drivers.join(" ")
        );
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
    writeln!(text, "\ndmp_ceff_two_pole is left out on paths with a lumped-C line: it builds its second pole from the Elmore delay, which is 0 there,\nand OpenSTA 3.1 gives no arrival.\n")?;

    // The path table
    writeln!(text, "## Paths\n\nArrivals at the end pin in ps, from the input port's threshold crossing.\n")?;
    writeln!(text, "| path | stages | edge in, out | drivers | ngspice | waveform | ramp | SDF | elmore | two_pole | arnoldi | prima |\n| --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |")?;
    for row in &proof.rows {
        let theirs: Vec<String> = row.opensta.iter().map(|(_, value)| value.map(ps).unwrap_or_else(|| "-".into())).collect();
        let case = cases.iter().find(|(case, _)| case.name == row.path).map(|(case, _)| case).context("a case of the rows")?;
        let cells: Vec<String> = case.stages.iter().map(|stage| stage.cell.split('_').next().unwrap_or_default().to_string()).collect();
        writeln!(
            text,
            "| {} | {} | {}, {} | {} | {} | {} ({:+.2} %) | {} ({:+.2} %) | {} ({:+.2} %) | {} |",
            row.path,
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
