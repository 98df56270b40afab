//! The CCS noise groups in the Liberty: written, read back, taken by OpenSTA and Yosys, and refused when malformed.

mod common;

use std::path::Path;
use std::process::Command;

use rumble_couple::kit::Corner;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::ccsn::DcCurrent;
use rumble_couple::liberty::{Arc, Cell, InputPin, Library, Sense, Table, writer};
use rumble_couple::ccsn::{Ccsn, CcsnStage, StageType, VoltageVector};

const CELL: &str = "NAND2xp5_ASAP7_75t_R";

/// A dc_current whose entries all differ and carry more digits than the writer keeps.
fn dc_current(input: Vec<f64>, output: Vec<f64>, scale: f64) -> Table {
    let mut values = vec![];
    for (i, vin) in input.iter().enumerate() {
        for (j, vout) in output.iter().enumerate() {
            values.push(scale * (1.234567e-5 * (0.7 - vout) - 0.987654e-5 * vin + 1.1e-7 * (i * 7 + j) as f64));
        }
    }
    Table::new(input, output, values).unwrap()
}

fn crossings(rising: bool, slew: f64, load: f64) -> VoltageVector {
    let volts = if rising { vec![0.07, 0.35, 0.63] } else { vec![0.63, 0.35, 0.07] };
    let start = 0.3 * slew + 1.7e3 * load;
    VoltageVector { slew, load, times: vec![start, 2.1 * start + 1.23456e-12, 3.7 * start + 2.34567e-12], volts }
}

fn stage(is_inverting: bool, stage_type: StageType, dc_current: Table, miller: f64) -> CcsnStage {
    let points = [(5e-12, 0.72e-15), (20e-12, 0.72e-15), (20e-12, 1.44e-15)];
    CcsnStage {
        is_inverting,
        stage_type,
        dc_current,
        miller_cap_rise: miller,
        miller_cap_fall: 1.23 * miller,
        output_voltage_rise: points.iter().map(|&(slew, load)| crossings(true, slew, load)).collect(),
        output_voltage_fall: points.iter().map(|&(slew, load)| crossings(false, slew, load)).collect(),
    }
}

/// A by one stage, B by two, with indices that the edits below can find by their text.
fn ccsn(related: &str) -> Ccsn {
    let rails = vec![0.0, 0.35, 0.7];
    if related == "A" {
        let first = stage(true, StageType::Both, dc_current(rails, vec![0.0, 0.2, 0.5, 0.7], 1.0), 0.0512e-15);
        return Ccsn { first, last: None };
    }
    let first = stage(true, StageType::PullDown, dc_current(rails, vec![0.0, 0.25, 0.5, 0.7], 0.8), 0.0431e-15);
    let last = stage(false, StageType::PullUp, dc_current(vec![-0.1, 0.2, 0.5, 0.8], vec![-0.2, 0.0, 0.35, 0.7, 0.9], 2.5), 0.1178e-15);
    Ccsn { first, last: Some(last) }
}

fn library(with_ccsn: bool) -> Library {
    let table = |base: f64| Table::new(vec![5e-12, 20e-12], vec![0.72e-15, 1.44e-15], vec![base, 1.5 * base, 2.0 * base, 2.5 * base]).unwrap();
    let arc = |related: &str| Arc {
        related: related.into(),
        sense: Sense::Negative,
        when: None,
        cell_rise: table(8e-12),
        cell_fall: table(7e-12),
        rise_transition: table(10e-12),
        fall_transition: table(9e-12),
        rise_power: table(0.1e-15),
        fall_power: table(0.09e-15),
        held_low: None,
        held_high: None,
        ccsn: with_ccsn.then(|| ccsn(related)),
    };
    let pin = |name: &str| InputPin { name: name.into(), rise_capacitance: 0.62e-15, fall_capacitance: 0.6e-15, receiver: None };
    Library {
        name: "rumble_couple_tt".into(),
        cells: vec![Cell {
            name: CELL.into(),
            area: 0.08748,
            inputs: vec![pin("A"), pin("B")],
            output: "Y".into(),
            function: "!(A & B)".into(),
            max_capacitance: 1.44e-15,
            max_transition: 20e-12,
            leakage: vec![],
            arcs: vec![arc("A"), arc("B")],
        }],
    }
}

fn written(library: &Library) -> String {
    let header = common::kit().header(Corner::Tt).unwrap();
    writer::write(library, &header, "tests/ccsn_liberty.rs").unwrap()
}

fn read_in(folder: &Path, text: &str) -> anyhow::Result<TimingLibrary> {
    let path = folder.join("ccsn.lib");
    std::fs::write(&path, text).unwrap();
    TimingLibrary::read(&[path])
}

fn read_text(text: &str) -> anyhow::Result<TimingLibrary> {
    read_in(tempfile::tempdir().unwrap().path(), text)
}

/// Within the six digits that the writer keeps.
fn close(got: f64, want: f64) -> bool {
    (got - want).abs() <= 5e-6 * want.abs().max(got.abs())
}

fn all_close(got: &[f64], want: &[f64]) -> bool {
    got.len() == want.len() && got.iter().zip(want).all(|(a, b)| close(*a, *b))
}

fn same_stage(got: &CcsnStage, want: &CcsnStage) -> Result<(), String> {
    let fail = |what: &str| Err(format!("{what}: read {got:?}\nwritten {want:?}"));
    if got.is_inverting != want.is_inverting || got.stage_type != want.stage_type {
        return fail("is_inverting or stage_type");
    }
    if !close(got.miller_cap_rise, want.miller_cap_rise) || !close(got.miller_cap_fall, want.miller_cap_fall) {
        return fail("Miller caps");
    }
    let (a, b) = (&got.dc_current, &want.dc_current);
    if !all_close(&a.index_1, &b.index_1) || !all_close(&a.index_2, &b.index_2) || !all_close(&a.values, &b.values) {
        return fail("dc_current");
    }
    for (got, want) in [(&got.output_voltage_rise, &want.output_voltage_rise), (&got.output_voltage_fall, &want.output_voltage_fall)] {
        let same_vector = |a: &VoltageVector, b: &VoltageVector| {
            close(a.slew, b.slew) && close(a.load, b.load) && all_close(&a.times, &b.times) && all_close(&a.volts, &b.volts)
        };
        let same = got.len() == want.len() && got.iter().zip(want).all(|(a, b)| same_vector(a, b));
        if !same {
            return fail("output voltage vectors");
        }
    }
    Ok(())
}

fn tool_log(output: &std::process::Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

#[test]
fn ccsn_reads_back_as_written_and_opensta_and_yosys_take_it() {
    let want = library(true);
    let text = written(&want);
    assert_eq!(text, written(&want), "the writer must give the same bytes twice");
    for template in ["lu_table_template (ccsn_dc_3x4)", "lu_table_template (ccsn_dc_4x5)", "lu_table_template (ccsn_vector)"] {
        assert_eq!(text.matches(template).count(), 1, "{template}\n{text}");
    }
    assert_eq!(text.matches("ccsn_first_stage ()").count(), 2);
    assert_eq!(text.matches("ccsn_last_stage ()").count(), 1);
    assert!(text.contains("is_inverting : false;") && text.contains("stage_type : pull_up;"), "{text}");

    // Back through the timing model
    let folder = tempfile::tempdir().unwrap();
    let read = read_in(folder.path(), &text).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    for related in ["A", "B"] {
        let arc = read.arc(CELL, related, "Y", None).unwrap();
        let got = arc.ccsn.as_ref().unwrap_or_else(|| panic!("{related}: no ccsn read back"));
        let wanted = ccsn(related);
        same_stage(&got.first, &wanted.first).unwrap_or_else(|error| panic!("{related} first stage: {error}"));
        match (&got.last, &wanted.last) {
            (None, None) => {}
            (Some(got), Some(wanted)) => same_stage(got, wanted).unwrap_or_else(|error| panic!("{related} last stage: {error}")),
            _ => panic!("{related}: {} stages read, {} written", got.stages().count(), wanted.stages().count()),
        }
        let output = wanted.output_stage();
        let current = DcCurrent::new(&got.output_stage().dc_current, "read back");
        let (vin, vout) = (output.dc_current.index_1[1], output.dc_current.index_2[2]);
        assert!(close(current.current(vin, vout).unwrap(), output.dc_current.interpolate(vin, vout)));
    }

    // OpenSTA
    let path = folder.path().join("ccsn.lib");
    let script = folder.path().join("read.tcl");
    std::fs::write(&script, format!("read_liberty {{{}}}\n", path.display())).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta on PATH");
    let log = tool_log(&output);
    assert!(output.status.success() && !log.contains("Warning") && !log.contains("Error"), "OpenSTA: {log}");

    // Yosys, as a box library and with the cell built from its function
    let commands = format!("read_liberty -lib {0}; design -reset; read_liberty {0}", path.display());
    let output = Command::new("yosys").args(["-Q", "-T", "-p", &commands]).env("TMPDIR", "/tmp").output().expect("yosys on PATH");
    let log = tool_log(&output);
    assert!(output.status.success() && !log.contains("Warning") && !log.contains("ERROR"), "Yosys: {log}");
}

#[test]
fn arcs_without_ccsn_write_no_groups_and_read_as_none() {
    let text = written(&library(false));
    assert!(!text.contains("ccsn_first_stage") && !text.contains("template (ccsn"), "{text}");
    let read = read_text(&text).unwrap();
    let arc = read.arc(CELL, "A", "Y", None).unwrap();
    assert_eq!(arc.ccsn, None);
}

/// The 1-based line of the first line holding `needle` at or after the first line holding `after`.
fn line_of(text: &str, after: &str, needle: &str) -> usize {
    let start = text.lines().position(|line| line.contains(after)).unwrap_or_else(|| panic!("no line holds {after:?}"));
    start + text.lines().skip(start).position(|line| line.contains(needle)).unwrap_or_else(|| panic!("no line holds {needle:?}")) + 1
}

/// The line `offset` lines below the first that holds `marker`, with its newline.
fn line_below(text: &str, marker: &str, offset: usize) -> String {
    let start = text.lines().position(|line| line.contains(marker)).unwrap();
    format!("{}\n", text.lines().nth(start + offset).unwrap())
}

/// The text with the first `from` after the first `marker` replaced.
fn replace_after(text: &str, marker: &str, from: &str, to: &str) -> String {
    let start = text.find(marker).unwrap_or_else(|| panic!("no {marker:?}"));
    let edited = text[start..].replacen(from, to, 1);
    assert_ne!(edited, text[start..], "no {from:?} after {marker:?}");
    format!("{}{edited}", &text[..start])
}

fn fails_at(bad: &str, line: usize, words: &[&str]) {
    let error = format!("{:#}", read_text(bad).expect_err("a malformed CCSN group was read"));
    eprintln!("SHOW {error}");
    assert!(error.contains(&format!("ccsn.lib:{line}:")), "not at line {line}: {error}");
    for word in words {
        assert!(error.contains(word), "does not say {word:?}: {error}");
    }
}

#[test]
fn malformed_dc_current_fails_with_its_line() {
    let text = written(&library(true));

    let row = line_below(&text, "dc_current (ccsn_dc_3x4)", 5);
    let bad = text.replacen(&row, "", 1);
    fails_at(&bad, line_of(&bad, "dc_current (", "values ("), &["ccsn_first_stage dc_current", "2 rows of values for 3 points"]);

    let bad = text.replacen(&row, &row.replacen('"', "\"1, ", 1), 1);
    fails_at(&bad, line_of(&bad, "dc_current (", "values ("), &["5 values in row 2 for 4 points of index_2"]);

    // The template holds the same index, so the edit starts at the table
    let bad = replace_after(&text, "dc_current (", "index_2 (\"0, 0.2, 0.5, 0.7\")", "index_2 (\"0, 0.5, 0.2, 0.7\")");
    fails_at(&bad, line_of(&bad, "dc_current (", "index_2"), &["index_2 that does not rise strictly"]);

    let bad = text.replacen("dc_current (", "dc_currant (", 1);
    fails_at(&bad, line_of(&bad, "ccsn_first_stage", "ccsn_first_stage"), &["NAND2xp5_ASAP7_75t_R A->Y ccsn_first_stage has no dc_current"]);
}

#[test]
fn malformed_vectors_fail_with_their_line() {
    let text = written(&library(true));

    let bad = text.replacen("values (\"0.07, 0.35, 0.63\")", "values (\"0.07, 0.35\")", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "vector (", "values ("), &["output_voltage_rise vector", "2 values for 3 points of index_3"]);

    let bad = text.replacen("index_1 (\"5\")", "index_1 (\"5, 20\")", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "vector (", "index_1"), &["2 points in index_1"]);

    let bad = text.replacen("index_2 (\"0.72\")", "index_2 (\"0.72, 1.44\")", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "vector (", "index_2"), &["2 points in index_2"]);

    let times = line_below(&text, "vector (", 3);
    let backwards = times.replacen("index_3 (\"", "index_3 (\"9999, ", 1);
    let bad = text.replacen(&times, &backwards, 1);
    fails_at(&bad, line_of(&bad, "vector (", "index_3"), &["index_3 that does not rise strictly"]);

    let bad = text.replacen("variable_3 : time;", "variable_3 : input_voltage;", 1);
    fails_at(&bad, line_of(&bad, "output_voltage_rise", "vector ("), &["(input_net_transition, total_output_net_capacitance, time) is needed"]);
}

#[test]
fn malformed_stages_fail_with_their_line() {
    let text = written(&library(true));

    let bad = text.replacen("miller_cap_fall :", "miller_cap_fell :", 1);
    fails_at(&bad, line_of(&bad, "ccsn_first_stage", "ccsn_first_stage"), &["has no miller_cap_fall"]);

    let bad = text.replacen("miller_cap_rise : 0.0512", "miller_cap_rise : -0.0512", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "ccsn_first_stage", "miller_cap_rise"), &["-0.0512", "zero or more"]);

    let bad = text.replacen("stage_type : both", "stage_type : sideways", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "ccsn_first_stage", "stage_type"), &["'sideways'", "pull_up, pull_down or both"]);

    let bad = text.replacen("is_inverting : true", "is_inverting : yes", 1);
    fails_at(&bad, line_of(&bad, "ccsn_first_stage", "is_inverting"), &["'yes'", "neither true nor false"]);

    // The first stage of the B arc renamed, so that its last stage stands alone
    let bad = replace_after(&text, "related_pin : \"B\"", "ccsn_first_stage", "ccsn_spare_stage");
    fails_at(&bad, line_of(&bad, "ccsn_spare_stage", "ccsn_last_stage"), &["B->Y has a ccsn_last_stage but no ccsn_first_stage"]);
}

#[test]
fn reading_ccsn_needs_the_current_and_voltage_units() {
    let text = written(&library(true));

    let bad = text.replacen("  current_unit : \"1mA\";\n", "", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "ccsn_first_stage", "ccsn_first_stage"), &["current_unit"]);

    let bad = text.replacen("  voltage_unit : \"1V\";\n", "", 1);
    assert_ne!(bad, text);
    fails_at(&bad, line_of(&bad, "library (", "library ("), &["voltage_unit"]);
}
