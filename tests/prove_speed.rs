//! The speed bench's pieces: OpenSTA's timing output, the least of the repeats, the table, the timed ngspice
//! runs, and the kit-cell decks of bus8 against the bus's own SPEF and Verilog.

mod common;

use std::os::unix::fs::PermissionsExt;
use std::path::Path;

use rumble_couple::bus::{self, Case, LineModel};
use rumble_couple::characterise;
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::prove::speed::{self, BusFiles, OPENSTA_CALCULATORS};
use rumble_couple::prove::stage::{self, Ladder, ReceiverCell, StageDeck};
use rumble_couple::verilog::Netlist;
use rumble_couple::wire::{self, Wiring};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn receivers() -> Vec<String> {
    vec!["rcv0_0/A".to_string(), "rcv1_0/A".to_string()]
}

const GOOD: &str = "delay_calculation_us 812\n\
                    receiver rcv0_0/A rise_slew_ps 21.5 fall_slew_ps 19.25\n\
                    receiver rcv1_0/A rise_slew_ps 704.52 fall_slew_ps 615.75\n";

#[test]
fn the_timing_output_gives_the_clocked_seconds() {
    assert!((speed::parse_timing(GOOD, &receivers()).unwrap() - 812e-6).abs() < 1e-12);
    assert!((speed::parse_timing(&GOOD.replace("812", "1"), &receivers()).unwrap() - 1e-6).abs() < 1e-15);
}

#[test]
fn every_fault_of_the_timing_output_is_an_error() {
    let faults = [
        ("", "no slew for"),
        (&GOOD.replace("delay_calculation_us 812\n", ""), "no delay_calculation_us"),
        (&GOOD.replace("812", "0"), "took no time"),
        (&GOOD.replace("812", "-3"), "no count of microseconds"),
        (&GOOD.replace("812", "8.5"), "no count of microseconds"),
        (&format!("{GOOD}delay_calculation_us 900\n"), "reported twice"),
        (&GOOD.replace("19.25", "0.000000"), "not timed"),
        (&GOOD.replace("19.25", "nan"), "not timed"),
        (&GOOD.replace("19.25", "19,25"), "no number"),
        (&GOOD.replace(" fall_slew_ps 19.25", ""), "unparsed line"),
        (&GOOD.replace("rcv1_0/A", "rcv0_0/A"), "reported twice"),
        (&GOOD.replace("rcv1_0/A", "rcv7_0/A"), "no receiver of the bus"),
        (&GOOD.replace("receiver rcv1_0/A rise_slew_ps 704.52 fall_slew_ps 615.75\n", ""), "no slew for rcv1_0/A"),
        (&format!("{GOOD}Warning: bus8.spef line 12, pin rcv9_0/A not found.\n"), "OpenSTA says"),
        (&format!("Error: unknown delay calculator arnold.\n{GOOD}"), "OpenSTA says"),
        (&format!("{GOOD}report done\n"), "unparsed line"),
    ];
    for (text, wanted) in faults {
        let error = format!("{:#}", speed::parse_timing(text, &receivers()).expect_err(text));
        assert!(error.contains(wanted), "'{text}' gave '{error}', not '{wanted}'");
    }
}

#[test]
fn the_least_needs_a_positive_time_from_every_repeat() {
    assert_eq!(speed::least(&[0.3, 0.1, 0.2]).unwrap(), 0.1);
    assert_eq!(speed::least(&[1e-6]).unwrap(), 1e-6);
    assert!(speed::least(&[]).is_err());
    assert!(speed::least(&[0.3, 0.0, 0.2]).is_err());
    assert!(speed::least(&[0.3, -1e-9]).is_err());
    assert!(speed::least(&[0.3, f64::NAN]).is_err());
    assert!(speed::least(&[0.3, f64::INFINITY]).is_err());
}

#[test]
fn the_table_gives_each_ratio_to_the_calculator_and_refuses_a_zero() {
    let rows = vec![("calculator".to_string(), 0.05), ("ngspice".to_string(), 41.75), ("OpenSTA arnoldi".to_string(), 0.000792)];
    let table = speed::table(&rows).unwrap();
    assert!(table.contains("| calculator | 0.05000 | 1.000 |"), "{table}");
    assert!(table.contains("| ngspice | 41.75 | 835.0 |"), "{table}");
    assert!(table.contains("| OpenSTA arnoldi | 0.0007920 | 0.01584 |"), "{table}");

    assert!(speed::table(&[]).is_err());
    for bad in [0.0, -0.1, f64::NAN] {
        let mut rows = rows.clone();
        rows[1].1 = bad;
        assert!(speed::table(&rows).is_err(), "{bad}");
        rows[1].1 = 41.75;
        rows[0].1 = bad;
        assert!(speed::table(&rows).is_err(), "{bad} for the calculator");
    }
}

/// A bus case written by `rumble-couple bus` under `build`, as the calculator's inputs.
fn bus_files(build: &Path, name: &str) -> BusFiles {
    BusFiles::new(&common::bus_inputs(build, name)).unwrap()
}

#[test]
fn opensta_times_both_calculators_on_bus2() {
    let build = tempfile::tempdir().unwrap();
    let files = bus_files(build.path(), "bus2");
    assert_eq!(files.slews, [("in0".to_string(), 20.0), ("in1".to_string(), 20.0)]);
    assert_eq!(files.receivers, receivers());
    for calculator in OPENSTA_CALCULATORS {
        let log = build.path().join(format!("opensta/{calculator}.log"));
        let seconds = speed::opensta_seconds(Path::new("sta"), &files, calculator, &log).unwrap();
        assert!(seconds > 0.0 && seconds < 1.0, "{calculator}: {seconds} s");
    }
}

#[test]
fn a_missing_failing_or_garbled_sta_is_an_error() {
    let build = tempfile::tempdir().unwrap();
    let files = bus_files(build.path(), "bus2");
    let log = build.path().join("opensta/arnoldi.log");

    let missing = build.path().join("no-such-sta");
    let error = format!("{:#}", speed::opensta_seconds(&missing, &files, "arnoldi", &log).unwrap_err());
    assert!(error.contains("cannot run"), "{error}");

    let error = format!("{:#}", speed::opensta_seconds(Path::new("sta"), &files, "arnold", &log).unwrap_err());
    assert!(error.contains("arnold"), "{error}");

    let fake = build.path().join("sta");
    std::fs::write(&fake, "#!/bin/sh\necho 'delay_calculation_us 812'\necho 'receiver rcv0_0/A rise_slew_ps 21.5'\n").unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let error = format!("{:#}", speed::opensta_seconds(&fake, &files, "arnoldi", &log).unwrap_err());
    assert!(error.contains("unparsed line"), "{error}");
}

#[test]
fn a_timed_ngspice_run_needs_every_measure_and_the_program() {
    let folder = tempfile::tempdir().unwrap();
    let deck = folder.path().join("rc.sp");
    std::fs::write(&deck, common::RC_DECK).unwrap();
    let measures = vec!["t_b".to_string(), "v_end".to_string()];
    assert!(speed::batch_seconds("ngspice", &deck, &measures, folder.path()).unwrap() > 0.0);

    let error = format!("{:#}", speed::batch_seconds("ngspice", &deck, &["t_c".to_string()], folder.path()).unwrap_err());
    assert!(error.contains("t_c is missing"), "{error}");
    let never = folder.path().join("never.sp");
    std::fs::write(&never, common::RC_DECK.replace("v(b)=0.35", "v(b)=0.9")).unwrap();
    assert!(speed::batch_seconds("ngspice", &never, &measures, folder.path()).is_err());
    assert!(speed::batch_seconds("no-such-ngspice", &deck, &measures, folder.path()).is_err());
}

#[test]
fn every_timed_deck_runs_again_on_a_second_call() {
    let build = tempfile::tempdir().unwrap();
    let osdi = common::kit_osdi();
    let decks = vec![common::deck("rc one", common::RC_DECK, &["t_b", "v_end"]), common::deck("rc two", &common::RC_DECK.replace("10f", "20f"), &["t_b", "v_end"])];
    let folder = build.path().join("timed");
    assert!(speed::pool_seconds(&decks, &folder, &osdi, "ngspice").unwrap() > 0.0);
    assert!(speed::pool_seconds(&decks, &folder, &osdi, "ngspice").unwrap() > 0.0);

    let broken = vec![common::deck("rc broken", &common::RC_DECK.replace("v(b)=0.35", "v(b)=0.9"), &["t_b"])];
    assert!(speed::pool_seconds(&broken, &folder, &osdi, "ngspice").is_err());
}

fn value(line: &str) -> f64 {
    line.split_whitespace().nth(3).unwrap().parse().unwrap()
}

#[test]
fn the_kit_cell_decks_of_bus8_carry_each_line_and_the_ties_of_its_netlist() {
    let build = tempfile::tempdir().unwrap();
    let case_path = root().join("tests/cases/bus/bus8.toml");
    let case = Case::read(&case_path).unwrap();
    let layer = wire::fit_layer(&Wiring::from_env().unwrap(), &case.layer).unwrap();
    let written = bus::write(&case, &case_path, &layer.bus(8, case.width, case.spacing).unwrap(), layer.resistance_per_um(case.width).unwrap()).unwrap();
    let netlist = Netlist::parse(&written.verilog).unwrap();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&common::kit(), build.path(), Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    let decks = speed::bus_decks(&case, &layer, &setups).unwrap();
    assert_eq!(decks.len(), 16);

    for (index, deck) in decks.iter().enumerate() {
        let (i, edge) = (index / 2, if index % 2 == 0 { "rise" } else { "fall" });
        assert_eq!(deck.name, format!("bus8 line{i} {edge}"));

        // The line's R and C as the SPEF holds them, couplings grounded
        let net = written.spef.net(&format!("line{i}")).unwrap();
        let resistance: f64 = net.res.iter().map(|res| res.value).sum();
        let ladder = |prefix: char| -> f64 { deck.text.lines().filter(|line| line.starts_with(prefix)).map(value).sum() };
        assert!((ladder('c') - net.total).abs() < 1e-9 * net.total, "{}: C {} against {}", deck.name, ladder('c'), net.total);
        assert!((ladder('r') - resistance).abs() < 1e-9 * resistance, "{}: R {} against {resistance}", deck.name, ladder('r'));

        // Each receiver's ports as the netlist ties them
        for (k, receiver) in case.lines[i].receivers.iter().enumerate() {
            let placed = netlist.instance(&format!("rcv{i}_{k}")).unwrap();
            let setup = setups.iter().find(|setup| setup.spec.name == receiver.cell).unwrap();
            let node = format!("n{}", (receiver.at * case.sections as f64).round());
            let wanted: Vec<String> = setup
                .netlist
                .ports
                .iter()
                .map(|port| match (port.as_str(), placed.net(port)) {
                    ("VDD", _) => "vdd".to_string(),
                    ("VSS", _) => "vss".to_string(),
                    (_, Some("1'b1")) => "vdd".to_string(),
                    (_, Some("1'b0")) => "vss".to_string(),
                    (_, Some(line)) if line == format!("line{i}") => node.clone(),
                    (_, Some(_)) => format!("rcv{k}_y"),
                    (other, None) => panic!("rcv{i}_{k} leaves {other} open"),
                })
                .collect();
            let line = format!("xrcv{k} {} {}", wanted.join(" "), receiver.cell);
            assert!(deck.text.lines().any(|found| found == line), "{}: no '{line}' in\n{}", deck.name, deck.text);
            assert!(deck.measures.contains(&format!("t_mid_{k}")));
        }
    }
}

#[test]
fn a_receiver_between_nodes_or_with_an_open_input_is_an_error() {
    let ladder = Ladder { model: LineModel::Distributed, sections: 10, resistance: 7e3, capacitance: 40e-15, places: vec![0.5, 1.0] };
    assert_eq!(ladder.spice().unwrap().1, ["n5", "n10"]);
    for places in [vec![0.55], vec![0.0], vec![1.1], vec![]] {
        assert!(Ladder { places: places.clone(), ..ladder.clone() }.spice().is_err(), "{places:?}");
    }
    assert!(Ladder { capacitance: 0.0, ..ladder.clone() }.spice().is_err());
    assert!(Ladder { model: LineModel::Distributed, sections: 0, ..ladder.clone() }.spice().is_err());
    assert_eq!(Ladder { model: LineModel::LumpedC, sections: 1, ..ladder.clone() }.spice().unwrap().1, ["y", "y"]);

    let build = tempfile::tempdir().unwrap();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&common::kit(), build.path(), Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    let setup = |name: &str| setups.iter().find(|setup| setup.spec.name == name).unwrap();
    let plans = stage::arc_plans().unwrap();
    let plan = plans.iter().find(|plan| catalogue::CELLS[plan.cell].name == stage::RECEIVER).unwrap();
    let majority = ReceiverCell { setup: setup("MAJIxp5_ASAP7_75t_R"), pin: "C".into(), held: vec![("A".into(), true), ("B".into(), false)] };
    let inverter = ReceiverCell { setup: setup(stage::RECEIVER), pin: "A".into(), held: vec![] };
    let deck = StageDeck { title: "t".into(), driver: setup(stage::RECEIVER), plan, rising: true, slew: 20e-12, ladder, receivers: vec![inverter.clone(), majority.clone()] };
    let text = stage::render("t".into(), &deck).unwrap().text;
    assert!(text.contains("xrcv1 ") && text.contains(" MAJIxp5_ASAP7_75t_R\n"), "{text}");

    let open = ReceiverCell { held: vec![("A".into(), true)], ..majority.clone() };
    let error = format!("{:#}", stage::render("t".into(), &StageDeck { receivers: vec![inverter.clone(), open], ..deck.clone() }).unwrap_err());
    assert!(error.contains("leaves its input B open"), "{error}");
    assert!(stage::render("t".into(), &StageDeck { receivers: vec![inverter], ..deck.clone() }).is_err());
}
