//! The stage proof's pieces: the ratio and its worst, the ladder by hand, the fixed points, and failures.

mod common;

use std::path::Path;

use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::bound;
use rumble_couple::prove::stage::{self, Load, Point};
use rumble_couple::spice::{Pool, PoolConfig};
use rumble_couple::wire::{self, Wiring};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

#[test]
fn the_ratio_is_against_five_percent_or_two_ps_and_the_worst_is_the_larger_in_either_order() {
    // 100 ps in ngspice: the bound is 5 ps; 20 ps in ngspice: the bound is 2 ps
    assert!((bound::ratio(105.0005e-12, 100e-12) - 1.0001).abs() < 1e-9);
    assert!((bound::ratio(94.9995e-12, 100e-12) - 1.0001).abs() < 1e-9);
    assert!(bound::ratio(104.9995e-12, 100e-12) < 1.0);
    assert!((bound::ratio(22.0002e-12, 20e-12) - 1.0001).abs() < 1e-9);
    assert!(bound::ratio(21.9998e-12, 20e-12) < 1.0);

    let (just_over, just_under) = (bound::ratio(105.0005e-12, 100e-12), bound::ratio(104.9995e-12, 100e-12));
    assert_eq!(stage::worst(&[just_under, just_over]).unwrap(), (1, just_over));
    assert_eq!(stage::worst(&[just_over, just_under]).unwrap(), (0, just_over));
    assert!(stage::worst(&[]).is_err());
    assert!(stage::worst(&[0.5, f64::NAN]).is_err());
}

#[test]
fn the_default_against_exact_is_held_to_two_tenths_of_a_percent_or_four_hundredths_of_a_ps_either_way() {
    // 100 ps on --exact: 0.2 ps; 10 ps: 0.04 ps, as 0.2 % would be 0.02 ps
    assert!((stage::reduced_ratio(100.2002e-12, 100e-12) - 1.001).abs() < 1e-9);
    assert!((stage::reduced_ratio(99.7998e-12, 100e-12) - 1.001).abs() < 1e-9);
    assert!(stage::reduced_ratio(100.1998e-12, 100e-12) < 1.0);
    assert!((stage::reduced_ratio(10.04004e-12, 10e-12) - 1.001).abs() < 1e-9);
    assert!(stage::reduced_ratio(9.96004e-12, 10e-12) < 1.0 && stage::reduced_ratio(9.95996e-12, 10e-12) > 1.0);
    // Unequal figures in both orders: the exact one sets the bound, so the ratio differs only by it
    let (low, high) = (50e-12, 50.09e-12);
    assert!(stage::reduced_ratio(low, high) < 1.0 && stage::reduced_ratio(high, low) < 1.0);
    assert!((stage::reduced_ratio(low, high) - stage::reduced_ratio(high, low)).abs() < 2e-3);
    // A negative delay is held by its size
    assert!(stage::reduced_ratio(-30.07e-12, -30e-12) > 1.0 && stage::reduced_ratio(-30.05e-12, -30e-12) < 1.0);
}

fn point(load: Load, sections: usize) -> Point {
    Point {
        name: "p900".into(),
        cell: "INVx1_ASAP7_75t_R".into(),
        pin: "A".into(),
        when: String::new(),
        edge: "rise".into(),
        slew_ps: 33.3,
        layer: "M2".into(),
        length: 60.0,
        load,
        sections,
    }
}

#[test]
fn the_ladder_splits_the_line_as_a_pi_by_hand() {
    let layer = wire::fit_layer(&Wiring::from_env().unwrap(), "M2").unwrap();
    let c = layer.bus(2, layer.width, layer.spacing).unwrap().total(0) * 60.0;
    let r = layer.resistance_per_um(layer.width).unwrap() * 60.0;
    let (text, receivers) = stage::ladder(&point(Load::Tapped, 4), &layer).unwrap();
    let value = |name: &str| -> f64 {
        let line = text.lines().find(|line| line.starts_with(&format!("{name} "))).unwrap_or_else(|| panic!("{name} in {text}"));
        line.split_whitespace().nth(3).unwrap().parse().unwrap()
    };
    for k in 1..=4 {
        assert!((value(&format!("r{k}")) - r / 4.0).abs() < 1e-9 * r);
    }
    assert!((value("c0") - c / 8.0).abs() < 1e-9 * c);
    assert!((value("c2") - c / 4.0).abs() < 1e-9 * c);
    assert!((value("c4") - c / 8.0).abs() < 1e-9 * c);
    assert_eq!(receivers, ["n2", "n4"]);

    let (text, receivers) = stage::ladder(&point(Load::LumpedRc, 1), &layer).unwrap();
    assert!(text.contains("rline y n1") && text.contains("cline n1 0"), "{text}");
    assert_eq!(receivers, ["n1"]);
}

#[test]
fn the_committed_points_are_what_the_generator_draws() {
    let library = TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap();
    let drawn = stage::generate_all(&library).unwrap();
    let committed = stage::read_points(&root().join("tests/cases/stage/points.toml")).unwrap();
    assert_eq!(drawn, committed);
    let spread = 26 * 2 * stage::PER_ARC_EDGE;
    assert_eq!(committed.len(), spread + 26 * 2 * stage::SHORT_PER_ARC_EDGE);
    assert_eq!(&committed[..spread], stage::generate(&library, stage::PER_ARC_EDGE, stage::SEED).unwrap().as_slice());
    let (spread, short) = committed.split_at(spread);
    for load in [Load::LumpedC, Load::LumpedRc, Load::Distributed, Load::Tapped] {
        assert!(spread.iter().filter(|point| point.load == load).count() >= 70, "{load:?}");
        assert!(short.iter().filter(|point| point.load == load).count() >= 12, "{load:?}");
    }
    assert!(spread.iter().all(|point| point.length >= stage::SHORTEST && point.length <= stage::LONGEST));
    let (least, most) = stage::SHORT_SLEWS;
    assert!(short.iter().all(|point| point.layer == "M2" && point.length >= stage::SHORT_SHORTEST && point.length <= stage::SHORT_LONGEST && point.slew_ps >= least && point.slew_ps <= most));
    for cell in ["INVx1_ASAP7_75t_R", "BUFx8_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_SL", "MAJIxp5_ASAP7_75t_R"] {
        assert!(short.iter().any(|point| point.cell == cell && point.edge == "rise") && short.iter().any(|point| point.cell == cell && point.edge == "fall"), "{cell}");
    }
}

#[test]
fn a_garbled_points_file_fails_naming_its_line() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(root().join("tests/cases/stage/points.toml")).unwrap();
    let line = text.lines().position(|line| line.starts_with("slew_ps = ")).unwrap() + 1;
    let path = folder.path().join("points.toml");
    std::fs::write(&path, text.replacen("slew_ps = ", "slew_ps = fast", 1)).unwrap();
    let error = format!("{:#}", stage::read_points(&path).unwrap_err());
    assert!(error.contains(&format!("{}:{line}", path.display())), "{error}");
}

#[test]
fn a_point_whose_ngspice_run_fails_stops_the_proof() {
    let folder = tempfile::tempdir().unwrap();
    let library = TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap();
    let layers = vec![wire::fit_layer(&Wiring::from_env().unwrap(), "M2").unwrap()];
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = rumble_couple::characterise::prepare(&common::kit(), folder.path(), Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();

    // An ngspice that answers its version and fails every deck
    let fake = folder.path().join("ngspice");
    std::fs::write(&fake, "#!/bin/sh\nif [ \"$1\" = -v ]; then echo 'ngspice-45'; exit 0; fi\nexit 3\n").unwrap();
    std::process::Command::new("chmod").arg("+x").arg(&fake).status().unwrap();
    let config = PoolConfig { ngspice: fake.display().to_string(), ..common::config(&folder.path().join("build"), &common::kit_osdi()) };
    let pool = Pool::new(config).unwrap();
    let points = [point(Load::Distributed, 3), Point { name: "p901".into(), ..point(Load::LumpedC, 1) }];
    let error = format!("{:#}", stage::prove(&points, &library, &layers, &setups, &pool, folder.path()).err().expect("a failed run is an error"));
    assert!(error.contains("stage proof") && error.contains("p900"), "{error}");
}
