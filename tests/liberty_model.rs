//! The timing model on the kit's shipped Liberty, the project's own and small hand-written cases.

mod common;

use std::io::{Read, Write};
use std::path::{Path, PathBuf};

use rumble_couple::liberty::model::{TimingLibrary, TimingSense};

const INVBUF: &str = "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz";
const INV: &str = "INVx1_ASAP7_75t_R";

fn shipped(name: &str) -> PathBuf {
    let path = common::kit().nldm.join(name);
    assert!(path.is_file(), "the kit has no {}", path.display());
    path
}

fn own() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/rumble_couple_tt.lib")
}

fn read(paths: &[PathBuf]) -> TimingLibrary {
    TimingLibrary::read(paths).unwrap_or_else(|error| panic!("{error:#}"))
}

fn gunzip(path: &Path) -> String {
    let mut text = String::new();
    flate2::read::GzDecoder::new(std::fs::File::open(path).unwrap()).read_to_string(&mut text).unwrap();
    text
}

fn gzip(path: &Path, bytes: &[u8]) {
    let mut encoder = flate2::write::GzEncoder::new(std::fs::File::create(path).unwrap(), flate2::Compression::default());
    encoder.write_all(bytes).unwrap();
    encoder.finish().unwrap();
}

/// The line number that follows `path:` in an error.
fn line_in(error: &str, path: &Path) -> usize {
    let shown = format!("{}:", path.display());
    let at = error.find(&shown).unwrap_or_else(|| panic!("the error does not name {}: {error}", path.display()));
    let digits: String = error[at + shown.len()..].chars().take_while(char::is_ascii_digit).collect();
    digits.parse().unwrap_or_else(|_| panic!("no line after {shown} in: {error}"))
}

/// Our own reading of a cell's first table of one kind: index_1, index_2 and the rows of values, as written.
struct RawTable {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    rows: Vec<Vec<f64>>,
}

fn raw_table(text: &str, cell: &str, kind: &str) -> RawTable {
    let start = text.find(&format!("cell ({cell})")).expect("the cell");
    let body = &text[start..];
    let body = &body[body.find(&format!("{kind} (")).expect("the table")..];
    let body = &body[..body.find('}').unwrap()];
    let quoted = |from: &str| -> Vec<Vec<f64>> {
        let part = &body[body.find(from).unwrap()..];
        let part = &part[..part.find(';').unwrap()];
        part.split('"').skip(1).step_by(2).map(|row| row.split(',').map(|word| word.trim().parse().unwrap()).collect()).collect()
    };
    RawTable { index_1: quoted("index_1").remove(0), index_2: quoted("index_2").remove(0), rows: quoted("values") }
}

/// The interval that holds x, and x's share of it.
fn interval(index: &[f64], x: f64) -> (usize, f64) {
    let at = (0..index.len() - 1).find(|&at| index[at] <= x && x <= index[at + 1]).expect("a point inside the index");
    (at, (x - index[at]) / (index[at + 1] - index[at]))
}

#[test]
fn off_grid_look_ups_match_a_bilinear_value_by_hand() {
    let path = shipped(INVBUF);
    let raw = raw_table(&gunzip(&path), INV, "cell_rise");
    let library = read(std::slice::from_ref(&path));
    assert_eq!(library.source(INV).unwrap(), path);
    let arc = library.arc(INV, "A", "Y", None).unwrap();

    // (slew ps, load fF): one point inside the grid, one in the last interval of both indices
    for (slew, load, last) in [(30.0, 2.0, false), (250.0, 40.0, true)] {
        let (i, u) = interval(&raw.index_1, slew);
        let (j, v) = interval(&raw.index_2, load);
        assert_eq!(last, i == raw.index_1.len() - 2 && j == raw.index_2.len() - 2, "({slew}, {load}) is in intervals {i}, {j}");
        let corners = [raw.rows[i][j], raw.rows[i][j + 1], raw.rows[i + 1][j], raw.rows[i + 1][j + 1]];
        for (k, a) in corners.iter().enumerate() {
            assert!(corners[k + 1..].iter().all(|b| b != a), "corners {corners:?} repeat a value");
        }
        let near_slew = corners[0] + v * (corners[1] - corners[0]);
        let far_slew = corners[2] + v * (corners[3] - corners[2]);
        let expected = (near_slew + u * (far_slew - near_slew)) * 1e-12;
        let got = arc.delay(true, slew * 1e-12, load * 1e-15).unwrap();
        assert!((got - expected).abs() <= 1e-9 * expected, "({slew} ps, {load} fF): {got:e} s, by hand {expected:e} s");
    }
}

#[test]
fn points_off_the_index_range_fail_and_the_ends_pass() {
    let path = shipped(INVBUF);
    let raw = raw_table(&gunzip(&path), INV, "cell_rise");
    let library = read(std::slice::from_ref(&path));
    let arc = library.arc(INV, "A", "Y", None).unwrap();
    let (slew_low, slew_high) = (raw.index_1[0], *raw.index_1.last().unwrap());
    let (load_low, load_high) = (raw.index_2[0], *raw.index_2.last().unwrap());

    // The ends themselves
    let ranges = arc.ranges(true).unwrap();
    assert!((ranges.slew.1 - slew_high * 1e-12).abs() < 1e-24 && (ranges.load.0 - load_low * 1e-15).abs() < 1e-27, "{ranges:?}");
    let top = arc.delay(true, slew_high * 1e-12, load_high * 1e-15).unwrap();
    assert!((top - raw.rows.last().unwrap().last().unwrap() * 1e-12).abs() < 1e-21, "{top:e}");
    let bottom = arc.delay(true, slew_low * 1e-12, load_low * 1e-15).unwrap();
    assert!((bottom - raw.rows[0][0] * 1e-12).abs() < 1e-21, "{bottom:e}");

    // A millionth past each end of each index
    let middle_slew = raw.index_1[2] * 1e-12;
    let middle_load = raw.index_2[2] * 1e-15;
    let outside = [
        (slew_high * 1.000001e-12, middle_load, "index_1"),
        (slew_low * 0.999999e-12, middle_load, "index_1"),
        (middle_slew, load_high * 1.000001e-15, "index_2"),
        (middle_slew, load_low * 0.999999e-15, "index_2"),
    ];
    for (slew, load, index) in outside {
        let error = format!("{:#}", arc.delay(true, slew, load).expect_err("a point off the table must fail"));
        assert!(error.contains(INV) && error.contains("cell_rise") && error.contains(index), "{error}");
    }
}

#[test]
fn arcs_that_are_not_there_fail_naming_what_was_asked() {
    let library = read(&[shipped(INVBUF)]);
    let error = format!("{:#}", library.arc(INV, "B", "Y", None).unwrap_err());
    assert!(error.contains(INV) && error.contains("from B to Y") && error.contains("A->Y"), "{error}");

    let error = format!("{:#}", library.arc("INVx1_nokit", "A", "Y", None).unwrap_err());
    assert!(error.contains("INVx1_nokit"), "{error}");

    // NAND2 toggles from A only while B is high, so no group is timed under !B.
    let library = read(&[own()]);
    let error = format!("{:#}", library.arc("NAND2xp5_ASAP7_75t_L", "A", "Y", Some("!B")).unwrap_err());
    assert!(error.contains("NAND2xp5_ASAP7_75t_L") && error.contains("from A to Y") && error.contains("\"!B\""), "{error}");
}

/// Every `timing ()` group of a Liberty text as (cell, related pin, pin, when, line), by our own scan.
fn timing_groups(text: &str) -> Vec<(String, String, String, Option<String>, usize)> {
    let argument = |line: &str| line[line.find('(').unwrap() + 1..line.find(')').unwrap()].trim().to_string();
    let quoted = |line: &str| line.split('"').nth(1).unwrap().to_string();
    let (mut cell, mut pin) = (String::new(), String::new());
    let mut found: Vec<(String, String, String, Option<String>, usize)> = vec![];
    let mut open = false;
    for (at, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.starts_with("cell (") {
            cell = argument(line);
            open = false;
        } else if line.starts_with("pin (") {
            pin = argument(line);
            open = false;
        } else if line.starts_with("timing (") {
            found.push((cell.clone(), String::new(), pin.clone(), None, at + 1));
            open = true;
        } else if line.starts_with("internal_power (") {
            open = false;
        } else if open && line.starts_with("related_pin") {
            found.last_mut().unwrap().1 = quoted(line);
        } else if open && line.starts_with("when") {
            found.last_mut().unwrap().3 = Some(quoted(line));
        }
    }
    found
}

#[test]
fn every_own_timing_group_is_found_by_its_when() {
    let path = own();
    let groups = timing_groups(&std::fs::read_to_string(&path).unwrap());
    // The plan's 26 groups, less the arcs left out of the library, each of which stands on the pending list
    let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    let left_out = pending.lines().filter(|line| line.starts_with("arc:")).count();
    assert_eq!(groups.len(), 26 - left_out);
    let library = read(std::slice::from_ref(&path));
    for (cell, related, pin, when, line) in &groups {
        let arc = library.arc(cell, related, pin, when.as_deref()).unwrap_or_else(|error| panic!("{error:#}"));
        assert_eq!((arc.line, &arc.when), (*line, when), "{cell} {related}->{pin}");
        assert!(!arc.stands_in_for(when.as_deref()));
        assert!(arc.sdf_cond.is_some() == when.is_some(), "{arc}: sdf_cond {:?}", arc.sdf_cond);
    }

    let xor = "XOR2xp5_ASAP7_75t_SL";
    assert_eq!(library.arc(xor, "A", "Y", Some("B")).unwrap().timing_sense, Some(TimingSense::NegativeUnate));
    assert_eq!(library.arc(xor, "A", "Y", Some("!B")).unwrap().timing_sense, Some(TimingSense::PositiveUnate));

    // The same state spelt another way finds the same group.
    let aoi = library.arc("AOI22xp5_ASAP7_75t_SL", "A1", "Y", Some("(!B2) * A2 * B1'")).unwrap();
    assert_eq!(aoi.when.as_deref(), Some("A2 & !B1 & !B2"));
}

#[test]
fn shipped_groups_without_when_stand_in_and_those_with_it_match() {
    let files =
        ["asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"];
    let library = read(&files.map(shipped));

    // NAND2: one group per pin, no when
    let nand = library.arc("NAND2xp5_ASAP7_75t_L", "A", "Y", Some("B")).unwrap();
    assert!(nand.when.is_none() && nand.stands_in_for(Some("B")));

    // XOR2: a group per side state
    let xor = library.arc("XOR2xp5_ASAP7_75t_SL", "A", "Y", Some("B")).unwrap();
    assert_eq!((xor.when.as_deref(), xor.timing_sense), (Some("B"), Some(TimingSense::NegativeUnate)));
    assert!(!xor.stands_in_for(Some("B")));
    assert!(library.arc("XOR2xp5_ASAP7_75t_SL", "A", "Y", None).is_err());

    // MAJI: a group per side state and a default group without when
    let maji = "MAJIxp5_ASAP7_75t_R";
    assert_eq!(library.arc(maji, "A", "Y", Some("B & !C")).unwrap().when.as_deref(), Some("(B * !C)"));
    assert!(library.arc(maji, "A", "Y", None).unwrap().when.is_none());
    assert!(library.arc(maji, "A", "Y", Some("B & C")).is_err());
}

#[test]
fn a_truncated_gzipped_library_fails_naming_file_and_line() {
    let folder = tempfile::tempdir().unwrap();
    let text = gunzip(&shipped(INVBUF));

    // The text cut inside a cell, then gzipped whole
    let kept = 3000;
    let cut: String = text.lines().take(kept).map(|line| format!("{line}\n")).collect();
    let path = folder.path().join("cut_text.lib.gz");
    gzip(&path, cut.as_bytes());
    let error = format!("{:#}", TimingLibrary::read(std::slice::from_ref(&path)).expect_err("a cut library must not read"));
    let line = line_in(&error, &path);
    assert!((1..=kept).contains(&line), "line {line} of {kept}: {error}");

    // The whole text gzipped, then the gzip stream cut in half
    let whole = folder.path().join("whole.lib.gz");
    gzip(&whole, text.as_bytes());
    let bytes = std::fs::read(&whole).unwrap();
    let path = folder.path().join("cut_stream.lib.gz");
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    let error = format!("{:#}", TimingLibrary::read(std::slice::from_ref(&path)).expect_err("a cut gzip stream must not read"));
    let line = line_in(&error, &path);
    assert!((2..text.lines().count()).contains(&line), "line {line}: {error}");
}

#[test]
fn a_garbled_table_value_fails_naming_file_and_line() {
    let library = read(&[common::cases("liberty/model_small.lib")]);
    let arc = library.arc("SMALLINV_nokit", "A", "Y", None).unwrap();
    assert!((arc.transition(true, 20e-12, 2e-15).unwrap() - 11e-12).abs() < 1e-24);
    // cell_fall gives its own index_2 (1, 3, 9 fF), over which 6 fF lies inside.
    assert!((arc.delay(false, 30e-12, 6e-15).unwrap() - 10.25e-12).abs() < 1e-24);

    let path = common::cases("liberty/model_garbled.lib");
    let error = format!("{:#}", TimingLibrary::read(std::slice::from_ref(&path)).expect_err("a garbled value must not read"));
    let text = std::fs::read_to_string(&path).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let garbled = lines.iter().position(|line| line.contains("1l")).unwrap();
    let values = lines[..garbled].iter().rposition(|line| line.contains("values (")).unwrap() + 1;
    assert_eq!(line_in(&error, &path), values, "{error}");
    assert!(error.contains("rise_transition") && error.contains("'1l'"), "{error}");
}

#[test]
fn of_two_files_holding_a_cell_the_first_read_serves_it() {
    // Both files hold INVx1 and BUFx8, as OpenSTA links the first library read serves each
    let (own, kit) = (own(), shipped(INVBUF));
    for order in [[own.clone(), kit.clone()], [kit.clone(), own.clone()]] {
        let library = TimingLibrary::read(&order).unwrap();
        for cell in [INV, "BUFx8_ASAP7_75t_R"] {
            assert_eq!(library.source(cell).unwrap(), order[0].as_path(), "{cell}");
        }
        // A cell only the shipped file holds comes from it either way
        assert_eq!(library.source("INVx2_ASAP7_75t_R").unwrap(), kit.as_path());
    }
}
