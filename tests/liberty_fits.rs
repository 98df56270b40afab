//! The CCS noise fits kept beside a Liberty file.

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use rumble_couple::ccsn::{Caps, Model};
use rumble_couple::liberty::fits::{self, BUILD, Entries};
use rumble_couple::liberty::model::TimingLibrary;

const ARCS: [(&str, &str); 2] = [("INVx1_ASAP7_75t_R", "A"), ("BUFx8_ASAP7_75t_R", "A")];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A copy of the project's Liberty in a folder of the test's own.
fn copied(folder: &Path) -> PathBuf {
    let path = folder.join("rumble_couple_tt.lib");
    std::fs::copy(root().join("liberty/rumble_couple_tt.lib"), &path).unwrap();
    path
}

fn bits(caps: [Caps; 2]) -> Vec<u64> {
    caps.iter().flat_map(|caps| [caps.internal, caps.feedback, caps.output, caps.output_change]).map(f64::to_bits).collect()
}

/// The figures of each arc of ARCS as `ccsn_caps` gives them, from a library read afresh.
fn read_caps(liberty: &Path) -> Vec<Vec<u64>> {
    let library = TimingLibrary::read(&[liberty.to_path_buf()]).unwrap();
    ARCS.iter()
        .map(|(cell, from)| {
            let arc = library.arc(cell, from, "Y", None).unwrap();
            bits(arc.ccsn_caps(library.header(cell).unwrap()).unwrap())
        })
        .collect()
}

/// The same figures fitted in the process, past any fit file.
fn fitted_here(liberty: &Path) -> Vec<Vec<u64>> {
    let library = TimingLibrary::read(&[liberty.to_path_buf()]).unwrap();
    ARCS.iter()
        .map(|(cell, from)| {
            let arc = library.arc(cell, from, "Y", None).unwrap();
            let header = library.header(cell).unwrap();
            let ccsn = arc.ccsn.as_ref().unwrap();
            let name = format!("{arc}");
            let model = Model::of(ccsn, &name).unwrap();
            bits(model.fit(ccsn, &header.ramp_shape().unwrap(), header.nominal_voltage, &name).unwrap())
        })
        .collect()
}

fn liberty_hash(liberty: &Path) -> String {
    blake3::hash(&std::fs::read(liberty).unwrap()).to_hex().to_string()
}

/// Every entry of a whole fit file, with each capacitance doubled.
fn doubled(entries: &Entries) -> Entries {
    let double = |caps: Caps| Caps { internal: 2.0 * caps.internal, feedback: 2.0 * caps.feedback, output: 2.0 * caps.output, output_change: 2.0 * caps.output_change };
    entries.iter().map(|(key, caps)| (key.clone(), [double(caps[0]), double(caps[1])])).collect()
}

#[test]
fn a_fit_read_back_from_its_file_is_the_fit_in_the_process_bit_for_bit() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let fit_path = fits::path_beside(&liberty);
    assert_eq!(fit_path.file_name().unwrap(), "rumble_couple_tt.lib.fit");

    let expected = fitted_here(&liberty);
    assert!(!fit_path.exists(), "nothing is written before a fit is asked for");
    assert_eq!(read_caps(&liberty), expected);
    let entries = fits::read(&fit_path, &liberty_hash(&liberty)).expect("a whole fit file after the first run");
    assert_eq!(entries.len(), ARCS.len());
    assert_eq!(read_caps(&liberty), expected);
}

#[test]
fn a_fit_file_of_this_text_and_build_is_what_is_read() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let fit_path = fits::path_beside(&liberty);
    let expected = read_caps(&liberty);
    let hash = liberty_hash(&liberty);

    // Doubled figures under the right hashes come back, so the file is what served the second read
    let entries = fits::read(&fit_path, &hash).unwrap();
    std::fs::write(&fit_path, fits::text(&hash, BUILD, &doubled(&entries))).unwrap();
    let served = read_caps(&liberty);
    for (served, expected) in served.iter().zip(&expected) {
        let doubled: Vec<u64> = expected.iter().map(|bits| (2.0 * f64::from_bits(*bits)).to_bits()).collect();
        assert_eq!(*served, doubled);
    }
}

#[test]
fn a_stale_fit_file_is_never_read_and_the_arcs_are_fitted_again() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let fit_path = fits::path_beside(&liberty);
    read_caps(&liberty);
    let old_hash = liberty_hash(&liberty);
    let entries = fits::read(&fit_path, &old_hash).unwrap();

    // The Liberty's text changes after its last line, so every group keeps its line
    let mut text = std::fs::read_to_string(&liberty).unwrap();
    text.push_str("/* edited */\n");
    std::fs::write(&liberty, text).unwrap();
    let new_hash = liberty_hash(&liberty);
    let expected = fitted_here(&liberty);

    // Doubled figures under the old text's hash, then under another build's
    for (liberty_key, build) in [(old_hash.as_str(), BUILD), (new_hash.as_str(), "0123456789abcdef")] {
        std::fs::write(&fit_path, fits::text(liberty_key, build, &doubled(&entries))).unwrap();
        assert_eq!(read_caps(&liberty), expected, "a fit file of {liberty_key} and build {build} was read");
        let rewritten = fits::read(&fit_path, &new_hash).expect("the file is written again for the new text");
        assert_eq!(rewritten.len(), ARCS.len());
    }
}

#[test]
fn a_garbled_fit_file_falls_back_to_the_fit_with_the_figures_unchanged() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let fit_path = fits::path_beside(&liberty);
    let expected = fitted_here(&liberty);
    read_caps(&liberty);
    let whole = std::fs::read_to_string(&fit_path).unwrap();

    // One figure's last hex digit changed, the file cut in half, its check line lost, empty, and not text
    let figure = whole.find("arc ").unwrap() + whole[whole.find("arc ").unwrap()..].find('\n').unwrap() - 1;
    let mut one_digit = whole.clone().into_bytes();
    one_digit[figure] = if one_digit[figure] == b'0' { b'1' } else { b'0' };
    let without_check = whole[..whole.rfind("check ").unwrap()].to_string();
    let garbled: [(&str, Vec<u8>); 5] = [
        ("one digit changed", one_digit),
        ("cut in half", whole.as_bytes()[..whole.len() / 2].to_vec()),
        ("no check line", without_check.into_bytes()),
        ("empty", vec![]),
        ("not text", vec![0xff, 0xfe, 0x00, 0x41]),
    ];
    for (what, bytes) in garbled {
        std::fs::write(&fit_path, &bytes).unwrap();
        assert_eq!(fits::read(&fit_path, &liberty_hash(&liberty)), None, "{what}");
        assert_eq!(read_caps(&liberty), expected, "{what}");
        assert_eq!(std::fs::read_to_string(&fit_path).unwrap(), whole, "{what}: written whole again");
    }
}

#[test]
fn a_folder_that_cannot_be_written_still_runs_with_the_fit_in_the_process() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let expected = fitted_here(&liberty);

    // A folder in the fit file's place stops every write even for root, whom a read-only folder does not stop
    let fit_path = fits::path_beside(&liberty);
    std::fs::create_dir(&fit_path).unwrap();
    std::fs::write(fit_path.join("inside"), "").unwrap();
    let permissions = |mode| {
        use std::os::unix::fs::PermissionsExt;
        std::fs::set_permissions(folder.path(), std::fs::Permissions::from_mode(mode)).unwrap();
    };
    permissions(0o555);
    let found = read_caps(&liberty);
    let second = read_caps(&liberty);
    permissions(0o755);

    assert_eq!(found, expected);
    assert_eq!(second, expected);
    let mut left: Vec<String> = std::fs::read_dir(folder.path()).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    left.sort();
    assert_eq!(left, ["rumble_couple_tt.lib", "rumble_couple_tt.lib.fit"], "no temporary is left behind");
    assert!(fit_path.is_dir());
}

#[test]
fn threads_fitting_other_arcs_at_once_leave_a_whole_fit_file() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let expected = fitted_here(&liberty);
    let hash = liberty_hash(&liberty);

    for round in 0..3 {
        let _ = std::fs::remove_file(fits::path_beside(&liberty));
        let found: Vec<Vec<Vec<u64>>> = std::thread::scope(|scope| {
            let runs: Vec<_> = (0..4).map(|_| scope.spawn(|| read_caps(&liberty))).collect();
            runs.into_iter().map(|run| run.join().unwrap()).collect()
        });
        for caps in found {
            assert_eq!(caps, expected, "round {round}");
        }
        let entries = fits::read(&fits::path_beside(&liberty), &hash).unwrap_or_else(|| panic!("round {round}: the fit file is garbled"));
        let kept: Vec<Vec<u64>> = entries.values().map(|caps| bits(*caps)).collect();
        assert!(kept.iter().all(|caps| expected.contains(caps)), "round {round}");
    }
}

#[test]
fn two_processes_at_once_leave_a_whole_fit_file_and_the_same_delays() {
    let folder = tempfile::tempdir().unwrap();
    let liberty = copied(folder.path());
    let hash = liberty_hash(&liberty);
    let build = folder.path().join("build");
    let binary = env!("CARGO_BIN_EXE_rumble-couple");
    let cases = ["bus8", "bus5_mixed"];
    for case in cases {
        let output = Command::new(binary).arg("bus").arg(root().join(format!("tests/cases/bus/{case}.toml"))).arg("--build").arg(&build).output().unwrap();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    }
    let start = |case: &str, out: &Path| {
        let inputs = build.join("bus").join(case);
        Command::new(binary)
            .arg("delay")
            .arg("--liberty")
            .arg(&liberty)
            .arg("--verilog")
            .arg(inputs.join(format!("{case}.v")))
            .arg("--spef")
            .arg(inputs.join(format!("{case}.spef")))
            .arg("--nets")
            .arg(inputs.join(format!("{case}.nets.toml")))
            .arg("--out")
            .arg(out)
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .unwrap()
    };

    // Rounds from no fit file, the two cases' processes at once, then one with the file whole
    let mut delays: Vec<Vec<String>> = vec![vec![]; cases.len()];
    for round in 0..4 {
        if round < 3 {
            let _ = std::fs::remove_file(fits::path_beside(&liberty));
        }
        let outs: Vec<PathBuf> = cases.iter().map(|case| folder.path().join(format!("out/{round}/{case}"))).collect();
        let children: Vec<_> = cases.iter().zip(&outs).map(|(case, out)| start(case, out)).collect();
        for child in children {
            let output = child.wait_with_output().unwrap();
            assert!(output.status.success(), "round {round}: {}", String::from_utf8_lossy(&output.stderr));
        }
        assert!(fits::read(&fits::path_beside(&liberty), &hash).is_some(), "round {round}: the fit file is garbled");
        for (slot, out) in outs.iter().enumerate() {
            delays[slot].push(std::fs::read_to_string(out.join("delay.csv")).unwrap());
        }
    }
    for (case, runs) in cases.iter().zip(&delays) {
        assert!(runs.iter().all(|run| run == &runs[0]), "{case}: delay.csv differs between rounds");
    }
}
