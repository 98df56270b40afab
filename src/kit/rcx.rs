//! The platform's OpenRCX pattern rules (`rcx_patterns.rules`): per pattern, coupling and ground capacitance per µm at each spacing.

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

/// One row of a `DIST` table. Capacitances in F/µm: the rules hold pF/µm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spacing {
    /// µm, edge to edge.
    pub spacing: f64,
    pub coupling: f64,
    pub ground: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pattern {
    /// The pattern's title line, such as "Metal 2 OVER 1".
    pub title: String,
    /// µm, from `DIST count N width W`.
    pub width: f64,
    pub rows: Vec<Spacing>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Rules {
    pub path: PathBuf,
    pub patterns: Vec<Pattern>,
}

impl Rules {
    pub fn read(path: &Path) -> Result<Rules> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the OpenRCX rules {}", path.display()))?;
        Rules::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Rules> {
        let mut patterns = vec![];
        let mut title: Option<(String, usize)> = None;
        let mut open: Option<(Pattern, usize)> = None;
        for (at, raw) in text.lines().enumerate() {
            let number = at + 1;
            let line = raw.trim();
            let place = || format!("{}:{number}", path.display());
            if let Some((pattern, count)) = open.as_mut() {
                if line.is_empty() {
                    continue;
                }
                if line == "END DIST" {
                    let (done, count) = open.take().expect("an open table");
                    if done.rows.len() != count {
                        bail!("{}: DIST count {count} at line {} but {} rows", place(), done.line, done.rows.len());
                    }
                    patterns.push(done);
                    continue;
                }
                if pattern.rows.len() == *count {
                    bail!("{}: more rows than DIST count {count}, or no END DIST", place());
                }
                let fields: Vec<&str> = line.split_whitespace().collect();
                if fields.len() != 4 {
                    bail!("{}: a DIST row needs 4 numbers, found '{line}'", place());
                }
                let mut values = [0.0f64; 4];
                for (slot, field) in values.iter_mut().zip(&fields) {
                    *slot = field.parse().with_context(|| format!("{}: '{field}' is no number", place()))?;
                    if !(slot.is_finite() && *slot >= 0.0) {
                        bail!("{}: '{field}' is not a finite value of zero or more", place());
                    }
                }
                pattern.rows.push(Spacing { spacing: values[0], coupling: values[1] * 1e-12, ground: values[2] * 1e-12 });
                continue;
            }
            if let Some(rest) = line.strip_prefix("DIST ") {
                let words: Vec<&str> = rest.split_whitespace().collect();
                let ["count", count, "width", width] = words.as_slice() else { bail!("{}: DIST is not 'DIST count N width W'", place()) };
                let count: usize = count.parse().with_context(|| format!("{}: DIST count '{count}'", place()))?;
                let width: f64 = width.parse().with_context(|| format!("{}: DIST width '{width}'", place()))?;
                let Some((name, _)) = title.take() else { bail!("{}: DIST with no pattern title before it", place()) };
                open = Some((Pattern { title: name, width, rows: vec![], line: number }, count));
            } else if line.starts_with("Metal ") {
                title = Some((line.split_whitespace().collect::<Vec<_>>().join(" "), number));
            }
        }
        if let Some((pattern, _)) = open {
            bail!("{}:{}: the DIST table of {} has no END DIST", path.display(), pattern.line, pattern.title);
        }
        Ok(Rules { path: path.to_path_buf(), patterns })
    }

    /// The pattern of one title, such as "Metal 2 OVER 1", with at least one row.
    pub fn pattern(&self, title: &str) -> Result<&Pattern> {
        let found = self.patterns.iter().find(|pattern| pattern.title == title).with_context(|| format!("{}: no pattern '{title}'", self.path.display()))?;
        if found.rows.is_empty() {
            bail!("{}:{}: the pattern '{title}' has no rows", self.path.display(), found.line);
        }
        Ok(found)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "Metal 2 OVER\nWIDTH Table 1 entries:  0.018\n\nMetal 2 OVER 1\nDIST count 2 width 0.018\n0.018 8.71921e-05 1.88692e-05 0.0148563\n0.036 4.79885e-05 2.41921e-05 0.0148563\nEND DIST\n\nMetal 2 RESOVER 1\nDIST count 0 width 0.018\nEND DIST\n";

    #[test]
    fn reads_a_pattern_in_farads_per_um() {
        let rules = Rules::parse(SMALL, Path::new("r.rules")).unwrap();
        let pattern = rules.pattern("Metal 2 OVER 1").unwrap();
        assert_eq!(pattern.width, 0.018);
        assert_eq!(pattern.rows.len(), 2);
        assert!((pattern.rows[0].coupling - 87.1921e-18).abs() < 1e-24);
        assert!((pattern.rows[1].ground - 24.1921e-18).abs() < 1e-24);
        assert!(rules.pattern("Metal 2 RESOVER 1").is_err());
        assert!(rules.pattern("Metal 9 OVER 1").is_err());
    }

    #[test]
    fn garbled_rules_fail_with_file_and_line() {
        let cases = [
            (SMALL.replace("1.88692e-05", "x"), "r.rules:6"),
            (SMALL.replace("DIST count 2", "DIST count 3"), "r.rules:8"),
            (SMALL.replace("0.036 4.79885e-05 2.41921e-05 0.0148563\n", "0.036 4.79885e-05\n"), "r.rules:7"),
            (SMALL.replace("END DIST\n\nMetal 2 RESOVER", "\nMetal 2 RESOVER"), "r.rules:9"),
        ];
        for (text, place) in cases {
            let error = Rules::parse(&text, Path::new("r.rules")).unwrap_err().to_string();
            assert!(error.contains(place), "{error}");
        }
    }
}
