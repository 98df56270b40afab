//! The calculator against ngspice: each of its drivers into the same network, and the kit cell on the π.

mod common;

use std::path::{Path, PathBuf};

use rumble_couple::bus::{NetEntry, NetsFile};
use rumble_couple::characterise::{self, stimulus};
use rumble_couple::ccsn::{Caps, Model, RampShape};
use rumble_couple::dcalc::run::{self, Inputs, NetResult};
use rumble_couple::dcalc::{Source, Thresholds, check, network};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::liberty::Table;
use rumble_couple::ccsn::{Ccsn, CcsnStage, StageType};
use rumble_couple::net::RcNetwork;
use rumble_couple::prove::stage::{self, Load, Point};
use rumble_couple::spef;
use rumble_couple::spice::Pool;
use rumble_couple::wire::{self, Wiring};

const LIMIT: f64 = 0.005;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn own_library() -> TimingLibrary {
    TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap()
}

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

fn error(ours: f64, theirs: f64) -> f64 {
    (ours - theirs) / theirs
}

/// A figure's line of the report, and whether it lies within the limit.
fn compare(what: &str, ours: f64, theirs: f64) -> bool {
    let miss = error(ours, theirs);
    let within = miss.abs() < LIMIT;
    println!("  {what:<28} calculator {:>9.3} ps  ngspice {:>9.3} ps  {:+.3} %{}", ours * 1e12, theirs * 1e12, miss * 100.0, if within { "" } else { "  MISS" });
    within
}

/// Stop and step for a deck: five times the slowest pin's delay and slew past `start`.
fn window(result: &NetResult, start: f64) -> (f64, f64) {
    let slowest = result.stage.pins.iter().map(|pin| pin.stage_delay + pin.slew).fold(result.stage.cell_delay + result.stage.driver_slew, f64::max);
    let stop = start + 5.0 * slowest.max(20e-12);
    (stop, stop / 40000.0)
}

/// A point's net as `stage::calculate_net` wrote it into `folder`, with the nets file's entry.
struct Placed {
    point: Point,
    result: NetResult,
    entry: NetEntry,
    net: spef::Net,
}

/// The first point of `cell` in file order on a resistive load whose driver is the one `wanted` picks.
fn first_point(library: &TimingLibrary, folder: &Path, cell: &str, wanted: fn(&Source) -> bool) -> Placed {
    let wiring = Wiring::from_env().unwrap();
    let points = stage::read_points(&root().join("tests/cases/stage/points.toml")).unwrap();
    for point in points.into_iter().filter(|point| point.cell == cell && point.load != Load::LumpedC) {
        let layer = wire::fit_layer(&wiring, &point.layer).unwrap();
        let result = stage::calculate_net(&point, library, &layer, folder, rumble_couple::dcalc::reduced::Transient::Whole(network::Counts::CALCULATOR)).unwrap_or_else(|error| panic!("{error:#}"));
        if wanted(&result.stage.source) {
            let place = folder.join(&point.name);
            let nets = NetsFile::read(&place.join(format!("{}.nets.toml", point.name))).unwrap();
            let entry = nets.nets.into_iter().find(|entry| entry.name == "line0").unwrap();
            let net = spef::read(&place.join(format!("{}.spef", point.name))).unwrap().net("line0").unwrap().clone();
            return Placed { point, result, entry, net };
        }
    }
    panic!("no resistive point of {cell} in tests/cases/stage/points.toml has the wanted driver");
}

fn driver_pin(entry: &NetEntry) -> String {
    format!("{}:{}", entry.driver.instance, entry.driver.to)
}

/// bus5 with the kit's own NLDM Liberty, which has neither holding curves nor CCS noise models.
fn bus5_shipped(folder: &Path) -> Inputs {
    let mut inputs = common::bus_inputs(folder, "bus5");
    inputs.libraries = vec![common::kit().shipped_liberty(Corner::Tt).unwrap()];
    inputs
}

fn net_of(inputs: &Inputs, library: &TimingLibrary, name: &str, rising: bool) -> (NetEntry, spef::Net, NetResult) {
    let nets = NetsFile::read(&inputs.nets).unwrap();
    let entry = nets.nets.into_iter().find(|entry| entry.name == name).unwrap();
    let net = spef::read(&inputs.spef).unwrap().net(name).unwrap().clone();
    let result = run::net_stage(library, &net, &entry, rising).unwrap();
    (entry, net, result)
}

#[test]
fn the_thevenin_driver_into_the_same_network_in_ngspice_gives_the_receiver_delay_and_slew() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = bus5_shipped(folder.path());
    let library = TimingLibrary::read(&inputs.libraries).unwrap();
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());
    let mut misses = vec![];

    // The INVx1 victim in the middle, both edges, rising normalised
    for rising in [true, false] {
        let (entry, net, result) = net_of(&inputs, &library, "line2", rising);
        let Source::Thevenin(fit) = &result.stage.source else { panic!("line2 {}: the {} driver, not the Thevenin one", edge(rising), result.driver_model) };
        let header = library.header(&entry.driver.cell).unwrap();
        let th = run::thresholds(header, header, rising);
        let caps = run::pin_caps(&library, &entry, rising).unwrap();
        let (stop, step) = window(&result, fit.driver.ramp);
        let deck = check::network_deck(&net, &driver_pin(&entry), &caps, &fit.driver, (th.input, th.lower, th.upper), stop, step).unwrap();
        let measures = pool.run(&[deck], "the Thevenin driver").unwrap().remove(0);
        let shift = fit.driver.start - check::lead(step);
        println!("line2 {}: Thevenin driver, Ceff {:.4} fF, Rd {:.1} Ω", edge(rising), fit.ceff * 1e15, fit.driver.rd);
        for (k, pin) in result.stage.pins.iter().enumerate() {
            let delay = measures.get(&format!("t_mid_{k}")).unwrap() + shift;
            let slew = (measures.get(&format!("t_upper_{k}")).unwrap() - measures.get(&format!("t_lower_{k}")).unwrap()) / th.derate;
            for (what, ours, theirs) in [("delay", pin.stage_delay, delay), ("slew", pin.slew, slew)] {
                if !compare(&format!("{} {what}", pin.pin), ours, theirs) {
                    misses.push(format!("line2 {} {} {what}", edge(rising), pin.pin));
                }
            }
        }
    }
    assert!(misses.is_empty(), "past {} %: {misses:?}", LIMIT * 100.0);
}

#[test]
fn the_current_source_driver_into_the_same_network_in_ngspice_gives_the_receiver_delay_and_slew() {
    let folder = tempfile::tempdir().unwrap();
    let library = own_library();
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());

    // Five of MAJIxp5's six groups have holding curves and no CCS noise model
    let placed = first_point(&library, folder.path(), "MAJIxp5_ASAP7_75t_R", |source| matches!(source, Source::Current(..)));
    let Source::Current(fit, switched) = &placed.result.stage.source else { unreachable!() };
    let rising = placed.result.rising;
    let header = library.header(&placed.entry.driver.cell).unwrap();
    let th = run::thresholds(header, library.header(&placed.entry.receivers[0].cell).unwrap(), rising);
    let pins: Vec<(String, f64, f64)> = placed.result.stage.pins.iter().map(|pin| (pin.pin.clone(), pin.first, pin.second)).collect();
    let (stop, step) = window(&placed.result, switched.start.max(0.0) + switched.ramp);
    let deck = check::switched_deck(&placed.net, &driver_pin(&placed.entry), &pins, th.input, switched, (th.input, th.lower, th.upper), stop, step).unwrap();
    let measures = pool.run(&[deck], "the current-source driver").unwrap().remove(0);
    let shift = switched.start - check::lead(step);
    println!("{} {} {} {}: current-source driver, Ceff {:.4} fF", placed.point.name, placed.point.cell, placed.result.arc, edge(rising), fit.ceff * 1e15);
    let mut misses = vec![];
    for (k, pin) in placed.result.stage.pins.iter().enumerate() {
        let delay = measures.get(&format!("t_mid_{k}")).unwrap() + shift;
        let slew = (measures.get(&format!("t_upper_{k}")).unwrap() - measures.get(&format!("t_lower_{k}")).unwrap()) / th.derate;
        for (what, ours, theirs) in [("delay", pin.stage_delay, delay), ("slew", pin.slew, slew)] {
            if !compare(&format!("{} {what}", pin.pin), ours, theirs) {
                misses.push(format!("{} {} {what}", placed.point.name, pin.pin));
            }
        }
    }
    assert!(misses.is_empty(), "past {} %: {misses:?}", LIMIT * 100.0);
}

#[test]
fn the_driver_pin_delay_at_ceff_against_the_kit_cell_on_the_pi() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus5");
    let library = own_library();
    let spec = catalogue::find("INVx1_ASAP7_75t_R").unwrap();
    let prepared = characterise::prepare(&common::kit(), folder.path(), Corner::Tt, &[spec]).unwrap();
    let setup = prepared.setups().unwrap().remove(0);
    let arc = characterise::arcs(0, spec).unwrap().remove(0);
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());

    for rising in [true, false] {
        let (_, _, result) = net_of(&inputs, &library, "line2", rising);
        let stage = &result.stage;
        let window = stimulus::Window { step: 0.1e-12, stop: 1.5e-9 };
        let deck = check::cell_pi_deck(&setup, &arc, rising, result.input_slew, &stage.pi, &window).unwrap();
        let measures = pool.run(&[deck], "the cell on the π").unwrap().remove(0);
        let ramp = stimulus::ramp(&prepared.header, result.input_slew, arc.input_rises(rising)).unwrap();
        let delay = measures.get("t_mid").unwrap() - ramp.t_mid;
        let difference = error(stage.cell_delay, delay);
        println!("line2 {}: {} driver, driver-pin delay at Ceff {:.4} fF {:.3} ps, the kit cell on the π {:.3} ps ({:+.2} %)",
            edge(rising), result.driver_model, stage.ceff * 1e15, stage.cell_delay * 1e12, delay * 1e12, difference * 100.0);
        // A swapped edge or a Ceff of the total load is off by far more than this
        assert!(difference.abs() < 0.10, "{difference}");
    }
}

/// The CCS noise deck of a placed point: its model, caps and input as the calculator drove them.
fn ccsn_run(library: &TimingLibrary, placed: &Placed, tables: &Path, pool: &Pool) -> (rumble_couple::spice::Measures, f64, Thresholds) {
    let driver = &placed.entry.driver;
    let when = (!driver.when.is_empty()).then_some(driver.when.as_str());
    let arc = library.arc(&driver.cell, &driver.from, &driver.to, when).unwrap();
    let header = library.header(&driver.cell).unwrap();
    let Source::Ccsn(caps) = placed.result.stage.source else { unreachable!() };
    let model = Model::of(arc.ccsn.as_ref().unwrap(), &arc.to_string()).unwrap();
    let rising = placed.result.rising;
    let vdd = header.nominal_voltage;
    let (input, threshold) = header.ramp_shape().unwrap().ramp(placed.result.input_slew, model.input_rises(rising), vdd).unwrap();
    let th = run::thresholds(header, library.header(&placed.entry.receivers[0].cell).unwrap(), rising);
    let pins: Vec<(String, f64, f64)> = placed.result.stage.pins.iter().map(|pin| (pin.pin.clone(), pin.first, pin.second)).collect();
    let (stop, step) = window(&placed.result, input.end());
    let deck = check::ccsn_deck(&placed.net, &driver_pin(&placed.entry), &pins, &model, caps, &input, &th, vdd, stop, step, tables).unwrap();
    println!("{} {} {} {}: {} stage(s), caps internal {:.4} fF, feedback {:.4} fF, output {:.4} fF changing by {:+.4} fF along the edge, Ceff {:.4} fF",
        placed.point.name, driver.cell, placed.result.arc, edge(rising), if model.last.is_some() { 2 } else { 1 }, caps.internal * 1e15, caps.feedback * 1e15, caps.output * 1e15, caps.output_change * 1e15, placed.result.stage.ceff * 1e15);
    (pool.run(&[deck], "the CCS noise driver").unwrap_or_else(|error| panic!("{error:#}")).remove(0), threshold, th)
}

#[test]
fn the_ccsn_tables_as_table2d_sources_give_the_receiver_delay_and_slew() {
    let folder = tempfile::tempdir().unwrap();
    let library = own_library();
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());
    let tables = folder.path().join("tables");
    let cells = ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_SL", "MAJIxp5_ASAP7_75t_R"];
    let mut misses = vec![];
    for cell in cells {
        let placed = first_point(&library, folder.path(), cell, |source| matches!(source, Source::Ccsn(_)));
        let (measures, threshold, th) = ccsn_run(&library, &placed, &tables, &pool);
        let read = |name: &str| measures.get(name).unwrap();
        let stage = &placed.result.stage;
        let mut figures = vec![
            ("driver pin delay".to_string(), stage.cell_delay, read("t_mid_driver") - threshold),
            ("driver pin slew".to_string(), stage.driver_slew, (read("t_upper_driver") - read("t_lower_driver")) / th.derate),
        ];
        for (k, pin) in stage.pins.iter().enumerate() {
            figures.push((format!("{} delay", pin.pin), pin.stage_delay, read(&format!("t_mid_{k}")) - threshold));
            figures.push((format!("{} slew", pin.pin), pin.slew, (read(&format!("t_upper_{k}")) - read(&format!("t_lower_{k}"))) / th.derate));
        }
        for (what, ours, theirs) in figures {
            if !compare(&what, ours, theirs) {
                misses.push(format!("{} {cell} {what} {:+.3} %", placed.point.name, error(ours, theirs) * 100.0));
            }
        }
    }
    assert!(misses.is_empty(), "past {} %: {misses:?}", LIMIT * 100.0);
}

/// A linear inverter, I = G (VDD − V_in − V_out), on output voltages from `bottom` to 1.05 V, with 0.2 fF of
/// Miller capacitance.
fn linear(bottom: f64) -> Ccsn {
    let inputs: Vec<f64> = (0..=40).map(|k| -0.35 + 0.035 * k as f64).collect();
    let outputs: Vec<f64> = (0..=40).map(|k| bottom + (1.05 - bottom) * k as f64 / 40.0).collect();
    let values = inputs.iter().flat_map(|vi| outputs.iter().map(move |vo| 1e-4 * (0.7 - vi - vo))).collect();
    let stage = CcsnStage {
        is_inverting: true,
        stage_type: StageType::Both,
        dc_current: Table::new(inputs, outputs.clone(), values).unwrap(),
        miller_cap_rise: 0.2e-15,
        miller_cap_fall: 0.2e-15,
        output_voltage_rise: vec![],
        output_voltage_fall: vec![],
    };
    Ccsn { first: stage, last: None }
}

fn small_net() -> spef::Net {
    let conn = |pin: &str, direction| spef::Conn { port: false, pin: pin.into(), direction };
    spef::Net {
        name: "line0".into(),
        total: 1.5e-15,
        conns: vec![conn("drv0:Y", 'O'), conn("rcv0:A", 'I')],
        caps: vec![spef::Cap { node: "line0:1".into(), to: None, value: 1e-15 }, spef::Cap { node: "rcv0:A".into(), to: None, value: 0.5e-15 }],
        res: vec![spef::Res { a: "drv0:Y".into(), b: "line0:1".into(), value: 200.0 }, spef::Res { a: "line0:1".into(), b: "rcv0:A".into(), value: 200.0 }],
        merged: vec![],
    }
}

const LINEAR_TH: Thresholds = Thresholds { output: 0.5, input: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
const LINEAR_SHAPE: RampShape = RampShape { per_slew: 1.0, threshold_rise: 0.5, threshold_fall: 0.5, start: 10e-12 };
const LINEAR_SLEW: f64 = 20e-12;

/// The linear stage's deck on `small_net`, a rising input and so a falling output, with the receiver
/// stepping from 0.5 fF to 0.6 fF at half the supply.
fn linear_deck(ccsn: &Ccsn, tables: &Path) -> (rumble_couple::spice::Deck, PathBuf) {
    let model = Model::of(ccsn, "linear").unwrap();
    let (input, _) = LINEAR_SHAPE.ramp(LINEAR_SLEW, true, 0.7).unwrap();
    let pins = [("rcv0:A".to_string(), 0.5e-15, 0.6e-15)];
    let deck = check::ccsn_deck(&small_net(), "drv0:Y", &pins, &model, Caps::output(0.5e-15), &input, &LINEAR_TH, 0.7, 300e-12, 0.05e-12, tables).unwrap();
    (deck, check::write_table(&ccsn.first.dc_current, tables).unwrap())
}

#[test]
fn a_ccsn_deck_with_its_table_missing_or_a_node_off_its_table_fails() {
    let folder = tempfile::tempdir().unwrap();
    let tables = folder.path().join("tables");

    // The table file gone before the run: ngspice cannot open it
    let (deck, file) = linear_deck(&linear(-0.35), &tables);
    std::fs::remove_file(&file).unwrap();
    let missing = common::pool(&folder.path().join("missing"), &common::kit_osdi()).run(std::slice::from_ref(&deck), "a missing table");
    let message = format!("{:#}", missing.expect_err("a deck without its table passed"));
    println!("missing table: {message}");
    assert!(message.contains("exited with"), "{message}");

    // The same deck with its table runs and the output falls through the receiver
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());
    let (deck, _) = linear_deck(&linear(-0.35), &tables);
    let measures = pool.run(&[deck], "a linear stage").unwrap_or_else(|error| panic!("{error:#}")).remove(0);
    let ccsn = linear(-0.35);
    let model = Model::of(&ccsn, "linear").unwrap();
    let loaded = RcNetwork::from_spef_driven_at(&small_net(), "drv0:Y", &[("rcv0:A".to_string(), 0.5e-15)]).unwrap();
    let switch = network::Switch { node: loaded.receivers()[0].node, level: 0.35, step: 0.1e-15 };
    let ours = network::stage(&model, Caps::output(0.5e-15), &LINEAR_SHAPE, LINEAR_SLEW, false, &loaded, &[switch], &LINEAR_TH, 0.7, network::Counts::CALCULATOR, "line0").unwrap();
    let threshold = LINEAR_SHAPE.start + 0.5 * LINEAR_SLEW;
    println!("linear stage on its table:");
    let within = [
        compare("rcv0:A delay", ours.pins[0].stage_delay, measures.get("t_mid_0").unwrap() - threshold),
        compare("rcv0:A slew", ours.pins[0].slew, measures.get("t_upper_0").unwrap() - measures.get("t_lower_0").unwrap()),
    ];
    assert!(within.iter().all(|within| *within), "the linear stage misses {} %", LIMIT * 100.0);

    // The output falls to ground, past the table's first output voltage of 0.05 V
    let (deck, _) = linear_deck(&linear(0.05), &tables);
    let off = pool.run(&[deck], "a node off its table");
    let message = format!("{:#}", off.expect_err("a deck whose node left its table passed"));
    println!("off the table: {message}");
    assert!(message.contains("inside_drv0_y"), "{message}");
}
