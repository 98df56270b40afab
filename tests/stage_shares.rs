//! Where the Thevenin driver and the single pin capacitance missed: p262's slew and p168's delay.

mod common;

use std::path::Path;

use rumble_couple::bus::{self, NetsFile};
use rumble_couple::dcalc::{self, run};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::net::RcNetwork;
use rumble_couple::prove::bound;
use rumble_couple::prove::stage::{self, Point};
use rumble_couple::spef;
use rumble_couple::spice::Deck;
use rumble_couple::wire::{self, Wiring};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn point(name: &str) -> Point {
    stage::read_points(&root().join("tests/cases/stage/points.toml")).unwrap().into_iter().find(|point| point.name == name).unwrap()
}

/// The point's proof deck, the same deck with each INVx1 receiver replaced by a capacitor of `receiver_ff`,
/// and the input's threshold time.
fn decks(point: &Point, folder: &Path, receiver_ff: f64) -> (Deck, Deck, f64) {
    let layer = wire::fit_layer(&Wiring::from_env().unwrap(), &point.layer).unwrap();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = rumble_couple::characterise::prepare(&common::kit(), folder, Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    let when = (!point.when.is_empty()).then(|| point.when.clone());
    let plan = stage::arc_plans()
        .unwrap()
        .into_iter()
        .find(|plan| catalogue::CELLS[plan.cell].name == point.cell && plan.pin == point.pin && plan.when.as_ref().map(|(when, _)| when.clone()) == when)
        .unwrap();
    let setup = setups.iter().find(|setup| setup.spec.name == point.cell).unwrap();
    let receiver = setups.iter().find(|setup| setup.spec.name == stage::RECEIVER).unwrap();
    let real = stage::deck(point, setup, &plan, receiver, &layer).unwrap();
    let mut text = String::new();
    for line in real.text.lines() {
        if let Some(rest) = line.strip_prefix("xrcv") {
            // The receiver's A pin is the third port of the kit's INVx1 (VSS VDD A Y)
            let words: Vec<&str> = rest.split_whitespace().collect();
            text.push_str(&format!("crcv{} {} 0 {receiver_ff}f\n", words[0], words[3]));
        } else {
            text.push_str(line);
            text.push('\n');
        }
    }
    let mid = rumble_couple::characterise::stimulus::ramp(setup.header, point.slew_ps * 1e-12, plan.input_rises(point.rising())).unwrap().t_mid;
    (real.clone(), Deck { name: format!("{} with capacitors for receivers", real.name), text, measures: real.measures.clone() }, mid)
}

/// The point timed by the calculator, and by the Thevenin driver with the Liberty's single pin capacitance.
fn both(point: &Point, folder: &Path) -> (Vec<(String, f64, f64)>, Vec<(String, f64, f64)>) {
    let layer = wire::fit_layer(&Wiring::from_env().unwrap(), &point.layer).unwrap();
    let library = TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap();
    let ours = stage::calculate(point, &library, &layer, folder).unwrap().2;

    let case = stage::case_of(point, &layer).unwrap();
    let written = bus::write(&case, Path::new("point.toml"), &layer.bus(2, case.width, case.spacing).unwrap(), layer.resistance_per_um(case.width).unwrap()).unwrap();
    let parasitics = spef::parse(&spef::write(&written.spef, spef::Units::OWN).unwrap(), Path::new("point.spef")).unwrap();
    let nets = NetsFile::parse(&written.nets, Path::new("point.nets.toml")).unwrap();
    let entry = nets.nets.iter().find(|entry| entry.name == "line0").unwrap();
    let when = (!point.when.is_empty()).then_some(point.when.as_str());
    let arc = library.arc(&point.cell, &point.pin, "Y", when).unwrap();
    let header = library.header(&point.cell).unwrap();
    let th = run::thresholds(header, header, point.rising());
    let caps = run::pin_caps(&library, entry, point.rising()).unwrap();
    let network = RcNetwork::from_spef_driven_at(parasitics.net("line0").unwrap(), "drv0:Y", &caps).unwrap();
    let tables = run::ArcAt { arc, header, rising: point.rising(), slew: point.slew_ps * 1e-12 };
    let thevenin = dcalc::stage(&network, &tables, &th, "line0").unwrap();
    (ours, thevenin.pins.iter().map(|pin| (pin.pin.clone(), pin.stage_delay, pin.slew)).collect())
}

#[test]
fn at_p262_the_ccs_noise_driver_meets_the_slew_that_the_thevenin_driver_missed() {
    let folder = tempfile::tempdir().unwrap();
    let point = point("p262");
    let (real, _, _) = decks(&point, folder.path(), 0.615);
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());
    let found = pool.run(&[real], "p262").unwrap().remove(0);
    let ngspice = (found.get("t_lower_0").unwrap() - found.get("t_upper_0").unwrap()).abs();
    let (ours, thevenin) = both(&point, folder.path());
    println!("p262 receiver slew: ngspice {:.3} ps, the calculator (CCS noise driver) {:.3} ps, Thevenin {:.3} ps", ngspice * 1e12, ours[0].2 * 1e12, thevenin[0].2 * 1e12);
    assert!(bound::ratio(ours[0].2, ngspice) < 1.0);
    assert!(bound::ratio(thevenin[0].2, ngspice) > 1.0);
}

#[test]
fn at_p168_the_first_receiver_capacitance_stands_for_the_receivers() {
    let folder = tempfile::tempdir().unwrap();
    let point = point("p168");
    let library = TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap();
    let pin = library.cell(stage::RECEIVER).unwrap().pin("A").unwrap().clone();
    let (ours, thevenin) = both(&point, folder.path());
    let (first, _) = pin.first_second(point.rising(), ours[0].2).unwrap();
    let average = if point.rising() { pin.rise_capacitance } else { pin.fall_capacitance }.or(pin.capacitance).unwrap();
    let (real, with_first, mid) = decks(&point, folder.path(), first * 1e15);
    let (_, with_average, _) = decks(&point, folder.path(), average * 1e15);
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());
    let found = pool.run(&[real, with_first, with_average], "p168").unwrap();
    for (k, (name, delay, _)) in ours.iter().enumerate() {
        let at = |run: usize| found[run].get(&format!("t_mid_{k}")).unwrap() - mid;
        println!(
            "p168 {name}: ngspice {:.3} ps with INVx1 receivers, {:.3} ps with {:.4} fF, {:.3} ps with {:.4} fF; ours {:.3} ps, Thevenin with the single capacitance {:.3} ps",
            at(0) * 1e12, at(1) * 1e12, first * 1e15, at(2) * 1e12, average * 1e15, delay * 1e12, thevenin[k].1 * 1e12
        );
        // The first capacitance stands for the real receivers to the threshold; the single one does not
        assert!(((at(1) - at(0)) / at(0)).abs() < 0.01);
        assert!(bound::ratio(at(2), at(0)) > 1.0);
        assert!(bound::ratio(*delay, at(0)) < 1.0);
    }
}
