//! OpenSTA on an SDF of ours with sta/read_sdf.tcl, and the parts of its log.

use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};
use rumble_couple::dcalc::run::PORT_LOAD;

/// What sta/read_sdf.tcl reads.
pub struct SdfRun {
    pub liberty: Vec<PathBuf>,
    pub verilog: PathBuf,
    pub top: String,
    pub spef: PathBuf,
    pub sdf: PathBuf,
}

/// OpenSTA's log, and the warnings it gave while reading the Liberty, before the netlist.
pub struct SdfLog {
    pub text: String,
    pub liberty_warnings: Vec<String>,
}

/// sta/read_sdf.tcl on `run`. A failed run, an error anywhere, and a warning from the netlist on are errors.
pub fn read_sdf(run: &SdfRun) -> Result<SdfLog> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let libraries: Vec<String> = run.liberty.iter().map(|path| path.display().to_string()).collect();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(root.join("sta/read_sdf.tcl"))
        .env("SDF_LIBERTY", libraries.join(" "))
        .env("SDF_VERILOG", &run.verilog)
        .env("SDF_TOP", &run.top)
        .env("SDF_SPEF", &run.spef)
        .env("SDF_FILE", &run.sdf)
        .env("SDF_PORT_LOAD", format!("{}", PORT_LOAD * 1e15))
        .output()
        .context("sta is not on PATH")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        bail!("sta failed on {}:\n{text}", run.sdf.display());
    }
    if let Some(line) = text.lines().find(|line| line.contains("Error")) {
        bail!("sta on {}: {line}", run.sdf.display());
    }
    let netlist = text.lines().position(|line| line == "== read_verilog").context("the log has no section read_verilog")?;
    if let Some(line) = text.lines().skip(netlist).find(|line| line.contains("Warning")) {
        bail!("sta on {}: {line}", run.sdf.display());
    }
    let liberty_warnings = text.lines().take(netlist).filter(|line| line.contains("Warning")).map(str::to_string).collect();
    Ok(SdfLog { text, liberty_warnings })
}

/// The lines of a section of the log, from its `== title` line to the next.
pub fn section<'a>(log: &'a str, title: &str) -> Result<Vec<&'a str>> {
    let mut lines = log.lines().skip_while(|line| *line != format!("== {title}"));
    if lines.next().is_none() {
        bail!("the log has no section {title}");
    }
    Ok(lines.take_while(|line| !line.starts_with("== ")).collect())
}

#[derive(Debug)]
pub struct Row {
    pub kind: String,
    pub total: usize,
    pub annotated: usize,
    pub not_annotated: usize,
}

/// An arc that report_annotated_delay lists as not annotated.
#[derive(Debug)]
pub struct Unannotated {
    pub kind: String,
    pub from: String,
    pub to: String,
    pub cond: String,
}

pub const ROWS: [&str; 4] = ["cell arcs", "internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs"];

/// The table of report_annotated_delay and its list of arcs not annotated.
pub fn annotation(log: &str) -> Result<(Vec<Row>, Vec<Unannotated>)> {
    let lines = section(log, "report_annotated_delay")?;
    let rules: Vec<usize> = lines.iter().enumerate().filter(|(_, line)| line.starts_with("-----")).map(|(at, _)| at).collect();
    let [first, second, ..] = rules.as_slice() else { bail!("report_annotated_delay has no table:\n{}", lines.join("\n")) };
    let mut rows = vec![];
    for line in &lines[first + 1..*second] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let numbers: Option<Vec<usize>> = words.iter().rev().take(3).rev().map(|word| word.parse().ok()).collect();
        let (Some(numbers), true) = (numbers, words.len() > 3) else { bail!("'{line}' is no row of report_annotated_delay") };
        rows.push(Row { kind: words[..words.len() - 3].join(" "), total: numbers[0], annotated: numbers[1], not_annotated: numbers[2] });
    }
    for kind in ROWS {
        if !rows.iter().any(|row| row.kind == kind) {
            bail!("report_annotated_delay has no row '{kind}'");
        }
    }

    let list = lines.iter().position(|line| line.trim() == "Unannotated Arcs").context("report_annotated_delay has no list of arcs not annotated")?;
    let mut arcs = vec![];
    for line in lines[list + 1..].iter().filter(|line| !line.trim().is_empty()) {
        let (before, after) = line.split_once(" -> ").with_context(|| format!("'{line}' is no arc"))?;
        let mut before: Vec<&str> = before.split_whitespace().collect();
        let from = before.pop().with_context(|| format!("'{line}' has no from pin"))?;
        let mut after = after.split_whitespace();
        let to = after.next().with_context(|| format!("'{line}' has no to pin"))?;
        arcs.push(Unannotated { kind: before.join(" "), from: from.into(), to: to.into(), cond: after.collect::<Vec<_>>().join(" ") });
    }
    Ok((rows, arcs))
}
