//! The SDF of `rumble-couple delay --sdf` holds the calculator's figures, and a run that fails writes none.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use rumble_couple::dcalc::run::PORT_LOAD;
use rumble_couple::liberty::model::TimingLibrary;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn library_path() -> PathBuf {
    root().join("liberty/rumble_couple_tt.lib")
}

/// The bus folder of a case under `build`.
fn bus(case: &Path, build: &Path) -> PathBuf {
    let made = Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("bus").arg(case).arg("--build").arg(build).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    build.join("bus").join(case.file_stem().unwrap())
}

fn delay(folder: &Path, name: &str, nets: &Path, out: &Path, sdf_path: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_rumble-couple"))
        .arg("delay")
        .arg("--liberty")
        .arg(library_path())
        .arg("--verilog")
        .arg(folder.join(format!("{name}.v")))
        .arg("--spef")
        .arg(folder.join(format!("{name}.spef")))
        .arg("--nets")
        .arg(nets)
        .arg("--out")
        .arg(out)
        .arg("--sdf")
        .arg(sdf_path)
        .output()
        .unwrap()
}

/// Rows of delay.csv by column name.
fn csv_rows(path: &Path) -> Vec<Vec<(String, String)>> {
    let text = std::fs::read_to_string(path).unwrap();
    let mut lines = text.lines();
    let head: Vec<String> = lines.next().unwrap().split(',').map(str::to_string).collect();
    lines.map(|line| head.iter().cloned().zip(line.split(',').map(str::to_string)).collect()).collect()
}

fn field<'a>(row: &'a [(String, String)], name: &str) -> &'a str {
    &row.iter().find(|(key, _)| key == name).unwrap_or_else(|| panic!("no column {name}")).1
}

fn number(row: &[(String, String)], name: &str) -> f64 {
    field(row, name).parse().unwrap_or_else(|_| panic!("{name} '{}' is no number", field(row, name)))
}

/// The rise and fall typ values of the one SDF line that holds `key`.
fn line_values(text: &str, key: &str) -> (f64, f64) {
    let found: Vec<&str> = text.lines().filter(|line| line.contains(key)).collect();
    assert_eq!(found.len(), 1, "{key}: {found:?}");
    let values: Vec<f64> = found[0].split('(').filter_map(|part| part.split(')').next()?.split(':').nth(1)?.parse().ok()).collect();
    assert_eq!(values.len(), 2, "{}", found[0]);
    (values[0], values[1])
}

#[test]
fn the_sdf_holds_the_calculator_figures_and_is_the_same_each_run() {
    let build = tempfile::tempdir().unwrap();
    let folder = bus(&root().join("tests/cases/bus/bus5.toml"), build.path());
    let nets = folder.join("bus5.nets.toml");
    let (first, second) = (build.path().join("first.sdf"), build.path().join("second.sdf"));
    for path in [&first, &second] {
        let run = delay(&folder, "bus5", &nets, &build.path().join("delay"), path);
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    }
    let text = std::fs::read_to_string(&first).unwrap();
    assert_eq!(text, std::fs::read_to_string(&second).unwrap());
    for header in ["(SDFVERSION \"3.0\")", "(DESIGN \"bus5\")", "(DIVIDER /)", "(TIMESCALE 1ps)", "(PROGRAM \"rumble-couple\")"] {
        assert!(text.contains(header), "{header} is missing:\n{text}");
    }

    // Driver and line against delay.csv, which holds 3 decimals
    let library = TimingLibrary::read(&[library_path()]).unwrap();
    let rows = csv_rows(&build.path().join("delay/delay.csv"));
    assert_eq!(rows.len(), 10);
    for row in &rows {
        let rising = field(row, "edge") == "rise";
        let pick = |(rise, fall): (f64, f64)| if rising { rise } else { fall };
        let instance = field(row, "driver").split_whitespace().next().unwrap();
        let receiver = field(row, "receiver");
        let (receiver_instance, pin) = receiver.split_once(':').unwrap();
        let block = text.split("(CELL").find(|block| block.contains(&format!("(INSTANCE {instance})"))).unwrap();
        let cell = pick(line_values(block, "(IOPATH A Y"));
        let wire = pick(line_values(&text, &format!("(INTERCONNECT {instance}/Y {receiver_instance}/{pin} ")));
        assert!((cell - number(row, "cell_delay_ps")).abs() < 6e-4, "{receiver}: IOPATH {cell} against {}", number(row, "cell_delay_ps"));
        assert!((wire - number(row, "wire_delay_ps")).abs() < 6e-4, "{receiver}: INTERCONNECT {wire} against {}", number(row, "wire_delay_ps"));

        // The receiver, an inverter: its output edge is the other one, read at this edge's ramp and the port load
        let block = text.split("(CELL").find(|block| block.contains(&format!("(INSTANCE {receiver_instance})"))).unwrap();
        let (rise, fall) = line_values(block, "(IOPATH A Y");
        let written = if rising { fall } else { rise };
        let arc = library.arc("INVx1_ASAP7_75t_R", "A", "Y", None).unwrap();
        let wanted = arc.delay(!rising, number(row, "ramp_slew_ps") * 1e-12, PORT_LOAD).unwrap() * 1e12;
        assert!((written - wanted).abs() < 2e-3, "{receiver}: IOPATH {written} against the table's {wanted}");
    }
}

#[test]
fn an_arc_missing_from_the_liberty_writes_no_sdf() {
    let build = tempfile::tempdir().unwrap();
    let folder = bus(&root().join("tests/cases/sdf/mixed8.toml"), build.path());
    let text = std::fs::read_to_string(folder.join("mixed8.nets.toml")).unwrap();
    assert_eq!(text.matches("when = \"A\"\n").count(), 1);
    let nets = build.path().join("missing.nets.toml");
    std::fs::write(&nets, text.replacen("when = \"A\"\n", "when = \"!A\"\n", 1)).unwrap();

    let (out, sdf_path) = (build.path().join("delay"), build.path().join("mixed8.sdf"));
    let run = delay(&folder, "mixed8", &nets, &out, &sdf_path);
    let error = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(error.contains("NAND2xp5_ASAP7_75t_L: no timing group from B to Y has when \"!A\""), "{error}");
    assert!(!sdf_path.exists() && !out.exists());
}

#[test]
fn a_receiver_ramp_outside_its_table_names_the_pin_and_writes_nothing() {
    let build = tempfile::tempdir().unwrap();
    let folder = bus(&root().join("tests/cases/sdf/slow2.toml"), build.path());
    let (out, sdf_path) = (build.path().join("delay"), build.path().join("slow2.sdf"));
    let run = delay(&folder, "slow2", &folder.join("slow2.nets.toml"), &out, &sdf_path);
    let error = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(error.contains("rcv0_0:A") && error.contains("slew of") && error.contains("outside") && error.contains("to 2560.0000 ps"), "{error}");
    assert!(!sdf_path.exists() && !out.exists());
}
