//! What the integration tests share: the kit, a one-worker pool in a folder of the test's own, the cache
//! entries under a folder, and the inputs under tests/cases/. Nothing here skips: a kit or an ngspice that is
//! not there makes the test fail.

#![allow(dead_code)]

use std::path::{Path, PathBuf};

use rumble_couple::kit::Kit;
use rumble_couple::spice::{Deck, Pool, PoolConfig};

pub mod sta;

/// The kit under $PDK_ROOT and $FLOW_HOME; a test that needs it fails where it is not set.
pub fn kit() -> Kit {
    Kit::from_env().expect("the kit under $PDK_ROOT and $FLOW_HOME")
}

/// The kit's compiled BSIM-CMG model.
pub fn kit_osdi() -> PathBuf {
    kit().osdi_file().expect("the kit's osdi file").to_path_buf()
}

/// A folder under tests/cases/.
pub fn cases(folder: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(folder)
}

/// One worker, ngspice from PATH, no launcher, no progress line. Pool::new runs `ngspice -v`, so this panics
/// (the test fails) where ngspice is missing.
pub fn config(build: &Path, osdi: &Path) -> PoolConfig {
    PoolConfig { build: build.to_path_buf(), jobs: 1, launcher: vec![], osdi: osdi.to_path_buf(), ngspice: "ngspice".into(), progress: false }
}

pub fn pool(build: &Path, osdi: &Path) -> Pool {
    Pool::new(config(build, osdi)).unwrap_or_else(|error| panic!("a pool in {}: {error:#}", build.display()))
}

/// Every `*.json` under a folder, at any depth; none where the folder does not exist.
pub fn json_files(folder: &Path) -> Vec<PathBuf> {
    let mut found = vec![];
    let mut open = vec![folder.to_path_buf()];
    while let Some(at) = open.pop() {
        let Ok(entries) = std::fs::read_dir(&at) else { continue };
        for entry in entries {
            let path = entry.expect("a folder entry").path();
            if path.is_dir() {
                open.push(path);
            } else if path.extension().is_some_and(|ext| ext == "json") {
                found.push(path);
            }
        }
    }
    found.sort();
    found
}

/// A deck from its text, with the `.meas` names it must bring back.
pub fn deck(name: &str, text: &str, measures: &[&str]) -> Deck {
    Deck { name: name.into(), text: text.into(), measures: measures.iter().map(|name| name.to_string()).collect() }
}

/// A 50 ps rail-to-rail ramp into 1 kΩ and 10 fF: no kit device, so each run takes a few milliseconds; the
/// worker's .spiceinit still loads the kit's osdi.
pub const RC_DECK: &str = "* rumble-couple test: a ramp into an rc
vin a 0 pwl(0 0 10p 0 60p 0.7)
r1 a b 1k
c1 b 0 10f
.tran 0.5p 200p
.meas tran t_b when v(b)=0.35 rise=1
.meas tran v_end find v(b) at=199p
.end
";

/// A bus case of tests/cases/bus/ written by `rumble-couple bus` into `folder`, as the calculator's inputs with
/// the committed Liberty.
pub fn bus_inputs(folder: &Path, name: &str) -> rumble_couple::dcalc::run::Inputs {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let case = root.join(format!("tests/cases/bus/{name}.toml"));
    let made = std::process::Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("bus").arg(&case).arg("--build").arg(folder).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    let written = folder.join("bus").join(name);
    rumble_couple::dcalc::run::Inputs {
        libraries: vec![root.join("liberty/rumble_couple_tt.lib")],
        verilog: written.join(format!("{name}.v")),
        spef: written.join(format!("{name}.spef")),
        nets: written.join(format!("{name}.nets.toml")),
    }
}

/// Runs a deck of the test's own with `ngspice -b` in a fresh folder with its own `.spiceinit`, and returns
/// what ngspice printed. A failed run, or an error line in its output, fails the test.
pub fn ngspice_batch(kit: &Kit, deck: &str) -> String {
    let folder = tempfile::tempdir().expect("a tempdir run folder");
    let osdi = kit.osdi_file().expect("the kit's osdi");
    std::fs::write(folder.path().join(".spiceinit"), format!("set num_threads=1\nset ng_nomodcheck\nosdi {}\n", osdi.display())).unwrap();
    std::fs::write(folder.path().join("deck.sp"), deck).unwrap();
    let output = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .env("SPICE_USERINIT_DIR", folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("cannot start ngspice: it must be on PATH");
    let log = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "ngspice failed:\n{deck}\n{log}");
    for fatal in ["error", "failed", "timestep too small", "aborted"] {
        assert!(!log.to_ascii_lowercase().contains(fatal), "ngspice printed '{fatal}':\n{deck}\n{log}");
    }
    log
}

/// The number ngspice printed as `name = value`.
pub fn printed(log: &str, name: &str) -> f64 {
    log.lines()
        .find_map(|line| {
            let (left, right) = line.split_once('=')?;
            left.trim().eq_ignore_ascii_case(name).then(|| right.split_whitespace().next()?.parse::<f64>().ok())?
        })
        .unwrap_or_else(|| panic!("no number for {name} in ngspice's output:\n{log}"))
}

/// The fitted M2 and M3 of the kit's wiring.
pub fn layers() -> Vec<rumble_couple::wire::FittedLayer> {
    let wiring = rumble_couple::wire::Wiring::from_env().expect("the kit's wiring under $PDK_ROOT and $FLOW_HOME");
    ["M2", "M3"].iter().map(|name| rumble_couple::wire::fit_layer(&wiring, name).unwrap()).collect()
}

/// Every cell of the catalogue prepared at tt in `folder`.
pub fn prepared(folder: &Path) -> rumble_couple::characterise::Prepared {
    let cells: Vec<_> = rumble_couple::kit::catalogue::CELLS.iter().collect();
    rumble_couple::characterise::prepare(&kit(), folder, rumble_couple::kit::Corner::Tt, &cells).unwrap()
}

/// A bus of tests/cases/bus/.
pub fn bus_case(name: &str) -> rumble_couple::bus::Case {
    rumble_couple::bus::Case::read(&cases("bus").join(format!("{name}.toml"))).unwrap()
}

/// A Liberty's `text` with the groups opening with one of `groups` taken out of `cell`'s timing group from `related`.
pub fn liberty_without(text: &str, cell: &str, related: &str, groups: &[&str]) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|line| line.trim() == format!("cell ({cell}) {{")).expect("the cell");
    let arc = start + lines[start..].iter().position(|line| line.trim() == format!("related_pin : \"{related}\";")).expect("the arc");
    let next = lines[arc + 1..].iter().position(|line| line.trim().starts_with("related_pin")).map_or(lines.len(), |k| arc + 1 + k);
    let mut kept = lines[..arc].to_vec();
    let mut depth = 0;
    let mut dropped = vec![];
    for (k, line) in lines.iter().enumerate().skip(arc) {
        let trimmed = line.trim();
        if depth == 0 && k < next && let Some(group) = groups.iter().find(|group| trimmed.starts_with(**group)) {
            depth = line.matches('{').count() - line.matches('}').count();
            dropped.push(*group);
            continue;
        }
        if depth > 0 {
            depth += line.matches('{').count();
            depth -= line.matches('}').count();
            continue;
        }
        kept.push(line);
    }
    for group in groups {
        assert!(dropped.contains(group) || group.starts_with("ccsn_last"), "{cell} from {related} holds no {group}");
    }
    kept.join("\n") + "\n"
}

/// The built binary's `command` run in `folder` on a design's Verilog, SPEF and nets file, with `extra` flags.
pub fn run_on(command: &str, folder: &Path, inputs: &rumble_couple::dcalc::run::Inputs, extra: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_rumble-couple"))
        .current_dir(folder)
        .arg(command)
        .arg("--verilog")
        .arg(&inputs.verilog)
        .arg("--spef")
        .arg(&inputs.spef)
        .arg("--nets")
        .arg(&inputs.nets)
        .args(extra)
        .output()
        .unwrap()
}
