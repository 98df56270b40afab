//! `rumble-couple prove energy`: rise_power plus fall_power of every timing group against a settled ngspice run.

use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::characterise::{self, ArcPlan, CellSetup, EnergySpans, Prepared, SETTLED};
use crate::liberty::model::TimingLibrary;
use crate::liberty::parse::{self, Group, Value};
use crate::liberty::{Header, Table};
use crate::spice::{Deck, Measures, Pool};

/// Each edge is followed by at least this much quiet, and by this many of its slower output transition
/// (rail to rail) past its delay where that is longer. BUFx8's supply settles about 100 ps after a fast
/// ramp into a light load, where its output has long settled.
pub const QUIET_LEAST: f64 = 0.5e-9;
pub const QUIET_TRANSITIONS: f64 = 10.0;

/// The largest step as a share of the faster output edge (rail to rail), as in the characteriser: the input
/// ramp's corners are breakpoints, so ngspice steps finely through a fast ramp by itself.
pub const STEP_SHARE: f64 = 1.0 / 50.0;

/// The share of the pair's energy that the second half of either quiet span may hold beyond its closing
/// current. A stacked cell's supply current falls off about as 1/t for nanoseconds while its internal nodes
/// move by leakage (NAND2xp5 A at 5 ps into 0.18 fF), which a thousandth never meets within 0.5 ns.
pub const SETTLE_SHARE: f64 = 1e-2;

/// One `internal_power` group of an output pin, its tables in seconds, farads and joules.
#[derive(Debug, Clone, PartialEq)]
pub struct PowerGroup {
    pub cell: String,
    pub pin: String,
    pub related: String,
    pub when: Option<String>,
    pub rise: Table,
    pub fall: Table,
    pub line: usize,
}

/// Every `internal_power` group of the output pins of a Liberty file.
pub fn read_power(path: &Path) -> Result<Vec<PowerGroup>> {
    let library = parse::read(path)?;
    let header = Header::from_library(&library, path)?;
    let (capacitance, voltage) = (header.capacitance_unit()?, header.voltage_unit()?);
    let scales = [header.time_unit()?, capacitance, capacitance * voltage * voltage];
    let at = |line: usize| format!("{}:{line}", path.display());
    let mut found = vec![];
    for cell in library.all("cell") {
        for pin in cell.all("pin") {
            if pin.simple("direction") != Some("output") {
                continue;
            }
            for group in pin.all("internal_power") {
                let related = group.simple("related_pin").with_context(|| format!("{}: an internal_power group of {} has no related_pin", at(group.line), cell.name()))?;
                let describe = format!("{} {related}->{}", cell.name(), pin.name());
                let table = |kind: &str| -> Result<Table> {
                    let mut tables = group.all(kind);
                    let table = tables.next().with_context(|| format!("{}: the internal_power group of {describe} has no {kind}", at(group.line)))?;
                    if let Some(second) = tables.next() {
                        bail!("{}: {describe} has a second {kind}", at(second.line));
                    }
                    power_table(table, &format!("{describe} {kind}"), scales, &at)
                };
                found.push(PowerGroup {
                    cell: cell.name().to_string(),
                    pin: pin.name().to_string(),
                    related: related.to_string(),
                    when: group.simple("when").map(str::to_string),
                    rise: table("rise_power")?,
                    fall: table("fall_power")?,
                    line: group.line,
                });
            }
        }
    }
    Ok(found)
}

/// A power table's own indices and values, scaled by `scales` (index_1, index_2, values).
fn power_table(group: &Group, what: &str, scales: [f64; 3], at: &dyn Fn(usize) -> String) -> Result<Table> {
    let attr = |name: &str| {
        group.attrs.iter().find(|attr| attr.name == name).with_context(|| format!("{}: {what} has no {name}", at(group.line)))
    };
    let numbers = |name: &str| -> Result<(Vec<f64>, usize, usize)> {
        let found = attr(name)?;
        let Value::Complex(texts) = &found.value else { bail!("{}: {what} {name} is no list", at(found.line)) };
        Ok((parse::numbers(texts, &format!("{}: {what} {name}", at(found.line)))?, texts.len(), found.line))
    };
    let (index_1, _, _) = numbers("index_1")?;
    let (index_2, _, _) = numbers("index_2")?;
    let (values, rows, line) = numbers("values")?;
    if rows != index_1.len() || values.len() != index_1.len() * index_2.len() {
        bail!("{}: {what} has {} values in {rows} rows for {} by {} points", at(line), values.len(), index_1.len(), index_2.len());
    }
    let scaled = |list: Vec<f64>, scale: f64| list.into_iter().map(|value| value * scale).collect();
    Table::new(scaled(index_1, scales[0]), scaled(index_2, scales[1]), scaled(values, scales[2])).with_context(|| format!("{}: {what}", at(group.line)))
}

/// One grid point of one group: the tables' rise and fall energy and ngspice's, joules.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub group: String,
    pub slew: f64,
    pub load: f64,
    pub table: (f64, f64),
    pub ngspice: (f64, f64),
}

impl Point {
    /// The larger of table over ngspice and ngspice over table, on rise plus fall.
    pub fn factor(&self) -> Result<f64> {
        let (table, ngspice) = (self.table.0 + self.table.1, self.ngspice.0 + self.ngspice.1);
        if !(table > 0.0 && ngspice > 0.0 && table.is_finite() && ngspice.is_finite()) {
            bail!(
                "{} at slew {:.4} ps, load {:.4} fF: the tables give {table:e} J and ngspice {ngspice:e} J, where both must be positive",
                self.group,
                self.slew * 1e12,
                self.load * 1e15
            );
        }
        Ok((table / ngspice).max(ngspice / table))
    }
}

/// The point of the greatest factor, the earlier of two equal. No point, or a point with no factor, is an error.
pub fn worst(points: &[Point]) -> Result<&Point> {
    let mut found: Option<(&Point, f64)> = None;
    for point in points {
        let factor = point.factor()?;
        if found.is_none_or(|(_, most)| factor > most) {
            found = Some((point, factor));
        }
    }
    found.map(|(point, _)| point).context("no energy point was compared")
}

/// Rise and fall energy of an energy deck, joules: each span's supply charge less the current standing before
/// its ramp over the span, times the supply, and the load's C V^2 off the rise. The output must reach each
/// rail, and the second half of the quiet time after each ramp may hold no more than SETTLE_SHARE of the pair's
/// energy beyond the current at its end.
pub fn edge_energies(measures: &Measures, spans: &EnergySpans, load: f64, vdd: f64, deck: &str) -> Result<(f64, f64)> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    for (name, rail) in [("v_risen", vdd), ("v_fallen", 0.0)] {
        let volts = read(name)?;
        if !((volts - rail).abs() <= SETTLED * vdd) {
            bail!("{deck}: {name} is {volts:.4} V, not within {:.0} % of {rail} V", SETTLED * 100.0);
        }
    }
    // A supply that delivers has a negative branch current
    let (rise_length, fall_length) = (spans.rise_length(), spans.fall_length());
    let rise = -vdd * (read("q_rise")? - read("i_before_rise")? * rise_length) - load * vdd * vdd;
    let fall = -vdd * (read("q_fall")? - read("i_before_fall")? * fall_length);
    let pair = rise + fall;
    if !(pair > 0.0 && pair.is_finite()) {
        bail!("{deck}: the rise and fall take {rise:e} J and {fall:e} J, which is no energy");
    }
    let halves = spans.halves();
    let tails = [
        ("rise", read("q_rise")? - read("q_rise_half")? - read("i_before_fall")? * (spans.fall - halves.0)),
        ("fall", read("q_fall")? - read("q_fall_half")? - read("i_fall_end")? * (spans.stop - halves.1)),
    ];
    for (edge, tail) in tails {
        if !((vdd * tail).abs() <= SETTLE_SHARE * pair) {
            bail!(
                "{deck}: the supply has not settled after the {edge}: the second half of the quiet time after its ramp holds {:e} J beyond its closing current, over {} of the pair's {pair:e} J",
                (vdd * tail).abs(),
                SETTLE_SHARE
            );
        }
    }
    Ok((rise, fall))
}

/// The quiet span after each edge and the largest step, from the arc's own delay and transition tables at the
/// point: QUIET_TRANSITIONS rail-to-rail output edges past the later delay, at least QUIET_LEAST, and
/// STEP_SHARE of the faster output edge.
pub fn quiet_and_step(per_slew: f64, delays: [f64; 2], transitions: [f64; 2]) -> Result<(f64, f64)> {
    let values = [per_slew, delays[0], delays[1], transitions[0], transitions[1]];
    if values.iter().any(|value| !value.is_finite()) || !(per_slew > 0.0 && transitions[0] > 0.0 && transitions[1] > 0.0) {
        bail!("no edge to size an energy deck by: transitions {:e} and {:e} s", transitions[0], transitions[1]);
    }
    let slowest = per_slew * transitions[0].max(transitions[1]);
    let fastest = per_slew * transitions[0].min(transitions[1]);
    let quiet = QUIET_LEAST.max(delays[0].max(delays[1]).max(0.0) + QUIET_TRANSITIONS * slowest);
    let step = STEP_SHARE * fastest;
    // On a whole picosecond, as the characteriser's windows are
    Ok(((quiet * 1e12 - 1e-6).ceil() / 1e12, step))
}

/// Every group's energy at every point of its tables, and the groups that the library leaves out.
pub struct Proof {
    pub points: Vec<Point>,
    pub left_out: Vec<String>,
}

/// Runs one energy deck a grid point of every arc of the plan's cells that the library writes.
pub fn prove(liberty: &Path, prepared: &Prepared, pool: &Pool) -> Result<Proof> {
    let power = read_power(liberty)?;
    let timing = TimingLibrary::read(&[PathBuf::from(liberty)])?;
    let setups = prepared.setups()?;
    let mut jobs: Vec<(String, f64, f64, (f64, f64), EnergySpans, f64)> = vec![];
    let mut decks: Vec<Deck> = vec![];
    let mut left_out = vec![];
    for (cell, setup) in setups.iter().enumerate() {
        for plan in characterise::arcs(cell, setup.spec)? {
            let when = plan.when.as_ref().map(|(when, _)| when.as_str());
            let name = plan.name(setup);
            let group = power.iter().find(|group| group.cell == setup.spec.name && group.pin == setup.spec.output && group.related == plan.pin && group.when.as_deref() == when);
            let arc = timing.arc(setup.spec.name, plan.pin, setup.spec.output, when).ok().filter(|arc| arc.when.as_deref() == when);
            let (group, arc) = match (group, arc) {
                (Some(group), Some(arc)) => (group, arc),
                (None, None) => {
                    left_out.push(name);
                    continue;
                }
                (None, Some(arc)) => bail!("{}:{}: {name} has a timing group but no internal_power group", liberty.display(), arc.line),
                (Some(group), None) => bail!("{}:{}: {name} has an internal_power group but no timing group", liberty.display(), group.line),
            };
            if group.rise.index_1 != group.fall.index_1 || group.rise.index_2 != group.fall.index_2 {
                bail!("{}:{}: the rise_power and fall_power of {name} have different indices", liberty.display(), group.line);
            }
            let width = group.rise.index_2.len();
            for (i, &slew) in group.rise.index_1.iter().enumerate() {
                for (j, &load) in group.rise.index_2.iter().enumerate() {
                    let at = i * width + j;
                    let (deck, spans) = point_deck(setup, &plan, arc, slew, load)?;
                    decks.push(deck);
                    jobs.push((name.clone(), slew, load, (group.rise.values[at], group.fall.values[at]), spans, setup.vdd));
                }
            }
        }
    }
    let results = pool.run(&decks, "energy")?;
    let mut points = vec![];
    for ((group, slew, load, table, spans, vdd), (measures, deck)) in jobs.into_iter().zip(results.iter().zip(&decks)) {
        let ngspice = edge_energies(measures, &spans, load, vdd, &deck.name)?;
        points.push(Point { group, slew, load, table, ngspice });
    }
    Ok(Proof { points, left_out })
}

fn point_deck(setup: &CellSetup, plan: &ArcPlan, arc: &crate::liberty::model::TimingArc, slew: f64, load: f64) -> Result<(Deck, EnergySpans)> {
    let delays = [arc.delay(true, slew, load)?, arc.delay(false, slew, load)?];
    let transitions = [arc.transition(true, slew, load)?, arc.transition(false, slew, load)?];
    let per_slew = setup.header.ramp_per_slew("rise")?.max(setup.header.ramp_per_slew("fall")?);
    let (quiet, step) = quiet_and_step(per_slew, delays, transitions).with_context(|| format!("{} at slew {:e} s, load {:e} F", plan.name(setup), slew, load))?;
    characterise::energy_deck(setup, plan, slew, load, quiet, step)
}

/// Every point as CSV, joules as femtojoules.
pub fn csv(points: &[Point]) -> Result<String> {
    let mut text = String::from("group,slew_ps,load_ff,table_rise_fj,table_fall_fj,ngspice_rise_fj,ngspice_fall_fj,factor\n");
    for point in points {
        writeln!(
            text,
            "\"{}\",{:.4},{:.4},{:.6},{:.6},{:.6},{:.6},{:.4}",
            point.group,
            point.slew * 1e12,
            point.load * 1e15,
            point.table.0 * 1e15,
            point.table.1 * 1e15,
            point.ngspice.0 * 1e15,
            point.ngspice.1 * 1e15,
            point.factor()?
        )?;
    }
    Ok(text)
}

/// The report: the method, the run, and each group's worst point.
pub fn report(proof: &Proof, run: &str) -> Result<String> {
    let worst = worst(&proof.points)?;
    let mut text = String::new();
    writeln!(text, "# Internal energy against ngspice\n")?;
    writeln!(
        text,
        "Each timing group's `rise_power` plus `fall_power` is held at every point of its tables against one ngspice\n\
         run of the kit cell, whose output rises and then falls behind straight input ramps of the point's slew into\n\
         a lumped load. Each edge is followed by at least {:.1} ns of quiet, and by {QUIET_TRANSITIONS} of its slower output\n\
         transitions past its delay where that is longer. An edge's energy is the supply's charge over its span,\n\
         less the current that stood before its ramp over the same span, times the supply, and the load's C V²\n\
         comes off the rise. The second half of the quiet time after each ramp must hold under {:.1} % of the pair's\n\
         energy beyond its closing current, or the run is an error. Signoff's `energy_factor` row holds the worst\n\
         factor of the sums, either way.\n",
        QUIET_LEAST * 1e9,
        SETTLE_SHARE * 100.0
    )?;
    writeln!(text, "Run: {run}.\n")?;
    writeln!(text, "Worst: a factor of {:.3}, {} at {:.0} ps and {:.2} fF.\n", worst.factor()?, worst.group, worst.slew * 1e12, worst.load * 1e15)?;
    writeln!(text, "| group | points | worst factor | slew (ps) | load (fF) | tables rise + fall (fJ) | ngspice rise + fall (fJ) |")?;
    writeln!(text, "| --- | --- | --- | --- | --- | --- | --- |")?;
    let mut names: Vec<&str> = vec![];
    for point in &proof.points {
        if !names.contains(&point.group.as_str()) {
            names.push(&point.group);
        }
    }
    for name in names {
        let own: Vec<Point> = proof.points.iter().filter(|point| point.group == name).cloned().collect();
        let point = self::worst(&own)?;
        writeln!(
            text,
            "| {name} | {} | {:.3} | {:.0} | {:.2} | {:.3} + {:.3} | {:.3} + {:.3} |",
            own.len(),
            point.factor()?,
            point.slew * 1e12,
            point.load * 1e15,
            point.table.0 * 1e15,
            point.table.1 * 1e15,
            point.ngspice.0 * 1e15,
            point.ngspice.1 * 1e15
        )?;
    }
    if !proof.left_out.is_empty() {
        writeln!(text, "\nGroups left out of the library, which stand on signoff/pending: {}.", proof.left_out.join(", "))?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        Measures { values: pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
    }

    fn point(group: &str, table: f64, ngspice: f64) -> Point {
        Point { group: group.into(), slew: 40e-12, load: 0.18e-15, table: (table / 2.0, table / 2.0), ngspice: (ngspice / 2.0, ngspice / 2.0) }
    }

    // Ramps of 50 ps, each followed by 950 ps: the second halves are 475 ps long.
    const SPANS: EnergySpans = EnergySpans { rise: 100e-12, rise_end: 150e-12, fall: 1100e-12, fall_end: 1150e-12, stop: 2100e-12 };

    /// A settled pair at 0.7 V: 2 fC drawn over the rise's 1 ns with 1 nA standing, 1.5 fC over the fall's.
    fn settled() -> Vec<(&'static str, f64)> {
        vec![
            ("v_risen", 0.7),
            ("v_fallen", 0.0),
            ("i_before_rise", -1e-9),
            ("q_rise", -2e-15 - 1e-18),
            ("q_rise_half", -2e-15 - 1e-18 + 0.475e-18),
            ("i_before_fall", -1e-9),
            ("q_fall", -1.5e-15 - 1e-18),
            ("q_fall_half", -1.5e-15 - 1e-18 + 0.475e-18),
            ("i_fall_end", -1e-9),
        ]
    }

    #[test]
    fn the_load_comes_off_the_rise_only_and_the_standing_current_off_both() {
        // Rise: 2 fC at 0.7 V is 1.4 fJ, less 0.5 fF × 0.49 V² = 0.245 fJ. Fall: 1.05 fJ.
        let (rise, fall) = edge_energies(&measures(&settled()), &SPANS, 0.5e-15, 0.7, "d").unwrap();
        assert!((rise - 1.155e-15).abs() < 1e-21 && (fall - 1.05e-15).abs() < 1e-21, "{rise:e} {fall:e}");
    }

    #[test]
    fn a_supply_still_drawing_at_a_span_end_fails() {
        // The pair holds 2.45 fJ with no load; 1 % of it is 24.5 aJ, 35 aC at 0.7 V.
        let limit = 24.5e-18 / 0.7;
        for (edge, (whole, half)) in [("rise", ("q_rise", "q_rise_half")), ("fall", ("q_fall", "q_fall_half"))] {
            for (extra, passes) in [(0.99 * limit, true), (1.01 * limit, false), (-1.01 * limit, false)] {
                let mut values = settled();
                let at = values.iter().position(|(name, _)| *name == half).unwrap();
                values[at].1 += extra;
                let result = edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "deck e");
                assert_eq!(result.is_ok(), passes, "{edge} {whole} {extra:e}: {result:?}");
                if !passes {
                    assert!(format!("{:#}", result.unwrap_err()).contains(&format!("after the {edge}")));
                }
            }
        }
    }

    #[test]
    fn an_output_short_of_its_rail_or_a_missing_measure_fails() {
        // 2 % of 0.7 V is 14 mV
        let mut values = settled();
        values[0].1 = 0.6861;
        assert!(edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "d").is_ok());
        values[0].1 = 0.6859;
        assert!(edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "d").unwrap_err().to_string().contains("v_risen"));
        let mut values = settled();
        values[1].1 = 0.0139;
        assert!(edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "d").is_ok());
        values[1].1 = 0.0141;
        assert!(edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "d").is_err());
        let values: Vec<(&str, f64)> = settled().into_iter().filter(|(name, _)| *name != "q_fall").collect();
        assert!(format!("{:#}", edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "deck q").unwrap_err()).contains("deck q"));
        let mut values = settled();
        values[3].1 = f64::NAN;
        assert!(edge_energies(&measures(&values), &SPANS, 0.0, 0.7, "d").is_err());
    }

    #[test]
    fn the_factor_is_taken_either_way_and_the_worst_in_both_orders() {
        assert!((point("a", 2.0e-15, 3.2e-15).factor().unwrap() - 1.6).abs() < 1e-12);
        assert!((point("a", 3.2e-15, 2.0e-15).factor().unwrap() - 1.6).abs() < 1e-12);
        for pair in [[point("a", 1.0e-15, 1.1e-15), point("b", 1.3e-15, 1.0e-15)], [point("b", 1.3e-15, 1.0e-15), point("a", 1.0e-15, 1.1e-15)]] {
            assert_eq!(worst(&pair).unwrap().group, "b");
        }
        let tied = [point("a", 1.0e-15, 1.2e-15), point("b", 1.2e-15, 1.0e-15)];
        assert_eq!(worst(&tied).unwrap().group, "a");
    }

    #[test]
    fn no_point_or_an_energy_that_is_no_energy_fails() {
        assert!(worst(&[]).is_err());
        assert!(worst(&[point("a", 1e-15, 1e-15), point("b", -0.1e-15, 1e-15)]).unwrap_err().to_string().contains("b at slew"));
        assert!(point("a", 1e-15, f64::NAN).factor().is_err());
        assert!(point("a", 1e-15, 0.0).factor().is_err());
    }

    #[test]
    fn the_quiet_span_is_at_least_its_floor_and_the_step_follows_the_faster_edge() {
        // Output edges of 8 and 16 ps (rail to rail 10 and 20 ps): 0.5 ns of quiet, and a fiftieth of 10 ps.
        let (quiet, step) = quiet_and_step(1.25, [5e-12, 7e-12], [8e-12, 16e-12]).unwrap();
        assert!((quiet - 0.5e-9).abs() < 1e-21 && (step - 0.2e-12).abs() < 1e-24, "{quiet:e} {step:e}");
        // A 120 ps transition (150 ps rail to rail) behind a 1 ns delay: 1 + 10 × 0.15 = 2.5 ns, whichever edge
        // holds them; the 16 ps transition sets the step.
        for (delays, transitions) in [([1e-9, 0.2e-9], [120e-12, 16e-12]), ([0.2e-9, 1e-9], [16e-12, 120e-12])] {
            let (quiet, step) = quiet_and_step(1.25, delays, transitions).unwrap();
            assert!((quiet - 2.5e-9).abs() < 1e-21 && (step - 0.4e-12).abs() < 1e-24, "{quiet:e} {step:e}");
        }
        // Either side of the floor: 1.5 ps + 10 × 50 ps is 501.5 ps, on a whole picosecond 502 ps; a delay below
        // zero counts as none.
        let (quiet, _) = quiet_and_step(1.25, [1.5e-12, 0.0], [40e-12, 8e-12]).unwrap();
        assert!((quiet - 502e-12).abs() < 1e-21, "{quiet:e}");
        let (quiet, _) = quiet_and_step(1.25, [-1e-12, -2e-12], [39.9e-12, 8e-12]).unwrap();
        assert!((quiet - 500e-12).abs() < 1e-21, "{quiet:e}");
        assert!(quiet_and_step(1.25, [5e-12, 5e-12], [0.0, 16e-12]).is_err());
        assert!(quiet_and_step(1.25, [f64::NAN, 5e-12], [8e-12, 16e-12]).is_err());
    }

    const LIBRARY: &str = r#"library (l) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_operating_conditions : tt;
  operating_conditions (tt) {
    voltage : 0.7;
    temperature : 25;
  }
  cell (c) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (e) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("1, 2", \
                  "3, 4");
        }
        fall_power (e) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ("5, 6", "7, 8");
        }
      }
    }
  }
}
"#;

    fn read(text: &str) -> Result<Vec<PowerGroup>> {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("p.lib");
        std::fs::write(&path, text).unwrap();
        read_power(&path)
    }

    #[test]
    fn power_tables_read_in_joules_with_their_group() {
        let groups = read(LIBRARY).unwrap();
        assert_eq!(groups.len(), 1);
        let group = &groups[0];
        assert_eq!((group.cell.as_str(), group.pin.as_str(), group.related.as_str(), group.when.as_deref()), ("c", "Y", "A", Some("B")));
        // fF × V² is the femtojoule
        assert!((group.rise.values[2] - 3e-15).abs() < 1e-27 && (group.fall.values[3] - 8e-15).abs() < 1e-27);
        assert!((group.rise.index_1[1] - 10e-12).abs() < 1e-24 && (group.fall.index_2[1] - 2e-15).abs() < 1e-27);
    }

    #[test]
    fn a_short_row_or_a_missing_table_fails_naming_the_line() {
        let short = LIBRARY.replace("values (\"5, 6\", \"7, 8\");", "values (\"5, 6\", \"7\");");
        let error = format!("{:#}", read(&short).unwrap_err());
        assert!(error.contains("p.lib:45") && error.contains("fall_power"), "{error}");
        assert!(format!("{:#}", read(&LIBRARY.replace("  time_unit : \"1ps\";\n", "")).unwrap_err()).contains("time_unit"));
        let garbled = LIBRARY.replace("\"3, 4\"", "\"3, x\"");
        assert!(format!("{:#}", read(&garbled).unwrap_err()).contains("'x'"));
        let start = LIBRARY.find("        fall_power").unwrap();
        let end = LIBRARY[start..].find("        }\n").unwrap() + start + 10;
        let missing = format!("{}{}", &LIBRARY[..start], &LIBRARY[end..]);
        let error = format!("{:#}", read(&missing).unwrap_err());
        assert!(error.contains("no fall_power") && error.contains("p.lib:33"), "{error}");
    }
}
