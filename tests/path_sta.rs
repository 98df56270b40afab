//! OpenSTA on bus2's first line as a one-stage path, with our SDF and with its own calculator.

use std::path::{Path, PathBuf};
use std::process::Command;

use rumble_couple::dcalc::run::PORT_LOAD;
use rumble_couple::prove::path_sta::{Delays, PathRun, PinArrival, run_paths};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn sta() -> &'static Path {
    Path::new("sta")
}

/// bus2 written and timed with `--sdf` in `build`, its input port in0 renamed to the path's `in` in the
/// netlist and the SDF: the folder, the netlist, the SPEF and the SDF.
fn bus2(build: &Path) -> (PathBuf, PathBuf, PathBuf, PathBuf) {
    let made =
        Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("bus").arg(root().join("tests/cases/bus/bus2.toml")).arg("--build").arg(build).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    let folder = build.join("bus/bus2");
    let (verilog, spef, nets) = (folder.join("bus2.v"), folder.join("bus2.spef"), folder.join("bus2.nets.toml"));
    let sdf = folder.join("bus2.sdf");
    let timed = Command::new(env!("CARGO_BIN_EXE_rumble-couple"))
        .arg("delay")
        .arg("--liberty")
        .arg(liberty())
        .arg("--verilog")
        .arg(&verilog)
        .arg("--spef")
        .arg(&spef)
        .arg("--nets")
        .arg(&nets)
        .arg("--out")
        .arg(build.join("delay"))
        .arg("--sdf")
        .arg(&sdf)
        .output()
        .unwrap();
    assert!(timed.status.success(), "{}", String::from_utf8_lossy(&timed.stderr));

    for (path, count) in [(&verilog, 3), (&sdf, 1)] {
        let text = std::fs::read_to_string(path).unwrap();
        assert_eq!(text.matches("in0").count(), count, "{}", path.display());
        std::fs::write(path, text.replace("in0", "in")).unwrap();
    }
    (folder, verilog, spef, sdf)
}

fn liberty() -> PathBuf {
    root().join("liberty/rumble_couple_tt.lib")
}

fn path_run(files: &(PathBuf, PathBuf, PathBuf, PathBuf), delays: Delays, input_rising: bool) -> PathRun {
    let (folder, verilog, spef, _) = files;
    PathRun {
        name: format!("bus2_{}", if input_rising { "rise" } else { "fall" }),
        folder: folder.clone(),
        top: "bus2".into(),
        verilog: verilog.clone(),
        spef: spef.clone(),
        liberty: vec![liberty()],
        delays,
        input_rising,
        slew: 20e-12,
        port_load: PORT_LOAD,
        pins: vec![("drv0/Y".into(), !input_rising), ("rcv0_0/A".into(), !input_rising)],
    }
}

/// The rise and fall of the typ values of the SDF entry on the line starting with `head`, ps.
fn sdf_entry(text: &str, head: &str, instance: Option<&str>) -> (f64, f64) {
    let mut current = None;
    let mut found = vec![];
    for line in text.lines().map(str::trim) {
        if let Some(name) = line.strip_prefix("(INSTANCE") {
            current = Some(name.trim_end_matches(')').trim().to_string());
        }
        if line.starts_with(head) && (instance.is_none() || current.as_deref() == instance) {
            found.push(line.to_string());
        }
    }
    let [line] = found.as_slice() else { panic!("{} lines start with {head}", found.len()) };
    let typ: Vec<f64> = line.split('(').skip(2).map(|triple| triple.trim().trim_end_matches(')').split(':').nth(1).unwrap().parse().unwrap()).collect();
    let [rise, fall] = typ.as_slice() else { panic!("'{line}' holds no rise and fall") };
    (*rise, *fall)
}

fn arrival_ps(found: &[PinArrival], pin: &str) -> f64 {
    found.iter().find(|arrival| arrival.pin == pin).unwrap_or_else(|| panic!("no {pin}")).arrival * 1e12
}

#[test]
fn with_our_sdf_the_arrival_is_the_sum_of_the_sdf_values() {
    let build = tempfile::tempdir().unwrap();
    let files = bus2(build.path());
    let text = std::fs::read_to_string(&files.3).unwrap();
    let runs: Vec<PathRun> = [true, false].into_iter().map(|rising| path_run(&files, Delays::Sdf(files.3.clone()), rising)).collect();
    let found = run_paths(sta(), &runs).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(found.len(), 2);

    let port = sdf_entry(&text, "(INTERCONNECT in drv0/A", None);
    let driver = sdf_entry(&text, "(IOPATH A Y", Some("drv0"));
    let line = sdf_entry(&text, "(INTERCONNECT drv0/Y rcv0_0/A", None);
    for (run, arrivals) in runs.iter().zip(&found) {
        // An inverter: the output edge is the other one, and its port value is taken on the input's edge
        let pick = |(rise, fall): (f64, f64), rising: bool| if rising { rise } else { fall };
        let at_driver = pick(port, run.input_rising) + pick(driver, !run.input_rising);
        let at_receiver = at_driver + pick(line, !run.input_rising);
        for (pin, wanted) in [("drv0/Y", at_driver), ("rcv0_0/A", at_receiver)] {
            let got = arrival_ps(arrivals, pin);
            assert!((got - wanted).abs() <= 0.01, "{}: {pin} at {got} ps, the SDF adds up to {wanted} ps", run.title());
        }
        assert!(arrivals.iter().all(|arrival| arrival.rises != run.input_rising && arrival.slew > 0.0), "{arrivals:?}");
        assert!(run.log().is_file(), "{}", run.log().display());
    }
    // The two edges of INVx1 differ, so each run took its own
    assert!((arrival_ps(&found[0], "rcv0_0/A") - arrival_ps(&found[1], "rcv0_0/A")).abs() > 0.1, "{found:?}");
}

#[test]
fn dmp_ceff_elmore_gives_positive_arrivals() {
    let build = tempfile::tempdir().unwrap();
    let files = bus2(build.path());
    let runs: Vec<PathRun> = [true, false].into_iter().map(|rising| path_run(&files, Delays::Calculator("dmp_ceff_elmore".into()), rising)).collect();
    let found = run_paths(sta(), &runs).unwrap_or_else(|error| panic!("{error:#}"));
    for (run, arrivals) in runs.iter().zip(&found) {
        assert_eq!(arrivals.len(), 2);
        for arrival in arrivals {
            assert!(arrival.arrival > 0.0 && arrival.slew > 0.0, "{}: {arrival:?}", run.title());
        }
        assert!(arrival_ps(arrivals, "rcv0_0/A") >= arrival_ps(arrivals, "drv0/Y"), "{arrivals:?}");
    }
}

#[test]
fn a_missing_sdf_fails() {
    let build = tempfile::tempdir().unwrap();
    let files = bus2(build.path());
    let missing = files.0.join("nokit.sdf");
    let error = format!("{:#}", run_paths(sta(), &[path_run(&files, Delays::Sdf(missing), true)]).unwrap_err());
    assert!(error.contains("path bus2_rise (SDF") && error.contains("nokit.sdf is missing"), "{error}");
}

#[test]
fn a_calculator_that_opensta_has_not_fails() {
    let build = tempfile::tempdir().unwrap();
    let files = bus2(build.path());
    let run = path_run(&files, Delays::Calculator("nokit".into()), true);
    let error = format!("{:#}", run_paths(sta(), std::slice::from_ref(&run)).unwrap_err());
    assert!(error.contains("path bus2_rise (nokit)") && error.contains("exited with") && error.contains("nokit not found"), "{error}");
    assert!(std::fs::read_to_string(run.log()).unwrap().contains("nokit"));
}

#[test]
fn every_failing_run_is_reported_together() {
    let build = tempfile::tempdir().unwrap();
    let files = bus2(build.path());
    let good = path_run(&files, Delays::Calculator("dmp_ceff_elmore".into()), true);
    let wrong_edge = PathRun { name: "bus2_wrong_edge".into(), pins: vec![("rcv0_0/A".into(), true)], ..good.clone() };
    let no_netlist = PathRun { name: "bus2_no_netlist".into(), verilog: files.0.join("nokit.v"), ..good.clone() };
    let error = format!("{:#}", run_paths(sta(), &[good.clone(), wrong_edge, no_netlist, good]).unwrap_err());
    assert!(error.contains("3 of 4 path runs"), "{error}");
    assert!(error.contains("path bus2_wrong_edge (dmp_ceff_elmore)") && error.contains("is not a time"), "{error}");
    assert!(error.contains("path bus2_no_netlist (dmp_ceff_elmore)") && error.contains("nokit.v is missing"), "{error}");
    assert!(error.contains("shares its log"), "{error}");
}

#[test]
fn a_missing_sta_fails() {
    let build = tempfile::tempdir().unwrap();
    let files = bus2(build.path());
    let program = build.path().join("nokit");
    let error = format!("{:#}", run_paths(&program, &[path_run(&files, Delays::Calculator("arnoldi".into()), true)]).unwrap_err());
    assert!(error.contains("cannot run") && error.contains("nokit"), "{error}");
}

#[test]
fn no_run_fails() {
    let error = format!("{:#}", run_paths(sta(), &[]).unwrap_err());
    assert!(error.contains("no path run"), "{error}");
}
