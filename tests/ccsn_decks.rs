//! The CCS noise decks of INVx1 and BUFx8 in ngspice: a dc_current sweep that fails is an error naming its deck,
//! and the tables and Miller caps read back with the signs and sizes the stages must have.

mod common;

use rumble_couple::characterise::{self, ArcPlan, Prepared, ccsn};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::spice::Pool;

/// One cell prepared in a folder of the test's own, its arcs, and a one-worker pool there.
fn prepared(cell: &str, folder: &std::path::Path) -> (Prepared, Vec<ArcPlan>, Pool) {
    let spec = catalogue::find(cell).unwrap();
    let prepared = characterise::prepare(&common::kit(), folder, Corner::Tt, &[spec]).unwrap();
    let arcs = characterise::arcs(0, spec).unwrap();
    (prepared, arcs, common::pool(&folder.join("build"), &common::kit_osdi()))
}

#[test]
fn a_failed_sweep_is_an_error_of_its_deck_never_a_zero_current() {
    let folder = tempfile::tempdir().unwrap();
    let (prepared, arcs, pool) = prepared("INVx1_ASAP7_75t_R", folder.path());
    let setups = prepared.setups().unwrap();
    let groups = ccsn::groups(&setups, &arcs).unwrap();

    // The cell's subckt under a name the netlist lacks: ngspice stops, and no table comes of it
    let deck = ccsn::dc_deck(&setups[0], &arcs[0], &groups[0], 0).unwrap();
    let mut broken = deck.clone();
    broken.text = broken.text.replace("xdut vss vdd a y INVx1_ASAP7_75t_R", "xdut vss vdd a y nokit");
    let error = format!("{:#}", pool.try_run(&[broken], "broken dc_current").remove(0).unwrap_err());
    assert!(error.contains("dc_current INVx1_ASAP7_75t_R A->Y stage 1"), "{error}");

    // The real sweep: 41 by 41 points. With the input at 0 V the stage sources current into an output at
    // 0 V and sinks it from one at VDD; with the input at VDD the other way round. At the held rails it rests.
    let measures = pool.run(&[deck.clone()], "dc_current").unwrap().remove(0);
    let table = ccsn::dc_table(&measures, 0.7, &deck.name).unwrap();
    let at = |input: f64, output: f64| table.interpolate(input, output);
    assert!(at(0.0, 0.0) > 20e-6 && at(0.0, 0.7).abs() < 1e-8, "{} {}", at(0.0, 0.0), at(0.0, 0.7));
    assert!(at(0.7, 0.7) < -20e-6 && at(0.7, 0.0).abs() < 1e-8, "{} {}", at(0.7, 0.7), at(0.7, 0.0));
}

#[test]
fn miller_caps_are_a_fraction_of_the_pin_and_the_last_stage_of_bufx8_is_the_larger() {
    let folder = tempfile::tempdir().unwrap();
    let (prepared, arcs, pool) = prepared("BUFx8_ASAP7_75t_R", folder.path());
    let setups = prepared.setups().unwrap();
    let groups = ccsn::groups(&setups, &arcs).unwrap();
    assert!(groups[0].two_stage());
    let mut found = vec![];
    for k in 0..2 {
        let (deck, ramp) = ccsn::miller_deck(&setups[0], &arcs[0], &groups[0], k, true).unwrap();
        let measures = pool.run(&[deck.clone()], "miller").unwrap().remove(0);
        // Both stages invert, so a rising stage output comes of a falling input
        let farads = ccsn::miller_capacitance(&measures, &ramp, ramp.t_end + ccsn::MILLER_AFTER, 0.7, false, &deck.name).unwrap();
        found.push(farads);
    }
    // The first stage has four 2-fin devices and the last sixteen 3-fin ones, so the last's coupling is several
    // times the first's, which stays under the whole input pin (BUFx8's A, 0.84 fF).
    assert!(found[0] > 0.05e-15 && found[0] < 0.84e-15, "{:e}", found[0]);
    assert!(found[1] > 3.0 * found[0] && found[1] < 5e-15, "{:e} against {:e}", found[1], found[0]);
}
