//! Second simulations of the power and capacitance figures of the project's Liberty.
//!
//! Signoff compares pin capacitance, leakage and internal energy only within a factor of 1.35, so these tests
//! hold the product to a tighter bound. Each test takes one figure as the product computes it: its own deck
//! template, rendered for INVx1_ASAP7_75t_R at tt, run by the product's `Pool` (two workers, in a tempdir
//! build folder), read by the product's own function (`leakage_power`, `pin_capacitance`, `internal_energy`).
//! It then compares that figure with a second simulation that the test writes itself: its own deck text, its
//! own analysis and measurement, run with `ngspice -b` in a tempdir of its own. Both simulate the same device
//! (the kit's model card and the cell's subckt as `prepare` writes it for ngspice); nothing of the product's
//! measurement is shared. The bound is 2 %: a factor of 2, a swapped edge or a swapped sense misses it by far.
//!
//! The product's deck values come from `CellSetup::base` and `CellSetup::edge`, which are private, so
//! `product_values` writes them out again. Every test first proves that copy exact: with the delay deck's own
//! values added, it must render `decks/delay.sp` to the very text of the public `characterise::delay_deck` for
//! the same edge, ramp and load (a template fails on any value without a placeholder, so every value counts).
//!
//! The arithmetic of `internal_energy`, `pin_capacitance` and `leakage_power` on made-up measures is unit-tested
//! in src/characterise/mod.rs and is not repeated here.
//!
//! A check that cannot run fails: a missing kit, ngspice or `.meas` is a panic, never a skip.

mod common;

use std::collections::BTreeMap;

use rumble_couple::characterise::stimulus::{self, Ramp, Window};
use rumble_couple::characterise::{self, CAPACITANCE_SLEW, CellSetup, OPTIONS, Prepared, grid};
use rumble_couple::kit::{Corner, Kit, catalogue};
use rumble_couple::spice::{self, Measures, Pool, PoolConfig};
use tempfile::TempDir;

const CELL: &str = "INVx1_ASAP7_75t_R";
/// The agreement every figure must reach, as a share of the second simulation's value.
const BOUND: f64 = 0.02;
/// The kit's tt operating conditions, written by hand for the second simulations (and checked against the
/// header that the product reads).
const VDD: f64 = 0.7;
const TEMP: f64 = 25.0;

/// The product's side of a test: the kit, the prepared cell and a pool, all in one tempdir build folder.
struct Product {
    kit: Kit,
    prepared: Prepared,
    pool: Pool,
    _build: TempDir,
}

fn product() -> Product {
    let kit = Kit::from_env().expect("the kit: $PDK_ROOT and $FLOW_HOME must name the ASAP7 kit");
    let build = tempfile::tempdir().expect("a tempdir build folder");
    let spec = catalogue::find(CELL).expect("INVx1 in the catalogue");
    let prepared = characterise::prepare(&kit, build.path(), Corner::Tt, &[spec]).expect("prepare INVx1 at tt");
    let config = PoolConfig {
        build: build.path().to_path_buf(),
        jobs: 2,
        launcher: vec![],
        osdi: kit.osdi_file().expect("the kit's osdi").to_path_buf(),
        ngspice: "ngspice".into(),
        progress: false,
    };
    let pool = Pool::new(config).expect("the product's pool: is ngspice on PATH?");
    assert_eq!(prepared.vdd, VDD, "the tt supply of the kit's header");
    assert_eq!(prepared.temp, TEMP, "the tt temperature of the kit's header");
    // The second decks write their ramps by hand: a 10 ps slew between 10 % and 90 % with a derate of 1 is a
    // straight ramp of 12.5 ps from rail to rail.
    let header = &prepared.header;
    for edge in ["rise", "fall"] {
        let pct = |name: &str| header.pct(&format!("{name}_{edge}")).expect("a threshold of the kit's header");
        assert_eq!((pct("slew_lower_threshold_pct"), pct("slew_upper_threshold_pct")), (0.1, 0.9), "the kit's slew thresholds");
    }
    assert_eq!(header.number("slew_derate_from_library").unwrap(), 1.0, "the kit's slew derate");
    // The second decks connect the subckt by hand, in the kit's port order.
    assert_eq!(prepared.cells[0].1.ports, ["VSS", "VDD", "A", "Y"], "the port order of the kit's INVx1");
    Product { kit, prepared, pool, _build: build }
}

/// The values of `CellSetup::base` (src/characterise/mod.rs), written out again.
fn base_values(setup: &CellSetup, title: String) -> BTreeMap<&'static str, String> {
    let nodes: Vec<String> = setup.netlist.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    BTreeMap::from([
        ("title", title),
        ("models", setup.models.display().to_string()),
        ("netlist", setup.netlist_file.display().to_string()),
        ("temp", format!("{}", setup.temp)),
        ("options", OPTIONS.to_string()),
        ("nodes", nodes.join(" ")),
        ("cell", setup.spec.name.to_string()),
        ("vdd", format!("{}", setup.vdd)),
        ("out", setup.spec.output.to_ascii_lowercase()),
    ])
}

/// The values of `CellSetup::base` and `CellSetup::edge` for an edge at pin A, written out again.
fn product_values(setup: &CellSetup, title: String, input_rises: bool, ramp: &Ramp, load: f64, window: &Window) -> BTreeMap<&'static str, String> {
    let num = stimulus::spice;
    let (from, to) = if input_rises { (0.0, setup.vdd) } else { (setup.vdd, 0.0) };
    let mut values = base_values(setup, title);
    values.extend([
        ("held", String::new()),
        ("pin", "a".to_string()),
        ("v_from", format!("{from}")),
        ("v_to", format!("{to}")),
        ("t_start", num(ramp.t_start)),
        ("t_end", num(ramp.t_end)),
        ("load", num(load)),
        ("step", num(window.step)),
        ("t_read", num(window.stop)),
        ("stop", num(window.stop + 1e-12)),
    ]);
    values
}

/// Proves `product_values` exact for one edge of the inverter: with the delay deck's own values it renders the
/// text of the product's public `delay_deck`.
fn assert_values_are_the_products(setup: &CellSetup, output_rises: bool, ramp: &Ramp, slew: f64, load: f64, window: &Window) {
    let header = setup.header;
    let edge = if output_rises { "rise" } else { "fall" };
    let title = format!("{CELL} A->Y {edge} slew {:.4} ps load {:.4} fF step {:.4} ps", slew * 1e12, load * 1e15, window.step * 1e12);
    let mut values = product_values(setup, title.clone(), !output_rises, ramp, load, window);
    let pct = |name: String| header.pct(&name).unwrap() * setup.vdd;
    let (lower, upper) = (pct(format!("slew_lower_threshold_pct_{edge}")), pct(format!("slew_upper_threshold_pct_{edge}")));
    let (first, second) = if output_rises { (lower, upper) } else { (upper, lower) };
    values.insert("edge", edge.to_string());
    values.insert("t_half", stimulus::spice(characterise::half_time(ramp, window.stop)));
    values.insert("v_mid", format!("{}", pct(format!("output_threshold_pct_{edge}"))));
    values.insert("v_first", format!("{first}"));
    values.insert("v_second", format!("{second}"));
    let copied = spice::DELAY.render(format!("delay {title}"), &values).expect("the delay template");
    let arc = characterise::arcs(0, setup.spec).expect("the inverter's arc").remove(0);
    let product = characterise::delay_deck(setup, &arc, output_rises, slew, load, window).expect("the product's delay deck");
    assert_eq!(copied.text, product.text, "the test's copy of the product's deck values has drifted from CellSetup::base/edge");
}

/// Runs one of the product's decks through its pool.
fn run_product(pool: &Pool, deck: spice::Deck) -> Measures {
    pool.run(&[deck], "second_simulation").expect("the product's deck").remove(0)
}


/// The first lines of every second deck: the kit's model card and the cell's subckt (the device under test,
/// which both sides share), the corner's temperature, and the inverter wired by hand.
fn second_header(product: &Product, title: &str) -> String {
    let (_, _, netlist_file, _) = &product.prepared.cells[0];
    format!(
        "* second simulation: {title}\n.include \"{}\"\n.include \"{}\"\n.temp {TEMP}\nxdut vss vdd a y {CELL}\nvvdd vdd 0 {VDD}\nvvss vss 0 0\n",
        product.prepared.models.display(),
        netlist_file.display()
    )
}

/// Asserts the agreement and prints it.
fn agree(what: &str, product: f64, second: f64) {
    let error = (product - second) / second;
    eprintln!("{what}: product {product:.6e}, second simulation {second:.6e}, error {:+.3} %", error * 100.0);
    assert!(product.is_finite() && second.is_finite() && second != 0.0, "{what}: {product} against {second}");
    assert!(
        error.abs() <= BOUND,
        "{what}: product {product:e} against second simulation {second:e}: {:+.2} %, beyond {} %",
        error * 100.0,
        BOUND * 100.0
    );
}

/// Leakage of one input state: the product's transient deck (`decks/leakage.sp`) read by `leakage_power`,
/// against an operating point of the test's own. Definition on both sides: the power that the supply and the
/// held input source give, P = -(VDD i(vvdd) + V_A i(va)), ngspice's current through a source being positive
/// from its + node through the source, so that a source that delivers has a negative current.
fn leakage(high: bool) {
    let product = product();
    let setup = product.prepared.setups().unwrap().remove(0);
    let volts = if high { VDD } else { 0.0 };
    let when = if high { "A" } else { "!A" };

    // The product's figure: its leakage deck for this state. (Its base values are proved on an edge.)
    let ramp = stimulus::ramp(setup.header, CAPACITANCE_SLEW, true).unwrap();
    let window = stimulus::window(&ramp, 1.25, None).unwrap();
    assert_values_are_the_products(&setup, false, &ramp, CAPACITANCE_SLEW, setup.loads[0], &window);
    let title = format!("{CELL} when {when}");
    let mut values = base_values(&setup, title.clone());
    values.insert("inputs", format!("va a 0 {volts}\n.meas tran i_in_a find i(va) at=10p"));
    values.insert("load", stimulus::spice(setup.loads[0]));
    let deck = spice::LEAKAGE.render(format!("leakage {title}"), &values).unwrap();
    let measures = run_product(&product.pool, deck);
    let figure = characterise::leakage_power(&measures, setup.vdd, !high, &[("i_in_a".to_string(), volts)], "leakage").unwrap();

    // The second simulation: an operating point at ngspice's default options, both currents printed. (The
    // product's deck lowers gmin to 1e-15 S; here the default 1e-12 S and 1e-15 S printed the same currents.)
    let deck = format!(
        "{}va a 0 {volts}\n.control\nop\nprint i(vvdd) i(va) v(y)\n.endc\n.end\n",
        second_header(&product, &format!("{CELL} leakage when {when}, operating point"))
    );
    let log = common::ngspice_batch(&product.kit, &deck);
    let (i_vdd, i_a, v_y) = (common::printed(&log, "i(vvdd)"), common::printed(&log, "i(va)"), common::printed(&log, "v(y)"));
    eprintln!("when {when}: i(vvdd) = {i_vdd:e} A, i(va) = {i_a:e} A, v(y) = {v_y} V");
    assert!((v_y - if high { 0.0 } else { VDD }).abs() < 0.01, "the inverter's output stands at {v_y} V");
    let second = -(VDD * i_vdd + volts * i_a);
    agree(&format!("{CELL} leakage when {when} (W)"), figure, second);
}

#[test]
fn leakage_with_a_high_matches_an_operating_point() {
    leakage(true);
}

#[test]
fn leakage_with_a_low_matches_an_operating_point() {
    leakage(false);
}

/// Series resistor of the second capacitance deck. Its time constant with the pin (about 0.6 fF) is 0.6 ps,
/// short against the ramp and the window.
const SERIES_OHMS: f64 = 1000.0;

/// Pin capacitance of A on one input edge: the product's deck (`decks/capacitance.sp`, the source's own current
/// integrated over [t_start, stop]) read by `pin_capacitance`, against a ramp driven through a series resistor.
/// Definition on both sides: C = Q / dV, where Q is the charge into the pin over the window less the pin's
/// standing current at the window's end times the window, and dV the signed swing.
///
/// The second method is independent of the product's deck: the charge is read from the voltage across a
/// resistor, (1/R) * integral of v(drv, a), so it rests on node voltages and Ohm's law, not on the sign and the
/// value of a voltage source's branch current; the window is twice as long; the ramp, step and tolerances are
/// its own; and ngspice's default trapezoidal integration replaces the product's gear. A factor, a swapped sign
/// or a window too short for the pin to settle shows as a gap. (The AC admittance at a mid-rail bias is a
/// different quantity, the small-signal capacitance at one bias, and is not used.) Rise and fall capacitance of
/// this pin come out equal within 0.02 %, so these two tests cannot tell the edges apart; the energy test can.
fn capacitance(rising: bool) {
    let product = product();
    let setup = product.prepared.setups().unwrap().remove(0);
    let edge = if rising { "rising" } else { "falling" };

    // The product's figure: its capacitance deck for this edge (10 ps slew, the lightest load), in the window
    // of a first deck (the product takes the window of the delay deck at the same point).
    let ramp = stimulus::ramp(setup.header, CAPACITANCE_SLEW, rising).unwrap();
    let load = setup.loads[0];
    assert!((load - 0.18e-15).abs() < 1e-21, "the lightest load of INVx1's grid is 0.18 fF, not {load:e} F");
    let window = stimulus::window(&ramp, 1.25, None).unwrap();
    let stop = window.stop;
    assert_values_are_the_products(&setup, !rising, &ramp, CAPACITANCE_SLEW, load, &window);
    let arc = characterise::arcs(0, setup.spec).expect("the inverter's arc").remove(0);
    let (deck, _) = characterise::capacitance_deck(&setup, &arc, rising, CAPACITANCE_SLEW, load, &window).expect("the product's capacitance deck");
    let measures = run_product(&product.pool, deck);
    let figure = characterise::pin_capacitance(&measures, &ramp, stop, setup.vdd, rising, "capacitance").unwrap();

    // The second simulation. By hand: a 10 ps slew between 10 % and 90 % of a straight ramp lasts 12.5 ps from
    // rail to rail; the ramp starts at 10 ps; the load is the grid's lightest, 0.72 fF / 4 = 0.18 fF.
    let (t0, t1, swing) = (10e-12, 22.5e-12, if rising { VDD } else { -VDD });
    let (v0, v1) = if rising { (0.0, VDD) } else { (VDD, 0.0) };
    let window = 2.0 * (stop - t0);
    let t2 = t0 + window;
    let deck = format!(
        "{}vdrv drv 0 pwl(0 {v0} {t0:e} {v0} {t1:e} {v1})\nrs drv a {SERIES_OHMS}\ncload y 0 0.18f\n.tran 0.1p {:e}\n\
         .meas tran v_r_integral integ par('v(drv)-v(a)') from={t0:e} to={t2:e}\n.meas tran v_r_end find par('v(drv)-v(a)') at={t2:e}\n\
         .meas tran v_y_end find v(y) at={t2:e}\n.end\n",
        second_header(&product, &format!("{CELL} pin A {edge}, through {SERIES_OHMS} ohm")),
        t2 + 1e-12
    );
    let log = common::ngspice_batch(&product.kit, &deck);
    let (integral, v_end, v_y) = (common::printed(&log, "v_r_integral"), common::printed(&log, "v_r_end"), common::printed(&log, "v_y_end"));
    assert!((v_y - if rising { 0.0 } else { VDD }).abs() < 0.01, "the inverter's output ends at {v_y} V");
    let charge = integral / SERIES_OHMS - (v_end / SERIES_OHMS) * window;
    eprintln!("pin A {edge}: charge {charge:e} C over {swing} V; standing current at the end {:e} A", v_end / SERIES_OHMS);
    agree(&format!("{CELL} pin A {edge} capacitance (F)"), figure, charge / swing);
}

#[test]
fn rise_capacitance_matches_a_charge_through_a_resistor() {
    capacitance(true);
}

#[test]
fn fall_capacitance_matches_a_charge_through_a_resistor() {
    capacitance(false);
}

/// Internal energy of the output rise (Liberty's rise_power of A->Y) at slew 10 ps, load 1.44 fF: the product's
/// delay deck (`decks/delay.sp`, which also integrates the supply current) read by `internal_energy`, against the supply's power integrated over a window twice
/// as long. Definition on both sides: the energy that the supply gives over the window, less its standing power
/// at the window's end times the window, less the load's C V^2 because the output rises (the supply charges the
/// load with C V^2, half stored and half lost in the pull-up; the tool counts that as switching power).
#[test]
fn rise_internal_energy_matches_the_supply_power_over_a_longer_window() {
    let product = product();
    let setup = product.prepared.setups().unwrap().remove(0);

    // The product's figure: its delay deck at the point (10 ps, 1.44 fF) of the rise_power table, in the
    // window of a first deck.
    let (slew, load) = (10e-12, 1.44e-15);
    assert!(grid::every_other(&setup.slews).iter().any(|&s| (s - slew).abs() < 1e-18), "10 ps is on the energy slew index");
    assert!(grid::every_other(&setup.loads).iter().any(|&l| (l - load).abs() < 1e-21), "1.44 fF is on the energy load index");
    let ramp = stimulus::ramp(setup.header, slew, false).unwrap();
    let window = stimulus::window(&ramp, 1.25, None).unwrap();
    let stop = window.stop;
    let arc = characterise::arcs(0, setup.spec).expect("the inverter's arc").remove(0);
    let deck = characterise::delay_deck(&setup, &arc, true, slew, load, &window).expect("the product's delay deck");
    let measures = run_product(&product.pool, deck);
    let figure = characterise::internal_energy(&measures, &ramp, stop, load, setup.vdd, true, "energy").unwrap();

    // The second simulation: A falls from 0.7 V to 0 over 12.5 ps from 10 ps (by hand, as above), so Y rises.
    let (t0, t1) = (10e-12, 22.5e-12);
    let window = 2.0 * (stop - t0);
    let t2 = t0 + window;
    let deck = format!(
        "{}va a 0 pwl(0 {VDD} {t0:e} {VDD} {t1:e} 0)\ncload y 0 1.44f\n.tran 0.1p {:e}\n\
         .meas tran e_supply integ par('v(vdd)*i(vvdd)') from={t0:e} to={t2:e}\n.meas tran p_end find par('v(vdd)*i(vvdd)') at={t2:e}\n\
         .meas tran v_y_end find v(y) at={t2:e}\n.end\n",
        second_header(&product, &format!("{CELL} output rise, supply power over {window:e} s")),
        t2 + 1e-12
    );
    let log = common::ngspice_batch(&product.kit, &deck);
    let (e_supply, p_end, v_y) = (common::printed(&log, "e_supply"), common::printed(&log, "p_end"), common::printed(&log, "v_y_end"));
    assert!((v_y - VDD).abs() < 0.01, "the inverter's output ends at {v_y} V");
    // A delivering supply has a negative branch current, hence the signs.
    let drawn = -(e_supply - p_end * window);
    let load_energy = 1.44e-15 * VDD * VDD;
    eprintln!("rise: supply gives {drawn:e} J beyond its standing {:e} W; the load takes {load_energy:e} J", -p_end);
    agree(&format!("{CELL} rise_power at 10 ps, 1.44 fF (J)"), figure, drawn - load_energy);
}
