//! The kit's cell netlists (`asap7sc7p5t_28_*.sp`, Calibre xACT extractions): each cell's `.subckt` with the
//! `PM_` subckts that hold its parasitic resistors and capacitors. For ngspice the transistors are renamed `N…`
//! (the osdi BSIM-CMG model is instantiated by an N device), their `W` is dropped (BSIM-CMG takes `nfin`), `$`
//! comments go, and resistors under 0.05 Ω are raised to 0.05 Ω, as signoff simulates the same netlist.

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

/// The least resistor kept. Smaller ones (the kit has 0.03 Ω diffusion pieces) stall ngspice's time step.
pub const LEAST_OHMS: f64 = 0.05;

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    /// Logical lines (continuations joined, comments removed), between `.subckt` and `.ends`.
    pub lines: Vec<(usize, String)>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct SpiceFile {
    pub path: PathBuf,
    pub subckts: HashMap<String, Subckt>,
}

/// One cell, ready to include: its subckt and the ones it calls.
#[derive(Debug, Clone, PartialEq)]
pub struct CellNetlist {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
    pub source: PathBuf,
}

impl SpiceFile {
    pub fn read(path: &Path) -> Result<SpiceFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the kit netlist {}", path.display()))?;
        SpiceFile::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<SpiceFile> {
        let mut logical: Vec<(usize, String)> = vec![];
        for (at, raw) in text.lines().enumerate() {
            let number = at + 1;
            let line = raw.split('$').next().unwrap_or("").trim_end();
            if line.trim_start().starts_with('*') || line.trim().is_empty() {
                continue;
            }
            if let Some(rest) = line.strip_prefix('+') {
                match logical.last_mut() {
                    Some((_, last)) => {
                        last.push(' ');
                        last.push_str(rest.trim());
                    }
                    None => bail!("{}:{number}: a continuation line with nothing before it", path.display()),
                }
            } else {
                logical.push((number, line.trim().to_string()));
            }
        }
        let mut subckts = HashMap::new();
        let mut open: Option<Subckt> = None;
        for (number, line) in logical {
            let words: Vec<&str> = line.split_whitespace().collect();
            let head = words[0].to_ascii_lowercase();
            match (head.as_str(), open.as_mut()) {
                (".subckt", None) => {
                    if words.len() < 2 {
                        bail!("{}:{number}: .subckt with no name", path.display());
                    }
                    open = Some(Subckt {
                        name: words[1].to_string(),
                        ports: words[2..].iter().map(|word| word.to_string()).collect(),
                        lines: vec![],
                        line: number,
                    });
                }
                (".subckt", Some(inner)) => bail!("{}:{number}: .subckt inside {} (line {}), which has no .ends", path.display(), inner.name, inner.line),
                (".ends", Some(_)) => {
                    let done = open.take().expect("an open subckt");
                    subckts.insert(done.name.to_ascii_lowercase(), done);
                }
                (".ends", None) => bail!("{}:{number}: .ends with no .subckt", path.display()),
                (_, Some(inner)) => {
                    check_element(&words, path, number)?;
                    inner.lines.push((number, line.clone()));
                }
                (_, None) => bail!("{}:{number}: '{}' outside any .subckt", path.display(), words[0]),
            }
        }
        if let Some(inner) = open {
            bail!("{}:{}: .subckt {} has no .ends", path.display(), inner.line, inner.name);
        }
        Ok(SpiceFile { path: path.to_path_buf(), subckts })
    }

    /// The cell as ngspice runs it, or None where this file lacks it.
    pub fn cell(&self, name: &str) -> Result<Option<CellNetlist>> {
        let Some(top) = self.subckts.get(&name.to_ascii_lowercase()) else {
            return Ok(None);
        };
        let mut order: Vec<&Subckt> = vec![];
        self.collect(top, &mut order, &mut vec![])?;
        let file = self.path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
        let mut text = format!("* {} from the kit's {file}, for ngspice (devices N..., no W, R >= {LEAST_OHMS} ohm)\n", top.name);
        for part in &order {
            text.push_str(&format!(".subckt {} {}\n", part.name, part.ports.join(" ")));
            for (number, line) in &part.lines {
                text.push_str(&for_ngspice(line, &self.path, *number)?);
                text.push('\n');
            }
            text.push_str(".ends\n");
        }
        Ok(Some(CellNetlist { name: top.name.clone(), ports: top.ports.clone(), text, source: self.path.clone() }))
    }

    fn collect<'a>(&'a self, part: &'a Subckt, order: &mut Vec<&'a Subckt>, above: &mut Vec<String>) -> Result<()> {
        if order.iter().any(|done| done.name == part.name) {
            return Ok(());
        }
        if above.contains(&part.name) {
            bail!("{}: .subckt {} calls itself", self.path.display(), part.name);
        }
        above.push(part.name.clone());
        for (number, line) in &part.lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words[0].starts_with(['x', 'X']) {
                let called = words.iter().rev().find(|word| !word.contains('=')).expect("checked element");
                let inner = self.subckts.get(&called.to_ascii_lowercase()).with_context(|| {
                    format!("{}:{number}: {} calls .subckt {called}, which the file lacks", self.path.display(), words[0])
                })?;
                self.collect(inner, order, above)?;
            }
        }
        above.pop();
        order.push(part);
        Ok(())
    }
}

fn check_element(words: &[&str], path: &Path, number: usize) -> Result<()> {
    let least = match words[0].chars().next().map(|c| c.to_ascii_lowercase()) {
        Some('r' | 'c') => 4,
        Some('m' | 'n') => 6,
        Some('x') => 3,
        _ => bail!("{}:{number}: '{}' is no element that a kit netlist holds (r, c, m, n or x)", path.display(), words[0]),
    };
    if words.len() < least {
        bail!("{}:{number}: {} has {} fields, fewer than {least}", path.display(), words[0], words.len());
    }
    if matches!(words[0].chars().next(), Some('r' | 'R' | 'c' | 'C')) && spice_number(words[3]).is_none() {
        bail!("{}:{number}: the value of {} is '{}', which is no number", path.display(), words[0], words[3]);
    }
    Ok(())
}

/// One element line as ngspice runs it.
fn for_ngspice(line: &str, path: &Path, number: usize) -> Result<String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    match words[0].chars().next().map(|c| c.to_ascii_lowercase()) {
        Some('m') => {
            let name = if words[0].starts_with(['N', 'n']) { words[0].to_string() } else { format!("N{}", words[0]) };
            let kept: Vec<&str> = words[1..].iter().copied().filter(|word| !word.to_ascii_lowercase().starts_with("w=")).collect();
            Ok(format!("{name} {}", kept.join(" ")))
        }
        Some('r') => {
            let ohms = spice_number(words[3]).with_context(|| format!("{}:{number}: bad resistor value", path.display()))?;
            if ohms < LEAST_OHMS {
                let mut raised: Vec<String> = words.iter().map(|word| word.to_string()).collect();
                raised[3] = format!("{LEAST_OHMS}");
                Ok(raised.join(" "))
            } else {
                Ok(words.join(" "))
            }
        }
        _ => Ok(words.join(" ")),
    }
}

/// A SPICE number with its scale suffix (f, p, n, u, m, k, meg, g, t).
pub fn spice_number(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let mantissa = mantissa.strip_suffix('e').unwrap_or(mantissa);
    let value: f64 = mantissa.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('f') => 1e-15,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('t') => 1e12,
        _ => return None,
    };
    Some(value * scale).filter(|value| value.is_finite())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "* a two-level cell\n.subckt PM_X%A vss 3 4\nc1 3 vss 0.01f $X=1\nr1 3 4 0.03 $w=1\n+ $Y=2\n.ends\n\
.subckt X VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0\nx_a vss A N_g\n+ PM_X%A\n.ends\n";

    #[test]
    fn renames_devices_drops_w_and_raises_tiny_resistors() {
        let file = SpiceFile::parse(SMALL, Path::new("small.sp")).unwrap();
        let cell = file.cell("x").unwrap().unwrap();
        assert_eq!(cell.ports, ["VSS", "VDD", "A", "Y"]);
        assert!(cell.text.contains("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3\n"), "{}", cell.text);
        assert!(cell.text.contains("r1 3 4 0.05\n"), "{}", cell.text);
        assert!(!cell.text.contains('$'));
        // The parasitic part comes before the cell that calls it.
        assert!(cell.text.find(".subckt PM_X%A").unwrap() < cell.text.find(".subckt X ").unwrap());
    }

    #[test]
    fn the_ngspice_text_reads_back() {
        let cell = SpiceFile::parse(SMALL, Path::new("small.sp")).unwrap().cell("X").unwrap().unwrap();
        let again = SpiceFile::parse(&cell.text, Path::new("again.sp")).unwrap().cell("X").unwrap().unwrap();
        assert_eq!(again.text.lines().skip(1).collect::<Vec<_>>(), cell.text.lines().skip(1).collect::<Vec<_>>());
    }

    #[test]
    fn unknown_cell_is_none() {
        let file = SpiceFile::parse(SMALL, Path::new("small.sp")).unwrap();
        assert!(file.cell("nokit").unwrap().is_none());
    }

    #[test]
    fn garbled_netlists_fail_with_file_and_line() {
        let cases = [
            (".subckt X A\nM0 Y A\n.ends\n", "small.sp:2"),
            (".subckt X A\nr1 1 2 ohms\n.ends\n", "small.sp:2"),
            (".subckt X A\nr1 1 2 1\n", "small.sp:1"),
            (".subckt X A\nq1 1 2 3\n.ends\n", "small.sp:2"),
            ("+ c1 1 2 3\n", "small.sp:1"),
        ];
        for (text, place) in cases {
            let error = SpiceFile::parse(text, Path::new("small.sp")).unwrap_err().to_string();
            assert!(error.contains(place), "{text:?} gave {error}");
        }
    }

    #[test]
    fn a_missing_called_subckt_fails() {
        let file = SpiceFile::parse(".subckt X A\nx1 A PM_GONE\n.ends\n", Path::new("small.sp")).unwrap();
        assert!(file.cell("X").unwrap_err().to_string().contains("PM_GONE"));
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("0.5f"), Some(0.5e-15));
        assert_eq!(spice_number("2e-08"), Some(2e-8));
        assert_eq!(spice_number("1meg"), Some(1e6));
        assert_eq!(spice_number("3k"), Some(3e3));
        assert_eq!(spice_number("x"), None);
    }
}
