//! The coupled bus deck: its capacitors and input edges, one ngspice batch of bus3_rc, and its failures.

mod common;

use std::path::{Path, PathBuf};

use rumble_couple::bus::{self, Case};
use rumble_couple::characterise::{self};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled;
use rumble_couple::prove::coupled_deck::{self, CopyTimes, CoupledDeck, Expected, LineDrive};
use rumble_couple::xtalk::delay::Bus;
use rumble_couple::spice::{Measures, Pool, PoolConfig};
use rumble_couple::wire::FittedLayer;

use LineDrive::{Held, Switch};

fn layer<'a>(layers: &'a [FittedLayer], case: &Case) -> &'a FittedLayer {
    layers.iter().find(|layer| layer.name == case.layer).unwrap()
}

/// A pool of `jobs` workers. The ngspice test takes two and the failing-run test one, so that no more than three
/// runs go at once when the tests run side by side.
fn pool(folder: &Path, jobs: usize) -> Pool {
    Pool::new(PoolConfig { jobs, ..common::config(&folder.join("build"), &common::kit_osdi()) }).unwrap()
}

/// Figures of the size a short line gives: 30 ps delay, 50 ps slew.
fn rough(case: &Case) -> Vec<Expected> {
    vec![Expected { delay: 30e-12, slew: 50e-12 }; case.lines.len()]
}

/// Each line's figures from the calculator's grounded runs of the case with victim line 1 rising, as the proof
/// gives them.
fn from_bus(case: &Case, others: &[LineDrive]) -> Vec<Expected> {
    let source = common::cases("bus").join(format!("{}.toml", case.name));
    let library = TimingLibrary::read(&[Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/rumble_couple_tt.lib")]).unwrap();
    let (nets, spef, _) = coupled::written(case, &source, &common::layers()).unwrap();
    let bus = Bus::new(&library, &nets, &spef).unwrap();
    coupled_deck::expected(&bus, 1, true, others)
}

/// Every other line held low, the victim's entry unread.
fn quiet(case: &Case) -> Vec<LineDrive> {
    vec![Held { line_high: false }; case.lines.len()]
}

/// Capacitor elements of the deck: name, both nodes and value.
fn capacitors(text: &str) -> Vec<(String, String, String, f64)> {
    text.lines()
        .filter(|line| line.starts_with('c'))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 4, "{line}");
            (words[0].to_string(), words[1].to_string(), words[2].to_string(), words[3].parse().unwrap())
        })
        .collect()
}

#[test]
fn a_grounded_deck_holds_no_coupling_and_a_coupled_one_holds_the_case_couplings() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    // bus8 with a floor that grounds its weakest pairs
    let path = common::cases("bus").join("bus8.toml");
    let text = std::fs::read_to_string(&path).unwrap().replace("coupling_floor = 0.001", "coupling_floor = 0.01");
    let case = Case::parse(&text, &path).unwrap();
    let per_um = layer(&layers, &case).bus(case.lines.len(), case.width, case.spacing).unwrap();
    let caps = bus::line_caps(&case, &per_um).unwrap();
    let coupling: f64 = caps.couplings.iter().map(|(_, _, value)| value).sum();
    let ground: f64 = caps.ground.iter().sum();
    let nodes = bus::section_weights(case.model, case.sections).iter().filter(|weight| **weight > 0.0).count();
    assert!((8..28).contains(&caps.couplings.len()), "the floor grounds some pairs of bus8: {caps:?}");

    let mut others = quiet(&case);
    others[3] = Switch { line_rises: false };
    others[5] = Switch { line_rises: false };
    let coupled = CoupledDeck { case: &case, victim: 4, victim_rises: true, others, taus: vec![-10e-12, 10e-12], grounded: false, expected: rough(&case) };
    let text = coupled_deck::deck(&coupled, &setups, &layers).unwrap().text;
    assert!(text.starts_with("* rumble-couple coupled: bus bus8 victim line4 rise; line0 low, line1 low, line2 low, line3 fall, line5 fall, line6 low, line7 low; tau -10 10 ps\n"), "{text}");
    // One bus for both copies, each copy a transient of its own
    let found = capacitors(&text);
    let between: Vec<_> = found.iter().filter(|(_, _, b, _)| b != "0").collect();
    assert_eq!(between.len(), caps.couplings.len() * nodes);
    let sum: f64 = between.iter().map(|(_, _, _, value)| value).sum();
    assert!(((sum - coupling) / coupling).abs() < 1e-9, "{sum:e} F between lines, {coupling:e} F in the case");
    assert!(between.iter().all(|(_, a, b, _)| a.split('_').next() != b.split('_').next()), "{between:?}");
    let grounded: f64 = found.iter().filter(|(_, _, b, _)| b == "0").map(|(_, _, _, value)| value).sum();
    assert!(((grounded - ground) / ground).abs() < 1e-9, "{grounded:e} F to ground, {ground:e} F in the case");
    assert_eq!(text.lines().filter(|line| line.starts_with("tran ")).count(), 2);
    assert_eq!(text.lines().filter(|line| line.starts_with("alter @vin")).count(), 3, "copy 1 sets the victim's and both aggressors' inputs");
    // The characterisation's options with a current tolerance of 100 pA
    assert!(text.contains(&format!("\n.option {} abstol=1e-10\n", characterise::OPTIONS)), "{text}");

    let grounded = CoupledDeck { case: &case, victim: 4, victim_rises: true, others: quiet(&case), taus: vec![0.0], grounded: true, expected: rough(&case) };
    let text = coupled_deck::deck(&grounded, &setups, &layers).unwrap().text;
    assert!(text.starts_with("* rumble-couple coupled: bus bus8 victim line4 rise;") && text.lines().next().unwrap().ends_with("tau 0 ps, couplings grounded"), "{text}");
    let found = capacitors(&text);
    assert!(found.iter().all(|(_, _, b, _)| b == "0"), "a capacitor between two lines in a grounded deck");
    let sum: f64 = found.iter().map(|(_, _, _, value)| value).sum();
    assert!(((sum - ground - 2.0 * coupling) / sum).abs() < 1e-9, "{sum:e} F to ground, {:e} F wanted", ground + 2.0 * coupling);
}

/// The PWL of a line's input in copy 0, as (from, to) volts.
fn input_edge(text: &str, line: usize) -> (f64, f64) {
    let source = format!("vin{line} in{line} 0 pwl(");
    let pwl = text.lines().find(|row| row.starts_with(&source)).unwrap_or_else(|| panic!("{source} in\n{text}"));
    let words: Vec<f64> = pwl[source.len()..].trim_end_matches(')').split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert_eq!(words.len(), 6, "{pwl}");
    (words[1], words[5])
}

#[test]
fn an_inverter_line_and_a_buffer_line_of_one_edge_get_opposite_input_edges() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus2");
    assert_eq!((case.lines[0].driver.cell.as_str(), case.lines[1].driver.cell.as_str()), ("INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"));
    for rises in [true, false] {
        let run = CoupledDeck { case: &case, victim: 0, victim_rises: rises, others: vec![Held { line_high: true }, Switch { line_rises: rises }], taus: vec![0.0], grounded: false, expected: rough(&case) };
        let text = coupled_deck::deck(&run, &setups, &layers).unwrap().text;
        let (low, high) = (0.0, 0.7);
        let (inverted, buffered) = if rises { ((high, low), (low, high)) } else { ((low, high), (high, low)) };
        assert_eq!(input_edge(&text, 0), inverted, "line rises {rises}");
        assert_eq!(input_edge(&text, 1), buffered, "line rises {rises}");
        // The victim's line edge, and its input's, in the measures
        let edge = if rises { "rise" } else { "fall" };
        assert!(text.contains(&format!("meas tran c0_drv0_y when v(l0_y)=0.35 {edge}=LAST\n")), "{text}");
        assert!(text.contains(&format!("meas tran c0_in when v(in0)=0.35 {}=LAST\n", if rises { "fall" } else { "rise" })), "{text}");
    }

    // Held high: the inverter's input at vss, the buffer's at vdd
    let run = CoupledDeck { case: &case, victim: 1, victim_rises: true, others: vec![Held { line_high: true }, Held { line_high: false }], taus: vec![0.0], grounded: true, expected: rough(&case) };
    let text = coupled_deck::deck(&run, &setups, &layers).unwrap().text;
    assert!(text.lines().any(|line| line.starts_with("xdrv0 ") && line.split_whitespace().any(|word| word == "vss")), "{text}");
    assert!(!text.contains("vin0"), "{text}");
    assert_eq!(input_edge(&text, 1), (0.0, 0.7));
}

#[test]
fn a_deck_without_a_tau_or_past_the_bus_fails() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus3_rc");
    let good = CoupledDeck { case: &case, victim: 2, victim_rises: true, others: quiet(&case), taus: vec![0.0], grounded: false, expected: rough(&case) };
    let built = coupled_deck::deck(&good, &setups, &layers).unwrap();
    assert_eq!(built, coupled_deck::deck(&good, &setups, &layers).unwrap(), "the same run gives the same deck");
    let error = |run: CoupledDeck| format!("{:#}", coupled_deck::deck(&run, &setups, &layers).unwrap_err());

    let text = error(CoupledDeck { taus: vec![], ..good.clone() });
    assert!(text.contains("bus3_rc") && text.contains("no tau"), "{text}");
    let text = error(CoupledDeck { victim: 3, ..good.clone() });
    assert!(text.contains("bus3_rc") && text.contains("victim line 3 is past the bus of 3 lines"), "{text}");
    let text = error(CoupledDeck { others: vec![Held { line_high: false }; 2], ..good.clone() });
    assert!(text.contains("2 line drives for 3 lines"), "{text}");
    let text = error(CoupledDeck { taus: vec![f64::NAN], ..good.clone() });
    assert!(text.contains("tau NaN"), "{text}");
    let text = error(CoupledDeck { grounded: true, taus: vec![0.0, 1e-12], ..good.clone() });
    assert!(text.contains("a grounded deck is one copy, not 2"), "{text}");
    let text = error(CoupledDeck { grounded: true, others: vec![Switch { line_rises: true }, Held { line_high: true }, Held { line_high: true }], ..good.clone() });
    assert!(text.contains("line 0 switches in a grounded deck"), "{text}");
    let text = format!("{:#}", coupled_deck::deck(&good, &setups, &layers[..1]).unwrap_err());
    assert!(text.contains("victim line2") && text.contains("layer M3 is not fitted"), "{text}");
}

fn latest(times: &[CopyTimes], tau: f64) -> f64 {
    times.iter().find(|copy| copy.tau == tau).unwrap().latest
}

#[test]
fn bus3_rc_in_ngspice_orders_opposite_quiet_grounded_and_same() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus3_rc");
    let both = |line_rises: bool| vec![Switch { line_rises }, Held { line_high: false }, Switch { line_rises }];
    let taus = vec![-20e-12, 0.0, 20e-12];
    let decks = [
        CoupledDeck { case: &case, victim: 1, victim_rises: true, others: both(false), taus: taus.clone(), grounded: false, expected: from_bus(&case, &both(false)) },
        CoupledDeck { case: &case, victim: 1, victim_rises: true, others: both(true), taus: vec![0.0], grounded: false, expected: from_bus(&case, &both(true)) },
        CoupledDeck { case: &case, victim: 1, victim_rises: true, others: quiet(&case), taus: vec![0.0], grounded: false, expected: from_bus(&case, &quiet(&case)) },
        CoupledDeck { case: &case, victim: 1, victim_rises: true, others: quiet(&case), taus: vec![0.0], grounded: true, expected: from_bus(&case, &quiet(&case)) },
    ];
    let found = coupled_deck::run(&decks, &setups, &layers, &pool(folder.path(), 2)).unwrap();
    let [opposite, same, held, grounded] = [&found[0], &found[1], &found[2], &found[3]];

    assert_eq!(opposite.iter().map(|copy| copy.tau).collect::<Vec<_>>(), taus);
    for copy in opposite.iter().chain(same).chain(held).chain(grounded) {
        assert_eq!(copy.receivers.len(), 1, "{copy:?}");
        assert_eq!(copy.receivers[0].0, "rcv1_0:B");
        assert!(copy.driver > 0.0 && copy.latest > copy.driver && copy.latest == copy.receivers[0].1, "{copy:?}");
    }
    let delays: Vec<f64> = opposite.iter().map(|copy| copy.latest).collect();
    for (a, b) in [(0, 1), (1, 2), (0, 2)] {
        assert!((delays[a] - delays[b]).abs() > 0.1e-12, "taus {} and {} ps give one delay: {delays:?}", taus[a] * 1e12, taus[b] * 1e12);
    }
    let (opposite, same, held, grounded) = (latest(opposite, 0.0), latest(same, 0.0), latest(held, 0.0), latest(grounded, 0.0));
    assert!(opposite > held && held > same, "opposite {opposite:e} s, held {held:e} s, same {same:e} s");
    assert!(opposite > grounded && grounded > same, "opposite {opposite:e} s, grounded {grounded:e} s, same {same:e} s");
}

#[test]
fn a_failed_run_or_a_missing_crossing_is_an_error_naming_the_deck() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let layers = common::layers();
    let case = common::bus_case("bus2");
    let run = CoupledDeck { case: &case, victim: 1, victim_rises: false, others: vec![Switch { line_rises: true }; 2], taus: vec![-5e-12, 5e-12], grounded: false, expected: rough(&case) };
    let name = "bus bus2 victim line1 fall; line0 rise; tau -5 5 ps";
    assert_eq!(run.name(), name);

    // A model file that ngspice cannot read
    let garbled = folder.path().join("nokit.pm");
    std::fs::write(&garbled, "* nokit\n.model nokit_nmos nmos level=nokit\n").unwrap();
    let mut setups = prepared.setups().unwrap();
    for setup in &mut setups {
        setup.models = PathBuf::from(&garbled);
    }
    let error = format!("{:#}", coupled_deck::run(std::slice::from_ref(&run), &setups, &layers, &pool(folder.path(), 1)).unwrap_err());
    assert!(error.contains("coupled decks: 1 of 1 decks failed") && error.contains(name), "{error}");

    // Measures read back: each crossing 10 ps after the input's, every pin settled low
    let setups = prepared.setups().unwrap();
    let deck = coupled_deck::deck(&run, &setups, &layers).unwrap();
    let mut measures = Measures::default();
    for measure in &deck.measures {
        let value = if measure.ends_with("_end") { 0.001 } else if measure.ends_with("_in") { 100e-12 } else { 110e-12 };
        measures.values.insert(measure.clone(), value);
    }
    let times = coupled_deck::times(&run, &setups, &measures).unwrap();
    assert_eq!(times.len(), 2);
    assert!((times[1].driver - 10e-12).abs() < 1e-18 && times[1].receivers == [("rcv1_0:A".to_string(), times[1].latest)], "{times:?}");

    let mut missing = measures.clone();
    missing.values.remove("c1_rcv1_0_a");
    let error = format!("{:#}", coupled_deck::times(&run, &setups, &missing).unwrap_err());
    assert!(error.contains(name) && error.contains("copy 1 (tau 5 ps), pin rcv1_0:A"), "{error}");

    // A victim pin 2 % of the supply (14 mV) off its rail at the end of the window, and just past it
    let mut unsettled = measures.clone();
    unsettled.values.insert("c0_drv1_y_end".into(), 0.0139);
    coupled_deck::times(&run, &setups, &unsettled).unwrap();
    unsettled.values.insert("c0_drv1_y_end".into(), 0.0141);
    let error = format!("{:#}", coupled_deck::times(&run, &setups, &unsettled).unwrap_err());
    assert!(error.contains(name) && error.contains("copy 0 (tau -5 ps), pin drv1:Y") && error.contains("not settled"), "{error}");
}

/// Each copy's `tran` step and the time after its victim input's crossing at which its pins are read for the
/// settle check, ps. The victim's input crosses the kit's threshold, half the supply, in the middle of its ramp.
fn windows(text: &str, victim: usize) -> Vec<(f64, f64)> {
    let numbers = |list: &str| -> Vec<f64> { list.split_whitespace().map(|word| word.parse().unwrap()).collect() };
    let source = format!("vin{victim} in{victim} 0 pwl(");
    let first = text.lines().find(|row| row.starts_with(&source)).unwrap();
    let mut ramps = vec![numbers(first[source.len()..].trim_end_matches(')'))];
    let altered = format!("alter @vin{victim}[pwl] = [");
    ramps.extend(text.lines().filter(|row| row.starts_with(&altered)).map(|row| numbers(row[altered.len()..].trim_end_matches(']'))));
    let steps: Vec<f64> = text.lines().filter(|row| row.starts_with("tran ")).map(|row| row.split_whitespace().nth(1).unwrap().parse().unwrap()).collect();
    let ends: Vec<f64> = text.lines().filter(|row| row.contains("_drv") && row.contains("_end find")).map(|row| row.rsplit("at=").next().unwrap().trim().parse().unwrap()).collect();
    assert!(ramps.len() == steps.len() && steps.len() == ends.len(), "{text}");
    let ps = |value: f64| (value * 1e15).round() / 1e3;
    ramps.iter().zip(steps).zip(ends).map(|((ramp, step), end)| (ps(step), ps(end - 0.5 * (ramp[2] + ramp[4])))).collect()
}

#[test]
fn the_window_and_step_follow_the_switching_lines_own_figures() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus3_rc");
    // Victim line1: 60 ps and a 120 ps slew; aggressor line0: 40 ps and 40 ps; line2, held, far faster and never read
    let expected = vec![Expected { delay: 40e-12, slew: 40e-12 }, Expected { delay: 60e-12, slew: 120e-12 }, Expected { delay: 1e-9, slew: 1e-12 }];
    let same = CoupledDeck { case: &case, victim: 1, victim_rises: true, others: vec![Switch { line_rises: true }, Held { line_high: false }, Held { line_high: false }], taus: vec![0.0], grounded: false, expected };
    let window = |run: &CoupledDeck| windows(&coupled_deck::deck(run, &setups, &layers).unwrap().text, 1);

    // A fiftieth of the aggressor's 0–100 % edge (40 ps / 0.8), three victim slews past the victim's crossing
    assert_eq!(window(&same), [(1.0, 60.0 + 360.0)]);
    // The aggressor's crossing at τ + 40 ps sets a copy's window once it passes the victim's 60 ps, and not before
    assert_eq!(window(&CoupledDeck { taus: vec![20e-12], ..same.clone() }), [(1.0, 420.0)]);
    assert_eq!(window(&CoupledDeck { taus: vec![-50e-12, 21e-12], ..same.clone() }), [(1.0, 420.0), (1.0, 421.0)]);
    // The slowest switching line's slew, the aggressor's just past the victim's
    let mut slow = same.clone();
    slow.expected[0].slew = 121e-12;
    assert_eq!(window(&slow), [(3.0, 60.0 + 363.0)]);
    // Quiet: the victim alone sets both; the held line's 1 ps slew is not read
    let quiet = CoupledDeck { others: vec![Held { line_high: false }; 3], ..same.clone() };
    assert_eq!(window(&quiet), [(3.0, 420.0)]);
    // A slow edge alone: the step stops at 5 ps, just past it and just under
    let mut slow = quiet.clone();
    slow.expected[1].slew = 200.8e-12;
    assert_eq!(window(&slow)[0].0, 5.0);
    slow.expected[1].slew = 199.2e-12;
    assert_eq!(window(&slow)[0].0, 4.98);

    // Figures that no switching line can have, or one a line too few, fail naming the bus and line
    let error = |run: CoupledDeck| format!("{:#}", coupled_deck::deck(&run, &setups, &layers).unwrap_err());
    let mut flat = same.clone();
    flat.expected[0].slew = 0.0;
    assert!(error(flat).contains("bus3_rc: line 0 switches with an expected delay of 4e-11 s and slew of 0e0 s"));
    let mut unknown = same.clone();
    unknown.expected[1].delay = f64::NAN;
    assert!(error(unknown).contains("line 1 switches"));
    let mut held = quiet.clone();
    held.expected[0] = Expected { delay: f64::NAN, slew: 0.0 };
    coupled_deck::deck(&held, &setups, &layers).unwrap();
    assert!(error(CoupledDeck { expected: vec![same.expected[0]; 2], ..same.clone() }).contains("expected figures of 2 lines for 3 lines"));
}

#[test]
fn every_ladder_node_starts_at_its_lines_level_for_the_operating_point() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus5");
    // Victim line2 falls from the supply; line1 rises from ground; line3 is held high, the rest low
    let others = vec![Held { line_high: false }, Switch { line_rises: true }, Held { line_high: false }, Held { line_high: true }, Held { line_high: false }];
    let run = CoupledDeck { case: &case, victim: 2, victim_rises: false, others, taus: vec![0.0, 5e-12], grounded: false, expected: rough(&case) };
    let text = coupled_deck::deck(&run, &setups, &layers).unwrap().text;
    let set: Vec<(String, f64)> = text
        .lines()
        .filter(|line| line.starts_with(".nodeset "))
        .flat_map(|line| line.split_whitespace().skip(1).map(|word| word.to_string()).collect::<Vec<_>>())
        .map(|word| {
            let (node, level) = word.trim_start_matches("v(").split_once(")=").unwrap();
            (node.to_string(), level.parse().unwrap())
        })
        .collect();
    // Five lines of 5 sections, 6 nodes each, for every copy
    assert_eq!(set.len(), 5 * 6, "{text}");
    for (node, level) in &set {
        let line: usize = node.split('_').next().unwrap().trim_start_matches('l').parse().unwrap();
        let high = matches!(line, 2 | 3);
        assert_eq!(*level, if high { 0.7 } else { 0.0 }, "{node}");
    }
    assert!(set.iter().any(|(node, _)| node == "l4_5") && set.iter().any(|(node, _)| node == "l0_y"));
}

#[test]
fn a_decks_estimate_counts_its_copies_lines_and_steps() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus3_rc");
    let one = CoupledDeck { case: &case, victim: 1, victim_rises: true, others: vec![Switch { line_rises: true }, Held { line_high: false }, Held { line_high: false }], taus: vec![0.0], grounded: false, expected: rough(&case) };
    let built = coupled_deck::build(&one, &setups, &layers).unwrap();
    let steps = |stop: f64, step: f64| (stop / step).ceil() as u64;
    assert_eq!(built.stops, [built.stop]);
    assert_eq!(coupled_deck::estimate(&one, &built), 3 * steps(built.stop, built.step));
    // A second copy whose aggressor crosses after the victim's own crossing runs longer
    let two = CoupledDeck { taus: vec![0.0, 40e-12], ..one.clone() };
    let built_two = coupled_deck::build(&two, &setups, &layers).unwrap();
    assert!(built_two.stops[1] > built_two.stops[0] && built_two.stop == built_two.stops[1], "{:?}", built_two.stops);
    assert_eq!(coupled_deck::estimate(&two, &built_two), 3 * (steps(built_two.stops[0], built_two.step) + steps(built_two.stops[1], built_two.step)));
}
