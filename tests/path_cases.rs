//! The committed path cases, the limits of the case file, and what `rumble-couple path` writes.

mod common;

use std::path::{Path, PathBuf};

use rumble_couple::bus::{LineModel, NetsFile};
use rumble_couple::dcalc::run::pin_caps;
use rumble_couple::kit::catalogue;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::net::RcNetwork;
use rumble_couple::path::generate::{self, BEHIND_A_LINE, RESISTIVE_LENGTH};
use rumble_couple::path::{self, Case, line_rc, write};
use rumble_couple::prove::stage::arc_plans;
use rumble_couple::spef::{self, Units};
use rumble_couple::verilog::Netlist;
use rumble_couple::wire::{FittedLayer, Wiring, fit_layer};

const SMALL: &str = r#"name = "small"
slew = 20.0

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M2"
length = 10.0
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M3"
length = 40.0
model = "lumped-rc"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M2"
length = 60.0
model = "distributed"
sections = 4
taps = [0.5, 1.0]
"#;

/// The third stage's block, to add stages with.
const BLOCK: &str = "\n[[stage]]\ncell = \"INVx1_ASAP7_75t_R\"\npin = \"A\"\nlayer = \"M2\"\nlength = 20.0\nmodel = \"lumped-c\"\nsections = 1\n";

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn folder() -> PathBuf {
    common::cases("path")
}

fn case_files() -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder())
        .expect("tests/cases/path/")
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .collect();
    files.sort();
    files
}

fn committed() -> Vec<Case> {
    case_files().iter().map(|path| Case::read(path).unwrap_or_else(|error| panic!("{error:#}"))).collect()
}

fn layers() -> [FittedLayer; 2] {
    let wiring = Wiring::from_env().expect("the kit's wiring under $PDK_ROOT and $FLOW_HOME");
    [fit_layer(&wiring, "M2").unwrap(), fit_layer(&wiring, "M3").unwrap()]
}

fn close(found: f64, wanted: f64, tolerance: f64) -> bool {
    (found - wanted).abs() <= tolerance * wanted.abs()
}

#[test]
fn the_committed_cases_are_what_the_generator_draws() {
    let drawn = generate::generate(generate::COUNT, generate::SEED).unwrap();
    let names: Vec<String> = case_files().iter().map(|path| path.file_stem().unwrap().to_string_lossy().into_owned()).collect();
    let wanted: Vec<String> = (1..=generate::COUNT).map(|number| format!("path{number:02}")).collect();
    assert_eq!(names, wanted);
    for case in &drawn {
        let path = folder().join(format!("{}.toml", case.name));
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(text, generate::case_text(case).unwrap(), "{}", path.display());
        assert_eq!(Case::read(&path).unwrap(), *case, "{}", path.display());
    }
}

#[test]
fn the_committed_cases_cover_every_arc_and_line() {
    let cases = committed();
    assert_eq!(cases.len(), generate::COUNT);
    let stages: Vec<&path::Stage> = cases.iter().flat_map(|case| &case.stages).collect();

    for plan in arc_plans().unwrap() {
        let cell = catalogue::CELLS[plan.cell].name;
        let when = plan.when.as_ref().map(|(when, _)| when.as_str());
        let count = stages.iter().filter(|stage| stage.cell == cell && stage.pin == plan.pin && stage.when.as_deref() == when).count();
        assert!(count >= 2, "{cell} {} {when:?}: {count}", plan.pin);
    }
    for cell in catalogue::CELLS {
        assert!(stages.iter().filter(|stage| stage.cell == cell.name).count() >= 2, "{}", cell.name);
    }

    // Design review R22: each reviewed pin behind lumped-rc or distributed line of 50 µm or more, in two paths
    for (cell, pin, when) in BEHIND_A_LINE {
        let paths = cases
            .iter()
            .filter(|case| {
                case.stages.windows(2).any(|pair| {
                    let (line, stage) = (&pair[0], &pair[1]);
                    stage.cell == cell
                        && stage.pin == pin
                        && stage.when.as_deref() == when
                        && line.model != LineModel::LumpedC
                        && line.length >= RESISTIVE_LENGTH
                })
            })
            .count();
        assert!(paths >= 2, "{cell} {pin} {when:?}: {paths} paths");
    }

    for model in [LineModel::LumpedC, LineModel::LumpedRc, LineModel::Distributed] {
        assert!(stages.iter().any(|stage| stage.model == model), "{model:?}");
    }
    for layer in ["M2", "M3"] {
        assert!(stages.iter().any(|stage| stage.layer == layer), "{layer}");
    }
    let tapped: Vec<&&path::Stage> = stages.iter().filter(|stage| !stage.taps.is_empty()).collect();
    assert!(tapped.len() >= 20, "{} tapped lines", tapped.len());
    assert!(tapped.iter().all(|stage| stage.model == LineModel::Distributed && stage.taps == [0.5] && stage.sections.is_multiple_of(2)));
    for count in path::FEWEST..=path::MOST {
        assert!(cases.iter().any(|case| case.stages.len() == count), "no path of {count} stages");
    }
    assert!(cases.iter().all(|case| (path::FEWEST..=path::MOST).contains(&case.stages.len())));
    assert!(stages.iter().all(|stage| (path::SHORTEST..=path::LONGEST).contains(&stage.length)));
    assert!(cases.iter().all(|case| (generate::FASTEST_SLEW..=generate::SLOWEST_SLEW).contains(&case.slew)));
}

fn error_of(text: &str) -> String {
    format!("{:#}", Case::parse(text, Path::new("small.toml")).unwrap_err())
}

#[test]
fn a_case_just_inside_each_limit_reads() {
    for text in [
        SMALL.to_string(),
        SMALL.to_string() + BLOCK + BLOCK,
        SMALL.replacen("length = 10.0", "length = 5.0", 1),
        SMALL.replacen("length = 10.0", "length = 200.0", 1),
    ] {
        Case::parse(&text, Path::new("small.toml")).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    }
}

#[test]
fn a_case_just_past_each_limit_fails_naming_the_file_and_line() {
    let two = SMALL.split("\n[[stage]]").take(3).collect::<Vec<_>>().join("\n[[stage]]");
    let cases = [
        (two, "small.toml", "this one 2"),
        (SMALL.to_string() + BLOCK + BLOCK + BLOCK, "small.toml", "this one 6"),
        (SMALL.replacen("length = 10.0", "length = 4.9", 1), "small.toml:4 (stage 1)", "4.9 µm is outside"),
        (SMALL.replacen("length = 10.0", "length = 200.1", 1), "small.toml:4 (stage 1)", "200.1 µm is outside"),
        (
            SMALL.replacen("sections = 1\n\n[[stage]]\ncell = \"XOR2", "sections = 1\ntaps = [1.0]\n\n[[stage]]\ncell = \"XOR2", 1),
            "small.toml:13 (stage 2)",
            "taps need a distributed line",
        ),
        (SMALL.replacen("taps = [0.5, 1.0]", "taps = [0.3]", 1), "small.toml:22 (stage 3): tap", "between section nodes"),
        (SMALL.replacen("cell = \"NAND2xp5_ASAP7_75t_L\"", "cell = \"nokit\"", 1), "small.toml:4 (stage 1)", "nokit is not one of"),
        (SMALL.replacen("pin = \"A\"\nwhen = \"B\"", "pin = \"C\"\nwhen = \"B\"", 1), "small.toml:4 (stage 1)", "no input C"),
        (SMALL.replacen("length = 40.0", "length = forty", 1), "small.toml:18", ""),
    ];
    for (text, place, why) in cases {
        let error = error_of(&text);
        assert!(error.starts_with(place) && error.contains(why), "{error}\n{text}");
    }
}

#[test]
fn the_files_of_a_small_case_check_by_hand() {
    let case = Case::parse(SMALL, Path::new("small.toml")).unwrap();
    let layers = layers();
    let written = write::write(&case, Path::new("small.toml"), &layers).unwrap();
    let rc: Vec<(f64, f64)> = case.stages.iter().map(|stage| line_rc(stage, &layers[usize::from(stage.layer == "M3")]).unwrap()).collect();

    // The netlist, with the side pins tied as each arc's `when` holds them
    let verilog = "// Written by rumble-couple path from small.toml.
module small (in, out, t3_1_y, t3_2_y);
  input in;
  output out;
  output t3_1_y;
  output t3_2_y;
  wire n1, n2, n3;
  NAND2xp5_ASAP7_75t_L s1 (.A(in), .B(1'b1), .Y(n1));
  AOI22xp5_ASAP7_75t_SL s2 (.A1(1'b0), .A2(1'b1), .B1(n1), .B2(1'b1), .Y(n2));
  XOR2xp5_ASAP7_75t_SL s3 (.A(n2), .B(1'b1), .Y(n3));
  INVx1_ASAP7_75t_R t3_1 (.A(n3), .Y(t3_1_y));
  INVx1_ASAP7_75t_R t3_2 (.A(n3), .Y(t3_2_y));
  INVx1_ASAP7_75t_R \\end  (.A(n3), .Y(out));
endmodule
";
    assert_eq!(written.verilog, verilog);
    let netlist = Netlist::parse(&written.verilog).unwrap();
    let instances: Vec<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
    assert_eq!(instances, ["s1", "s2", "s3", "t3_1", "t3_2", "end"]);
    assert_eq!(netlist.instance("end").unwrap().net("A"), Some("n3"));

    // The SPEF: each line's C in all, its R in series, pins on their section nodes
    let spef = &written.spef;
    assert_eq!(spef.design, "small");
    let names: Vec<&str> = spef.nets.iter().map(|net| net.name.as_str()).collect();
    assert_eq!(names, ["n1", "n2", "n3"]);
    for (net, (resistance, capacitance)) in spef.nets.iter().zip(&rc) {
        assert!(
            close(net.total, *capacitance, 1e-9) && close(net.total_ground(), *capacitance, 1e-9),
            "{}: {:e} F against {capacitance:e} F",
            net.name,
            net.total
        );
        assert_eq!(net.total_coupling(), 0.0);
        let series: f64 = net.res.iter().map(|res| res.value).sum();
        let wanted = if net.name == "n1" { 0.0 } else { *resistance };
        assert!((series - wanted).abs() <= 1e-9 * resistance, "{}: {series} Ω against {wanted} Ω", net.name);
    }
    let resistors = |index: usize| -> Vec<(String, String, f64)> { spef.nets[index].res.iter().map(|res| (res.a.clone(), res.b.clone(), res.value)).collect() };
    let own = |a: &str, b: &str, value: f64| (a.to_string(), b.to_string(), value);
    assert_eq!(resistors(0), [own("s1:Y", "n1:1", 0.0), own("n1:1", "s2:B1", 0.0)]);
    assert_eq!(resistors(1), [own("s2:Y", "s3:A", rc[1].0)]);
    let quarter = rc[2].0 / 4.0;
    assert_eq!(
        resistors(2),
        [
            own("s3:Y", "n3:1", quarter),
            own("n3:1", "t3_1:A", quarter),
            own("t3_1:A", "n3:3", quarter),
            own("n3:3", "end:A", quarter),
            own("end:A", "t3_2:A", 0.0)
        ]
    );
    let ground = |index: usize, node: &str| spef.nets[index].caps.iter().filter(|cap| cap.node == node).map(|cap| cap.value).sum::<f64>();
    assert!(close(ground(0, "n1:1"), rc[0].1, 1e-12));
    assert!(close(ground(1, "s3:A"), rc[1].1, 1e-12) && ground(1, "s2:Y") == 0.0);
    for (node, share) in [("s3:Y", 0.125), ("n3:1", 0.25), ("t3_1:A", 0.25), ("n3:3", 0.25), ("end:A", 0.125)] {
        assert!(close(ground(2, node), rc[2].1 * share, 1e-12), "{node}");
    }

    // The nets file: receivers in order, the slew on n1 alone
    let nets = NetsFile::parse(&written.nets, Path::new("small.nets.toml")).unwrap();
    assert!(written.nets.starts_with("# Written by rumble-couple path from small.toml.\n"), "{}", written.nets);
    assert_eq!(nets.design, "small");
    let receivers: Vec<Vec<(&str, &str, f64)>> =
        nets.nets.iter().map(|net| net.receivers.iter().map(|receiver| (receiver.instance.as_str(), receiver.pin.as_str(), receiver.at)).collect()).collect();
    assert_eq!(receivers, [vec![("s2", "B1", 1.0)], vec![("s3", "A", 1.0)], vec![("end", "A", 1.0), ("t3_1", "A", 0.5), ("t3_2", "A", 1.0)]]);
    let slews: Vec<Option<f64>> = nets.nets.iter().map(|net| net.driver.slew_ps).collect();
    assert_eq!(slews, [Some(20.0), None, None]);
    let drivers: Vec<(&str, &str, &str, &str)> = nets
        .nets
        .iter()
        .map(|net| (net.driver.instance.as_str(), net.driver.when.as_str(), net.driver.sdf_cond.as_str(), net.driver.timing_sense.as_str()))
        .collect();
    assert_eq!(drivers, [("s1", "B", "B", "negative_unate"), ("s2", "!A1 & A2 & B2", "~A1 & A2 & B2", "negative_unate"), ("s3", "B", "B", "negative_unate")]);

    // The SPEF text reads back, and every net becomes the calculator's network from its driver pin
    let library = TimingLibrary::read(&[root().join("liberty/rumble_couple_tt.lib")]).unwrap();
    let text = spef::write(spef, Units::OWN).unwrap();
    let read = spef::parse(&text, Path::new("small.spef")).unwrap();
    for (entry, (_, capacitance)) in nets.nets.iter().zip(&rc) {
        let net = read.net(&entry.name).unwrap();
        let caps = pin_caps(&library, entry, true).unwrap();
        let network = RcNetwork::from_spef_driven_at(net, &format!("{}:Y", entry.driver.instance), &caps).unwrap();
        let pins: Vec<&str> = network.receivers().iter().map(|receiver| receiver.pin.as_str()).collect();
        let wanted: Vec<String> = entry.receivers.iter().map(|receiver| format!("{}:{}", receiver.instance, receiver.pin)).collect();
        assert_eq!(pins, wanted);
        let loads: f64 = caps.iter().map(|(_, value)| value).sum();
        assert!(close(network.total_capacitance(), capacitance + loads, 1e-9), "{}", entry.name);
    }
    let network = RcNetwork::from_spef_driven_at(read.net("n3").unwrap(), "s3:Y", &[]).unwrap();
    assert_eq!(network.node("t3_2:A"), network.node("end:A"));
    assert_ne!(network.node("t3_1:A"), network.node("end:A"));
}

#[test]
fn a_stage_on_a_layer_not_given_fails() {
    let case = Case::parse(SMALL, Path::new("small.toml")).unwrap();
    let [m2, _] = layers();
    let error = format!("{:#}", write::write(&case, Path::new("small.toml"), &[m2]).unwrap_err());
    assert!(error.contains("stage 2 is on M3") && error.contains("the layers given are M2"), "{error}");
}

#[test]
fn the_command_writes_a_case_and_draws_the_committed_set() {
    let build = tempfile::tempdir().unwrap();
    let case = folder().join("path01.toml");
    let made = std::process::Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("path").arg(&case).arg("--build").arg(build.path()).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    let written = build.path().join("path/path01");
    assert!(String::from_utf8_lossy(&made.stdout).contains(&written.display().to_string()));
    let read = spef::read(&written.join("path01.spef")).unwrap();
    let nets = NetsFile::read(&written.join("path01.nets.toml")).unwrap();
    let stages = Case::read(&case).unwrap().stages.len();
    assert_eq!(read.nets.len(), stages);
    assert_eq!(nets.nets.len(), stages);
    Netlist::read(&written.join("path01.v")).unwrap().instance("end").unwrap();

    let drawn = tempfile::tempdir().unwrap();
    let made = std::process::Command::new(env!("CARGO_BIN_EXE_rumble-couple")).arg("path").arg("--write-cases").arg(drawn.path()).output().unwrap();
    assert!(made.status.success(), "{}", String::from_utf8_lossy(&made.stderr));
    assert!(String::from_utf8_lossy(&made.stdout).contains("40 path cases"));
    for file in case_files() {
        let again = std::fs::read(drawn.path().join(file.file_name().unwrap())).unwrap();
        assert_eq!(again, std::fs::read(&file).unwrap(), "{}", file.display());
    }
}
