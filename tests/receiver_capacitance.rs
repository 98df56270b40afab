//! Receiver capacitance of INVx1 A at tt: the committed Liberty against the product's receiver deck and against
//! a transient deck of our own.

mod common;

use std::path::Path;

use rumble_couple::characterise::{self, CAPACITANCE_SLEW, stimulus};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::{Pin, TimingLibrary};

const CELL: &str = "INVx1_ASAP7_75t_R";

/// A point of the slew grid, away from the pin capacitance slew.
const SLEW: f64 = 20e-12;

fn own() -> TimingLibrary {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/rumble_couple_tt.lib");
    TimingLibrary::read(&[path]).unwrap_or_else(|error| panic!("{error:#}"))
}

fn pin_a(library: &TimingLibrary) -> &Pin {
    library.cell(CELL).unwrap().pin("A").expect("INVx1 has an A pin")
}

/// The grid's lightest load, where the receiver decks run.
fn lightest(library: &TimingLibrary) -> f64 {
    library.arc(CELL, "A", "Y", None).unwrap().table("cell_rise").unwrap().load_range().0
}


#[test]
fn invx1_a_falling_matches_a_deck_of_our_own() {
    let kit = common::kit();
    let library = own();
    let pin = pin_a(&library);
    let (first, second) = pin.first_second(false, SLEW).unwrap();

    let build = tempfile::tempdir().unwrap();
    let spec = catalogue::find(CELL).unwrap();
    let prepared = characterise::prepare(&kit, build.path(), Corner::Tt, &[spec]).unwrap();
    let vdd = prepared.vdd;
    let load = lightest(&library);
    let ramp = stimulus::ramp(&prepared.header, SLEW, false).unwrap();

    // A long window at a fine step, so that the input current has died down to leakage by its end and needs
    // no correction.
    let stop = ramp.t_end + 400e-12;
    let (_, _, netlist, _) = &prepared.cells[0];
    let deck = format!(
        "* INVx1 A falling at {} ps into {:.4} fF\n.include \"{}\"\n.include \"{}\"\n.temp {}\n.option klu method=gear reltol=1e-4\n\
         xdut vss vdd a y {CELL}\nvvdd vdd 0 {vdd}\nvvss vss 0 0\nvin a 0 pwl(0 {vdd} {:e} {vdd} {:e} 0)\ncload y 0 {:e}\n\
         .tran 0.05p {:e} 0 0.05p\n.meas tran before integ i(vin) from={:e} to={:e}\n.meas tran after integ i(vin) from={:e} to={:e}\n.end\n",
        SLEW * 1e12,
        load * 1e15,
        prepared.models.display(),
        netlist.display(),
        prepared.temp,
        ramp.t_start,
        ramp.t_end,
        load,
        stop + 1e-12,
        ramp.t_start,
        ramp.t_mid,
        ramp.t_mid,
        stop
    );
    let log = common::ngspice_batch(&kit, &deck);
    let share = (ramp.t_mid - ramp.t_start) / ramp.length();
    let own_first = common::printed(&log, "before") / (share * vdd);
    let own_second = common::printed(&log, "after") / ((1.0 - share) * vdd);
    for (name, library, deck) in [("first", first, own_first), ("second", second, own_second)] {
        let error = (library - deck) / deck;
        eprintln!("INVx1 A falling at {} ps, {name}: Liberty {:.4} fF, own deck {:.4} fF, {:+.3} %", SLEW * 1e12, library * 1e15, deck * 1e15, error * 100.0);
        assert!(deck > 0.0 && error.abs() < 0.01, "{name}: Liberty {library:e} F against {deck:e} F");
    }
}

#[test]
fn the_product_deck_gives_what_the_liberty_holds() {
    let kit = common::kit();
    let library = own();
    let build = tempfile::tempdir().unwrap();
    let spec = catalogue::find(CELL).unwrap();
    let prepared = characterise::prepare(&kit, build.path(), Corner::Tt, &[spec]).unwrap();
    let setup = prepared.setups().unwrap().remove(0);
    let arc = characterise::arcs(0, spec).unwrap().remove(0);
    let pool = common::pool(build.path(), &common::kit_osdi());

    let mut decks = vec![];
    let mut shapes = vec![];
    for rising in [true, false] {
        let ramp = stimulus::ramp(setup.header, SLEW, rising).unwrap();
        let output = if rising { "fall" } else { "rise" };
        let window = stimulus::window(&ramp, setup.header.ramp_per_slew(output).unwrap(), None).unwrap();
        let (deck, ramp) = characterise::receiver_deck(&setup, &arc, rising, SLEW, lightest(&library), &window).unwrap();
        decks.push(deck);
        shapes.push((rising, ramp, window.stop));
    }
    let results = pool.run(&decks, "receiver").expect("the receiver decks");
    for ((rising, ramp, stop), (measures, deck)) in shapes.iter().zip(results.iter().zip(&decks)) {
        let measured = characterise::first_and_second(measures, ramp, *stop, setup.vdd, *rising, &deck.name).unwrap();
        let held = pin_a(&library).first_second(*rising, SLEW).unwrap();
        for (name, measured, held) in [("first", measured.0, held.0), ("second", measured.1, held.1)] {
            let error = (held - measured) / measured;
            assert!(error.abs() < 0.002, "{} {name}: Liberty {held:e} F against {measured:e} F", deck.name);
        }
    }
}

#[test]
fn invx1_a_draws_less_before_its_threshold_than_after() {
    let library = own();
    let pin = pin_a(&library);
    for (rising, capacitance) in [(true, pin.rise_capacitance.unwrap()), (false, pin.fall_capacitance.unwrap())] {
        let (first, second) = pin.first_second(rising, CAPACITANCE_SLEW).unwrap();
        assert!(first < capacitance && capacitance < second, "rising {rising}: {first:e} < {capacitance:e} < {second:e}");
        let mean = (first + second) / 2.0;
        assert!(((mean - capacitance) / capacitance).abs() < 0.01, "rising {rising}: the mean {mean:e} against {capacitance:e}");
    }
    for slew in [5e-12, 70e-12, 640e-12, 2560e-12] {
        let (first, second) = pin.first_second(false, slew).unwrap();
        eprintln!("INVx1 A falling at {:.0} ps: first {:.4} fF, second {:.4} fF", slew * 1e12, first * 1e15, second * 1e15);
    }
    // The table ends with the grid at 2,560 ps; just past its end fails naming the pin
    assert!(pin.first_second(false, 2560e-12).is_ok());
    let error = pin.first_second(false, 2561e-12).unwrap_err().to_string();
    assert!(error.contains("pin A") && error.contains("outside"), "{error}");
}
