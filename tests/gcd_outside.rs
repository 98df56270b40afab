//! The calculator as a user runs it: from an empty folder, on the flow's routed gcd, with the kit's Liberty beside ours.

use std::path::{Path, PathBuf};
use std::process::Command;

use rumble_couple::dcalc::run::{self, Inputs};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit_simple_rvt() -> PathBuf {
    let flow = std::env::var("FLOW_HOME").expect("$FLOW_HOME for the kit's Liberty");
    Path::new(&flow).join("platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")
}

fn own() -> PathBuf {
    root().join("liberty/rumble_couple_tt.lib")
}

fn gcd_inputs(libraries: Vec<PathBuf>) -> Inputs {
    Inputs { libraries, verilog: root().join("tests/fixtures/gcd_asap7.v"), spef: root().join("tests/fixtures/gcd_asap7.spef"), nets: root().join("tests/cases/flow/gcd_054.nets.toml") }
}

/// `rumble-couple delay` run from `folder` on the gcd net, with `--liberty` given where `libraries` is not empty.
fn delay(folder: &Path, libraries: &[PathBuf]) -> std::process::Output {
    let inputs = gcd_inputs(vec![]);
    let mut command = Command::new(env!("CARGO_BIN_EXE_rumble-couple"));
    command.current_dir(folder).arg("delay").arg("--verilog").arg(&inputs.verilog).arg("--spef").arg(&inputs.spef).arg("--nets").arg(&inputs.nets).arg("--out").arg("out");
    if !libraries.is_empty() {
        command.arg("--liberty").args(libraries);
    }
    command.output().unwrap()
}

/// delay.csv's rows by column name.
fn rows(path: &Path) -> Vec<std::collections::HashMap<String, String>> {
    let text = std::fs::read_to_string(path).unwrap();
    let mut lines = text.lines();
    let head: Vec<String> = lines.next().unwrap().split(',').map(str::to_string).collect();
    lines.map(|line| head.iter().cloned().zip(line.split(',').map(str::to_string)).collect()).collect()
}

#[test]
fn the_gcd_net_times_from_an_empty_folder_with_the_kits_liberty_beside_ours() {
    let folder = tempfile::tempdir().unwrap();
    let libraries = vec![own(), kit_simple_rvt()];
    let done = delay(folder.path(), &libraries);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let found = rows(&folder.path().join("out/delay.csv"));
    let (_, results) = run::calculate(&gcd_inputs(libraries.clone()), false).unwrap();
    assert_eq!(found.len(), 2);
    for (row, result) in found.iter().zip(&results) {
        println!("_054_ {}: {} driver, stage delay {} ps, slew {} ps at {}", row["edge"], row["driver_model"], row["stage_delay_ps"], row["slew_ps"], row["receiver"]);
        assert_eq!(row["receiver"], "_521_:A");
        assert_eq!(row["driver_model"], "CCSN");
        assert_eq!(row["stage_delay_ps"], format!("{:.3}", result.stage.pins[0].stage_delay * 1e12));
        assert_eq!(row["slew_ps"], format!("{:.3}", result.stage.pins[0].slew * 1e12));
    }
    let text = std::fs::read_to_string(folder.path().join("out/delay.txt")).unwrap();
    assert!(text.contains(&format!("INVx1_ASAP7_75t_R from {}", own().display())), "{text}");
    assert!(text.contains(&format!("HAxp5_ASAP7_75t_R from {}", kit_simple_rvt().display())), "{text}");
    // The commit is the binary's own, fixed when it was built
    assert!(text.starts_with(&format!("rumble-couple delay at commit {}: 1 net from ", rumble_couple::git::COMMIT)) && !text.contains("unknown"), "{text}");
}

#[test]
fn the_default_liberty_is_the_source_trees_and_a_missing_one_is_named() {
    let folder = tempfile::tempdir().unwrap();
    let done = delay(folder.path(), &[]);
    // Without the kit's file the HAxp5 receiver is in no Liberty read, and the error says which was read
    let error = String::from_utf8_lossy(&done.stderr);
    assert!(!done.status.success() && error.contains("HAxp5_ASAP7_75t_R") && error.contains(&own().display().to_string()), "{error}");

    let missing = folder.path().join("nokit.lib");
    let done = delay(folder.path(), &[missing.clone(), kit_simple_rvt()]);
    let error = String::from_utf8_lossy(&done.stderr);
    assert!(!done.status.success() && error.contains(&missing.display().to_string()), "{error}");
    assert!(!folder.path().join("out/delay.csv").exists());
}

#[test]
fn of_ours_and_the_kits_the_first_listed_serves_a_cell_both_define() {
    // bus8's line3 (a BUFx8, which only ours defines) ends in a MAJIxp5, which the kit's SIMPLE RVT file defines
    // as well
    let folder = tempfile::tempdir().unwrap();
    let made = Command::new(env!("CARGO_BIN_EXE_rumble-couple")).current_dir(folder.path()).arg("bus").arg(root().join("tests/cases/bus/bus8.toml")).arg("--build").arg(folder.path()).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    let written = folder.path().join("bus/bus8");
    let mut nets = rumble_couple::bus::NetsFile::read(&written.join("bus8.nets.toml")).unwrap();
    nets.nets.retain(|entry| entry.name == "line3");
    std::fs::write(written.join("line3.nets.toml"), toml::to_string(&nets).unwrap()).unwrap();
    for libraries in [vec![own(), kit_simple_rvt()], vec![kit_simple_rvt(), own()]] {
        let inputs = Inputs { libraries: libraries.clone(), verilog: written.join("bus8.v"), spef: written.join("bus8.spef"), nets: written.join("line3.nets.toml") };
        let calculated = run::calculate_all(&inputs, false).unwrap();
        assert_eq!(calculated.library.source("MAJIxp5_ASAP7_75t_R").unwrap(), libraries[0].as_path());
        assert_eq!(calculated.library.source("INVx1_ASAP7_75t_R").unwrap(), own().as_path());
        let text = run::table(&calculated.library, &calculated.nets, &inputs, &calculated.results).unwrap();
        assert!(text.contains(&format!("MAJIxp5_ASAP7_75t_R from {}", libraries[0].display())), "{text}");
    }
}
