//! The cases of a coupled proof: a bus of tests/cases/bus/, its victim line and the aggressor counts.

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use crate::bus::{self, Case, NetsFile};
use crate::spef::Spef;
use crate::wire::FittedLayer;

/// One case of a proof's cases file: a bus of tests/cases/bus/, its victim line and the counts.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ProofCase {
    pub bus: String,
    pub victim: usize,
    pub counts: Vec<usize>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CasesFile {
    #[serde(rename = "case")]
    cases: Vec<ProofCase>,
}

/// The proof's cases with their buses, read from `file` and the bus folder beside it; `what` names the proof.
pub fn read_cases(file: &Path, buses: &Path, what: &str) -> Result<Vec<(ProofCase, Case, PathBuf)>> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read the {what} cases {}", file.display()))?;
    let parsed: CasesFile = bus::from_toml(&text, file)?;
    if parsed.cases.is_empty() {
        bail!("{}: no case", file.display());
    }
    let mut cases = vec![];
    for (index, proof) in parsed.cases.into_iter().enumerate() {
        let line = text.lines().enumerate().filter(|(_, line)| line.trim() == "[[case]]").nth(index).map_or(0, |(at, _)| at + 1);
        let path = buses.join(format!("{}.toml", proof.bus));
        let case = Case::read(&path).with_context(|| format!("{}:{line}: case {}", file.display(), proof.bus))?;
        let lines = case.lines.len();
        if proof.victim >= lines || proof.counts.is_empty() || proof.counts.iter().any(|count| *count == 0 || *count >= lines) {
            bail!("{}:{line}: case {}: victim {} and counts {:?} on a bus of {lines} lines", file.display(), proof.bus, proof.victim, proof.counts);
        }
        cases.push((proof, case, path));
    }
    Ok(cases)
}

/// The case's bus as `rumble-couple bus` writes it, its SPEF in the case's own units read back for the
/// calculator, and each pair's coupling from the case's own capacitances (F).
pub fn written(case: &Case, source: &Path, layers: &[FittedLayer]) -> Result<(NetsFile, Spef, Vec<Vec<f64>>)> {
    let layer = layers.iter().find(|layer| layer.name == case.layer).with_context(|| format!("bus {}: no fitted layer {}", case.name, case.layer))?;
    let per_um = layer.bus(case.lines.len(), case.width, case.spacing)?;
    let written = bus::write(case, source, &per_um, layer.resistance_per_um(case.width)?)?;
    let nets = NetsFile::parse(&written.nets, source)?;
    let text = crate::spef::write(&written.spef, case.spef_units())?;
    let spef = crate::spef::parse(&text, &source.with_extension("spef"))?;
    let caps = bus::line_caps(case, &per_um)?;
    let lines = case.lines.len();
    let mut couplings = vec![vec![0.0; lines]; lines];
    for (a, b, value) in &caps.couplings {
        couplings[*a][*b] += value;
        couplings[*b][*a] += value;
    }
    Ok((nets, spef, couplings))
}
