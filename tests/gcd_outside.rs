//! The calculator as a user runs it: from an empty folder, on the flow's routed gcd, with the kit's Liberty beside ours.

use std::path::{Path, PathBuf};
use std::process::Command;

use rumble_couple::dcalc::run::{self, Inputs};

mod common;

use common::sta::{self, SdfRun, annotation};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit_simple_rvt() -> PathBuf {
    let flow = std::env::var("FLOW_HOME").expect("$FLOW_HOME for the kit's Liberty");
    Path::new(&flow).join("platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")
}

/// The kit's TT Liberty of every cell the gcd netlist places, the files the flow's asap7 platform lists.
fn kit_rvt() -> Vec<PathBuf> {
    let flow = std::env::var("FLOW_HOME").expect("$FLOW_HOME for the kit's Liberty");
    let names = ["AO_RVT_TT_nldm_211120.lib.gz", "INVBUF_RVT_TT_nldm_220122.lib.gz", "OA_RVT_TT_nldm_211120.lib.gz", "SEQ_RVT_TT_nldm_220123.lib", "SIMPLE_RVT_TT_nldm_211120.lib.gz"];
    names.iter().map(|name| Path::new(&flow).join("platforms/asap7/lib/NLDM").join(format!("asap7sc7p5t_{name}"))).collect()
}

fn own() -> PathBuf {
    root().join("liberty/rumble_couple_tt.lib")
}

fn gcd_inputs(libraries: Vec<PathBuf>) -> Inputs {
    Inputs { libraries, verilog: root().join("tests/fixtures/gcd_asap7.v"), spef: root().join("tests/fixtures/gcd_asap7.spef"), nets: root().join("tests/cases/flow/gcd_054.nets.toml") }
}

/// `rumble-couple delay` run from `folder` on the gcd net, with `--liberty` given where `libraries` is not empty.
fn delay(folder: &Path, libraries: &[PathBuf]) -> std::process::Output {
    delay_with(folder, libraries, &gcd_inputs(vec![]).verilog, &[])
}

/// As `delay`, on `verilog` and with `extra` arguments.
fn delay_with(folder: &Path, libraries: &[PathBuf], verilog: &Path, extra: &[&str]) -> std::process::Output {
    let inputs = gcd_inputs(vec![]);
    let mut command = Command::new(env!("CARGO_BIN_EXE_rumble-couple"));
    command.current_dir(folder).arg("delay").arg("--verilog").arg(verilog).arg("--spef").arg(&inputs.spef).arg("--nets").arg(&inputs.nets).arg("--out").arg("out");
    command.args(extra);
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

#[test]
fn the_gcd_sdf_from_an_empty_folder_reads_into_opensta_with_its_arcs_annotated() {
    let folder = tempfile::tempdir().unwrap();
    let done = delay_with(folder.path(), &[own(), kit_simple_rvt()], &gcd_inputs(vec![]).verilog, &["--sdf", "out/gcd.sdf"]);
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let sdf = folder.path().join("out/gcd.sdf");
    let text = std::fs::read_to_string(&sdf).unwrap();
    let iopaths = text.matches("(IOPATH ").count();
    let interconnects = text.matches("(INTERCONNECT ").count();
    assert!(text.contains("(INSTANCE _272_)") && text.contains("(INTERCONNECT _272_/Y _521_/A "), "{text}");
    // _521_ drives nets inside the design, whose loads the nets file does not give, so its arc is not written
    assert_eq!((iopaths, interconnects), (1, 1), "{text}");

    let mut liberty = vec![own()];
    liberty.extend(kit_rvt());
    let inputs = gcd_inputs(vec![]);
    let run = SdfRun { liberty, verilog: inputs.verilog, top: "gcd".into(), spef: inputs.spef, sdf };
    let log = sta::read_sdf(&run).unwrap_or_else(|error| panic!("{error:#}"));

    // Reading the Liberty warns of the kit's timing groups from an output pin (of FAx1 and HAxp5, in its SIMPLE
    // file) and of MAJIxp5, which ours and the kit's define with different groups; nothing after it warns
    let simple = kit_simple_rvt().display().to_string();
    for warning in &log.liberty_warnings {
        let kit = warning.starts_with(&format!("Warning 1212: {simple} line ")) && warning.ends_with("timing group from output port.");
        let both = warning.starts_with("Warning 1111: cell ") && warning.matches("/MAJIxp5_ASAP7_75t_R").count() == 2;
        assert!(kit || both, "{warning}");
    }
    println!("gcd: {} warnings, all reading the Liberty", log.liberty_warnings.len());

    let (rows, unannotated) = annotation(&log.text).unwrap();
    for row in &rows {
        println!("gcd: {:<30} {:>5} total, {:>4} annotated, {:>5} not annotated", row.kind, row.total, row.annotated, row.not_annotated);
    }
    let annotated = |kind: &str| rows.iter().find(|row| row.kind == kind).unwrap().annotated;
    assert_eq!((annotated("cell arcs"), annotated("internal net arcs")), (iopaths, interconnects));
    for (from, to) in [("_272_/A", "_272_/Y"), ("_272_/Y", "_521_/A")] {
        assert!(!unannotated.iter().any(|arc| arc.from == from && arc.to == to), "{from} -> {to} is not annotated");
    }
}

#[test]
fn a_garbled_line_of_the_gcd_netlist_stops_the_run_naming_it_and_keeps_the_sdf_there() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(gcd_inputs(vec![]).verilog).unwrap();
    let garbled = folder.path().join("gcd_garbled.v");
    std::fs::write(&garbled, text.replacen("    .Y(_054_));", "    .Y(_054_);", 1)).unwrap();
    std::fs::create_dir(folder.path().join("out")).unwrap();
    std::fs::write(folder.path().join("out/gcd.sdf"), "an earlier SDF\n").unwrap();

    let done = delay_with(folder.path(), &[own(), kit_simple_rvt()], &garbled, &["--sdf", "out/gcd.sdf"]);
    let error = String::from_utf8_lossy(&done.stderr);
    println!("{error}");
    assert!(!done.status.success());
    assert!(error.contains(&garbled.display().to_string()) && error.contains("line 408: the instance _272_ of INVx1_ASAP7_75t_R is not closed: ';' on line 409"), "{error}");
    assert_eq!(std::fs::read_to_string(folder.path().join("out/gcd.sdf")).unwrap(), "an earlier SDF\n");
    assert!(!folder.path().join("out/delay.csv").exists());
}

#[test]
fn the_help_says_what_file_each_input_takes() {
    for command in ["delay", "coupled"] {
        let done = Command::new(env!("CARGO_BIN_EXE_rumble-couple")).args([command, "--help"]).output().unwrap();
        let help = String::from_utf8_lossy(&done.stdout);
        for (option, said) in [("--verilog <VERILOG>", "structural Verilog netlist"), ("--spef <SPEF>", "SPEF"), ("--nets <NETS>", "nets file (TOML)")] {
            let line = help.lines().find(|line| line.trim_start().starts_with(option)).unwrap_or_else(|| panic!("{command}: no {option}"));
            assert!(line.contains(said), "{command}: {line}");
        }
    }
}
