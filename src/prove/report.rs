//! The sign-off report: what `signoff run` judged, read from its report.json and models/reference.CORNER.csv,
//! with the characterisation's own figures (time, runs, the interpolation check) from build/lib/CORNER/.
//! Every figure here is read from a file; a missing file, section or column is an error naming it.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde_json::Value;

use super::histogram::{Histogram, median};
use crate::kit::Corner;

/// One error of the reference table: own against the kit's, as a share of the kit's.
#[derive(Debug, Clone, PartialEq)]
pub struct ReferenceError {
    pub cell: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl ReferenceError {
    pub fn pct(&self) -> f64 {
        (self.own_ps - self.kit_ps) / self.kit_ps * 100.0
    }

    /// Whether a share of the kit's value means anything: a slow input into a light load can cross its
    /// threshold after the output does, so the kit's delay there is near zero or negative.
    pub fn relative(&self) -> bool {
        self.kit_ps > 0.0
    }
}

/// Reads signoff's models/reference.CORNER.csv (cell,arc,timing_type,table,index,own_ps,kit_ps).
pub fn read_reference(path: &Path) -> Result<Vec<ReferenceError>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut lines = text.lines();
    let head: Vec<&str> = lines.next().with_context(|| format!("{}: the file is empty", path.display()))?.split(',').collect();
    let column = |name: &str| head.iter().position(|h| *h == name).with_context(|| format!("{}:1: no column {name}", path.display()));
    let (cell, table, own, kit) = (column("cell")?, column("table")?, column("own_ps")?, column("kit_ps")?);
    let mut found = vec![];
    for (at, line) in lines.enumerate() {
        let where_ = format!("{}:{}", path.display(), at + 2);
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != head.len() {
            bail!("{where_}: {} fields where the head has {}", fields.len(), head.len());
        }
        let number = |i: usize| -> Result<f64> {
            let value: f64 = fields[i].trim().parse().with_context(|| format!("{where_}: '{}' is no number", fields[i]))?;
            if !value.is_finite() {
                bail!("{where_}: '{}' is not finite", fields[i]);
            }
            Ok(value)
        };
        let entry = ReferenceError { cell: fields[cell].to_string(), table: fields[table].to_string(), own_ps: number(own)?, kit_ps: number(kit)? };
        if !(entry.kit_ps > 0.0) && entry.table.contains("transition") {
            bail!("{where_}: the kit's slew {} ps is not positive", entry.kit_ps);
        }
        found.push(entry);
    }
    if found.is_empty() {
        bail!("{}: no entries", path.display());
    }
    Ok(found)
}

/// One arcs item of signoff's report with its table and ngspice values.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcError {
    pub item: String,
    pub table_ps: f64,
    pub ngspice_ps: f64,
}

impl ArcError {
    pub fn pct(&self) -> f64 {
        (self.table_ps - self.ngspice_ps) / self.ngspice_ps.abs() * 100.0
    }

    /// The error over signoff's bound for it: max(pct of ngspice's value, ps).
    pub fn ratio(&self, limits: &ArcLimits) -> f64 {
        (self.table_ps - self.ngspice_ps).abs() / (limits.pct / 100.0 * self.ngspice_ps.abs()).max(limits.ps)
    }

    pub fn cell(&self) -> &str {
        self.item.split('/').next().unwrap_or("")
    }
}

/// The arcs check's bound from the locked limits file: within `pct` percent or `ps` picoseconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcLimits {
    pub pct: f64,
    pub ps: f64,
}

impl ArcLimits {
    pub fn read(path: &Path) -> Result<ArcLimits> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        let table: toml::Table = text.parse().with_context(|| format!("{}: not TOML", path.display()))?;
        let number = |key: &str| -> Result<f64> {
            let value = table.get("limits").and_then(|limits| limits.get(key)).with_context(|| format!("{}: no [limits] {key}", path.display()))?;
            value.as_float().or_else(|| value.as_integer().map(|v| v as f64)).with_context(|| format!("{}: [limits] {key} is no number", path.display()))
        };
        Ok(ArcLimits { pct: number("arc_error_pct")?, ps: number("arc_error_ps")? })
    }
}

/// The arcs items that carry `table_ps` and `ngspice_ps`; ngspice's value is the first of its list.
pub fn arc_errors(report: &Value, path: &Path) -> Result<Vec<ArcError>> {
    let items = section(report, &["checks", "arcs", "items"], path)?.as_array().with_context(|| format!("{}: checks.arcs.items is no list", path.display()))?;
    let mut found = vec![];
    for item in items {
        let name = item["name"].as_str().with_context(|| format!("{}: an arcs item has no name", path.display()))?;
        let Some(table) = item.get("table_ps") else { continue };
        let table = table.as_f64().with_context(|| format!("{}: {name}: table_ps is no number", path.display()))?;
        let spice = match &item["ngspice_ps"] {
            Value::Array(values) => values.first().and_then(Value::as_f64),
            other => other.as_f64(),
        }
        .with_context(|| format!("{}: {name}: ngspice_ps is no number", path.display()))?;
        if !(table.is_finite() && spice.is_finite() && spice != 0.0) {
            bail!("{}: {name}: table {table} ps, ngspice {spice} ps", path.display());
        }
        found.push(ArcError { item: name.to_string(), table_ps: table, ngspice_ps: spice });
    }
    Ok(found)
}

/// The largest error against its bound; the first where two are equal.
pub fn worst_arc<'a>(errors: &'a [ArcError], limits: &ArcLimits) -> Option<&'a ArcError> {
    errors.iter().fold(None, |best: Option<&ArcError>, e| match best {
        Some(b) if b.ratio(limits) >= e.ratio(limits) => Some(b),
        _ => Some(e),
    })
}

fn section<'a>(value: &'a Value, keys: &[&str], path: &Path) -> Result<&'a Value> {
    let mut at = value;
    for key in keys {
        at = at.get(key).with_context(|| format!("{}: no section {}", path.display(), keys.join(".")))?;
    }
    Ok(at)
}

fn read_json(path: &Path) -> Result<Value> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: not JSON", path.display()))
}

/// The locked limits file, from the project's root.
const LIMITS: &str = "signoff/rumble_couple.limits.toml";

/// The characterisation of the six cells from an empty cache on 8 cores: minutes of wall time and core-minutes
/// (architecture §12).
const BUDGET_MINUTES: f64 = 8.0;
const BUDGET_CORE_MINUTES: f64 = 50.0;

/// The steps of tests/run that architecture §12 budgets, with their minutes on 8 cores. The build and the tests
/// share one row, the two benches another, and the sign-off holds the stage, path and both coupled proofs (3, 3
/// and 6) with the CCS noise and energy proofs, its own checks and fault runs (8).
pub const STEP_BUDGETS: [(&str, &[&str], f64); 6] = [
    ("clean build and `cargo test` (release profile)", &["build", "cargo-test"], 5.0),
    ("characterisation, empty cache", &["characterise"], 8.0),
    ("the same with the cache", &["characterise-cached"], 1.0),
    ("benches of the calculator", &["delay-bench", "coupled-bench"], 3.0),
    ("`signoff run`: its checks, the six proofs and the fault runs", &["signoff"], 20.0),
    ("tests/run in all", &["tests/run"], 40.0),
];

/// Seconds by step from build/steps.tsv, which tests/run writes: a head line, then `name<TAB>seconds`.
pub fn read_steps(path: &Path) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}, which tests/run writes", path.display()))?;
    let mut lines = text.lines().enumerate();
    if lines.next().map(|(_, head)| head) != Some("step\tseconds") {
        bail!("{}:1: the head is not 'step<TAB>seconds'", path.display());
    }
    let mut steps = vec![];
    for (index, line) in lines {
        let fields: Vec<&str> = line.split('\t').collect();
        let seconds = match fields.as_slice() {
            [_, seconds] => seconds.parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0),
            _ => None,
        };
        let Some(seconds) = seconds else { bail!("{}:{}: '{line}' is not a step and its seconds", path.display(), index + 1) };
        steps.push((fields[0].to_string(), seconds));
    }
    Ok(steps)
}

/// The budget table: each row's measured minutes beside its budget. A step the table needs and the file lacks
/// is an error.
pub fn budget_table(steps: &[(String, f64)], path: &Path) -> Result<String> {
    let mut md = String::from("| step | measured min | budget min | within |\n| --- | ---: | ---: | --- |\n");
    for (what, names, budget) in STEP_BUDGETS {
        let mut seconds = 0.0;
        for name in names {
            let found: Vec<f64> = steps.iter().filter(|(step, _)| step == name).map(|(_, value)| *value).collect();
            match found.as_slice() {
                [value] => seconds += value,
                [] => bail!("{}: no step '{name}'", path.display()),
                _ => bail!("{}: the step '{name}' is given {} times", path.display(), found.len()),
            }
        }
        let minutes = seconds / 60.0;
        writeln!(md, "| {what} | {minutes:.1} | {budget:.0} | {} |", if minutes <= budget { "yes" } else { "no" })?;
    }
    Ok(md)
}

/// Each coupled proof's decks and core-seconds against architecture §12 (at most 200 decks and 900 core-seconds
/// each), from the `name = number` lines its bench printed.
pub const COUPLED_DECKS: f64 = 200.0;
pub const COUPLED_CORE_SECONDS: f64 = 900.0;

/// The table of the coupled proofs, each given by its name, its log's path and text. A figure the table needs
/// and the log lacks, or one that is no number, is an error naming the log.
pub fn coupled_budget(proofs: &[(&str, &Path, &str)]) -> Result<String> {
    let mut md = String::from("| proof | decks | processor s | core-s of wall | within §12 |\n| --- | ---: | ---: | ---: | --- |\n");
    let (mut decks_sum, mut cpu_sum, mut core_sum) = (0.0, 0.0, 0.0);
    for (name, path, text) in proofs {
        let figure = |key: &str| -> Result<f64> {
            let found: Vec<&str> = text.lines().filter_map(|line| line.strip_prefix(key).and_then(|rest| rest.strip_prefix(" = "))).collect();
            match found.as_slice() {
                [value] => value.trim().parse::<f64>().with_context(|| format!("{}: {key} = {} is no number", path.display(), value.trim())),
                [] => bail!("{}: no figure {key}", path.display()),
                _ => bail!("{}: the figure {key} is printed {} times", path.display(), found.len()),
            }
        };
        let (decks, cpu, core) = (figure("decks")?, figure("cpu_seconds")?, figure("core_seconds")?);
        let within = decks <= COUPLED_DECKS && cpu <= COUPLED_CORE_SECONDS;
        writeln!(md, "| {name} | {decks:.0} | {cpu:.1} | {core:.1} | {} |", if within { "yes" } else { "no" })?;
        decks_sum += decks;
        cpu_sum += cpu;
        core_sum += core;
    }
    let count = proofs.len() as f64;
    let within = decks_sum <= COUPLED_DECKS * count && cpu_sum <= COUPLED_CORE_SECONDS * count;
    writeln!(md, "| together | {decks_sum:.0} | {cpu_sum:.1} | {core_sum:.1} | {} |", if within { "yes" } else { "no" })?;
    Ok(md)
}

/// Writes OUT/signoff-CORNER.md and the reference-error histogram as text and SVG.
pub fn write(build: &Path, corner: Corner, out: &Path) -> Result<()> {
    let c = corner.name();
    let report_path = build.join("signoff/rumble_couple/report.json");
    let report = read_json(&report_path)?;
    let reference_path = build.join(format!("signoff/rumble_couple/models/reference.{c}.csv"));
    let reference = read_reference(&reference_path)?;
    let lib_folder = build.join("lib").join(c);
    let empty = read_json(&lib_folder.join("characterise.empty-cache.json"))?;
    let last = read_json(&lib_folder.join("characterise.json"))?;

    let verdict = section(&report, &["verdict"], &report_path)?.as_str().with_context(|| format!("{}: verdict is no text", report_path.display()))?;
    let version = report["version"].as_str().unwrap_or("unknown");
    let commit = crate::git::COMMIT_FULL;

    let mut md = String::new();
    writeln!(md, "# Sign-off of the {c} Liberty\n")?;
    writeln!(md, "Written by `rumble-couple report` (src/prove/report.rs) from build/signoff/rumble_couple/report.json and")?;
    writeln!(md, "models/reference.{c}.csv of `signoff run signoff/rumble_couple.toml` (signoff {version}), and from")?;
    writeln!(md, "build/lib/{c}/characterise*.json of `rumble-couple characterise`.\n")?;
    writeln!(md, "- commit: {commit}")?;
    writeln!(md, "- verdict: SIGNOFF {verdict}\n")?;

    writeln!(md, "| check | status | items | passed | open | failed |")?;
    writeln!(md, "| --- | --- | --- | --- | --- | --- |")?;
    let checks = section(&report, &["checks"], &report_path)?.as_object().with_context(|| format!("{}: checks is no table", report_path.display()))?;
    let mut open_items = vec![];
    for (name, check) in checks {
        let status = check["status"].as_str().with_context(|| format!("{}: checks.{name}.status is no text", report_path.display()))?;
        let items = check["items"].as_array().with_context(|| format!("{}: checks.{name}.items is no list", report_path.display()))?;
        let count = |s: &str| items.iter().filter(|i| i["status"].as_str() == Some(s)).count();
        writeln!(md, "| {name} | {status} | {} | {} | {} | {} |", items.len(), count("pass"), count("open"), count("fail"))?;
        for item in items.iter().filter(|i| i["status"].as_str() != Some("pass")) {
            open_items.push(format!("{name}: {} ({})", item["name"].as_str().unwrap_or("?"), item["status"].as_str().unwrap_or("?")));
        }
    }
    writeln!(md)?;
    if !open_items.is_empty() {
        writeln!(md, "Items not passed (the verdict above says whether each stands on signoff/pending):\n")?;
        for line in &open_items {
            writeln!(md, "- {line}")?;
        }
        writeln!(md)?;
    }

    let arcs = arc_errors(&report, &report_path)?;
    let limits = ArcLimits::read(Path::new(LIMITS))?;
    let median_key = format!("kit_median_error_{c}_plain_pct");
    let kit_median = section(&report, &["figures", &median_key], &report_path)?.as_f64().with_context(|| format!("{}: figures.{median_key} is no number", report_path.display()))?;
    let worst = worst_arc(&arcs, &limits).with_context(|| format!("{}: no arcs item has table_ps and ngspice_ps", report_path.display()))?;
    writeln!(md, "## Accuracy\n")?;
    writeln!(
        md,
        "- worst arcs error (table against signoff's ngspice run): {:.2} of the bound max({} %, {} ps), {:.2} ps against {:.2} ps ({:+.2} %), {}",
        worst.ratio(&limits),
        limits.pct,
        limits.ps,
        worst.table_ps,
        worst.ngspice_ps,
        worst.pct(),
        worst.item
    )?;
    writeln!(md, "- reference median (signoff's figure {median_key}): {kit_median:.2} % over {} entries\n", reference.len())?;
    writeln!(md, "| cell | arcs items | worst arcs error | reference entries | median abs. reference error | own-kit mean |")?;
    writeln!(md, "| --- | --- | --- | --- | --- | --- |")?;
    let mut cells: BTreeMap<&str, ()> = BTreeMap::new();
    for e in &reference {
        cells.insert(&e.cell, ());
    }
    for a in &arcs {
        cells.insert(a.cell(), ());
    }
    for cell in cells.keys() {
        let own_arcs: Vec<ArcError> = arcs.iter().filter(|a| a.cell() == *cell).cloned().collect();
        let own_ref: Vec<f64> = reference.iter().filter(|e| e.cell == *cell && e.relative()).map(ReferenceError::pct).collect();
        let worst = worst_arc(&own_arcs, &limits)
            .map(|w| format!("{:.2} of the bound, {:+.2} ps ({})", w.ratio(&limits), w.table_ps - w.ngspice_ps, w.item.splitn(3, '/').nth(2).unwrap_or("")))
            .unwrap_or("none".into());
        let (med, mean) = if own_ref.is_empty() {
            ("none".to_string(), "none".to_string())
        } else {
            let abs: Vec<f64> = own_ref.iter().map(|v| v.abs()).collect();
            (format!("{:.2} %", median(&abs)?), format!("{:+.2} %", own_ref.iter().sum::<f64>() / own_ref.len() as f64))
        };
        writeln!(md, "| {cell} | {} | {worst} | {} | {med} | {mean} |", own_arcs.len(), own_ref.len())?;
    }
    writeln!(md)?;

    let signed: Vec<f64> = reference.iter().filter(|e| e.relative()).map(ReferenceError::pct).collect();
    let apart: Vec<&ReferenceError> = reference.iter().filter(|e| !e.relative()).collect();
    if !apart.is_empty() {
        let widest = apart.iter().map(|e| (e.own_ps - e.kit_ps).abs()).fold(0.0, f64::max);
        writeln!(
            md,
            "The kit's delay is zero or negative at {} entries (slow inputs into light loads, where the input crosses its threshold after the output). They are left out of the relative figures below; own and kit differ there by at most {widest:.2} ps.\n",
            apart.len()
        )?;
    }
    let histogram = Histogram::new(&signed, -10.0, 10.0, 1.0)?;
    let title = format!("own {c} tables against the kit's: (own - kit) / kit, {} entries", signed.len());
    std::fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    let stem = format!("reference-errors-{c}");
    let mut text = format!("# {title}\n# written by rumble-couple report from {}\n", reference_path.display());
    text.push_str(&histogram.text("%"));
    std::fs::write(out.join(format!("{stem}.txt")), text)?;
    std::fs::write(out.join(format!("{stem}.svg")), histogram.svg(&title, "%"))?;
    writeln!(md, "Histogram of the signed reference errors: {stem}.txt and {stem}.svg.\n")?;
    writeln!(md, "```\n{}```\n", histogram.text("%"))?;

    writeln!(md, "## Characterisation\n")?;
    let figure = |value: &Value, key: &str, file: &str| -> Result<String> {
        let v = value.get(key).with_context(|| format!("build/lib/{c}/{file}: no {key}"))?;
        Ok(match v {
            Value::String(s) => s.clone(),
            other => other.to_string(),
        })
    };
    let e = "characterise.empty-cache.json";
    writeln!(
        md,
        "- from an empty cache: {} decks, {} ngspice runs, {} core-seconds in ngspice, {} s on {} workers ({} cores)",
        figure(&empty, "decks", e)?,
        figure(&empty, "runs", e)?,
        figure(&empty, "core_seconds", e)?,
        figure(&empty, "seconds", e)?,
        figure(&empty, "jobs", e)?,
        figure(&empty, "cores", e)?
    )?;
    let core_seconds: f64 = figure(&empty, "core_seconds", e)?.parse().with_context(|| format!("build/lib/{c}/{e}: core_seconds is no number"))?;
    let seconds: f64 = figure(&empty, "seconds", e)?.parse().with_context(|| format!("build/lib/{c}/{e}: seconds is no number"))?;
    writeln!(
        md,
        "- against architecture §12: {:.1} min of wall time ({BUDGET_MINUTES} allowed) and {:.1} core-minutes of ngspice ({BUDGET_CORE_MINUTES} allowed)",
        seconds / 60.0,
        core_seconds / 60.0
    )?;
    let l = "characterise.json";
    writeln!(
        md,
        "- the latest run: {} decks, {} ngspice runs, {} from the cache, {} recomputed, {} s\n",
        figure(&last, "decks", l)?,
        figure(&last, "runs", l)?,
        figure(&last, "hits", l)?,
        figure(&last, "recomputed", l)?,
        figure(&last, "seconds", l)?
    )?;
    writeln!(md, "| stage (empty cache) | decks | ngspice runs | core-seconds |")?;
    writeln!(md, "| --- | --- | --- | --- |")?;
    let stages = empty.get("stages").and_then(Value::as_array).with_context(|| format!("build/lib/{c}/{e}: no stages"))?;
    for stage in stages {
        writeln!(md, "| {} | {} | {} | {} |", figure(stage, "name", e)?, figure(stage, "decks", e)?, figure(stage, "runs", e)?, figure(stage, "core_seconds", e)?)?;
    }
    writeln!(md)?;
    writeln!(md, "| cell | slew points | loads | load points |")?;
    writeln!(md, "| --- | --- | --- | --- |")?;
    let grids = last.get("grids").and_then(Value::as_object).with_context(|| format!("build/lib/{c}/{l}: no grids"))?;
    for (cell, grid) in grids {
        writeln!(md, "| {cell} | {} | {} to {} fF | {} |", figure(grid, "slews", l)?, figure(grid, "load_least_ff", l)?, figure(grid, "load_most_ff", l)?, figure(grid, "loads", l)?)?;
    }
    writeln!(md)?;
    writeln!(
        md,
        "- between the grid points (design review R12, R17; bound max(1 % of ngspice, 0.05 ps)): {} middles in the first round, {} checks in all, {} points added; worst of the first round: {}",
        figure(&last, "between_first_round", l)?,
        figure(&last, "between_checks", l)?,
        figure(&last, "between_added_points", l)?,
        figure(&last, "between_worst_first_round", l)?
    )?;
    let missed = last.get("missed").and_then(Value::as_array).with_context(|| format!("build/lib/{c}/{l}: no missed"))?;
    if missed.is_empty() {
        writeln!(md, "- arcs left out of the library: none")?;
    } else {
        for line in missed {
            writeln!(md, "- left out of the library: {}", line.as_str().unwrap_or("?"))?;
        }
    }
    writeln!(md, "- timestep (design review R18): each corner again at a 0.05 ps step, worst {} % (limit 0.2 %)\n", figure(&last, "reference_worst_pct", l)?)?;
    let timestep_path = lib_folder.join("timestep.csv");
    let timestep = std::fs::read_to_string(&timestep_path).with_context(|| format!("cannot read {}", timestep_path.display()))?;
    let mut rows = timestep.lines();
    let head = rows.next().with_context(|| format!("{}: empty", timestep_path.display()))?;
    let columns = head.split(',').count();
    writeln!(md, "| {} |", head.replace(',', " | "))?;
    writeln!(md, "|{}", " --- |".repeat(columns))?;
    for (at, row) in rows.enumerate() {
        if row.split(',').count() != columns {
            bail!("{}:{}: {} fields where the head has {columns}", timestep_path.display(), at + 2, row.split(',').count());
        }
        writeln!(md, "| {} |", row.replace(',', " | "))?;
    }
    writeln!(md, "\n## Budget\n")?;
    let steps_path = build.join("steps.tsv");
    writeln!(md, "Each step's wall time in this run of tests/run (build/steps.tsv) against its budget in architecture §12, on {} cores.\n", std::thread::available_parallelism().map_or(0, |cores| cores.get()))?;
    md.push_str(&budget_table(&read_steps(&steps_path)?, &steps_path)?);
    let logs = build.join("signoff/rumble_couple/spec");
    let proofs = [("coupled-delay", logs.join(format!("coupled/{c}/command.log"))), ("glitch", logs.join(format!("glitch/{c}/command.log")))];
    let proofs = proofs.iter().map(|(name, path)| Ok((*name, path.as_path(), std::fs::read_to_string(path).with_context(|| format!("cannot read {}, the bench's log", path.display()))?))).collect::<Result<Vec<_>>>()?;
    writeln!(md, "\nThe coupled proofs in this sign-off (each bench's printed figures; a deck the cache served costs nothing):\n")?;
    md.push_str(&coupled_budget(&proofs.iter().map(|(name, path, text)| (*name, *path, text.as_str())).collect::<Vec<_>>())?);
    std::fs::write(out.join(format!("signoff-{c}.md")), md)?;
    println!("{}: SIGNOFF {verdict}; worst arcs {:.2} of the bound; reference median {kit_median:.2} %", out.join(format!("signoff-{c}.md")).display(), worst.ratio(&limits));
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn arc(item: &str, table: f64, spice: f64) -> ArcError {
        ArcError { item: item.into(), table_ps: table, ngspice_ps: spice }
    }

    const LIMITS_5_2: ArcLimits = ArcLimits { pct: 5.0, ps: 2.0 };

    #[test]
    fn steps_add_up_by_row_and_a_row_just_over_its_budget_says_so() {
        let mut steps: Vec<(String, f64)> = ["build", "cargo-test", "characterise", "characterise-cached", "delay-bench", "coupled-bench", "signoff", "tests/run"].iter().map(|name| (name.to_string(), 30.0)).collect();
        steps[2].1 = 8.0 * 60.0 + 1.0;
        let table = budget_table(&steps, Path::new("steps.tsv")).unwrap();
        assert!(table.contains("| clean build and `cargo test` (release profile) | 1.0 | 5 | yes |"), "{table}");
        assert!(table.contains("| characterisation, empty cache | 8.0 | 8 | no |"), "{table}");
        steps[2].1 = 8.0 * 60.0;
        assert!(budget_table(&steps, Path::new("steps.tsv")).unwrap().contains("| characterisation, empty cache | 8.0 | 8 | yes |"));
        steps.pop();
        assert!(budget_table(&steps, Path::new("steps.tsv")).unwrap_err().to_string().contains("no step 'tests/run'"));
    }

    #[test]
    fn the_coupled_proofs_add_up_and_one_just_past_its_budget_says_so() {
        let delay = "rows = 34\ndecks = 178\ncpu_seconds = 607.5\ncore_seconds = 611.3\n";
        let glitch = "decks = 54\ncpu_seconds = 900.1\ncore_seconds = 880.0\nglitch_error_mv = 7.24\n";
        let table = coupled_budget(&[("coupled-delay", Path::new("c.log"), delay), ("glitch", Path::new("g.log"), glitch)]).unwrap();
        assert!(table.contains("| coupled-delay | 178 | 607.5 | 611.3 | yes |"), "{table}");
        assert!(table.contains("| glitch | 54 | 900.1 | 880.0 | no |"), "{table}");
        assert!(table.contains("| together | 232 | 1507.6 | 1491.3 | yes |"), "{table}");
        let at_limit = "decks = 200\ncpu_seconds = 900\ncore_seconds = 950\n";
        assert!(coupled_budget(&[("glitch", Path::new("g.log"), at_limit)]).unwrap().contains("| glitch | 200 | 900.0 | 950.0 | yes |"));
        let over = "decks = 201\ncpu_seconds = 10\ncore_seconds = 10\n";
        assert!(coupled_budget(&[("glitch", Path::new("g.log"), over)]).unwrap().contains("| glitch | 201 | 10.0 | 10.0 | no |"));
    }

    #[test]
    fn a_coupled_proofs_log_without_a_figure_or_with_a_garbled_one_fails_naming_it() {
        let missing = coupled_budget(&[("glitch", Path::new("spec/glitch/tt/command.log"), "decks = 54\ncore_seconds = 1\n")]).unwrap_err().to_string();
        assert!(missing.contains("spec/glitch/tt/command.log") && missing.contains("cpu_seconds"), "{missing}");
        let garbled = coupled_budget(&[("glitch", Path::new("g.log"), "decks = many\ncpu_seconds = 1\ncore_seconds = 1\n")]).unwrap_err().to_string();
        assert!(garbled.contains("g.log") && garbled.contains("many"), "{garbled}");
        let twice = coupled_budget(&[("glitch", Path::new("g.log"), "decks = 1\ndecks = 2\ncpu_seconds = 1\ncore_seconds = 1\n")]).unwrap_err().to_string();
        assert!(twice.contains("2 times"), "{twice}");
    }

    #[test]
    fn a_garbled_steps_file_fails_naming_its_line() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("steps.tsv");
        std::fs::write(&path, "step\tseconds\nbuild\t12\ncargo-test\tlong\n").unwrap();
        assert!(read_steps(&path).unwrap_err().to_string().contains("steps.tsv:3"));
        std::fs::write(&path, "build\t12\n").unwrap();
        assert!(read_steps(&path).unwrap_err().to_string().contains("steps.tsv:1"));
        assert!(read_steps(&folder.path().join("none.tsv")).is_err());
        std::fs::write(&path, "step\tseconds\nbuild\t12\n").unwrap();
        assert_eq!(read_steps(&path).unwrap(), vec![("build".to_string(), 12.0)]);
    }

    #[test]
    fn the_worst_arc_is_the_largest_against_its_bound_in_either_order() {
        // 3 ps off 100 ps is 0.6 of 5 ps; 1.5 ps off 10 ps is 0.75 of 2 ps, though the smaller share by far.
        let a = arc("a", 103.0, 100.0);
        let b = arc("b", 8.5, 10.0);
        assert!((a.ratio(&LIMITS_5_2) - 0.6).abs() < 1e-12 && (b.ratio(&LIMITS_5_2) - 0.75).abs() < 1e-12);
        assert_eq!(worst_arc(&[a.clone(), b.clone()], &LIMITS_5_2).unwrap().item, "b");
        assert_eq!(worst_arc(&[b, a], &LIMITS_5_2).unwrap().item, "b");
        assert!(worst_arc(&[], &LIMITS_5_2).is_none());
        // Just past the bound: 5.1 ps off 100 ps.
        assert!(arc("c", 105.1, 100.0).ratio(&LIMITS_5_2) > 1.0);
        // A negative delay keeps the sign of the error.
        let negative = arc("d", -3.057, -3.176);
        assert!(negative.pct() > 0.0 && negative.ratio(&LIMITS_5_2) < 0.1);
    }

    #[test]
    fn the_limits_come_from_the_locked_file_and_a_missing_key_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("limits.toml");
        std::fs::write(&path, "kind = \"models\"\n[limits]\narc_error_pct = 5\narc_error_ps = 2\n").unwrap();
        assert_eq!(ArcLimits::read(&path).unwrap(), LIMITS_5_2);
        std::fs::write(&path, "[limits]\narc_error_pct = 5\n").unwrap();
        assert!(format!("{:#}", ArcLimits::read(&path).unwrap_err()).contains("arc_error_ps"));
    }

    #[test]
    fn a_reference_error_is_own_less_kit_over_kit() {
        // 11 ps against the kit's 10 ps is +10 %; 9 ps is -10 %.
        let e = ReferenceError { cell: "c".into(), table: "cell_rise".into(), own_ps: 11.0, kit_ps: 10.0 };
        assert!((e.pct() - 10.0).abs() < 1e-12);
        let e = ReferenceError { own_ps: 9.0, ..e };
        assert!((e.pct() + 10.0).abs() < 1e-12);
        assert!(e.relative() && !ReferenceError { kit_ps: -0.3, ..e.clone() }.relative());
    }

    #[test]
    fn a_garbled_reference_file_fails_naming_file_and_line() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("reference.tt.csv");
        std::fs::write(&path, "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_rise,0 0,1.5,1.4\nc,A-Y,combinational,cell_rise,0 1,x,1.4\n").unwrap();
        let error = format!("{:#}", read_reference(&path).unwrap_err());
        assert!(error.contains("reference.tt.csv:3") && error.contains("'x'"), "{error}");
        std::fs::write(&path, "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,cell_fall,12 2,3.8,-0.28\n").unwrap();
        assert!(!read_reference(&path).unwrap()[0].relative());
        std::fs::write(&path, "cell,arc,timing_type,table,index,own_ps,kit_ps\nc,A-Y,combinational,fall_transition,12 2,3.8,-0.28\n").unwrap();
        assert!(format!("{:#}", read_reference(&path).unwrap_err()).contains("reference.tt.csv:2"));
        std::fs::write(&path, "cell,arc,table,own_ps\n").unwrap();
        assert!(format!("{:#}", read_reference(&path).unwrap_err()).contains("no column kit_ps"));
        assert!(read_reference(&dir.path().join("none.csv")).is_err());
    }

    #[test]
    fn arcs_items_without_figures_are_passed_over_and_a_bad_figure_fails() {
        let path = Path::new("report.json");
        let report: Value = serde_json::from_str(
            r#"{"checks": {"arcs": {"items": [
                {"name": "X/tt/leakage/A", "status": "pass"},
                {"name": "X/tt/delay/A-Y/rise", "status": "pass", "table_ps": 10.5, "ngspice_ps": [10.0, 10.0]}]}}}"#,
        )
        .unwrap();
        let found = arc_errors(&report, path).unwrap();
        assert_eq!(found.len(), 1);
        assert!((found[0].pct() - 5.0).abs() < 1e-12 && found[0].cell() == "X");
        let bad: Value = serde_json::from_str(r#"{"checks": {"arcs": {"items": [{"name": "X", "table_ps": 1.0, "ngspice_ps": "y"}]}}}"#).unwrap();
        assert!(arc_errors(&bad, path).is_err());
        let bad: Value = serde_json::from_str(r#"{"checks": {"arcs": {"items": [{"name": "X", "table_ps": 1.0, "ngspice_ps": [0.0]}]}}}"#).unwrap();
        assert!(arc_errors(&bad, path).is_err());
        let none: Value = serde_json::from_str(r#"{"checks": {}}"#).unwrap();
        assert!(format!("{:#}", arc_errors(&none, path).unwrap_err()).contains("no section checks.arcs.items"));
    }
}
