// The start curve's hold on bus3_rc's current-driven NAND2xp5 line, against the same bus with no hold

mod common;

use rumble_couple::bus::NetsFile;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::xtalk::Mode;
use rumble_couple::xtalk::delay::{Bus, point};

#[test]
fn bus3_rc_line1_keeps_its_quiet_edge_and_its_hold_takes_back_the_kick_of_both_neighbours() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus3_rc");

    // The library's NAND2xp5 A arc holds a CCS noise model; a copy without it drives the line by its held curves
    let text = std::fs::read_to_string(&inputs.libraries[0]).unwrap();
    let copy = folder.path().join("no_nand2_ccsn.lib");
    std::fs::write(&copy, common::liberty_without(&text, "NAND2xp5_ASAP7_75t_L", "A", &["ccsn_first_stage", "ccsn_last_stage"])).unwrap();
    let library = TimingLibrary::read(&[copy]).unwrap();
    let nets = NetsFile::read(&inputs.nets).unwrap();
    let spef = rumble_couple::spef::read(&inputs.spef).unwrap();
    let held = Bus::new(&library, &nets, &spef).unwrap();
    let mut free = Bus::new(&library, &nets, &spef).unwrap();
    free.hold = false;

    // Only the NAND2xp5 line has no CCS noise model
    let victim = held.line("line1").unwrap();
    for (index, own) in held.own.iter().enumerate() {
        assert_eq!(own.iter().all(Option::is_some), index == victim, "line{index}");
        assert_eq!(own.iter().any(Option::is_some), index == victim, "line{index}");
    }

    // Quiet: the hold acts only off the line's own edge
    for rises in [true, false] {
        let with = point(&held, victim, rises, Mode::Quiet, &[], 0.0).unwrap().delay;
        let without = point(&free, victim, rises, Mode::Quiet, &[], 0.0).unwrap().delay;
        assert!((with - without).abs() < 0.01e-12, "quiet {rises}: {} ps held against {} ps", with * 1e12, without * 1e12);
    }

    // Both BUFx8 neighbours rising 52.46 ps ahead, where the search without the hold found 2.99 ps and
    // ngspice gives 12.36 ps (the coupled-delay proof at 83f9d91)
    let tau = -52.46e-12;
    let with = point(&held, victim, true, Mode::Same, &[0, 2], tau).unwrap().delay;
    let without = point(&free, victim, true, Mode::Same, &[0, 2], tau).unwrap().delay;
    assert!((without - 2.99e-12).abs() < 0.05e-12, "with no hold {} ps", without * 1e12);
    assert!((with - 12.36e-12).abs() < 2e-12, "held {} ps against ngspice's 12.36 ps", with * 1e12);
}

