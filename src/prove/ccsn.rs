//! `rumble-couple prove ccsn`: the CCS noise model of every timing group in a written Liberty against the kit cell.

use std::fmt::Write;

use anyhow::{Context, Result, bail};

use crate::characterise::ccsn::{self, GroupProof};
use crate::characterise::{self, ArcPlan, CellSetup, Prepared};
use crate::liberty::model::TimingLibrary;
use crate::liberty::Curve;
use crate::ccsn::Ccsn;
use crate::spice::Pool;

/// The proof of a library, and the groups it holds no model for.
pub struct LibraryProof {
    pub proofs: Vec<GroupProof>,
    /// Names of the timing groups written without CCS noise groups.
    pub without: Vec<String>,
}

/// The worst of each figure over the groups proved: delay, slew and holding current, each over its bound.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub slew: f64,
    pub holding: f64,
}

impl LibraryProof {
    /// The worst ratios; a group that could not run, or a library with no model at all, is an error.
    pub fn figures(&self) -> Result<Figures> {
        if self.proofs.is_empty() {
            bail!("the library holds no CCS noise model to prove");
        }
        let mut found = Figures { delay: 0.0, slew: 0.0, holding: 0.0 };
        for proof in &self.proofs {
            if let Some(reason) = &proof.failed {
                bail!("{}: the model cannot be proved: {reason}", proof.group);
            }
            if proof.compared.len() != ccsn::COMPARISONS || proof.holding.len() != 2 * ccsn::HOLDING_SHARES.len() {
                bail!("{}: {} comparisons and {} holding currents, where {} and {} are needed", proof.group, proof.compared.len(), proof.holding.len(), ccsn::COMPARISONS, 2 * ccsn::HOLDING_SHARES.len());
            }
            for compared in &proof.compared {
                found.delay = worse(found.delay, compared.delay_ratio(), &proof.group)?;
                found.slew = worse(found.slew, compared.slew_ratio(), &proof.group)?;
            }
            for holding in &proof.holding {
                found.holding = worse(found.holding, holding.ratio(), &proof.group)?;
            }
        }
        Ok(found)
    }
}

/// The greater of two ratios; a ratio that is not finite is an error.
pub fn worse(worst: f64, ratio: f64, group: &str) -> Result<f64> {
    if !ratio.is_finite() {
        bail!("{group}: a ratio of {ratio}");
    }
    Ok(worst.max(ratio))
}

/// Every timing group of the plan's cells against the library: each model the library writes is proved, and
/// each group that it writes without one is listed.
pub fn prove(library: &TimingLibrary, prepared: &Prepared, pool: &Pool) -> Result<LibraryProof> {
    let setups = prepared.setups()?;
    let mut arcs: Vec<ArcPlan> = vec![];
    for (cell, setup) in setups.iter().enumerate() {
        arcs.extend(characterise::arcs(cell, setup.spec)?);
    }
    let groups = ccsn::groups(&setups, &arcs)?;
    let mut models: Vec<Option<&Ccsn>> = vec![];
    let mut held: Vec<Option<[Curve; 2]>> = vec![];
    let mut without = vec![];
    for group in &groups {
        let plan = &arcs[group.arc];
        let setup: &CellSetup = &setups[plan.cell];
        let when = plan.when.as_ref().map(|(when, _)| when.as_str());
        let arc = library.arc(setup.spec.name, plan.pin, setup.spec.output, when)?;
        models.push(arc.ccsn.as_ref());
        held.push(arc.held_low.clone().zip(arc.held_high.clone()).map(|(low, high)| [low, high]));
        if arc.ccsn.is_none() {
            without.push(plan.name(setup));
        }
    }
    let tail_setup = prepared.tail_setup()?;
    let tails = ccsn::tails(pool, &tail_setup, prepared.tail.ohms, prepared.tail.farads)?;
    let proofs = ccsn::prove(pool, &setups, &arcs, &groups, &models, &held, &tails)?;
    Ok(LibraryProof { proofs, without })
}

/// The proof's table, a row per group, edge and input, and the groups written without a model with their
/// characterisation's reason, from the characterisation's summary lines.
pub fn report(proof: &LibraryProof, figures: &Figures, left_out: &[String], run: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# CCS noise model against the kit cell\n")?;
    writeln!(
        text,
        "Each timing group's model (its stages integrated from their `dc_current`, Miller capacitances and fitted\n\
         capacitances) drives a lumped load at the middle of its cell's grid, under a ramp at the grid's middle slew\n\
         and under the far end of {} µm of {} behind {}, and at the corners that a short wire sees: the grid's\n\
         fastest slew into its lightest load and into the load {:.0} % along its loads. The kit cell runs in ngspice at\n\
         the same points. Delay and slew must lie within {:.0} % of ngspice's, and the output stage's `dc_current`\n\
         at its input's final rail within {:.0} % of the holding curves at {} of the supply.\n",
        ccsn::TAIL_LENGTH_UM,
        ccsn::TAIL_LAYER,
        ccsn::TAIL_CELL,
        ccsn::SHORT_WIRE_SHARE * 100.0,
        ccsn::BOUND * 100.0,
        ccsn::BOUND * 100.0,
        ccsn::HOLDING_SHARES.iter().map(|share| format!("{share}")).collect::<Vec<_>>().join(", ")
    )?;
    writeln!(text, "Run: {run}.\n")?;
    writeln!(text, "| figure | worst ratio |\n| --- | --- |")?;
    writeln!(text, "| ccsn_delay_ratio | {:.3} |\n| ccsn_slew_ratio | {:.3} |\n| ccsn_holding_ratio | {:.4} |\n", figures.delay, figures.slew, figures.holding)?;
    writeln!(text, "## Groups written with their model\n")?;
    writeln!(text, "| group | stages | edge | input | input slew (ps) | load (fF) | delay model (ps) | delay ngspice (ps) | error | slew model (ps) | slew ngspice (ps) | error | holding worst |")?;
    writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")?;
    for group in &proof.proofs {
        let holding = group.holding.iter().map(|h| ((h.model - h.curve) / h.curve * 100.0).abs()).fold(0.0, f64::max);
        for c in &group.compared {
            writeln!(
                text,
                "| {} | {} | {} | {} | {:.1} | {:.3} | {:.3} | {:.3} | {:+.2} % | {:.3} | {:.3} | {:+.2} % | {:.4} % |",
                group.group,
                group.stages,
                c.edge,
                c.input,
                c.slew * 1e12,
                c.load * 1e15,
                c.delay.0 * 1e12,
                c.delay.1 * 1e12,
                (c.delay.0 - c.delay.1) / c.delay.1 * 100.0,
                c.output_slew.0 * 1e12,
                c.output_slew.1 * 1e12,
                (c.output_slew.0 - c.output_slew.1) / c.output_slew.1 * 100.0,
                holding
            )?;
        }
    }
    writeln!(text, "\n## Groups written without a model\n")?;
    if proof.without.is_empty() {
        writeln!(text, "None.")?;
    } else {
        writeln!(text, "Each keeps its NLDM tables and holding curves, and stands on signoff/pending by its key. The reason is the\ncharacterisation's, from its own proof of the same model.\n")?;
        writeln!(text, "| group | reason |\n| --- | --- |")?;
        for name in &proof.without {
            let reason = left_out
                .iter()
                .find(|line| line.contains(&format!("the CCS noise model of {name} misses")))
                .and_then(|line| line.split("misses its proof: ").nth(1))
                .with_context(|| format!("{name} is written without a model, but the characterisation's summary gives no reason"))?;
            writeln!(text, "| {name} | {reason} |")?;
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::ccsn::{Compared, Holding};

    fn group(name: &str, delay: f64, holding: f64) -> GroupProof {
        let compared = (0..ccsn::COMPARISONS)
            .map(|_| Compared { group: name.into(), key: "k".into(), edge: "rise", input: "ramp", slew: 1e-10, load: 1e-15, delay: (delay, 100e-12), output_slew: (100e-12, 100e-12) })
            .collect();
        let holding = (0..6).map(|_| Holding { group: name.into(), key: "k".into(), level: "high", volts: 0.35, curve: -1e-4, model: -holding }).collect();
        GroupProof { group: name.into(), key: "k".into(), stages: 1, caps: None, compared, holding, failed: None }
    }

    #[test]
    fn the_worst_group_is_found_in_both_orders() {
        // 101 against 100 ps is 0.5 of a 2 % bound; 103 ps is 1.5. The holding currents 1 % and 0.5 % off.
        for pair in [[group("a", 101e-12, 1.01e-4), group("b", 103e-12, 1.005e-4)], [group("b", 103e-12, 1.005e-4), group("a", 101e-12, 1.01e-4)]] {
            let figures = LibraryProof { proofs: pair.to_vec(), without: vec![] }.figures().unwrap();
            assert!((figures.delay - 1.5).abs() < 1e-9 && figures.slew.abs() < 1e-12 && (figures.holding - 0.5).abs() < 1e-9, "{figures:?}");
        }
    }

    #[test]
    fn an_empty_or_failed_or_short_proof_is_an_error() {
        assert!(LibraryProof { proofs: vec![], without: vec![] }.figures().is_err());
        let failed = GroupProof { failed: Some("no fit".into()), ..group("a", 100e-12, 1e-4) };
        assert!(LibraryProof { proofs: vec![failed], without: vec![] }.figures().unwrap_err().to_string().contains("no fit"));
        let mut short = group("a", 100e-12, 1e-4);
        short.compared.pop();
        assert!(LibraryProof { proofs: vec![short], without: vec![] }.figures().is_err());
        assert!(worse(0.0, f64::NAN, "a").is_err());
    }
}
