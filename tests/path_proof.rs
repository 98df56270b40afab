//! The path proof's bound, worst, blocks and chain, and the SDF of a path in OpenSTA.

mod common;

use std::path::{Path, PathBuf};

use rumble_couple::bus::NetsFile;
use rumble_couple::dcalc::run;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::path::Case;
use rumble_couple::prove::path_sta::{self, Delays, PathRun};
use rumble_couple::prove::paths::{self, Block, Row};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn case_path(name: &str) -> PathBuf {
    common::cases("path").join(format!("{name}.toml"))
}

fn row(path: &str, ngspice: f64, waveform: f64, blocked: Option<&str>) -> Row {
    Row {
        path: path.into(),
        stages: 3,
        input_rises: true,
        end_rises: false,
        ngspice,
        waveform,
        ramp: waveform,
        sdf: waveform,
        exact: waveform,
        opensta: vec![],
        drivers: vec![],
        pins: vec![],
        blocked: blocked.map(str::to_string),
    }
}

#[test]
fn the_bound_is_five_percent_or_two_ps_a_stage_and_a_case_just_past_either_misses() {
    // 100 ps over 3 stages: 6 ps; 200 ps: 10 ps
    assert!(paths::ratio(105.99e-12, 100e-12, 3) < 1.0 && paths::ratio(106.01e-12, 100e-12, 3) > 1.0);
    assert!(paths::ratio(93.99e-12, 100e-12, 3) > 1.0);
    assert!(paths::ratio(209.99e-12, 200e-12, 3) < 1.0 && paths::ratio(210.01e-12, 200e-12, 3) > 1.0);
    assert!((paths::ratio(103e-12, 100e-12, 3) - 0.5).abs() < 1e-9);
}

#[test]
fn the_worst_of_two_unequal_path_errors_is_picked_in_both_orders() {
    let (small, large) = (row("small", 100e-12, 102e-12, None), row("large", 100e-12, 104e-12, None));
    for rows in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
        let proof = paths::figures(rows, &[]).unwrap();
        assert_eq!(proof.rows[proof.waveform_ratio.0].path, "large");
        assert!((proof.waveform_ratio.1 - 4.0 / 6.0).abs() < 1e-9);
    }
    assert!(paths::figures(vec![row("nan", 100e-12, f64::NAN, None)], &[]).is_err());
    assert!(paths::figures(vec![], &[]).is_err());
}

#[test]
fn an_edge_a_pending_row_holds_leaves_the_gate_and_an_idle_row_fails() {
    let block = Block { key: "path:nokit/A-Y".into(), line: 7 };
    let rows = vec![row("held", 100e-12, 120e-12, Some("path:nokit/A-Y")), row("free", 100e-12, 103e-12, None)];
    let proof = paths::figures(rows, std::slice::from_ref(&block)).unwrap();
    assert_eq!(proof.rows[proof.waveform_ratio.0].path, "free");

    // A row whose edges all pass, and one that holds no edge
    let idle = format!("{:#}", paths::figures(vec![row("held", 100e-12, 101e-12, Some("path:nokit/A-Y"))], std::slice::from_ref(&block)).unwrap_err());
    assert!(idle.contains("path:nokit/A-Y (line 7) holds 1 path edges, none over the bound"), "{idle}");
    assert!(paths::figures(vec![row("free", 100e-12, 101e-12, None)], &[block]).is_err());
}

#[test]
fn the_pending_list_gives_its_path_rows_and_a_row_without_reason_fails() {
    let folder = tempfile::tempdir().unwrap();
    let pending = folder.path().join("pending");
    std::fs::write(&pending, "# list\nplan:x  not built\npath:nokit/A-Y  misses by 1.2\n").unwrap();
    assert_eq!(paths::read_blocks(&pending).unwrap(), vec![Block { key: "path:nokit/A-Y".into(), line: 3 }]);
    std::fs::write(&pending, "path:nokit/A-Y\n").unwrap();
    assert!(format!("{:#}", paths::read_blocks(&pending).unwrap_err()).contains("pending:1: the row path:nokit/A-Y gives no reason"));
    assert!(paths::read_blocks(&folder.path().join("missing")).is_err());
}

#[test]
fn the_committed_pending_row_names_a_stage_of_a_path() {
    let blocks = paths::read_blocks(&root().join("signoff/pending")).unwrap();
    let cases = paths::read_cases(&common::cases("path")).unwrap();
    for block in &blocks {
        let named = cases.iter().any(|(case, _)| case.placed(None).unwrap().iter().any(|placed| paths::stage_key(placed) == block.key));
        assert!(named, "{} names no stage of tests/cases/path/", block.key);
    }
}

#[test]
fn each_pin_along_a_path_takes_its_edge_from_the_senses_before_it() {
    // path15: XOR2 B when A and both AOI22 stages invert, XOR2 B when !A follows
    let case = Case::read(&case_path("path15")).unwrap();
    let along = paths::pins_along(&case, true).unwrap();
    let names: Vec<&str> = along.iter().map(|(pin, _)| pin.as_str()).collect();
    assert_eq!(names, ["s1:Y", "s2:B1", "s2:Y", "s3:A2", "s3:Y", "s4:B", "s4:Y", "end:A"]);
    let edges: Vec<bool> = along.iter().map(|(_, rises)| *rises).collect();
    assert_eq!(edges, [false, false, true, true, false, false, false, false]);
    assert!(paths::pins_along(&case, false).unwrap().iter().zip(&along).all(|(a, b)| a.1 != b.1));
}

/// A path's files, its nets and the case text.
fn written(name: &str, folder: &Path) -> (paths::Written, String) {
    let source = case_path(name);
    let case = Case::read(&source).unwrap();
    let files = paths::write_files(&case, &source, &common::layers(), &root().join("liberty/rumble_couple_tt.lib"), folder).unwrap();
    (files, std::fs::read_to_string(&source).unwrap())
}

#[test]
fn a_path_whose_receiver_pin_drives_no_listed_net_fails_with_the_case_line() {
    let folder = tempfile::tempdir().unwrap();
    let (files, text) = written("path15", folder.path());
    let nets_text = std::fs::read_to_string(&files.inputs.nets).unwrap();
    let nets = NetsFile::parse(&nets_text, &files.inputs.nets).unwrap();
    assert_eq!(paths::walk(&files.case, &text, &files.source, &nets).unwrap(), vec![0, 1, 2, 3]);

    // Without n4, s4:B takes n3 and drives nothing listed
    let cut = nets_text[..nets_text.rfind("[[net]]").unwrap()].to_string();
    let nets = NetsFile::parse(&cut, &files.inputs.nets).unwrap();
    let error = format!("{:#}", paths::walk(&files.case, &text, &files.source, &nets).unwrap_err());
    let line = rumble_couple::path::stage_line(&text, 3);
    assert!(error.contains(&format!("path15.toml:{line} (stage 4): s4:B, a receiver pin of net n3, drives no net of the nets file")), "{error}");
}

#[test]
fn a_path_arrives_as_its_stages_add_and_opensta_with_its_sdf_agrees_at_every_pin() {
    let folder = tempfile::tempdir().unwrap();
    let (files, _) = written("path01", folder.path());
    let library = TimingLibrary::read(&files.inputs.libraries).unwrap();
    let calculated = paths::calculate(&files, &library).unwrap();

    for input_rising in [true, false] {
        let along = paths::pins_along(&files.case, input_rising).unwrap();
        let arrivals = paths::calculator_arrivals(&files.case, &calculated.nets, &calculated.waveform, input_rising).unwrap();

        // By hand: the sum of each net's receiver-pin stage delay on its edge
        let mut sum = 0.0;
        for (index, (pin, rises)) in along.iter().enumerate().filter(|(index, _)| index % 2 == 1) {
            let net = rumble_couple::path::net_name(index / 2);
            let result = calculated.waveform.iter().find(|result| result.net == net && result.rising == *rises).unwrap();
            sum += result.stage.pins.iter().find(|figures| &figures.pin == pin).unwrap().stage_delay;
        }
        assert!((arrivals.last().unwrap().1 - sum).abs() < 1e-18);

        // OpenSTA reads the SDF and adds the same values up to the SDF's 4 decimals of a ps a stage
        let run = PathRun {
            name: files.case.name.clone(),
            folder: files.folder.clone(),
            top: files.case.name.clone(),
            verilog: files.inputs.verilog.clone(),
            spef: files.inputs.spef.clone(),
            liberty: files.inputs.libraries.clone(),
            delays: Delays::Sdf(files.sdf.clone()),
            input_rising,
            slew: files.case.slew * 1e-12,
            port_load: run::PORT_LOAD,
            pins: along.iter().map(|(pin, rises)| (pin.replace(':', "/"), *rises)).collect(),
        };
        let found = path_sta::run_paths(Path::new("sta"), &[run]).unwrap();
        for ((pin, ours), theirs) in arrivals.iter().zip(&found[0]) {
            assert_eq!(pin.replace(':', "/"), theirs.pin);
            assert!((ours - theirs.arrival).abs() < 0.002e-12 * along.len() as f64, "{pin}: {ours:e} against {:e}", theirs.arrival);
        }
    }
    let ramp = &calculated.ramp;
    assert!(ramp.iter().filter(|result| result.net != "n1").all(|result| matches!(result.input, run::Taken::EquivalentRamp(_))));
}
