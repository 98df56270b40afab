//! The header of the kit's shipped NLDM Liberty of a corner: units, thresholds, slew derate, `nom_*`, the
//! operating conditions and the voltage map. The project's Liberty writes these back unchanged.

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use super::parse::{self, Attr, Group, Value};

/// The library-level attributes taken from the shipped header, in the order the shipped file gives them.
pub const KEPT: &[&str] = &[
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "voltage_map",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "default_operating_conditions",
];

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub source: PathBuf,
    pub attrs: Vec<Attr>,
    pub operating_conditions: Group,
}

impl Header {
    pub fn read(path: &Path) -> Result<Header> {
        let library = parse::read(path)?;
        Header::from_library(&library, path)
    }

    pub fn from_library(library: &Group, path: &Path) -> Result<Header> {
        if library.kind != "library" {
            bail!("{}: the top group is {}, not library", path.display(), library.kind);
        }
        let attrs: Vec<Attr> = library.attrs.iter().filter(|attr| KEPT.contains(&attr.name.as_str())).cloned().collect();
        for name in KEPT {
            if !attrs.iter().any(|attr| attr.name == *name) {
                bail!("{}: the library has no {name}", path.display());
            }
        }
        let wanted = library.simple("default_operating_conditions").expect("checked above");
        let operating_conditions = library
            .named("operating_conditions", wanted)
            .with_context(|| format!("{}: default_operating_conditions names {wanted}, which is not defined", path.display()))?
            .clone();
        let header = Header { source: path.to_path_buf(), attrs, operating_conditions };
        // Every figure the project uses must read.
        header.time_unit()?;
        header.capacitance_unit()?;
        header.leakage_unit()?;
        header.voltage_unit()?;
        header.vdd()?;
        header.temperature()?;
        for name in ["input", "output"] {
            for edge in ["rise", "fall"] {
                header.pct(&format!("{name}_threshold_pct_{edge}"))?;
            }
        }
        for edge in ["rise", "fall"] {
            let lower = header.pct(&format!("slew_lower_threshold_pct_{edge}"))?;
            let upper = header.pct(&format!("slew_upper_threshold_pct_{edge}"))?;
            if upper <= lower {
                bail!("{}: the upper slew threshold of {edge} is not above the lower", path.display());
            }
        }
        header.number("slew_derate_from_library")?;
        Ok(header)
    }

    fn attr(&self, name: &str) -> Result<&Attr> {
        self.attrs.iter().find(|attr| attr.name == name).with_context(|| format!("{}: no {name}", self.source.display()))
    }

    pub fn simple(&self, name: &str) -> Result<&str> {
        match &self.attr(name)?.value {
            Value::Simple(text) => Ok(text),
            Value::Complex(_) => bail!("{}: {name} is not a simple attribute", self.source.display()),
        }
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let text = self.simple(name)?;
        text.parse().with_context(|| format!("{}: {name} is '{text}', no number", self.source.display()))
    }

    /// A threshold as a share of the swing.
    pub fn pct(&self, name: &str) -> Result<f64> {
        let value = self.number(name)?;
        if !(0.0..=100.0).contains(&value) {
            bail!("{}: {name} is {value}, outside 0 to 100", self.source.display());
        }
        Ok(value / 100.0)
    }

    /// Seconds per unit of time in the library.
    pub fn time_unit(&self) -> Result<f64> {
        unit(self.simple("time_unit")?, "s").with_context(|| format!("{}: time_unit", self.source.display()))
    }

    pub fn voltage_unit(&self) -> Result<f64> {
        unit(self.simple("voltage_unit")?, "v").with_context(|| format!("{}: voltage_unit", self.source.display()))
    }

    pub fn leakage_unit(&self) -> Result<f64> {
        unit(self.simple("leakage_power_unit")?, "w").with_context(|| format!("{}: leakage_power_unit", self.source.display()))
    }

    /// Farads per unit of capacitance: `capacitive_load_unit (1,ff)`.
    pub fn capacitance_unit(&self) -> Result<f64> {
        let attr = self.attr("capacitive_load_unit")?;
        let Value::Complex(args) = &attr.value else { bail!("{}: capacitive_load_unit is not (number, unit)", self.source.display()) };
        if args.len() != 2 {
            bail!("{}: capacitive_load_unit is not (number, unit)", self.source.display());
        }
        unit(&format!("{}{}", args[0], args[1]), "f").with_context(|| format!("{}: capacitive_load_unit", self.source.display()))
    }

    /// The supply of the operating conditions, in volts.
    pub fn vdd(&self) -> Result<f64> {
        let text = self.operating_conditions.simple("voltage").with_context(|| format!("{}: operating_conditions has no voltage", self.source.display()))?;
        Ok(text.parse::<f64>().with_context(|| format!("{}: voltage '{text}'", self.source.display()))? * self.voltage_unit()?)
    }

    pub fn temperature(&self) -> Result<f64> {
        let text =
            self.operating_conditions.simple("temperature").with_context(|| format!("{}: operating_conditions has no temperature", self.source.display()))?;
        text.parse().with_context(|| format!("{}: temperature '{text}'", self.source.display()))
    }

    /// How long a straight ramp lasts from rail to rail, per second of slew: derate / (upper - lower).
    pub fn ramp_per_slew(&self, edge: &str) -> Result<f64> {
        let span = self.pct(&format!("slew_upper_threshold_pct_{edge}"))? - self.pct(&format!("slew_lower_threshold_pct_{edge}"))?;
        Ok(self.number("slew_derate_from_library")? / span)
    }
}

/// The size of a unit such as "1ps", "1pW", "1V" or "1ff", given the letter of its quantity.
pub fn unit(text: &str, quantity: &str) -> Result<f64> {
    let lower = text.trim().trim_matches('"').to_ascii_lowercase();
    let body = lower.strip_suffix(quantity).with_context(|| format!("'{text}' is not a unit of {quantity}"))?;
    let split = body.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(body.len());
    let (count, prefix) = body.split_at(split);
    let count: f64 = count.trim().parse().with_context(|| format!("'{text}' has no count"))?;
    let scale = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        _ => bail!("'{text}' has an unknown prefix"),
    };
    Ok(count * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units() {
        assert_eq!(unit("1ps", "s").unwrap(), 1e-12);
        assert_eq!(unit("\"1pW\"", "w").unwrap(), 1e-12);
        assert_eq!(unit("1V", "v").unwrap(), 1.0);
        assert_eq!(unit("1ff", "f").unwrap(), 1e-15);
        assert_eq!(unit("10ns", "s").unwrap(), 1e-8);
        assert!(unit("1xs", "s").is_err());
        assert!(unit("ps", "s").is_err());
    }

    #[test]
    fn a_header_missing_an_attribute_fails_naming_it() {
        let text = "library (x) {\n delay_model : table_lookup;\n time_unit : \"1ps\";\n}\n";
        let library = parse::parse(text, Path::new("short.lib")).unwrap();
        let error = Header::from_library(&library, Path::new("short.lib")).unwrap_err().to_string();
        assert!(error.contains("short.lib") && error.contains("capacitive_load_unit"), "{error}");
    }
}
