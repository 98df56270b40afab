//! Liberty: the nom reader, the NLDM table model with its interpolation, and the writer of the project's own
//! library. Figures are held in SI units (seconds, farads, joules, watts, volts, amps) and converted to the
//! header's units only when written.

pub mod fits;
pub mod function;
pub mod header;
pub mod model;
pub mod parse;
pub mod table;
pub mod writer;

pub use header::Header;
pub use table::Table;

use crate::ccsn::Ccsn;

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// µm², from the kit LEF.
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: String,
    pub function: String,
    /// Farads: the grid's heaviest load.
    pub max_capacitance: f64,
    /// Seconds: the grid's slowest input slew, written on each input pin.
    pub max_transition: f64,
    pub leakage: Vec<Leakage>,
    pub arcs: Vec<Arc>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// Farads, charge over swing for a rising and a falling input.
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// CCS `receiver_capacitance`, where the pin was characterised for it.
    pub receiver: Option<Receiver>,
}

/// The capacitance an input shows before its threshold crossing (first) and after it (second), per input
/// slew and input edge. The output has not switched during the first part, so the Miller charge lands in the
/// second.
#[derive(Debug, Clone, PartialEq)]
pub struct Receiver {
    /// Seconds, Liberty's input_net_transition.
    pub slews: Vec<f64>,
    /// Farads, one per slew.
    pub first_rise: Vec<f64>,
    pub first_fall: Vec<f64>,
    pub second_rise: Vec<f64>,
    pub second_fall: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    /// Liberty's `when`, such as "!A".
    pub when: String,
    /// Watts.
    pub watts: f64,
}

/// One `timing ()` group and its `internal_power ()`.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related: String,
    pub sense: Sense,
    /// Liberty's `when` and SDF's `sdf_cond` for a side state; None where the input alone decides.
    pub when: Option<(String, String)>,
    /// index_1 in seconds (input_net_transition), index_2 in farads; values in seconds.
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// index_1 in seconds, index_2 in farads; values in joules.
    pub rise_power: Table,
    pub fall_power: Table,
    /// The output held low and high: `steady_state_current_low` and `steady_state_current_high`.
    pub held_low: Option<Curve>,
    pub held_high: Option<Curve>,
    /// The CCS noise model, where the group's model passed its proof.
    pub ccsn: Option<Ccsn>,
}

/// A DC curve of a held output: the volts forced on the pin and the amps flowing into it.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub volts: Vec<f64>,
    pub amps: Vec<f64>,
}

impl Cell {
    /// The mean over the input states, each taken as equally likely.
    pub fn cell_leakage_power(&self) -> f64 {
        self.leakage.iter().map(|state| state.watts).sum::<f64>() / self.leakage.len().max(1) as f64
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}
