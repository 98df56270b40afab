//! The calculator on every net of the 8-line bus, one core, beside ngspice and OpenSTA on the same nets.

use std::path::Path;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use clap::Parser;
use rumble_couple::bus::{self, Case, NetsFile};
use rumble_couple::characterise;
use rumble_couple::dcalc::network::Counts;
use rumble_couple::dcalc::reduced::Transient;
use rumble_couple::dcalc::run::{self, Handoff, Inputs};
use rumble_couple::ccsn::Model;
use rumble_couple::dcalc::{NETWORK_STEPS, Source, check, network};
use rumble_couple::kit::{Corner, Kit, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::speed::{self, BusFiles, OPENSTA_CALCULATORS};
use rumble_couple::spef::{self, Units};
use rumble_couple::wire::{self, Wiring};

/// Runs of the calculator and of OpenSTA; the least counts.
const REPEATS: usize = 5;
/// Runs of the ngspice decks on the calculator's network; the least counts.
const SPICE_REPEATS: usize = 3;
/// Runs of the kit-cell decks with `--least-of-three`.
const KIT_REPEATS: usize = 3;

/// The calculator on every net of bus8, one core, beside ngspice and OpenSTA (build/reports/delay-speed.md).
#[derive(Parser)]
#[command(name = "delay_bus8", bin_name = "cargo bench --bench delay_bus8 --")]
struct Options {
    /// Run the kit-cell decks three times and keep the least, as a speed figure of record is taken; by default
    /// they run once (about a minute of ngspice).
    #[arg(long)]
    least_of_three: bool,
    /// Passed by `cargo bench`.
    #[arg(long, hide = true)]
    bench: bool,
}

fn main() -> Result<()> {
    let options = Options::parse();
    let kit_repeats = if options.least_of_three { KIT_REPEATS } else { 1 };
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = root.join("build/bench/delay_bus8");
    std::fs::create_dir_all(&folder)?;
    let load = std::fs::read_to_string("/proc/loadavg").context("the load average")?;
    let load = load.split_whitespace().next().context("an empty /proc/loadavg")?.to_string();

    // The bus as `rumble-couple bus` writes it
    let case_path = root.join("tests/cases/bus/bus8.toml");
    let case = Case::read(&case_path)?;
    let layer = wire::fit_layer(&Wiring::from_env()?, &case.layer)?;
    let written = bus::write(&case, &case_path, &layer.bus(case.lines.len(), case.width, case.spacing)?, layer.resistance_per_um(case.width)?)?;
    let inputs = Inputs {
        libraries: vec![root.join("liberty/rumble_couple_tt.lib")],
        verilog: folder.join("bus8.v"),
        spef: folder.join("bus8.spef"),
        nets: folder.join("bus8.nets.toml"),
    };
    std::fs::write(&inputs.verilog, &written.verilog)?;
    std::fs::write(&inputs.nets, &written.nets)?;
    spef::write_file(&inputs.spef, &written.spef, Units::OWN)?;

    // The calculator on inputs already read
    let library = TimingLibrary::read(&inputs.libraries)?;
    let nets = NetsFile::read(&inputs.nets)?;
    let parasitics = spef::read(&inputs.spef)?;
    let exact = Transient::Whole(Counts::CALCULATOR);
    let mut alone = vec![];
    let mut alone_exact = vec![];
    let mut edges = 0;
    for _ in 0..REPEATS {
        for (transient, seconds) in [(Transient::Reduced, &mut alone), (exact, &mut alone_exact)] {
            edges = 0;
            let started = Instant::now();
            for entry in &nets.nets {
                let net = parasitics.net(&entry.name).with_context(|| format!("net {} of the SPEF", entry.name))?;
                for rising in [true, false] {
                    std::hint::black_box(run::net_stage_in(&library, net, entry, rising, transient)?);
                    edges += 1;
                }
            }
            seconds.push(started.elapsed().as_secs_f64());
        }
    }

    // The calculator with its reading of the Liberty, SPEF, netlist and nets file
    let mut whole = vec![];
    let mut whole_exact = vec![];
    let mut results = vec![];
    for _ in 0..REPEATS {
        let started = Instant::now();
        results = run::calculate(&inputs, false)?.1;
        whole.push(started.elapsed().as_secs_f64());
        let started = Instant::now();
        std::hint::black_box(run::calculate_handed(&inputs, false, Handoff::Waveform, exact)?);
        whole_exact.push(started.elapsed().as_secs_f64());
    }

    // ngspice with the kit's cells, one process at a time on an empty cache
    let kit = Kit::from_env()?;
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&kit, &folder, Corner::Tt, &cells)?;
    let setups = prepared.setups()?;
    let decks = speed::bus_decks(&case, &layer, &setups)?;
    if decks.len() != edges {
        bail!("{} kit-cell decks for {edges} net edges", decks.len());
    }
    let osdi = kit.osdi_file()?.to_path_buf();
    let mut kit_cells = vec![];
    for repeat in 0..kit_repeats {
        kit_cells.push(speed::pool_seconds(&decks, &folder.join(format!("ngspice/{repeat}")), &osdi, "ngspice")?);
    }

    // ngspice on the calculator's own network: the same driver model, at the calculator's step count
    let mut linear_decks = vec![];
    let tables = folder.join("tables");
    for result in &results {
        let entry = nets.nets.iter().find(|entry| entry.name == result.net).context("a net of the results")?;
        let caps = run::pin_caps(&library, entry, result.rising)?;
        let net = parasitics.net(&result.net).context("a net of the SPEF")?;
        let pin = format!("{}:{}", entry.driver.instance, entry.driver.to);
        let pins: Vec<(String, f64, f64)> = result.stage.pins.iter().map(|pin| (pin.pin.clone(), pin.first, pin.second)).collect();
        let slowest = result.stage.pins.iter().map(|pin| pin.stage_delay + pin.slew).fold(result.stage.cell_delay + result.stage.driver_slew, f64::max);
        let deck = match &result.stage.source {
            Source::Thevenin(fit) => {
                let stop = fit.driver.ramp + 12.0 * (fit.driver.rd * result.stage.y1) + 2e-9;
                check::network_deck(net, &pin, &caps, &fit.driver, (0.5, 0.1, 0.9), stop, stop / NETWORK_STEPS as f64)?
            }
            Source::Current(_, switched) => {
                let stop = switched.ramp + 5.0 * slowest + 2e-9;
                check::switched_deck(net, &pin, &pins, 0.5, switched, (0.5, 0.1, 0.9), stop, stop / NETWORK_STEPS as f64)?
            }
            Source::Ccsn(fitted) => {
                let when = (!entry.driver.when.is_empty()).then_some(entry.driver.when.as_str());
                let arc = library.arc(&entry.driver.cell, &entry.driver.from, &entry.driver.to, when)?;
                let header = library.header(&entry.driver.cell)?;
                let model = Model::of(arc.ccsn.as_ref().context("a CCS noise model")?, &arc.to_string())?;
                let (input, _) = header.ramp_shape()?.ramp(result.input_slew, model.input_rises(result.rising), header.nominal_voltage)?;
                let th = run::thresholds(header, library.header(&entry.receivers[0].cell)?, result.rising);
                let stop = input.end() + 5.0 * slowest.max(20e-12);
                check::ccsn_deck(net, &pin, &pins, &model, *fitted, &input, &th, header.nominal_voltage, stop, stop / network::NETWORK_STEPS as f64, &tables)?
            }
        };
        let path = folder.join(format!("{}_{}.sp", result.net, if result.rising { "rise" } else { "fall" }));
        std::fs::write(&path, &deck.text)?;
        linear_decks.push((path, deck.measures));
    }
    let mut linear = vec![];
    for _ in 0..SPICE_REPEATS {
        let mut seconds = 0.0;
        for (path, measures) in &linear_decks {
            seconds += speed::batch_seconds("ngspice", path, measures, &folder)?;
        }
        linear.push(seconds);
    }

    // OpenSTA, a fresh process for every repeat
    let files = BusFiles::new(&inputs)?;
    let mut opensta = vec![];
    for calculator in OPENSTA_CALCULATORS {
        let mut seconds = vec![];
        for repeat in 0..REPEATS {
            let log = folder.join(format!("opensta/{calculator}.{repeat}.log"));
            seconds.push(speed::opensta_seconds(Path::new("sta"), &files, calculator, &log)?);
        }
        opensta.push((format!("OpenSTA {calculator}"), speed::least(&seconds)?));
    }

    let mut rows = vec![
        ("calculator".to_string(), speed::least(&alone)?),
        ("calculator with its inputs read".to_string(), speed::least(&whole)?),
        ("calculator on --exact".to_string(), speed::least(&alone_exact)?),
        ("calculator on --exact with its inputs read".to_string(), speed::least(&whole_exact)?),
        ("ngspice with the kit's cells".to_string(), speed::least(&kit_cells)?),
        ("ngspice on the calculator's network and driver".to_string(), speed::least(&linear)?),
    ];
    rows.extend(opensta);
    let table = speed::table(&rows)?;
    print!("{table}");

    let commit = rumble_couple::git::COMMIT_FULL;
    let cores = std::thread::available_parallelism().map(|n| n.get()).context("the count of cores")?;
    let report = format!(
        "# Calculator speed on bus8\n\n\
         Written by `cargo bench --bench delay_bus8` (benches/delay_bus8.rs) at commit {commit}, on a machine of {cores} cores \
         whose load average was {load} when the bench started. Every run is on one core, one after the other. The calculator \
         times the {} nets of tests/cases/bus/bus8.toml at both output edges ({edges} net edges), couplings grounded, and \
         each of the others times the same {edges} net edges.\n\n\
         {table}\n\
         The calculator row is the delay calculation alone, from the Liberty, SPEF and nets file already read. The row below \
         it reads them as well, as `rumble-couple delay` does. The two rows on `--exact` are the same with every network \
         whole at the fixed step, as release 1 ran before the reduced network. Each is the least of {REPEATS} runs, the \
         default and `--exact` taking turns.\n\n\
         ngspice with the kit's cells runs the stage deck of the stage proof (decks/stage.sp) once for every net and edge. The \
         kit cell of the line's driver drives the line's RC ladder, built from the bus description, into the kit cells of its \
         receivers with their side inputs tied. As in the stage proof, each deck's step is a fiftieth of its input ramp, at most \
         1 ps, and its window reaches ten time constants of a 10 kΩ driver into the whole line. The figure is the sum \
         of the wall times of the ngspice processes, each on one thread and with an empty cache, {kit_runs}. \
         ngspice on the calculator's network and driver runs the calculator's own driver model (the CCS \
         noise model as XSPICE table2D sources, the held output's switched current source, or the Thevenin ramp) into the \
         same network at `--exact`'s step count, and shows the ratio of that network solver alone. That row is the \
         least of {SPICE_REPEATS} runs.\n\n\
         Drivers: {drivers}. Networks: {solved}. Over the {edges} net edges the calculator took {steps} time steps and {newton} \
         Newton iterations at the drivers (of the last run of each, the second where the receivers switch their capacitance).\n\n\
         OpenSTA runs sta/time_bus.tcl on the same Liberty and SPEF, in a fresh process for every run, with one thread. Tcl's \
         `clock microseconds` around `sta::find_delays` gives the delay calculation alone, without reading the inputs. \
         This includes building the timing graph and the receivers' own arcs into the output ports, which our calculator \
         does not time. Each row is the least of {REPEATS} runs.\n",
        nets.nets.len(),
        kit_runs = if kit_repeats == 1 {
            "from one run (`cargo bench --bench delay_bus8 -- --least-of-three` takes the least of 3)".to_string()
        } else {
            format!("and it is the least of {kit_repeats} runs")
        },
        drivers = {
            let mut counted: Vec<(String, usize)> = vec![];
            for result in &results {
                match counted.iter_mut().find(|(name, _)| name == result.driver_model) {
                    Some((_, count)) => *count += 1,
                    None => counted.push((result.driver_model.to_string(), 1)),
                }
            }
            counted.iter().map(|(name, count)| format!("{name} at {count}")).collect::<Vec<_>>().join(", ")
        },
        solved = {
            let mut counted: Vec<(&str, usize)> = vec![];
            for result in &results {
                match counted.iter_mut().find(|(kind, _)| *kind == result.solved.kind()) {
                    Some((_, count)) => *count += 1,
                    None => counted.push((result.solved.kind(), 1)),
                }
            }
            counted.iter().map(|(kind, count)| format!("{kind} at {count}")).collect::<Vec<_>>().join(", ")
        },
        steps = results.iter().map(|result| result.stage.steps).sum::<usize>(),
        newton = results.iter().map(|result| result.stage.newton).sum::<usize>(),
    );
    let out = root.join("build/reports");
    std::fs::create_dir_all(&out)?;
    std::fs::write(out.join("delay-speed.md"), report)?;
    Ok(())
}
