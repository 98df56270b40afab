//! OpenSTA reads the SDF of `rumble-couple delay --sdf` with no warning, annotates the arcs, and adds up the SDF values of each path.

use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};
use rumble_couple::liberty::function;
use rumble_couple::verilog::{Netlist, tie_level};

mod common;

use common::sta::{self, SdfRun, Unannotated, annotation, section};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

struct Written {
    name: String,
    folder: PathBuf,
    sdf: PathBuf,
}

/// `rumble-couple bus` and `rumble-couple delay --sdf` on a bus case.
fn delay_with_sdf(case: &Path, build: &Path) -> Result<Written> {
    let name = case.file_stem().and_then(|stem| stem.to_str()).context("a case name")?.to_string();
    let made = Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("bus").arg(case).arg("--build").arg(build).output()?;
    if !made.status.success() {
        bail!("rumble-couple bus {}: {}", case.display(), String::from_utf8_lossy(&made.stderr));
    }
    let folder = build.join("bus").join(&name);
    let sdf = build.join(format!("{name}.sdf"));
    let run = Command::new(env!("CARGO_BIN_EXE_rumble-couple"))
        .arg("delay")
        .arg("--liberty")
        .arg(root().join("liberty/rumble_couple_tt.lib"))
        .arg("--verilog")
        .arg(folder.join(format!("{name}.v")))
        .arg("--spef")
        .arg(folder.join(format!("{name}.spef")))
        .arg("--nets")
        .arg(folder.join(format!("{name}.nets.toml")))
        .arg("--out")
        .arg(build.join(format!("delay-{name}")))
        .arg("--sdf")
        .arg(&sdf)
        .output()?;
    if !run.status.success() {
        bail!("rumble-couple delay --sdf on {name}: {}", String::from_utf8_lossy(&run.stderr));
    }
    Ok(Written { name, folder, sdf })
}

/// sta/read_sdf.tcl on an SDF of the bus. A failed run and any warning or error of OpenSTA are errors.
fn read_sdf(written: &Written, sdf_path: &Path) -> Result<String> {
    let run = SdfRun {
        liberty: vec![root().join("liberty/rumble_couple_tt.lib")],
        verilog: written.folder.join(format!("{}.v", written.name)),
        top: written.name.clone(),
        spef: written.folder.join(format!("{}.spef", written.name)),
        sdf: sdf_path.to_path_buf(),
    };
    let log = sta::read_sdf(&run)?;
    if let Some(line) = log.liberty_warnings.first() {
        bail!("sta on {}: {line}", sdf_path.display());
    }
    Ok(log.text)
}

/// One IOPATH or INTERCONNECT as written, its typ values. An IOPATH's pins are the instance's own.
#[derive(Debug)]
struct Entry {
    instance: String,
    from: String,
    to: String,
    rise: f64,
    fall: f64,
}

#[derive(Debug, Default)]
struct Values {
    iopaths: Vec<Entry>,
    wires: Vec<Entry>,
}

fn typ_values(text: &str) -> Result<(f64, f64)> {
    let mut found = vec![];
    for part in text.split('(').skip(1) {
        let inner = part.split(')').next().unwrap_or_default();
        let fields: Vec<&str> = inner.split(':').collect();
        let [_, typ, _] = fields.as_slice() else { bail!("'{inner}' is no min:typ:max triple") };
        found.push(typ.trim().parse::<f64>().with_context(|| format!("'{typ}' is no number"))?);
    }
    match found.as_slice() {
        [rise, fall] => Ok((*rise, *fall)),
        _ => bail!("'{text}' holds {} triples, not a rise and a fall", found.len()),
    }
}

fn values(text: &str) -> Result<Values> {
    let mut found = Values::default();
    let mut instance = String::new();
    for line in text.lines().map(str::trim) {
        if let Some(name) = line.strip_prefix("(INSTANCE") {
            instance = name.trim_end_matches(')').trim().to_string();
        } else if let Some(rest) = line.strip_prefix("(INTERCONNECT ") {
            let mut words = rest.splitn(3, ' ');
            let (from, to, triples) = (words.next().unwrap_or_default(), words.next().unwrap_or_default(), words.next().unwrap_or_default());
            let (rise, fall) = typ_values(triples.trim_end_matches(')').trim()).with_context(|| format!("'{line}'"))?;
            found.wires.push(Entry { instance: String::new(), from: from.into(), to: to.into(), rise, fall });
        } else if let Some(at) = line.find("(IOPATH ") {
            let mut words = line[at + 8..].splitn(3, ' ');
            let (from, to, triples) = (words.next().unwrap_or_default(), words.next().unwrap_or_default(), words.next().unwrap_or_default());
            let (rise, fall) = typ_values(triples.trim_end_matches(')').trim()).with_context(|| format!("'{line}'"))?;
            found.iopaths.push(Entry { instance: instance.clone(), from: from.into(), to: to.into(), rise, fall });
        }
    }
    Ok(found)
}

#[derive(Debug)]
struct PathSum {
    output: String,
    edge: String,
    arrival: f64,
    sum: f64,
}

/// Each reported path's arrival at its output against the sum of the SDF values along it. The SDF numbers are
/// taken in the Liberty's time unit (ps), the unit the calculator writes and OpenSTA reports in, so an SDF
/// whose TIMESCALE disagrees makes every path miss.
fn path_sums(sdf_text: &str, log: &str) -> Result<Vec<PathSum>> {
    let values = values(sdf_text)?;
    let titles: Vec<&str> = log.lines().filter_map(|line| line.strip_prefix("== path to ")).collect();
    if titles.is_empty() {
        bail!("the log reports no path");
    }
    let mut sums = vec![];
    for title in titles {
        let (output, edge) = title.split_once(' ').with_context(|| format!("'{title}' names no edge"))?;
        let lines = section(log, &format!("path to {title}"))?;

        // Points of the path: edge, pin and OpenSTA's increment
        let start = lines
            .iter()
            .position(|line| line.trim_start().starts_with("Delay") && line.contains("Description"))
            .with_context(|| format!("{title}: no path"))?;
        let mut points = vec![];
        let mut arrival = None;
        for line in &lines[start + 2..] {
            let words: Vec<&str> = line.split_whitespace().collect();
            if line.contains("data arrival time") {
                arrival = Some(words[0].parse::<f64>().with_context(|| format!("'{line}'"))?);
                break;
            }
            match words.as_slice() {
                [_, _, "clock", ..] => {}
                [_, _, _, "input", "external", "delay"] => {}
                [increment, _, mark @ ("^" | "v"), pin, _] => {
                    points.push((*mark == "^", pin.to_string(), increment.parse::<f64>().with_context(|| format!("'{line}'"))?))
                }
                _ => bail!("{title}: '{line}' is no point of a path"),
            }
        }
        let arrival = arrival.with_context(|| format!("{title}: no data arrival time"))?;

        // The SDF value of each step
        let mut sum = 0.0;
        let mut steps = vec![];
        let (mut cells, mut lines_crossed) = (0, 0);
        for pair in points.windows(2) {
            let ((_, from, _), (rising, to, increment)) = (&pair[0], &pair[1]);
            let split = |pin: &str| pin.split_once('/').map(|(instance, pin)| (instance.to_string(), pin.to_string()));
            let value = match (split(from), split(to)) {
                (Some((a, from_pin)), Some((b, to_pin))) if a == b => {
                    let found: Vec<_> = values.iopaths.iter().filter(|path| path.instance == a && path.from == from_pin && path.to == to_pin).collect();
                    let [path] = found.as_slice() else { bail!("{title}: {} IOPATHs of {a} from {from_pin} to {to_pin}", found.len()) };
                    cells += 1;
                    if *rising { path.rise } else { path.fall }
                }
                (from_instance, to_instance) => {
                    let wire = values
                        .wires
                        .iter()
                        .find(|wire| wire.from == *from && wire.to == *to)
                        .with_context(|| format!("{title}: no INTERCONNECT from {from} to {to}"))?;
                    if from_instance.is_some() && to_instance.is_some() {
                        lines_crossed += 1;
                    }
                    if *rising { wire.rise } else { wire.fall }
                }
            };
            sum += value;
            steps.push(format!("{to}: OpenSTA {increment:.4}, SDF {value:.4}"));
        }
        if cells < 2 || lines_crossed < 1 {
            bail!("{title}: the path crosses {cells} cells and {lines_crossed} lines, not a driver, its line and a receiver");
        }
        if (arrival - sum).abs() > 0.001 {
            bail!("{title}: OpenSTA's arrival {arrival:.4} ps against the SDF's sum {sum:.4} ps ({})", steps.join("; "));
        }
        sums.push(PathSum { output: output.into(), edge: edge.into(), arrival, sum });
    }
    Ok(sums)
}

/// Whether an arc cannot switch under the ties of the netlist: its input is tied, or its condition is false.
fn dead(netlist: &Netlist, arc: &Unannotated) -> Result<bool> {
    let (instance, pin) = arc.from.split_once('/').with_context(|| format!("{} is no instance pin", arc.from))?;
    let placed = netlist.instance(instance)?;
    if placed.net(pin).and_then(tie_level).is_some() {
        return Ok(true);
    }
    if arc.cond.is_empty() {
        return Ok(false);
    }
    let condition = function::parse(&arc.cond.replace('~', "!"))?;
    for name in condition.pins() {
        if placed.net(&name).and_then(tie_level).is_none() {
            bail!("{}: the condition {} names {name}, which is not tied", arc.from, arc.cond);
        }
    }
    Ok(!condition.eval(&|name: &str| placed.net(name).and_then(tie_level).unwrap_or(false)))
}

/// What OpenSTA made of a case's SDF. Where `dead_allowed`, arcs that the netlist's ties keep from switching
/// may stay unannotated (the calculator times no figure for them); otherwise every arc must be annotated.
fn reads_back(case: &Path, dead_allowed: bool) -> Result<()> {
    let folder = tempfile::tempdir()?;
    let written = delay_with_sdf(case, folder.path())?;
    let name = &written.name;
    let text = std::fs::read_to_string(&written.sdf)?;
    let log = read_sdf(&written, &written.sdf)?;
    let netlist = Netlist::read(&written.folder.join(format!("{name}.v")))?;
    let written_values = values(&text)?;

    // Annotation counts
    let (rows, unannotated) = annotation(&log)?;
    for row in &rows {
        println!("{name}: {:<30} {:>4} total, {:>4} annotated, {:>4} not annotated", row.kind, row.total, row.annotated, row.not_annotated);
        if row.total == 0 {
            bail!("{name}: report_annotated_delay counts no {}", row.kind);
        }
        if row.kind != "cell arcs" && row.not_annotated > 0 {
            bail!("{name}: {} of {} {} are not annotated", row.not_annotated, row.total, row.kind);
        }
    }
    let cells = rows.iter().find(|row| row.kind == "cell arcs").context("no cell arcs")?;
    if cells.annotated != written_values.iopaths.len() {
        bail!("{name}: OpenSTA annotated {} cell arcs, the SDF holds {} IOPATHs", cells.annotated, written_values.iopaths.len());
    }
    if unannotated.len() != cells.not_annotated {
        bail!("{name}: {} arcs are counted not annotated and {} are listed", cells.not_annotated, unannotated.len());
    }
    if !dead_allowed && cells.not_annotated > 0 {
        bail!("{name}: {} of {} cell arcs are not annotated: {unannotated:?}", cells.not_annotated, cells.total);
    }
    for arc in &unannotated {
        if arc.kind != "delay" || !dead(&netlist, arc)? {
            bail!("{name}: {} {} -> {} {} can switch and is not annotated", arc.kind, arc.from, arc.to, arc.cond);
        }
    }
    println!(
        "{name}: {} IOPATHs and {} INTERCONNECTs read; {} cell arcs dead under the ties",
        written_values.iopaths.len(),
        written_values.wires.len(),
        unannotated.len()
    );

    // Path sums, both edges at every output
    let sums = path_sums(&text, &log)?;
    if sums.len() != 2 * netlist.outputs.len() {
        bail!("{name}: {} paths reported for {} outputs", sums.len(), netlist.outputs.len());
    }
    for path in &sums {
        println!("{name}: {} {}: arrival {:.4} ps, SDF sum {:.4} ps, {:+.4} ps", path.output, path.edge, path.arrival, path.sum, path.arrival - path.sum);
    }
    Ok(())
}

fn bus(name: &str) -> PathBuf {
    root().join(format!("tests/cases/bus/{name}.toml"))
}

#[test]
fn bus2_is_annotated_and_adds_up() {
    reads_back(&bus("bus2"), false).unwrap_or_else(|error| panic!("{error:#}"));
}

#[test]
fn bus5_is_annotated_and_adds_up() {
    reads_back(&bus("bus5"), false).unwrap_or_else(|error| panic!("{error:#}"));
}

// bus8 drives through every cell of the library, so the groups of other side states stay unannotated, each
// checked dead under the netlist's ties
#[test]
fn bus8_is_annotated_but_for_dead_arcs_and_adds_up() {
    reads_back(&bus("bus8"), true).unwrap_or_else(|error| panic!("{error:#}"));
}

#[test]
fn conditional_cells_are_annotated_but_for_dead_arcs_and_add_up() {
    reads_back(&root().join("tests/cases/sdf/mixed8.toml"), true).unwrap_or_else(|error| panic!("{error:#}"));
}

/// A copy of the bus5 SDF with `old` put to `new`.
fn bus5_copy(old: &str, new: &str) -> (tempfile::TempDir, Written, PathBuf) {
    let folder = tempfile::tempdir().unwrap();
    let written = delay_with_sdf(&bus("bus5"), folder.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let text = std::fs::read_to_string(&written.sdf).unwrap();
    assert!(text.contains(old), "{old} is not in {}", written.sdf.display());
    let copy = folder.path().join("bus5.planted.sdf");
    std::fs::write(&copy, text.replacen(old, new, 1)).unwrap();
    (folder, written, copy)
}

#[test]
fn a_timescale_of_1ns_fails_the_path_sums() {
    let (_folder, written, copy) = bus5_copy("(TIMESCALE 1ps)", "(TIMESCALE 1ns)");
    let original = read_sdf(&written, &written.sdf).unwrap_or_else(|error| panic!("{error:#}"));
    path_sums(&std::fs::read_to_string(&written.sdf).unwrap(), &original).unwrap_or_else(|error| panic!("{error:#}"));

    let planted = read_sdf(&written, &copy).unwrap_or_else(|error| panic!("{error:#}"));
    let error = path_sums(&std::fs::read_to_string(&copy).unwrap(), &planted).unwrap_err().to_string();
    assert!(error.contains("OpenSTA's arrival"), "{error}");
}

#[test]
fn a_garbled_value_fails_read_sdf() {
    let (_folder, written, copy) = bus5_copy("(IOPATH A Y (", "(IOPATH A Y (1x");
    let error = format!("{:#}", read_sdf(&written, &copy).unwrap_err());
    assert!(error.contains("Error") && error.contains("syntax error"), "{error}");
}
