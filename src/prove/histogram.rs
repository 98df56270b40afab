//! Histograms of error figures, as text and as SVG, with fixed bins so that two runs compare line by line.

use anyhow::{Result, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    /// Bin edges, rising; a value below the first or at or above the last is counted in the end bins.
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
    pub below: usize,
    pub above: usize,
}

impl Histogram {
    /// Counts values into bins of `width` from `low` to `high`.
    pub fn new(values: &[f64], low: f64, high: f64, width: f64) -> Result<Histogram> {
        if !(width > 0.0 && high > low) {
            bail!("a histogram needs low < high and a positive width");
        }
        let bins = ((high - low) / width).round() as usize;
        let edges: Vec<f64> = (0..=bins).map(|at| low + width * at as f64).collect();
        let mut counts = vec![0; bins];
        let (mut below, mut above) = (0, 0);
        for &value in values {
            if !value.is_finite() {
                bail!("a histogram of a non-finite value ({value})");
            }
            if value < low {
                below += 1;
            } else if value >= high {
                above += 1;
            } else {
                let at = (((value - low) / width).floor() as usize).min(bins - 1);
                counts[at] += 1;
            }
        }
        Ok(Histogram { edges, counts, below, above })
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.below + self.above
    }

    /// One line a bin, with a bar of # scaled to the largest bin.
    pub fn text(&self, unit: &str) -> String {
        let most = self.counts.iter().copied().max().unwrap_or(0).max(self.below).max(self.above).max(1);
        let bar = |count: usize| "#".repeat((count * 50).div_ceil(most));
        let mut out = String::new();
        let first = self.edges[0];
        let last = *self.edges.last().expect("edges");
        out.push_str(&format!("{:>18} {:>6}  {}\n", format!("< {first:+.0} {unit}"), self.below, bar(self.below)));
        for (at, count) in self.counts.iter().enumerate() {
            let range = format!("{:+.0} to {:+.0} {unit}", self.edges[at], self.edges[at + 1]);
            out.push_str(&format!("{range:>18} {count:>6}  {}\n", bar(*count)));
        }
        out.push_str(&format!("{:>18} {:>6}  {}\n", format!(">= {last:+.0} {unit}"), self.above, bar(self.above)));
        out
    }

    /// A bar chart, one bar a bin and the two end bins at the sides.
    pub fn svg(&self, title: &str, unit: &str) -> String {
        let bars: Vec<usize> = std::iter::once(self.below).chain(self.counts.iter().copied()).chain(std::iter::once(self.above)).collect();
        let most = bars.iter().copied().max().unwrap_or(0).max(1) as f64;
        let (width, height, left, bottom, top) = (640.0, 300.0, 50.0, 40.0, 30.0);
        let step = (width - left - 10.0) / bars.len() as f64;
        let plot = height - bottom - top;
        let mut out = format!(
            "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width}\" height=\"{height}\" viewBox=\"0 0 {width} {height}\" font-family=\"sans-serif\" font-size=\"11\">\n"
        );
        out.push_str(&format!("<text x=\"{}\" y=\"18\" text-anchor=\"middle\" font-size=\"13\">{}</text>\n", width / 2.0, escape(title)));
        for (at, count) in bars.iter().enumerate() {
            let h = plot * *count as f64 / most;
            let x = left + step * at as f64;
            let fill = if at == 0 || at + 1 == bars.len() { "#b55" } else { "#47a" };
            out.push_str(&format!(
                "<rect x=\"{x:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{h:.1}\" fill=\"{fill}\"><title>{count}</title></rect>\n",
                top + plot - h,
                step * 0.9
            ));
        }
        for (at, edge) in self.edges.iter().enumerate() {
            let x = left + step * (at + 1) as f64;
            out.push_str(&format!("<text x=\"{x:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{edge:+.0}</text>\n", height - bottom + 14.0));
        }
        out.push_str(&format!(
            "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">error ({unit}); red: beyond the ends</text>\n",
            width / 2.0,
            height - 8.0
        ));
        out.push_str(&format!("<text x=\"10\" y=\"{}\">{}</text>\n", top + 10.0, most as usize));
        out.push_str(&format!("<line x1=\"{left}\" y1=\"{}\" x2=\"{}\" y2=\"{}\" stroke=\"black\"/>\n", top + plot, width - 10.0, top + plot));
        out.push_str("</svg>\n");
        out
    }
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

/// The median of the values; the mean of the middle two for an even count.
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("the median of no values");
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("the median of a non-finite value");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn counts_each_value_once_with_edges_to_the_right_bin() {
        let h = Histogram::new(&[-12.0, -5.0, 0.0, 4.9, 5.0, 9.99, 10.0, 30.0], -10.0, 10.0, 5.0).unwrap();
        assert_eq!(h.counts, [0, 1, 2, 2]);
        assert_eq!((h.below, h.above), (1, 2));
        assert_eq!(h.total(), 8);
        assert!(h.text("%").contains("+0 to +5 %"));
        assert!(h.svg("t", "%").starts_with("<svg"));
    }

    #[test]
    fn bad_input_fails() {
        assert!(Histogram::new(&[f64::NAN], 0.0, 1.0, 0.5).is_err());
        assert!(Histogram::new(&[1.0], 1.0, 1.0, 0.5).is_err());
        assert!(median(&[]).is_err());
    }

    #[test]
    fn medians_in_either_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
    }
}
