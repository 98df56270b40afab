//! rumble-couple: characterise the kit's cells with ngspice into the project's Liberty, and report what
//! `signoff run` judged of it.

use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use clap::{Args, Parser, Subcommand};

use rumble_couple::characterise::{self, refine};
use rumble_couple::kit::{Corner, Kit, catalogue};
use rumble_couple::liberty::{self, writer};
use rumble_couple::prove::report;
use rumble_couple::spice::{Pool, PoolConfig, cache};
use rumble_couple::wire::{self, Wiring};
use rumble_couple::{bus, dcalc, path, sdf, spef};

#[derive(Parser)]
#[command(name = "rumble-couple", version, about = "A delay calculator with a crosstalk noise screen for coupled buses on ASAP7")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

/// A design's inputs to the calculator.
#[derive(Args)]
struct Design {
    /// Liberty files (.lib or .lib.gz); default: the project's own tt library.
    #[arg(long, num_args = 1.., default_value = rumble_couple::git::OWN_LIBERTY)]
    liberty: Vec<PathBuf>,
    /// The structural Verilog netlist (as Yosys or OpenROAD write it), whose top module is the nets file's
    /// design.
    #[arg(long)]
    verilog: PathBuf,
    /// The SPEF of the same design, as OpenRCX writes it or `rumble-couple bus` and `path` do.
    #[arg(long)]
    spef: PathBuf,
    /// The nets file (TOML): each net's driver arc, input slew and receiver pins, such as
    /// tests/cases/flow/gcd_054.nets.toml or the one `rumble-couple bus` writes.
    #[arg(long)]
    nets: PathBuf,
}

impl Design {
    fn inputs(self) -> dcalc::run::Inputs {
        dcalc::run::Inputs { libraries: self.liberty, verilog: self.verilog, spef: self.spef, nets: self.nets }
    }
}

/// The victims of a coupled run and their aggressor counts.
#[derive(Args)]
struct Victims {
    /// Victim nets; default: every net of the nets file.
    #[arg(long, value_delimiter = ',')]
    victims: Vec<String>,
    /// Aggressor counts, nearest first; default: 1 to N-1.
    #[arg(long, value_delimiter = ',')]
    counts: Vec<usize>,
}

#[derive(Subcommand)]
enum Command {
    /// Characterises cells with ngspice and writes build/lib/CORNER/rumble_couple_CORNER.lib.
    Characterise {
        /// The corner: tt (ss and ff are not built yet).
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Cells to take; default: the plan's six cells.
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// ngspice runs at once; default: the machine's cores.
        #[arg(long)]
        jobs: Option<usize>,
        /// Words put before each ngspice call, such as "srun -n1 -c1".
        #[arg(long, default_value = "")]
        launcher: String,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Middles of grid cells checked against ngspice for each arc and edge.
        #[arg(long, default_value_t = refine::COUNT)]
        between: usize,
        #[arg(long, default_value = "ngspice")]
        ngspice: String,
    },
    /// Writes a bus case's SPEF, Verilog netlist, nets file and even/odd table into build/bus/NAME/.
    Bus {
        /// The bus description (TOML), such as tests/cases/bus/bus5.toml.
        case: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
    },
    /// Writes a path case's SPEF, Verilog netlist and nets file into build/path/NAME/, or with --write-cases
    /// draws the committed cases again.
    Path {
        /// The path case (TOML), such as tests/cases/path/path01.toml.
        #[arg(required_unless_present = "write_cases")]
        case: Option<PathBuf>,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Draw the cases (fixed count and seed) and write them to this folder as pathNN.toml, running nothing.
        #[arg(long, conflicts_with = "case")]
        write_cases: Option<PathBuf>,
    },
    /// Stage delay and slew of every net of a nets file, couplings grounded, into OUT/delay.csv and delay.txt.
    Delay {
        #[command(flatten)]
        design: Design,
        #[arg(long, default_value = "build/delay")]
        out: PathBuf,
        /// Also writes the SDF of every driver arc and line, and of each receiver arc into an output port, to this
        /// file.
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// Times every network whole at the fixed step instead of reduced, the reduction's second simulation.
        #[arg(long)]
        exact: bool,
    },
    /// Quiet, same and opposite coupled delay of each net of a nets file on its coupled network, into
    /// OUT/coupled.csv and coupled.txt, and with --sdf the SDF of (min:typ:max) delays.
    Coupled {
        #[command(flatten)]
        design: Design,
        #[command(flatten)]
        victims: Victims,
        #[arg(long, default_value = "build/coupled")]
        out: PathBuf,
        /// Also writes the SDF of (min:typ:max) delays to this file: typ quiet, max the largest opposite, min
        /// the smallest same-direction delay.
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// Times every coupled network whole at the fixed step instead of reduced, the reduction's second
        /// simulation.
        #[arg(long)]
        exact: bool,
    },
    /// Glitch on each victim net held at either rail while its nearest aggressors switch, aligned at its worst
    /// receiver pin, into OUT/glitch.csv and glitch.txt.
    Glitch {
        #[command(flatten)]
        design: Design,
        #[command(flatten)]
        victims: Victims,
        /// The folder that takes glitch.csv and glitch.txt.
        #[arg(long, default_value = "build/glitch")]
        out: PathBuf,
        /// Times every coupled network whole at the fixed step instead of reduced, the reduction's second
        /// simulation.
        #[arg(long)]
        exact: bool,
    },
    /// A proof against the kit cells in ngspice: `stage`, the calculator at the fixed points of
    /// tests/cases/stage/; `paths`, the arrivals at the end of the paths of tests/cases/path/; `ccsn`, the CCS
    /// noise model of every timing group of the Liberty; `coupled-delay`, the quiet, same and opposite delays
    /// of the buses of tests/cases/coupled/cases.toml; `glitch`, the largest glitch on the held victims of
    /// tests/cases/glitch/cases.toml; `energy`, the rise_power plus fall_power of every timing group at every
    /// point of its tables.
    Prove {
        /// What to prove: stage, paths, ccsn, coupled-delay, glitch or energy.
        what: String,
        #[arg(long, default_value = rumble_couple::git::STAGE_POINTS)]
        points: PathBuf,
        /// The path cases (paths only).
        #[arg(long, default_value = rumble_couple::git::PATH_CASES)]
        cases: PathBuf,
        /// The pending list whose `path:` and `xtalk:` rows name the classes of paths and coupled rows that miss
        /// (paths and coupled-delay only).
        #[arg(long, default_value = rumble_couple::git::PENDING)]
        pending: PathBuf,
        /// Draw the points again (fixed count and seed) and write them to --points, running nothing.
        #[arg(long)]
        write_points: bool,
        #[arg(long, default_value = rumble_couple::git::OWN_LIBERTY)]
        liberty: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Fits the wire cross-sections to the kit's OpenRCX patterns and writes OUT/wire-fit.md.
    Wires {
        #[arg(long, default_value = "build/reports")]
        out: PathBuf,
    },
    /// Writes the sign-off report and the histogram of reference errors from build/signoff/rumble_couple/.
    Report {
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "reports")]
        out: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    let done = match cli.command {
        Command::Characterise { corner, cells, jobs, launcher, build, between, ngspice } => {
            run_characterise(&corner, &cells, jobs, &launcher, &build, between, &ngspice)
        }
        Command::Bus { case, build } => run_bus(&case, &build),
        Command::Path { case, build, write_cases } => match (case, write_cases) {
            (_, Some(folder)) => run_write_cases(&folder),
            (Some(case), None) => run_path(&case, &build),
            (None, None) => Err(anyhow::anyhow!("path: give a case or --write-cases")),
        },
        Command::Prove { what, points, cases, pending, write_points, liberty, build, jobs } => match what.as_str() {
            "paths" => run_prove_paths(&cases, &pending, &liberty, &build, jobs),
            "coupled-delay" => run_prove_coupled(&pending, &liberty, &build, jobs),
            "glitch" => run_prove_glitch(&liberty, &build, jobs),
            "energy" => run_prove_energy(&liberty, &build, jobs),
            _ => run_prove(&what, &points, write_points, &liberty, &build, jobs),
        },
        Command::Delay { design, out, sdf, exact } => run_delay(&design.inputs(), &out, sdf.as_deref(), exact),
        Command::Coupled { design, victims, out, sdf, exact } => run_coupled(&design.inputs(), &victims.victims, &victims.counts, &out, sdf.as_deref(), exact),
        Command::Glitch { design, victims, out, exact } => run_glitch(&design.inputs(), &victims.victims, &victims.counts, &out, exact),
        Command::Wires { out } => Wiring::from_env().and_then(|wiring| wire::write_report(&wiring, &out)),
        Command::Report { build, corner, out } => Corner::parse(&corner).and_then(|corner| report::write(&build, corner, &out)),
    };
    if let Err(error) = done {
        eprintln!("rumble-couple: error: {error:#}");
        std::process::exit(1);
    }
}

fn run_characterise(corner: &str, names: &[String], jobs: Option<usize>, launcher: &str, build: &Path, count: usize, ngspice: &str) -> Result<()> {
    let started = Instant::now();
    std::fs::create_dir_all(build).with_context(|| format!("cannot make {}", build.display()))?;
    let build = &std::path::absolute(build)?;
    let corner = Corner::parse(corner)?;
    if corner != Corner::Tt {
        bail!("the corner {} is not built yet; only tt is", corner.name());
    }
    let cells = if names.is_empty() {
        catalogue::CELLS.iter().collect()
    } else {
        names.iter().map(|name| catalogue::find(name)).collect::<Result<Vec<_>>>()?
    };
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let jobs = jobs.unwrap_or(cores);
    let kit = Kit::from_env()?;
    let prepared = characterise::prepare(&kit, build, corner, &cells)?;
    let pool = Pool::new(PoolConfig {
        build: build.to_path_buf(),
        jobs,
        launcher: launcher.split_whitespace().map(str::to_string).collect(),
        osdi: kit.osdi_file()?.to_path_buf(),
        ngspice: ngspice.to_string(),
        progress: true,
    })?;
    let cache_was_empty = std::fs::read_dir(pool.cache_folder()).map_or(true, |mut entries| entries.next().is_none());
    let outcome = characterise::characterise(&prepared, &pool, count)?;

    let folder = build.join("lib").join(corner.name());
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let generator = format!("rumble-couple {} characterise (src/characterise/, decks/)", env!("CARGO_PKG_VERSION"));
    let text = writer::write(&outcome.library, &prepared.header, &generator)?;
    let lib_path = folder.join(format!("{}.lib", outcome.library.name));
    cache::write_atomic(&lib_path, text.as_bytes(), 0)?;
    // Read back what was written, so that a writer fault fails here and not in a reader downstream.
    liberty::parse::read(&lib_path).with_context(|| format!("the written {} does not read back", lib_path.display()))?;

    let mut csv = String::from("arc,table,round,slew_ps,load_ff,table_ps,ngspice_ps,error_ps,allowed_ps,missed\n");
    for (arc, table, check) in &outcome.checks {
        csv.push_str(&format!(
            "{arc},{table},{},{:.4},{:.5},{:.5},{:.5},{:.5},{:.5},{}\n",
            check.round,
            check.x * 1e12,
            check.y * 1e15,
            check.table * 1e12,
            check.measured * 1e12,
            check.error() * 1e12,
            refine::allowed(check.measured) * 1e12,
            check.missed()
        ));
    }
    cache::write_atomic(&folder.join("between.csv"), csv.as_bytes(), 0)?;
    let mut csv = String::from("arc,edge,slew_ps,load_ff,step_ps,delay_ps,reference_delay_ps,delay_error_pct,out_slew_ps,reference_out_slew_ps,out_slew_error_pct\n");
    for r in &outcome.references {
        csv.push_str(&format!(
            "{},{},{:.4},{:.5},{:.5},{:.5},{:.5},{:.4},{:.5},{:.5},{:.4}\n",
            r.arc,
            r.edge,
            r.slew * 1e12,
            r.load * 1e15,
            r.step * 1e12,
            r.tied.0 * 1e12,
            r.reference.0 * 1e12,
            (r.tied.0 - r.reference.0) / r.reference.0 * 100.0,
            r.tied.1 * 1e12,
            r.reference.1 * 1e12,
            (r.tied.1 - r.reference.1) / r.reference.1 * 100.0
        ));
    }
    cache::write_atomic(&folder.join("timestep.csv"), csv.as_bytes(), 0)?;

    let worst = refine::worst(outcome.checks.iter().filter(|(_, _, c)| c.round == 0).map(|(_, _, c)| c))?;
    let worst_of = |check: &refine::Check| {
        let (arc, table, _) = outcome.checks.iter().find(|(_, _, c)| std::ptr::eq(c, check)).expect("a check of the outcome");
        format!("{arc} {table} slew {:.3} ps load {:.4} fF: {:+.4} ps against {:.4} ps allowed", check.x * 1e12, check.y * 1e15, check.error() * 1e12, refine::allowed(check.measured) * 1e12)
    };
    let mut reference_worst = 0.0f64;
    for r in &outcome.references {
        for (tied, reference) in [(r.tied.0, r.reference.0), (r.tied.1, r.reference.1)] {
            let error = ((tied - reference) / reference).abs();
            if !error.is_finite() {
                bail!("{} {} at slew {:e}, load {:e}: the reference step gave {reference:e} against {tied:e}", r.arc, r.edge, r.slew, r.load);
            }
            reference_worst = reference_worst.max(error);
        }
    }
    let missed: Vec<String> = outcome
        .missed
        .iter()
        .map(|m| {
            format!(
                "{}  left out: {} misses ngspice by {:+.4} ps ({:+.2} %) at slew {:.3} ps, load {:.4} fF after {} rounds (allowed {:.4} ps)",
                m.key,
                m.table,
                m.check.error() * 1e12,
                m.check.error() / m.check.measured * 100.0,
                m.check.x * 1e12,
                m.check.y * 1e15,
                m.check.round,
                refine::allowed(m.check.measured) * 1e12
            )
        })
        .collect();
    let mut missed = missed;
    for proof in outcome.ccsn.iter().filter(|proof| !proof.passes()) {
        let why = match (&proof.failed, proof.worst()) {
            (Some(reason), _) => reason.clone(),
            (None, Some(worst)) => format!("worst {worst:.3} of the {:.0} % bound", characterise::ccsn::BOUND * 100.0),
            (None, None) => "no figure".into(),
        };
        missed.push(format!("{}  left out: the CCS noise model of {} misses its proof: {why}", proof.key, proof.group));
    }
    cache::write_atomic(&folder.join("ccsn.csv"), characterise::ccsn::csv(&outcome.ccsn).as_bytes(), 0)?;
    let ccsn_worst = outcome.ccsn.iter().filter(|proof| proof.passes()).filter_map(|proof| proof.worst()).fold(0.0, f64::max);

    let seconds = started.elapsed().as_secs_f64();
    let summary = serde_json::json!({
        "corner": corner.name(),
        "cells": outcome.library.cells.iter().map(|c| c.name.clone()).collect::<Vec<_>>(),
        "grids": outcome.grids.iter().map(|(name, slews, loads)| (name.clone(), serde_json::json!({
            "slews": slews.len(),
            "loads": loads.len(),
            "load_least_ff": (loads[0] * 1e19).round() / 1e4,
            "load_most_ff": (loads[loads.len() - 1] * 1e19).round() / 1e4,
        }))).collect::<serde_json::Map<_, _>>(),
        "missed": missed,
        "stages": outcome.stages,
        "decks": pool.stats.decks(),
        "runs": pool.stats.runs(),
        "hits": pool.stats.hits(),
        "recomputed": pool.stats.recomputed(),
        "core_seconds": (pool.stats.core_seconds() * 10.0).round() / 10.0,
        "jobs": jobs,
        "cores": cores,
        "seconds": (seconds * 10.0).round() / 10.0,
        "between_checks": outcome.checks.len(),
        "between_first_round": outcome.checks.iter().filter(|(_, _, c)| c.round == 0).count(),
        "between_added_points": outcome.added,
        "between_worst_first_round": worst.map(worst_of),
        "reference_points": outcome.references.len(),
        "reference_worst_pct": (reference_worst * 1e6).round() / 1e4,
        "ccsn_groups": outcome.ccsn.len(),
        "ccsn_written": outcome.ccsn.iter().filter(|proof| proof.passes()).count(),
        "ccsn_worst_ratio": (ccsn_worst * 1e4).round() / 1e4,
    });
    let summary = serde_json::to_string_pretty(&summary)? + "\n";
    cache::write_atomic(&folder.join("characterise.json"), summary.as_bytes(), 0)?;
    // A run that started on an empty cache is the one whose time counts against the budget (architecture §12).
    // Its own hits are middles that fall on a point it already ran.
    if cache_was_empty {
        cache::write_atomic(&folder.join("characterise.empty-cache.json"), summary.as_bytes(), 0)?;
    }
    println!(
        "{}: {} cells, {} decks, {} ngspice runs, {} from the cache, {} recomputed; {:.1} s on {} workers ({} cores), {:.1} core-seconds in ngspice",
        lib_path.display(),
        outcome.library.cells.len(),
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.hits(),
        pool.stats.recomputed(),
        seconds,
        jobs,
        cores,
        pool.stats.core_seconds()
    );
    for stage in &outcome.stages {
        println!("  {}: {} decks, {} runs, {:.1} core-seconds", stage.name, stage.decks, stage.runs, stage.core_seconds);
    }
    println!(
        "between the points: {} checks, {} points added; reference step: {} points, worst {:.3} %",
        outcome.checks.len(),
        outcome.added,
        outcome.references.len(),
        reference_worst * 100.0
    );
    println!("ccsn: {} of {} timing groups written with their model, worst {:.3} of the bound", outcome.ccsn.iter().filter(|proof| proof.passes()).count(), outcome.ccsn.len(), ccsn_worst);
    for line in &missed {
        println!("left out of the library: {line}");
    }
    Ok(())
}

fn run_bus(case_path: &Path, build: &Path) -> Result<()> {
    let case = bus::Case::read(case_path)?;
    let layer = wire::fit_layer(&Wiring::from_env()?, &case.layer)?;
    let per_um = layer.bus(case.lines.len(), case.width, case.spacing).with_context(|| format!("{}: layer {}", case_path.display(), case.layer))?;
    let ohm_per_um = layer.resistance_per_um(case.width)?;
    let written = bus::write(&case, case_path, &per_um, ohm_per_um)?;
    let spef_text = spef::write(&written.spef, case.spef_units())?;

    // Everything is made before the first file is written
    let folder = build.join("bus").join(&case.name);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let files = [("spef", spef_text), ("v", written.verilog), ("nets.toml", written.nets), ("modes.md", written.modes)];
    for (extension, text) in &files {
        cache::write_atomic(&folder.join(format!("{}.{extension}", case.name)), text.as_bytes(), 0)?;
    }
    println!("{}: {} lines on {} ({}), {} µm, written to {}", case_path.display(), case.lines.len(), case.layer, serde_json::to_string(&case.model)?.trim_matches('"'), case.length, folder.display());
    Ok(())
}

fn run_path(case_path: &Path, build: &Path) -> Result<()> {
    let case = path::Case::read(case_path)?;
    let wiring = Wiring::from_env()?;
    let layers = [wire::fit_layer(&wiring, "M2")?, wire::fit_layer(&wiring, "M3")?];
    let written = path::write::write(&case, case_path, &layers).with_context(|| case_path.display().to_string())?;
    let spef_text = spef::write(&written.spef, spef::Units::OWN)?;

    let folder = build.join("path").join(&case.name);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    for (extension, text) in [("spef", &spef_text), ("v", &written.verilog), ("nets.toml", &written.nets)] {
        cache::write_atomic(&folder.join(format!("{}.{extension}", case.name)), text.as_bytes(), 0)?;
    }
    let taps: usize = case.stages.iter().map(|stage| stage.taps.len()).sum();
    println!("{}: {} stages, {taps} taps, written to {}", case_path.display(), case.stages.len(), folder.display());
    Ok(())
}

fn run_write_cases(folder: &Path) -> Result<()> {
    use rumble_couple::path::generate;
    let cases = generate::generate(generate::COUNT, generate::SEED)?;
    let texts = cases.iter().map(|case| Ok((case.name.clone(), generate::case_text(case)?))).collect::<Result<Vec<_>>>()?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    for (name, text) in &texts {
        cache::write_atomic(&folder.join(format!("{name}.toml")), text.as_bytes(), 0)?;
    }
    println!("{}: {} path cases", folder.display(), texts.len());
    Ok(())
}

/// The calculator's tables, and the SDF of the same run where one is asked for. Nothing is written until every
/// figure is in.
fn run_delay(inputs: &dcalc::run::Inputs, out: &Path, sdf_path: Option<&Path>, exact: bool) -> Result<()> {
    use dcalc::reduced::Transient;
    let transient = if exact { Transient::Whole(dcalc::network::Counts::CALCULATOR) } else { Transient::Reduced };
    let calculated = dcalc::run::calculate_handed(inputs, true, dcalc::run::Handoff::Waveform, transient)?;
    let text = dcalc::run::table(&calculated.library, &calculated.nets, inputs, &calculated.results)?;
    let delay_file = match sdf_path {
        Some(path) => Some((path, sdf::of_run(inputs, &calculated)?)),
        None => None,
    };

    dcalc::run::write_tables(out, &calculated.results, &text)?;
    if let Some((path, sdf_text)) = delay_file {
        cache::write_atomic(path, sdf_text.as_bytes(), 0)?;
    }
    print!("{text}");
    Ok(())
}

/// The command line as it was given, the program named `rumble-couple`.
fn invoked() -> String {
    std::iter::once("rumble-couple".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ")
}

/// A design's Liberty, nets file (checked against its netlist) and SPEF.
fn read_design(inputs: &dcalc::run::Inputs) -> Result<(rumble_couple::liberty::model::TimingLibrary, rumble_couple::bus::NetsFile, rumble_couple::spef::Spef)> {
    let library = rumble_couple::liberty::model::TimingLibrary::read(&inputs.libraries)?;
    let nets = rumble_couple::bus::NetsFile::read(&inputs.nets)?;
    dcalc::run::check_netlist(&inputs.verilog, &nets)?;
    let parasitics = rumble_couple::spef::read(&inputs.spef)?;
    Ok((library, nets, parasitics))
}

/// The victims' lines and the counts of a coupled run: every line and 1 to N-1 where none are given.
fn picked(bus: &rumble_couple::xtalk::delay::Bus, victims: &[String], counts: &[usize]) -> Result<(Vec<usize>, Vec<usize>)> {
    let lines = bus.lines.len();
    let victims = if victims.is_empty() { (0..lines).collect() } else { victims.iter().map(|net| bus.line(net)).collect::<Result<_>>()? };
    let counts = if counts.is_empty() { (1..lines).collect() } else { counts.to_vec() };
    Ok((victims, counts))
}

fn run_coupled(inputs: &dcalc::run::Inputs, victims: &[String], counts: &[usize], out: &Path, sdf_path: Option<&Path>, exact: bool) -> Result<()> {
    use rumble_couple::xtalk::{delay::Bus, table};
    let (library, nets, parasitics) = read_design(inputs)?;
    let mut bus = Bus::new(&library, &nets, &parasitics).with_context(|| inputs.nets.display().to_string())?;
    bus.exact = exact;
    let (victims, counts) = picked(&bus, victims, counts)?;
    let started = Instant::now();
    let rows = table::rows(&bus, &victims, &counts, true).with_context(|| inputs.nets.display().to_string())?;
    let title = format!(
        "rumble-couple coupled at commit {}: {} victims of {} from {} and {}, {:.2} s of coupled transients on one core",
        rumble_couple::git::COMMIT,
        victims.len(),
        bus.lines.len(),
        inputs.spef.display(),
        inputs.nets.display(),
        started.elapsed().as_secs_f64()
    );
    let text = table::text(&bus, &rows, &title);
    std::fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    cache::write_atomic(&out.join("coupled.csv"), table::csv(&rows).as_bytes(), 0)?;
    cache::write_atomic(&out.join("coupled.txt"), text.as_bytes(), 0)?;
    print!("{text}");
    if let Some(path) = sdf_path {
        let grounded: Vec<_> = bus.lines.iter().flat_map(|line| line.grounded.iter().cloned()).collect();
        let edges = table::sdf_edges(&rows).with_context(|| format!("the SDF {}", path.display()))?;
        let text = sdf::of_coupled(inputs, &library, &nets, &parasitics, &grounded, &edges)?;
        cache::write_atomic(path, text.as_bytes(), 0)?;
    }
    Ok(())
}

fn run_glitch(inputs: &dcalc::run::Inputs, victims: &[String], counts: &[usize], out: &Path, exact: bool) -> Result<()> {
    use rumble_couple::xtalk::{delay::Bus, glitch};
    let (library, nets, parasitics) = read_design(inputs)?;
    let mut bus = Bus::new(&library, &nets, &parasitics).with_context(|| inputs.nets.display().to_string())?;
    bus.exact = exact;
    let (victims, counts) = picked(&bus, victims, counts)?;
    let started = Instant::now();
    let rows = glitch::rows(&bus, &victims, &counts, true).with_context(|| inputs.nets.display().to_string())?;
    let title = format!(
        "{} at commit {}: {} victims of {} lines, {:.2} s of coupled transients on one core",
        invoked(),
        rumble_couple::git::COMMIT,
        victims.len(),
        bus.lines.len(),
        started.elapsed().as_secs_f64()
    );
    let text = glitch::text(&bus, &rows, &title)?;
    std::fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    cache::write_atomic(&out.join("glitch.csv"), glitch::csv(&rows).as_bytes(), 0)?;
    cache::write_atomic(&out.join("glitch.txt"), text.as_bytes(), 0)?;
    print!("{text}");
    Ok(())
}

/// The plan's six cells prepared at tt in the build folder, made absolute, and a pool of `jobs` workers, by
/// default one a core.
struct ProofSetup {
    build: PathBuf,
    prepared: characterise::Prepared,
    pool: Pool,
    jobs: usize,
    cores: usize,
}

fn proof_setup(build: &Path, jobs: Option<usize>) -> Result<ProofSetup> {
    std::fs::create_dir_all(build).with_context(|| format!("cannot make {}", build.display()))?;
    let build = std::path::absolute(build)?;
    let kit = Kit::from_env()?;
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&kit, &build, Corner::Tt, &cells)?;
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let jobs = jobs.unwrap_or(cores);
    let pool = Pool::new(PoolConfig { build: build.clone(), jobs, launcher: vec![], osdi: kit.osdi_file()?.to_path_buf(), ngspice: "ngspice".into(), progress: false })?;
    Ok(ProofSetup { build, prepared, pool, jobs, cores })
}

/// A proof's run for its report: the command, commit, library, decks and time.
fn proof_run(what: &str, liberty: &Path, pool: &Pool, jobs: usize, cores: usize, started: Instant) -> String {
    format!(
        "`rumble-couple prove {what}` at commit {} on {}, {} decks, {} ngspice runs, {:.1} core-seconds in ngspice on {jobs} workers ({cores} cores), {:.1} s in all",
        rumble_couple::git::COMMIT,
        liberty.display(),
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.core_seconds(),
        started.elapsed().as_secs_f64()
    )
}

/// The CCS noise proof of a written library, its figures as `name = number` lines for signoff, and its report.
fn run_prove_ccsn(liberty_path: &Path, build: &Path, jobs: Option<usize>) -> Result<()> {
    use rumble_couple::liberty::model::TimingLibrary;
    use rumble_couple::prove::ccsn;
    let started = Instant::now();
    let library = TimingLibrary::read(&[liberty_path.to_path_buf()])?;
    let ProofSetup { build, prepared, pool, jobs, cores } = proof_setup(build, jobs)?;
    let build = &build;
    let proof = ccsn::prove(&library, &prepared, &pool)?;
    let figures = proof.figures()?;

    // The characterisation's reasons for the groups written without a model
    let summary = build.join("lib/tt/characterise.json");
    let left_out: Vec<String> = if proof.without.is_empty() {
        vec![]
    } else {
        let text = std::fs::read_to_string(&summary).with_context(|| format!("cannot read {}, which gives why groups are written without a model", summary.display()))?;
        let json: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{} is no JSON", summary.display()))?;
        json["missed"].as_array().with_context(|| format!("{} has no missed list", summary.display()))?.iter().filter_map(|line| line.as_str().map(str::to_string)).collect()
    };
    let run = proof_run("ccsn", liberty_path, &pool, jobs, cores, started);
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    cache::write_atomic(&reports.join("ccsn-proof.md"), ccsn::report(&proof, &figures, &left_out, &run)?.as_bytes(), 0)?;
    std::fs::create_dir_all(build.join("prove"))?;
    cache::write_atomic(&build.join("prove/ccsn.csv"), characterise::ccsn::csv(&proof.proofs).as_bytes(), 0)?;
    println!("ccsn_groups = {}", proof.proofs.len() + proof.without.len());
    println!("ccsn_groups_written = {}", proof.proofs.len());
    println!("decks = {}", pool.stats.decks());
    println!("ngspice_runs = {}", pool.stats.runs());
    println!("core_seconds = {:.1}", pool.stats.core_seconds());
    println!("seconds = {:.1}", started.elapsed().as_secs_f64());
    println!("ccsn_delay_ratio = {:.4}", figures.delay);
    println!("ccsn_slew_ratio = {:.4}", figures.slew);
    println!("ccsn_holding_ratio = {:.4}", figures.holding);
    Ok(())
}

/// The energy proof of a written library, its figures as `name = number` lines for signoff, and its report.
fn run_prove_energy(liberty_path: &Path, build: &Path, jobs: Option<usize>) -> Result<()> {
    use rumble_couple::prove::energy;
    let started = Instant::now();
    let ProofSetup { build, prepared, pool, jobs, cores } = proof_setup(build, jobs)?;
    let proof = energy::prove(liberty_path, &prepared, &pool)?;
    let worst = energy::worst(&proof.points)?;
    let run = proof_run("energy", liberty_path, &pool, jobs, cores, started);
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    cache::write_atomic(&reports.join("energy-proof.md"), energy::report(&proof, &run)?.as_bytes(), 0)?;
    std::fs::create_dir_all(build.join("prove"))?;
    cache::write_atomic(&build.join("prove/energy.csv"), energy::csv(&proof.points)?.as_bytes(), 0)?;
    println!("energy_points = {}", proof.points.len());
    println!("decks = {}", pool.stats.decks());
    println!("ngspice_runs = {}", pool.stats.runs());
    println!("core_seconds = {:.1}", pool.stats.core_seconds());
    println!("seconds = {:.1}", started.elapsed().as_secs_f64());
    println!("energy_factor = {:.4}", worst.factor()?);
    Ok(())
}

fn run_prove(what: &str, points_path: &Path, write_points: bool, liberty_path: &Path, build: &Path, jobs: Option<usize>) -> Result<()> {
    use rumble_couple::liberty::model::TimingLibrary;
    use rumble_couple::prove::{histogram, stage};
    match what {
        "stage" => {}
        "ccsn" => return run_prove_ccsn(liberty_path, build, jobs),
        _ => bail!("prove {what}: the proofs built are stage, paths, ccsn, coupled-delay, glitch and energy"),
    }
    let library = TimingLibrary::read(&[liberty_path.to_path_buf()])?;
    if write_points {
        let points = stage::generate_all(&library)?;
        if let Some(parent) = points_path.parent() {
            std::fs::create_dir_all(parent)?;
        }
        cache::write_atomic(points_path, stage::write_points(&points)?.as_bytes(), 0)?;
        println!("{}: {} points", points_path.display(), points.len());
        return Ok(());
    }
    let started = Instant::now();
    let points = stage::read_points(points_path)?;
    let ProofKit { build, kit, layers, prepared, cores, jobs, pool } = ProofKit::new(build, jobs)?;
    let build = &build;
    let setups = prepared.setups()?;
    let folder = build.join("prove/stage");
    std::fs::create_dir_all(&folder)?;
    let proof = stage::prove(&points, &library, &layers, &setups, &pool, &folder)?;
    stage::write_outputs(&folder, &proof)?;

    // Histograms of the signed errors in %
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    for (name, pick) in [("delay", 0usize), ("slew", 1)] {
        let errors: Vec<f64> = proof
            .rows
            .iter()
            .map(|row| if pick == 0 { (row.delay - row.ngspice_delay) / row.ngspice_delay * 100.0 } else { (row.slew - row.ngspice_slew) / row.ngspice_slew * 100.0 })
            .collect();
        let drawn = histogram::Histogram::new(&errors, -10.0, 10.0, 1.0)?;
        cache::write_atomic(&reports.join(format!("stage-{name}-errors.txt")), drawn.text("%").as_bytes(), 0)?;
        cache::write_atomic(&reports.join(format!("stage-{name}-errors.svg")), drawn.svg(&format!("stage {name}: calculator against ngspice"), "%").as_bytes(), 0)?;
        println!("stage_{name}_median_pct = {:.4}", histogram::median(&errors.iter().map(|e| e.abs()).collect::<Vec<_>>())?);
    }
    let (_, delay_ratio) = proof.delay_ratio;
    let (_, slew_ratio) = proof.slew_ratio;
    println!("points = {}", points.len());
    println!("receiver_pins = {}", proof.rows.len());
    println!("decks = {}", pool.stats.decks());
    println!("ngspice_runs = {}", pool.stats.runs());
    println!("core_seconds = {:.1}", pool.stats.core_seconds());
    println!("cores = {cores}");
    println!("seconds = {:.1}", started.elapsed().as_secs_f64());
    println!("stage_delay_ratio = {delay_ratio:.4}");
    println!("stage_slew_ratio = {slew_ratio:.4}");
    println!("stage_reduced_ratio = {:.4}", proof.reduced_ratio.1);

    // The calculator's steps: one point a cell again at four times as many
    let checks = stage::step_checks(&points, &library, &layers, &folder)?;
    let (steps_table, step_ratio) = stage::step_report(&checks)?;
    let steps_taken: Vec<f64> = proof.rows.iter().filter(|row| row.driver == "CCSN").map(|row| row.steps as f64).collect();
    println!("stage_step_ratio = {step_ratio:.4}");
    let commit = rumble_couple::git::COMMIT;
    let run = format!(
        "commit {commit}, {} decks, {} ngspice runs, {:.1} core-seconds in ngspice on {jobs} workers ({cores} cores), {:.1} s in all",
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.core_seconds(),
        started.elapsed().as_secs_f64()
    );
    let (side_by_side, _) = stage::opensta_rows(&points, &proof, &folder, liberty_path)?;
    let nldm = kit.nldm.clone();
    let shipped_files: Vec<PathBuf> = ["INVBUF_RVT", "SIMPLE_LVT", "AO_SLVT", "SIMPLE_SLVT", "SIMPLE_RVT"]
        .iter()
        .map(|stem| {
            let prefix = format!("asap7sc7p5t_{stem}_TT_nldm_");
            let mut found: Vec<PathBuf> = std::fs::read_dir(&nldm)?.filter_map(|entry| entry.ok().map(|entry| entry.path())).filter(|path| path.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.starts_with(&prefix) && name.ends_with(".lib.gz"))).collect();
            found.sort();
            found.pop().with_context(|| format!("no {prefix}*.lib.gz in {}", nldm.display()))
        })
        .collect::<Result<_>>()?;
    let shipped = TimingLibrary::read(&shipped_files)?;
    let beside = stage::shipped_beside(&points, &proof, &shipped, &layers, &build.join("prove/stage-shipped"))?;
    let text = stage::report(&points, &proof, &run)?
        + "\n## OpenSTA's calculators on the same points\n\nThe same Liberty and SPEF, couplings grounded with factor 1 (sta/stage_points.tcl).\n\n"
        + &side_by_side
        + &format!(
            "\n## Steps\n\nThe CCS noise driver's transient takes {} steps over a transition's first window, the input's edge and the tail after it\nsharing them by length with at least {} each, and runs longer tails where a net has not settled. Over the proof's\nreceiver pins that it drives it took {:.0} steps at the median and {:.0} at most. One point a cell, the first on a resistive\nline that its CCS noise model drives, is timed again at four times the steps; no figure may move by more than {} % (stage_step_ratio = {step_ratio:.4}).\n\n{steps_table}",
            rumble_couple::dcalc::network::NETWORK_STEPS,
            rumble_couple::dcalc::network::SEGMENT_LEAST,
            histogram::median(&steps_taken)?,
            steps_taken.iter().cloned().fold(0.0, f64::max),
            stage::STEP_SHARE * 100.0
        )
        + "\n## The shipped Liberty as the calculator's input\n\nThe same points and ngspice figures, with the kit's shipped TT tables (INVBUF_RVT, SIMPLE_LVT, AO_SLVT, SIMPLE_SLVT and\nSIMPLE_RVT) in place of the own. This is reported beside the proof and gates nothing.\n\n"
        + &beside;
    cache::write_atomic(&reports.join("stage-proof.md"), text.as_bytes(), 0)?;
    Ok(())
}

/// The path proof: its figures as `name = number` lines for signoff, its table and histograms.
fn run_prove_paths(cases_folder: &Path, pending: &Path, liberty_path: &Path, build: &Path, jobs: Option<usize>) -> Result<()> {
    use rumble_couple::liberty::model::TimingLibrary;
    use rumble_couple::prove::{histogram, paths};
    let started = Instant::now();
    let cases = paths::read_cases(cases_folder)?;
    let blocks = paths::read_blocks(pending)?;
    let library = TimingLibrary::read(&[liberty_path.to_path_buf()])?;
    let liberty_path = &std::path::absolute(liberty_path)?;
    let ProofKit { build, kit: _, layers, prepared, cores, jobs, pool } = ProofKit::new(build, jobs)?;
    let build = &build;
    let setups = prepared.setups()?;
    let folder = build.join("prove/paths");
    std::fs::create_dir_all(&folder)?;
    let proof = paths::prove(&cases, &blocks, &library, liberty_path, &layers, &setups, &pool, &folder)?;
    cache::write_atomic(&folder.join("paths.csv"), paths::csv(&proof.rows).as_bytes(), 0)?;
    cache::write_atomic(&folder.join("path-pins.csv"), paths::pins_csv(&proof.rows).as_bytes(), 0)?;

    // Histograms of the signed errors in %
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    for (name, title, pick) in [
        ("path-errors", "paths: calculator (waveform hand-off) against ngspice", (|row: &paths::Row| row.waveform) as fn(&paths::Row) -> f64),
        ("path-ramp-errors", "paths: calculator (equivalent-ramp hand-off) against ngspice", |row: &paths::Row| row.ramp),
        ("path-sdf-errors", "paths: OpenSTA with our SDF against ngspice", |row: &paths::Row| row.sdf),
    ] {
        let errors: Vec<f64> = proof.rows.iter().map(|row| (pick(row) - row.ngspice) / row.ngspice * 100.0).collect();
        let drawn = histogram::Histogram::new(&errors, -10.0, 10.0, 1.0)?;
        cache::write_atomic(&reports.join(format!("{name}.txt")), drawn.text("%").as_bytes(), 0)?;
        cache::write_atomic(&reports.join(format!("{name}.svg")), drawn.svg(title, "%").as_bytes(), 0)?;
    }
    let commit = rumble_couple::git::COMMIT;
    let run = format!(
        "commit {commit}, {} decks, {} ngspice runs, {:.1} core-seconds in ngspice on {jobs} workers ({cores} cores), {:.1} s in all",
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.core_seconds(),
        started.elapsed().as_secs_f64()
    );
    cache::write_atomic(&reports.join("path-proof.md"), paths::report(&cases, &proof, &run)?.as_bytes(), 0)?;
    println!("paths = {}", cases.len());
    println!("path_edges = {}", proof.rows.len());
    println!("decks = {}", pool.stats.decks());
    println!("ngspice_runs = {}", pool.stats.runs());
    println!("core_seconds = {:.1}", pool.stats.core_seconds());
    println!("seconds = {:.1}", started.elapsed().as_secs_f64());
    let all = |pick: fn(&paths::Row) -> f64| paths::worst(&proof.rows.iter().map(|row| paths::ratio(pick(row), row.ngspice, row.stages)).collect::<Vec<_>>()).map(|(_, value)| value);
    println!("path_edges_held = {}", proof.rows.iter().filter(|row| row.blocked.is_some()).count());
    println!("path_delay_ratio_all_edges = {:.4}", all(|row| row.waveform)?);
    println!("path_sdf_ratio_all_edges = {:.4}", all(|row| row.sdf)?);
    println!("path_ramp_ratio = {:.4}", proof.ramp_ratio.1);
    println!("path_delay_ratio = {:.4}", proof.waveform_ratio.1);
    println!("path_sdf_ratio = {:.4}", proof.sdf_ratio.1);
    let (at, reduced) = paths::worst(&proof.rows.iter().map(|row| ((row.waveform - row.exact) / row.exact).abs() * 100.0).collect::<Vec<_>>())?;
    println!("path_reduced_pct = {reduced:.4}");
    println!("path_reduced_worst = {} {}", proof.rows[at].path, if proof.rows[at].input_rises { "rise" } else { "fall" });
    Ok(())
}

/// The coupled-delay proof, its figures as `name = number` lines for signoff, its table and histograms.
fn run_prove_coupled(pending: &Path, liberty_path: &Path, build: &Path, jobs: Option<usize>) -> Result<()> {
    use rumble_couple::liberty::model::TimingLibrary;
    use rumble_couple::prove::{coupled, histogram};
    let started = Instant::now();
    let cases = coupled::read_cases(Path::new(rumble_couple::git::COUPLED_CASES), Path::new(rumble_couple::git::BUS_CASES))?;
    let library = TimingLibrary::read(&[liberty_path.to_path_buf()])?;
    let ProofKit { build, kit: _, layers, prepared, cores, jobs, pool } = ProofKit::new(build, jobs)?;
    let setups = prepared.setups()?;
    let folder = build.join("prove/coupled");
    std::fs::create_dir_all(&folder)?;
    let holds = coupled::read_holds(pending)?;
    let load_before = load_average()?;
    let mut proof = coupled::prove_spent(&cases, &library, &layers, &setups, &pool)?;

    // What every row cost, written first so that a hold that fails still leaves it
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    cache::write_atomic(&reports.join("coupled-delay-cost.csv"), coupled::cost_csv(&proof.costs).as_bytes(), 0)?;
    cache::write_atomic(&folder.join("coupled-delay-decks.csv"), coupled::deck_csv(&proof.costs).as_bytes(), 0)?;
    coupled::apply_holds(&mut proof.rows, &holds, &pending.display().to_string())?;
    let rows = &proof.rows;
    cache::write_atomic(&folder.join("coupled-delay.csv"), coupled::csv(rows).as_bytes(), 0)?;

    // Histograms of the ratios to the bound
    for (name, title, pick) in [
        ("coupled-delay-errors", "coupled delay: calculator against ngspice, of max(5 %, 2 ps)", (|row: &coupled::Compared| row.delay_ratio) as fn(&coupled::Compared) -> Option<f64>),
        ("delta-delay-errors", "delta delay: calculator against ngspice, of max(5 % of ngspice's, 2 ps)", |row: &coupled::Compared| row.delta_ratio),
    ] {
        let ratios: Vec<f64> = rows.iter().filter_map(pick).collect();
        let drawn = histogram::Histogram::new(&ratios, 0.0, 2.0, 0.1)?;
        cache::write_atomic(&reports.join(format!("{name}.txt")), drawn.text("of the bound").as_bytes(), 0)?;
        cache::write_atomic(&reports.join(format!("{name}.svg")), drawn.svg(title, "of the bound").as_bytes(), 0)?;
    }
    let seconds = started.elapsed().as_secs_f64();
    let run = format!(
        "`{}` at commit {}, {} decks, {} ngspice runs, {:.1} core-seconds ({:.1} CPU seconds) in ngspice on {jobs} workers ({cores} cores), {seconds:.1} s in all",
        invoked(),
        rumble_couple::git::COMMIT,
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.core_seconds(),
        pool.stats.cpu_seconds()
    );
    let load_after = load_average()?;
    let budget = format!(
        "The decks took {:.1} processor seconds and {:.1} core-seconds of wall time, against the {COUPLED_BUDGET:.0} core-seconds that architecture §12 gives this proof. The budget is judged on the processor seconds, which other work on the machine stretches far less than the wall time; its load average was {load_before} when the proof started and {load_after} when it ended.",
        pool.stats.cpu_seconds(),
        pool.stats.core_seconds()
    );
    let spent = pool.spent();
    let schedule = rumble_couple::spice::pool::schedule(&spent, jobs);
    let exact = coupled::against_exact(&cases, &library, &layers, rows)?;
    let text = coupled::report(&proof, &run, &budget, schedule.as_ref(), &pending.display().to_string())? + &coupled::exact_section(&exact, "ps", 1e12);
    cache::write_atomic(&reports.join("coupled-delay-proof.md"), text.as_bytes(), 0)?;
    let (_, delay) = coupled::worst(rows, coupled::gated_delay)?;
    let (_, delta) = coupled::worst(rows, coupled::gated_delta)?;
    let (_, all_delay) = coupled::worst(rows, |row| row.delay_ratio)?;
    let (_, all_delta) = coupled::worst(rows, |row| row.delta_ratio)?;
    println!("rows = {}", rows.len());
    println!("rows_held = {}", rows.iter().filter(|row| row.held.is_some()).count());
    println!("coupled_delay_ratio_all_rows = {all_delay:.4}");
    println!("delta_delay_ratio_all_rows = {all_delta:.4}");
    println!("glitch_rows = {}", rows.iter().filter(|row| row.delay_ratio.is_none()).count());
    println!("decks = {}", pool.stats.decks());
    println!("ngspice_runs = {}", pool.stats.runs());
    println!("core_seconds = {:.1}", pool.stats.core_seconds());
    println!("seconds = {seconds:.1}");
    println!("cpu_seconds = {:.1}", pool.stats.cpu_seconds());
    if let Some(schedule) = &schedule {
        println!("ngspice_wall_seconds = {:.1}", schedule.wall);
        println!("alone_seconds = {:.1}", schedule.alone);
    }
    for (one, name) in exact.iter().zip(["coupled_delay", "delta_delay"]) {
        println!("{name}_reduced_less_exact_ps = {:.4}", (one.reduced - one.exact) * 1e12);
    }
    println!("coupled_delay_ratio = {delay:.4}");
    println!("delta_delay_ratio = {delta:.4}");
    Ok(())
}

/// The coupled-delay proof's ngspice budget, core-seconds.
const COUPLED_BUDGET: f64 = 900.0;

/// The glitch proof, its figures as `name = number` lines for signoff, its table and the histogram of its errors.
fn run_prove_glitch(liberty_path: &Path, build: &Path, jobs: Option<usize>) -> Result<()> {
    use rumble_couple::liberty::model::TimingLibrary;
    use rumble_couple::prove::{glitch, histogram};
    let started = Instant::now();
    let cases = glitch::read_cases(Path::new(rumble_couple::git::GLITCH_CASES), Path::new(rumble_couple::git::BUS_CASES))?;
    let library = TimingLibrary::read(&[liberty_path.to_path_buf()])?;
    let ProofKit { build, kit: _, layers, prepared, cores, jobs, pool } = ProofKit::new(build, jobs)?;
    let setups = prepared.setups()?;
    let folder = build.join("prove/glitch");
    std::fs::create_dir_all(&folder)?;
    let load_before = load_average()?;
    let rows = glitch::prove(&cases, &library, &layers, &setups, &pool)?;
    let shares = rumble_couple::prove::shares::measure(&cases, &rows, &library, &layers, &setups, &pool)?;
    let load_after = load_average()?;
    cache::write_atomic(&folder.join("glitch-proof.csv"), glitch::csv(&rows).as_bytes(), 0)?;

    // Histogram of the signed errors
    let reports = build.join("reports");
    std::fs::create_dir_all(&reports)?;
    let errors: Vec<f64> = rows.iter().map(|row| row.error() * 1e3).collect();
    let drawn = histogram::Histogram::new(&errors, -30.0, 30.0, 2.0)?;
    cache::write_atomic(&reports.join("glitch-errors.txt"), drawn.text("mV").as_bytes(), 0)?;
    cache::write_atomic(&reports.join("glitch-errors.svg"), drawn.svg("glitch: calculator less ngspice, largest of each row", "mV").as_bytes(), 0)?;

    let seconds = started.elapsed().as_secs_f64();
    let copies: usize = rows.iter().map(glitch::Compared::copies).sum();
    let run = format!(
        "`{}` at commit {}, {} decks, {copies} copies, {} ngspice runs, {:.1} core-seconds ({:.1} CPU seconds) in ngspice on {jobs} workers ({cores} cores), {seconds:.1} s in all",
        invoked(),
        rumble_couple::git::COMMIT,
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.core_seconds(),
        pool.stats.cpu_seconds()
    );
    let budget = format!(
        "The {} decks ({copies} copies) took {:.1} processor seconds and {:.1} core-seconds of wall time, against the {GLITCH_DECKS} decks and {COUPLED_BUDGET:.0} core-seconds that architecture §12 gives this proof. The budget is judged on the processor seconds, which other work on the machine stretches far less than the wall time; its load average was {load_before} when the proof started and {load_after} when it ended.",
        pool.stats.decks(),
        pool.stats.cpu_seconds(),
        pool.stats.core_seconds()
    );
    let spent = pool.spent();
    let schedule = rumble_couple::spice::pool::schedule(&spent, jobs);
    let both = glitch::both_proofs(glitch::coupled_run(&reports, rumble_couple::git::COMMIT)?.as_ref(), (pool.stats.decks(), pool.stats.core_seconds(), pool.stats.cpu_seconds(), seconds), COUPLED_BUDGET);
    let exact = glitch::against_exact(&cases, &library, &layers, &rows)?;
    let text = glitch::report_with_shares(&rows, &run, &budget, &both, schedule.as_ref(), Some(&shares))? + &rumble_couple::prove::coupled::exact_section(&exact, "mV", 1e3);
    cache::write_atomic(&reports.join("glitch-proof.md"), text.as_bytes(), 0)?;
    let (_, error) = glitch::worst(&rows)?;
    println!("rows = {}", rows.len());
    println!("rows_over_bound = {}", rows.iter().filter(|row| row.error().abs() > glitch::BOUND).count());
    println!("decks = {}", pool.stats.decks());
    println!("copies = {copies}");
    println!("ngspice_runs = {}", pool.stats.runs());
    println!("core_seconds = {:.1}", pool.stats.core_seconds());
    println!("cpu_seconds = {:.1}", pool.stats.cpu_seconds());
    println!("seconds = {seconds:.1}");
    for (name, value) in shares.figures() {
        println!("{name} = {value:.2}");
    }
    println!("glitch_reduced_less_exact_mv = {:.4}", (exact[0].reduced - exact[0].exact) * 1e3);
    let largest = exact.iter().map(|one| one.reduced - one.exact).fold(0.0, |a: f64, b| if b.abs() > a.abs() { b } else { a });
    println!("glitch_reduced_less_exact_largest_mv = {:.4}", largest * 1e3);
    println!("glitch_error_mv = {:.2}", error * 1e3);
    Ok(())
}

/// Decks the glitch proof may run, as architecture §12 counts them.
const GLITCH_DECKS: usize = rumble_couple::prove::glitch::DECK_LIMIT;

/// The machine's load average over the last minute.
fn load_average() -> Result<String> {
    let text = std::fs::read_to_string("/proc/loadavg").context("cannot read the load average /proc/loadavg")?;
    Ok(text.split_whitespace().next().context("/proc/loadavg is empty")?.to_string())
}

/// What the stage and path proofs run on: the kit, both fitted layers, the six cells made ready at tt, and a
/// pool of ngspice workers over an absolute build folder.
struct ProofKit {
    build: PathBuf,
    kit: Kit,
    layers: Vec<wire::FittedLayer>,
    prepared: characterise::Prepared,
    cores: usize,
    jobs: usize,
    pool: Pool,
}

impl ProofKit {
    fn new(build: &Path, jobs: Option<usize>) -> Result<ProofKit> {
        std::fs::create_dir_all(build).with_context(|| format!("cannot make {}", build.display()))?;
        let build = std::path::absolute(build)?;
        let wiring = Wiring::from_env()?;
        let layers = vec![wire::fit_layer(&wiring, "M2")?, wire::fit_layer(&wiring, "M3")?];
        let kit = Kit::from_env()?;
        let cells: Vec<_> = catalogue::CELLS.iter().collect();
        let prepared = characterise::prepare(&kit, &build, Corner::Tt, &cells)?;
        let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        let jobs = jobs.unwrap_or(cores);
        let pool = Pool::new(PoolConfig { build: build.clone(), jobs, launcher: vec![], osdi: kit.osdi_file()?.to_path_buf(), ngspice: "ngspice".into(), progress: true })?;
        Ok(ProofKit { build, kit, layers, prepared, cores, jobs, pool })
    }
}
