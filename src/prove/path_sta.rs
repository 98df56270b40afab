//! OpenSTA on a timed path: arrivals with our SDF or with one of its own delay calculators.

use std::collections::HashMap;
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::liberty::model::TimingLibrary;
use crate::path::INPUT;

const SCRIPT: &str = include_str!("../../sta/path.tcl");

/// Concurrent OpenSTA runs at most.
const THREADS: usize = 4;

/// Where OpenSTA's delays come from: our SDF, or one of its calculators by name.
#[derive(Debug, Clone, PartialEq)]
pub enum Delays {
    Sdf(PathBuf),
    Calculator(String),
}

impl Delays {
    /// The word that names the run's log.
    fn label(&self) -> &str {
        match self {
            Delays::Sdf(_) => "sdf",
            Delays::Calculator(name) => name,
        }
    }
}

impl fmt::Display for Delays {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Delays::Sdf(path) => write!(formatter, "SDF {}", path.display()),
            Delays::Calculator(name) => write!(formatter, "{name}"),
        }
    }
}

/// One OpenSTA process on one path.
#[derive(Debug, Clone, PartialEq)]
pub struct PathRun {
    pub name: String,
    /// The log goes here, beside the path's files.
    pub folder: PathBuf,
    pub top: String,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    /// Read in this order; the first sets OpenSTA's units.
    pub liberty: Vec<PathBuf>,
    pub delays: Delays,
    pub input_rising: bool,
    /// Liberty slew at the input port, s.
    pub slew: f64,
    /// Load on every output port, F.
    pub port_load: f64,
    /// Pins as OpenSTA names them (`s2/A`), each with its edge (true for rise).
    pub pins: Vec<(String, bool)>,
}

impl PathRun {
    /// The run as errors name it.
    pub fn title(&self) -> String {
        format!("path {} ({})", self.name, self.delays)
    }

    pub fn log(&self) -> PathBuf {
        self.folder.join(format!("{}.sta.{}.{}.log", self.name, self.delays.label(), if self.input_rising { "rise" } else { "fall" }))
    }
}

/// Arrival and slew at one pin, s.
#[derive(Debug, Clone, PartialEq)]
pub struct PinArrival {
    pub pin: String,
    pub rises: bool,
    pub arrival: f64,
    pub slew: f64,
}

fn edge(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// A run with its files checked and its environment set.
struct Prepared<'a> {
    run: &'a PathRun,
    script: PathBuf,
    log: PathBuf,
    environment: Vec<(&'static str, String)>,
}

impl<'a> Prepared<'a> {
    fn new(run: &'a PathRun, units: &mut HashMap<PathBuf, f64>) -> Result<Prepared<'a>> {
        let title = run.title();

        // Figures and names
        if run.name.is_empty() || run.name.contains(|c: char| c.is_whitespace() || c == '/') {
            bail!("{title}: the name must be one word without '/'");
        }
        if run.top.is_empty() {
            bail!("{title}: no top module");
        }
        if let Delays::Calculator(name) = &run.delays
            && (name.is_empty() || name.contains(char::is_whitespace))
        {
            bail!("{title}: '{name}' is no calculator name");
        }
        if !(run.slew.is_finite() && run.slew > 0.0) {
            bail!("{title}: input slew {:e} s is not positive", run.slew);
        }
        if !(run.port_load.is_finite() && run.port_load >= 0.0) {
            bail!("{title}: port load {:e} F is negative or not finite", run.port_load);
        }
        if run.pins.is_empty() {
            bail!("{title}: no pin asked");
        }
        for (index, (pin, _)) in run.pins.iter().enumerate() {
            let good = pin.split_once('/').is_some_and(|(instance, name)| !instance.is_empty() && !name.is_empty())
                && !pin.contains(|c: char| c.is_whitespace() || c == ':');
            if !good {
                bail!("{title}: pin '{pin}' is not INSTANCE/PIN");
            }
            if run.pins[..index].iter().any(|(other, _)| other == pin) {
                bail!("{title}: pin {pin} is asked twice");
            }
        }

        // Files
        let file = |path: &Path, what: &str| -> Result<PathBuf> {
            if !path.is_file() {
                bail!("{title}: the {what} {} is missing", path.display());
            }
            std::path::absolute(path).with_context(|| format!("{title}: the {what} {}", path.display()))
        };
        if run.liberty.is_empty() {
            bail!("{title}: no Liberty file");
        }
        let mut liberty = vec![];
        for path in &run.liberty {
            let path = file(path, "Liberty file")?;
            // The script reads the list as Tcl words
            if path.to_string_lossy().contains(|c: char| c.is_whitespace() || "{}\"\\".contains(c)) {
                bail!("{title}: the Liberty path {} holds a blank, brace, quote or backslash", path.display());
            }
            liberty.push(path);
        }
        let verilog = file(&run.verilog, "Verilog netlist")?;
        let spef = file(&run.spef, "SPEF")?;

        // OpenSTA takes its units from the first library read
        let first = &liberty[0];
        let unit = match units.get(first) {
            Some(unit) => *unit,
            None => {
                let library = TimingLibrary::read(std::slice::from_ref(first)).with_context(|| format!("{title}: the capacitance unit"))?;
                let unit = library.libraries[0].capacitance_unit;
                units.insert(first.clone(), unit);
                unit
            }
        };

        let mut environment = vec![
            ("PATH_LIBERTY", liberty.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(" ")),
            ("PATH_VERILOG", verilog.display().to_string()),
            ("PATH_TOP", run.top.clone()),
            ("PATH_SPEF", spef.display().to_string()),
            ("PATH_INPUT", INPUT.to_string()),
            ("PATH_INPUT_EDGE", edge(run.input_rising).to_string()),
            ("PATH_SLEW_PS", format!("{}", run.slew * 1e12)),
            ("PATH_PORT_LOAD", format!("{}", run.port_load / unit)),
            ("PATH_PINS", run.pins.iter().map(|(pin, rising)| format!("{pin}:{}", edge(*rising))).collect::<Vec<_>>().join(" ")),
        ];
        match &run.delays {
            Delays::Sdf(path) => environment.push(("PATH_SDF", file(path, "SDF")?.display().to_string())),
            Delays::Calculator(name) => environment.push(("PATH_CALCULATOR", name.clone())),
        }

        // The script sits beside the path's files with the log
        std::fs::create_dir_all(&run.folder).with_context(|| format!("{title}: cannot make {}", run.folder.display()))?;
        let folder = std::path::absolute(&run.folder).with_context(|| format!("{title}: the folder {}", run.folder.display()))?;
        let script = folder.join("path.tcl");
        std::fs::write(&script, SCRIPT).with_context(|| format!("{title}: cannot write {}", script.display()))?;

        Ok(Prepared { run, script, log: folder.join(run.log().file_name().context("a log name")?), environment })
    }

    fn run(&self, program: &Path) -> Result<Vec<PinArrival>> {
        let title = self.run.title();
        let mut command = Command::new(program);
        command.args(["-no_init", "-no_splash", "-exit"]).arg(&self.script);
        // Neither source of delays may come in from our own environment
        command.env_remove("PATH_SDF").env_remove("PATH_CALCULATOR");
        command.envs(self.environment.iter().map(|(name, value)| (name, value)));
        let output = command.output().with_context(|| format!("{title}: cannot run {}", program.display()))?;

        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        std::fs::write(&self.log, &text).with_context(|| format!("{title}: cannot write {}", self.log.display()))?;
        if !output.status.success() {
            let lines: Vec<&str> = text.lines().collect();
            let tail = lines[lines.len().saturating_sub(10)..].join("\n");
            bail!("{title}: {} exited with {} (log {}):\n{tail}", program.display(), output.status, self.log.display());
        }
        parse_output(self.run, &text).with_context(|| format!("log {}", self.log.display()))
    }
}

/// The arrivals of one run: exactly one `pin` line for every pin asked, on its edge, and nothing else. They come
/// back in the order asked.
pub fn parse_output(run: &PathRun, text: &str) -> Result<Vec<PinArrival>> {
    let title = run.title();
    let mut found: Vec<Option<PinArrival>> = vec![None; run.pins.len()];
    for (index, line) in text.lines().enumerate() {
        let place = format!("{title}, line {}", index + 1);
        if line.contains("Warning") || line.contains("Error") {
            bail!("{place}: OpenSTA says '{}'", line.trim());
        }
        if line.trim().is_empty() {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let ["pin", pin, found_edge, "arrival_ps", arrival, "slew_ps", slew] = words.as_slice() else {
            bail!("{place}: unparsed line '{line}'");
        };
        let at = run.pins.iter().position(|(name, _)| name == pin).with_context(|| format!("{place}: '{line}' names a pin not asked"))?;
        if found[at].is_some() {
            bail!("{place}: {pin} is given twice");
        }
        let rises = run.pins[at].1;
        if *found_edge != edge(rises) {
            bail!("{place}: '{line}' is the {found_edge} edge, {pin} was asked on its {} edge", edge(rises));
        }
        let number = |word: &str| -> Result<f64> {
            let value: f64 = word.parse().with_context(|| format!("{place}: '{word}' in '{line}' is no number"))?;
            if !value.is_finite() {
                bail!("{place}: '{word}' in '{line}' is not finite");
            }
            Ok(value * 1e-12)
        };
        let arrival = number(arrival)?;
        let slew = number(slew)?;
        if slew <= 0.0 {
            bail!("{place}: slew {} ps at {pin} is not positive", words[6]);
        }
        found[at] = Some(PinArrival { pin: pin.to_string(), rises, arrival, slew });
    }
    run.pins.iter().zip(found).map(|((pin, rising), arrival)| arrival.with_context(|| format!("{title}: no line for {pin} {}", edge(*rising)))).collect()
}

/// Every run, at most four OpenSTA processes at once. The arrivals come back run by run in the order given;
/// every run that fails is named in one error.
pub fn run_paths(program: &Path, runs: &[PathRun]) -> Result<Vec<Vec<PinArrival>>> {
    if runs.is_empty() {
        bail!("OpenSTA was given no path run");
    }
    let version = Command::new(program).arg("-version").output().with_context(|| format!("cannot run {}", program.display()))?;
    if !version.status.success() {
        bail!("{} -version exited with {}", program.display(), version.status);
    }

    // Checks, run by run
    let mut units = HashMap::new();
    let mut failures = vec![];
    let mut prepared = vec![];
    for (index, run) in runs.iter().enumerate() {
        if let Some(other) = runs[..index].iter().find(|other| other.log() == run.log()) {
            failures.push(format!("{}: shares its log {} with {}", run.title(), run.log().display(), other.title()));
            prepared.push(None);
            continue;
        }
        match Prepared::new(run, &mut units) {
            Ok(ready) => prepared.push(Some(ready)),
            Err(error) => {
                failures.push(format!("{error:#}"));
                prepared.push(None);
            }
        }
    }

    // OpenSTA on every run that passed them
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let threads = rayon::ThreadPoolBuilder::new().num_threads(cores.min(THREADS)).build()?;
    let results: Vec<Option<Result<Vec<PinArrival>>>> =
        threads.install(|| prepared.par_iter().map(|ready| ready.as_ref().map(|ready| ready.run(program))).collect());

    let mut arrivals = vec![];
    for result in results.into_iter().flatten() {
        match result {
            Ok(found) => arrivals.push(found),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("OpenSTA failed in {} of {} path runs:\n{}", failures.len(), runs.len(), failures.join("\n"));
    }
    Ok(arrivals)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run(pins: &[(&str, bool)]) -> PathRun {
        PathRun {
            name: "chain3".into(),
            folder: PathBuf::from("build/paths/chain3"),
            top: "chain3".into(),
            verilog: PathBuf::from("build/paths/chain3/chain3.v"),
            spef: PathBuf::from("build/paths/chain3/chain3.spef"),
            liberty: vec![PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("liberty/rumble_couple_tt.lib")],
            delays: Delays::Calculator("arnoldi".into()),
            input_rising: true,
            slew: 20e-12,
            port_load: 0.18e-15,
            pins: pins.iter().map(|(pin, rising)| (pin.to_string(), *rising)).collect(),
        }
    }

    fn asked() -> PathRun {
        run(&[("s1/Y", false), ("s2/A", false), ("end/A", true)])
    }

    const GOOD: &str = "pin s1/Y fall arrival_ps 10.5 slew_ps 20.25\n\
                        pin s2/A fall arrival_ps 12.0 slew_ps 24.0\n\
                        \n\
                        pin end/A rise arrival_ps 40.125 slew_ps 18.5\n";

    fn error(text: &str) -> String {
        format!("{:#}", parse_output(&asked(), text).unwrap_err())
    }

    #[test]
    fn good_output_gives_every_pin_in_seconds() {
        let found = parse_output(&asked(), GOOD).unwrap();
        let pins: Vec<(&str, bool)> = found.iter().map(|arrival| (arrival.pin.as_str(), arrival.rises)).collect();
        assert_eq!(pins, [("s1/Y", false), ("s2/A", false), ("end/A", true)]);
        assert!((found[2].arrival - 40.125e-12).abs() < 1e-24 && (found[2].slew - 18.5e-12).abs() < 1e-24, "{found:?}");
    }

    #[test]
    fn lines_in_another_order_come_back_in_the_order_asked() {
        let lines: Vec<&str> = GOOD.lines().rev().collect();
        let found = parse_output(&asked(), &lines.join("\n")).unwrap();
        assert_eq!(found[0].pin, "s1/Y");
        assert!((found[0].arrival - 10.5e-12).abs() < 1e-24);
        assert_eq!(found[2].pin, "end/A");
    }

    #[test]
    fn warnings_and_errors_fail_with_the_run_and_line() {
        let text = format!("{GOOD}Warning: path.tcl line 3, pin s9/A not found.\n");
        let found = error(&text);
        assert!(found.contains("path chain3 (arnoldi), line 5") && found.contains("Warning"), "{found}");
        let found = error(&format!("Error: cannot read file chain3.sdf.\n{GOOD}"));
        assert!(found.contains("line 1") && found.contains("Error"), "{found}");
    }

    #[test]
    fn an_unparsed_line_fails() {
        for line in [
            "pin s1/Y fall arrival_ps 10.5 slew_ps",
            "pin s1/Y fall arrival_ps 10.5 slew_ps 20.25 extra",
            "receiver s1/Y fall arrival_ps 10.5 slew_ps 20.25",
            "pin s1/Y fall arrival 10.5 slew_ps 20.25",
            "Startpoint: in",
        ] {
            let text = GOOD.replacen("pin s1/Y fall arrival_ps 10.5 slew_ps 20.25", line, 1);
            let found = error(&text);
            assert!(found.contains("unparsed line") && found.contains("line 1"), "{line}: {found}");
        }
    }

    #[test]
    fn a_pin_not_asked_fails() {
        let found = error(&format!("{GOOD}pin t1_1/A fall arrival_ps 11.0 slew_ps 20.0\n"));
        assert!(found.contains("pin not asked") && found.contains("t1_1/A"), "{found}");
    }

    #[test]
    fn a_pin_given_twice_fails() {
        let found = error(&format!("{GOOD}pin s2/A fall arrival_ps 12.0 slew_ps 24.0\n"));
        assert!(found.contains("s2/A is given twice") && found.contains("line 5"), "{found}");
    }

    #[test]
    fn a_missing_pin_fails() {
        let text = GOOD.replace("pin end/A rise arrival_ps 40.125 slew_ps 18.5\n", "");
        let found = error(&text);
        assert!(found.contains("no line for end/A rise") && found.contains("path chain3 (arnoldi)"), "{found}");
        let found = error("");
        assert!(found.contains("no line for s1/Y fall"), "{found}");
    }

    #[test]
    fn a_wrong_edge_fails() {
        let found = error(&GOOD.replace("pin s2/A fall", "pin s2/A rise"));
        assert!(found.contains("rise edge") && found.contains("fall edge") && found.contains("line 2"), "{found}");
    }

    #[test]
    fn a_value_that_is_no_finite_number_fails() {
        for (word, wanted) in [("nan", "not finite"), ("inf", "not finite"), ("-INF", "not finite"), ("1e999", "not finite"), ("12.0ps", "no number")] {
            let found = error(&GOOD.replace("arrival_ps 12.0", &format!("arrival_ps {word}")));
            assert!(found.contains(wanted) && found.contains("line 2"), "{word}: {found}");
            let found = error(&GOOD.replace("slew_ps 24.0", &format!("slew_ps {word}")));
            assert!(found.contains(wanted) && found.contains("line 2"), "{word}: {found}");
        }
    }

    #[test]
    fn a_slew_that_is_not_positive_fails() {
        for slew in ["-0.001", "0", "-24.0"] {
            let found = error(&GOOD.replace("slew_ps 24.0", &format!("slew_ps {slew}")));
            assert!(found.contains("not positive") && found.contains("s2/A"), "{slew}: {found}");
        }
        assert!(parse_output(&asked(), &GOOD.replace("slew_ps 24.0", "slew_ps 0.001")).is_ok());
    }

    #[test]
    fn errors_name_the_sdf_of_an_sdf_run() {
        let mut sdf = asked();
        sdf.delays = Delays::Sdf(PathBuf::from("build/paths/chain3/chain3.sdf"));
        let found = format!("{:#}", parse_output(&sdf, "garbled").unwrap_err());
        assert!(found.contains("path chain3 (SDF build/paths/chain3/chain3.sdf), line 1"), "{found}");
        assert_eq!(sdf.log(), PathBuf::from("build/paths/chain3/chain3.sta.sdf.rise.log"));
    }

    /// A run whose files all exist in a folder of the test's own.
    fn on_disk(folder: &Path) -> PathRun {
        let mut found = asked();
        found.folder = folder.to_path_buf();
        for (path, name) in [(&mut found.verilog, "chain3.v"), (&mut found.spef, "chain3.spef")] {
            *path = folder.join(name);
            std::fs::write(&*path, "").unwrap();
        }
        found
    }

    fn prepare_error(run: &PathRun) -> String {
        match Prepared::new(run, &mut HashMap::new()) {
            Ok(_) => panic!("{} was taken", run.title()),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn a_run_with_its_files_is_prepared_with_the_load_in_femtofarads() {
        let folder = tempfile::tempdir().unwrap();
        let good = on_disk(folder.path());
        let ready = Prepared::new(&good, &mut HashMap::new()).unwrap();
        let value = |name: &str| ready.environment.iter().find(|(key, _)| *key == name).map(|(_, value)| value.clone()).unwrap();
        assert!((value("PATH_PORT_LOAD").parse::<f64>().unwrap() - 0.18).abs() < 1e-12);
        assert!((value("PATH_SLEW_PS").parse::<f64>().unwrap() - 20.0).abs() < 1e-9);
        assert_eq!(value("PATH_PINS"), "s1/Y:fall s2/A:fall end/A:rise");
        assert_eq!((value("PATH_INPUT"), value("PATH_INPUT_EDGE"), value("PATH_CALCULATOR")), ("in".into(), "rise".into(), "arnoldi".into()));
        assert!(ready.script.is_file() && ready.log == folder.path().join("chain3.sta.arnoldi.rise.log"));
    }

    #[test]
    fn figures_just_past_their_limits_are_refused() {
        let folder = tempfile::tempdir().unwrap();
        let good = on_disk(folder.path());
        let cases: Vec<(PathRun, &str)> = vec![
            (PathRun { slew: 0.0, ..good.clone() }, "not positive"),
            (PathRun { slew: f64::NAN, ..good.clone() }, "not positive"),
            (PathRun { port_load: -1e-21, ..good.clone() }, "negative"),
            (PathRun { port_load: f64::INFINITY, ..good.clone() }, "not finite"),
            (PathRun { pins: vec![], ..good.clone() }, "no pin"),
            (PathRun { pins: vec![("s1Y".into(), true)], ..good.clone() }, "not INSTANCE/PIN"),
            (PathRun { pins: vec![("s1/".into(), true)], ..good.clone() }, "not INSTANCE/PIN"),
            (PathRun { pins: vec![("s1/Y:rise".into(), true)], ..good.clone() }, "not INSTANCE/PIN"),
            (PathRun { pins: vec![("s1/Y".into(), true), ("s1/Y".into(), false)], ..good.clone() }, "asked twice"),
            (PathRun { name: "a b".into(), ..good.clone() }, "one word"),
            (PathRun { delays: Delays::Calculator(String::new()), ..good.clone() }, "no calculator name"),
            (PathRun { liberty: vec![], ..good.clone() }, "no Liberty file"),
        ];
        for (bad, wanted) in &cases {
            let found = prepare_error(bad);
            assert!(found.contains(wanted), "{wanted}: {found}");
        }
        assert!(Prepared::new(&PathRun { port_load: 0.0, ..good.clone() }, &mut HashMap::new()).is_ok());
    }

    #[test]
    fn a_missing_file_is_refused_by_name() {
        let folder = tempfile::tempdir().unwrap();
        let good = on_disk(folder.path());
        let missing = folder.path().join("nokit.lib");
        let cases = [
            PathRun { verilog: missing.clone(), ..good.clone() },
            PathRun { spef: missing.clone(), ..good.clone() },
            PathRun { liberty: vec![good.liberty[0].clone(), missing.clone()], ..good.clone() },
            PathRun { delays: Delays::Sdf(missing.clone()), ..good.clone() },
        ];
        for bad in &cases {
            let found = prepare_error(bad);
            assert!(found.contains("nokit.lib is missing"), "{found}");
        }
    }

    #[test]
    fn a_garbled_liberty_fails_with_its_file() {
        let folder = tempfile::tempdir().unwrap();
        let good = on_disk(folder.path());
        let garbled = folder.path().join("garbled.lib");
        std::fs::write(&garbled, "library (garbled) {\n  time_unit : \"1ps\";\n").unwrap();
        let found = prepare_error(&PathRun { liberty: vec![garbled], ..good });
        assert!(found.contains("garbled.lib"), "{found}");
    }
}
