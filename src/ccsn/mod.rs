//! The CCS noise model of a timing group: its Liberty groups, its drive and its fit.

mod drive;
mod fit;

use anyhow::{Result, bail};

pub use drive::*;
pub use fit::*;

use crate::liberty::Table;
use crate::liberty::table::{ends, inside};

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

/// A stage's dc_current as the calculator's Newton steps use it: the amps that the stage drives into its
/// output node, bilinear in the input and output voltage. As with the NLDM look-ups, a voltage off the index
/// fails rather than being extrapolated.
#[derive(Debug, Clone, PartialEq)]
pub struct DcCurrent<'a> {
    pub table: &'a Table,
    name: String,
}

impl<'a> DcCurrent<'a> {
    /// `name` heads every error, such as "own.lib:40: NAND2 A->Y (no when) ccsn_first_stage dc_current".
    pub fn new(table: &'a Table, name: impl Into<String>) -> DcCurrent<'a> {
        DcCurrent { table, name: name.into() }
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    /// Amps at these volts on the stage's input and output.
    pub fn current(&self, input: f64, output: f64) -> Result<f64> {
        let (x, y) = self.point(input, output)?;
        Ok(self.table.interpolate(x, y))
    }

    /// The current with ∂I/∂V_out and ∂I/∂V_in in A/V, from the patch that `current` interpolates on.
    pub fn evaluate(&self, input: f64, output: f64) -> Result<(f64, f64, f64)> {
        let (x, y) = self.point(input, output)?;
        Ok(self.table.patch(x, y))
    }

    fn point(&self, input: f64, output: f64) -> Result<(f64, f64)> {
        let at = || format!("input {input:.4} V, output {output:.4} V");
        let Some(x) = inside(&self.table.index_1, input) else {
            let (low, high) = ends(&self.table.index_1);
            bail!("{}: the point ({}) lies outside the input voltages of index_1, {low:.4} to {high:.4} V", self.name, at());
        };
        let Some(y) = inside(&self.table.index_2, output) else {
            let (low, high) = ends(&self.table.index_2);
            bail!("{}: the point ({}) lies outside the output voltages of index_2, {low:.4} to {high:.4} V", self.name, at());
        };
        Ok((x, y))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Input voltages 0, 0.35 and 0.7 by output voltages 0, 0.2, 0.5 and 0.7, every entry different.
    fn dc_table() -> Table {
        let values = vec![1.0, 2.0, 4.0, 7.0, 3.0, 5.0, 6.0, 10.0, 8.0, 9.0, 13.0, 20.0];
        Table::new(vec![0.0, 0.35, 0.7], vec![0.0, 0.2, 0.5, 0.7], values).unwrap()
    }

    #[test]
    fn dc_current_off_the_grid_in_the_first_interval() {
        // Input 0.175 is half of [0, 0.35], output 0.05 a quarter of [0, 0.2]. Corners 1, 2 (input 0) and 3, 5
        // (input 0.35). Along the output: 1.25 and 3.5, half way 2.375. Slopes 1 / 0.2 = 5 and 2 / 0.2 = 10,
        // half way 7.5.
        let table = dc_table();
        let dc = DcCurrent::new(&table, "small.lib:9: INV A->Y ccsn_first_stage dc_current");
        assert!((dc.current(0.175, 0.05).unwrap() - 2.375).abs() < 1e-9);
        assert!((dc.evaluate(0.175, 0.05).unwrap().1 - 7.5).abs() < 1e-9);
    }

    #[test]
    fn dc_current_off_the_grid_in_the_last_interval() {
        // Input 0.6125 is three quarters of [0.35, 0.7], output 0.55 a quarter of [0.5, 0.7]. Corners 6, 10
        // (input 0.35) and 13, 20 (input 0.7). Along the output: 7 and 14.75, three quarters of the way
        // 12.8125. Slopes 4 / 0.2 = 20 and 7 / 0.2 = 35, three quarters of the way 31.25.
        let table = dc_table();
        let dc = DcCurrent::new(&table, "stage");
        assert!((dc.current(0.6125, 0.55).unwrap() - 12.8125).abs() < 1e-9);
        assert!((dc.evaluate(0.6125, 0.55).unwrap().1 - 31.25).abs() < 1e-9);

        let step = 1e-6;
        let difference = (dc.current(0.6125, 0.55 + step).unwrap() - dc.current(0.6125, 0.55 - step).unwrap()) / (2.0 * step);
        assert!((dc.evaluate(0.6125, 0.55).unwrap().1 - difference).abs() < 1e-6, "{difference}");
    }

    #[test]
    fn dc_current_ends_pass_and_beyond_fails_naming_the_stage() {
        let table = dc_table();
        let dc = DcCurrent::new(&table, "small.lib:9: INV A->Y ccsn_last_stage dc_current");
        assert_eq!(dc.current(0.0, 0.0).unwrap(), 1.0);
        assert_eq!(dc.current(0.7, 0.7).unwrap(), 20.0);
        assert_eq!(dc.current(0.0, 0.7).unwrap(), 7.0);
        for (input, output, index) in [(-0.001, 0.3, "index_1"), (0.701, 0.3, "index_1"), (0.3, -0.001, "index_2"), (0.3, 0.701, "index_2")] {
            for error in [dc.current(input, output).unwrap_err().to_string(), dc.evaluate(input, output).unwrap_err().to_string()] {
                assert!(error.contains("ccsn_last_stage") && error.contains(index) && error.contains("0.0000 to 0.7000 V"), "{error}");
            }
        }
        assert!(dc.current(f64::NAN, 0.3).is_err());
    }
}
