// The glitch proof's own parts: its held-victim deck, its alignment and search, its worst figure and its inputs

mod common;

use std::os::unix::fs::PermissionsExt;
use std::path::Path;

use rumble_couple::bus::{self, Case};
use rumble_couple::characterise::{self};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled::RowDeck;
use rumble_couple::prove::coupled_deck::Expected;
use rumble_couple::prove::glitch::{self, Compared, Found, ProofCase};
use rumble_couple::prove::glitch_deck::{self, GlitchDeck};
use rumble_couple::spice::{Pool, PoolConfig, Spent};
use rumble_couple::xtalk::delay::Bus;
use rumble_couple::xtalk::glitch::{PinPeak, Polarity, Row};
use rumble_couple::xtalk::search::Stage;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn library() -> TimingLibrary {
    TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap()
}

/// Capacitors between two lines: both nodes and value.
fn couplings(text: &str) -> Vec<(String, String, f64)> {
    text.lines()
        .filter(|line| line.starts_with("cc_"))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words[1].to_string(), words[2].to_string(), words[3].parse().unwrap())
        })
        .collect()
}

/// The ports of a cell's subcircuit in the kit netlist, in order.
fn subckt_ports(setups: &[characterise::CellSetup], cell: &str) -> Vec<String> {
    let setup = setups.iter().find(|setup| setup.spec.name == cell).unwrap();
    let text = std::fs::read_to_string(&setup.netlist_file).unwrap();
    let line = text.lines().find(|line| line.to_ascii_lowercase().starts_with(&format!(".subckt {}", cell.to_ascii_lowercase()))).unwrap();
    line.split_whitespace().skip(2).map(|port| port.to_ascii_uppercase()).collect()
}

#[test]
fn a_held_victims_deck_holds_every_coupling_and_its_input_at_the_rail_of_its_level() {
    let folder = tempfile::tempdir().unwrap();
    let prepared = common::prepared(folder.path());
    let setups = prepared.setups().unwrap();
    let layers = common::layers();
    let case = common::bus_case("bus5");
    let layer = layers.iter().find(|layer| layer.name == case.layer).unwrap();
    let caps = bus::line_caps(&case, &layer.bus(case.lines.len(), case.width, case.spacing).unwrap()).unwrap();
    let coupling: f64 = caps.couplings.iter().map(|(_, _, value)| value).sum();
    let expected = vec![Expected { delay: 30e-12, slew: 50e-12 }; case.lines.len()];

    // The INVx1 victim (negative unate) and a BUFx8 one (positive unate), each at both rails
    assert_eq!((case.lines[2].driver.cell.as_str(), case.lines[1].driver.cell.as_str()), ("INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R"));
    for (victim, aggressors, negative) in [(2, vec![1, 3], true), (1, vec![0, 2], false)] {
        for polarity in Polarity::BOTH {
            let copies = vec![vec![Some(0.0), None], vec![None, Some(0.0)], vec![Some(0.0), Some(-20e-12)]];
            let run = GlitchDeck { case: &case, victim, polarity, aggressors: aggressors.clone(), copies, expected: expected.clone() };
            let text = glitch_deck::deck(&run, &setups, &layers).unwrap().text;
            let what = format!("victim line{victim} {}", polarity.name());

            // Every coupling of the case between its two lines
            let found = couplings(&text);
            let sum: f64 = found.iter().map(|(_, _, value)| value).sum();
            assert!(((sum - coupling) / coupling).abs() < 1e-9, "{what}: {sum:e} F between lines, {coupling:e} F in the case");
            assert!(found.iter().all(|(a, b, _)| a.split('_').next() != b.split('_').next()), "{what}: {found:?}");

            // The victim's input on the rail that holds its line at the polarity's level, and no source of its own
            let rail = if polarity.held_high() != negative { "vdd" } else { "vss" };
            let driver = text.lines().find(|line| line.starts_with(&format!("xdrv{victim} "))).unwrap();
            let input = subckt_ports(&setups, &case.lines[victim].driver.cell).iter().position(|port| port == "A").unwrap();
            assert_eq!(driver.split_whitespace().nth(input + 1), Some(rail), "{what}: {driver}");
            assert!(!text.contains(&format!("vin{victim} ")), "{what}: the victim has an input source\n{text}");

            // Every ladder node starts at the victim's level, and each aggressor's input leaves the level that
            // holds it there
            let level = if polarity.held_high() { "0.7" } else { "0" };
            let sets: Vec<&str> = text.lines().filter(|line| line.starts_with(".nodeset")).flat_map(|line| line.split_whitespace().skip(1)).collect();
            assert!(!sets.is_empty() && sets.iter().all(|set| set.ends_with(&format!("={level}"))), "{what}: {sets:?}");
            let peak = if polarity.held_high() { "min" } else { "max" };
            assert_eq!(text.lines().filter(|line| line.starts_with("meas tran") && line.contains(&format!(" {peak} v("))).count(), 3, "{what}");
            assert_eq!(text.lines().filter(|line| line.starts_with("tran ")).count(), 3);
        }
    }

    // An aggressor held in a copy keeps its input flat at its starting level
    let run = GlitchDeck { case: &case, victim: 2, polarity: Polarity::Bump, aggressors: vec![1, 3], copies: vec![vec![Some(0.0), None]], expected: expected.clone() };
    let text = glitch_deck::deck(&run, &setups, &layers).unwrap().text;
    let held = text.lines().find(|line| line.starts_with("vin3 ")).unwrap();
    let values: Vec<f64> = held.trim_end_matches(')').split('(').nth(1).unwrap().split_whitespace().skip(1).step_by(2).map(|word| word.parse().unwrap()).collect();
    assert!(values.iter().all(|value| *value == 0.0), "{held}");

    // A copy that switches nothing, or an aggressor that is the victim, fails naming the bus
    for (aggressors, copies) in [(vec![1, 3], vec![vec![None, None]]), (vec![2, 3], vec![vec![Some(0.0), Some(0.0)]]), (vec![1, 3], vec![])] {
        let run = GlitchDeck { case: &case, victim: 2, polarity: Polarity::Dip, aggressors, copies, expected: expected.clone() };
        let error = glitch_deck::deck(&run, &setups, &layers).unwrap_err().to_string();
        assert!(error.contains("bus bus5"), "{error}");
    }
}

fn peak(pin: &str, peak: f64, time_ps: f64) -> PinPeak {
    PinPeak { pin: pin.into(), peak, time: time_ps * 1e-12 }
}

#[test]
fn the_lone_peaks_are_aligned_on_the_nearest_in_either_order_of_two_unequal_times() {
    // Peaks at 30 ps and 50 ps after their inputs, on a pin whose sum is the larger
    let early = vec![peak("r1:A", 0.02, 10.0), peak("r2:A", 0.10, 30.0)];
    let late = vec![peak("r1:A", 0.03, 70.0), peak("r2:A", 0.08, 50.0)];
    let (pin, first) = glitch::aligned(&[early.clone(), late.clone()], "line1 bump").unwrap();
    assert_eq!(pin, 1);
    assert!(first[0] == 0.0 && (first[1] + 20e-12).abs() < 1e-18, "{first:?}");
    let (pin, first) = glitch::aligned(&[late, early], "line1 bump").unwrap();
    assert_eq!(pin, 1);
    assert!(first[0] == 0.0 && (first[1] - 20e-12).abs() < 1e-18, "{first:?}");
    assert!(glitch::aligned(&[], "line1 bump").is_err());
    assert!(glitch::aligned(&[vec![peak("r1:A", 0.1, 1.0)], vec![peak("r2:A", 0.1, 1.0)]], "line1 bump").is_err());
}

/// A stand-in for ngspice: two aggressors whose lone bumps are Gaussians (σ 20 ps) of 0.1 V and 0.08 V peaking
/// 30 ps and 50 ps after their inputs, summed where both switch. `shift` moves the second's peak where both
/// switch, and `copies` counts the copies run.
fn stand_in(shift: f64, copies: &mut Vec<usize>) -> impl FnMut(&str, &[Vec<Option<f64>>], usize) -> anyhow::Result<Vec<Vec<PinPeak>>> + '_ {
    move |_: &str, offsets: &[Vec<Option<f64>>], _: usize| {
        copies.push(offsets.len());
        Ok(offsets
            .iter()
            .map(|copy| {
                let both = copy.iter().all(Option::is_some);
                let lone = |at: Option<f64>, height: f64, delay: f64, t: f64| at.map_or(0.0, |at| height * (-0.5 * ((t - at - delay) / 20e-12).powi(2)).exp());
                let second = if both { 50e-12 + shift } else { 50e-12 };
                let (mut best, mut when) = (f64::NEG_INFINITY, 0.0);
                for k in 0..6000 {
                    let t = f64::from(k) * 0.1e-12 - 200e-12;
                    let value = lone(copy[0], 0.1, 30e-12, t) + lone(copy.get(1).copied().flatten(), 0.08, second, t);
                    if value > best {
                        (best, when) = (value, t);
                    }
                }
                vec![PinPeak { pin: "r:A".into(), peak: best, time: when }]
            })
            .collect())
    }
}

#[test]
fn a_largest_past_the_grids_edge_widens_it_and_one_that_keeps_moving_away_fails() {
    let slews = [10e-12, 10e-12];

    // Aligned: the grid of 7 and its round of 4 find the summed peak, and the lone deck carries our copy
    let mut copies = vec![];
    let found = glitch::search(&mut stand_in(0.0, &mut copies), &slews, &[0.0, -20e-12], "line1 bump").unwrap();
    assert_eq!(copies, vec![3, 7, 4]);
    assert!((found.worst.peak - 0.18).abs() < 1e-3 && (found.offsets[1] + 20e-12).abs() < 1e-12, "{found:?}");
    assert!((found.at_ours.unwrap() - 0.18).abs() < 1e-3);

    // Together the second peak comes 25 ps later than alone, past the grid's half-width of 20 ps: one widening
    let mut copies = vec![];
    let found = glitch::search(&mut stand_in(25e-12, &mut copies), &slews, &[0.0, 0.0], "line1 bump").unwrap();
    assert_eq!(copies, vec![3, 7, 6, 4]);
    assert_eq!(found.batches.iter().map(|batch| batch.stage).collect::<Vec<_>>(), vec![Stage::Grid, Stage::Widening(1), Stage::Round(1)]);
    assert!((found.worst.peak - 0.18).abs() < 2e-3 && (found.offsets[1] + 45e-12).abs() < 3e-12, "{found:?}");

    // A glitch that grows without end as the second aggressor moves earlier
    let mut runaway = |_: &str, offsets: &[Vec<Option<f64>>], _: usize| -> anyhow::Result<Vec<Vec<PinPeak>>> {
        Ok(offsets.iter().map(|copy| vec![PinPeak { pin: "r:A".into(), peak: 0.1 - copy[1].map_or(0.0, |at| at * 1e9), time: 0.0 }]).collect())
    };
    let error = format!("{:#}", glitch::search(&mut runaway, &slews, &[0.0, 0.0], "bus bus5 line2 dip with 2 aggressors").unwrap_err());
    assert!(error.contains("bus bus5 line2 dip with 2 aggressors") && error.contains("offset search") && error.contains("after 2 widenings"), "{error}");

    // One aggressor runs its lone copy only
    let mut copies = vec![];
    let found = glitch::search(&mut stand_in(0.0, &mut copies), &slews[..1], &[0.0], "line1 bump").unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!((copies, found.at_ours, found.batches.len()), (vec![1], None, 0));
}

fn compared(bus: &str, calculator: f64, ngspice: f64) -> Compared {
    let worst = |value: f64| PinPeak { pin: "r:A".into(), peak: value, time: 0.0 };
    let row = Row { net: "line1".into(), polarity: Polarity::Dip, aggressors: vec![("line0".into(), 0.0, "CCSN")], worst: worst(calculator), vdd: 0.7, threshold: 0.35, hold: "CCSN", runs: 1 };
    let found = Found { worst: worst(ngspice), offsets: vec![0.0], first: vec![0.0], at_ours: None, batches: vec![] };
    let spent = Spent { deck: "d".into(), cached: false, seconds: 1.0, cpu: 1.0, started: 0.0, ended: 1.0 };
    Compared { bus: bus.into(), calculator: row, ngspice: found, decks: vec![RowDeck { stage: "alone".into(), copies: 1, stop: 1e-9, step: 1e-12, spent }] }
}

#[test]
fn the_worst_of_two_unequal_errors_is_picked_in_both_orders_and_none_to_judge_fails() {
    // 5 mV over and 8 mV under
    let rows = [compared("bus2", 0.105, 0.100), compared("bus5", 0.192, 0.200)];
    let (at, error) = glitch::worst(&rows).unwrap();
    assert!(at == 1 && (error - 0.008).abs() < 1e-12, "{at} {error}");
    let reversed = [rows[1].clone(), rows[0].clone()];
    let (at, error) = glitch::worst(&reversed).unwrap();
    assert!(at == 0 && (error - 0.008).abs() < 1e-12, "{at} {error}");
    assert!(glitch::worst(&[]).is_err());
    assert!(glitch::worst(&[compared("bus2", f64::NAN, 0.1)]).is_err());

    // One just past the bound is listed as a miss
    let report = glitch::report(&[compared("bus2", 0.1201, 0.100), rows[0].clone()], "a test", "budget", "no coupled", None).unwrap();
    assert!(report.contains("1 of the 2 rows miss the bound: bus2 line1 dip with 1 (20.10 mV)"), "{report}");
    let report = glitch::report(&[compared("bus2", 0.1199, 0.100)], "a test", "budget", "no coupled", None).unwrap();
    assert!(report.contains("Every one of the 1 rows lies within the bound"), "{report}");
}

#[test]
fn the_pf_bus_reads_as_the_ff_one_to_the_last_digit() {
    let layers = common::layers();
    let library = library();
    let read = |name: &str| {
        let source = common::cases("bus").join(format!("{name}.toml"));
        let case = Case::read(&source).unwrap();
        (case.spef_units().capacitance, glitch::written(&case, &source, &layers).unwrap())
    };
    let (femto, (nets_ff, spef_ff, couplings_ff)) = read("bus2");
    let (pico, (nets_pf, spef_pf, couplings_pf)) = read("bus2_pf");
    assert_eq!((femto, pico), (1e-15, 1e-12));
    assert_eq!(couplings_ff, couplings_pf);

    // Every capacitance and total the same to within the writer's twelve digits
    for (ff, pf) in spef_ff.nets.iter().zip(&spef_pf.nets) {
        assert!((ff.total - pf.total).abs() <= 1e-12 * ff.total && ff.total > 1e-15, "{} fF against {} fF", ff.total * 1e15, pf.total * 1e15);
        assert_eq!(ff.caps.len(), pf.caps.len());
        for (a, b) in ff.caps.iter().zip(&pf.caps) {
            assert!(a.node == b.node && a.to == b.to && (a.value - b.value).abs() <= 1e-12 * a.value, "{a:?} against {b:?}");
        }
    }

    // The same glitch rows, digit for digit
    let rows = |nets, spef| {
        let bus = Bus::new(&library, nets, spef).unwrap();
        rumble_couple::xtalk::glitch::csv(&rumble_couple::xtalk::glitch::rows(&bus, &[0], &[1], false).unwrap())
    };
    assert_eq!(rows(&nets_ff, &spef_ff), rows(&nets_pf, &spef_pf));
}

#[test]
fn the_committed_cases_read_and_a_garbled_file_fails_naming_its_line() {
    let buses = root().join("tests/cases/bus");
    let cases = glitch::read_cases(&root().join("tests/cases/glitch/cases.toml"), &buses).unwrap();
    let names: Vec<(&str, usize, Vec<usize>)> = cases.iter().map(|(proof, _, _)| (proof.bus.as_str(), proof.victim, proof.counts.clone())).collect();
    assert_eq!(
        names,
        vec![("bus2", 0, vec![1]), ("bus2_pf", 0, vec![1]), ("bus3_rc", 1, vec![1, 2]), ("bus5", 2, vec![1, 2, 4]), ("bus5_mixed", 2, vec![1, 2, 4]), ("bus8", 4, vec![1, 2, 7])]
    );

    let folder = tempfile::tempdir().unwrap();
    let file = folder.path().join("cases.toml");
    std::fs::write(&file, "# one case\n[[case]]\nbus = \"bus3_rc\"\nvictim = 1\ncounts = [1, \"two\"]\n").unwrap();
    let error = glitch::read_cases(&file, &buses).unwrap_err().to_string();
    assert!(error.contains("cases.toml:5"), "{error}");
    std::fs::write(&file, "[[case]]\nbus = \"bus2\"\nvictim = 0\ncounts = [1]\n\n[[case]]\nbus = \"bus3_rc\"\nvictim = 1\ncounts = [1, 3]\n").unwrap();
    let error = glitch::read_cases(&file, &buses).unwrap_err().to_string();
    assert!(error.contains("cases.toml:6") && error.contains("bus of 3 lines"), "{error}");
    std::fs::write(&file, "[[case]]\nbus = \"nokit\"\nvictim = 1\ncounts = [1]\n").unwrap();
    let error = format!("{:#}", glitch::read_cases(&file, &buses).unwrap_err());
    assert!(error.contains("cases.toml:1") && error.contains("nokit"), "{error}");
    assert!(glitch::read_cases(&folder.path().join("missing.toml"), &buses).unwrap_err().to_string().contains("missing.toml"));
}

#[test]
fn a_ngspice_run_that_fails_is_an_error_of_the_proof() {
    // An ngspice that gives its version and fails every deck
    let folder = tempfile::tempdir().unwrap();
    let fake = folder.path().join("ngspice");
    std::fs::write(&fake, "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : stand-in that fails'; exit 0; fi\nexit 1\n").unwrap();
    std::fs::set_permissions(&fake, std::fs::Permissions::from_mode(0o755)).unwrap();
    let build = folder.path().join("build");
    let prepared = common::prepared(&build);
    let setups = prepared.setups().unwrap();
    let pool = Pool::new(PoolConfig { build: build.clone(), jobs: 1, launcher: vec![], osdi: common::kit_osdi(), ngspice: fake.display().to_string(), progress: false }).unwrap();
    let source = common::cases("bus").join("bus2.toml");
    let case = Case::read(&source).unwrap();
    let cases = vec![(ProofCase { bus: "bus2".into(), victim: 0, counts: vec![1] }, case, source)];
    let error = format!("{:#}", glitch::prove(&cases, &library(), &common::layers(), &setups, &pool).unwrap_err());
    assert!(error.contains("bus bus2 line0 dip 1") && error.contains("failed"), "{error}");
}

#[test]
fn both_coupled_proofs_are_summed_from_the_coupled_report_and_a_missing_one_is_said() {
    let folder = tempfile::tempdir().unwrap();
    assert_eq!(glitch::coupled_run(folder.path(), "abc").unwrap(), None);
    assert!(glitch::both_proofs(None, (54, 171.2, 154.7, 57.1), 900.0).contains("was not in this run"));

    let file = folder.path().join("coupled-delay-proof.md");
    std::fs::write(&file, "# Coupled-delay proof\n\nWritten by the coupled-delay proof (src/prove/coupled.rs), run as `rumble-couple prove coupled-delay` at commit abc, 178 decks, 178 ngspice runs, 641.9 core-seconds (630.2 CPU seconds) in ngspice on 4 workers (8 cores), 166.4 s in all.\n").unwrap();
    let run = glitch::coupled_run(folder.path(), "abc").unwrap().unwrap();
    // A report of another commit is not this run's
    assert_eq!(glitch::coupled_run(folder.path(), "abd").unwrap(), None);
    assert_eq!((run.decks, run.core_seconds, run.cpu_seconds, run.seconds), (178, 641.9, 630.2, 166.4));
    let text = glitch::both_proofs(Some(&run), (54, 171.2, 154.7, 57.1), 900.0);
    assert!(text.contains("Together the two ran 232 decks and 813.1 core-seconds (784.9 CPU seconds) of ngspice in 223.5 s, against 400 decks, 1800 core-seconds"), "{text}");

    // A run line without its figures fails naming the file and line
    std::fs::write(&file, "# Coupled-delay proof\n\nWritten by the coupled-delay proof (src/prove/coupled.rs), run as something at commit abc, with no figures.\n").unwrap();
    let error = format!("{:#}", glitch::coupled_run(folder.path(), "abc").unwrap_err());
    assert!(error.contains("coupled-delay-proof.md:3"), "{error}");
}
