//! A garbled or missing kit file fails with an error that names the file (and the line, where the file is
//! garbled); an unknown cell fails naming every file searched. The inputs lie in tests/cases/kit/ or in a
//! folder of the test's own.

mod common;

use std::path::{Path, PathBuf};

use rumble_couple::kit::{Corner, Kit};
use rumble_couple::spice::Pool;

const CELL: &str = "SMALLINV_ASAP7_75t_R";

/// A kit of the given netlists and LEFs; the models, osdi and NLDM Liberty of the real kit.
fn kit_of(netlists: Vec<PathBuf>, lefs: Vec<PathBuf>) -> Kit {
    let real = common::kit();
    Kit::at(netlists, lefs, real.models.clone(), real.osdi.clone(), real.nldm.clone(), real.rcx.clone())
}

fn message<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("an error"))
}

fn names(text: &str, path: &Path) {
    assert!(text.contains(&path.display().to_string()), "the error does not name {}: {text}", path.display());
}

#[test]
fn the_well_formed_cases_read() {
    // The control of the garbled cases: the same cell reads from the well-formed files.
    let kit = kit_of(vec![common::cases("kit/small_cell.sp")], vec![common::cases("kit/small.lef")]);
    let cell = kit.cell_netlist(CELL).unwrap();
    assert_eq!(cell.ports, ["VSS", "VDD", "A", "Y"]);
    assert!((kit.area(CELL).unwrap() - 0.162 * 0.27).abs() < 1e-12);
}

#[test]
fn a_garbled_subckt_line_fails_naming_file_and_line() {
    let file = common::cases("kit/garbled_subckt.sp");
    let kit = kit_of(vec![file.clone()], vec![common::cases("kit/small.lef")]);
    let text = message(kit.cell_netlist(CELL));
    assert!(text.contains(&format!("{}:10:", file.display())), "{text}");
    // A second ask gives the same error, not a half-read file.
    assert_eq!(message(kit.cell_netlist(CELL)), text);
}

#[test]
fn a_garbled_size_line_fails_naming_file_and_line() {
    let file = common::cases("kit/garbled_size.lef");
    let kit = kit_of(vec![common::cases("kit/small_cell.sp")], vec![file.clone()]);
    let text = message(kit.area(CELL));
    assert!(text.contains(&format!("{}:6:", file.display())), "{text}");
}

#[test]
fn a_missing_model_card_fails_naming_it() {
    let empty = tempfile::tempdir().unwrap();
    let real = common::kit();
    let kit = Kit::at(real.netlists.clone(), real.lefs.clone(), empty.path().to_path_buf(), real.osdi.clone(), real.nldm.clone(), real.rcx.clone());
    let text = message(kit.model_card(Corner::Tt));
    names(&text, &empty.path().join("7nm_TT.pm"));
}

#[test]
fn a_missing_netlist_fails_naming_it() {
    let empty = tempfile::tempdir().unwrap();
    let missing = empty.path().join("asap7sc7p5t_28_R.sp");
    let kit = kit_of(vec![missing.clone()], vec![common::cases("kit/small.lef")]);
    names(&message(kit.cell_netlist(CELL)), &missing);
}

#[test]
fn a_missing_lef_fails_naming_it() {
    let empty = tempfile::tempdir().unwrap();
    let missing = empty.path().join("asap7sc7p5t_28_R_1x_220121a.lef");
    let kit = kit_of(vec![common::cases("kit/small_cell.sp")], vec![missing.clone()]);
    names(&message(kit.area(CELL)), &missing);
}

#[test]
fn a_missing_osdi_fails_naming_it() {
    let empty = tempfile::tempdir().unwrap();
    let missing = empty.path().join("bsimcmg.osdi");
    let real = common::kit();
    let kit = Kit::at(real.netlists.clone(), real.lefs.clone(), real.models.clone(), missing.clone(), real.nldm.clone(), real.rcx.clone());
    names(&message(kit.osdi_file()), &missing);
    // The pool reads the osdi file for its key before anything runs.
    let error = Pool::new(common::config(&empty.path().join("build"), &missing)).err().expect("a pool without its osdi must fail");
    names(&format!("{error:#}"), &missing);
}

#[test]
fn a_missing_nldm_folder_fails_naming_it() {
    let empty = tempfile::tempdir().unwrap();
    let missing = empty.path().join("NLDM");
    let real = common::kit();
    let kit = Kit::at(real.netlists.clone(), real.lefs.clone(), real.models.clone(), real.osdi.clone(), missing.clone(), real.rcx.clone());
    names(&message(kit.header(Corner::Tt)), &missing);
}

#[test]
fn an_unknown_cell_fails_naming_the_files_searched() {
    // Two netlists and two LEFs, so that the error must list every file, not the first or the last.
    let folder = tempfile::tempdir().unwrap();
    let second = folder.path().join("second.sp");
    std::fs::copy(common::cases("kit/small_cell.sp"), &second).unwrap();
    let lef_two = folder.path().join("second.lef");
    std::fs::copy(common::cases("kit/small.lef"), &lef_two).unwrap();
    let netlists = vec![common::cases("kit/small_cell.sp"), second];
    let lefs = vec![common::cases("kit/small.lef"), lef_two];
    let kit = kit_of(netlists.clone(), lefs.clone());

    let text = message(kit.cell_netlist("nokit"));
    assert!(text.contains("nokit"), "{text}");
    for path in &netlists {
        names(&text, path);
    }
    let text = message(kit.area("nokit"));
    assert!(text.contains("nokit"), "{text}");
    for path in &lefs {
        names(&text, path);
    }
}

#[test]
fn an_unknown_cell_in_the_real_kit_names_its_netlists() {
    let kit = common::kit();
    let text = message(kit.area("nokit"));
    for path in &kit.lefs {
        names(&text, path);
    }
    let text = message(kit.cell_netlist("nokit"));
    assert_eq!(kit.netlists.len(), 3);
    for path in &kit.netlists {
        names(&text, path);
    }
}
