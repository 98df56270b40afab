//! The path deck: its text, one ngspice run of a 3-stage path, the first stage against the stage deck, failures.

mod common;

use std::path::{Path, PathBuf};

use rumble_couple::bus::LineModel;
use rumble_couple::characterise::{self, CellSetup, Prepared, stimulus};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::path::deck::{self, Measured};
use rumble_couple::path::{self, Case};
use rumble_couple::prove::stage::{self, Ladder, ReceiverCell, StageDeck};
use rumble_couple::spice::Measures;
use rumble_couple::wire::FittedLayer;

/// Inverting, inverting, then positive: the end pin follows the input.
const CASE: &str = r#"name = "p3"
slew = 20.0

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 40.0
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M3"
length = 30.0
model = "lumped-rc"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M2"
length = 10.0
model = "lumped-c"
sections = 1
"#;

/// The pins in the order the deck reads them, and whether each edge follows the input's.
const PINS: [(&str, bool); 7] = [("s1:Y", false), ("s2:A", false), ("t1_1:A", false), ("s2:Y", true), ("s3:B", true), ("s3:Y", true), ("end:A", true)];

fn case() -> Case {
    Case::parse(CASE, Path::new("p3.toml")).unwrap()
}

fn prepared(folder: &Path) -> Prepared {
    let cells: Vec<_> = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L", "XOR2xp5_ASAP7_75t_SL"].iter().map(|name| catalogue::find(name).unwrap()).collect();
    characterise::prepare(&common::kit(), folder, Corner::Tt, &cells).unwrap()
}

fn build(folder: &Path) -> PathBuf {
    folder.join("build")
}

#[test]
fn the_stage_ladder_keeps_its_text_and_the_prefixed_one_renames_it() {
    let ladder = Ladder { model: LineModel::Distributed, sections: 2, resistance: 100.0, capacitance: 4e-15, places: vec![0.5, 1.0] };
    let (text, nodes) = ladder.spice().unwrap();
    assert_eq!(text, "r1 y n1 5e1\nr2 n1 n2 5e1\nc0 y 0 1e-15\nc1 n1 0 2e-15\nc2 n2 0 1e-15\n");
    assert_eq!(nodes, ["n1", "n2"]);
    let (text, nodes) = ladder.spice_prefixed("n3").unwrap();
    assert_eq!(text, "rn3_1 n3_y n3_1 5e1\nrn3_2 n3_1 n3_2 5e1\ncn3_0 n3_y 0 1e-15\ncn3_1 n3_1 0 2e-15\ncn3_2 n3_2 0 1e-15\n");
    assert_eq!(nodes, ["n3_1", "n3_2"]);

    let lumped = Ladder { model: LineModel::LumpedRc, sections: 1, places: vec![1.0], ..ladder.clone() };
    assert_eq!(lumped.spice().unwrap().0, "rline y n1 1e2\ncline n1 0 4e-15\n");
    assert_eq!(lumped.spice_prefixed("n1").unwrap(), ("rn1_line n1_y n1_1 1e2\ncn1_line n1_1 0 4e-15\n".to_string(), vec!["n1_1".to_string()]));
    let lumped = Ladder { model: LineModel::LumpedC, ..lumped };
    assert_eq!(lumped.spice_prefixed("n2").unwrap(), ("cn2_line n2_y 0 4e-15\n".to_string(), vec!["n2_y".to_string()]));
    assert!(ladder.spice_prefixed("").is_err());
    assert!(ladder.spice_prefixed("n 1").is_err());
}

#[test]
fn the_deck_holds_every_cell_tie_line_edge_and_measure() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = case();
    let deck = deck::deck(&case, &setups, &layers).unwrap();
    let text = &deck.text;
    assert!(text.starts_with("* rumble-couple path: p3 slew 20 ps: INVx1_ASAP7_75t_R A, 40 µm of M2 distributed in 4 tapped at [0.5];"), "{text}");

    // Cells in their netlists' port order, side pins tied
    let instance = |name: &str| -> Vec<String> {
        let line = text.lines().find(|line| line.starts_with(&format!("x{name} "))).unwrap_or_else(|| panic!("x{name} in\n{text}"));
        line.split_whitespace().skip(1).map(str::to_string).collect()
    };
    let expect = |name: &str, cell: &str, nets: &[(&str, &str)]| {
        let setup = setups.iter().find(|setup| setup.spec.name == cell).unwrap();
        let mut wanted: Vec<String> =
            setup.netlist.ports.iter().map(|port| nets.iter().find(|(pin, _)| pin == port).map(|(_, net)| net.to_string()).unwrap_or_else(|| port.to_lowercase())).collect();
        wanted.push(cell.to_string());
        assert_eq!(instance(name), wanted, "x{name}");
    };
    expect("s1", "INVx1_ASAP7_75t_R", &[("A", "in"), ("Y", "n1_y")]);
    expect("t1_1", "INVx1_ASAP7_75t_R", &[("A", "n1_2"), ("Y", "t1_1_y")]);
    expect("s2", "NAND2xp5_ASAP7_75t_L", &[("A", "n1_4"), ("B", "vdd"), ("Y", "n2_y")]);
    expect("s3", "XOR2xp5_ASAP7_75t_SL", &[("A", "vss"), ("B", "n2_1"), ("Y", "n3_y")]);
    expect("end", "INVx1_ASAP7_75t_R", &[("A", "n3_y"), ("Y", "out")]);
    for setup in &setups {
        assert_eq!(text.matches(&format!(".include \"{}\"", setup.netlist_file.display())).count(), 1, "{}", setup.spec.name);
    }

    // Lines: four sections of the distributed one whose C adds up to line_rc's
    let (resistance, capacitance) = path::line_rc(&case.stages[0], &layers[0]).unwrap();
    let value = |line: &str| line.split_whitespace().nth(3).unwrap().parse::<f64>().unwrap();
    let resistors: Vec<f64> = text.lines().filter(|line| line.starts_with("rn1_")).map(value).collect();
    let capacitors: Vec<f64> = text.lines().filter(|line| line.starts_with("cn1_")).map(value).collect();
    assert_eq!((resistors.len(), capacitors.len()), (4, 5));
    assert!((resistors.iter().sum::<f64>() - resistance).abs() < 1e-9 * resistance);
    assert!((capacitors.iter().sum::<f64>() - capacitance).abs() < 1e-9 * capacitance);
    let (resistance, capacitance) = path::line_rc(&case.stages[1], &layers[1]).unwrap();
    assert!(text.contains(&format!("rn2_line n2_y n2_1 {resistance:e}\ncn2_line n2_1 0 {capacitance:e}\n")), "{text}");
    let (_, capacitance) = path::line_rc(&case.stages[2], &layers[0]).unwrap();
    assert!(text.contains(&format!("cn3_line n3_y 0 {capacitance:e}\n")), "{text}");

    // Both edges: rising, then falling after the first half
    let pwl = text.lines().find(|line| line.starts_with("vin in 0 pwl(")).unwrap();
    let points: Vec<f64> = pwl.trim_start_matches("vin in 0 pwl(").trim_end_matches(')').split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert_eq!(points.len(), 10, "{pwl}");
    let (times, volts): (Vec<f64>, Vec<f64>) = points.chunks(2).map(|pair| (pair[0], pair[1])).unzip();
    assert_eq!(volts, [0.0, 0.0, 0.7, 0.7, 0.0]);
    assert!(times.windows(2).all(|pair| pair[1] > pair[0]), "{pwl}");
    let ramp = stimulus::ramp(setups[0].header, 20e-12, true).unwrap();
    assert!((times[2] - times[1] - ramp.length()).abs() < 1e-18 && (times[4] - times[3] - ramp.length()).abs() < 1e-18, "{pwl}");

    // A measure of every pin, its three thresholds, at each edge, and the input's crossing in each half
    assert_eq!(deck.measures.len(), 2 * (1 + 3 * PINS.len()));
    for half in ["rise", "fall"] {
        assert!(deck.measures.contains(&format!("{half}_mid_in")));
        for (pin, follows) in PINS {
            let rises = follows == (half == "rise");
            for what in ["mid", "lower", "upper"] {
                let name = deck::measure_name(half, what, pin);
                let line = text.lines().find(|line| line.starts_with(&format!(".meas tran {name} "))).unwrap_or_else(|| panic!("{name} in\n{text}"));
                assert!(line.contains(if rises { " rise=LAST " } else { " fall=LAST " }), "{line}");
                assert!(line.contains(" from=") && line.contains(" to="), "{line}");
            }
        }
    }
    assert!(text.contains(".meas tran rise_mid_s2_a when v(n1_4)=0.35 fall=LAST from=0.000000000e0 to="), "{text}");
    assert!(text.contains(".meas tran fall_mid_end_a when v(n3_y)=0.35 fall=LAST from="), "{text}");
}

/// The case run once in ngspice, and the prepared cells and layers behind it.
fn run_case(folder: &Path) -> (Prepared, Vec<FittedLayer>, Vec<Measured>) {
    let prepared = prepared(folder);
    let layers = common::layers();
    let pool = common::pool(&build(folder), &common::kit_osdi());
    let measured = {
        let setups = prepared.setups().unwrap();
        deck::run(&[case()], &setups, &layers, &pool).unwrap().remove(0)
    };
    (prepared, layers, measured)
}

#[test]
fn one_run_grows_along_the_path_at_both_edges_and_its_first_stage_agrees_with_the_stage_deck() {
    let folder = tempfile::tempdir().unwrap();
    let (prepared, layers, measured) = run_case(folder.path());
    let setups = prepared.setups().unwrap();
    assert_eq!(measured.len(), 2);
    for (edge, input_rises) in measured.iter().zip([true, false]) {
        assert_eq!(edge.input_rises, input_rises);
        let pins: Vec<(&str, bool)> = edge.pins.iter().map(|pin| (pin.pin.as_str(), pin.rises)).collect();
        let wanted: Vec<(&str, bool)> = PINS.iter().map(|(pin, follows)| (*pin, *follows == input_rises)).collect();
        assert_eq!(pins, wanted);
        // Along s1:Y, s2:A, s2:Y, s3:B, s3:Y and end:A, the last two on one node of the lumped-C line
        let chain: Vec<f64> = edge.pins.iter().filter(|pin| !pin.pin.starts_with('t')).map(|pin| pin.arrival).collect();
        assert!(chain[0] > 0.0 && chain[..5].windows(2).all(|pair| pair[1] > pair[0]), "input rises {input_rises}: {:?}", edge.pins);
        assert!((chain[5] - chain[4]).abs() < 1e-15, "{:?}", edge.pins);
        assert!(edge.pins.iter().all(|pin| pin.slew > 0.0 && pin.slew < 200e-12), "{:?}", edge.pins);
        // The tap half way sees the edge before the line's far end
        assert!(edge.pins[2].arrival > edge.pins[0].arrival && edge.pins[2].arrival < edge.pins[1].arrival, "{:?}", edge.pins);
    }

    // The stage deck of stage 1: the same line into s2's cell with its tie and the tap, s2's own load gone
    let case = case();
    let placed = case.placed(None).unwrap();
    let find = |name: &str| -> &CellSetup { setups.iter().find(|setup| setup.spec.name == name).unwrap() };
    let plans = stage::arc_plans().unwrap();
    let plan = plans.iter().find(|plan| catalogue::CELLS[plan.cell].name == "INVx1_ASAP7_75t_R").unwrap();
    let (resistance, capacitance) = path::line_rc(&case.stages[0], &layers[0]).unwrap();
    let ladder = Ladder { model: LineModel::Distributed, sections: 4, resistance, capacitance, places: vec![1.0, 0.5] };
    let receivers = vec![
        ReceiverCell { setup: find("NAND2xp5_ASAP7_75t_L"), pin: "A".into(), held: placed[1].state.held.clone() },
        ReceiverCell { setup: find("INVx1_ASAP7_75t_R"), pin: "A".into(), held: vec![] },
    ];
    let pool = common::pool(&build(folder.path()), &common::kit_osdi());
    for edge in &measured {
        let stage = StageDeck {
            title: format!("p3 stage 1 input rises {}", edge.input_rises),
            driver: find("INVx1_ASAP7_75t_R"),
            plan,
            rising: !edge.input_rises,
            slew: case.slew * 1e-12,
            ladder: ladder.clone(),
            receivers: receivers.clone(),
        };
        let alone = pool.run(&[stage::render("path stage 1".into(), &stage).unwrap()], "stage deck").unwrap().remove(0);
        let ramp = stimulus::ramp(setups[0].header, stage.slew, edge.input_rises).unwrap();
        let reference = alone.get("t_mid_0").unwrap() - ramp.t_mid;
        let arrival = edge.pins.iter().find(|pin| pin.pin == "s2:A").unwrap().arrival;
        assert!(((arrival - reference) / reference).abs() < 0.02, "input rises {}: {arrival:e} s in the path, {reference:e} s alone", edge.input_rises);
    }
}

#[test]
fn a_failed_run_is_an_error_of_the_path() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = prepared(folder.path());
    let layers = common::layers();
    let pool = common::pool(&build(folder.path()), &common::kit_osdi());

    // A model path that leads nowhere, and a model file that ngspice cannot read
    let garbled = folder.path().join("nokit.pm");
    std::fs::write(&garbled, "* nokit\n.model nokit_nmos nmos level=nokit\n").unwrap();
    for models in [PathBuf::from("/nonexistent/nokit.pm"), garbled] {
        let mut setups = prepared.setups().unwrap();
        for setup in &mut setups {
            setup.models = models.clone();
        }
        let error = format!("{:#}", deck::run(&[case()], &setups, &layers, &pool).expect_err("a failed run is an error"));
        assert!(error.contains("path decks: 1 of 1 decks failed") && error.contains("path p3"), "{error}");
    }
}

#[test]
fn a_missing_or_nan_measure_is_an_error_naming_the_pin() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let case = case();
    let deck = deck::deck(&case, &setups, &common::layers()).unwrap();

    // Every crossing 1 ps after the last, from 10 ps on in each half
    let mut measures = Measures::default();
    for (k, name) in deck.measures.iter().enumerate() {
        let half = if name.starts_with("rise") { 0.0 } else { 1e-9 };
        let within = k % (deck.measures.len() / 2);
        measures.values.insert(name.clone(), half + 10e-12 + within as f64 * 1e-12);
    }
    let found = deck::arrivals(&case, &setups, &measures).unwrap();
    // s1:Y's mid, lower and upper follow the input's: 1, 2 and 3 ps on
    assert!((found[0].pins[0].arrival - 1e-12).abs() < 1e-18 && (found[0].pins[0].slew - 1e-12).abs() < 1e-18, "{:?}", found[0].pins[0]);
    assert!((found[1].pins[6].arrival - 19e-12).abs() < 1e-18, "{:?}", found[1].pins[6]);

    let mut missing = measures.clone();
    missing.values.remove("fall_upper_s3_b");
    let error = format!("{:#}", deck::arrivals(&case, &setups, &missing).unwrap_err());
    assert!(error.contains("path p3") && error.contains("s3:B") && error.contains("fall"), "{error}");

    let mut garbled = measures.clone();
    garbled.values.insert("rise_mid_t1_1_a".into(), f64::NAN);
    let error = format!("{:#}", deck::arrivals(&case, &setups, &garbled).unwrap_err());
    assert!(error.contains("path p3") && error.contains("t1_1:A"), "{error}");
}

#[test]
fn a_layer_or_cell_the_deck_lacks_is_an_error() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let error = format!("{:#}", deck::deck(&case(), &setups, &layers[..1]).unwrap_err());
    assert!(error.contains("path p3") && error.contains("M3"), "{error}");
    let error = format!("{:#}", deck::deck(&case(), &setups[..1], &layers).unwrap_err());
    assert!(error.contains("path p3") && error.contains("no setup for NAND2xp5_ASAP7_75t_L"), "{error}");
}
