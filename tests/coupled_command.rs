// `rumble-couple coupled` on bus8, run from an empty folder, and OpenSTA's min and max paths through its SDF

mod common;

use std::path::Path;

use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::sdf::opensta::{self, Bound};

#[test]
fn bus8_line4_writes_its_rows_and_an_sdf_whose_min_and_max_paths_opensta_sums() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus8");
    let empty = tempfile::tempdir().unwrap();
    let out = common::run_on("coupled", empty.path(), &inputs, &["--victims", "line4", "--counts", "1,3", "--out", "out", "--sdf", "line4.sdf"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));

    // Quiet, then same and opposite at each count, both edges
    let csv = std::fs::read_to_string(empty.path().join("out/coupled.csv")).unwrap();
    let rows: Vec<Vec<&str>> = csv.lines().skip(1).map(|line| line.split(',').collect()).collect();
    assert_eq!(rows.len(), 10);
    let delay = |edge: &str, mode: &str, count: &str| -> f64 { rows.iter().find(|row| row[1] == edge && row[2] == mode && row[3] == count).unwrap()[6].parse().unwrap() };
    for edge in ["rise", "fall"] {
        assert!(delay(edge, "same", "1") < delay(edge, "quiet", "0") && delay(edge, "quiet", "0") < delay(edge, "opposite", "1"), "{edge}");
        assert!(delay(edge, "opposite", "3") >= delay(edge, "opposite", "1") - 1.0 && delay(edge, "same", "3") <= delay(edge, "same", "1") + 1.0, "{edge}");
    }

    // OpenSTA reads the triples with no warning; its min and max arrivals are the SDF's sums
    let library = TimingLibrary::read(&inputs.libraries).unwrap();
    let sdf = empty.path().join("line4.sdf");
    let arrivals = opensta::min_max_paths(Path::new("sta"), &inputs, &library, &sdf, "out4_0", empty.path()).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(arrivals.len(), 4);
    for rising in [true, false] {
        let of = |bound: Bound| arrivals.iter().find(|arrival| arrival.rising == rising && arrival.bound == bound).unwrap().arrival;
        assert!(of(Bound::Max) > of(Bound::Min) + 100e-12, "{rising}: {} against {}", of(Bound::Max), of(Bound::Min));
    }
}

#[test]
fn a_coupled_line_missing_from_the_nets_file_fails_naming_it() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus3_rc");
    let text = std::fs::read_to_string(&inputs.nets).unwrap();
    let cut = text.rfind("[[net]]").unwrap();
    std::fs::write(&inputs.nets, &text[..cut]).unwrap();
    let out = common::run_on("coupled", folder.path(), &inputs, &["--out", "out"]);
    let error = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && error.contains("net line0: its coupling to") && error.contains("on net line2, which the nets file does not list"), "{error}");
}

#[test]
fn a_count_past_the_bus_or_an_unknown_victim_fails() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus3_rc");
    let out = common::run_on("coupled", folder.path(), &inputs, &["--counts", "3", "--out", "out"]);
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("aggressor count of 3 on a bus of 3 lines"));
    let out = common::run_on("coupled", folder.path(), &inputs, &["--victims", "line9", "--out", "out"]);
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("net line9 is not in the nets file"));
}

#[test]
fn an_opposite_glitch_that_crosses_the_threshold_gives_no_sdf_max_and_keeps_the_tables() {
    // Seven aggressors falling on bus8's settled line4 take its receiver back across its threshold
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), "bus8");
    let out = common::run_on("coupled", folder.path(), &inputs, &["--victims", "line4", "--counts", "7", "--out", "out", "--sdf", "line4.sdf"]);
    let error = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && error.contains("net line4 rise: no SDF max") && error.contains("no bounded delay"), "{error}");
    let csv = std::fs::read_to_string(folder.path().join("out/coupled.csv")).unwrap();
    assert!(csv.lines().any(|line| line.starts_with("line4,rise,opposite,7,") && line.contains("no bounded delay")), "{csv}");
    assert!(!folder.path().join("line4.sdf").exists());
}
