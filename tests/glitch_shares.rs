// The glitch budget's shares: their arithmetic at one point by hand, and a sampled waveform that is missing

use std::path::Path;

use rumble_couple::bus::Case;
use rumble_couple::prove::glitch_deck::{self, Built, GlitchDeck, sample_name};
use rumble_couple::prove::shares::{Calculated, Referenced, Shares};
use rumble_couple::spice::{Deck, Measures};
use rumble_couple::xtalk::glitch::Polarity;

fn shares(own: f64, aggressors_forced: f64) -> Shares {
    Shares {
        point: "bus5 line2 bump with 1".into(),
        calculator: Calculated { own, aggressors_forced, victim_forced: 0.1641, both_forced: 0.1646 },
        ngspice: Referenced { deck: 0.1655, sections: 0.1656, step: 0.1651, both: 0.1653 },
        proof: (own, 0.1655),
        decks: vec![],
    }
}

#[test]
fn the_shares_at_one_point_add_up_by_hand() {
    // 163.0 mV ours; 165.5 forced aggressors, 164.1 forced victim; ngspice 165.5 and 165.3 finer
    let found = shares(0.1630, 0.1655);
    let close = |value: f64, hand_mv: f64| (value * 1e3 - hand_mv).abs() < 1e-9;
    assert!(close(found.aggressor(), -2.5), "{}", found.aggressor());
    assert!(close(found.holding(), -1.1), "{}", found.holding());
    assert!(close(found.sections(), -0.2), "{}", found.sections());
    assert!(close(found.error(), -2.5), "{}", found.error());
    assert!(close(found.network(), -0.9), "{}", found.network());
    // 20 - 2.5 - 1.1 - 0.2
    assert!(close(found.margin(), 16.2), "{}", found.margin());
    assert!(found.over_plan().is_empty());
    let names: Vec<&str> = found.figures().iter().map(|(name, _)| *name).collect();
    assert_eq!(&names[..3], ["share_aggressor_mv", "share_holding_mv", "share_sections_mv"]);
    assert!(found.section().contains("| aggressor waveform | -2.50 | 8.00 |"), "{}", found.section());
}

#[test]
fn an_aggressor_share_just_past_its_plan_is_named_either_way_round() {
    // 8.1 mV over and 7.9 mV within, with ours above and then below the forced run
    for (own, forced, over) in [(0.1736, 0.1655, true), (0.1574, 0.1655, true), (0.1734, 0.1655, false), (0.1576, 0.1655, false)] {
        let found = shares(own, forced);
        assert_eq!(found.over_plan().contains(&"aggressor waveform"), over, "{} mV", found.aggressor() * 1e3);
    }
}

#[test]
fn a_missing_sample_fails_naming_the_deck_copy_node_and_time() {
    let case = Case::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bus/bus5.toml")).unwrap();
    let run = GlitchDeck { case: &case, victim: 2, polarity: Polarity::Bump, aggressors: vec![1], copies: vec![vec![Some(0.0)]], expected: vec![] };
    let times = vec![0.0, 1e-12, 2e-12];
    let built = Built { deck: Deck { name: "shares".into(), text: String::new(), measures: vec![] }, stop: 2e-12, step: 1e-12, windows: vec![(1e-12, 2e-12)], samples: vec![times] };
    let mut measures = Measures::default();
    for k in [0, 2] {
        measures.values.insert(sample_name(0, "l1_y", k), 0.1);
    }
    let error = format!("{:#}", glitch_deck::sampled(&run, &built, &measures, 0, "l1_y").unwrap_err());
    assert!(error.contains("bus bus5 victim line2 bump") && error.contains("copy 0, node l1_y at 1.000 ps") && error.contains("no measure c0_l1_y_s1"), "{error}");

    // Whole, it reads from the copy's reference
    measures.values.insert(sample_name(0, "l1_y", 1), 0.2);
    let wave = glitch_deck::sampled(&run, &built, &measures, 0, "l1_y").unwrap();
    assert_eq!((wave.times.clone(), wave.volts.clone()), (vec![-1e-12, 0.0, 1e-12], vec![0.1, 0.2, 0.1]));
    assert!(glitch_deck::sampled(&run, &built, &measures, 0, "l3_y").is_err());
    assert!(glitch_deck::sampled(&run, &built, &measures, 1, "l1_y").is_err());
}
