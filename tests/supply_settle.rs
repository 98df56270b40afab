//! BUFx8's supply after a fast ramp into a light load: a delay deck's window cut short is caught, and the
//! window doubled until the supply has settled gives the energy of the energy proof's own deck.

mod common;

use rumble_couple::characterise::{self, stimulus};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::prove::energy;

const CELL: &str = "BUFx8_ASAP7_75t_R";
const SLEW: f64 = 40e-12;
const LOAD: f64 = 0.18e-15;

#[test]
fn bufx8_energy_at_40_ps_into_its_lightest_load_is_taken_where_the_supply_has_settled() {
    let build = tempfile::tempdir().unwrap();
    let spec = catalogue::find(CELL).unwrap();
    let prepared = characterise::prepare(&common::kit(), build.path(), Corner::Tt, &[spec]).unwrap();
    let setup = prepared.setups().unwrap().remove(0);
    let arc = characterise::arcs(0, setup.spec).unwrap().remove(0);
    let pool = common::pool(build.path(), &common::kit_osdi());
    assert!(setup.slews.contains(&SLEW) && setup.loads[0] == LOAD, "40 ps and 0.18 fF are points of BUFx8's grid");

    // The energy proof's deck: the rise and then the fall, each followed by 0.5 ns, at a 0.05 ps step
    let (deck, spans) = characterise::energy_deck(&setup, &arc, SLEW, LOAD, 0.5e-9, 0.05e-12).unwrap();
    let measures = pool.run(std::slice::from_ref(&deck), "supply settle").unwrap().remove(0);
    let proof = energy::edge_energies(&measures, &spans, LOAD, setup.vdd, &deck.name).unwrap();

    for (rise, reference) in [(true, proof.0), (false, proof.1)] {
        let edge = if rise { "rise" } else { "fall" };
        let ramp = stimulus::ramp(setup.header, SLEW, arc.input_rises(rise)).unwrap();
        let per_slew = setup.header.ramp_per_slew(edge).unwrap();
        let run = |window: &stimulus::Window| {
            let deck = characterise::delay_deck(&setup, &arc, rise, SLEW, LOAD, window).unwrap();
            let measures = pool.run(std::slice::from_ref(&deck), "supply settle").unwrap().remove(0);
            (measures, deck.name)
        };

        // A first deck gives the output edge, and the grid's rule ties a window to it: three transitions
        // after the crossing
        let (measures, name) = run(&stimulus::window(&ramp, per_slew, None).unwrap());
        let (delay, slew) = characterise::delay_and_slew(&measures, &ramp, setup.header, setup.vdd, rise, &name).unwrap();
        let expected = stimulus::Expected { slew_least: slew, delay_least: delay, delay_most: delay, slew_most: slew };
        let tied = stimulus::window(&ramp, per_slew, Some(&expected)).unwrap();
        let (measures, name) = run(&tied);
        assert!(!characterise::supply_settled(&measures, &ramp, tied.stop, LOAD, setup.vdd, rise, &name).unwrap(), "the {edge} passes as settled {:.1} ps after its ramp", (tied.stop - ramp.t_end) * 1e12);
        let cut = characterise::internal_energy(&measures, &ramp, tied.stop, LOAD, setup.vdd, rise, &name).unwrap();

        // The product's doubling from there
        let render = |_: usize, window: &stimulus::Window| Ok((characterise::delay_deck(&setup, &arc, rise, SLEW, LOAD, window)?, ramp));
        let settled = |_: usize, measures: &rumble_couple::spice::Measures, ramp: &stimulus::Ramp, stop: f64, deck: &str| {
            characterise::supply_settled(measures, ramp, stop, LOAD, setup.vdd, rise, deck)
        };
        let (measures, _, window) = characterise::run_until(&pool, vec![tied], render, settled, "the supply current", "supply settle").unwrap().remove(0);
        let found = characterise::internal_energy(&measures, &ramp, window.stop, LOAD, setup.vdd, rise, "settled").unwrap();
        assert!(window.stop > tied.stop);

        let error = (found - reference) / reference;
        eprintln!(
            "{CELL} {edge} at 40 ps, 0.18 fF: {:.4} fJ cut {:.1} ps after the ramp, {:.4} fJ settled at {:.1} ps, the energy deck {:.4} fJ ({:+.3} %)",
            cut * 1e15,
            (tied.stop - ramp.t_end) * 1e12,
            found * 1e15,
            (window.stop - ramp.t_end) * 1e12,
            reference * 1e15,
            error * 100.0
        );
        assert!(error.abs() < 0.02, "the settled {edge} energy is {:+.2} % off the energy deck's", error * 100.0);
        assert!(cut < 0.9 * reference, "the cut window gives {cut:e} J against {reference:e} J");
    }
}
