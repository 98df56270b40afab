//! tests/arcs_on_pending against made-up characterisation summaries and pending lists.

use std::path::Path;
use std::process::{Command, Output};

fn check(summary: &str, pending: &str) -> Output {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("characterise.json"), summary).unwrap();
    std::fs::write(folder.path().join("pending"), pending).unwrap();
    Command::new(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/arcs_on_pending"))
        .arg(folder.path().join("characterise.json"))
        .arg(folder.path().join("pending"))
        .output()
        .expect("python3 runs tests/arcs_on_pending")
}

const LEFT_OUT: &str = r#"{"missed": ["arc:NAND2xp5_ASAP7_75t_L/A-Y/B=1  left out: cell_fall misses ngspice by +0.2 ps"]}"#;
const ROW: &str = "# rows\nplan:spef  not built yet\narc:NAND2xp5_ASAP7_75t_L/A-Y/B=1  cell_fall +0.2 ps\n";

#[test]
fn a_left_out_arc_on_the_list_passes() {
    assert!(check(LEFT_OUT, ROW).status.success());
    assert!(check(r#"{"missed": []}"#, "plan:spef  not built yet\n").status.success());
}

#[test]
fn a_left_out_arc_off_the_list_fails() {
    let output = check(LEFT_OUT, "plan:spef  not built yet\n");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("arc:NAND2xp5_ASAP7_75t_L/A-Y/B=1 was left out"));
}

#[test]
fn an_idle_arc_row_fails() {
    let output = check(r#"{"missed": []}"#, ROW);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("stands on"));
}

#[test]
fn a_garbled_or_missing_summary_fails() {
    assert!(!check(r#"{"missed": ["#, ROW).status.success());
    assert!(!check(r#"{"cells": []}"#, ROW).status.success());
    let output = Command::new(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/arcs_on_pending")).arg("/nonexistent/characterise.json").arg("/nonexistent/pending").output().unwrap();
    assert!(!output.status.success());
}

#[test]
fn a_left_out_model_must_stand_on_the_list_and_no_model_row_idle() {
    let summary = r#"{"missed": ["ccsn:MAJIxp5_ASAP7_75t_R/C-Y/A=1,B=0  left out: the CCS noise model of MAJIxp5_ASAP7_75t_R C->Y when A & !B misses its proof: worst 3.066 of the 2 % bound"]}"#;
    let row = "ccsn:MAJIxp5_ASAP7_75t_R/C-Y/A=1,B=0  slew 6.1 % slow\n";
    assert!(check(summary, row).status.success());
    let output = check(summary, "plan:spef  not built yet\n");
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("ccsn:MAJIxp5_ASAP7_75t_R/C-Y/A=1,B=0 was left out"));
    let output = check(r#"{"missed": []}"#, row);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("stands on"));
}
