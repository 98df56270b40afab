// The coupled-delay proof's own parts: its cases, its worst figure, and a ngspice run that fails

mod common;

use std::os::unix::fs::PermissionsExt;
use std::path::Path;

use rumble_couple::characterise;
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled::{self, Compared, Found, Hold, ProofCase};
use rumble_couple::spice::{Pool, PoolConfig};
use rumble_couple::wire::{self, Wiring};
use rumble_couple::xtalk::Mode;
use rumble_couple::xtalk::delay::{Point, Row};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn compared(delay: Option<f64>, delta: Option<f64>) -> Compared {
    let point = Point { tau: 0.0, cell: 1e-11, pins: vec![("r:A".into(), 5e-11)], delay: 5e-11, steps: 1 };
    let row = Row { net: "line1".into(), rising: true, mode: Mode::Opposite, aggressors: vec!["line0".into()], tau: Some(0.0), point: Some(point), glitch: None, grounded: 4e-11, driver_model: "CCSN", runs: 1 };
    Compared { bus: "bus3_rc".into(), net: "line1".into(), rising: true, mode: Mode::Opposite, count: 1, calculator: row, ngspice: Found::Delay { tau: Some(0.0), delay: 5e-11 }, ngspice_grounded: 4e-11, decks: 1, delay_ratio: delay, delta_ratio: delta, key: "xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1".into(), held: None }
}

#[test]
fn the_worst_of_two_unequal_ratios_is_picked_in_both_orders_and_none_to_judge_fails() {
    let rows = [compared(Some(0.4), Some(0.9)), compared(Some(0.7), Some(0.2))];
    assert_eq!(coupled::worst(&rows, |row| row.delay_ratio).unwrap(), (1, 0.7));
    assert_eq!(coupled::worst(&rows, |row| row.delta_ratio).unwrap(), (0, 0.9));
    let reversed = [rows[1].clone(), rows[0].clone()];
    assert_eq!(coupled::worst(&reversed, |row| row.delay_ratio).unwrap(), (0, 0.7));
    assert_eq!(coupled::worst(&reversed, |row| row.delta_ratio).unwrap(), (1, 0.9));
    assert!(coupled::worst(&[compared(None, None)], |row| row.delay_ratio).is_err());
    assert!(coupled::worst(&[compared(Some(f64::NAN), None)], |row| row.delay_ratio).is_err());
}

#[test]
fn the_committed_cases_read_and_a_count_past_the_bus_fails_with_the_file() {
    let cases = coupled::read_cases(&root().join("tests/cases/coupled/cases.toml"), &root().join("tests/cases/bus")).unwrap();
    let names: Vec<(&str, usize, Vec<usize>)> = cases.iter().map(|(proof, _, _)| (proof.bus.as_str(), proof.victim, proof.counts.clone())).collect();
    assert_eq!(names, vec![("bus8", 4, vec![1, 3, 7]), ("bus3_rc", 1, vec![1, 2]), ("bus5", 2, vec![1, 4])]);
    let folder = tempfile::tempdir().unwrap();
    let file = folder.path().join("cases.toml");
    std::fs::write(&file, "[[case]]\nbus = \"bus3_rc\"\nvictim = 1\ncounts = [1, 3]\n").unwrap();
    let error = coupled::read_cases(&file, &root().join("tests/cases/bus")).unwrap_err().to_string();
    assert!(error.contains("cases.toml") && error.contains("bus of 3 lines"), "{error}");
    std::fs::write(&file, "[[case]]\nbus = \"nokit\"\nvictim = 1\ncounts = [1]\n").unwrap();
    assert!(format!("{:#}", coupled::read_cases(&file, &root().join("tests/cases/bus")).unwrap_err()).contains("nokit"));
    std::fs::write(&file, "[[case]]\nbus = \"bus3_rc\"\n").unwrap();
    assert!(coupled::read_cases(&file, &root().join("tests/cases/bus")).is_err());
}

#[test]
fn a_ngspice_run_that_fails_is_an_error_of_the_proof() {
    // An ngspice that gives its version and fails every deck
    let folder = tempfile::tempdir().unwrap();
    let fake = folder.path().join("ngspice");
    std::fs::write(&fake, "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : stand-in that fails'; exit 0; fi\nexit 1\n").unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let build = folder.path().join("build");
    let kit = common::kit();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&kit, &build, Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    let pool = Pool::new(PoolConfig { build: build.clone(), jobs: 1, launcher: vec![], osdi: common::kit_osdi(), ngspice: fake.display().to_string(), progress: false }).unwrap();
    let wiring = Wiring::from_env().unwrap();
    let layers = vec![wire::fit_layer(&wiring, "M3").unwrap()];
    let library = TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap();
    let source = root().join("tests/cases/bus/bus3_rc.toml");
    let case = rumble_couple::bus::Case::read(&source).unwrap();
    let cases = vec![(ProofCase { bus: "bus3_rc".into(), victim: 1, counts: vec![1] }, case, source)];
    let error = format!("{:#}", coupled::prove(&cases, &library, &layers, &setups, &pool).unwrap_err());
    assert!(error.contains("bus bus3_rc line 1") && error.contains("failed"), "{error}");
}

#[test]
fn a_hold_takes_its_same_rows_out_and_fails_where_it_stands_idle_or_holds_nothing() {
    let hold = |key: &str| vec![Hold { key: key.into(), line: 7 }];
    let same = |delay: f64| {
        let mut row = compared(Some(delay), Some(0.1));
        row.mode = Mode::Same;
        row
    };
    // One same row just past its bound is held, the opposite row is not
    let mut rows = vec![same(1.01), compared(Some(0.5), Some(0.5))];
    coupled::apply_holds(&mut rows, &hold("xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-1"), "pending").unwrap();
    assert!(rows[0].held.is_some() && rows[1].held.is_none());
    assert_eq!(coupled::worst(&rows, coupled::gated_delay).unwrap(), (1, 0.5));
    // Every held row within its bound: the row stands idle
    let mut rows = vec![same(1.0), compared(Some(0.5), Some(0.5))];
    let error = coupled::apply_holds(&mut rows, &hold("xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-1"), "pending").unwrap_err().to_string();
    assert!(error.contains("pending:7") && error.contains("stands idle"), "{error}");
    // A key that names no victim, or another count
    let mut rows = vec![same(2.0)];
    assert!(coupled::apply_holds(&mut rows, &hold("xtalk:nokit/A-Y/same-1"), "pending").unwrap_err().to_string().contains("holds no row"));
    assert!(coupled::apply_holds(&mut rows, &hold("xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-2"), "pending").unwrap_err().to_string().contains("holds no row"));
}

#[test]
fn a_victim_key_names_its_driver_arc_and_side_state() {
    let case = rumble_couple::bus::Case::read(&root().join("tests/cases/bus/bus3_rc.toml")).unwrap();
    assert_eq!(coupled::victim_key(&case, 1).unwrap(), "xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1");
    assert_eq!(coupled::victim_key(&case, 0).unwrap(), "xtalk:BUFx8_ASAP7_75t_R/A-Y");
}
