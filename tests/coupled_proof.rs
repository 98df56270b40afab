// The coupled-delay proof's own parts: its cases, its worst figure, and a ngspice run that fails

mod common;

use std::os::unix::fs::PermissionsExt;
use std::path::Path;

use rumble_couple::characterise;
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled::{self, Compared, Cost, Found, Hold, ProofCase, RowDeck};
use rumble_couple::spice::Spent;
use rumble_couple::xtalk::search::{Batch, Extreme, Stage};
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

fn spent(seconds: f64, cpu: f64) -> Spent {
    Spent { deck: "bus bus3_rc victim line1 rise".into(), cached: false, seconds, cpu, started: 0.0, ended: seconds }
}

fn row_deck(stage: &str, copies: usize, stop_ps: f64, seconds: f64) -> RowDeck {
    RowDeck { stage: stage.into(), copies, stop: stop_ps * 1e-12, step: 0.5e-12, spent: spent(seconds, 0.5 * seconds) }
}

fn batch(stage: Stage, points: usize, value_ps: f64) -> Batch {
    Batch { stage, points, tau: 0.0, value: value_ps * 1e-12 }
}

fn cost(mode: Option<Mode>, decks: Vec<RowDeck>, batches: Vec<Batch>, bound_ps: Option<f64>) -> Cost {
    Cost { bus: "bus3_rc".into(), net: "line1".into(), rising: true, mode, count: 1, decks, batches, bound: bound_ps.map(|value| value * 1e-12) }
}

#[test]
fn a_rows_decks_and_seconds_are_summed_into_its_cost_row_and_the_total() {
    let searched = cost(
        Some(Mode::Opposite),
        vec![row_deck("settled", 1, 900.0, 2.0), row_deck("grid", 7, 1200.0, 10.0), row_deck("round 1", 4, 1100.0, 4.5)],
        vec![batch(Stage::Grid, 7, 80.0), batch(Stage::Round(1), 4, 81.0)],
        Some(4.0),
    );
    let grounded = cost(None, vec![row_deck("grounded", 1, 700.0, 1.25)], vec![], None);
    assert_eq!((searched.copies(), searched.seconds(), searched.cpu(), searched.stop(), searched.step()), (12, 16.5, 8.25, 1.2e-9, 0.5e-12));
    let table = coupled::cost_table(&[searched.clone(), grounded.clone()]);
    assert!(table.contains("| bus3_rc | line1 | rise | opposite | 1 | 3 | 12 | 1200 | 0.500 | 16.5 | 8.2 |"), "{table}");
    assert!(table.contains("| bus3_rc | line1 | rise | grounded | 1 | 1 | 1 | 700 | 0.500 | 1.2 | 0.6 |"), "{table}");
    assert!(table.contains("| all | | | | | 4 | 13 | | | 17.8 | 8.9 |"), "{table}");
    let csv = coupled::cost_csv(&[searched.clone(), grounded]);
    assert_eq!(csv.lines().nth(1), Some("bus3_rc,line1,rise,opposite,1,3,12,1200,0.500,16.50,8.25"));
    let decks = coupled::deck_csv(std::slice::from_ref(&searched));
    assert_eq!(decks.lines().count(), 4);
    assert!(decks.lines().nth(3).unwrap().starts_with("bus3_rc,line1,rise,opposite,1,round 1,4,1100,0.500,4.50,2.25,"), "{decks}");
}

#[test]
fn each_search_stage_reports_its_cost_and_the_largest_move_in_either_order_of_rows() {
    // One row moves 1 ps in round 1 and 0.2 ps in round 2 against a bound of 2 ps; the other 3 ps and 0
    let first = cost(
        Some(Mode::Same),
        vec![row_deck("grid", 7, 1000.0, 7.0), row_deck("round 1", 4, 1000.0, 4.0), row_deck("round 2", 4, 1000.0, 3.0)],
        vec![batch(Stage::Grid, 7, 50.0), batch(Stage::Round(1), 4, 49.0), batch(Stage::Round(2), 4, 48.8)],
        Some(2.0),
    );
    let second = cost(
        Some(Mode::Opposite),
        vec![row_deck("grid", 7, 1000.0, 9.0), row_deck("widening 1", 6, 1000.0, 5.0), row_deck("round 1", 4, 1000.0, 2.0), row_deck("round 2", 4, 1000.0, 1.0)],
        vec![batch(Stage::Grid, 7, 100.0), batch(Stage::Widening(1), 6, 100.0), batch(Stage::Round(1), 4, 103.0), batch(Stage::Round(2), 4, 103.0)],
        Some(5.0),
    );
    for rows in [vec![first.clone(), second.clone()], vec![second, first]] {
        let stages = coupled::stage_costs(&rows);
        let names: Vec<&str> = stages.iter().map(|stage| stage.stage.as_str()).collect();
        assert_eq!(names, ["grid", "widening 1", "round 1", "round 2"]);
        let round = |name: &str| stages.iter().find(|stage| stage.stage == name).unwrap();
        assert_eq!((round("grid").rows, round("grid").copies, round("grid").seconds), (2, 14, 16.0));
        assert!((round("round 1").moved - 3e-12).abs() < 1e-18 && (round("round 1").moved_share - 0.6).abs() < 1e-12);
        assert!((round("round 2").moved_share - 0.1).abs() < 1e-9 && round("round 2").left_share == 0.0);
        // After the grid the first row has 1.2 ps to go (0.6) and the second 3 ps (0.6)
        assert!((round("grid").left_share - 0.6).abs() < 1e-9, "{:?}", round("grid"));
        assert!((round("round 1").left_share - 0.1).abs() < 1e-9, "{:?}", round("round 1"));
    }
    // A row without a bound (a glitch) takes no part
    assert!(coupled::stage_costs(&[cost(Some(Mode::Opposite), vec![row_deck("settled", 1, 900.0, 1.0)], vec![], None)]).is_empty());
}

fn near(found: &[f64], expected: &[f64]) -> bool {
    found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a - b).abs() < 1e-9)
}

fn sorted(mut taus: Vec<f64>) -> Vec<f64> {
    taus.sort_by(f64::total_cmp);
    taus
}

#[test]
fn a_round_splits_both_sides_in_thirds_and_a_locked_side_sends_every_copy_to_the_other() {
    // A smooth smallest at 20: thirds on both sides
    let smooth = [(0.0, 9.0), (10.0, 4.0), (20.0, 3.0), (30.0, 5.0), (40.0, 12.0)];
    let (found, jump) = coupled::round_taus(&smooth, Extreme::Smallest, 4, false);
    assert!(!jump && near(&sorted(found), &[20.0 - 20.0 / 3.0, 20.0 - 10.0 / 3.0, 20.0 + 10.0 / 3.0, 20.0 + 20.0 / 3.0]));

    // The smallest at 10 with the later neighbour on a line of slope 1: fifths towards the jump at the earlier one
    let locked = [(0.0, 50.0), (10.0, -30.0), (20.0, -20.0), (30.0, -10.0)];
    assert_eq!(coupled::round_taus(&locked, Extreme::Smallest, 4, false), (vec![8.0, 6.0, 4.0, 2.0], true));
    // Just inside and just past 1 % of the slope
    let inside = [(0.0, 50.0), (10.0, -30.0), (20.0, -19.91)];
    assert_eq!(coupled::round_taus(&inside, Extreme::Smallest, 4, false), (vec![8.0, 6.0, 4.0, 2.0], true));
    let past = [(0.0, 50.0), (10.0, -30.0), (20.0, -19.89)];
    let (found, jump) = coupled::round_taus(&past, Extreme::Smallest, 4, false);
    assert!(!jump && near(&sorted(found), &[10.0 - 20.0 / 3.0, 10.0 - 10.0 / 3.0, 10.0 + 10.0 / 3.0, 10.0 + 20.0 / 3.0]));

    // The largest mirrors it: the earlier neighbour on the line and the jump at the later one, and the same slope on
    // the later side is no jump
    let largest = [(0.0, 10.0), (10.0, 20.0), (20.0, 30.0), (30.0, -40.0)];
    assert_eq!(coupled::round_taus(&largest, Extreme::Largest, 4, false), (vec![22.0, 24.0, 26.0, 28.0], true));
    let falling = [(0.0, -40.0), (10.0, 30.0), (20.0, 20.0), (30.0, 10.0)];
    let (found, jump) = coupled::round_taus(&falling, Extreme::Largest, 4, false);
    assert!(!jump && near(&sorted(found), &[10.0 - 20.0 / 3.0, 10.0 - 10.0 / 3.0, 10.0 + 10.0 / 3.0, 10.0 + 20.0 / 3.0]));
    // A locked side with no point beyond the extreme to split: thirds on the one side there is
    let end = [(0.0, -30.0), (10.0, -20.0), (20.0, 0.0)];
    assert_eq!(coupled::round_taus(&end, Extreme::Smallest, 4, false), (vec![10.0 / 3.0, 20.0 / 3.0], false));

    // Once at a jump, a round keeps to its side where the slope next to the jump is steeper than 1
    let steep = [(0.0, 50.0), (10.0, -30.0), (11.0, -28.5)];
    assert!(!coupled::round_taus(&steep, Extreme::Smallest, 4, false).1);
    assert_eq!(coupled::round_taus(&steep, Extreme::Smallest, 4, true), (vec![8.0, 6.0, 4.0, 2.0], true));
    let steep = [(0.0, 28.5), (1.0, 30.0), (10.0, -50.0)];
    assert_eq!(coupled::round_taus(&steep, Extreme::Largest, 4, true), (vec![2.8, 4.6, 6.4, 8.2], true));
}

/// A jump in the last crossing as the same-direction rows show it: the aggressors' glitch alone carries the
/// receiver across from the jump at `jump` on, so the delay follows τ there, and before it the victim's own
/// crossing lies on a smooth dip. Every figure in ps.
fn sawtooth(jump: f64) -> impl Fn(f64) -> f64 {
    move |tau: f64| {
        let own = 300.0 - 280.0 * (-((tau - jump - 10.0) / 300.0).powi(2)).exp();
        if tau >= jump { own.min(tau - jump - 39.0) } else { own }
    }
}

/// The rounds of ngspice's refinement of `curve` on bus8's τ range, their counts, and the extreme found.
fn refined(curve: impl Fn(f64) -> f64) -> (Vec<(usize, usize)>, f64) {
    let plan = coupled::NGSPICE_SEARCH;
    let (low, high) = (-2519.0, 1995.0);
    let step = (high - low) / (plan.grid - 1) as f64;
    let grid: Vec<(f64, f64)> = (0..plan.grid).map(|k| low + step * k as f64).map(|tau| (tau, curve(tau))).collect();
    let mut calls = vec![];
    let mut evaluate = |round: usize, taus: &[f64]| -> anyhow::Result<Vec<f64>> {
        calls.push((round, taus.len()));
        Ok(taus.iter().map(|tau| curve(*tau)).collect())
    };
    let (points, batches) = coupled::refine(&mut evaluate, grid, plan, Extreme::Smallest, "bus8").unwrap();
    assert_eq!(batches.iter().map(|batch| (batch.stage, batch.points)).collect::<Vec<_>>(), calls.iter().map(|(round, count)| (Stage::Round(*round), *count)).collect::<Vec<_>>());
    assert_eq!(points.len(), plan.grid + calls.iter().map(|(_, count)| count).sum::<usize>());
    (calls, batches.last().unwrap().value)
}

#[test]
fn five_rounds_and_two_more_at_a_jump_find_it_on_bus8s_range_within_60_fs() {
    for jump in [-300.0, -247.3, -174.6, -100.1, 53.2, 200.0] {
        let (calls, value) = refined(sawtooth(jump));
        assert_eq!(calls, (1..=7).map(|round| (round, 4)).collect::<Vec<_>>(), "jump at {jump} ps");
        assert!((-39.0..-39.0 + 0.06).contains(&value), "jump at {jump} ps: {value} ps");
    }
    // The crossing falling faster than τ next to the jump, twice as fast at it, to 39.2 ps under it
    let steepening = |tau: f64| sawtooth(-174.6)(tau) - if tau >= -174.6 { 0.2 * (-(tau + 174.6) / 0.2).exp() } else { 0.0 };
    let (calls, value) = refined(steepening);
    assert_eq!(calls.len(), 7);
    assert!((-39.2..-39.2 + 0.06).contains(&value), "{value}");
    // A smooth dip takes the five rounds alone and ends within a hundredth of a ps
    let (calls, value) = refined(|tau: f64| 100.0 - 60.0 * (-((tau + 140.0) / 250.0).powi(2)).exp());
    assert_eq!(calls.len(), 5);
    assert!((40.0..40.01).contains(&value), "{value}");

    // A number that is no number, or a short batch, fails naming the search
    let plan = coupled::NGSPICE_SEARCH;
    let grid = vec![(0.0, 1.0), (1.0, 0.0), (2.0, 1.0)];
    let mut nan = |_: usize, taus: &[f64]| -> anyhow::Result<Vec<f64>> { Ok(vec![f64::NAN; taus.len()]) };
    assert!(coupled::refine(&mut nan, grid.clone(), plan, Extreme::Smallest, "bus5 line2").unwrap_err().to_string().contains("bus5 line2: no number"));
    let mut short = |_: usize, taus: &[f64]| -> anyhow::Result<Vec<f64>> { Ok(vec![0.0; taus.len() - 1]) };
    assert!(coupled::refine(&mut short, grid, plan, Extreme::Smallest, "short").is_err());
}

#[test]
fn a_report_of_decks_all_from_the_cache_says_so_in_place_of_the_schedule() {
    let proof = coupled::Proof { rows: vec![compared(Some(0.4), Some(0.2)), compared(Some(0.7), Some(0.1))], costs: vec![cost(None, vec![row_deck("grounded", 1, 700.0, 0.0)], vec![], None)] };
    let cached = coupled::report(&proof, "a test", "", None, "pending").unwrap();
    assert!(cached.contains("| coupled_delay_ratio | 0.7000 |") && cached.contains("\nEvery deck came from the cache, so no ngspice run has a schedule.\n"), "{cached}");
    let schedule = rumble_couple::spice::pool::schedule(&[spent(2.0, 1.0)], 4).unwrap();
    let ran = coupled::report(&proof, "a test", "", Some(&schedule), "pending").unwrap();
    assert!(ran.contains("The 1 ngspice runs took 2.0 s from the first start to the last end.") && !ran.contains("Every deck came from the cache"), "{ran}");
}
