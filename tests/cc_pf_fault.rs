// The focused test of the pF-as-fF fault: three lines written in pF and summed by hand, their copy in fF, and the
// glitch proof's pF bus against its ngspice references

mod common;

use std::path::Path;

use rumble_couple::bus::CapacitanceUnit;
use rumble_couple::characterise;
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::glitch;
use rumble_couple::prove::glitch_deck::{self, GlitchDeck};
use rumble_couple::spef::{self, Spef};
use rumble_couple::spice::{Pool, PoolConfig};
use rumble_couple::wire::{self, Wiring};
use rumble_couple::xtalk::delay::Bus;
use rumble_couple::xtalk::glitch as xglitch;
use rumble_couple::xtalk::nearest;

fn read(name: &str) -> Spef {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spef").join(name);
    spef::read(&path).unwrap_or_else(|error| panic!("{error:#}"))
}

fn agree(read: f64, hand: f64) -> bool {
    (read - hand).abs() <= 1e-9 * hand.abs()
}

// net, ground, coupling and total in F
const SUMS: [(&str, f64, f64, f64); 3] = [
    // 0.0012 + 0.0015 + 0.0006 pF to ground, 0.0008 + 0.0009 + 0.0002 pF of coupling
    ("line_a", 3.3e-15, 1.9e-15, 5.2e-15),
    // 0.0010 + 0.0011 pF to ground, 0.0008 + 0.0009 + 0.0007 + 0.0010 pF of coupling
    ("line_b", 2.1e-15, 3.4e-15, 5.5e-15),
    // 0.0013 + 0.0014 pF to ground, 0.0007 + 0.0010 + 0.0002 pF of coupling
    ("line_c", 2.7e-15, 1.9e-15, 4.6e-15),
];

// each listed under both of its nets
const COUPLINGS: [(&str, &str, f64); 5] = [
    ("line_a:1", "line_b:1", 0.8e-15),
    ("line_a:2", "line_b:2", 0.9e-15),
    ("line_a:2", "line_c:2", 0.2e-15),
    ("line_b:1", "line_c:1", 0.7e-15),
    ("line_b:2", "line_c:2", 1.0e-15),
];

#[test]
fn three_lines_in_picofarads_hold_their_hand_sums() {
    let read = read("three_lines_pf.spef");
    assert_eq!(read.nets.len(), SUMS.len());

    for (name, ground, coupling, total) in SUMS {
        let net = read.net(name).unwrap_or_else(|| panic!("no net {name}"));
        for (what, found, hand) in
            [("total", net.total, total), ("ground", net.total_ground(), ground), ("coupling", net.total_coupling(), coupling)]
        {
            assert!(agree(found, hand), "the {what} capacitance of {name} misses by value: {found:.4e} F against {hand:.4e} F by hand");
        }
    }

    let mut listed = 0;
    for net in &read.nets {
        for cap in &net.caps {
            let Some(to) = cap.to.as_deref() else { continue };
            let (_, _, hand) = COUPLINGS
                .iter()
                .find(|(a, b, _)| (*a, *b) == (cap.node.as_str(), to) || (*b, *a) == (cap.node.as_str(), to))
                .unwrap_or_else(|| panic!("a coupling {} to {to} not in the hand list", cap.node));
            assert!(
                agree(cap.value, *hand),
                "the coupling {} to {to} misses by value: {:.4e} F against {hand:.4e} F by hand",
                cap.node,
                cap.value
            );
            listed += 1;
        }
    }
    assert_eq!(listed, 2 * COUPLINGS.len());
}

#[test]
fn the_copy_in_femtofarads_reads_equal() {
    let (picofarads, femtofarads) = (read("three_lines_pf.spef"), read("three_lines_ff.spef"));
    assert_eq!(picofarads.nets.len(), femtofarads.nets.len());

    for (pf, ff) in picofarads.nets.iter().zip(&femtofarads.nets) {
        assert_eq!(pf.name, ff.name);
        assert!(agree(pf.total, ff.total), "{}: total {:.4e} F in pF against {:.4e} F in fF", pf.name, pf.total, ff.total);
        assert_eq!(pf.caps.len(), ff.caps.len());
        for (a, b) in pf.caps.iter().zip(&ff.caps) {
            assert_eq!((&a.node, &a.to), (&b.node, &b.to));
            assert!(
                agree(a.value, b.value),
                "{}: the cap at {} misses by value: {:.4e} F in pF against {:.4e} F in fF",
                pf.name,
                a.node,
                a.value,
                b.value
            );
        }
    }
}

#[test]
fn the_glitch_proofs_picofarad_bus_holds_its_glitch_to_ngspice() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = root.join("build");
    std::fs::create_dir_all(&build).unwrap();
    let library = TimingLibrary::read(&[root.join("liberty/rumble_couple_tt.lib")]).unwrap();
    let wiring = Wiring::from_env().unwrap();
    let layers = vec![wire::fit_layer(&wiring, "M2").unwrap(), wire::fit_layer(&wiring, "M3").unwrap()];
    let kit = common::kit();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&kit, &build, Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    let pool = Pool::new(PoolConfig { jobs: 2, ..common::config(&build, &common::kit_osdi()) }).unwrap();

    // The proof's pF bus, read by the calculator from its SPEF in pF
    let cases = glitch::read_cases(Path::new(rumble_couple::git::GLITCH_CASES), Path::new(rumble_couple::git::BUS_CASES)).unwrap();
    let (proof, case, source) = cases.iter().find(|(_, case, _)| case.spef_capacitance == CapacitanceUnit::Picofarad).expect("a case in pF");
    let (nets, spef, couplings) = glitch::written(case, source, &layers).unwrap();
    let bus = Bus::new(&library, &nets, &spef).unwrap();
    let rows = xglitch::rows(&bus, &[proof.victim], &proof.counts, false).unwrap_or_else(|error| panic!("{error:#}"));

    // The ngspice decks are sized from the same bus written in fF, which reads to the pF figures to the last digit,
    // so that the proof's own decks are found in the cache whatever the reader makes of a coupling in pF
    let mut twin = case.clone();
    twin.spef_capacitance = CapacitanceUnit::Femtofarad;
    let (twin_nets, twin_spef, _) = glitch::written(&twin, source, &layers).unwrap();
    let sized = Bus::new(&library, &twin_nets, &twin_spef).unwrap();

    for row in &rows {
        let aggressors = nearest(proof.victim, &couplings[proof.victim], row.count()).unwrap();
        let expected = glitch_deck::expected(&sized, row.polarity, &aggressors);
        let slews: Vec<f64> = aggressors.iter().map(|line| expected[*line].slew).collect();
        let ours: Vec<f64> = row.aggressors.iter().map(|(_, offset, _)| *offset).collect();
        let mut run = |_: &str, copies: &[Vec<Option<f64>>], waiting: usize| {
            let deck = GlitchDeck { case, victim: proof.victim, polarity: row.polarity, aggressors: aggressors.clone(), copies: copies.to_vec(), expected: expected.clone() };
            Ok(glitch_deck::run_in_turn(&deck, waiting, &setups, &layers, &pool)?.copies)
        };
        let what = format!("bus {} line{} {}", case.name, proof.victim, row.polarity.name());
        let found = glitch::search(&mut run, &slews, &ours, &what).unwrap_or_else(|error| panic!("{error:#}"));
        let error = row.worst.peak - found.worst.peak;
        assert!(
            error.abs() <= glitch::BOUND,
            "the glitch of {what} with {} misses by value: ours {:.2} mV against ngspice's {:.2} mV, {:.2} mV off",
            row.count(),
            row.worst.peak * 1e3,
            found.worst.peak * 1e3,
            error * 1e3
        );
    }
    eprintln!("{} glitch decks, {} from the cache", pool.stats.decks(), pool.stats.hits());
}
