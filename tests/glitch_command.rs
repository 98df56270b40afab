// `rumble-couple glitch` on bus3_rc, run from an empty folder, and the inputs it must refuse

mod common;


use rumble_couple::bus::NetsFile;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::xtalk::delay::Bus;
use rumble_couple::xtalk::glitch::{self, Polarity};

#[test]
fn bus3_rc_line1_between_two_equal_aggressors_takes_both_at_one_offset() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus3_rc");
    let empty = tempfile::tempdir().unwrap();
    let out = common::run_on("glitch", empty.path(), &inputs, &["--victims", "line1", "--out", "out"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));

    // Dips, then bumps, at counts 1 and 2
    let csv = std::fs::read_to_string(empty.path().join("out/glitch.csv")).unwrap();
    assert_eq!(csv.lines().next().unwrap(), glitch::CSV_HEAD);
    let rows: Vec<Vec<&str>> = csv.lines().skip(1).map(|line| line.split(',').collect()).collect();
    let keys: Vec<(&str, &str, &str)> = rows.iter().map(|row| (row[0], row[1], row[2])).collect();
    assert_eq!(keys, [("line1", "dip", "1"), ("line1", "dip", "2"), ("line1", "bump", "1"), ("line1", "bump", "2")]);
    let number = |row: &[&str], column: usize| -> f64 { row[column].parse().unwrap_or_else(|_| panic!("{row:?}")) };
    for row in &rows {
        let (peak, share, margin) = (number(row, 5), number(row, 6), number(row, 10));
        assert!(peak > 50.0 && peak < 350.0, "{row:?}");
        assert!((share - peak / 7.0).abs() < 0.01 && (margin - (350.0 - peak)).abs() < 0.011, "{row:?}");
        assert_eq!((row[8], row[9], row[11]), ("rcv1_0:B", "0.7", "CCSN"), "{row:?}");
    }

    // One aggressor is its own lone run; line0 and line2 are mirror images, so the search keeps them together
    // and the glitch is near twice the lone one
    for polarity in ["dip", "bump"] {
        let one = rows.iter().find(|row| row[1] == polarity && row[2] == "1").unwrap();
        let two = rows.iter().find(|row| row[1] == polarity && row[2] == "2").unwrap();
        assert_eq!((one[3], one[4], one[13]), ("line0", "0.000", "1"), "{one:?}");
        let offsets: Vec<f64> = two[4].split(' ').map(|value| value.parse().unwrap()).collect();
        assert_eq!(two[3], "line0 line2");
        assert!(offsets[0] == 0.0 && offsets[1].abs() < 1.0, "{two:?}");
        let ratio = number(two, 5) / (2.0 * number(one, 5));
        assert!((0.95..1.05).contains(&ratio), "{polarity}: {ratio}");
    }

    let text = std::fs::read_to_string(empty.path().join("out/glitch.txt")).unwrap();
    let first = text.lines().next().unwrap();
    assert!(first.starts_with("rumble-couple glitch --verilog") && first.contains(" at commit "), "{first}");
    assert!(text.contains("worst of each net:\nline1: "), "{text}");
}

#[test]
fn a_garbled_nets_file_fails_naming_its_line_and_keeps_what_was_written() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus3_rc");
    let out = common::run_on("glitch", folder.path(), &inputs, &["--victims", "line0", "--counts", "1", "--out", "out"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let written = std::fs::read(folder.path().join("out/glitch.csv")).unwrap();

    let text = std::fs::read_to_string(&inputs.nets).unwrap();
    let line = text.lines().position(|line| line.starts_with("slew_ps")).unwrap() + 1;
    let garbled: Vec<String> = text.lines().enumerate().map(|(k, row)| if k + 1 == line { "slew_ps = forty".into() } else { row.to_string() }).collect();
    std::fs::write(&inputs.nets, garbled.join("\n")).unwrap();
    let out = common::run_on("glitch", folder.path(), &inputs, &["--out", "out"]);
    let error = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && error.contains(&format!("{}:{line}:", inputs.nets.display())), "{error}");
    assert_eq!(std::fs::read(folder.path().join("out/glitch.csv")).unwrap(), written);
}

#[test]
fn a_victim_whose_liberty_gives_no_hold_at_its_rail_fails_naming_net_cell_and_level() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus3_rc");
    let text = std::fs::read_to_string(&inputs.libraries[0]).unwrap();
    let nets = NetsFile::read(&inputs.nets).unwrap();
    let spef = rumble_couple::spef::read(&inputs.spef).unwrap();

    // With its held curves alone line1 is held by them
    let curves = folder.path().join("curves_only.lib");
    std::fs::write(&curves, common::liberty_without(&text, "NAND2xp5_ASAP7_75t_L", "A", &["ccsn_first_stage", "ccsn_last_stage"])).unwrap();
    let library = TimingLibrary::read(std::slice::from_ref(&curves)).unwrap();
    let bus = Bus::new(&library, &nets, &spef).unwrap();
    for polarity in Polarity::BOTH {
        let row = glitch::row(&bus, 1, polarity, 1).unwrap();
        assert_eq!(row.hold, "current source");
        assert!(row.worst.peak > 0.05, "{row:?}");
    }

    // With neither there is no hold at either rail
    let bare = folder.path().join("no_hold.lib");
    std::fs::write(&bare, common::liberty_without(&text, "NAND2xp5_ASAP7_75t_L", "A", &["ccsn_first_stage", "ccsn_last_stage", "steady_state_current_low", "steady_state_current_high"])).unwrap();
    let library = TimingLibrary::read(std::slice::from_ref(&bare)).unwrap();
    let bus = Bus::new(&library, &nets, &spef).unwrap();
    for (polarity, level) in [(Polarity::Dip, "high"), (Polarity::Bump, "low")] {
        let error = glitch::row(&bus, 1, polarity, 1).unwrap_err().to_string();
        assert!(error.contains("net line1") && error.contains("NAND2xp5_ASAP7_75t_L A->Y") && error.contains(&format!("no hold at the {level} rail")), "{error}");
    }
    let out = common::run_on("glitch", folder.path(), &inputs, &["--liberty", bare.to_str().unwrap(), "--victims", "line1", "--out", "out"]);
    let error = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && error.contains("net line1") && error.contains("NAND2xp5_ASAP7_75t_L") && error.contains("high rail"), "{error}");
    assert!(!folder.path().join("out").exists());
}
