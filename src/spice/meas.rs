//! The results of `.meas` lines in ngspice's batch output, and the lines that make a run worthless.

use std::collections::BTreeMap;

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, PartialEq, Default, Serialize, Deserialize)]
pub struct Measures {
    pub values: BTreeMap<String, f64>,
}

impl Measures {
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.values.get(name) {
            Some(value) if value.is_finite() => Ok(*value),
            Some(value) => bail!("the measure {name} is {value}"),
            None => bail!("no measure {name}"),
        }
    }
}

/// What a run printed: the numbers by name, the measures that failed, and the lines that void the run.
#[derive(Debug, Default)]
pub struct Output {
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<String>,
    pub errors: Vec<String>,
}

/// Reads ngspice's batch output. A failed `.meas` is listed by name; an error line (a fatal message, an aborted
/// run, a missing file or subckt, a step too small, a singular matrix) voids the run.
pub fn read(text: &str) -> Output {
    let mut found = Output::default();
    // A singular matrix inside gmin or source stepping is a step of the operating-point search that ngspice
    // passes on its way, so it is held until a stepping reports itself completed. ngspice goes on from a failed
    // dynamic gmin stepping to true gmin and source stepping, and the point that a later one completes stands.
    // A singular matrix anywhere else, or with no stepping completed after it, voids the run.
    let mut stepping = false;
    let mut held: Vec<String> = vec![];
    for line in text.lines() {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if lower.contains("starting") && lower.contains("stepping") {
            stepping = true;
            continue;
        }
        if stepping && lower.contains("stepping completed") {
            held.clear();
            stepping = false;
            continue;
        }
        if stepping && lower.contains("singular matrix") {
            held.push(trimmed.chars().take(200).collect());
            continue;
        }
        if lower.ends_with("failed!") {
            let words: Vec<&str> = trimmed.split_whitespace().collect();
            if words.len() > 2 && words[0].to_ascii_lowercase().starts_with(".meas") {
                found.failed.push(words[2].to_ascii_lowercase());
            }
            continue;
        }
        if lower.starts_with("error: measure") {
            continue;
        }
        if is_error(&lower) {
            found.errors.push(trimmed.chars().take(200).collect());
            continue;
        }
        if let Some((name, value)) = value_line(trimmed) {
            match value {
                Some(number) => {
                    found.values.insert(name, number);
                }
                None => found.failed.push(name),
            }
        }
    }
    found.errors.append(&mut held);
    found
}

fn is_error(lower: &str) -> bool {
    lower.starts_with("error")
        || lower.starts_with("fatal")
        || lower.contains("simulation(s) aborted")
        || lower.contains("timestep too small")
        || lower.contains("unable to open")
        || lower.contains("could not find")
        || lower.contains("unknown subckt")
        || lower.contains("too few parameters")
        || lower.contains("too many parameters")
        || lower.contains("no such command")
        || lower.contains("singular matrix")
}

/// `name = number [more]`, as `.meas` prints it; `name = failed` gives None.
fn value_line(line: &str) -> Option<(String, Option<f64>)> {
    let (left, right) = line.split_once('=')?;
    let name = left.trim();
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || !name.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') {
        return None;
    }
    let word = right.split_whitespace().next()?;
    if word.eq_ignore_ascii_case("failed") {
        return Some((name.to_ascii_lowercase(), None));
    }
    let number: f64 = word.parse().ok()?;
    Some((name.to_ascii_lowercase(), Some(number).filter(|value| value.is_finite())))
}

#[cfg(test)]
mod tests {
    use super::*;

    const RUN: &str = "  Measurements for Transient Analysis\n\nError: measure  bad  when(WHEN) : out of interval\n \
.meas tran bad when v(y)=2 rise=1 failed!\n\ntout                =   3.85691e-11\nqv                  =   5.51216e-17 from=  0.00000e+00 to=  1.90000e-10\n\
Total analysis time (seconds) = 0.07\n";

    #[test]
    fn reads_values_and_failures() {
        let found = read(RUN);
        assert_eq!(found.values.get("tout"), Some(&3.85691e-11));
        assert_eq!(found.values.get("qv"), Some(&5.51216e-17));
        assert_eq!(found.failed, ["bad"]);
        assert!(found.errors.is_empty(), "{:?}", found.errors);
    }

    #[test]
    fn error_lines_void_the_run() {
        let found = read("doAnalyses: TRAN:  Timestep too small; time = 1e-10\nsimulation(s) aborted\n");
        assert_eq!(found.errors.len(), 2);
        assert!(!read("Error on line 3 :\n").errors.is_empty());
    }

    #[test]
    fn a_singular_matrix_counts_unless_a_stepping_completes_after_it() {
        let passed = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n1\n\nNote: Dynamic gmin stepping completed\n";
        assert!(read(passed).errors.is_empty());
        let unfinished = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n1\nWarning: Dynamic gmin stepping failed\n";
        assert_eq!(read(unfinished).errors.len(), 1);
        let another = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.n1\nNote: Starting source stepping\n";
        assert_eq!(read(another).errors.len(), 1);
        // ngspice 45 on a stage deck: dynamic gmin stepping fails, true gmin stepping completes
        let recovered = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdut.n_a1_3\n\
                         Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n";
        assert!(read(recovered).errors.is_empty());
        let after = format!("{recovered}Warning: singular matrix:  check node x.n2\n");
        assert_eq!(read(&after).errors.len(), 1);
        assert_eq!(read("Warning: singular matrix:  check node x.n1\nNote: Dynamic gmin stepping completed\n").errors.len(), 1);
    }

    #[test]
    fn a_failed_value_and_a_nan_are_failures() {
        let found = read("x = failed\ny = nan\n");
        assert_eq!(found.failed, ["x", "y"]);
    }
}
