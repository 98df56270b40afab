//! The plan's cells (architecture §2): pins, function and the load range of their drive. The netlist, area and
//! every figure come from the kit's files and the project's ngspice runs; this table only names what to build.

use anyhow::{Result, bail};

pub use crate::liberty::Sense;

#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub output: &'static str,
    /// Liberty's `function` of the output.
    pub function: &'static str,
    /// The top of the kit's own load index for the cell's drive, in fF: the grid reaches at least this far.
    pub kit_load_top_ff: f64,
    pub role: &'static str,
    /// Whether the characteriser takes this cell yet.
    pub built: bool,
}

/// The six cells of architecture §2. Each grid spans the kit's own load index for its drive strength (x1 for
/// the small cells, x8 for BUFx8), so that signoff's reference check compares every entry inside the grid.
pub const CELLS: &[CellSpec] = &[
    CellSpec { name: "INVx1_ASAP7_75t_R", inputs: &["A"], output: "Y", function: "!A", kit_load_top_ff: 46.08, role: "weak victim driver, receiver", built: true },
    CellSpec { name: "BUFx8_ASAP7_75t_R", inputs: &["A"], output: "Y", function: "A", kit_load_top_ff: 368.64, role: "strong aggressor driver", built: true },
    CellSpec {
        name: "NAND2xp5_ASAP7_75t_L",
        inputs: &["A", "B"],
        output: "Y",
        function: "!(A & B)",
        kit_load_top_ff: 46.08,
        role: "two inputs, series stack",
        built: false,
    },
    CellSpec {
        name: "AOI22xp5_ASAP7_75t_SL",
        inputs: &["A1", "A2", "B1", "B2"],
        output: "Y",
        function: "!((A1 & A2) | (B1 & B2))",
        kit_load_top_ff: 46.08,
        role: "four inputs, three side states each",
        built: false,
    },
    CellSpec {
        name: "XOR2xp5_ASAP7_75t_SL",
        inputs: &["A", "B"],
        output: "Y",
        function: "(A ^ B)",
        kit_load_top_ff: 46.08,
        role: "non-unate: both senses under when",
        built: false,
    },
    CellSpec {
        name: "MAJIxp5_ASAP7_75t_R",
        inputs: &["A", "B", "C"],
        output: "Y",
        function: "!((A & B) | (A & C) | (B & C))",
        kit_load_top_ff: 46.08,
        role: "three inputs, inverting majority",
        built: false,
    },
];

pub fn find(name: &str) -> Result<&'static CellSpec> {
    match CELLS.iter().find(|cell| cell.name == name) {
        Some(cell) => Ok(cell),
        None => bail!("{name} is not one of the plan's cells ({})", CELLS.iter().map(|cell| cell.name).collect::<Vec<_>>().join(", ")),
    }
}

/// The cells the characteriser builds now, in the plan's order.
pub fn built() -> Vec<&'static CellSpec> {
    CELLS.iter().filter(|cell| cell.built).collect()
}

/// The sense of a one-input function: "A" is positive_unate, "!A" negative_unate. Cells with more inputs take
/// the Boolean difference of their function, which the characteriser does not read yet.
pub fn single_input_sense(cell: &CellSpec) -> Result<Sense> {
    let input = match cell.inputs {
        [one] => *one,
        _ => bail!("{}: cells with {} inputs need the Boolean-difference arc reader, not built yet", cell.name, cell.inputs.len()),
    };
    let function = cell.function.replace(' ', "");
    if function == input {
        Ok(Sense::Positive)
    } else if function == format!("!{input}") {
        Ok(Sense::Negative)
    } else {
        bail!("{}: function '{}' is not {input} or !{input}", cell.name, cell.function)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn senses_of_the_first_cells() {
        assert_eq!(single_input_sense(find("INVx1_ASAP7_75t_R").unwrap()).unwrap(), Sense::Negative);
        assert_eq!(single_input_sense(find("BUFx8_ASAP7_75t_R").unwrap()).unwrap(), Sense::Positive);
        assert!(single_input_sense(find("NAND2xp5_ASAP7_75t_L").unwrap()).is_err());
    }

    #[test]
    fn unknown_cell_fails() {
        assert!(find("nokit").unwrap_err().to_string().contains("nokit"));
    }
}
