//! Ceff on hand-made tables, and the calculator's refusals of bad input.

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Result, bail};
use rumble_couple::dcalc::{self, ArcTables, Thresholds};
use rumble_couple::dcalc::run::{self, Inputs};
use rumble_couple::net::Pi;

/// A driver whose delay and 10–90 slew grow linearly with load, as an RC behind a fixed ramp does.
struct Linear;

impl ArcTables for Linear {
    fn at(&self, load: f64) -> Result<(f64, f64)> {
        if !(1e-16..=1e-13).contains(&load) {
            bail!("load {load:e} off the table");
        }
        Ok((8e-12 + 2000.0 * load * 2f64.ln(), 6e-12 + 2000.0 * load * 9f64.ln()))
    }

    fn loads(&self) -> (f64, f64) {
        (1e-16, 1e-13)
    }
}

const TH: Thresholds = Thresholds { output: 0.5, input: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };

#[test]
fn ceff_of_a_lumped_load_is_the_load() {
    let found = dcalc::ceff(&Pi { near: 12e-15, resistance: 0.0, far: 0.0 }, &Linear, &TH, dcalc::CEFF_LIMIT, "lumped").unwrap();
    assert_eq!(found.ceff, 12e-15);
    assert_eq!(found.iterations, 0);
    assert!((found.driver.rd - 2000.0).abs() < 1e-6 * 2000.0, "{}", found.driver.rd);
}

#[test]
fn ceff_of_a_pi_lies_between_its_near_and_total_and_falls_as_r_grows() {
    let (near, far) = (3e-15, 15e-15);
    let mut last = f64::INFINITY;
    for resistance in [100.0, 1000.0, 5000.0, 20000.0] {
        let found = dcalc::ceff(&Pi { near, resistance, far }, &Linear, &TH, dcalc::CEFF_LIMIT, "pi").unwrap();
        assert!(found.ceff > near && found.ceff < near + far, "R {resistance}: {:e}", found.ceff);
        assert!(found.ceff < last, "R {resistance}: {:e} after {last:e}", found.ceff);
        last = found.ceff;
    }
    // Shielding by 100 Ω behind a 2 kΩ driver is slight; 20 kΩ hides most of the far end
    let light = dcalc::ceff(&Pi { near, resistance: 100.0, far }, &Linear, &TH, dcalc::CEFF_LIMIT, "pi").unwrap().ceff;
    assert!(light > 0.95 * (near + far), "{light:e}");
    assert!(last < 0.5 * (near + far), "{last:e}");
}

#[test]
fn a_ceff_that_needs_more_iterations_than_allowed_fails_naming_the_net() {
    let pi = Pi { near: 3e-15, resistance: 5000.0, far: 15e-15 };
    let settled = dcalc::ceff(&pi, &Linear, &TH, dcalc::CEFF_LIMIT, "line9").unwrap();
    assert!(settled.iterations > 2, "{}", settled.iterations);
    let error = dcalc::ceff(&pi, &Linear, &TH, settled.iterations - 1, "line9").unwrap_err().to_string();
    assert!(error.contains("line9") && error.contains("did not settle"), "{error}");
}

fn bus2(folder: &Path) -> Inputs {
    common::bus_inputs(folder, "bus2")
}

fn edited(path: &Path, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{from} is not in {}", path.display());
    let copy = path.with_extension(format!("edited.{}", path.extension().unwrap().to_str().unwrap()));
    std::fs::write(&copy, text.replacen(from, to, 1)).unwrap();
    copy
}

#[test]
fn bad_inputs_fail_naming_the_file_and_line_or_the_arc() {
    let folder = tempfile::tempdir().unwrap();
    let inputs = bus2(folder.path());
    run::calculate(&inputs, false).unwrap();

    // A net missing from the SPEF
    let spef = edited(&inputs.spef, "*D_NET *2", "*D_NET *1");
    let error = format!("{:#}", run::calculate(&Inputs { spef: spef.clone(), ..bus2(folder.path()) }, false).unwrap_err());
    assert!(error.contains(&spef.display().to_string()), "{error}");

    // A garbled nets file
    let nets = edited(&inputs.nets, "slew_ps = 20.0", "slew_ps = twenty");
    let error = format!("{:#}", run::calculate(&Inputs { nets: nets.clone(), ..bus2(folder.path()) }, false).unwrap_err());
    assert!(error.contains(&format!("{}:16", nets.display())), "{error}");

    // An arc the Liberty does not hold
    let nets = edited(&inputs.nets, "from = \"A\"", "from = \"B\"");
    let error = format!("{:#}", run::calculate(&Inputs { nets, ..bus2(folder.path()) }, false).unwrap_err());
    assert!(error.contains("INVx1_ASAP7_75t_R") && error.contains("B"), "{error}");

    // An instance the netlist does not hold
    let verilog = edited(&inputs.verilog, "rcv0_0 (", "rcv9_0 (");
    let error = format!("{:#}", run::calculate(&Inputs { verilog: verilog.clone(), ..bus2(folder.path()) }, false).unwrap_err());
    assert!(error.contains(&verilog.display().to_string()) && error.contains("rcv0_0"), "{error}");
}

#[test]
fn the_shipped_liberty_is_read_as_it_is_and_named_in_the_report() {
    let folder = tempfile::tempdir().unwrap();
    let case = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bus/bus2.toml")).unwrap();
    let case_path = folder.path().join("bus2.toml");
    std::fs::write(&case_path, case.replace("BUFx8_ASAP7_75t_R", "INVx1_ASAP7_75t_R")).unwrap();
    let made = Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("bus").arg(&case_path).arg("--build").arg(folder.path()).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    let written = folder.path().join("bus/bus2");
    let flow = std::env::var("FLOW_HOME").expect("$FLOW_HOME for the shipped Liberty");
    let shipped = Path::new(&flow).join("platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
    let own = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/rumble_couple_tt.lib");
    let inputs = |library: &Path| Inputs {
        libraries: vec![library.to_path_buf()],
        verilog: written.join("bus2.v"),
        spef: written.join("bus2.spef"),
        nets: written.join("bus2.nets.toml"),
    };

    let calculated = run::calculate_all(&inputs(&shipped), false).unwrap();
    let shipped_results = calculated.results.clone();
    let text = run::table(&calculated.library, &calculated.nets, &inputs(&shipped), &shipped_results).unwrap();
    assert!(text.contains("not only the project's own") && text.contains("asap7sc7p5t_INVBUF_RVT_TT"), "{text}");
    assert!(text.contains("INVx1_ASAP7_75t_R from ") && text.contains("driver"), "{text}");
    let (_, own_results) = run::calculate(&inputs(&own), false).unwrap();

    // The two libraries differ by the spread of the reference check, a few per cent, never a factor
    for (shipped, own) in shipped_results.iter().zip(&own_results) {
        let (a, b) = (shipped.stage.pins[0].stage_delay, own.stage.pins[0].stage_delay);
        assert!((a - b).abs() < 0.15 * b, "{} {}: shipped {a:e} own {b:e}", shipped.net, shipped.rising);
    }
}

#[test]
fn a_pi_whose_total_is_past_the_table_settles_inside_it() {
    // 250 fF in all against a table that ends at 100 fF: the far end hides behind 20 kΩ
    let pi = Pi { near: 10e-15, resistance: 20000.0, far: 240e-15 };
    let found = dcalc::ceff(&pi, &Linear, &TH, dcalc::CEFF_LIMIT, "long").unwrap();
    assert!(found.ceff > 10e-15 && found.ceff < 100e-15, "{:e}", found.ceff);

    // A π that stays past the table fails, naming the net
    let heavy = Pi { near: 120e-15, resistance: 100.0, far: 100e-15 };
    let error = format!("{:#}", dcalc::ceff(&heavy, &Linear, &TH, dcalc::CEFF_LIMIT, "heavy").unwrap_err());
    assert!(error.contains("heavy") && error.contains("off the table"), "{error}");
}
