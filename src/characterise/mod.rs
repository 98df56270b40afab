//! Characterisation: decks for every arc, grid point, pin and input state of the chosen cells, run through the
//! pool, and assembled into the project's Liberty (architecture §3).

pub mod between;
pub mod grid;
pub mod stimulus;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::kit::catalogue::{self, CellSpec, Sense};
use crate::kit::{CellNetlist, Corner, Header, Kit};
use crate::liberty::{self, Arc, InputPin, Leakage, Library, Table};
use crate::spice::{self, Deck, Measures, Pool};
use stimulus::{Ramp, spice as num};

/// ngspice's options in every deck: the KLU solver, gear integration, and a relative tolerance ten times
/// finer than ngspice's default.
pub const OPTIONS: &str = "klu method=gear reltol=1e-4 chgtol=1e-16";

/// The input slew and load of the pin-capacitance decks: the grid's 10 ps point and lightest load.
pub const CAPACITANCE_SLEW: f64 = 10e-12;

/// How far an output may end from its rail, as a share of the supply, before a deck fails.
pub const SETTLED: f64 = 0.02;

/// What one cell needs in every deck.
pub struct CellSetup<'a> {
    pub spec: &'static CellSpec,
    pub netlist: CellNetlist,
    pub netlist_file: PathBuf,
    pub models: PathBuf,
    pub header: &'a Header,
    pub vdd: f64,
    pub temp: f64,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl CellSetup<'_> {
    fn max_load(&self) -> f64 {
        *self.loads.last().expect("a load grid")
    }

    /// The values every template shares.
    fn base(&self, title: String) -> Result<BTreeMap<&'static str, String>> {
        let mut nodes = vec![];
        for port in &self.netlist.ports {
            let known = port == "VDD" || port == "VSS" || self.spec.inputs.contains(&port.as_str()) || port == self.spec.output;
            if !known {
                bail!("{}: the port {port} of the kit's netlist is no supply and no pin of the plan", self.spec.name);
            }
            nodes.push(port.to_ascii_lowercase());
        }
        Ok(BTreeMap::from([
            ("title", title),
            ("models", self.models.display().to_string()),
            ("netlist", self.netlist_file.display().to_string()),
            ("temp", format!("{}", self.temp)),
            ("options", OPTIONS.to_string()),
            ("nodes", nodes.join(" ")),
            ("cell", self.spec.name.to_string()),
            ("vdd", format!("{}", self.vdd)),
            ("out", self.spec.output.to_ascii_lowercase()),
        ]))
    }

    /// Values of an input edge into a load: the ramp, window and step.
    fn edge(&self, values: &mut BTreeMap<&'static str, String>, pin: &str, rising: bool, ramp: &Ramp, load: f64, stop: f64) {
        let (from, to) = if rising { (0.0, self.vdd) } else { (self.vdd, 0.0) };
        values.insert("held", String::new());
        values.insert("pin", pin.to_ascii_lowercase());
        values.insert("v_from", format!("{from}"));
        values.insert("v_to", format!("{to}"));
        values.insert("t_start", num(ramp.t_start));
        values.insert("t_end", num(ramp.t_end));
        values.insert("load", num(load));
        // ngspice's last time point may fall a rounding short of the window's end, so every value is read
        // at `stop` and the run goes a picosecond further.
        values.insert("step", num(stimulus::step(ramp)));
        values.insert("t_read", num(stop));
        values.insert("stop", num(stop + 1e-12));
    }
}

/// One deck's purpose, for reading its measures back.
#[derive(Debug, Clone)]
enum Purpose {
    Delay { cell: usize, rise: bool, i: usize, j: usize, ramp: Ramp },
    Energy { cell: usize, rise: bool, i: usize, j: usize, ramp: Ramp, stop: f64, load: f64 },
    Capacitance { cell: usize, pin: usize, rising: bool, ramp: Ramp, stop: f64 },
    Leakage { cell: usize, state: usize, output_high: bool, inputs: Vec<(String, f64)> },
}

/// The output of one input edge in a one-input cell.
fn output_rises(sense: Sense, input_rises: bool) -> bool {
    match sense {
        Sense::Positive => input_rises,
        Sense::Negative => !input_rises,
    }
}

/// Delay and slew of an output edge from the delay deck's measures.
pub fn delay_and_slew(measures: &Measures, ramp: &Ramp, header: &Header, vdd: f64, rise: bool, deck: &str) -> Result<(f64, f64)> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let (t_mid, t_last, first, second, end) = (read("t_mid")?, read("t_mid_last")?, read("t_first")?, read("t_second")?, read("v_end")?);
    let rail = if rise { vdd } else { 0.0 };
    if (end - rail).abs() > SETTLED * vdd {
        bail!("{deck}: the output ends at {end:.4} V, not within {:.0} % of {rail} V", SETTLED * 100.0);
    }
    if (t_last - t_mid).abs() > 1e-15 {
        bail!("{deck}: the output crosses its threshold more than once ({t_mid:e} s and {t_last:e} s)");
    }
    let derate = header.number("slew_derate_from_library")?;
    let slew = (second - first) / derate;
    let delay = t_mid - ramp.t_mid;
    if !(slew > 0.0 && delay.is_finite()) {
        bail!("{deck}: slew {slew:e} s, delay {delay:e} s");
    }
    Ok((delay, slew))
}

/// What every deck of a corner needs: the shipped header, the model card, and each cell's netlist and area.
pub struct Prepared {
    pub corner: Corner,
    pub header: Header,
    pub models: PathBuf,
    pub vdd: f64,
    pub temp: f64,
    pub cells: Vec<(&'static CellSpec, CellNetlist, PathBuf, f64)>,
}

/// Reads the kit for the cells and writes each cell's netlist, as ngspice runs it, into `build/kit/`.
pub fn prepare(kit: &Kit, build: &Path, corner: Corner, cells: &[&'static CellSpec]) -> Result<Prepared> {
    let header = kit.header(corner)?;
    let models = kit.model_card(corner)?;
    let vdd = header.vdd()?;
    let temp = header.temperature()?;
    let folder = build.join("kit");
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let mut found = vec![];
    for spec in cells {
        if !spec.built {
            bail!("{}: the characteriser does not take this cell yet (its arcs need the Boolean-difference reader)", spec.name);
        }
        let netlist = kit.cell_netlist(spec.name)?;
        let netlist_file = folder.join(format!("{}.sp", spec.name));
        spice::cache::write_atomic(&netlist_file, netlist.text.as_bytes(), 0)?;
        let area = kit.area(spec.name)?;
        found.push((*spec, netlist, netlist_file, area));
    }
    Ok(Prepared { corner, header, models, vdd, temp, cells: found })
}

impl Prepared {
    pub fn setups(&self) -> Result<Vec<CellSetup<'_>>> {
        let mut setups = vec![];
        for (spec, netlist, netlist_file, _) in &self.cells {
            setups.push(CellSetup {
                spec,
                netlist: netlist.clone(),
                netlist_file: netlist_file.clone(),
                models: self.models.clone(),
                header: &self.header,
                vdd: self.vdd,
                temp: self.temp,
                slews: grid::slews()?,
                loads: grid::loads(spec.max_load_ff * 1e-15)?,
            });
        }
        Ok(setups)
    }
}

/// Characterises the prepared cells and returns the library.
pub fn characterise(prepared: &Prepared, pool: &Pool) -> Result<Library> {
    let setups = prepared.setups()?;
    let areas: Vec<f64> = prepared.cells.iter().map(|cell| cell.3).collect();
    let mut plan: Vec<(Purpose, Deck)> = vec![];
    for (c, setup) in setups.iter().enumerate() {
        plan_cell(c, setup, &mut plan)?;
    }
    let decks: Vec<Deck> = plan.iter().map(|(_, deck)| deck.clone()).collect();
    let found = pool.run(&decks, &format!("characterise {}", prepared.corner.name()))?;
    assemble(&setups, &areas, &plan, &found, prepared.corner)
}

fn plan_cell(c: usize, setup: &CellSetup, plan: &mut Vec<(Purpose, Deck)>) -> Result<()> {
    let spec = setup.spec;
    let sense = catalogue::single_input_sense(spec)?;
    let pin = spec.inputs[0];
    let energy_slews = grid::every_other(&setup.slews);
    let energy_loads = grid::every_other(&setup.loads);
    for rise in [true, false] {
        let input_rises = output_rises(sense, rise);
        let out_edge = if rise { "rise" } else { "fall" };
        for (i, &slew) in setup.slews.iter().enumerate() {
            let ramp = stimulus::ramp(setup.header, slew, input_rises)?;
            for (j, &load) in setup.loads.iter().enumerate() {
                plan.push((Purpose::Delay { cell: c, rise, i, j, ramp }, delay_deck(setup, pin, rise, &ramp, slew, load)?));
            }
        }
        for (i, &slew) in energy_slews.iter().enumerate() {
            let ramp = stimulus::ramp(setup.header, slew, input_rises)?;
            for (j, &load) in energy_loads.iter().enumerate() {
                let stop = stimulus::stop(&ramp, load, setup.max_load());
                let title = format!("{} {pin}->{} {out_edge} slew {:.4} ps load {:.4} fF", spec.name, spec.output, slew * 1e12, load * 1e15);
                let mut values = setup.base(title.clone())?;
                setup.edge(&mut values, pin, input_rises, &ramp, load, stop);
                let deck = spice::ENERGY.render(format!("energy {title}"), &values)?;
                plan.push((Purpose::Energy { cell: c, rise, i, j, ramp, stop, load }, deck));
            }
        }
    }
    for (p, pin) in spec.inputs.iter().enumerate() {
        for rising in [true, false] {
            let ramp = stimulus::ramp(setup.header, CAPACITANCE_SLEW, rising)?;
            let load = setup.loads[0];
            let stop = stimulus::stop(&ramp, load, setup.max_load());
            let title = format!("{} pin {pin} {}", spec.name, if rising { "rising" } else { "falling" });
            let mut values = setup.base(title.clone())?;
            setup.edge(&mut values, pin, rising, &ramp, load, stop);
            let deck = spice::CAPACITANCE.render(format!("capacitance {title}"), &values)?;
            plan.push((Purpose::Capacitance { cell: c, pin: p, rising, ramp, stop }, deck));
        }
    }
    for (state, high) in [false, true].into_iter().enumerate() {
        let when = if high { pin.to_string() } else { format!("!{pin}") };
        let title = format!("{} when {when}", spec.name);
        let mut values = setup.base(title.clone())?;
        let (node, volts) = (pin.to_ascii_lowercase(), if high { setup.vdd } else { 0.0 });
        // Each held input's source and its current: a gate held high leaks too, and that power is the cell's.
        values.insert("inputs", format!("v{node} {node} 0 {volts}\n.meas tran i_in_{node} find i(v{node}) at=10p"));
        values.insert("load", num(setup.loads[0]));
        let deck = spice::LEAKAGE.render(format!("leakage {title}"), &values)?;
        plan.push((Purpose::Leakage { cell: c, state, output_high: output_rises(sense, high), inputs: vec![(format!("i_in_{node}"), volts)] }, deck));
    }
    Ok(())
}

/// The delay deck of one output edge at one point.
pub fn delay_deck(setup: &CellSetup, pin: &str, rise: bool, ramp: &Ramp, slew: f64, load: f64) -> Result<Deck> {
    let spec = setup.spec;
    let header = setup.header;
    let out_edge = if rise { "rise" } else { "fall" };
    let stop = stimulus::stop(ramp, load, setup.max_load());
    let title = format!("{} {pin}->{} {out_edge} slew {:.4} ps load {:.4} fF", spec.name, spec.output, slew * 1e12, load * 1e15);
    let mut values = setup.base(title.clone())?;
    input_edge_values(setup, &mut values, pin, ramp, load, stop, rise)?;
    let lower = header.pct(&format!("slew_lower_threshold_pct_{out_edge}"))? * setup.vdd;
    let upper = header.pct(&format!("slew_upper_threshold_pct_{out_edge}"))? * setup.vdd;
    let (first, second) = if rise { (lower, upper) } else { (upper, lower) };
    values.insert("edge", out_edge.to_string());
    values.insert("v_mid", format!("{}", header.pct(&format!("output_threshold_pct_{out_edge}"))? * setup.vdd));
    values.insert("v_first", format!("{first}"));
    values.insert("v_second", format!("{second}"));
    spice::DELAY.render(format!("delay {title}"), &values)
}

fn input_edge_values(setup: &CellSetup, values: &mut BTreeMap<&'static str, String>, pin: &str, ramp: &Ramp, load: f64, stop: f64, rise: bool) -> Result<()> {
    let sense = catalogue::single_input_sense(setup.spec)?;
    let input_rises = output_rises(sense, rise);
    setup.edge(values, pin, input_rises, ramp, load, stop);
    Ok(())
}

fn assemble(setups: &[CellSetup], areas: &[f64], plan: &[(Purpose, Deck)], found: &[Measures], corner: Corner) -> Result<Library> {
    let mut cells = vec![];
    for (c, setup) in setups.iter().enumerate() {
        let n = setup.slews.len() * setup.loads.len();
        let energy_slews = grid::every_other(&setup.slews);
        let energy_loads = grid::every_other(&setup.loads);
        let m = energy_slews.len() * energy_loads.len();
        // [rise, fall] of each table.
        let mut delay = [vec![f64::NAN; n], vec![f64::NAN; n]];
        let mut slew = [vec![f64::NAN; n], vec![f64::NAN; n]];
        let mut energy = [vec![f64::NAN; m], vec![f64::NAN; m]];
        let mut caps = vec![[f64::NAN; 2]; setup.spec.inputs.len()];
        let mut leakage = vec![f64::NAN; 2];
        for ((purpose, deck), measures) in plan.iter().zip(found) {
            match purpose {
                Purpose::Delay { cell, rise, i, j, ramp } if *cell == c => {
                    let (d, s) = delay_and_slew(measures, ramp, setup.header, setup.vdd, *rise, &deck.name)?;
                    let e = usize::from(!*rise);
                    delay[e][i * setup.loads.len() + j] = d;
                    slew[e][i * setup.loads.len() + j] = s;
                }
                Purpose::Energy { cell, rise, i, j, ramp, stop, load } if *cell == c => {
                    let e = usize::from(!*rise);
                    energy[e][i * energy_loads.len() + j] = internal_energy(measures, ramp, *stop, *load, setup.vdd, *rise, &deck.name)?;
                }
                Purpose::Capacitance { cell, pin, rising, ramp, stop } if *cell == c => {
                    caps[*pin][usize::from(!*rising)] = pin_capacitance(measures, ramp, *stop, setup.vdd, *rising, &deck.name)?;
                }
                Purpose::Leakage { cell, state, output_high, inputs } if *cell == c => {
                    leakage[*state] = leakage_power(measures, setup.vdd, *output_high, inputs, &deck.name)?;
                }
                _ => {}
            }
        }
        let table = |values: &Vec<f64>| Table::new(setup.slews.clone(), setup.loads.clone(), values.clone());
        let energy_table = |values: &Vec<f64>| Table::new(energy_slews.clone(), energy_loads.clone(), values.clone());
        let spec = setup.spec;
        let pin = spec.inputs[0];
        let arc = Arc {
            related: pin.to_string(),
            sense: catalogue::single_input_sense(spec)?,
            when: None,
            cell_rise: table(&delay[0]).with_context(|| format!("{} cell_rise", spec.name))?,
            cell_fall: table(&delay[1]).with_context(|| format!("{} cell_fall", spec.name))?,
            rise_transition: table(&slew[0]).with_context(|| format!("{} rise_transition", spec.name))?,
            fall_transition: table(&slew[1]).with_context(|| format!("{} fall_transition", spec.name))?,
            rise_power: energy_table(&energy[0]).with_context(|| format!("{} rise_power", spec.name))?,
            fall_power: energy_table(&energy[1]).with_context(|| format!("{} fall_power", spec.name))?,
        };
        let inputs = spec
            .inputs
            .iter()
            .zip(&caps)
            .map(|(name, pair)| InputPin { name: name.to_string(), rise_capacitance: pair[0], fall_capacitance: pair[1] })
            .collect();
        let states = vec![Leakage { when: format!("!{pin}"), watts: leakage[0] }, Leakage { when: pin.to_string(), watts: leakage[1] }];
        cells.push(liberty::Cell {
            name: spec.name.to_string(),
            area: areas[c],
            inputs,
            output: spec.output.to_string(),
            function: spec.function.to_string(),
            max_capacitance: setup.max_load(),
            leakage: states,
            arcs: vec![arc],
        });
    }
    Ok(Library { name: format!("rumble_couple_{}", corner.name()), cells })
}

/// Energy that the supply gives over the edge beyond its standing current, less the load's C V^2 where the
/// output rises: Liberty's internal energy.
pub fn internal_energy(measures: &Measures, ramp: &Ramp, stop: f64, load: f64, vdd: f64, rise: bool, deck: &str) -> Result<f64> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let end = read("v_end")?;
    let rail = if rise { vdd } else { 0.0 };
    if (end - rail).abs() > SETTLED * vdd {
        bail!("{deck}: the output ends at {end:.4} V, not within {:.0} % of {rail} V", SETTLED * 100.0);
    }
    // ngspice's current through a source runs from its + node through it, so a supply that delivers is negative.
    let drawn = -vdd * (read("q_vdd")? - read("i_vdd_end")? * (stop - ramp.t_start));
    Ok(drawn - if rise { load * vdd * vdd } else { 0.0 })
}

/// Charge over swing at an input pin.
pub fn pin_capacitance(measures: &Measures, ramp: &Ramp, stop: f64, vdd: f64, rising: bool, deck: &str) -> Result<f64> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let charge = -(read("q_in")? - read("i_in_end")? * (stop - ramp.t_start));
    let swing = if rising { vdd } else { -vdd };
    let farads = charge / swing;
    if !(farads > 0.0) {
        bail!("{deck}: the input takes {charge:e} C over a {swing} V swing, which is no capacitance");
    }
    Ok(farads)
}

/// The standing power of one input state: what the supply and every held input source give, with the output
/// checked at its level. `inputs` pairs each input source's current measure with its voltage.
pub fn leakage_power(measures: &Measures, vdd: f64, output_high: bool, inputs: &[(String, f64)], deck: &str) -> Result<f64> {
    let read = |name: &str| measures.get(name).with_context(|| deck.to_string());
    let out = read("v_out")?;
    let rail = if output_high { vdd } else { 0.0 };
    if (out - rail).abs() > 0.1 * vdd {
        bail!("{deck}: the output stands at {out:.4} V, not at its {rail} V level");
    }
    let mut watts = -vdd * read("i_vdd")?;
    for (name, volts) in inputs {
        watts -= volts * read(name)?;
    }
    if !(watts > 0.0) {
        bail!("{deck}: the supply gives {watts:e} W, which is no leakage");
    }
    Ok(watts)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(pairs: &[(&str, f64)]) -> Measures {
        Measures { values: pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect() }
    }

    const RAMP: Ramp = Ramp { t_start: 10e-12, t_end: 22.5e-12, t_mid: 16.25e-12 };

    #[test]
    fn internal_energy_takes_off_the_load_on_a_rise_only() {
        // 1e-15 C drawn over 1 ns with no standing current, 0.7 V: 0.7 fJ; a 0.5 fF load takes 0.245 fJ.
        let m = measures(&[("q_vdd", -1e-15), ("i_vdd_end", 0.0), ("v_end", 0.7)]);
        let rise = internal_energy(&m, &RAMP, 1e-9, 0.5e-15, 0.7, true, "d").unwrap();
        assert!((rise - (0.7e-15 - 0.245e-15)).abs() < 1e-21, "{rise}");
        let m = measures(&[("q_vdd", -1e-15), ("i_vdd_end", 0.0), ("v_end", 0.0)]);
        let fall = internal_energy(&m, &RAMP, 1e-9, 0.5e-15, 0.7, false, "d").unwrap();
        assert!((fall - 0.7e-15).abs() < 1e-21, "{fall}");
    }

    #[test]
    fn standing_current_is_taken_off_the_charge() {
        // -1 uA standing over 990 ps is -0.99 fC of the -1.99 fC drawn.
        let m = measures(&[("q_vdd", -1.99e-15), ("i_vdd_end", -1e-6), ("v_end", 0.0)]);
        let fall = internal_energy(&m, &RAMP, 1e-9, 0.5e-15, 0.7, false, "d").unwrap();
        assert!((fall - 0.7e-15).abs() < 1e-21, "{fall}");
    }

    #[test]
    fn pin_capacitance_has_one_sign_for_both_edges() {
        let up = pin_capacitance(&measures(&[("q_in", -0.42e-15), ("i_in_end", 0.0)]), &RAMP, 1e-9, 0.7, true, "d").unwrap();
        let down = pin_capacitance(&measures(&[("q_in", 0.42e-15), ("i_in_end", 0.0)]), &RAMP, 1e-9, 0.7, false, "d").unwrap();
        assert!((up - 0.6e-15).abs() < 1e-24 && (down - 0.6e-15).abs() < 1e-24, "{up} {down}");
        assert!(pin_capacitance(&measures(&[("q_in", 0.42e-15), ("i_in_end", 0.0)]), &RAMP, 1e-9, 0.7, true, "d").is_err());
    }

    #[test]
    fn an_unsettled_output_or_a_double_crossing_fails() {
        let header = crate::kit::Kit::from_env().unwrap().header(Corner::Tt).unwrap();
        let good = [("t_mid", 30e-12), ("t_mid_last", 30e-12), ("t_first", 25e-12), ("t_second", 41e-12), ("v_end", 0.7)];
        let (d, s) = delay_and_slew(&measures(&good), &RAMP, &header, 0.7, true, "d").unwrap();
        assert!((d - 13.75e-12).abs() < 1e-18 && (s - 16e-12).abs() < 1e-18, "{d} {s}");
        let mut late = good;
        late[4] = ("v_end", 0.68);
        assert!(delay_and_slew(&measures(&late), &RAMP, &header, 0.7, true, "d").is_err());
        let mut twice = good;
        twice[1] = ("t_mid_last", 60e-12);
        assert!(delay_and_slew(&measures(&twice), &RAMP, &header, 0.7, true, "d").is_err());
    }

    #[test]
    fn leakage_needs_the_output_at_its_level() {
        let m = measures(&[("i_vdd", -70e-12), ("v_out", 0.7), ("i_in_a", 0.0)]);
        let low = [("i_in_a".to_string(), 0.0)];
        assert!((leakage_power(&m, 0.7, true, &low, "d").unwrap() - 49e-12).abs() < 1e-18);
        assert!(leakage_power(&m, 0.7, false, &low, "d").is_err());
    }

    #[test]
    fn a_high_input_adds_its_gate_leakage() {
        // 70 pA from the 0.7 V supply and 10 pA from the input held at 0.7 V: 49 pW + 7 pW.
        let m = measures(&[("i_vdd", -70e-12), ("v_out", 0.0), ("i_in_a", -10e-12)]);
        let high = [("i_in_a".to_string(), 0.7)];
        assert!((leakage_power(&m, 0.7, false, &high, "d").unwrap() - 56e-12).abs() < 1e-18);
        let missing = [("i_in_b".to_string(), 0.7)];
        assert!(leakage_power(&m, 0.7, false, &missing, "d").is_err());
    }
}
