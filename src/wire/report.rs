//! wire-fit.md: the fitted cross-sections of M2 and M3 and their checks.

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result};

use super::fit::{self, FittedLayer, NEIGHBOURS, Reading, Search};
use super::solver::{self, Mesh, PANELS_PER_SIDE};
use super::{Conductor, CrossSection, Maxwell, Wiring};

pub const LAYERS: [&str; 2] = ["M2", "M3"];

/// Table 5 of Characterisation of crosstalk defects in submicron CMOS VLSI interconnects (section 2.4.2.5),
/// fF for 1 cm of line: C12, C13 and C14 of 8 lines 1 µm wide and apart, 0.7 µm thick, 0.7 µm over the plane.
pub const THESIS_C12: f64 = 407.95;
pub const THESIS_C13: f64 = 35.45;
pub const THESIS_C14: f64 = 15.34;

/// SiO2, for the thesis case, whose ratios do not depend on it.
pub const THESIS_EPS_R: f64 = 3.9;

/// The thesis's table 5 cross-section.
pub fn thesis_section() -> CrossSection {
    let conductors = (0..8).map(|k| Conductor { left: 2.0 * k as f64, bottom: 0.7, width: 1.0, thickness: 0.7 }).collect();
    CrossSection { conductors, eps_r: THESIS_EPS_R, plane_above: None }
}

fn atto(value: f64) -> String {
    format!("{:.2}", value * 1e18)
}

fn percent(value: f64) -> String {
    format!("{:+.1} %", value * 100.0)
}

fn small(value: f64) -> String {
    format!("{:+.2} %", value * 100.0)
}

fn change(value: f64, reference: f64) -> f64 {
    (value - reference) / reference
}

/// Even and odd mode of each line: Cg, and Cg + 2 ΣCc with every other line switching against it.
pub fn modes(matrix: &Maxwell) -> Vec<(f64, f64)> {
    (0..matrix.lines())
        .map(|i| {
            let couplings: f64 = (0..matrix.lines()).filter(|&j| j != i).map(|j| matrix.coupling(i, j)).sum();
            (matrix.ground(i), matrix.ground(i) + 2.0 * couplings)
        })
        .collect()
}

pub fn write_report(wiring: &Wiring, out: &Path) -> Result<()> {
    let mut fitted = vec![];
    for name in LAYERS {
        let layer = fit::fit_layer(wiring, name)?;
        let per_wire = fit::fit_reading(wiring, name, &Search::default(), Reading::PerWire).with_context(|| format!("{name} read per wire"))?;
        fitted.push((layer, per_wire));
    }
    let text = report(wiring, &fitted)?;
    std::fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    let path = out.join("wire-fit.md");
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))
}

fn report(wiring: &Wiring, fitted: &[(FittedLayer, FittedLayer)]) -> Result<String> {
    let search = Search::default();
    let mut text = String::new();
    let netlists = wiring.netlists.iter().map(|path| format!("`{}`", path.display())).collect::<Vec<_>>().join(", ");
    writeln!(text, "# Wire cross-sections fitted to the OpenRCX rules\n")?;
    writeln!(text, "Written by `rumble-couple wires` (src/wire/report.rs) at commit {} from these kit files:\n", crate::git::COMMIT_FULL)?;
    writeln!(text, "- technology LEF `{}`", wiring.tech_lef.display())?;
    writeln!(text, "- the flow's layer RC `{}`", wiring.set_rc.display())?;
    writeln!(text, "- OpenRCX pattern rules `{}`", wiring.rcx.display())?;
    writeln!(text, "- cell netlists with PEX {netlists}\n")?;

    // Model
    writeln!(text, "## Model\n")?;
    writeln!(
        text,
        "Every line of a bus is a rectangle in one uniform dielectric over a ground plane, which stands for the top of the layer below. \
         The capacitance matrix comes from a method-of-moments solve. The surface charge on the four sides of each line is constant on \
         each of {PANELS_PER_SIDE} panels per side, graded finer towards the corners, and the plane enters by images. \
         The potential of each panel is the closed-form integral of the log kernel, the self term included.\n"
    )?;
    writeln!(
        text,
        "For each layer we fit two numbers to its OVER pattern: the height h of the wire bottom above the plane, and the relative \
         permittivity eps_r. C scales with eps_r, so for a given h the least-squares eps_r has a closed form. h is bracketed on a \
         geometric grid of {} points from {} to {} µm and narrowed by golden-section steps until the bracket is below {} µm. \
         The fit minimises the sum of squared relative residuals of Cc and Cg over every rule row.\n",
        search.grid, search.lowest, search.highest, search.tolerance
    )?;
    let (m2, _) = &fitted[0];
    let five = m2.bus(5, m2.width, m2.spacing)?;
    let seven = m2.bus(7, m2.width, m2.spacing)?;
    let fine = fine_bus(m2, 5)?;
    writeln!(
        text,
        "The pattern of a row is the measured line with {NEIGHBOURS} lines on each side at the row's spacing, all at minimum width. \
         On the fitted M2 section at minimum pitch, a third neighbour each side moves the middle line's C by {} and its Cc by {}, \
         and doubling the panels moves them by {} and {}. \
         No plane is placed above the wire, because the OVER patterns have nothing above it.\n",
        small(change(seven.total(3), five.total(2))),
        small(change(seven.coupling(3, 4), five.coupling(2, 3))),
        small(change(fine.total(2), five.total(2))),
        small(change(fine.coupling(2, 3), five.coupling(2, 3))),
    )?;

    // Reading of the rules
    writeln!(text, "## Reading the rules\n")?;
    writeln!(
        text,
        "A row of a pattern gives, per side of the wire, the coupling Cc to the neighbour at that spacing and that side's share of the \
         ground capacitance. A line between two neighbours at spacing s therefore has Cg = 2 ground(s) and Cc = coupling(s) to each. \
         Rows with coupling 0 lie past the rules' coupling cut-off, and their ground holds that side's coupling as well, so we compare \
         them with the whole C of the model line. OpenRCX couples a wire to its nearest neighbours only, so the model's coupling to \
         farther lines counts as ground in the comparison (Cg = C - 2 Cc).\n"
    )?;
    let verdict = if fitted.iter().all(|(layer, per_wire)| layer.rms < per_wire.rms) { "supports" } else { "does not support" };
    writeln!(text, "The fit {verdict} the per-side reading. Read per wire instead, with Cg = ground(s), the same fit leaves these residuals:\n")?;
    writeln!(text, "| Layer | Reading | h (µm) | eps_r | RMS residual | Worst residual |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (layer, per_wire) in fitted {
        for (name, fit) in [("per side", layer), ("per wire", per_wire)] {
            writeln!(text, "| {} | {name} | {:.4} | {:.3} | {:.1} % | {} |", layer.name, fit.height, fit.eps_r, fit.rms * 100.0, percent(fit.worst.residual))?;
        }
    }
    writeln!(text)?;

    for (layer, _) in fitted {
        layer_section(&mut text, layer)?;
    }
    thesis_section_text(&mut text)?;
    Ok(text)
}

/// The minimum-pitch bus of a fitted layer with twice the panels.
fn fine_bus(layer: &FittedLayer, lines: usize) -> Result<Maxwell> {
    let conductors =
        (0..lines).map(|k| Conductor { left: k as f64 * layer.pitch, bottom: layer.height, width: layer.width, thickness: layer.thickness }).collect();
    let section = CrossSection { conductors, eps_r: layer.eps_r, plane_above: None };
    solver::solve_with(&section, &Mesh { panels_per_side: 2 * PANELS_PER_SIDE, ..Mesh::default() })
}

fn layer_section(text: &mut String, layer: &FittedLayer) -> Result<()> {
    let below = layer.pattern.rsplit(' ').next().unwrap_or("?");
    writeln!(text, "## {}\n", layer.name)?;
    let thickness_note = match &layer.sources.thickness_from {
        Some(from) => format!("`{}`, {from}'s, as no cell has a wire on {}", layer.sources.thickness, layer.name),
        None => format!("`{}`", layer.sources.thickness),
    };
    writeln!(text, "| Quantity | Value | Source |")?;
    writeln!(text, "|---|---|---|")?;
    writeln!(text, "| Minimum width | {} µm | `{}` |", layer.width, layer.sources.width)?;
    writeln!(text, "| Minimum spacing | {} µm | `{}` |", layer.spacing, layer.sources.spacing)?;
    writeln!(text, "| Track pitch | {} µm | `{}` |", layer.pitch, layer.sources.pitch)?;
    writeln!(text, "| Thickness | {} µm | {thickness_note} |", layer.thickness)?;
    writeln!(text, "| Resistance at minimum width | {:.2} Ω/µm | `{}` (kΩ/µm) |", layer.resistance, layer.sources.set_rc)?;
    writeln!(text, "| setRC capacitance | {} aF/µm | `{}` (fF/µm) |", atto(layer.set_rc_capacitance), layer.sources.set_rc)?;
    writeln!(text, "| Height above M{below} (fitted) | {:.4} µm | {}, `{}` |", layer.height, layer.pattern, layer.sources.pattern)?;
    writeln!(text, "| eps_r (fitted) | {:.3} | {} |\n", layer.eps_r, layer.pattern)?;
    writeln!(text, "The fit took {} grid points and {} golden-section steps.\n", layer.grid, layer.iterations)?;

    writeln!(
        text,
        "| Spacing (µm) | Cc rule (aF/µm) | Cc model | Cc residual | Cg rule (aF/µm) | Cg model | Cg residual | Ground + coupling per side, rule |"
    )?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for row in &layer.rows {
        let side = 0.5 * row.rule_ground + row.rule_coupling.unwrap_or(0.0);
        match (row.rule_coupling, row.coupling_residual) {
            (Some(coupling), Some(residual)) => writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} | {} |",
                row.spacing,
                atto(coupling),
                atto(row.model_coupling),
                percent(residual),
                atto(row.rule_ground),
                atto(row.model_ground),
                percent(row.ground_residual),
                atto(side)
            )?,
            _ => writeln!(
                text,
                "| {} | cut-off | ({}) | | C {} | C {} | {} | {} |",
                row.spacing,
                atto(row.model_coupling),
                atto(row.rule_ground),
                atto(row.model_ground),
                percent(row.ground_residual),
                atto(side)
            )?,
        }
    }
    writeln!(text)?;
    writeln!(
        text,
        "Past the cut-off the Cg columns hold the whole C of the line, and the model's Cc is shown in parentheses. \
         The worst residual is {} ({} at {} µm), and the RMS over all residuals is {:.1} %.\n",
        percent(layer.worst.residual),
        layer.worst.quantity,
        layer.worst.spacing,
        layer.rms * 100.0
    )?;
    let mut rises = vec![];
    let sides: Vec<f64> = layer.rows.iter().map(|row| 0.5 * row.rule_ground + row.rule_coupling.unwrap_or(0.0)).collect();
    for (index, pair) in sides.windows(2).enumerate() {
        if pair[1] > pair[0] {
            rises.push(format!("{} µm ({})", layer.rows[index + 1].spacing, percent(change(pair[1], pair[0]))));
        }
    }
    if rises.is_empty() {
        writeln!(text, "Per side, ground plus coupling falls at every step of spacing.\n")?;
    } else {
        let last = rises.pop().expect("one rise at least");
        let listed = if rises.is_empty() { last } else { format!("{} and {last}", rises.join(", ")) };
        writeln!(text, "Per side, ground plus coupling should fall as the neighbour moves away, but in the rules it rises over the row before at {listed}.\n")?;
    }

    // Minimum-pitch bus
    let bus = layer.bus(5, layer.width, layer.spacing)?;
    let nearest = bus.ground(2) + 2.0 * bus.coupling(2, 3);
    writeln!(
        text,
        "The middle line of a 5-line bus at minimum pitch, against the setRC.tcl capacitance, which comes from a correlation over routed designs:\n"
    )?;
    writeln!(text, "| Quantity | aF/µm | Against setRC |")?;
    writeln!(text, "|---|---|---|")?;
    writeln!(text, "| Cg + 2 Cc to the nearest lines | {} | {} |", atto(nearest), percent(change(nearest, layer.set_rc_capacitance)))?;
    writeln!(text, "| C with every neighbour | {} | {} |", atto(bus.total(2)), percent(change(bus.total(2), layer.set_rc_capacitance)))?;
    writeln!(text, "| setRC.tcl | {} | |\n", atto(layer.set_rc_capacitance))?;

    writeln!(
        text,
        "Even and odd mode per line of the same bus (thesis sections 2.4.2.3 and 3.1.1). C_even is Cg, with every line at the same \
         voltage, and C_odd is Cg + 2 ΣCc, with every other line switching against it:\n"
    )?;
    writeln!(text, "| Line | C_even (aF/µm) | C_odd (aF/µm) |")?;
    writeln!(text, "|---|---|---|")?;
    for (index, (even, odd)) in modes(&bus).iter().enumerate() {
        writeln!(text, "| {} | {} | {} |", index + 1, atto(*even), atto(*odd))?;
    }
    writeln!(text)?;
    Ok(())
}

fn thesis_section_text(text: &mut String) -> Result<()> {
    let matrix = solver::solve(&thesis_section())?;
    let c12 = matrix.coupling(0, 1);
    let per_cm = 1e4 * 1e15;
    writeln!(text, "## Check against the thesis\n")?;
    writeln!(
        text,
        "Table 5 of the Durham thesis (Characterisation of crosstalk defects in submicron CMOS VLSI interconnects, section 2.4.2.5) \
         gives, by Matthaei's method, the capacitance matrix of 8 lines 1 µm wide and 1 µm apart, 0.7 µm thick and 0.7 µm above the \
         plane. We solve the same section with eps_r {THESIS_EPS_R} of SiO2, which the ratios do not depend on. Line 1 is at the edge.\n"
    )?;
    writeln!(text, "| Quantity | Thesis | Model |")?;
    writeln!(text, "|---|---|---|")?;
    writeln!(text, "| C13 / C12 | {:.4} | {:.4} |", THESIS_C13 / THESIS_C12, matrix.coupling(0, 2) / c12)?;
    writeln!(text, "| C14 / C12 | {:.4} | {:.4} |", THESIS_C14 / THESIS_C12, matrix.coupling(0, 3) / c12)?;
    writeln!(text, "| C12 for 1 cm at eps_r {THESIS_EPS_R} | {THESIS_C12} fF | {:.2} fF |", c12 * per_cm)?;
    Ok(())
}
