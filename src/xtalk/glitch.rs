//! Glitch on a held victim line: both polarities, its nearest aggressors aligned at its worst receiver pin.

use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use super::delay::{Bus, Check, first_time};
use super::search::{self, Extreme, Plan};
use crate::dcalc::Source;

/// The search of one aggressor's offset: a grid over its window, widened where the peak lies at an end, then
/// bisection. An end must beat the inner points by 0.1 mV to count as the peak, so that a far aggressor whose
/// part is flat to within the time steps' noise does not widen the window for nothing.
pub const SEARCH: Plan = Plan { grid: 7, rounds: 8, per_round: 1, widenings: 4, flat: 1e-4, jump_rounds: 0 };
/// Each aggressor's window is this many of its own slews wide, centred on its offset.
pub const WINDOW: f64 = 4.0;
/// Coordinate passes over the aggressors' offsets.
pub const PASSES: usize = 2;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Polarity {
    /// The victim line held high while its aggressor lines fall.
    Dip,
    /// The victim line held low while its aggressor lines rise.
    Bump,
}

impl Polarity {
    pub const BOTH: [Polarity; 2] = [Polarity::Dip, Polarity::Bump];

    pub fn name(self) -> &'static str {
        match self {
            Polarity::Dip => "dip",
            Polarity::Bump => "bump",
        }
    }

    pub fn held_high(self) -> bool {
        self == Polarity::Dip
    }

    pub fn aggressor_rises(self) -> bool {
        self == Polarity::Bump
    }

    /// How far `volts` lies from `rail` in the glitch's direction.
    pub fn deviation(self, volts: f64, rail: f64) -> f64 {
        match self {
            Polarity::Dip => rail - volts,
            Polarity::Bump => volts - rail,
        }
    }
}

/// The glitch at one receiver pin: its peak (V from the held rail) and when it comes (s).
#[derive(Debug, Clone, PartialEq)]
pub struct PinPeak {
    pub pin: String,
    pub peak: f64,
    pub time: f64,
}

/// The largest deviation of a waveform from `rail` in the direction of `polarity`, and its time. The peak is
/// taken at the vertex of the parabola through the largest sample and its neighbours, so that it does not hang
/// on where a time step happens to land.
pub fn peak(times: &[f64], volts: &[f64], rail: f64, polarity: Polarity) -> Result<(f64, f64)> {
    if times.len() != volts.len() || times.is_empty() {
        bail!("a waveform of {} times and {} voltages", times.len(), volts.len());
    }
    let deviation: Vec<f64> = volts.iter().map(|v| polarity.deviation(*v, rail)).collect();
    if let Some(k) = deviation.iter().position(|d| !d.is_finite()) {
        bail!("no number at {:.3} ps", times[k] * 1e12);
    }
    let mut k = 0;
    for (index, value) in deviation.iter().enumerate() {
        if *value > deviation[k] {
            k = index;
        }
    }
    if k == 0 || k + 1 == times.len() {
        return Ok((deviation[k], times[k]));
    }

    // Parabola through the three samples
    let (h1, h2) = (times[k] - times[k - 1], times[k + 1] - times[k]);
    let (s1, s2) = ((deviation[k] - deviation[k - 1]) / h1, (deviation[k + 1] - deviation[k]) / h2);
    let curve = (s2 - s1) / (h1 + h2);
    if !(curve < 0.0) {
        return Ok((deviation[k], times[k]));
    }
    let slope = s2 - curve * h2;
    let shift = (-slope / (2.0 * curve)).clamp(-h1, h2);
    Ok((deviation[k] + slope * shift + curve * shift * shift, times[k] + shift))
}

/// The pin with the largest peak; the first of equal ones.
pub fn worst_pin(pins: &[PinPeak]) -> Result<&PinPeak> {
    Ok(&pins[worst_at(pins)?])
}

fn worst_at(pins: &[PinPeak]) -> Result<usize> {
    if let Some(bad) = pins.iter().find(|pin| !(pin.peak.is_finite() && pin.time.is_finite())) {
        bail!("pin {}: a peak of {} V at {} s", bad.pin, bad.peak, bad.time);
    }
    if pins.is_empty() {
        bail!("a glitch read at no receiver pin");
    }
    let mut found = 0;
    for (index, pin) in pins.iter().enumerate() {
        if pin.peak > pins[found].peak {
            found = index;
        }
    }
    Ok(found)
}

/// One transient's glitch at every receiver pin of the victim.
#[derive(Debug, Clone, PartialEq)]
pub struct Shot {
    pub pins: Vec<PinPeak>,
    pub steps: usize,
}

impl Shot {
    pub fn worst(&self) -> Result<&PinPeak> {
        worst_pin(&self.pins)
    }
}

/// The largest glitch found over the aggressors' offsets.
#[derive(Debug, Clone, PartialEq)]
pub struct Aligned {
    /// Each aggressor's input threshold crossing, s, the nearest's at 0.
    pub offsets: Vec<f64>,
    pub shot: Shot,
    /// The offsets that put every lone peak on the nearest aggressor's.
    pub first: Vec<f64>,
    /// Each aggressor alone at offset 0.
    pub alone: Vec<Shot>,
    /// Transients run.
    pub runs: usize,
}

/// The alignment of the aggressors named in `names` (nearest first), each with its slew (s). `evaluate` runs
/// the transient with each aggressor switching at its offset, or held where it has none.
pub fn align(names: &[String], slews: &[f64], evaluate: &mut dyn FnMut(&[Option<f64>]) -> Result<Shot>, what: &str) -> Result<Aligned> {
    let count = names.len();
    if count == 0 || slews.len() != count || slews.iter().any(|slew| !(slew.is_finite() && *slew > 0.0)) {
        bail!("{what}: {count} aggressors with slews {slews:?}");
    }
    let mut runs = 0;

    // Each aggressor alone, the others held
    let mut alone = vec![];
    for k in 0..count {
        let mut offsets = vec![None; count];
        offsets[k] = Some(0.0);
        alone.push(evaluate(&offsets).with_context(|| format!("{what}: {} alone", names[k]))?);
        runs += 1;
    }
    let pins: Vec<&str> = alone[0].pins.iter().map(|pin| pin.pin.as_str()).collect();
    if let Some(k) = alone.iter().position(|shot| shot.pins.iter().map(|pin| pin.pin.as_str()).ne(pins.iter().copied())) {
        bail!("{what}: {} alone gives other receiver pins than {}", names[k], names[0]);
    }

    // The pin where the lone peaks add up highest, and each lone peak moved onto the nearest's there
    let summed: Vec<PinPeak> = (0..pins.len())
        .map(|pin| PinPeak { pin: pins[pin].to_string(), peak: alone.iter().map(|shot| shot.pins[pin].peak).sum(), time: alone[0].pins[pin].time })
        .collect();
    let at = worst_at(&summed).with_context(|| what.to_string())?;
    let first: Vec<f64> = alone.iter().map(|shot| alone[0].pins[at].time - shot.pins[at].time).collect();

    // The aligned run. One aggressor is its own lone run: the victim is held, so an offset only moves its glitch
    // in time and there is nothing to align.
    let mut offsets = first.clone();
    let mut best = if count == 1 {
        alone[0].clone()
    } else {
        runs += 1;
        evaluate(&offsets.iter().copied().map(Some).collect::<Vec<_>>()).with_context(|| format!("{what}: aligned"))?
    };
    let mut best_offsets = offsets.clone();

    // Coordinate passes over the offsets after the nearest's, which stays at 0 because only the offsets between
    // aggressors matter. With one aggressor there is none to search.
    for pass in 0..PASSES {
        for k in 1..count {
            let centre = offsets[k];
            let half = 0.5 * WINDOW * slews[k];
            let mut shots: Vec<(f64, Shot)> = vec![];
            let mut at_offsets = |taus: &[f64]| -> Result<Vec<f64>> {
                let mut values = vec![];
                for tau in taus {
                    let mut moved: Vec<Option<f64>> = offsets.iter().copied().map(Some).collect();
                    moved[k] = Some(*tau);
                    let shot = evaluate(&moved)?;
                    values.push(shot.worst()?.peak);
                    shots.push((*tau, shot));
                }
                Ok(values)
            };
            let label = format!("{what}: the offset of {}, pass {}", names[k], pass + 1);
            let found = search::extreme(&mut at_offsets, (centre - half, centre + half), SEARCH, Extreme::Largest, &label)?;
            runs += found.points.len();
            offsets[k] = found.tau;
            if found.value > best.worst()?.peak {
                best = shots.into_iter().find(|(tau, _)| *tau == found.tau).map(|(_, shot)| shot).context("the search's peak")?;
                best_offsets = offsets.clone();
            }
        }
    }
    Ok(Aligned { offsets: best_offsets, shot: best, first, alone, runs })
}

/// The victim's hold at the polarity's rail: its CCS noise model or its held curve at that level. A Thevenin
/// fit holds no line, so a victim left with one fails.
pub fn hold_model(bus: &Bus, victim: usize, polarity: Polarity) -> Result<&'static str> {
    let line = &bus.lines[victim];
    let held = &line.grounded[usize::from(polarity.held_high())];
    match held.stage.source {
        Source::Ccsn(_) | Source::Current(..) => Ok(held.driver_model),
        Source::Thevenin(_) => {
            let level = if polarity.held_high() { "high" } else { "low" };
            bail!(
                "net {}: {} ({}) gives no hold at the {level} rail, with no CCS noise model and no steady_state_current_{level}, so its {} cannot be found",
                line.entry.name,
                line.arc,
                line.arc.source.display(),
                polarity.name()
            )
        }
    }
}

/// One coupled transient: the victim held at the polarity's rail, each aggressor with an offset switching with
/// its input crossing its threshold then (s), the rest held at the victim's level.
pub fn shot(bus: &Bus, victim: usize, polarity: Polarity, aggressors: &[usize], offsets: &[Option<f64>]) -> Result<Shot> {
    Ok(shot_at(bus, victim, polarity, aggressors, offsets, Check::From(0))?.0)
}

/// As `shot`, at the order `check` asks for, with the order taken.
pub fn shot_at(bus: &Bus, victim: usize, polarity: Polarity, aggressors: &[usize], offsets: &[Option<f64>], check: Check) -> Result<(Shot, usize)> {
    hold_model(bus, victim, polarity)?;
    if offsets.len() != aggressors.len() || aggressors.contains(&victim) {
        bail!("net {}: offsets {offsets:?} for aggressors {aggressors:?}", bus.lines[victim].entry.name);
    }
    let held_high = polarity.held_high();
    let edge = polarity.aggressor_rises();
    let switching: Vec<(usize, bool, f64)> = aggressors.iter().zip(offsets).filter_map(|(line, offset)| offset.map(|at| (*line, edge, at))).collect();
    let edges: Vec<(usize, bool)> = switching.iter().map(|(line, rises, _)| (*line, *rises)).collect();
    let (network, switches) = bus.network(&edges, Some(held_high))?;
    let mut runs = vec![];
    for index in 0..bus.lines.len() {
        runs.push(match switching.iter().find(|(line, _, _)| *line == index) {
            Some((_, rises, at)) => bus.drive(index, Some(*rises), held_high, *at)?,
            None => bus.drive(index, None, held_high, 0.0)?,
        });
    }
    let begin = runs.iter().filter_map(|run| first_time(&run.drive)).fold(0.0, f64::min) - 1e-12;
    let name = &bus.lines[victim].entry.name;
    let label = format!(
        "{}, {}",
        polarity.name(),
        switching.iter().map(|(line, _, at)| format!("{} at {:.3} ps", bus.lines[*line].entry.name, at * 1e12)).collect::<Vec<_>>().join(", ")
    );
    let (out, order) = bus.transient(&network, &runs, &switches, bus.lines[victim].vdd(), begin, (name, &label), victim, check)?;

    let rail = runs[victim].start;
    let mut pins = vec![];
    for (receiver, volts) in network.lines[victim].receivers.iter().zip(&out.watched[victim][1..]) {
        let (peak, time) = peak(&out.times, volts, rail, polarity).with_context(|| format!("net {name}, {label}: {}", receiver.pin))?;
        pins.push(PinPeak { pin: receiver.pin.clone(), peak, time });
    }
    Ok((Shot { pins, steps: out.steps }, order))
}

/// One row of the glitch table.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub net: String,
    pub polarity: Polarity,
    /// Nearest first, each with its offset (s) and driver model on its edge.
    pub aggressors: Vec<(String, f64, &'static str)>,
    /// The worst pin's glitch.
    pub worst: PinPeak,
    pub vdd: f64,
    /// The receivers' input threshold, as a distance from the held rail (V).
    pub threshold: f64,
    pub hold: &'static str,
    pub runs: usize,
}

impl Row {
    pub fn count(&self) -> usize {
        self.aggressors.len()
    }

    /// What is left before the glitch reaches the receivers' threshold, V.
    pub fn margin(&self) -> f64 {
        self.threshold - self.worst.peak
    }
}

/// The glitch of `victim` held against its `count` nearest aggressors.
pub fn row(bus: &Bus, victim: usize, polarity: Polarity, count: usize) -> Result<Row> {
    let line = &bus.lines[victim];
    let hold = hold_model(bus, victim, polarity)?;
    let aggressors = super::nearest(victim, bus.couplings_to(victim), count)?;
    let edge = polarity.aggressor_rises();
    let names: Vec<String> = aggressors.iter().map(|index| bus.lines[*index].entry.name.clone()).collect();
    let slews: Vec<f64> = aggressors.iter().map(|index| bus.lines[*index].latest(edge).2).collect();
    let what = format!("net {} {} with {count} aggressors", line.entry.name, polarity.name());

    // The alignment at one order, checked against the next at its peak; where that moves the peak, the order
    // rises and the alignment runs again
    let mut order = 0;
    let mut checks = 0;
    let aligned = loop {
        let mut evaluate = |offsets: &[Option<f64>]| Ok(shot_at(bus, victim, polarity, &aggressors, offsets, Check::At(order))?.0);
        let aligned = align(&names, &slews, &mut evaluate, &what)?;
        if bus.spans(order)? {
            break aligned;
        }
        checks += 1;
        let offsets: Vec<Option<f64>> = aligned.offsets.iter().copied().map(Some).collect();
        let agreed = shot_at(bus, victim, polarity, &aggressors, &offsets, Check::From(order))?.1;
        if agreed == order {
            break aligned;
        }
        order = agreed;
    };

    // Thresholds and supply from the Liberty headers
    let vdd = line.vdd();
    let threshold = if polarity.held_high() { vdd - bus.receiver_threshold(line.entry, false)? } else { bus.receiver_threshold(line.entry, true)? };
    let models = aggressors.iter().map(|index| bus.lines[*index].grounded[usize::from(edge)].driver_model);
    Ok(Row {
        net: line.entry.name.clone(),
        polarity,
        aggressors: names.into_iter().zip(aligned.offsets.iter().copied()).zip(models).map(|((name, offset), model)| (name, offset, model)).collect(),
        worst: aligned.shot.worst()?.clone(),
        vdd,
        threshold,
        hold,
        runs: aligned.runs + checks,
    })
}

/// Every row of the victims and counts asked for: dips, then bumps, each count in turn.
pub fn rows(bus: &Bus, victims: &[usize], counts: &[usize], progress: bool) -> Result<Vec<Row>> {
    let lines = bus.lines.len();
    if let Some(count) = counts.iter().find(|count| **count == 0 || **count >= lines) {
        bail!("an aggressor count of {count} on a bus of {lines} lines");
    }
    let total = victims.len() * 2 * counts.len();
    let mut rows = vec![];
    for victim in victims {
        for polarity in Polarity::BOTH {
            for count in counts {
                rows.push(row(bus, *victim, polarity, *count)?);
                if progress {
                    eprint!("\rrumble-couple glitch: {}/{total} rows", rows.len());
                }
            }
        }
    }
    if progress {
        eprintln!();
    }
    Ok(rows)
}

/// The row nearest its receivers' threshold, which with equal thresholds is the largest glitch; the first of
/// equal ones.
pub fn worst_row<'r>(rows: &[&'r Row]) -> Result<&'r Row> {
    if let Some(bad) = rows.iter().find(|row| !row.margin().is_finite()) {
        bail!("net {} {}: a margin of {} V", bad.net, bad.polarity.name(), bad.margin());
    }
    let mut found = *rows.first().context("no glitch row")?;
    for row in rows {
        if row.margin() < found.margin() {
            found = row;
        }
    }
    Ok(found)
}

/// Rounded before it is printed, so that an offset a rounding below zero reads 0.000 and not -0.000.
fn ps(value: f64) -> String {
    format!("{:.3}", (value * 1e15).round() / 1e3 + 0.0)
}

fn mv(value: f64) -> String {
    format!("{:.2}", value * 1e3)
}

pub const CSV_HEAD: &str = "net,polarity,count,aggressors,offsets_ps,peak_mv,peak_pct_vdd,time_ps,pin,vdd_v,margin_mv,victim_model,aggressor_models,transients";

pub fn csv(rows: &[Row]) -> String {
    let mut text = format!("{CSV_HEAD}\n");
    for row in rows {
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{:.3},{},{},{},{},{},{},{}",
            row.net,
            row.polarity.name(),
            row.count(),
            row.aggressors.iter().map(|(name, _, _)| name.as_str()).collect::<Vec<_>>().join(" "),
            row.aggressors.iter().map(|(_, offset, _)| ps(*offset)).collect::<Vec<_>>().join(" "),
            mv(row.worst.peak),
            row.worst.peak / row.vdd * 100.0,
            ps(row.worst.time),
            row.worst.pin,
            row.vdd,
            mv(row.margin()),
            row.hold,
            row.aggressors.iter().map(|(_, _, model)| *model).collect::<Vec<_>>().join(";"),
            row.runs
        );
    }
    text
}

/// The text table, headed by what drives each line and followed by each net's worst row.
pub fn text(bus: &Bus, rows: &[Row], title: &str) -> Result<String> {
    let mut text = format!("{title}\n");
    let drivers: Vec<String> = bus
        .lines
        .iter()
        .map(|line| {
            let [low, high] = [line.grounded[0].driver_model, line.grounded[1].driver_model];
            if low == high { format!("{} {low}", line.entry.name) } else { format!("{} {low} falling and held low, {high} rising and held high", line.entry.name) }
        })
        .collect();
    let _ = writeln!(text, "drivers (the arc's CCS noise model, else the held output's current source, else the Thevenin fit): {}", drivers.join(", "));
    let transients: usize = rows.iter().map(|row| row.runs).sum();
    let _ = writeln!(text, "{transients} coupled transients");
    let _ = writeln!(text, "{}", bus.solved.line());
    let _ = writeln!(text, "time: from the nearest aggressor's input crossing its threshold; offset: each aggressor's input crossing on the same scale");
    let _ = writeln!(text, "margin: to the receivers' input threshold of the Liberty header");
    let _ = writeln!(
        text,
        "\n{:<8} {:<8} {:>5} {:>9} {:>7} {:>9} {:>9} {:<16} {:<15} {:>10}  aggressors (offset ps)",
        "net", "polarity", "count", "peak mV", "% VDD", "margin mV", "time ps", "pin", "victim hold", "transients"
    );
    for row in rows {
        let aggressors: Vec<String> = row.aggressors.iter().map(|(name, offset, _)| format!("{name} ({})", ps(*offset))).collect();
        let _ = writeln!(
            text,
            "{:<8} {:<8} {:>5} {:>9} {:>7.2} {:>9} {:>9} {:<16} {:<15} {:>10}  {}",
            row.net,
            row.polarity.name(),
            row.count(),
            mv(row.worst.peak),
            row.worst.peak / row.vdd * 100.0,
            mv(row.margin()),
            ps(row.worst.time),
            row.worst.pin,
            row.hold,
            row.runs,
            aggressors.join(" ")
        );
    }

    // Each net's worst row
    let _ = writeln!(text, "\nworst of each net:");
    let mut nets: Vec<&str> = vec![];
    for row in rows {
        if !nets.contains(&row.net.as_str()) {
            nets.push(&row.net);
        }
    }
    for net in nets {
        let of: Vec<&Row> = rows.iter().filter(|row| row.net == net).collect();
        let worst = worst_row(&of)?;
        let _ = writeln!(
            text,
            "{net}: {} with {} aggressors, {} mV ({:.2} % of {} V) at {}, {} mV from the threshold",
            worst.polarity.name(),
            worst.count(),
            mv(worst.worst.peak),
            worst.worst.peak / worst.vdd * 100.0,
            worst.vdd,
            worst.worst.pin,
            mv(worst.margin())
        );
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::measure::Waveform;
    use crate::spef::{Cap, Conn, Net, Spef};
    use crate::xtalk::network::CoupledNetwork;
    use crate::xtalk::transient::Limits;
    use crate::xtalk::transient::{Drive, LineRun, run};

    fn pin(name: &str, peak: f64) -> PinPeak {
        PinPeak { pin: name.into(), peak, time: 0.0 }
    }

    fn glitch(polarity: Polarity, peak: f64) -> Row {
        Row { net: "line1".into(), polarity, aggressors: vec![("line0".into(), 0.0, "CCSN")], worst: pin("r:A", peak), vdd: 0.7, threshold: 0.35, hold: "CCSN", runs: 1 }
    }

    #[test]
    fn the_worst_pin_and_the_worst_polarity_are_the_larger_in_either_order() {
        let pins = [pin("r1:A", 0.12), pin("r2:A", 0.15)];
        let reversed = [pins[1].clone(), pins[0].clone()];
        assert_eq!(worst_pin(&pins).unwrap().pin, "r2:A");
        assert_eq!(worst_pin(&reversed).unwrap().pin, "r2:A");
        assert!(worst_pin(&[]).is_err() && worst_pin(&[pin("r:A", f64::NAN)]).is_err());

        // A dip larger than the bump, then the other way round, each listed first and last
        for (dip, bump, larger) in [(0.20, 0.18, Polarity::Dip), (0.18, 0.20, Polarity::Bump)] {
            let (a, b) = (glitch(Polarity::Dip, dip), glitch(Polarity::Bump, bump));
            assert_eq!(worst_row(&[&a, &b]).unwrap().polarity, larger);
            assert_eq!(worst_row(&[&b, &a]).unwrap().polarity, larger);
        }
        assert!(worst_row(&[]).is_err() && worst_row(&[&glitch(Polarity::Dip, f64::NAN)]).is_err());
    }

    #[test]
    fn a_dip_reads_below_a_high_rail_and_a_bump_above_a_low_one() {
        // A half sine of 0.1 V on 1 ps steps, peaking between two samples at 10.3 ps
        let times: Vec<f64> = (0..=30).map(|k| f64::from(k) * 1e-12).collect();
        let shape: Vec<f64> = times.iter().map(|t| if (0.0..20.6e-12).contains(t) { 0.1 * (std::f64::consts::PI * t / 20.6e-12).sin() } else { 0.0 }).collect();
        let low: Vec<f64> = shape.clone();
        let high: Vec<f64> = shape.iter().map(|v| 0.7 - v).collect();
        let (bump, at) = peak(&times, &low, 0.0, Polarity::Bump).unwrap();
        let (dip, dip_at) = peak(&times, &high, 0.7, Polarity::Dip).unwrap();
        for (found, time) in [(bump, at), (dip, dip_at)] {
            assert!((found - 0.1).abs() < 2e-4 && (time - 10.3e-12).abs() < 0.05e-12, "{found} V at {} ps", time * 1e12);
        }
        // The other polarity on the same waveforms sees no glitch
        assert!(peak(&times, &low, 0.0, Polarity::Dip).unwrap().0.abs() < 1e-12);
        assert!(peak(&times, &high, 0.7, Polarity::Bump).unwrap().0.abs() < 1e-12);
        assert!(peak(&times, &[0.0, f64::NAN], 0.0, Polarity::Bump).is_err());
    }

    /// A stand-in for the transient: two aggressors whose lone bumps at the pin are Gaussians of 0.1 V and
    /// 0.08 V (σ 10 ps) peaking 30 ps and 50 ps after their inputs, summed where both switch. `shift` moves the
    /// second's peak from where its lone run shows it, as a nonlinear victim could.
    fn gaussians(shift: f64) -> impl FnMut(&[Option<f64>]) -> Result<Shot> {
        move |offsets: &[Option<f64>]| {
            let lone = |at: Option<f64>, height: f64, delay: f64, t: f64| at.map_or(0.0, |at| height * (-0.5 * ((t - at - delay) / 10e-12).powi(2)).exp());
            let second = if offsets.iter().all(Option::is_some) { 50e-12 + shift } else { 50e-12 };
            let times: Vec<f64> = (0..4000).map(|k| f64::from(k) * 0.1e-12 - 100e-12).collect();
            let volts: Vec<f64> = times.iter().map(|t| lone(offsets[0], 0.1, 30e-12, *t) + lone(offsets[1], 0.08, second, *t)).collect();
            let (peak, time) = peak(&times, &volts, 0.0, Polarity::Bump)?;
            Ok(Shot { pins: vec![PinPeak { pin: "r:A".into(), peak, time }], steps: times.len() })
        }
    }

    fn names(count: usize) -> Vec<String> {
        (0..count).map(|k| format!("line{k}")).collect()
    }

    #[test]
    fn the_lone_peaks_are_aligned_on_the_nearest_and_one_aggressor_is_its_own_run() {
        let found = align(&names(2), &[5e-12, 5e-12], &mut gaussians(0.0), "line1 bump").unwrap();
        assert!((found.first[1] + 20e-12).abs() < 0.05e-12 && found.first[0] == 0.0, "{:?}", found.first);
        assert!((found.shot.worst().unwrap().peak - 0.18).abs() < 1e-3, "{:?}", found.shot);
        assert_eq!(found.runs, 2 + 1 + PASSES * (SEARCH.grid + SEARCH.rounds));

        let mut count = 0;
        let mut one = gaussians(0.0);
        let mut counted = |offsets: &[Option<f64>]| {
            count += 1;
            one(&offsets[..1].iter().copied().chain([None]).collect::<Vec<_>>())
        };
        let single = align(&names(1), &[5e-12], &mut counted, "line1 bump").unwrap();
        assert_eq!((single.runs, count, single.offsets.clone()), (1, 1, vec![0.0]));
        assert!((single.shot.worst().unwrap().peak - 0.1).abs() < 1e-3);
    }

    #[test]
    fn a_peak_past_the_window_widens_it_and_one_that_keeps_moving_away_fails() {
        // Together the second peak comes 30 ps later than alone, a slew past the window's end
        let found = align(&names(2), &[10e-12, 10e-12], &mut gaussians(30e-12), "line1 bump").unwrap();
        assert!(found.runs > 3 + PASSES * (SEARCH.grid + SEARCH.rounds), "{} runs", found.runs);
        assert!((found.offsets[1] - (found.first[1] - 30e-12)).abs() < 1e-12, "{:?} from {:?}", found.offsets, found.first);
        assert!((found.shot.worst().unwrap().peak - 0.18).abs() < 1e-3);

        // A glitch that grows without end as the second aggressor moves earlier
        let mut runaway = |offsets: &[Option<f64>]| -> Result<Shot> {
            let peak = 0.1 + offsets[1].map_or(0.0, |at| -at * 1e9);
            Ok(Shot { pins: vec![PinPeak { pin: "r:A".into(), peak, time: 0.0 }], steps: 1 })
        };
        let error = align(&names(2), &[10e-12, 10e-12], &mut runaway, "net line1 bump").unwrap_err().to_string();
        assert!(error.contains("net line1 bump") && error.contains("line1, pass 1") && error.contains("after 4 widenings"), "{error}");
    }

    /// Two lumped lines, each behind R with C to ground and Cm between them.
    fn two_lines(c: f64, cm: f64) -> CoupledNetwork {
        let net = |name: &str, other: &str| Net {
            name: name.into(),
            total: 0.0,
            conns: vec![Conn { port: false, pin: format!("d{name}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{name}:A"), direction: 'I' }],
            caps: vec![Cap { node: format!("d{name}:Y"), to: None, value: c }, Cap { node: format!("d{name}:Y"), to: Some(format!("d{other}:Y")), value: cm }],
            res: vec![],
            merged: vec![(format!("r{name}:A"), format!("d{name}:Y"))],
        };
        let spef = Spef { design: "thesis".into(), nets: vec![net("v", "a"), net("a", "v")] };
        let nets = ["v", "a"].map(|name| (name.to_string(), format!("d{name}:Y"), vec![(format!("r{name}:A"), 0.0)]));
        CoupledNetwork::build(&spef, &nets).unwrap()
    }

    #[test]
    fn the_thesis_two_line_bump_is_signed_and_peaks_at_equation_3_3() {
        // 3.3 V, 1 pF, 0.5 pF behind 1 kΩ: a step on the aggressor, the quiet line's source held at 0 V
        let (vdd, r, c, cm) = (3.3, 1000.0, 1e-12, 0.5e-12);
        let network = two_lines(c, cm);
        let lines = [
            LineRun { drive: Drive::Thevenin { source: Waveform::new(vec![0.0, 1e-12], vec![0.0, 0.0]).unwrap(), rd: r }, start: 0.0, end: 0.0 },
            LineRun { drive: Drive::Thevenin { source: Waveform::new(vec![0.0, 0.01e-12], vec![0.0, vdd]).unwrap(), rd: r }, start: 0.0, end: vdd },
        ];
        let out = run(&network, &lines, &[], vdd, 0.0, Limits::CALCULATOR, "v", "thesis bump").unwrap();
        let quiet = Waveform::new(out.times.clone(), out.watched[0][0].clone()).unwrap();

        // The bump as a signed voltage on the quiet line, at one time and at its peak
        let hand = |t: f64| 0.5 * vdd * ((-t / (r * (c + 2.0 * cm))).exp() - (-t / (r * c)).exp());
        let at = r * c;
        assert!(hand(at) > 0.3);
        assert!((quiet.at(at) - hand(at)).abs() < 0.01 * hand(at), "{} V at {} ps against {} V", quiet.at(at), at * 1e12, hand(at));
        let (found, time) = peak(&out.times, &out.watched[0][0], 0.0, Polarity::Bump).unwrap();
        assert!((found - 0.4125).abs() < 0.01 * 0.4125, "{found} V against equation 3-3's 0.4125 V");
        assert!((time - r * c * 4f64.ln()).abs() < 0.01 * r * c * 4f64.ln(), "{} ps", time * 1e12);
        // The printed form of equation 3-2, the same with its sign reversed, misses
        assert!((quiet.at(at) + hand(at)).abs() > 0.01 * hand(at));
    }
}
