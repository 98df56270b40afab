//! The step rule at BUFx8's two mixed corners, where the input ramp and the output edge differ most.
//!
//! A 5 ps input into 368.6 fF puts a 6.25 ps ramp in front of an output edge of about 450 ps, and a 2,560 ps
//! input into 0.18 fF a 3.2 ns ramp in front of an edge of tens of picoseconds. Each runs at 0.05 ps as the
//! reference and at the product's step, a fiftieth of the output edge, which must hold 0.2 %. Errors and
//! core-seconds print with `cargo test --release --test timestep_corners -- --nocapture`.

mod common;

use rumble_couple::characterise::stimulus::{self, Expected, REFERENCE_STEP, Window};
use rumble_couple::characterise::{self, Prepared};
use rumble_couple::kit::{Corner, catalogue};

const CELL: &str = "BUFx8_ASAP7_75t_R";

fn corner(prepared: &Prepared, build: &std::path::Path, slew: f64, load: f64, stop: f64) {
    let setup = prepared.setups().unwrap().remove(0);
    assert!(setup.slews.contains(&slew) && setup.loads.contains(&load), "{slew:e} s and {load:e} F lie on BUFx8's grid");
    let arc = characterise::arcs(0, setup.spec).unwrap().remove(0);
    let per_slew = setup.header.ramp_per_slew("rise").unwrap();
    let ramp = stimulus::ramp(setup.header, slew, arc.input_rises(true)).unwrap();
    let pool = common::pool(build, &common::kit_osdi());

    // The reference first; every run of a corner ends at the same time.
    let long = Window { step: REFERENCE_STEP, stop };
    let run = |window: &Window| {
        let deck = characterise::delay_deck(&setup, &arc, true, slew, load, window).unwrap();
        let before = pool.stats.core_seconds();
        let measures = pool.run(std::slice::from_ref(&deck), "timestep corners").unwrap().remove(0);
        let found = characterise::delay_and_slew(&measures, &ramp, setup.header, setup.vdd, true, &deck.name).unwrap();
        (found, pool.stats.core_seconds() - before)
    };
    let (reference, reference_seconds) = run(&long);

    // The product's window from the reference's own output
    let expected = Expected { slew_least: reference.1, delay_least: reference.0, delay_most: reference.0.max(0.0), slew_most: reference.1 };
    let tied = stimulus::window(&ramp, per_slew, Some(&expected)).unwrap();
    assert!((tied.step - stimulus::tied_time(reference.1 * per_slew, reference.0) * stimulus::STEP_SHARE).abs() < 1e-20);
    let (product, product_seconds) = run(&Window { stop, ..tied });

    let pct = |a: f64, b: f64| (a - b) / b * 100.0;
    eprintln!(
        "{CELL} rise at {:.4} ps, {:.4} fF: reference delay {:.4} ps, slew {:.4} ps ({reference_seconds:.2} core-s); \
         product step {:.4} ps: {:+.4} %, {:+.4} % ({product_seconds:.2} core-s)",
        slew * 1e12,
        load * 1e15,
        reference.0 * 1e12,
        reference.1 * 1e12,
        tied.step * 1e12,
        pct(product.0, reference.0),
        pct(product.1, reference.1),
    );
    stimulus::check_reference(&format!("{CELL} at {slew:e} s, {load:e} F"), product, reference).unwrap();
}

fn prepared(build: &std::path::Path) -> Prepared {
    let spec = catalogue::find(CELL).unwrap();
    characterise::prepare(&common::kit(), build, Corner::Tt, &[spec]).unwrap()
}

#[test]
fn a_fast_input_into_the_heaviest_load_holds_at_the_tied_step() {
    let folder = tempfile::tempdir().unwrap();
    corner(&prepared(folder.path()), folder.path(), 5e-12, 368.6e-15, 2e-9);
}

#[test]
fn a_slow_input_into_the_lightest_load_holds_at_the_tied_step() {
    let folder = tempfile::tempdir().unwrap();
    corner(&prepared(folder.path()), folder.path(), 2560e-12, 0.18e-15, 3.5e-9);
}
