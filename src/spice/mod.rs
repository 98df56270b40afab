//! ngspice decks from the templates in `decks/`, the job pool that runs them, its cache, and the `.meas`
//! results (architecture §4).

pub mod cache;
pub mod meas;
pub mod pool;

use std::collections::BTreeMap;

use anyhow::{Result, bail};

pub use meas::Measures;
pub use pool::{Pool, PoolConfig, Ran, Schedule, Spent, Stats};

/// A deck template: ngspice text with `{{name}}` placeholders.
#[derive(Debug, Clone, Copy)]
pub struct Template {
    pub name: &'static str,
    pub text: &'static str,
}

pub const DELAY: Template = Template { name: "decks/delay.sp", text: include_str!("../../decks/delay.sp") };
pub const CAPACITANCE: Template = Template { name: "decks/capacitance.sp", text: include_str!("../../decks/capacitance.sp") };
pub const RECEIVER: Template = Template { name: "decks/receiver.sp", text: include_str!("../../decks/receiver.sp") };
pub const LEAKAGE: Template = Template { name: "decks/leakage.sp", text: include_str!("../../decks/leakage.sp") };
pub const HELD: Template = Template { name: "decks/held.sp", text: include_str!("../../decks/held.sp") };
pub const DC_CURRENT: Template = Template { name: "decks/dc_current.sp", text: include_str!("../../decks/dc_current.sp") };
pub const MILLER: Template = Template { name: "decks/miller.sp", text: include_str!("../../decks/miller.sp") };
pub const CCSN_EDGE: Template = Template { name: "decks/ccsn_edge.sp", text: include_str!("../../decks/ccsn_edge.sp") };
pub const STAGE: Template = Template { name: "decks/stage.sp", text: include_str!("../../decks/stage.sp") };
pub const PATH: Template = Template { name: "decks/path.sp", text: include_str!("../../decks/path.sp") };
pub const COUPLED: Template = Template { name: "decks/coupled.sp", text: include_str!("../../decks/coupled.sp") };
pub const ENERGY: Template = Template { name: "decks/energy.sp", text: include_str!("../../decks/energy.sp") };

/// One deck to run: its text and the `.meas` names that must come back with a number.
#[derive(Debug, Clone, PartialEq)]
pub struct Deck {
    /// What the deck measures, for messages: template, cell, arc and point.
    pub name: String,
    pub text: String,
    pub measures: Vec<String>,
}

impl Template {
    /// The deck with every placeholder filled. A placeholder without a value, or a value without a
    /// placeholder, is an error: a misspelt name must not leave a deck half written.
    pub fn render(&self, name: String, values: &BTreeMap<&str, String>) -> Result<Deck> {
        let mut text = String::with_capacity(self.text.len() + 256);
        let mut rest = self.text;
        let mut used = std::collections::BTreeSet::new();
        while let Some(start) = rest.find("{{") {
            text.push_str(&rest[..start]);
            let Some(length) = rest[start + 2..].find("}}") else { bail!("{}: an unclosed {{{{", self.name) };
            let key = &rest[start + 2..start + 2 + length];
            match values.get(key) {
                Some(value) => text.push_str(value),
                None => bail!("{}: no value for {{{{{key}}}}}", self.name),
            }
            used.insert(key);
            rest = &rest[start + 2 + length + 2..];
        }
        text.push_str(rest);
        if let Some(unused) = values.keys().find(|key| !used.contains(*key)) {
            bail!("{}: the value {unused} has no placeholder", self.name);
        }
        let measures = text
            .lines()
            .filter_map(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                (words.len() > 2 && words[0].eq_ignore_ascii_case(".meas")).then(|| words[2].to_ascii_lowercase())
            })
            .collect();
        Ok(Deck { name, text, measures })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const T: Template = Template { name: "t.sp", text: "* {{title}}\nv1 a 0 {{v}}\n.meas tran x find v(a) at=1p\n.end\n" };

    #[test]
    fn renders_and_lists_measures() {
        let values = BTreeMap::from([("title", "one".to_string()), ("v", "0.7".to_string())]);
        let deck = T.render("one".into(), &values).unwrap();
        assert_eq!(deck.text, "* one\nv1 a 0 0.7\n.meas tran x find v(a) at=1p\n.end\n");
        assert_eq!(deck.measures, ["x"]);
    }

    #[test]
    fn missing_and_unused_values_fail() {
        let values = BTreeMap::from([("title", "one".to_string())]);
        assert!(T.render("one".into(), &values).unwrap_err().to_string().contains("{{v}}"));
        let values = BTreeMap::from([("title", "one".to_string()), ("v", "1".to_string()), ("vv", "1".to_string())]);
        assert!(T.render("one".into(), &values).unwrap_err().to_string().contains("vv"));
    }

    #[test]
    fn every_template_names_its_measures() {
        for template in [DELAY, CAPACITANCE, LEAKAGE, ENERGY] {
            assert!(template.text.contains(".meas"), "{}", template.name);
            assert!(template.text.starts_with("* "), "{} needs its title line", template.name);
        }
        assert!(PATH.text.starts_with("* rumble-couple path: {{title}}\n"));
        assert!(COUPLED.text.starts_with("* rumble-couple coupled: {{title}}\n"));
    }
}
