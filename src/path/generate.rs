//! The committed path cases, drawn with a fixed seed.

use std::path::Path;

use anyhow::{Context, Result};

use super::{Case, FEWEST, LONGEST, MOST, SHORTEST, Stage};
use crate::bus::LineModel;
use crate::characterise::ArcPlan;
use crate::characterise::refine::Draw;
use crate::kit::catalogue;
use crate::prove::stage::arc_plans;

pub const COUNT: usize = 40;
pub const SEED: u64 = 0x7061_7468;

/// Input slews at the port run from 5 to 160 ps.
pub const FASTEST_SLEW: f64 = 5.0;
pub const SLOWEST_SLEW: f64 = 160.0;

/// The shortest line in front of a pin that design review R22 wants behind a resistive line, µm.
pub const RESISTIVE_LENGTH: f64 = 50.0;

/// The arcs that R22 forces onto stage 2, each in two paths: BUFx8 first, then XOR2's A with B high.
pub const BEHIND_A_LINE: [(&str, &str, Option<&str>); 2] = [("BUFx8_ASAP7_75t_R", "A", None), ("XOR2xp5_ASAP7_75t_SL", "A", Some("B"))];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    LumpedC,
    LumpedRc,
    Distributed,
    Tapped,
}

const KINDS: [Kind; 4] = [Kind::LumpedC, Kind::LumpedRc, Kind::Distributed, Kind::Tapped];

fn unit(draw: &mut Draw) -> f64 {
    (draw.next() >> 11) as f64 / (1u64 << 53) as f64
}

/// A log-uniform draw rounded to `places` decimals.
fn log_uniform(draw: &mut Draw, low: f64, high: f64, places: i32) -> f64 {
    let scale = 10f64.powi(places);
    (low * (high / low).powf(unit(draw)) * scale).round() / scale
}

/// Every arc once in a shuffled order, dealt one at a time and shuffled afresh when used up, so that the
/// counts of any two arcs differ by one at most.
struct Deck {
    arcs: usize,
    left: Vec<usize>,
}

impl Deck {
    fn deal(&mut self, draw: &mut Draw) -> usize {
        if self.left.is_empty() {
            self.left = (0..self.arcs).collect();
            for i in (1..self.arcs).rev() {
                let j = (draw.next() % (i as u64 + 1)) as usize;
                self.left.swap(i, j);
            }
        }
        self.left.pop().expect("a deck refilled with every arc")
    }
}

fn arc_stage(plan: &ArcPlan) -> (String, String, Option<String>) {
    (catalogue::CELLS[plan.cell].name.to_string(), plan.pin.to_string(), plan.when.as_ref().map(|(when, _)| when.clone()))
}

fn line(kind: Kind, layer: &str, length: f64, arc: (String, String, Option<String>)) -> Stage {
    let (cell, pin, when) = arc;
    let sections = ((length / 20.0).ceil() as usize).clamp(3, 10);
    let (model, sections, taps) = match kind {
        Kind::LumpedC => (LineModel::LumpedC, 1, vec![]),
        Kind::LumpedRc => (LineModel::LumpedRc, 1, vec![]),
        Kind::Distributed => (LineModel::Distributed, sections, vec![]),
        Kind::Tapped => (LineModel::Distributed, sections.next_multiple_of(2), vec![0.5]),
    };
    Stage { cell, pin, when, layer: layer.into(), length, model, sections, taps }
}

pub fn generate(count: usize, seed: u64) -> Result<Vec<Case>> {
    let plans = arc_plans()?;
    let forced = BEHIND_A_LINE
        .iter()
        .map(|(cell, pin, when)| {
            plans
                .iter()
                .find(|plan| catalogue::CELLS[plan.cell].name == *cell && plan.pin == *pin && plan.when.as_ref().map(|(text, _)| text.as_str()) == *when)
                .map(arc_stage)
                .with_context(|| format!("no arc of {cell} {pin} under {when:?} among the library's arcs"))
        })
        .collect::<Result<Vec<_>>>()?;
    let mut draw = Draw::new(seed);
    let mut deck = Deck { arcs: plans.len(), left: vec![] };
    let mut turn = 0;
    let mut cases = vec![];
    for number in 1..=count {
        let stages = FEWEST + (draw.next() % (MOST - FEWEST + 1) as u64) as usize;
        let slew = log_uniform(&mut draw, FASTEST_SLEW, SLOWEST_SLEW, 2);
        // Paths 1 and 2 put BUFx8 on stage 2, paths 3 and 4 XOR2's A with B high, each behind a long
        // distributed line
        let reviewed = forced.get((number - 1) / 2);
        let mut list = vec![];
        for index in 0..stages {
            let arc = match reviewed {
                Some(arc) if index == 1 => arc.clone(),
                _ => arc_stage(&plans[deck.deal(&mut draw)]),
            };
            let layer = if draw.next().is_multiple_of(2) { "M2" } else { "M3" };
            let kind = KINDS[turn % KINDS.len()];
            turn += 1;
            let stage = if reviewed.is_some() && index == 0 {
                line(Kind::Distributed, layer, log_uniform(&mut draw, RESISTIVE_LENGTH, LONGEST, 1), arc)
            } else {
                line(kind, layer, log_uniform(&mut draw, SHORTEST, LONGEST, 1), arc)
            };
            list.push(stage);
        }
        let case = Case { name: format!("path{number:02}"), slew, stages: list };

        // Each case goes through the reader before it is kept
        Case::parse(&case_text(&case)?, Path::new(&format!("{}.toml", case.name)))?;
        cases.push(case);
    }
    Ok(cases)
}

pub fn case_text(case: &Case) -> Result<String> {
    let head = format!(
        "# Path case {}, written by `rumble-couple path --write-cases` (src/path/generate.rs):\n# one of {COUNT} drawn with seed {SEED:#x}.\n\n",
        case.name
    );
    Ok(head + &toml::to_string(case)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_deck_deals_every_arc_once_a_round() {
        let mut draw = Draw::new(3);
        let mut deck = Deck { arcs: 26, left: vec![] };
        for _ in 0..3 {
            let mut round: Vec<usize> = (0..26).map(|_| deck.deal(&mut draw)).collect();
            round.sort();
            assert_eq!(round, (0..26).collect::<Vec<_>>());
        }
    }

    #[test]
    fn draws_stay_inside_their_range_on_the_step() {
        let mut draw = Draw::new(11);
        for _ in 0..2000 {
            let length = log_uniform(&mut draw, SHORTEST, LONGEST, 1);
            assert!((SHORTEST..=LONGEST).contains(&length), "{length}");
            assert!(((length * 10.0).round() - length * 10.0).abs() < 1e-9, "{length}");
            let slew = log_uniform(&mut draw, FASTEST_SLEW, SLOWEST_SLEW, 2);
            assert!((FASTEST_SLEW..=SLOWEST_SLEW).contains(&slew), "{slew}");
        }
    }

    #[test]
    fn sections_follow_the_length_and_a_tapped_line_takes_an_even_count() {
        let arc = || ("INVx1_ASAP7_75t_R".to_string(), "A".to_string(), None);
        assert_eq!(line(Kind::Distributed, "M2", 5.0, arc()).sections, 3);
        assert_eq!(line(Kind::Distributed, "M2", 100.1, arc()).sections, 6);
        assert_eq!(line(Kind::Distributed, "M2", 200.0, arc()).sections, 10);
        assert_eq!(line(Kind::Tapped, "M2", 5.0, arc()).sections, 4);
        assert_eq!(line(Kind::Tapped, "M2", 100.1, arc()).sections, 6);
        assert_eq!(line(Kind::Tapped, "M2", 80.0, arc()).taps, [0.5]);
        assert_eq!(line(Kind::LumpedRc, "M3", 200.0, arc()).sections, 1);
    }
}
