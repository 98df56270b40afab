//! Liberty: the nom reader, the NLDM table model with its interpolation, and the writer of the project's own
//! library. Figures are held in SI units (seconds, farads, joules, watts, volts, amps) and converted to the
//! header's units only when written.

pub mod function;
pub mod header;
pub mod model;
pub mod parse;
pub mod table;
pub mod writer;

pub use header::Header;
pub use table::Table;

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

/// Liberty's CCS noise model of one timing group: `ccsn_first_stage`, and `ccsn_last_stage` where the arc
/// passes through two channel-connected blocks.
#[derive(Debug, Clone, PartialEq)]
pub struct Ccsn {
    pub first: CcsnStage,
    pub last: Option<CcsnStage>,
}

impl Ccsn {
    /// The stages from the input pin to the output pin.
    pub fn stages(&self) -> impl Iterator<Item = &CcsnStage> {
        std::iter::once(&self.first).chain(self.last.as_ref())
    }

    /// The stage that drives the output pin.
    pub fn output_stage(&self) -> &CcsnStage {
        self.last.as_ref().unwrap_or(&self.first)
    }
}

/// One channel-connected block of an arc in its side state.
#[derive(Debug, Clone, PartialEq)]
pub struct CcsnStage {
    pub is_inverting: bool,
    pub stage_type: StageType,
    /// `dc_current`: index_1 the stage's input voltage and index_2 its output voltage, in volts; the values are
    /// the amps that the stage drives into its output node (out of the cell where the node is the output pin,
    /// so the negative of a holding curve's current into the pin).
    pub dc_current: Table,
    /// Farads between the stage's input and output, while the stage's output rises and while it falls.
    pub miller_cap_rise: f64,
    pub miller_cap_fall: f64,
    /// The stage output's crossings while it rises and falls, one vector per input slew and load.
    pub output_voltage_rise: Vec<VoltageVector>,
    pub output_voltage_fall: Vec<VoltageVector>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum StageType {
    PullUp,
    PullDown,
    Both,
}

impl StageType {
    pub fn liberty(self) -> &'static str {
        match self {
            StageType::PullUp => "pull_up",
            StageType::PullDown => "pull_down",
            StageType::Both => "both",
        }
    }
}

/// One `vector` of `output_voltage_rise` or `_fall`.
#[derive(Debug, Clone, PartialEq)]
pub struct VoltageVector {
    /// Seconds, the cell's input slew (index_1).
    pub slew: f64,
    /// Farads, the load on the cell's output pin (index_2).
    pub load: f64,
    /// Seconds after the cell's input crosses its threshold (index_3), at which the stage output crosses `volts`.
    pub times: Vec<f64>,
    pub volts: Vec<f64>,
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
