//! `rumble-couple coupled`: the coupled-delay rows of a bus into a CSV and a text table.

use std::fmt::Write as _;

use anyhow::{Result, bail};

use super::Mode;
use super::delay::{Bus, Point, Row, row};
use crate::dcalc::Source;

/// Every row of the victims and counts asked for: quiet, then same and opposite at each count, both edges.
pub fn rows(bus: &Bus, victims: &[usize], counts: &[usize], progress: bool) -> Result<Vec<Row>> {
    let lines = bus.lines.len();
    if let Some(count) = counts.iter().find(|count| **count == 0 || **count >= lines) {
        bail!("an aggressor count of {count} on a bus of {lines} lines");
    }
    let total = victims.len() * 2 * (1 + 2 * counts.len());
    let mut rows = vec![];
    for victim in victims {
        for rises in [true, false] {
            rows.push(row(bus, *victim, rises, Mode::Quiet, 0)?);
            for count in counts {
                for mode in [Mode::Same, Mode::Opposite] {
                    rows.push(row(bus, *victim, rises, mode, *count)?);
                    if progress {
                        eprint!("\rrumble-couple coupled: {}/{total} rows", rows.len());
                    }
                }
            }
        }
    }
    if progress {
        eprintln!();
    }
    Ok(rows)
}

fn ps(value: f64) -> String {
    format!("{:.3}", value * 1e12)
}

pub const CSV_HEAD: &str = "net,edge,mode,count,aggressors,tau_ps,delay_ps,grounded_ps,delta_ps,cell_delay_ps,latest_pin,driver_model,transients,note";

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

fn latest(point: &Point) -> &str {
    point.pins.iter().find(|(_, time)| *time == point.delay).map_or("", |(pin, _)| pin.as_str())
}

/// Why a row has no delay.
pub fn note(row: &Row) -> String {
    match &row.glitch {
        Some(late) => format!("the aggressors switching {:.1} ps after the settled victim take {} back across its threshold at {:.1} ps: no bounded delay", late.tau * 1e12, latest(late), late.delay * 1e12),
        None => String::new(),
    }
}

pub fn csv(rows: &[Row]) -> String {
    let mut text = format!("{CSV_HEAD}\n");
    for row in rows {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{},{},{},{},{},{}",
            row.net,
            edge(row.rising),
            row.mode.name(),
            row.aggressors.len(),
            row.aggressors.join(" "),
            row.tau.map(ps).unwrap_or_default(),
            row.delay().map(ps).unwrap_or_default(),
            ps(row.grounded),
            row.delta().map(ps).unwrap_or_default(),
            row.point.as_ref().map(|point| ps(point.cell)).unwrap_or_default(),
            row.point.as_ref().map(latest).unwrap_or_default(),
            row.driver_model,
            row.runs,
            note(row)
        );
    }
    text
}

/// The text table, headed by what drove each line.
pub fn text(bus: &Bus, rows: &[Row], title: &str) -> String {
    let mut text = format!("{title}\n");
    let mut drivers = vec![];
    for line in &bus.lines {
        let models: Vec<&str> = line.grounded.iter().map(|result| result.driver_model).collect();
        let model = if models[0] == models[1] { models[0].to_string() } else { format!("{} falling, {} rising", models[0], models[1]) };
        drivers.push(format!("{} {}", line.entry.name, model));
    }
    let _ = writeln!(text, "drivers (the arc's CCS noise model, else the held output's current source, else the Thevenin fit): {}", drivers.join(", "));
    let fallbacks = bus.lines.iter().filter(|line| line.grounded.iter().any(|result| !matches!(result.stage.source, Source::Ccsn(_)))).count();
    let _ = writeln!(text, "{fallbacks} of {} lines are driven by a fallback on one edge or both", bus.lines.len());
    let transients: usize = rows.iter().map(|row| row.runs).sum();
    let _ = writeln!(text, "{transients} coupled transients");
    let _ = writeln!(text, "\n{:<8} {:<4} {:<8} {:>5} {:>9} {:>9} {:>9} {:>9} {:<14}", "net", "edge", "mode", "count", "tau ps", "delay ps", "Δd ps", "cell ps", "driver");
    for row in rows {
        let _ = writeln!(
            text,
            "{:<8} {:<4} {:<8} {:>5} {:>9} {:>9} {:>9} {:>9} {:<14}",
            row.net,
            edge(row.rising),
            row.mode.name(),
            row.aggressors.len(),
            row.tau.map(ps).unwrap_or_else(|| "-".into()),
            row.delay().map(ps).unwrap_or_else(|| "-".into()),
            row.delta().map(ps).unwrap_or_else(|| "-".into()),
            row.point.as_ref().map(|point| ps(point.cell)).unwrap_or_else(|| "-".into()),
            row.driver_model
        );
    }
    let unbounded: Vec<String> = rows.iter().filter(|row| row.glitch.is_some()).map(|row| format!("{} {} {} {}: {}", row.net, edge(row.rising), row.mode.name(), row.aggressors.len(), note(row))).collect();
    if !unbounded.is_empty() {
        let _ = writeln!(text, "\nrows with no bounded delay (a noise failure for the glitch screen):\n{}", unbounded.join("\n"));
    }
    text
}
