//! BUFx8's input current after its ramp: a window cut short is caught, and the settled window holds.

mod common;

use rumble_couple::characterise::{self, CAPACITANCE_SLEW, stimulus};
use rumble_couple::kit::{Corner, catalogue};

const CELL: &str = "BUFx8_ASAP7_75t_R";

fn pin_a(rising: bool) {
    let build = tempfile::tempdir().unwrap();
    let spec = catalogue::find(CELL).unwrap();
    let prepared = characterise::prepare(&common::kit(), build.path(), Corner::Tt, &[spec]).unwrap();
    let setup = prepared.setups().unwrap().remove(0);
    let arc = characterise::arcs(0, setup.spec).unwrap().remove(0);
    let load = setup.loads[0];
    let pool = common::pool(build.path(), &common::kit_osdi());
    let deck = |window: &stimulus::Window| characterise::capacitance_deck(&setup, &arc, rising, CAPACITANCE_SLEW, load, window);
    let capacitance = |window: &stimulus::Window| {
        let (deck, ramp) = deck(window).unwrap();
        let measures = pool.run(std::slice::from_ref(&deck), "input settle").unwrap().remove(0);
        let farads = characterise::pin_capacitance(&measures, &ramp, window.stop, setup.vdd, rising, &deck.name).unwrap();
        (farads, characterise::input_settled(&measures, &ramp, window.stop, &deck.name).unwrap())
    };

    // 20 ps after the ramp the input still draws current
    let ramp = stimulus::ramp(setup.header, CAPACITANCE_SLEW, rising).unwrap();
    let short = stimulus::Window { step: 0.1e-12, stop: ramp.t_end + 20e-12 };
    let (cut, settled) = capacitance(&short);
    assert!(!settled, "a window 20 ps after the ramp passes as settled");

    // The product's doubling from there, and a window twice as long again
    let found = characterise::run_settled(&pool, vec![short], |_, window| deck(window), "input settle").unwrap().remove(0);
    let window = found.2;
    let (farads, settled) = capacitance(&window);
    assert!(settled && window.stop > short.stop);
    let longer = stimulus::Window { stop: characterise::doubled(&ramp, window.stop), ..window };
    let (again, settled) = capacitance(&longer);
    assert!(settled);

    let moved = (again - farads) / farads;
    eprintln!(
        "{CELL} A {}: {:.4} fF cut at {:.1} ps, {:.4} fF settled at {:.1} ps, {:.4} fF at {:.1} ps ({:+.4} %)",
        if rising { "rising" } else { "falling" },
        cut * 1e15,
        (short.stop - ramp.t_end) * 1e12,
        farads * 1e15,
        (window.stop - ramp.t_end) * 1e12,
        again * 1e15,
        (longer.stop - ramp.t_end) * 1e12,
        moved * 100.0
    );
    assert!(moved.abs() < 0.005, "doubling the settled window moves the pin capacitance by {:+.3} %", moved * 100.0);
}

#[test]
fn bufx8_a_rising_settles() {
    pin_a(true);
}

#[test]
fn bufx8_a_falling_settles() {
    pin_a(false);
}
