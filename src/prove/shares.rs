//! The 20 mV glitch budget split into its shares, each measured against ngspice at one row of the glitch proof.

use std::fmt::Write as _;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use super::glitch::{Compared, ProofCase, written};
use super::glitch_deck::{self, GlitchDeck, Probe};
use crate::bus::Case;
use crate::characterise::CellSetup;
use crate::liberty::model::TimingLibrary;
use crate::net::measure::Waveform;
use crate::spice::{Pool, Spent};
use crate::wire::FittedLayer;
use crate::xtalk::delay::{Bus, first_time};
use crate::xtalk::glitch::{self as calculator, PinPeak, Polarity};
use crate::xtalk::nearest;
use crate::xtalk::transient::{self, Drive, LineRun, Limits};

/// The row the shares are measured at.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub bus: &'static str,
    pub victim: usize,
    pub polarity: Polarity,
    pub count: usize,
}

/// bus5's INVx1 line held low against its nearest BUFx8, the layout of the design review's own case. Its error
/// of -1.82 mV at 5f2e958 lies at the middle of the proof's 26 rows in size, and with one aggressor no offset
/// search stands between the two glitches.
pub const POINT: Point = Point { bus: "bus5", victim: 2, polarity: Polarity::Bump, count: 1 };

/// The planned shares of the 20 mV bound, V: aggressor waveform, holding current, sections and timestep, margin.
pub const PLANNED: [(&str, f64); 4] = [("aggressor waveform", 0.008), ("holding current", 0.006), ("sections and timestep", 0.003), ("margin", 0.003)];

/// The resistance a driver pin is forced through, Ω. Against a few fF it leaves a time constant of
/// femtoseconds, far below the samples' step.
pub const FORCED_OHMS: f64 = 1.0;

/// The calculator's glitch at the point with each driver its own, and with ngspice's driver-pin waveforms
/// forced in place of the aggressors', the victim's or both, V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Calculated {
    pub own: f64,
    pub aggressors_forced: f64,
    pub victim_forced: f64,
    pub both_forced: f64,
}

/// ngspice's glitch at the point: the proof's deck, twice its sections, half its step, and both, V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Referenced {
    pub deck: f64,
    pub sections: f64,
    pub step: f64,
    pub both: f64,
}

/// Every run of the shares, and the decks that made ngspice's.
#[derive(Debug, Clone, PartialEq)]
pub struct Shares {
    pub point: String,
    pub calculator: Calculated,
    pub ngspice: Referenced,
    /// The proof's own figures at the point, V, which the runs here must repeat.
    pub proof: (f64, f64),
    /// Each ngspice deck with what it changes in the proof's.
    pub decks: Vec<(&'static str, Spent)>,
}

impl Shares {
    /// The aggressors' own drivers less ngspice's waveforms at their pins.
    pub fn aggressor(&self) -> f64 {
        self.calculator.own - self.calculator.aggressors_forced
    }

    /// The victim's holding model less ngspice's waveform at its pin.
    pub fn holding(&self) -> f64 {
        self.calculator.own - self.calculator.victim_forced
    }

    /// ngspice at twice the sections and half the step less at the deck's own.
    pub fn sections(&self) -> f64 {
        self.ngspice.both - self.ngspice.deck
    }

    /// The calculator less ngspice at the deck's sections and step.
    pub fn error(&self) -> f64 {
        self.calculator.own - self.ngspice.deck
    }

    /// The calculator with both drivers forced less ngspice, which leaves the network and receivers.
    pub fn network(&self) -> f64 {
        self.calculator.both_forced - self.ngspice.deck
    }

    /// What the three measured shares leave of the bound, V.
    pub fn margin(&self) -> f64 {
        super::glitch::BOUND - self.aggressor().abs() - self.holding().abs() - self.sections().abs()
    }

    /// Each share with its plan, V.
    pub fn against_plan(&self) -> [(&'static str, f64, f64); 4] {
        let measured = [self.aggressor(), self.holding(), self.sections(), self.margin()];
        std::array::from_fn(|k| (PLANNED[k].0, measured[k], PLANNED[k].1))
    }

    /// The shares whose size exceeds their plan; the margin, where it is less than planned.
    pub fn over_plan(&self) -> Vec<&'static str> {
        let rows = self.against_plan();
        let mut over: Vec<&'static str> = rows[..3].iter().filter(|(_, measured, plan)| measured.abs() > *plan).map(|(name, _, _)| *name).collect();
        if rows[3].1 < rows[3].2 {
            over.push(rows[3].0);
        }
        over
    }

    /// The `name = number` figures, mV.
    pub fn figures(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("share_aggressor_mv", self.aggressor() * 1e3),
            ("share_holding_mv", self.holding() * 1e3),
            ("share_sections_mv", self.sections() * 1e3),
            ("share_margin_mv", self.margin() * 1e3),
            ("share_point_error_mv", self.error() * 1e3),
        ]
    }

    /// The report's section: the point, the shares against their plans, and the runs that made them.
    pub fn section(&self) -> String {
        let mv = |volts: f64| format!("{:.2}", volts * 1e3);
        let mut text = String::from("## The 20 mV budget's shares\n\n");
        let _ = writeln!(
            text,
            "The shares are measured at {}, whose error is typical of the proof's rows and not its best. The aggressor\n\
             waveform's share is the calculator's glitch with each aggressor on its own driver model, less the same with\n\
             each aggressor's driver pin forced through {FORCED_OHMS} Ω to ngspice's own driver-pin waveform from the deck below.\n\
             The holding current's share is measured the same way at the victim's driver pin, with ngspice's held driver-pin\n\
             waveform in place of the victim's holding model. We take this over the DC current through the node impedance\n\
             because it keeps the model's capacitances and Miller charge in the share, and its only assumption is the\n\
             forced pin. The sections and timestep share is ngspice's own glitch at twice the deck's sections and half\n\
             its step, less the deck's. The margin is what the three leave of 20 mV. No share is gated.\n",
            self.point
        );
        text.push_str("| share | measured mV | planned mV |\n| --- | ---: | ---: |\n");
        for (name, measured, plan) in self.against_plan() {
            let _ = writeln!(text, "| {name} | {} | {} |", mv(measured), mv(plan));
        }
        let over = self.over_plan();
        let verdict = if over.is_empty() { "Every share lies within its plan.".to_string() } else { format!("Over its plan: {}.", over.join(", ")) };
        let _ = writeln!(text, "\nThe calculator's error at the point is {} mV, and with both drivers forced {} mV. {verdict}\n", mv(self.error()), mv(self.network()));
        text.push_str("| run | glitch mV |\n| --- | ---: |\n");
        let runs = [
            ("calculator, every driver its own model", self.calculator.own),
            ("calculator, aggressor pins forced to ngspice's", self.calculator.aggressors_forced),
            ("calculator, victim pin forced to ngspice's", self.calculator.victim_forced),
            ("calculator, both forced", self.calculator.both_forced),
            ("ngspice, the deck's sections and step", self.ngspice.deck),
            ("ngspice, twice the sections", self.ngspice.sections),
            ("ngspice, half the step", self.ngspice.step),
            ("ngspice, twice the sections and half the step", self.ngspice.both),
        ];
        for (run, volts) in runs {
            let _ = writeln!(text, "| {run} | {} |", mv(volts));
        }
        let _ = writeln!(text, "\nThe proof's own row gave {} mV for the calculator and {} mV for ngspice. Each deck is the proof's copy at ngspice's offsets with one change:\n", mv(self.proof.0), mv(self.proof.1));
        for (change, spent) in &self.decks {
            let how = if spent.cached { "from the cache".to_string() } else { format!("{:.1} CPU seconds", spent.cpu) };
            let _ = writeln!(text, "- {}, {change} ({how})", spent.deck);
        }
        text
    }
}

/// One calculator transient at the point with `forced` lines driven by a waveform through FORCED_OHMS; the
/// worst receiver pin's glitch.
pub fn forced_shot(bus: &Bus, victim: usize, polarity: Polarity, aggressors: &[usize], offsets: &[f64], forced: &[(usize, &Waveform)]) -> Result<PinPeak> {
    calculator::hold_model(bus, victim, polarity)?;
    let name = &bus.lines[victim].entry.name;
    if offsets.len() != aggressors.len() {
        bail!("net {name}: offsets {offsets:?} for aggressors {aggressors:?}");
    }
    let held_high = polarity.held_high();
    let rises = polarity.aggressor_rises();
    let edges: Vec<(usize, bool)> = aggressors.iter().map(|line| (*line, rises)).collect();
    let (network, switches) = bus.network(&edges, Some(held_high))?;
    let mut runs = vec![];
    for index in 0..bus.lines.len() {
        let run = match (forced.iter().find(|(line, _)| *line == index), aggressors.iter().position(|line| *line == index)) {
            (Some((_, wave)), _) => {
                let (start, end) = (wave.volts[0], *wave.volts.last().expect("a waveform"));
                LineRun { drive: Drive::Thevenin { source: (*wave).clone(), rd: FORCED_OHMS }, start, end }
            }
            (None, Some(k)) => bus.drive(index, Some(rises), held_high, offsets[k])?,
            (None, None) => bus.drive(index, None, held_high, 0.0)?,
        };
        runs.push(run);
    }
    let begin = runs.iter().filter_map(|run| first_time(&run.drive)).fold(0.0, f64::min) - 1e-12;
    let forced_lines: Vec<String> = forced.iter().map(|(line, _)| bus.lines[*line].entry.name.clone()).collect();
    let label = format!("{} with {} forced", polarity.name(), if forced_lines.is_empty() { "none".into() } else { forced_lines.join(" ") });
    let out = transient::run(&network, &runs, &switches, bus.lines[victim].vdd(), begin, Limits::CALCULATOR, name, &label)?;

    let rail = if held_high { bus.lines[victim].vdd() } else { 0.0 };
    let mut pins = vec![];
    for (receiver, volts) in network.lines[victim].receivers.iter().zip(&out.watched[victim][1..]) {
        let (peak, time) = calculator::peak(&out.times, volts, rail, polarity).with_context(|| format!("net {name}, {label}: {}", receiver.pin))?;
        pins.push(PinPeak { pin: receiver.pin.clone(), peak, time });
    }
    Ok(calculator::worst_pin(&pins)?.clone())
}

/// The shares at POINT, from the proof's cases and its compared rows.
pub fn measure(cases: &[(ProofCase, Case, PathBuf)], rows: &[Compared], library: &TimingLibrary, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool) -> Result<Shares> {
    let point = format!("{} line{} {} with {}", POINT.bus, POINT.victim, POINT.polarity.name(), POINT.count);
    let what = format!("the shares at {point}");
    let (_, case, source) = cases.iter().find(|(proof, _, _)| proof.bus == POINT.bus && proof.victim == POINT.victim).with_context(|| format!("{what}: no such case in the glitch proof"))?;
    let row = rows
        .iter()
        .find(|row| row.bus == POINT.bus && row.calculator.net == format!("line{}", POINT.victim) && row.calculator.polarity == POINT.polarity && row.calculator.count() == POINT.count)
        .with_context(|| format!("{what}: no such row in the glitch proof"))?;

    // The bus as the proof reads it
    let (nets, spef, couplings) = written(case, source, layers).with_context(|| what.clone())?;
    let bus = Bus::new(library, &nets, &spef).with_context(|| what.clone())?;
    let aggressors = nearest(POINT.victim, &couplings[POINT.victim], POINT.count)?;
    let offsets = row.ngspice.offsets.clone();
    let expected = glitch_deck::expected(&bus, POINT.polarity, &aggressors);

    // ngspice: the proof's copy with the driver pins sampled, then finer sections and steps
    let copy: Vec<Option<f64>> = offsets.iter().copied().map(Some).collect();
    let pins: Vec<String> = aggressors.iter().chain([&POINT.victim]).map(|line| format!("l{line}_y")).collect();
    let mut finer = case.clone();
    finer.sections *= 2;
    let runs = [(case, Probe { step_scale: 1.0, sampled: pins.clone() }), (&finer, Probe::none()), (case, Probe { step_scale: 0.5, sampled: vec![] }), (&finer, Probe { step_scale: 0.5, sampled: vec![] })];
    let results: Vec<Result<(f64, Vec<Waveform>, Spent)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = runs
            .iter()
            .map(|(case, probe)| {
                let run = GlitchDeck { case, victim: POINT.victim, polarity: POINT.polarity, aggressors: aggressors.clone(), copies: vec![copy.clone()], expected: expected.clone() };
                scope.spawn(move || -> Result<(f64, Vec<Waveform>, Spent)> {
                    let built = glitch_deck::build_probed(&run, setups, layers, probe)?;
                    let estimate = glitch_deck::estimate(&run, &built);
                    let ran = pool.run_in_turn(&built.deck, estimate, "glitch share decks")?;
                    let peaks = glitch_deck::peaks(&run, &built, setups, &ran.measures)?;
                    let worst = calculator::worst_pin(&peaks[0])?.peak;
                    let waves = probe.sampled.iter().map(|node| glitch_deck::sampled(&run, &built, &ran.measures, 0, node)).collect::<Result<Vec<_>>>()?;
                    Ok((worst, waves, ran.spent))
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a share deck's thread panicked")))).collect()
    });
    let mut found = vec![];
    for result in results {
        found.push(result.with_context(|| what.clone())?);
    }
    let changes = ["its driver pins sampled", "twice the sections", "half the step", "twice the sections and half the step"];
    let decks: Vec<(&'static str, Spent)> = changes.into_iter().zip(found.iter().map(|(_, _, spent)| spent.clone())).collect();
    let ngspice = Referenced { deck: found[0].0, sections: found[1].0, step: found[2].0, both: found[3].0 };
    let waves = &found[0].1;

    // The calculator at ngspice's offsets, each driver its own and then forced
    let (aggressor_waves, victim_wave) = (&waves[..aggressors.len()], &waves[aggressors.len()]);
    let all: Vec<(usize, &Waveform)> = aggressors.iter().copied().zip(aggressor_waves).collect();
    let shot = |forced: &[(usize, &Waveform)]| -> Result<f64> { Ok(forced_shot(&bus, POINT.victim, POINT.polarity, &aggressors, &offsets, forced).with_context(|| what.clone())?.peak) };
    let both: Vec<(usize, &Waveform)> = all.iter().copied().chain([(POINT.victim, victim_wave)]).collect();
    let calculated = Calculated { own: shot(&[])?, aggressors_forced: shot(&all)?, victim_forced: shot(&[(POINT.victim, victim_wave)])?, both_forced: shot(&both)? };
    Ok(Shares { point, calculator: calculated, ngspice, proof: (row.calculator.worst.peak, row.ngspice.worst.peak), decks })
}
