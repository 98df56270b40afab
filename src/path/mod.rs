//! Timed paths: stages of the library's arcs chained through lines of M2 or M3.

pub mod deck;
pub mod generate;
pub mod write;

use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::bus::{self, LineModel};
use crate::kit::catalogue::{self, CellSpec};
use crate::liberty::Sense;
use crate::liberty::function::SideState;
use crate::wire::FittedLayer;

/// A path holds this many stages at least and at most.
pub const FEWEST: usize = 3;
pub const MOST: usize = 5;
/// Lines run from 5 to 200 µm.
pub const SHORTEST: f64 = 5.0;
pub const LONGEST: f64 = 200.0;
/// The cell at the end of the last line, and on every tap.
pub const END: &str = "INVx1_ASAP7_75t_R";
pub const END_PIN: &str = "A";
/// The path's input port, the end cell's output port.
pub const INPUT: &str = "in";
pub const OUTPUT: &str = "out";

/// A path case as written in tests/cases/path/*.toml. Lengths in µm, slews in ps.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Case {
    pub name: String,
    /// Liberty slew of the ramp at the input port.
    pub slew: f64,
    #[serde(rename = "stage")]
    pub stages: Vec<Stage>,
}

/// One arc of the library and the line its output drives into the next stage's `pin`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub cell: String,
    pub pin: String,
    /// Liberty's `when` of the arc; none for a cell of one input.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub when: Option<String>,
    pub layer: String,
    pub length: f64,
    pub model: LineModel,
    pub sections: usize,
    /// Places of INVx1 side loads along a distributed line, as fractions of its length on section nodes.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub taps: Vec<f64>,
}

/// A stage as the writers and decks take it: the cell, the arc's side state and the line's place names.
#[derive(Debug, Clone)]
pub struct Placed<'a> {
    pub index: usize,
    pub stage: &'a Stage,
    pub cell: &'static CellSpec,
    pub state: SideState,
    /// The line's case-file line, for errors.
    pub line: usize,
}

impl Case {
    pub fn read(path: &Path) -> Result<Case> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the path case {}", path.display()))?;
        Case::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Case> {
        let case: Case = bus::from_toml(text, path)?;
        case.check(text, path)?;
        Ok(case)
    }

    fn check(&self, text: &str, path: &Path) -> Result<()> {
        if self.name.is_empty() || !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || self.name.starts_with(|c: char| c.is_ascii_digit()) {
            bail!("{}:{}: name '{}' is no Verilog identifier", path.display(), key_line(text, "name"), self.name);
        }
        if !(self.slew.is_finite() && self.slew > 0.0) {
            bail!("{}:{}: slew {} ps is not positive", path.display(), key_line(text, "slew"), self.slew);
        }
        if !(FEWEST..=MOST).contains(&self.stages.len()) {
            let line = if self.stages.is_empty() { key_line(text, "name") } else { stage_line(text, self.stages.len() - 1) };
            bail!("{}:{line}: a path holds {FEWEST} to {MOST} stages, this one {}", path.display(), self.stages.len());
        }
        for (index, stage) in self.stages.iter().enumerate() {
            let place = format!("{}:{} (stage {})", path.display(), stage_line(text, index), index + 1);
            let cell = catalogue::find(&stage.cell).with_context(|| place.clone())?;
            bus::side_state(cell, &stage.pin, stage.when.as_deref()).with_context(|| place.clone())?;
            if !(stage.length.is_finite() && (SHORTEST..=LONGEST).contains(&stage.length)) {
                bail!("{place}: length {} µm is outside {SHORTEST} to {LONGEST} µm", stage.length);
            }
            if !matches!(stage.layer.as_str(), "M2" | "M3") {
                bail!("{place}: layer '{}' is neither M2 nor M3", stage.layer);
            }
            match stage.model {
                LineModel::Distributed if stage.sections < 3 => bail!("{place}: a distributed line needs 3 sections or more, not {}", stage.sections),
                LineModel::LumpedC | LineModel::LumpedRc if stage.sections != 1 => bail!("{place}: a lumped line has 1 section, not {}", stage.sections),
                LineModel::LumpedC | LineModel::LumpedRc if !stage.taps.is_empty() => bail!("{place}: taps need a distributed line"),
                _ => {}
            }
            for at in &stage.taps {
                section_node(stage, *at).with_context(|| format!("{place}: tap"))?;
            }
        }
        Ok(())
    }

    /// Every stage with its cell, side state and case-file line.
    pub fn placed(&self, text: Option<&str>) -> Result<Vec<Placed<'_>>> {
        self.stages
            .iter()
            .enumerate()
            .map(|(index, stage)| {
                let cell = catalogue::find(&stage.cell)?;
                let state = bus::side_state(cell, &stage.pin, stage.when.as_deref())?;
                Ok(Placed { index, stage, cell, state, line: text.map_or(0, |text| stage_line(text, index)) })
            })
            .collect()
    }

    /// Whether the end pin's edge rises when the input port's does, from every stage's sense.
    pub fn end_follows_input(&self) -> Result<bool> {
        Ok(self.placed(None)?.iter().filter(|placed| placed.state.sense == Sense::Negative).count() % 2 == 0)
    }
}

/// The section node a place along a line falls on: 1 … sections.
pub fn section_node(stage: &Stage, at: f64) -> Result<usize> {
    if !(at > 0.0 && at <= 1.0) {
        bail!("at {at} is not in (0, 1]");
    }
    let place = at * stage.sections as f64;
    let node = place.round();
    if (place - node).abs() > 1e-9 {
        bail!("at {at} falls between section nodes of {} sections", stage.sections);
    }
    Ok(node as usize)
}

/// A stage's line from the geometry: the layer's minimum width beside a quiet line at minimum spacing, its
/// coupling to that line grounded. Ω and F over the whole length.
pub fn line_rc(stage: &Stage, layer: &FittedLayer) -> Result<(f64, f64)> {
    if layer.name != stage.layer {
        bail!("the line is on {}, the layer given is {}", stage.layer, layer.name);
    }
    let matrix = layer.bus(2, layer.width, layer.spacing)?;
    Ok((layer.resistance_per_um(layer.width)? * stage.length, matrix.total(0) * stage.length))
}

/// Instance and net names, shared by the netlist, the SPEF, the nets file and the deck.
pub fn stage_instance(index: usize) -> String {
    format!("s{}", index + 1)
}

pub fn net_name(index: usize) -> String {
    format!("n{}", index + 1)
}

pub fn tap_instance(index: usize, tap: usize) -> String {
    format!("t{}_{}", index + 1, tap + 1)
}

pub const END_INSTANCE: &str = "end";

fn key_line(text: &str, key: &str) -> usize {
    text.lines().position(|line| line.trim_start().strip_prefix(key).is_some_and(|rest| rest.trim_start().starts_with('='))).map_or(0, |at| at + 1)
}

/// The line of the index-th `[[stage]]` header.
pub fn stage_line(text: &str, index: usize) -> usize {
    text.lines().enumerate().filter(|(_, line)| line.trim() == "[[stage]]").nth(index).map_or(0, |(at, _)| at + 1)
}
