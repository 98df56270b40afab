// bus8's held-curve lines on their own edges against the kit cells on the same ladder in ngspice

mod common;

use rumble_couple::bus::{Case, NetsFile};
use rumble_couple::characterise;
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled_deck::{self, CoupledDeck, LineDrive};
use rumble_couple::spice::{Pool, PoolConfig};
use rumble_couple::wire::{self, Wiring};
use rumble_couple::xtalk::delay::Bus;

/// Where the driver pin passes the hold's two levels, from the input's threshold crossing, s.
const LEVELS: [(&str, f64); 2] = [("full", rumble_couple::xtalk::transient::HOLD_FULL), ("gone", rumble_couple::xtalk::transient::HOLD_GONE)];

#[test]
fn the_held_curve_lines_of_bus8_leave_their_rail_with_the_kit_cells() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus8");
    let library = TimingLibrary::read(&inputs.libraries).unwrap();
    let nets = NetsFile::read(&inputs.nets).unwrap();
    let spef = rumble_couple::spef::read(&inputs.spef).unwrap();
    let bus = Bus::new(&library, &nets, &spef).unwrap();
    let current: Vec<usize> = (0..bus.own.len()).filter(|line| bus.own[*line].iter().any(Option::is_some)).collect();
    assert_eq!(current, vec![5, 6], "the MAJIxp5 and XOR2xp5 lines run on their held curves");

    // One single-copy deck a line and edge, every other line held at the edge's starting level
    let case = Case::read(&common::cases("bus").join("bus8.toml")).unwrap();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&common::kit(), folder.path(), Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    let wiring = Wiring::from_env().unwrap();
    let layers = vec![wire::fit_layer(&wiring, "M2").unwrap(), wire::fit_layer(&wiring, "M3").unwrap()];
    let pool = Pool::new(PoolConfig { jobs: 2, ..common::config(&folder.path().join("build"), &common::kit_osdi()) }).unwrap();
    let vdd = bus.lines[5].vdd();
    let mut runs = vec![];
    let mut decks = vec![];
    for &line in &current {
        for rises in [false, true] {
            let others = vec![LineDrive::Held { line_high: !rises }; case.lines.len()];
            let expected = coupled_deck::expected(&bus, line, rises, &others);
            let run = CoupledDeck { case: &case, victim: line, victim_rises: rises, others, taus: vec![0.0], grounded: false, expected };
            let mut deck = coupled_deck::deck(&run, &setups, &layers).unwrap();
            let edge = if rises { "rise" } else { "fall" };
            // The copy's own measures run in its control section, before its vectors are destroyed
            let mut added = String::new();
            for (name, share) in LEVELS {
                let level = if rises { share * vdd } else { (1.0 - share) * vdd };
                added.push_str(&format!("meas tran {name} when v(l{line}_y)={level} {edge}=1\n"));
                deck.measures.push(name.to_string());
            }
            assert_eq!(deck.text.matches("\ndestroy all").count(), 1, "one copy");
            deck.text = deck.text.replace("\ndestroy all", &format!("\n{added}destroy all"));
            decks.push(deck);
            runs.push((line, rises));
        }
    }
    let measured = pool.run(&decks, "held-curve own edges").unwrap();

    // The release-1 fit passed 5 % of the swing 40 ps (MAJIxp5) and 29 ps (XOR2xp5) before the kit cells rising
    for ((line, rises), measures) in runs.iter().zip(&measured) {
        let own = &bus.own[*line][usize::from(*rises)].as_ref().unwrap().own;
        let input = measures.get(&coupled_deck::measure_name(0, "in")).unwrap();
        for ((name, _), ours) in LEVELS.iter().zip([own.full, own.gone]) {
            let theirs = measures.get(name).unwrap() - input;
            assert!((ours - theirs).abs() < 10e-12, "line{line} rises {rises}, {name}: {:.2} ps against ngspice's {:.2} ps", ours * 1e12, theirs * 1e12);
        }
    }
}
