//! Coupling between the lines of a bus: modes, the coupled network, its transient and the delays on it.

pub mod delay;
pub mod glitch;
pub mod network;
pub mod search;
pub mod table;
pub mod transient;

use anyhow::{Result, bail};

/// What a line beside the victim does, as the thesis's mode table has it: quiet (held, factor 1 on Cc), the
/// victim line's edge (factor 0) or the other edge (factor 2).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Mode {
    Quiet,
    Same,
    Opposite,
}

pub const MODES: [Mode; 3] = [Mode::Quiet, Mode::Same, Mode::Opposite];

/// One row of the mode table: the aggressor line's edge against the victim line's, and the factor on Cc that
/// the mode model takes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ModeEntry {
    pub mode: Mode,
    /// Some(true) where the aggressor line's edge is the victim line's, Some(false) where it is the other,
    /// None where the aggressor is held.
    pub same_edge: Option<bool>,
    pub factor: f64,
}

pub const MODE_TABLE: [ModeEntry; 3] = [
    ModeEntry { mode: Mode::Quiet, same_edge: None, factor: 1.0 },
    ModeEntry { mode: Mode::Same, same_edge: Some(true), factor: 0.0 },
    ModeEntry { mode: Mode::Opposite, same_edge: Some(false), factor: 2.0 },
];

impl Mode {
    pub fn name(self) -> &'static str {
        match self {
            Mode::Quiet => "quiet",
            Mode::Same => "same",
            Mode::Opposite => "opposite",
        }
    }

    pub fn entry(self) -> ModeEntry {
        *MODE_TABLE.iter().find(|entry| entry.mode == self).expect("every mode has a row")
    }

    /// The aggressor line's edge for a victim line's edge; None where the aggressor is held.
    pub fn aggressor_rises(self, victim_rises: bool) -> Option<bool> {
        self.entry().same_edge.map(|same| same == victim_rises)
    }
}

/// The input edge that gives a line's edge through an arc of `timing_sense` (Liberty's spelling).
pub fn input_rises(timing_sense: &str, line_rises: bool) -> Result<bool> {
    match timing_sense {
        "positive_unate" => Ok(line_rises),
        "negative_unate" => Ok(!line_rises),
        other => bail!("timing_sense '{other}' gives no one input edge for a line edge"),
    }
}

/// The aggressors of `victim`, nearest first: by their coupling to the victim, largest first, and the lower line
/// first between two within TIE of each other. `couplings` holds each line's coupling to the victim (F).
pub fn nearest(victim: usize, couplings: &[f64], count: usize) -> Result<Vec<usize>> {
    let lines = couplings.len();
    if victim >= lines || count == 0 || count >= lines {
        bail!("{count} aggressors of line {victim} on a bus of {lines} lines");
    }
    if let Some(bad) = couplings.iter().find(|value| !(value.is_finite() && **value >= 0.0)) {
        bail!("line {victim}: a coupling of {bad:e} F");
    }
    let largest = couplings.iter().enumerate().filter(|(line, _)| *line != victim).map(|(_, value)| *value).fold(0.0, f64::max);
    // Each pick the lowest line within TIE of the largest left
    let mut left: Vec<usize> = (0..lines).filter(|line| *line != victim).collect();
    let mut others = vec![];
    while others.len() < count {
        let most = left.iter().map(|line| couplings[*line]).fold(0.0, f64::max);
        let at = left.iter().position(|line| couplings[*line] >= most - TIE * largest).expect("a line is left");
        others.push(left.remove(at));
    }
    Ok(others)
}

/// Couplings within this share of the largest rank together.
pub const TIE: f64 = 1e-3;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn modes_are_set_on_the_lines_so_an_inverter_and_a_buffer_with_equal_inputs_switch_opposite() {
        // An INVx1 victim line falling on a rising input, a BUFx8 aggressor line rising on the same input edge
        let victim_line = false;
        assert!(input_rises("negative_unate", victim_line).unwrap());
        let aggressor_line = Mode::Opposite.aggressor_rises(victim_line).unwrap();
        assert!(input_rises("positive_unate", aggressor_line).unwrap());
        // In same mode the buffer's input falls while the inverter's rises
        let aggressor_line = Mode::Same.aggressor_rises(victim_line).unwrap();
        assert!(!input_rises("positive_unate", aggressor_line).unwrap());
        assert_eq!(Mode::Quiet.aggressor_rises(true), None);
        assert!(input_rises("non_unate", true).is_err());
    }

    #[test]
    fn the_mode_table_gives_the_thesis_factors() {
        assert_eq!([Mode::Quiet, Mode::Same, Mode::Opposite].map(|mode| mode.entry().factor), [1.0, 0.0, 2.0]);
        assert_eq!(Mode::Opposite.aggressor_rises(true), Some(false));
        assert_eq!(Mode::Same.aggressor_rises(false), Some(false));
    }

    #[test]
    fn aggressors_come_nearest_first_the_lower_line_first_at_a_tie() {
        // A middle line of eight: the two beside it a little unequal, then the next two equal
        let couplings = [0.1, 0.5, 3.0, 0.0, 10.0, 3.0, 0.5, 0.1];
        assert_eq!(nearest(3, &couplings, 7).unwrap(), vec![4, 2, 5, 1, 6, 0, 7]);
        assert_eq!(nearest(3, &couplings, 3).unwrap(), vec![4, 2, 5]);
        let mut swapped = couplings;
        swapped.swap(2, 4);
        assert_eq!(nearest(3, &swapped, 1).unwrap(), vec![2]);
        // Within a thousandth of the largest the lower line goes first
        assert_eq!(nearest(1, &[5.0, 0.0, 5.004], 1).unwrap(), vec![0]);
        assert_eq!(nearest(1, &[5.004, 0.0, 5.0], 1).unwrap(), vec![0]);
        assert_eq!(nearest(1, &[5.0, 0.0, 5.02], 1).unwrap(), vec![2]);
        assert!(nearest(1, &[1.0, 0.0, 1.0], 2).is_ok());
        assert!(nearest(1, &[1.0, 0.0, 1.0], 3).is_err() && nearest(3, &[1.0, 0.0, 1.0], 1).is_err() && nearest(1, &[1.0, 0.0, 1.0], 0).is_err());
        assert!(nearest(1, &[f64::NAN, 0.0, 1.0], 1).is_err());
    }
}
