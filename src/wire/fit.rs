//! Dielectric height and permittivity of a routing layer, fitted to its OpenRCX OVER pattern.

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::solver::{Mesh, middle_charges};
use super::tech::{self, Sourced, Wiring};
use super::{Conductor, CrossSection, Maxwell, solve, worst};
use crate::kit::rcx::{Pattern, Rules};
use crate::numeric;

/// Lines each side of the measured one in a fit pattern. A third neighbour moves the middle line's C by
/// under 0.05 % and its Cc by about 0.1 %, so two are enough; a single one would be 3 % off in Cc.
pub const NEIGHBOURS: usize = 2;

/// How the height is searched: a geometric grid brackets the least-squares minimum, then golden-section
/// steps narrow the bracket below `tolerance` (µm) within `iterations`.
#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    pub lowest: f64,
    pub highest: f64,
    pub grid: usize,
    pub iterations: usize,
    pub tolerance: f64,
}

impl Default for Search {
    fn default() -> Search {
        Search { lowest: 0.004, highest: 0.4, grid: 13, iterations: 40, tolerance: 1e-4 }
    }
}

/// One rule row against the model, in F/µm for a line with a neighbour at `spacing` on each side. The
/// ground terms are per line, twice the rule's per-side value. On a cut-off row the rule has no coupling,
/// and its ground is compared with the model's whole C.
#[derive(Debug, Clone, PartialEq)]
pub struct RowFit {
    pub spacing: f64,
    pub rule_coupling: Option<f64>,
    pub model_coupling: f64,
    pub rule_ground: f64,
    pub model_ground: f64,
    pub coupling_residual: Option<f64>,
    pub ground_residual: f64,
}

impl RowFit {
    pub fn cut_off(&self) -> bool {
        self.rule_coupling.is_none()
    }
}

/// How a rule row splits between the line's two sides. The rows are per side: a line with a neighbour at
/// spacing s on each side has Cc = coupling(s) to each and Cg = 2 ground(s). Per wire, the alternative that
/// the report fits as a check, the row's ground is the line's whole ground.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Reading {
    PerSide,
    PerWire,
}

/// The residual of largest magnitude, with the row and the quantity it belongs to.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub spacing: f64,
    pub quantity: &'static str,
    pub residual: f64,
}

/// Where each fact of a fitted layer came from.
#[derive(Debug, Clone, PartialEq)]
pub struct Sources {
    pub width: String,
    pub spacing: String,
    pub pitch: String,
    pub thickness: String,
    /// The layer whose thickness was taken, where the cells have no wire on this one.
    pub thickness_from: Option<String>,
    pub set_rc: String,
    pub pattern: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct FittedLayer {
    pub name: String,
    /// µm, LEF minimum width, track pitch and minimum spacing.
    pub width: f64,
    pub pitch: f64,
    pub spacing: f64,
    /// µm, from the cells' PEX.
    pub thickness: f64,
    /// µm, bottom of the wire above the plane of the layer below.
    pub height: f64,
    pub eps_r: f64,
    /// Ω/µm at the minimum width.
    pub resistance: f64,
    /// F/µm, setRC.tcl's per-layer estimate.
    pub set_rc_capacitance: f64,
    pub pattern: String,
    /// Points of the bracketing grid, and golden-section steps taken after it.
    pub grid: usize,
    pub iterations: usize,
    pub rows: Vec<RowFit>,
    pub worst: Worst,
    /// Root mean square of every relative residual.
    pub rms: f64,
    pub reading: Reading,
    pub sources: Sources,
}

impl FittedLayer {
    /// The Maxwell matrix per µm of `lines` parallel lines on the layer.
    pub fn bus(&self, lines: usize, width: f64, spacing: f64) -> Result<Maxwell> {
        if lines == 0 {
            bail!("a bus on {} needs at least one line", self.name);
        }
        self.check_width(width)?;
        if !(spacing.is_finite() && spacing >= self.spacing * (1.0 - 1e-9)) {
            bail!("spacing {spacing} µm on {} is below the LEF minimum {} µm", self.name, self.spacing);
        }
        solve(&section(lines, width, spacing, self.thickness, self.height, self.eps_r))
    }

    /// Ω/µm of a line `width` µm wide: the setRC value scaled by minimum width / width.
    pub fn resistance_per_um(&self, width: f64) -> Result<f64> {
        self.check_width(width)?;
        Ok(self.resistance * self.width / width)
    }

    fn check_width(&self, width: f64) -> Result<()> {
        if !(width.is_finite() && width >= self.width * (1.0 - 1e-9)) {
            bail!("width {width} µm on {} is below the LEF minimum {} µm", self.name, self.width);
        }
        Ok(())
    }
}

fn section(lines: usize, width: f64, spacing: f64, thickness: f64, height: f64, eps_r: f64) -> CrossSection {
    let conductors = (0..lines).map(|k| Conductor { left: k as f64 * (width + spacing), bottom: height, width, thickness }).collect();
    CrossSection { conductors, eps_r, plane_above: None }
}

/// The middle line of a fit pattern at eps_r = 1: its whole C and its coupling to a nearest neighbour.
#[derive(Debug, Clone, Copy)]
struct Middle {
    total: f64,
    coupling: f64,
}

fn middle(width: f64, spacing: f64, thickness: f64, height: f64) -> Result<Middle> {
    let lines = 2 * NEIGHBOURS + 1;
    let charges = middle_charges(&section(lines, width, spacing, thickness, height, 1.0), &Mesh::default())?;
    let at = NEIGHBOURS;
    Ok(Middle { total: charges[at], coupling: -0.5 * (charges[at - 1] + charges[at + 1]) })
}

/// A rule value and the model's at eps_r = 1.
#[derive(Debug, Clone, Copy)]
struct Pair {
    rule: f64,
    model: f64,
}

/// The rule's values and the model's for one row. OpenRCX couples a wire to its nearest neighbours only,
/// so the model's coupling to farther lines counts as ground, C - 2 Cc. A row past the rules' coupling
/// cut-off has coupling 0 and a ground that holds that side's coupling too, so it is compared with C.
fn pairs(row: &crate::kit::rcx::Spacing, model: Middle, reading: Reading) -> (Option<Pair>, Pair) {
    let sides = match reading {
        Reading::PerSide => 2.0,
        Reading::PerWire => 1.0,
    };
    if row.coupling > 0.0 {
        (Some(Pair { rule: row.coupling, model: model.coupling }), Pair { rule: sides * row.ground, model: model.total - 2.0 * model.coupling })
    } else {
        (None, Pair { rule: sides * row.ground, model: model.total })
    }
}

/// The least-squares eps_r of relative residuals, which has a closed form because C is linear in eps_r,
/// and the sum of squares it leaves.
fn best_eps(items: &[Pair]) -> (f64, f64) {
    let ratio: Vec<f64> = items.iter().map(|pair| pair.model / pair.rule).collect();
    let eps = ratio.iter().sum::<f64>() / ratio.iter().map(|value| value * value).sum::<f64>();
    let cost = ratio.iter().map(|value| (eps * value - 1.0).powi(2)).sum();
    (eps, cost)
}

struct Geometry<'a> {
    pattern: &'a Pattern,
    thickness: f64,
    reading: Reading,
}

impl Geometry<'_> {
    fn models(&self, height: f64) -> Result<Vec<Middle>> {
        self.pattern.rows.par_iter().map(|row| middle(self.pattern.width, row.spacing, self.thickness, height)).collect()
    }

    fn items(&self, models: &[Middle]) -> Vec<Pair> {
        let mut items = vec![];
        for (row, model) in self.pattern.rows.iter().zip(models) {
            let (coupling, ground) = pairs(row, *model, self.reading);
            items.extend(coupling);
            items.push(ground);
        }
        items
    }

    fn cost(&self, height: f64) -> Result<f64> {
        let models = self.models(height)?;
        Ok(best_eps(&self.items(&models)).1)
    }
}

/// Brackets the minimum of `cost` on a geometric grid: the neighbours of the lowest point, which must not
/// be an end of the grid.
pub fn bracket(cost: impl Fn(f64) -> Result<f64>, search: &Search) -> Result<(f64, f64)> {
    if !(search.grid >= 3 && search.lowest > 0.0 && search.highest > search.lowest) {
        bail!("a bracketing grid needs 3 or more points over a positive range: {search:?}");
    }
    let step = (search.highest / search.lowest).powf(1.0 / (search.grid - 1) as f64);
    let points: Vec<f64> = (0..search.grid).map(|k| search.lowest * step.powi(k as i32)).collect();
    let costs = points.iter().map(|&point| cost(point)).collect::<Result<Vec<f64>>>()?;
    let mut lowest = 0;
    for (index, value) in costs.iter().enumerate() {
        if !value.is_finite() {
            bail!("the fit's cost at h = {} µm is {value}", points[index]);
        }
        if *value < costs[lowest] {
            lowest = index;
        }
    }
    if lowest == 0 || lowest == search.grid - 1 {
        bail!(
            "the fit's least cost lies at the end of the grid, h = {} µm, so no minimum is bracketed in [{}, {}] µm",
            points[lowest],
            search.lowest,
            search.highest
        );
    }
    Ok((points[lowest - 1], points[lowest + 1]))
}

pub fn fit_layer(wiring: &Wiring, name: &str) -> Result<FittedLayer> {
    fit_layer_with(wiring, name, &Search::default())
}

pub fn fit_layer_with(wiring: &Wiring, name: &str, search: &Search) -> Result<FittedLayer> {
    fit_reading(wiring, name, search, Reading::PerSide)
}

pub fn fit_reading(wiring: &Wiring, name: &str, search: &Search, reading: Reading) -> Result<FittedLayer> {
    let level: usize = name
        .strip_prefix('M')
        .and_then(|digits| digits.parse().ok())
        .filter(|level| *level >= 1)
        .with_context(|| format!("'{name}' is not a routing layer such as M2"))?;
    let lef = tech::layer_rules(&wiring.tech_lef, name)?;
    let rc = tech::layer_rc(&wiring.set_rc, name)?;

    // Thickness from the cells' PEX, else from the highest layer below that they use
    let mut thickness = None;
    for below in (1..=level).rev() {
        let from = format!("M{below}");
        if let Some(found) = tech::thickness(&wiring.netlists, &from)? {
            thickness = Some((found, (below != level).then_some(from)));
            break;
        }
    }
    let shown = wiring.netlists.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", ");
    let (thickness, thickness_from): (Sourced, Option<String>) = thickness.with_context(|| format!("no wire on {name} or below it in {shown}"))?;

    let rules = Rules::read(&wiring.rcx)?;
    let title = format!("Metal {level} OVER {}", level - 1);
    let pattern = rules.pattern(&title)?;
    if (pattern.width - lef.width.value).abs() > 1e-9 {
        bail!("{}:{}: {title} is at width {} µm, not the LEF minimum {} µm of {name}", wiring.rcx.display(), pattern.line, pattern.width, lef.width.value);
    }

    let geometry = Geometry { pattern, thickness: thickness.value, reading };
    let (low, high) = bracket(|height| geometry.cost(height), search)?;
    let (height, iterations) = numeric::golden(|height| geometry.cost(height), low, high, search.tolerance, search.iterations)?;
    let models = geometry.models(height)?;
    let (eps_r, _) = best_eps(&geometry.items(&models));
    if !(eps_r.is_finite() && eps_r >= 1.0) {
        bail!("{}: the fit of {title} gives eps_r {eps_r} at h = {height} µm, below that of vacuum", wiring.rcx.display());
    }

    let mut rows = vec![];
    let mut residuals = vec![];
    let mut labels = vec![];
    for (row, model) in pattern.rows.iter().zip(&models) {
        let (coupling, ground) = pairs(row, *model, reading);
        let relative = |pair: Pair| (eps_r * pair.model - pair.rule) / pair.rule;
        if let Some(pair) = coupling {
            residuals.push(relative(pair));
            labels.push((row.spacing, "Cc"));
        }
        residuals.push(relative(ground));
        labels.push((row.spacing, if coupling.is_some() { "Cg" } else { "C past the cut-off" }));
        rows.push(RowFit {
            spacing: row.spacing,
            rule_coupling: coupling.map(|pair| pair.rule),
            model_coupling: eps_r * model.coupling,
            rule_ground: ground.rule,
            model_ground: eps_r * ground.model,
            coupling_residual: coupling.map(relative),
            ground_residual: relative(ground),
        });
    }
    let (at, residual) = worst(&residuals)?;
    let worst = Worst { spacing: labels[at].0, quantity: labels[at].1, residual };
    let rms = (residuals.iter().map(|value| value * value).sum::<f64>() / residuals.len() as f64).sqrt();

    Ok(FittedLayer {
        name: name.to_string(),
        width: lef.width.value,
        pitch: lef.pitch.value,
        spacing: lef.spacing.value,
        thickness: thickness.value,
        height,
        eps_r,
        resistance: rc.resistance.value,
        set_rc_capacitance: rc.capacitance.value,
        pattern: title,
        grid: search.grid,
        iterations,
        rows,
        worst,
        rms,
        reading,
        sources: Sources {
            width: lef.width.place,
            spacing: lef.spacing.place,
            pitch: lef.pitch.place,
            thickness: thickness.place,
            thickness_from,
            set_rc: rc.resistance.place,
            pattern: format!("{}:{}", wiring.rcx.display(), pattern.line),
        },
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_minimum_at_the_grid_end_is_not_bracketed() {
        let search = Search { lowest: 0.01, highest: 1.0, grid: 5, ..Search::default() };
        let (low, high) = bracket(|x| Ok((x - 0.1f64).powi(2)), &search).unwrap();
        assert!(low < 0.1 && high > 0.1);
        assert!(bracket(Ok, &search).unwrap_err().to_string().contains("no minimum is bracketed"));
        assert!(bracket(|x| Ok(-x), &search).is_err());
    }

    #[test]
    fn eps_is_the_least_squares_scale() {
        let items = [Pair { rule: 2.0, model: 1.0 }, Pair { rule: 4.0, model: 2.0 }];
        let (eps, cost) = best_eps(&items);
        assert!((eps - 2.0).abs() < 1e-12 && cost < 1e-20);
    }
}
