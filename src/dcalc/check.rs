//! ngspice decks that check the calculator at one point: its own driver and network, and the kit cell on the π.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::characterise::stimulus::Window;
use crate::characterise::{self, ArcPlan, CellSetup};
use crate::liberty::Table;
use crate::net::Pi;
use crate::spef;
use crate::spice::Deck;

use super::Thresholds;
use crate::ccsn::{Caps, Model};
use crate::net::measure::Waveform;
use super::thevenin::Driver;

/// The SPICE node of a name of the net, merged pins resolved.
fn place(net: &spef::Net, name: &str) -> Result<String> {
    if !net.holds(name) {
        bail!("net {}: {name} is on no node of the net", net.name);
    }
    Ok(node(net.node_of(name)))
}

/// The net's resistors and capacitors, couplings grounded.
fn network(net: &spef::Net, text: &mut String) -> Result<()> {
    for (k, res) in net.res.iter().enumerate() {
        writeln!(text, "r{k} {} {} {:e}", place(net, &res.a)?, place(net, &res.b)?, res.value)?;
    }
    for (k, cap) in net.caps.iter().enumerate() {
        writeln!(text, "c{k} {} 0 {:e}", place(net, &cap.node)?, cap.value)?;
    }
    Ok(())
}

/// The last crossings of a rising node's threshold and slew thresholds, as `t_mid_K`, `t_lower_K`, `t_upper_K`.
fn crossings(text: &mut String, measures: &mut Vec<String>, k: usize, at: &str, levels: (f64, f64, f64)) -> Result<()> {
    edge_crossings(text, measures, &k.to_string(), at, levels, true)
}

/// As `crossings` on either edge, the levels in volts, each the last crossing in the edge's direction.
fn edge_crossings(text: &mut String, measures: &mut Vec<String>, suffix: &str, at: &str, (mid, lower, upper): (f64, f64, f64), rising: bool) -> Result<()> {
    let direction = if rising { "rise" } else { "fall" };
    for (name, level) in [("t_mid", mid), ("t_lower", lower), ("t_upper", upper)] {
        writeln!(text, ".meas tran {name}_{suffix} when v({at})={level} {direction}=last")?;
        measures.push(format!("{name}_{suffix}"));
    }
    Ok(())
}

fn node(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

/// The Thevenin driver and the net's RC network in SPICE, couplings grounded, receiver pin capacitances added,
/// normalised to a 0 → 1 V swing. The ramp starts at `lead` so that the source is flat at time 0; each
/// receiver pin gets `t_mid_K`, `t_lower_K` and `t_upper_K` (K its place in `pins`), the times after `lead`.
pub fn network_deck(net: &spef::Net, driver_pin: &str, pins: &[(String, f64)], driver: &Driver, levels: (f64, f64, f64), stop: f64, step: f64) -> Result<Deck> {
    let (mid, lower, upper) = levels;
    let lead = 10.0 * step;
    let place = |name: &str| place(net, name);
    let mut text = String::new();
    writeln!(text, "* rumble-couple second simulation: net {}, the calculator's Thevenin driver into the SPEF's network, couplings grounded", net.name)?;
    writeln!(text, "vsrc src 0 pwl(0 0 {lead:e} 0 {:e} 1)", lead + driver.ramp)?;
    if driver.rd > 0.0 {
        writeln!(text, "rdrv src {} {:e}", place(driver_pin)?, driver.rd)?;
    } else {
        bail!("net {}: a driver of 0 Ω has no SPICE resistor", net.name);
    }
    network(net, &mut text)?;
    let mut measures = vec![];
    for (k, (pin, capacitance)) in pins.iter().enumerate() {
        let at = place(pin)?;
        writeln!(text, "cpin{k} {at} 0 {capacitance:e}")?;
        crossings(&mut text, &mut measures, k, &at, (mid, lower, upper))?;
    }
    writeln!(text, ".tran {step:e} {:e} 0 {step:e}", stop + lead)?;
    writeln!(text, ".end")?;
    // The measures are shifted back by the lead when read
    Ok(Deck { name: format!("second simulation of net {}", net.name), text, measures })
}

/// The switched current driver into the net's RC network, as `network_deck` writes the Thevenin one: a
/// behavioural source of the held current, scaled by its switching ramp, at the driver pin. The times of the
/// measures are after `lead`, with the switching starting at `lead` as well.
pub fn switched_deck(net: &spef::Net, driver_pin: &str, pins: &[(String, f64, f64)], threshold: f64, driver: &super::current::Switched, levels: (f64, f64, f64), stop: f64, step: f64) -> Result<Deck> {
    let (mid, lower, upper) = levels;
    let lead = 10.0 * step;
    let place = |name: &str| place(net, name);
    let at = place(driver_pin)?;
    let curve: Vec<String> = driver.drive.progress.iter().zip(&driver.drive.per_volt).map(|(p, i)| format!("{p:e},{i:e}")).collect();
    let share = if driver.ramp > 0.0 { format!("min(max((time-{lead:e})/{:e},0),1)", driver.ramp) } else { format!("u(time-{lead:e})") };
    let mut text = String::new();
    writeln!(text, "* rumble-couple second simulation: net {}, the calculator's switched current driver into the SPEF's network, couplings grounded", net.name)?;
    writeln!(text, "bdrv 0 {at} i={share}*pwl(v({at}),{})", curve.join(","))?;
    network(net, &mut text)?;
    let mut measures = vec![];
    for (k, (pin, first, second)) in pins.iter().enumerate() {
        let node_name = place(pin)?;
        // The receiver's capacitance steps from the first to the second value at its threshold
        writeln!(text, "bpin{k} {node_name} 0 i=(v({node_name})<{threshold:e} ? {first:e} : {second:e})*ddt(v({node_name}))")?;
        crossings(&mut text, &mut measures, k, &node_name, (mid, lower, upper))?;
    }
    writeln!(text, ".ic v({at})=0")?;
    writeln!(text, ".tran {step:e} {:e} 0 {step:e} uic", stop + lead)?;
    writeln!(text, ".end")?;
    Ok(Deck { name: format!("second simulation of net {} with the switched driver", net.name), text, measures })
}

/// A dc_current table in table2D's file layout: the count of input voltages (x), of output voltages (y),
/// both rows of volts, then one line per output voltage holding the amps at every input voltage.
pub fn table2d(table: &Table) -> String {
    let row = |values: &mut dyn Iterator<Item = f64>| values.map(|value| format!("{value:e}")).collect::<Vec<_>>().join(" ");
    let (nx, ny) = (table.index_1.len(), table.index_2.len());
    let mut text = String::from("* rumble-couple dc_current: x the stage input, y its output (V), amps into the output\n");
    text.push_str(&format!("{nx}\n{ny}\n"));
    text.push_str(&format!("{}\n{}\n", row(&mut table.index_1.iter().copied()), row(&mut table.index_2.iter().copied())));
    for j in 0..ny {
        text.push_str(&row(&mut (0..nx).map(|i| table.at_point(i, j))));
        text.push('\n');
    }
    text
}

/// Writes a table in table2D's layout under `folder` as `<BLAKE3 of the text>.table` and returns its absolute
/// path. The pool caches by the deck text alone, so the name must change with the values.
pub fn write_table(table: &Table, folder: &Path) -> Result<PathBuf> {
    let text = table2d(table);
    let folder = std::path::absolute(folder).with_context(|| format!("no absolute path for {}", folder.display()))?;
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let path = folder.join(format!("{}.table", blake3::hash(text.as_bytes()).to_hex()));
    if path.to_string_lossy().contains(['"', ' ']) {
        bail!("{}: a table2D file name cannot hold a quote or a space", path.display());
    }
    if std::fs::read_to_string(&path).ok().as_deref() != Some(text.as_str()) {
        crate::spice::cache::write_atomic(&path, text.as_bytes(), 0)?;
    }
    Ok(path)
}

/// The node read by a table2D source must stay on the table: `inside_X` divides by zero, so its measure
/// fails, where the node's extremes leave [low, high].
fn table_guard(text: &mut String, measures: &mut Vec<String>, node: &str, (low, high): (f64, f64)) -> Result<()> {
    // ngspice prints measure names in lower case
    let name = node.to_ascii_lowercase();
    writeln!(text, ".meas tran top_{name} max v({node})")?;
    writeln!(text, ".meas tran bottom_{name} min v({node})")?;
    writeln!(text, ".meas tran inside_{name} param='1/((top_{name}<={high:e})*(bottom_{name}>={low:e}))'")?;
    measures.push(format!("inside_{name}"));
    Ok(())
}

fn span(index: &[f64]) -> (f64, f64) {
    (index[0], index[index.len() - 1])
}

/// The changing part of the output's own capacitance as a source of its charge's current (`Caps::changing_charge`).
fn changing_output(text: &mut String, driver: &str, caps: &Caps, output_rises: bool, vdd: f64) -> Result<()> {
    if caps.output_change == 0.0 {
        return Ok(());
    }
    let (start, swing) = if output_rises { (0.0, vdd) } else { (vdd, -vdd) };
    let p = format!("((v({driver})-({start:e}))/({swing:e}))");
    let shape = format!("({p}<0 ? -0.5*{p} : ({p}>1 ? 0.5*({p}-1) : 0.5*({p}*{p}-{p})))");
    writeln!(text, "bchange {driver} 0 i=ddt({:e}*{shape})", caps.output_change * swing)?;
    Ok(())
}

fn overlap(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    (a.0.max(b.0), a.1.min(b.1))
}

/// The arc's CCS noise model as XSPICE table2D sources into the net's RC network, couplings grounded: each
/// stage's dc_current between its input and output nodes, the Miller and fitted capacitances as the calculator
/// integrates them, and each receiver pin's capacitance stepping from `first` to `second` at its threshold.
/// The nodes start at the stage's operating point on the input's first level. Times are those of `input`.
/// Each receiver pin gets `t_mid_K`, `t_lower_K` and `t_upper_K` and the driver pin `t_mid_driver`,
/// `t_lower_driver` and `t_upper_driver`, the last crossings of the thresholds in `th` on the output's edge.
/// The tables are written under `tables`.
#[allow(clippy::too_many_arguments)]
pub fn ccsn_deck(net: &spef::Net, driver_pin: &str, pins: &[(String, f64, f64)], model: &Model, caps: Caps, input: &Waveform, th: &Thresholds, vdd: f64, stop: f64, step: f64, tables: &Path) -> Result<Deck> {
    let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
    let output_rises = model.output_rises(input_rises);
    let volts = |progress: f64| if output_rises { progress * vdd } else { (1.0 - progress) * vdd };
    if !(stop > input.end() && step > 0.0 && step < stop) {
        bail!("net {}: a transient of {stop:e} s in steps of {step:e} s, with the input ending at {:e} s", net.name, input.end());
    }
    let driver = place(net, driver_pin)?;
    let mut text = String::new();
    writeln!(text, "* rumble-couple second simulation: net {}, the arc's CCS noise model as table2D sources into the SPEF's network, couplings grounded", net.name)?;
    let corners: Vec<String> = input.times.iter().zip(&input.volts).map(|(t, v)| format!("{t:e} {v:e}")).collect();
    writeln!(text, "vin input 0 pwl({})", corners.join(" "))?;

    // Stages
    let first_file = write_table(model.first.dc.table, tables)?;
    writeln!(text, ".model first table2d (offset=0.0 gain=1.0 order=2 file=\"{}\")", first_file.display())?;
    let mut measures = vec![];
    let first_span = (span(&model.first.dc.table.index_1), span(&model.first.dc.table.index_2));
    table_guard(&mut text, &mut measures, "input", first_span.0)?;
    let (internal0, output0) = match &model.last {
        Some(last) => {
            let internal = model.first.rest(input.volts[0])?;
            let last_file = write_table(last.dc.table, tables)?;
            let (miller_first, miller_last) = (model.first.miller(model.first.output_rises(input_rises)), last.miller(output_rises));
            writeln!(text, ".model last table2d (offset=0.0 gain=1.0 order=2 file=\"{}\")", last_file.display())?;
            writeln!(text, "afirst %vd(input 0) %vd(internal 0) %id(0 internal) first")?;
            writeln!(text, "alast %vd(internal 0) %vd({driver} 0) %id(0 {driver}) last")?;
            writeln!(text, "cmfirst input internal {miller_first:e}")?;
            writeln!(text, "cinternal internal 0 {:e}", caps.internal)?;
            writeln!(text, "cfeedback internal {driver} {:e}", caps.feedback)?;
            // The output's pull on the internal node (feedback) differs from the internal node's on the
            // output (the last Miller capacitance), so a source at the output carries the difference.
            writeln!(text, "bmlast {driver} 0 i={:e}*ddt(v({driver})-v(internal))", miller_last - caps.feedback)?;
            writeln!(text, "coutput {driver} 0 {:e}", caps.output)?;
            changing_output(&mut text, &driver, &caps, output_rises, vdd)?;
            let last_span = (span(&last.dc.table.index_1), span(&last.dc.table.index_2));
            table_guard(&mut text, &mut measures, "internal", overlap(first_span.1, last_span.0))?;
            table_guard(&mut text, &mut measures, &driver, last_span.1)?;
            (Some(internal), last.rest(internal)?)
        }
        None => {
            writeln!(text, "afirst %vd(input 0) %vd({driver} 0) %id(0 {driver}) first")?;
            writeln!(text, "cmfirst input {driver} {:e}", model.first.miller(output_rises))?;
            writeln!(text, "coutput {driver} 0 {:e}", caps.output)?;
            changing_output(&mut text, &driver, &caps, output_rises, vdd)?;
            table_guard(&mut text, &mut measures, &driver, first_span.1)?;
            (None, model.first.rest(input.volts[0])?)
        }
    };

    // Network and receivers
    network(net, &mut text)?;
    let level = volts(th.input);
    let before = if output_rises { "<" } else { ">" };
    for (k, (pin, first, second)) in pins.iter().enumerate() {
        let at = place(net, pin)?;
        if first == second {
            writeln!(text, "cpin{k} {at} 0 {first:e}")?;
        } else {
            writeln!(text, "bpin{k} {at} 0 i=(v({at}){before}{level:e} ? {first:e} : {second:e})*ddt(v({at}))")?;
        }
        edge_crossings(&mut text, &mut measures, &k.to_string(), &at, (level, volts(th.lower), volts(th.upper)), output_rises)?;
    }
    edge_crossings(&mut text, &mut measures, "driver", &driver, (volts(th.output), volts(th.lower), volts(th.upper)), output_rises)?;

    // Operating point on every node
    let mut nodes = vec![driver.clone()];
    for (a, b) in net.res.iter().map(|res| (&res.a, &res.b)).chain(net.caps.iter().map(|cap| (&cap.node, &cap.node))) {
        for name in [a, b] {
            let at = place(net, name)?;
            if !nodes.contains(&at) {
                nodes.push(at);
            }
        }
    }
    // uic starts a node left out of .ic at 0 V, and an input starting high would then kick the driver
    // through the Miller capacitance at time 0
    let mut set = vec![format!("v(input)={:e}", input.volts[0])];
    set.extend(nodes.iter().map(|node| format!("v({node})={output0:e}")));
    if let Some(internal) = internal0 {
        set.push(format!("v(internal)={internal:e}"));
    }
    writeln!(text, ".ic {}", set.join(" "))?;
    writeln!(text, ".tran {step:e} {stop:e} 0 {step:e} uic")?;
    writeln!(text, ".end")?;
    Ok(Deck { name: format!("second simulation of net {} with the CCS noise driver", net.name), text, measures })
}

/// The lead that `network_deck` puts before the ramp.
pub fn lead(step: f64) -> f64 {
    10.0 * step
}

/// The kit cell on the π (near, R, far) in the characteriser's delay deck for the arc.
pub fn cell_pi_deck(setup: &CellSetup, arc: &ArcPlan, rise: bool, slew: f64, pi: &Pi, window: &Window) -> Result<Deck> {
    let mut deck = characterise::delay_deck(setup, arc, rise, slew, pi.near, window)?;
    let line = deck.text.lines().find(|line| line.starts_with("cload ")).context("the delay deck has no cload line")?.to_string();
    let out = line.split_whitespace().nth(1).context("a cload line without a node")?.to_string();
    let extra = if pi.resistance > 0.0 && pi.far > 0.0 { format!("{line}\nrpi {out} far {:e}\ncfar far 0 {:e}", pi.resistance, pi.far) } else { line.clone() };
    deck.text = deck.text.replacen(&line, &extra, 1);
    deck.name = format!("{} on a π of {:.4} fF, {:.1} Ω, {:.4} fF", deck.name, pi.near * 1e15, pi.resistance, pi.far * 1e15);
    Ok(deck)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ccsn::{Ccsn, CcsnStage, StageType};

    #[test]
    fn a_table_comes_out_one_line_per_output_voltage() {
        // index_1 (x) holds 2 input voltages, index_2 (y) 3 output voltages; values[i * 3 + j] is at (x_i, y_j)
        let table = Table::new(vec![0.0, 0.7], vec![-0.1, 0.3, 0.8], vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0]).unwrap();
        let text = table2d(&table);
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
        assert_eq!(lines, ["2", "3", "0e0 7e-1", "-1e-1 3e-1 8e-1", "1e0 4e0", "2e0 5e0", "3e0 6e0"]);
    }

    #[test]
    fn a_table_file_is_named_by_its_contents() {
        let folder = tempfile::tempdir().unwrap();
        let mut table = Table::new(vec![0.0, 0.7], vec![-0.1, 0.3, 0.8], vec![1.0, 2.0, 3.0, 4.0, 5.0, 6.0]).unwrap();
        let first = write_table(&table, folder.path()).unwrap();
        assert!(first.is_absolute());
        assert_eq!(std::fs::read_to_string(&first).unwrap(), table2d(&table));
        assert_eq!(write_table(&table, folder.path()).unwrap(), first);
        table.values[5] = 6.5;
        assert_ne!(write_table(&table, folder.path()).unwrap(), first);
    }

    fn stage() -> CcsnStage {
        let index: Vec<f64> = (0..=40).map(|k| -0.35 + 0.035 * k as f64).collect();
        let values = index.iter().flat_map(|vi| index.iter().map(move |vo| 1e-4 * (0.7 - vi - vo))).collect();
        CcsnStage {
            is_inverting: true,
            stage_type: StageType::Both,
            dc_current: Table::new(index.clone(), index, values).unwrap(),
            miller_cap_rise: 0.1e-15,
            miller_cap_fall: 0.1e-15,
            output_voltage_rise: vec![],
            output_voltage_fall: vec![],
        }
    }

    fn net() -> spef::Net {
        spef::Net {
            name: "line0".into(),
            total: 1e-15,
            conns: vec![spef::Conn { port: false, pin: "drv0:Y".into(), direction: 'O' }, spef::Conn { port: false, pin: "rcv0:A".into(), direction: 'I' }],
            caps: vec![spef::Cap { node: "rcv0:A".into(), to: None, value: 1e-15 }],
            res: vec![spef::Res { a: "drv0:Y".into(), b: "rcv0:A".into(), value: 100.0 }],
            merged: vec![],
        }
    }

    fn deck(ccsn: &Ccsn, driver_pin: &str, stop: f64) -> Result<Deck> {
        let folder = tempfile::tempdir().unwrap();
        let model = Model::of(ccsn, "linear").unwrap();
        let th = Thresholds { output: 0.5, input: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
        let input = Waveform::ramp(10e-12, 30e-12, 0.7, 0.0).unwrap();
        let pins = [("rcv0:A".to_string(), 0.5e-15, 0.6e-15)];
        let caps = Caps { internal: 1e-15, feedback: 0.4e-15, output: 0.2e-15, output_change: 0.0 };
        ccsn_deck(&net(), driver_pin, &pins, &model, caps, &input, &th, 0.7, stop, 0.1e-12, folder.path())
    }

    #[test]
    fn a_two_stage_deck_carries_the_difference_of_the_miller_and_feedback_capacitances() {
        let ccsn = Ccsn { first: stage(), last: Some(stage()) };
        let text = deck(&ccsn, "drv0:Y", 200e-12).unwrap().text;
        // A falling input: the internal node rises, the output falls and the receiver steps below 0.35 V
        for line in ["cfeedback internal drv0_Y 4e-16", "bmlast drv0_Y 0 i=-3e-16*ddt(v(drv0_Y)-v(internal))", "v(input)=7e-1", "(v(rcv0_A)>3.5e-1 ? 5e-16 : 6e-16)", "when v(rcv0_A)=0.63 fall=last"] {
            assert!(text.contains(line), "no {line:?} in\n{text}");
        }
    }

    #[test]
    fn a_deck_without_its_driver_pin_or_past_its_window_fails() {
        let ccsn = Ccsn { first: stage(), last: None };
        let error = deck(&ccsn, "drv1:Y", 200e-12).unwrap_err().to_string();
        assert!(error.contains("drv1:Y is on no node"), "{error}");
        // The input ends at 30 ps
        assert!(deck(&ccsn, "drv0:Y", 30.1e-12).is_ok());
        let error = deck(&ccsn, "drv0:Y", 30e-12).unwrap_err().to_string();
        assert!(error.contains("with the input ending at"), "{error}");
    }
}
