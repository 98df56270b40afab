//! rumble-couple: characterise the kit's cells with ngspice into the project's Liberty, and report what
//! `signoff run` judged of it.

use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};

use rumble_couple::characterise::{self, between};
use rumble_couple::kit::{Corner, Kit, catalogue};
use rumble_couple::liberty::{self, writer};
use rumble_couple::prove::report;
use rumble_couple::spice::{Pool, PoolConfig, cache};

/// Share of ngspice's value by which the bilinear interpolation of a table may miss between its points
/// (design review R12).
const BETWEEN_LIMIT: f64 = 0.01;

#[derive(Parser)]
#[command(name = "rumble-couple", version, about = "A delay calculator with a crosstalk noise screen for coupled buses on ASAP7")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterises cells with ngspice and writes build/lib/CORNER/rumble_couple_CORNER.lib.
    Characterise {
        /// The corner: tt (ss and ff are not built yet).
        #[arg(long, default_value = "tt")]
        corner: String,
        /// Cells to take; default: every cell the characteriser takes.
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
        #[arg(long, default_value_t = between::COUNT)]
        between: usize,
        #[arg(long, default_value = "ngspice")]
        ngspice: String,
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
        catalogue::built()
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
    let mut library = characterise::characterise(&prepared, &pool)?;
    let tables_done = (pool.stats.decks(), pool.stats.runs());

    // The interpolation check: ngspice between the grid points against the tables.
    let setups = prepared.setups()?;
    let mut points = vec![];
    for (setup, cell) in setups.iter().zip(&library.cells) {
        for arc in &cell.arcs {
            points.extend(between::check(setup, arc, &pool, count)?);
        }
    }
    let mut missed = vec![];
    for cell in &library.cells {
        let own: Vec<_> = points.iter().filter(|p| p.cell == cell.name).cloned().collect();
        if let Some(worst) = between::worst(&own)? {
            if worst.error().abs() > BETWEEN_LIMIT {
                missed.push(format!(
                    "{}: {} between the points misses ngspice by {:+.2} % at slew {:.3} ps, load {:.4} fF (limit {:.0} %)",
                    cell.name,
                    worst.table,
                    worst.error() * 100.0,
                    worst.slew * 1e12,
                    worst.load * 1e15,
                    BETWEEN_LIMIT * 100.0
                ));
            }
        }
    }
    library.cells.retain(|cell| !missed.iter().any(|line| line.starts_with(&format!("{}:", cell.name))));

    let folder = build.join("lib").join(corner.name());
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let generator = format!("rumble-couple {} characterise (src/characterise/, decks/)", env!("CARGO_PKG_VERSION"));
    let text = writer::write(&library, &prepared.header, &generator)?;
    let lib_path = folder.join(format!("{}.lib", library.name));
    cache::write_atomic(&lib_path, text.as_bytes(), 0)?;
    // Read back what was written, so that a writer fault fails here and not in a reader downstream.
    liberty::parse::read(&lib_path).with_context(|| format!("the written {} does not read back", lib_path.display()))?;

    let mut csv = String::from("cell,table,slew_ps,load_ff,table_ps,ngspice_ps,error_pct\n");
    for p in &points {
        csv.push_str(&format!(
            "{},{},{:.4},{:.5},{:.5},{:.5},{:.4}\n",
            p.cell,
            p.table,
            p.slew * 1e12,
            p.load * 1e15,
            p.table_value * 1e12,
            p.ngspice * 1e12,
            p.error() * 100.0
        ));
    }
    cache::write_atomic(&folder.join("between.csv"), csv.as_bytes(), 0)?;
    let worst = between::worst(&points)?;
    let seconds = started.elapsed().as_secs_f64();
    let summary = serde_json::json!({
        "corner": corner.name(),
        "cells": library.cells.iter().map(|c| c.name.clone()).collect::<Vec<_>>(),
        "missed": missed,
        "table_decks": tables_done.0,
        "table_runs": tables_done.1,
        "decks": pool.stats.decks(),
        "runs": pool.stats.runs(),
        "hits": pool.stats.hits(),
        "recomputed": pool.stats.recomputed(),
        "jobs": jobs,
        "cores": cores,
        "seconds": (seconds * 10.0).round() / 10.0,
        "between_points": points.len(),
        "between_worst_pct": worst.map(|w| (w.error() * 1e4).round() / 100.0),
        "between_worst": worst.map(|w| format!("{} {} slew {:.3} ps load {:.4} fF", w.cell, w.table, w.slew * 1e12, w.load * 1e15)),
    });
    let summary = serde_json::to_string_pretty(&summary)? + "\n";
    cache::write_atomic(&folder.join("characterise.json"), summary.as_bytes(), 0)?;
    // A run that took nothing from the cache is the one whose time counts against the budget (architecture §12).
    if pool.stats.hits() == 0 {
        cache::write_atomic(&folder.join("characterise.empty-cache.json"), summary.as_bytes(), 0)?;
    }
    println!(
        "{}: {} cells, {} decks, {} ngspice runs, {} from the cache, {} recomputed; {:.1} s on {} workers ({} cores)",
        lib_path.display(),
        library.cells.len(),
        pool.stats.decks(),
        pool.stats.runs(),
        pool.stats.hits(),
        pool.stats.recomputed(),
        seconds,
        jobs,
        cores
    );
    if let Some(w) = worst {
        println!("between the points: {} checked, worst {:+.3} % ({} {})", points.len(), w.error() * 100.0, w.cell, w.table);
    }
    if !missed.is_empty() {
        bail!("left out of the library:\n  {}", missed.join("\n  "));
    }
    Ok(())
}
