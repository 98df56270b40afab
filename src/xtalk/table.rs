//! `rumble-couple coupled`: the coupled-delay rows of a bus into a CSV and a text table.

use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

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
    let _ = writeln!(text, "{}", bus.solved.line());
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

/// The SDF triples of each victim and edge: typ the quiet row, max the largest opposite delay over the counts,
/// min the smallest same delay. The driver pin's crossing at each extreme splits it into IOPATH and
/// INTERCONNECT; where that split would put a part of min above typ (or of max below it), the driver's part
/// moves so that each pin's sum stays its own extreme, or lies beyond it on the safe side.
pub fn sdf_edges(rows: &[Row]) -> Result<Vec<crate::sdf::CoupledEdge>> {
    use crate::sdf::{CoupledEdge, Triple};
    let mut edges = vec![];
    let mut seen: Vec<(&str, bool)> = vec![];
    for row in rows {
        let key = (row.net.as_str(), row.rising);
        if seen.contains(&key) {
            continue;
        }
        seen.push(key);
        let name = format!("net {} {}", row.net, edge(row.rising));
        let of = |mode: Mode| rows.iter().filter(move |other| other.net == row.net && other.rising == row.rising && other.mode == mode);
        let quiet = of(Mode::Quiet).next().and_then(|row| row.point.as_ref()).with_context(|| format!("{name}: no quiet row"))?;
        if let Some(open) = of(Mode::Opposite).find(|row| row.glitch.is_some()) {
            bail!("{name}: no SDF max, because {}", note(open));
        }
        let pick = |mode: Mode, largest: bool| -> Result<&Point> {
            let mut found: Option<&Point> = None;
            for point in of(mode).filter_map(|row| row.point.as_ref()) {
                if found.is_none_or(|best| if largest { point.delay > best.delay } else { point.delay < best.delay }) {
                    found = Some(point);
                }
            }
            found.with_context(|| format!("{name}: no {} row", mode.name()))
        };
        let (least, most) = (pick(Mode::Same, false)?, pick(Mode::Opposite, true)?);
        let at = |point: &Point, pin: &str| point.pins.iter().find(|(known, _)| known == pin).map(|(_, time)| *time).with_context(|| format!("{name}: no figure at {pin}"));
        let mut typ_wires = vec![];
        for (pin, time) in &quiet.pins {
            typ_wires.push((pin.clone(), time - quiet.cell, at(least, pin)?, at(most, pin)?));
        }
        let low = typ_wires.iter().map(|(_, wire, pin_min, _)| pin_min - wire).fold(least.cell, f64::max).min(quiet.cell);
        let high = typ_wires.iter().map(|(_, wire, _, pin_max)| pin_max - wire).fold(most.cell, f64::min).max(quiet.cell);
        let wires = typ_wires
            .into_iter()
            .map(|(pin, wire, pin_min, pin_max)| (pin, Triple { min: (pin_min - low).min(wire), typ: wire, max: (pin_max - high).max(wire) }))
            .collect();
        edges.push(CoupledEdge { net: row.net.clone(), rising: row.rising, cell: Triple { min: low, typ: quiet.cell, max: high }, wires });
    }
    Ok(edges)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(cell: f64, pin: f64) -> Point {
        Point { tau: 0.0, cell, pins: vec![("r:A".into(), pin)], delay: pin, steps: 1 }
    }

    fn row(mode: Mode, count: usize, point: Option<Point>) -> Row {
        Row { net: "n".into(), rising: true, mode, aggressors: vec!["m".into(); count], tau: Some(0.0), point, glitch: None, grounded: 100.0, driver_model: "CCSN", runs: 1 }
    }

    #[test]
    fn the_largest_opposite_and_smallest_same_are_picked_over_the_counts_in_both_orders() {
        let quiet = row(Mode::Quiet, 0, Some(point(20.0, 100.0)));
        let same = [row(Mode::Same, 1, Some(point(15.0, 80.0))), row(Mode::Same, 2, Some(point(14.0, 70.0)))];
        let opposite = [row(Mode::Opposite, 1, Some(point(25.0, 130.0))), row(Mode::Opposite, 2, Some(point(26.0, 150.0)))];
        for reversed in [false, true] {
            let mut rows = vec![quiet.clone()];
            let (mut s, mut o) = (same.to_vec(), opposite.to_vec());
            if reversed {
                s.reverse();
                o.reverse();
            }
            rows.extend(s);
            rows.extend(o);
            let edges = sdf_edges(&rows).unwrap();
            let edge = &edges[0];
            assert_eq!((edge.cell.min, edge.cell.typ, edge.cell.max), (14.0, 20.0, 26.0));
            assert_eq!((edge.wires[0].1.min, edge.wires[0].1.typ, edge.wires[0].1.max), (56.0, 80.0, 124.0));
        }
    }

    #[test]
    fn a_split_out_of_order_moves_the_driver_part_and_keeps_each_sum() {
        // The smallest same delay has a slower driver pin than quiet; the largest opposite a faster one
        let rows = vec![row(Mode::Quiet, 0, Some(point(20.0, 100.0))), row(Mode::Same, 1, Some(point(22.0, 70.0))), row(Mode::Opposite, 1, Some(point(18.0, 150.0)))];
        let edge = &sdf_edges(&rows).unwrap()[0];
        let wire = edge.wires[0].1;
        assert!(edge.cell.min <= edge.cell.typ && edge.cell.typ <= edge.cell.max && wire.min <= wire.typ && wire.typ <= wire.max);
        assert_eq!((edge.cell.min + wire.min, edge.cell.max + wire.max), (70.0, 150.0));
    }

    #[test]
    fn a_glitch_row_or_a_missing_mode_gives_no_triple() {
        let mut open = row(Mode::Opposite, 1, None);
        open.glitch = Some(point(20.0, 900.0));
        let rows = vec![row(Mode::Quiet, 0, Some(point(20.0, 100.0))), row(Mode::Same, 1, Some(point(15.0, 80.0))), open];
        assert!(sdf_edges(&rows).unwrap_err().to_string().contains("no SDF max"));
        assert!(sdf_edges(&rows[..2]).unwrap_err().to_string().contains("no opposite row"));
        assert!(sdf_edges(&rows[1..2]).unwrap_err().to_string().contains("no quiet row"));
    }
}
