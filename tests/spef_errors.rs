//! Bad SPEF fails naming the file and line. Each bad input read here differs from good.spef in one place, and
//! good.spef itself reads.

use std::path::{Path, PathBuf};

use rumble_couple::spef;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spef").join(name)
}

/// The error of a case that must not read, checked to name the file with this line and to say these words.
fn fails_at(name: &str, line: usize, words: &[&str]) -> String {
    let path = case(name);
    let error = format!("{:#}", spef::read(&path).expect_err("a bad SPEF must not read"));
    let place = format!("{}:{line}: ", path.display());
    assert!(error.contains(&place), "the error does not name {place:?}: {error}");
    for word in words {
        assert!(error.contains(word), "the error does not say {word:?}: {error}");
    }
    error
}

#[test]
fn the_control_case_reads() {
    let read = spef::read(&case("good.spef")).unwrap_or_else(|error| panic!("{error:#}"));
    let names: Vec<&str> = read.nets.iter().map(|net| net.name.as_str()).collect();
    assert_eq!(names, ["line_a", "line_b"]);
    let line_a = &read.nets[0];
    assert_eq!(line_a.conns[1].pin, "load_a:A");
    assert_eq!(line_a.caps[2].to.as_deref(), Some("line_b:1"));
    assert!((line_a.total - 3.5e-15).abs() < 1e-27 && (line_a.total_coupling() - 2e-15).abs() < 1e-27);
    assert!((line_a.res[1].value - 200.0).abs() < 1e-9);
}

#[test]
fn a_cap_with_a_value_that_is_no_number() {
    fails_at("garbled_cap.spef", 34, &["*CAP", "half"]);
}

#[test]
fn an_unknown_capacitance_unit() {
    fails_at("unknown_unit.spef", 12, &["XF", "*C_UNIT"]);
}

#[test]
fn a_reference_missing_from_the_name_map() {
    fails_at("undefined_map.spef", 46, &["*9", "*NAME_MAP"]);
}

#[test]
fn a_total_unlike_the_sum_of_the_caps() {
    fails_at("wrong_total.spef", 28, &["line_a", "5.5", "3.5"]);
}

// line_a's caps are written 1, 0.5 and 2 and its total 3.5, so the rounding of those digits allows 1.10 either way
#[test]
fn a_total_at_the_edge_of_its_rounding_reads() {
    let read = spef::read(&case("total_within_rounding.spef")).unwrap_or_else(|error| panic!("{error:#}"));
    assert!((read.nets[0].total - 4.6e-15).abs() < 1e-27);
}

#[test]
fn a_total_one_digit_past_its_rounding() {
    fails_at("total_past_rounding.spef", 28, &["line_a", "4.7", "3.5", "1.10"]);
}

#[test]
fn a_total_that_is_no_number() {
    fails_at("garbled_total.spef", 28, &["*D_NET", "3,5"]);
}

#[test]
fn a_node_of_neither_the_net_nor_its_pins() {
    fails_at("stranger.spef", 34, &["drive_b:Y", "line_a"]);
}

#[test]
fn a_net_without_its_end() {
    fails_at("missing_end.spef", 40, &["*END", "line_a"]);
}

#[test]
fn a_file_cut_inside_a_net() {
    fails_at("cut_in_net.spef", 47, &["line_b", "*END", "cut off"]);
}

#[test]
fn a_file_cut_inside_a_line() {
    fails_at("cut_in_line.spef", 47, &["cut off"]);
}

#[test]
fn caps_too_many_decades_apart_to_sum_exactly() {
    fails_at("decades_apart.spef", 28, &["line_a", "decades"]);
}
