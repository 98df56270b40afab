//! The NLDM timing model that the delay calculator looks arcs up in, read from one or more Liberty files.

use std::collections::BTreeMap;
use std::fmt;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use anyhow::{Context, Result, bail};

use super::fits::FitFile;
use super::function::{self, Expr};
use super::header::unit;
use super::parse::{self, Attr, Group, Value};
use super::table::{Table, ends, inside};
use crate::ccsn::{Caps, Ccsn, CcsnStage, Model, RampShape, StageType, VoltageVector};

pub use super::{Curve, Receiver};

/// The header figures of one file, in seconds, farads, volts and fractions of the swing.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryHeader {
    pub name: String,
    pub source: PathBuf,
    /// Seconds per time unit of the file.
    pub time_unit: f64,
    /// Farads per capacitance unit of the file.
    pub capacitance_unit: f64,
    pub input_threshold: RiseFall,
    pub output_threshold: RiseFall,
    pub slew_lower_threshold: RiseFall,
    pub slew_upper_threshold: RiseFall,
    pub slew_derate: f64,
    pub nominal_voltage: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RiseFall {
    pub rise: f64,
    pub fall: f64,
}

impl LibraryHeader {
    /// The input ramps of the library's tables: full swing over the slew thresholds' span and the derate, from
    /// `ccsn::RAMP_START`. Rising and falling ramps must be alike per slew.
    pub fn ramp_shape(&self) -> Result<RampShape> {
        let per = |lower: f64, upper: f64| self.slew_derate / (upper - lower);
        let (rise, fall) = (per(self.slew_lower_threshold.rise, self.slew_upper_threshold.rise), per(self.slew_lower_threshold.fall, self.slew_upper_threshold.fall));
        if !(rise.is_finite() && rise > 0.0 && (rise - fall).abs() <= 1e-12 * rise) {
            bail!("{}: the rising and falling ramps differ per slew ({rise} and {fall}), which the CCS noise driver does not take", self.source.display());
        }
        Ok(RampShape { per_slew: rise, threshold_rise: self.input_threshold.rise, threshold_fall: self.input_threshold.fall, start: crate::ccsn::RAMP_START })
    }

    /// The time between the slew thresholds is the table slew times the derate (Liberty Reference Manual, slew_derate_from_library).
    pub fn threshold_slew(&self, table_slew: f64) -> f64 {
        table_slew * self.slew_derate
    }

    /// The index_1 value for a slew measured between the slew thresholds.
    pub fn table_slew(&self, threshold_slew: f64) -> f64 {
        threshold_slew / self.slew_derate
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Internal,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    /// Farads.
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    /// CCS `receiver_capacitance`; None where the pin has none.
    pub receiver: Option<Receiver>,
    pub line: usize,
}

impl Pin {
    /// Farads before and after the input crosses its threshold, for an input edge of `slew` seconds, linear
    /// in slew between the index points.
    pub fn first_second(&self, rising: bool, slew: f64) -> Result<(f64, f64)> {
        let edge = if rising { "rising" } else { "falling" };
        let receiver = self.receiver.as_ref().with_context(|| format!("the pin {} (line {}) has no receiver_capacitance", self.name, self.line))?;
        let Some(x) = inside(&receiver.slews, slew) else {
            let (low, high) = ends(&receiver.slews);
            bail!(
                "the pin {} (line {}): a {edge} slew of {:.4} ps lies outside its receiver_capacitance index, {:.4} to {:.4} ps",
                self.name,
                self.line,
                slew * 1e12,
                low * 1e12,
                high * 1e12
            );
        };
        let (first, second) = if rising { (&receiver.first_rise, &receiver.second_rise) } else { (&receiver.first_fall, &receiver.second_fall) };
        Ok((linear(&receiver.slews, first, x), linear(&receiver.slews, second, x)))
    }
}

/// Linear between the two index points around x, which lies on the index.
fn linear(index: &[f64], values: &[f64], x: f64) -> f64 {
    if index.len() == 1 {
        return values[0];
    }
    let upper = index.partition_point(|&point| point < x).clamp(1, index.len() - 1);
    let (x0, x1) = (index[upper - 1], index[upper]);
    let (y0, y1) = (values[upper - 1], values[upper]);
    y0 + (y1 - y0) * (x - x0) / (x1 - x0)
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingCell {
    pub name: String,
    /// The position of the cell's file in `TimingLibrary::libraries`.
    pub library: usize,
    pub line: usize,
    pub pins: Vec<Pin>,
    pub arcs: Vec<TimingArc>,
}

impl TimingCell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|pin| matches!(pin.direction, Direction::Input | Direction::Inout))
    }
}

/// One NLDM table: index_1 is the input slew in seconds, index_2 the load in farads, the values seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct NldmTable {
    pub name: &'static str,
    pub line: usize,
    pub table: Table,
}

impl NldmTable {
    pub fn slew_range(&self) -> (f64, f64) {
        ends(&self.table.index_1)
    }

    pub fn load_range(&self) -> (f64, f64) {
        ends(&self.table.index_2)
    }
}

/// The slews and loads that both tables of an output edge accept.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IndexRanges {
    pub slew: (f64, f64),
    pub load: (f64, f64),
}

/// One `timing ()` group of an output pin, for one related pin.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_sense: Option<TimingSense>,
    pub timing_type: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub cell_rise: Option<NldmTable>,
    pub cell_fall: Option<NldmTable>,
    pub rise_transition: Option<NldmTable>,
    pub fall_transition: Option<NldmTable>,
    /// `steady_state_current_low` and `steady_state_current_high`, in volts and amps into the pin.
    pub held_low: Option<Curve>,
    pub held_high: Option<Curve>,
    /// `ccsn_first_stage` and `ccsn_last_stage`, in volts, amps, farads and seconds.
    pub ccsn: Option<Ccsn>,
    pub source: PathBuf,
    pub line: usize,
    condition: Option<Expr>,
    /// The CCS noise model's fitted capacitances, [fall, rise], found once on first use.
    fitted: std::sync::OnceLock<std::result::Result<[Caps; 2], String>>,
    fits: Option<Arc<FitFile>>,
}

impl TimingArc {
    /// The fitted capacitances of the arc's CCS noise model ([fall, rise], see `Model::fit`), with the ramps of
    /// its library's thresholds; taken from the fit file beside the Liberty, or fitted on the first call, and kept.
    pub fn ccsn_caps(&self, header: &LibraryHeader) -> Result<[Caps; 2]> {
        let ccsn = self.ccsn.as_ref().with_context(|| format!("{}:{}: {self} has no CCS noise model", self.source.display(), self.line))?;
        let found = self.fitted.get_or_init(|| {
            if let Some(caps) = self.fits.as_ref().and_then(|fits| fits.get(self.line, &self.related_pin)) {
                return Ok(caps);
            }
            let name = format!("{}:{}: {self}", self.source.display(), self.line);
            let fit = || -> Result<[Caps; 2]> {
                let shape = header.ramp_shape()?;
                Model::of(ccsn, &name)?.fit(ccsn, &shape, header.nominal_voltage, &name)
            };
            let fitted = fit().map_err(|error| format!("{error:#}"));
            if let (Ok(caps), Some(fits)) = (&fitted, &self.fits) {
                fits.put(self.line, &self.related_pin, *caps);
            }
            fitted
        });
        found.clone().map_err(|error| anyhow::anyhow!(error))
    }

    /// Seconds from the input crossing its threshold to the output crossing its own.
    pub fn delay(&self, output_rising: bool, slew: f64, load: f64) -> Result<f64> {
        let name = if output_rising { "cell_rise" } else { "cell_fall" };
        self.look_up(name, slew, load)
    }

    /// The output slew in seconds as the library states it, the table value before `LibraryHeader::threshold_slew`.
    pub fn transition(&self, output_rising: bool, slew: f64, load: f64) -> Result<f64> {
        let name = if output_rising { "rise_transition" } else { "fall_transition" };
        self.look_up(name, slew, load)
    }

    pub fn table(&self, name: &str) -> Result<&NldmTable> {
        let found = match name {
            "cell_rise" => &self.cell_rise,
            "cell_fall" => &self.cell_fall,
            "rise_transition" => &self.rise_transition,
            "fall_transition" => &self.fall_transition,
            _ => bail!("{name} is not one of the four NLDM tables"),
        };
        found.as_ref().with_context(|| format!("{}:{}: {self} has no {name} table", self.source.display(), self.line))
    }

    /// The overlap of the delay and transition indices of one output edge.
    pub fn ranges(&self, output_rising: bool) -> Result<IndexRanges> {
        let (delay, transition) = if output_rising { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        let (delay, transition) = (self.table(delay)?, self.table(transition)?);
        let overlap = |a: (f64, f64), b: (f64, f64)| (a.0.max(b.0), a.1.min(b.1));
        Ok(IndexRanges { slew: overlap(delay.slew_range(), transition.slew_range()), load: overlap(delay.load_range(), transition.load_range()) })
    }

    /// True where a look-up asked for `when` and got this arc because it is the pin pair's only group and
    /// carries no condition (the shipped INVx1, BUFx8 and NAND2xp5 are timed that way).
    pub fn stands_in_for(&self, when: Option<&str>) -> bool {
        when.is_some() && self.when.is_none()
    }

    fn look_up(&self, name: &str, slew: f64, load: f64) -> Result<f64> {
        let table = self.table(name)?;
        let place = || format!("{}:{}", self.source.display(), table.line);
        let point = format!("slew {:.4} ps, load {:.4} fF", slew * 1e12, load * 1e15);
        let Some(x) = inside(&table.table.index_1, slew) else {
            let (low, high) = table.slew_range();
            bail!("{}: {self} {name}: the point ({point}) lies outside index_1, {:.4} to {:.4} ps", place(), low * 1e12, high * 1e12);
        };
        let Some(y) = inside(&table.table.index_2, load) else {
            let (low, high) = table.load_range();
            bail!("{}: {self} {name}: the point ({point}) lies outside index_2, {:.4} to {:.4} fF", place(), low * 1e15, high * 1e15);
        };
        Ok(table.table.interpolate(x, y))
    }
}

impl fmt::Display for TimingArc {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} {}->{}", self.cell, self.related_pin, self.pin)?;
        match &self.when {
            Some(when) => write!(f, " when \"{when}\""),
            None => write!(f, " (no when)"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimingLibrary {
    pub libraries: Vec<LibraryHeader>,
    cells: BTreeMap<String, TimingCell>,
}

impl TimingLibrary {
    pub fn read(paths: &[PathBuf]) -> Result<TimingLibrary> {
        if paths.is_empty() {
            bail!("no Liberty file given");
        }
        let mut found = TimingLibrary { libraries: vec![], cells: BTreeMap::new() };
        for path in paths {
            let text = read_text(path)?;
            let group = parse::parse(&text, path)?;
            found.add(&group, path, Some(Arc::new(FitFile::beside(path, &text))))?;
        }
        Ok(found)
    }

    fn add(&mut self, group: &Group, path: &Path, fits: Option<Arc<FitFile>>) -> Result<()> {
        let header = read_header(group, path)?;
        let (templates, curves) = read_templates(group, path)?;
        let reader = Reader { path, header: &header, templates, curves, units: read_iv_units(group, path)?, fits };
        let library = self.libraries.len();
        for cell_group in group.all("cell") {
            let cell = reader.cell(cell_group, library)?;
            // As OpenSTA links, the first file read that defines a cell serves it; within one file a cell is
            // defined once
            if let Some(earlier) = self.cells.get(&cell.name) {
                if earlier.library == library {
                    bail!("the cell {} is defined twice in one file, at {}:{} and at {}:{}", cell.name, path.display(), earlier.line, path.display(), cell.line);
                }
                continue;
            }
            self.cells.insert(cell.name.clone(), cell);
        }
        self.libraries.push(header);
        Ok(())
    }

    pub fn cells(&self) -> impl Iterator<Item = &TimingCell> {
        self.cells.values()
    }

    pub fn cell(&self, name: &str) -> Result<&TimingCell> {
        self.cells.get(name).with_context(|| {
            let files: Vec<String> = self.libraries.iter().map(|header| header.source.display().to_string()).collect();
            format!("the cell {name} is in none of the Liberty files read ({})", files.join(", "))
        })
    }

    /// The file that the cell was read from.
    pub fn source(&self, cell: &str) -> Result<&Path> {
        Ok(&self.header(cell)?.source)
    }

    pub fn header(&self, cell: &str) -> Result<&LibraryHeader> {
        Ok(&self.libraries[self.cell(cell)?.library])
    }

    /// The arc from `from` to `to` under `when`, which is matched as a Boolean function of the side inputs.
    /// A pin pair timed by one group without `when` answers any `when` (see `TimingArc::stands_in_for`).
    pub fn arc(&self, cell: &str, from: &str, to: &str, when: Option<&str>) -> Result<&TimingArc> {
        let found = self.cell(cell)?;
        let pair: Vec<&TimingArc> = found.arcs.iter().filter(|arc| arc.related_pin == from && arc.pin == to).collect();
        let listing = || {
            let lines: Vec<String> = found
                .arcs
                .iter()
                .map(|arc| {
                    let sense = arc.timing_sense.map(TimingSense::liberty).unwrap_or("no timing_sense");
                    format!("  {arc}, {sense}, line {}", arc.line)
                })
                .collect();
            format!("The arcs of {cell} in {} are:\n{}", self.libraries[found.library].source.display(), lines.join("\n"))
        };

        // Unconditional look-up
        let Some(text) = when else {
            let unconditional: Vec<&TimingArc> = pair.iter().copied().filter(|arc| arc.when.is_none()).collect();
            match unconditional.as_slice() {
                [arc] => return Ok(arc),
                [] => bail!("{cell}: no timing group from {from} to {to} is without when. {}", listing()),
                _ => bail!("{cell}: {} timing groups from {from} to {to} are without when. {}", unconditional.len(), listing()),
            }
        };

        // Conditional look-up
        let asked = function::parse(text).with_context(|| format!("{cell}: the when asked for from {from} to {to}"))?;
        let side: Vec<String> = found.inputs().map(|pin| pin.name.clone()).filter(|name| name != from).collect();
        let mut matching = vec![];
        for arc in &pair {
            if let Some(condition) = &arc.condition
                && same_function(condition, &asked, &side).with_context(|| format!("{cell}: when \"{text}\" against line {}", arc.line))?
            {
                matching.push(*arc);
            }
        }
        match (matching.as_slice(), pair.as_slice()) {
            ([arc], _) => Ok(arc),
            ([], [only]) if only.when.is_none() => Ok(only),
            ([], _) => bail!("{cell}: no timing group from {from} to {to} has when \"{text}\". {}", listing()),
            _ => bail!("{cell}: {} timing groups from {from} to {to} have when \"{text}\". {}", matching.len(), listing()),
        }
    }
}

/// Whether two expressions agree on every state of the pins in `pins` and of any other pin they name.
fn same_function(a: &Expr, b: &Expr, pins: &[String]) -> Result<bool> {
    let mut names: Vec<String> = vec![];
    for name in pins.iter().cloned().chain(a.pins()).chain(b.pins()) {
        if !names.contains(&name) {
            names.push(name);
        }
    }
    if names.len() > 20 {
        bail!("{} pins are too many to compare two conditions state by state", names.len());
    }
    Ok((0..1u32 << names.len()).all(|code| {
        let level = |name: &str| names.iter().position(|known| known == name).is_some_and(|at| code >> at & 1 == 1);
        a.eval(&level) == b.eval(&level)
    }))
}

/// The text of a `.lib` or `.lib.gz`.
fn read_text(path: &Path) -> Result<String> {
    if path.extension().is_none_or(|ext| ext != "gz") {
        return parse::read_text(path);
    }
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut text = vec![];
    if let Err(error) = flate2::read::GzDecoder::new(bytes.as_slice()).read_to_end(&mut text) {
        // The decoder hands over what it inflated before the break, so we can still give the line.
        let line = text.iter().filter(|&&byte| byte == b'\n').count() + 1;
        bail!("{}:{line}: the gzip stream breaks off here ({error}), so the Liberty text is cut", path.display());
    }
    String::from_utf8(text).with_context(|| format!("{} is not UTF-8 text", path.display()))
}

fn simple_attr<'a>(group: &'a Group, name: &str) -> Option<(&'a str, usize)> {
    group.attrs.iter().find_map(|attr| match &attr.value {
        Value::Simple(text) if attr.name == name => Some((text.as_str(), attr.line)),
        _ => None,
    })
}

fn complex_attr<'a>(group: &'a Group, name: &str) -> Option<&'a Attr> {
    group.attrs.iter().find(|attr| attr.name == name && matches!(attr.value, Value::Complex(_)))
}

fn args(attr: &Attr) -> &[String] {
    match &attr.value {
        Value::Complex(args) => args,
        Value::Simple(_) => &[],
    }
}

fn read_header(library: &Group, path: &Path) -> Result<LibraryHeader> {
    if library.kind != "library" {
        bail!("{}:{}: the top group is {}, not library", path.display(), library.line, library.kind);
    }
    let at = |line: usize| format!("{}:{line}", path.display());
    let simple = |name: &str| simple_attr(library, name).with_context(|| format!("{}: the library {} has no {name}", at(library.line), library.name()));
    let number = |name: &str| -> Result<f64> {
        let (text, line) = simple(name)?;
        let value: f64 = text.parse().with_context(|| format!("{}: {name} is '{text}', not a number", at(line)))?;
        if !value.is_finite() {
            bail!("{}: {name} is '{text}', not a finite number", at(line));
        }
        Ok(value)
    };
    let fraction = |name: &str| -> Result<f64> {
        let value = number(name)?;
        if !(0.0..=100.0).contains(&value) {
            bail!("{}: {name} is {value}, outside 0 to 100", at(simple(name)?.1));
        }
        Ok(value / 100.0)
    };
    let both = |stem: &str| -> Result<RiseFall> { Ok(RiseFall { rise: fraction(&format!("{stem}_rise"))?, fall: fraction(&format!("{stem}_fall"))? }) };

    // Units
    let (text, line) = simple("time_unit")?;
    let time_unit = unit(text, "s").with_context(|| format!("{}: time_unit", at(line)))?;
    let (text, line) = simple("voltage_unit")?;
    let voltage_unit = unit(text, "v").with_context(|| format!("{}: voltage_unit", at(line)))?;
    let load = complex_attr(library, "capacitive_load_unit")
        .with_context(|| format!("{}: the library {} has no capacitive_load_unit", at(library.line), library.name()))?;
    let capacitance_unit = match args(load) {
        [count, name] => unit(&format!("{count}{name}"), "f").with_context(|| format!("{}: capacitive_load_unit", at(load.line)))?,
        _ => bail!("{}: capacitive_load_unit is not (count, unit)", at(load.line)),
    };

    // Thresholds and derate
    let header = LibraryHeader {
        name: library.name().to_string(),
        source: path.to_path_buf(),
        time_unit,
        capacitance_unit,
        input_threshold: both("input_threshold_pct")?,
        output_threshold: both("output_threshold_pct")?,
        slew_lower_threshold: both("slew_lower_threshold_pct")?,
        slew_upper_threshold: both("slew_upper_threshold_pct")?,
        slew_derate: number("slew_derate_from_library")?,
        nominal_voltage: number("nom_voltage")? * voltage_unit,
    };
    if header.slew_upper_threshold.rise <= header.slew_lower_threshold.rise || header.slew_upper_threshold.fall <= header.slew_lower_threshold.fall {
        bail!("{}: an upper slew threshold is not above the lower", at(library.line));
    }
    if header.slew_derate <= 0.0 {
        bail!("{}: slew_derate_from_library is {}, not above zero", at(simple("slew_derate_from_library")?.1), header.slew_derate);
    }
    Ok(header)
}

struct Template {
    variables: Vec<String>,
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
    index_3: Option<Vec<f64>>,
    line: usize,
}

/// Volts and amps per unit of the file. A file without a current_unit reads until a curve needs it.
struct IvUnits {
    voltage: f64,
    current: Option<f64>,
}

fn read_iv_units(library: &Group, path: &Path) -> Result<IvUnits> {
    let read = |name: &str, quantity: &str| -> Result<Option<f64>> {
        let Some((text, line)) = simple_attr(library, name) else { return Ok(None) };
        unit(text, quantity).map(Some).with_context(|| format!("{}:{line}: {name}", path.display()))
    };
    let voltage = read("voltage_unit", "v")?.with_context(|| format!("{}:{}: the library has no voltage_unit", path.display(), library.line))?;
    Ok(IvUnits { voltage, current: read("current_unit", "a")? })
}

/// The table templates and the curve templates, by name.
fn read_templates(library: &Group, path: &Path) -> Result<(BTreeMap<String, Template>, BTreeMap<String, Template>)> {
    let tables = read_template_kind(library, path, "lu_table_template")?;
    let curves = read_template_kind(library, path, "iv_lut_template")?;
    for (name, template) in &curves {
        if template.variables != ["iv_output_voltage"] {
            bail!(
                "{}:{}: iv_lut_template {name} is over ({}), where (iv_output_voltage) is needed",
                path.display(),
                template.line,
                template.variables.join(", ")
            );
        }
    }
    Ok((tables, curves))
}

fn read_template_kind(library: &Group, path: &Path, kind: &str) -> Result<BTreeMap<String, Template>> {
    let mut found = BTreeMap::new();
    for group in library.all(kind) {
        let variables =
            ["variable_1", "variable_2", "variable_3"].iter().filter_map(|name| simple_attr(group, name)).map(|(text, _)| text.to_string()).collect();
        let index = |name: &str| -> Result<Option<Vec<f64>>> {
            complex_attr(group, name)
                .map(|attr| parse::numbers(args(attr), &format!("{}:{}: {name} of {kind} {}", path.display(), attr.line, group.name())))
                .transpose()
        };
        let template = Template { variables, index_1: index("index_1")?, index_2: index("index_2")?, index_3: index("index_3")?, line: group.line };
        found.insert(group.name().to_string(), template);
    }
    Ok(found)
}

struct Reader<'a> {
    path: &'a Path,
    header: &'a LibraryHeader,
    templates: BTreeMap<String, Template>,
    curves: BTreeMap<String, Template>,
    units: IvUnits,
    fits: Option<Arc<FitFile>>,
}

impl Reader<'_> {
    fn at(&self, line: usize) -> String {
        format!("{}:{line}", self.path.display())
    }

    fn cell(&self, group: &Group, library: usize) -> Result<TimingCell> {
        let name = group.name().to_string();
        let mut cell = TimingCell { name, library, line: group.line, pins: vec![], arcs: vec![] };
        for pin_group in group.all("pin") {
            let direction = self.direction(pin_group)?;
            for pin_name in &pin_group.args {
                if cell.pin(pin_name).is_some() {
                    bail!("{}: the cell {} has the pin {pin_name} twice", self.at(pin_group.line), cell.name);
                }
                let pin = Pin {
                    name: pin_name.clone(),
                    direction,
                    function: simple_attr(pin_group, "function").map(|(text, _)| text.to_string()),
                    capacitance: self.capacitance(pin_group, "capacitance")?,
                    rise_capacitance: self.capacitance(pin_group, "rise_capacitance")?,
                    fall_capacitance: self.capacitance(pin_group, "fall_capacitance")?,
                    receiver: self.receiver(pin_group, &cell.name, pin_name)?,
                    line: pin_group.line,
                };
                if matches!(direction, Direction::Output | Direction::Inout) {
                    for timing in pin_group.all("timing") {
                        cell.arcs.extend(self.timing(timing, &cell.name, pin_name)?);
                    }
                }
                cell.pins.push(pin);
            }
        }
        Ok(cell)
    }

    fn direction(&self, pin: &Group) -> Result<Direction> {
        let (text, line) = simple_attr(pin, "direction").with_context(|| format!("{}: the pin {} has no direction", self.at(pin.line), pin.name()))?;
        Ok(match text {
            "input" => Direction::Input,
            "output" => Direction::Output,
            "inout" => Direction::Inout,
            "internal" => Direction::Internal,
            _ => bail!("{}: the direction '{text}' of the pin {} is not input, output, inout or internal", self.at(line), pin.name()),
        })
    }

    fn capacitance(&self, pin: &Group, name: &str) -> Result<Option<f64>> {
        let Some((text, line)) = simple_attr(pin, name) else { return Ok(None) };
        let value: f64 = text.parse().with_context(|| format!("{}: {name} of the pin {} is '{text}', not a number", self.at(line), pin.name()))?;
        if !value.is_finite() {
            bail!("{}: {name} of the pin {} is '{text}', not a finite number", self.at(line), pin.name());
        }
        Ok(Some(value * self.header.capacitance_unit))
    }

    fn receiver(&self, pin: &Group, cell: &str, name: &str) -> Result<Option<Receiver>> {
        let mut groups = pin.all("receiver_capacitance");
        let Some(group) = groups.next() else { return Ok(None) };
        if let Some(second) = groups.next() {
            bail!("{}: {cell} pin {name} has a second receiver_capacitance", self.at(second.line));
        }
        let mut slews: Option<(Vec<f64>, usize)> = None;
        let mut found = vec![];
        for kind in ["receiver_capacitance1_rise", "receiver_capacitance1_fall", "receiver_capacitance2_rise", "receiver_capacitance2_fall"] {
            let what = format!("{cell} pin {name} {kind}");
            let mut tables = group.all(kind);
            let table = tables.next().with_context(|| format!("{}: the receiver_capacitance of {cell} pin {name} has no {kind}", self.at(group.line)))?;
            if let Some(second) = tables.next() {
                bail!("{}: {what} is given twice", self.at(second.line));
            }
            let template = self
                .templates
                .get(table.name())
                .with_context(|| format!("{}: {what} names the template '{}', which the library does not define", self.at(table.line), table.name()))?;
            if template.variables != ["input_net_transition"] {
                bail!(
                    "{}: {what} uses the template {} (line {}) over ({}), where (input_net_transition) is needed",
                    self.at(table.line),
                    table.name(),
                    template.line,
                    template.variables.join(", ")
                );
            }
            let index = match complex_attr(table, "index_1") {
                Some(attr) => parse::numbers(args(attr), &format!("{}: {what} index_1", self.at(attr.line)))?,
                None => template.index_1.clone().with_context(|| format!("{}: {what} has no index_1, nor has its template {}", self.at(table.line), table.name()))?,
            };
            if index.is_empty() || index.windows(2).any(|pair| pair[1] <= pair[0]) {
                bail!("{}: {what} has an index_1 that is empty or does not rise", self.at(table.line));
            }
            let values = complex_attr(table, "values").with_context(|| format!("{}: {what} has no values", self.at(table.line)))?;
            let numbers = parse::numbers(args(values), &format!("{}: {what} values", self.at(values.line)))?;
            if numbers.len() != index.len() {
                bail!("{}: {what} has {} values for {} points of index_1", self.at(values.line), numbers.len(), index.len());
            }
            match &slews {
                None => slews = Some((index, table.line)),
                Some((first, line)) if *first != index => {
                    bail!("{}: {what} has an index_1 other than that of line {line}, where one index for all four is needed", self.at(table.line))
                }
                Some(_) => {}
            }
            found.push(numbers.iter().map(|value| value * self.header.capacitance_unit).collect::<Vec<f64>>());
        }
        let (index, _) = slews.expect("four tables read");
        let [first_rise, first_fall, second_rise, second_fall]: [Vec<f64>; 4] = found.try_into().expect("four tables read");
        Ok(Some(Receiver {
            slews: index.iter().map(|value| value * self.header.time_unit).collect(),
            first_rise,
            first_fall,
            second_rise,
            second_fall,
        }))
    }

    /// One arc per pin that `related_pin` names.
    fn timing(&self, group: &Group, cell: &str, pin: &str) -> Result<Vec<TimingArc>> {
        let (related, _) =
            simple_attr(group, "related_pin").with_context(|| format!("{}: a timing group of {cell} {pin} has no related_pin", self.at(group.line)))?;
        let timing_sense = match simple_attr(group, "timing_sense") {
            None => None,
            Some(("positive_unate", _)) => Some(TimingSense::PositiveUnate),
            Some(("negative_unate", _)) => Some(TimingSense::NegativeUnate),
            Some(("non_unate", _)) => Some(TimingSense::NonUnate),
            Some((text, line)) => bail!("{}: timing_sense '{text}' is not positive_unate, negative_unate or non_unate", self.at(line)),
        };
        let when = simple_attr(group, "when");
        let condition = when
            .map(|(text, line)| function::parse(text).with_context(|| format!("{}: the when of a timing group of {cell} {pin}", self.at(line))))
            .transpose()?;
        let describe = format!("{cell} {related}->{pin}");
        let mut tables = BTreeMap::new();
        for table in &group.groups {
            if let Some(name) = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].into_iter().find(|name| *name == table.kind) {
                if tables.contains_key(name) {
                    bail!("{}: {describe} has a second {name} table", self.at(table.line));
                }
                tables.insert(name, self.table(table, name, &describe)?);
            }
        }
        let mut held = [None, None];
        for (slot, name) in ["steady_state_current_low", "steady_state_current_high"].into_iter().enumerate() {
            for curve in group.all(name) {
                if held[slot].is_some() {
                    bail!("{}: {describe} has a second {name}", self.at(curve.line));
                }
                held[slot] = Some(self.curve(curve, name, &describe)?);
            }
        }
        let [held_low, held_high] = held;
        let ccsn = self.ccsn(group, &describe)?;
        let arc = TimingArc {
            cell: cell.to_string(),
            related_pin: String::new(),
            pin: pin.to_string(),
            timing_sense,
            timing_type: simple_attr(group, "timing_type").map(|(text, _)| text).unwrap_or("combinational").to_string(),
            when: when.map(|(text, _)| text.to_string()),
            sdf_cond: simple_attr(group, "sdf_cond").map(|(text, _)| text.to_string()),
            cell_rise: tables.remove("cell_rise"),
            cell_fall: tables.remove("cell_fall"),
            rise_transition: tables.remove("rise_transition"),
            fall_transition: tables.remove("fall_transition"),
            held_low,
            held_high,
            ccsn,
            source: self.path.to_path_buf(),
            line: group.line,
            condition,
            fitted: std::sync::OnceLock::new(),
            fits: self.fits.clone(),
        };
        let names: Vec<&str> = related.split_whitespace().collect();
        if names.is_empty() {
            bail!("{}: the related_pin of a timing group of {cell} {pin} is empty", self.at(group.line));
        }
        Ok(names.into_iter().map(|name| TimingArc { related_pin: name.to_string(), ..arc.clone() }).collect())
    }

    fn table(&self, group: &Group, name: &'static str, describe: &str) -> Result<NldmTable> {
        let what = format!("{describe} {name}");
        let template = self.template(group, &what, &["input_net_transition", "total_output_net_capacitance"])?;

        // Indices, each the table's own or else the template's
        let index = |name: &str, kept: &Option<Vec<f64>>| -> Result<Vec<f64>> {
            match complex_attr(group, name) {
                Some(attr) => parse::numbers(args(attr), &format!("{}: {what} {name}", self.at(attr.line))),
                None => kept.clone().with_context(|| format!("{}: {what} has no {name}, nor has its template {}", self.at(group.line), group.name())),
            }
        };
        let index_1 = index("index_1", &template.index_1)?;
        let index_2 = index("index_2", &template.index_2)?;

        let numbers = self.rows(group, &what, index_1.len(), index_2.len())?;

        let time = self.header.time_unit;
        let load = self.header.capacitance_unit;
        let table = Table::new(
            index_1.iter().map(|value| value * time).collect(),
            index_2.iter().map(|value| value * load).collect(),
            numbers.iter().map(|value| value * time).collect(),
        )
        .with_context(|| format!("{}: {what}", self.at(group.line)))?;
        Ok(NldmTable { name, line: group.line, table })
    }

    /// The values of a two-index table, one quoted row per index_1 point.
    fn rows(&self, group: &Group, what: &str, count_1: usize, count_2: usize) -> Result<Vec<f64>> {
        let values = complex_attr(group, "values").with_context(|| format!("{}: {what} has no values", self.at(group.line)))?;
        let rows = args(values);
        if rows.len() != count_1 {
            bail!("{}: {what} has {} rows of values for {count_1} points of index_1", self.at(values.line), rows.len());
        }
        let mut numbers = Vec::with_capacity(count_1 * count_2);
        for (at, row) in rows.iter().enumerate() {
            let row_numbers = parse::numbers(std::slice::from_ref(row), &format!("{}: {what} values, row {}", self.at(values.line), at + 1))?;
            if row_numbers.len() != count_2 {
                bail!("{}: {what} has {} values in row {} for {count_2} points of index_2", self.at(values.line), row_numbers.len(), at + 1);
            }
            numbers.extend(row_numbers);
        }
        Ok(numbers)
    }

    /// `ccsn_first_stage` and `ccsn_last_stage` of a timing group; a last stage needs a first.
    fn ccsn(&self, group: &Group, describe: &str) -> Result<Option<Ccsn>> {
        let once = |kind: &'static str| -> Result<Option<&Group>> {
            let mut found = group.all(kind);
            let first = found.next();
            if let Some(second) = found.next() {
                bail!("{}: {describe} has a second {kind}", self.at(second.line));
            }
            Ok(first)
        };
        let (first, last) = (once("ccsn_first_stage")?, once("ccsn_last_stage")?);
        let first = match (first, last) {
            (None, None) => return Ok(None),
            (None, Some(last)) => bail!("{}: {describe} has a ccsn_last_stage but no ccsn_first_stage", self.at(last.line)),
            (Some(first), _) => first,
        };
        Ok(Some(Ccsn {
            first: self.stage(first, &format!("{describe} ccsn_first_stage"))?,
            last: last.map(|last| self.stage(last, &format!("{describe} ccsn_last_stage"))).transpose()?,
        }))
    }

    fn stage(&self, group: &Group, what: &str) -> Result<CcsnStage> {
        let current = self.units.current.with_context(|| format!("{}: {what} needs the library's current_unit, which it lacks", self.at(group.line)))?;

        // Attributes
        self.flag(group, "is_needed", what)?;
        let is_inverting = self.flag(group, "is_inverting", what)?.with_context(|| format!("{}: {what} has no is_inverting", self.at(group.line)))?;
        let stage_type = match simple_attr(group, "stage_type") {
            Some(("pull_up", _)) => StageType::PullUp,
            Some(("pull_down", _)) => StageType::PullDown,
            Some(("both", _)) => StageType::Both,
            Some((text, line)) => bail!("{}: {what} has the stage_type '{text}', which is not pull_up, pull_down or both", self.at(line)),
            None => bail!("{}: {what} has no stage_type", self.at(group.line)),
        };
        let miller_cap_rise = self.miller_cap(group, "miller_cap_rise", what)?;
        let miller_cap_fall = self.miller_cap(group, "miller_cap_fall", what)?;

        // dc_current in volts and amps
        let mut tables = group.all("dc_current");
        let table = tables.next().with_context(|| format!("{}: {what} has no dc_current", self.at(group.line)))?;
        if let Some(second) = tables.next() {
            bail!("{}: {what} has a second dc_current", self.at(second.line));
        }
        let described = format!("{what} dc_current");
        let template = self.template(table, &described, &["input_voltage", "output_voltage"])?;
        let index_1 = self.index(table, "index_1", &template.index_1, &described)?;
        let index_2 = self.index(table, "index_2", &template.index_2, &described)?;
        let amps = self.rows(table, &described, index_1.len(), index_2.len())?;
        let volts = |index: &[f64]| index.iter().map(|value| value * self.units.voltage).collect();
        let dc_current = Table::new(volts(&index_1), volts(&index_2), amps.iter().map(|value| value * current).collect())
            .with_context(|| format!("{}: {described}", self.at(table.line)))?;

        // Output crossings
        let mut crossings = [vec![], vec![]];
        for (slot, kind) in ["output_voltage_rise", "output_voltage_fall"].into_iter().enumerate() {
            let mut groups = group.all(kind);
            let Some(found) = groups.next() else { continue };
            if let Some(second) = groups.next() {
                bail!("{}: {what} has a second {kind}", self.at(second.line));
            }
            for vector in found.all("vector") {
                crossings[slot].push(self.vector(vector, &format!("{what} {kind}"))?);
            }
            if crossings[slot].is_empty() {
                bail!("{}: {what} {kind} holds no vector", self.at(found.line));
            }
        }
        let [output_voltage_rise, output_voltage_fall] = crossings;

        Ok(CcsnStage { is_inverting, stage_type, dc_current, miller_cap_rise, miller_cap_fall, output_voltage_rise, output_voltage_fall })
    }

    /// One `vector`: a single slew and load, the times in index_3 and the volts crossed at them.
    fn vector(&self, group: &Group, what: &str) -> Result<VoltageVector> {
        let what = format!("{what} vector");
        let template = self.template(group, &what, &["input_net_transition", "total_output_net_capacitance", "time"])?;
        let slew = self.index(group, "index_1", &template.index_1, &what)?;
        let load = self.index(group, "index_2", &template.index_2, &what)?;
        let times = self.index(group, "index_3", &template.index_3, &what)?;
        for (name, index) in [("index_1", &slew), ("index_2", &load)] {
            if index.len() != 1 {
                let line = complex_attr(group, name).map_or(group.line, |attr| attr.line);
                bail!("{}: {what} has {} points in {name}, where a vector takes one", self.at(line), index.len());
            }
        }
        let values = complex_attr(group, "values").with_context(|| format!("{}: {what} has no values", self.at(group.line)))?;
        let volts = parse::numbers(args(values), &format!("{}: {what} values", self.at(values.line)))?;
        if volts.len() != times.len() {
            bail!("{}: {what} has {} values for {} points of index_3", self.at(values.line), volts.len(), times.len());
        }
        let time = self.header.time_unit;
        Ok(VoltageVector {
            slew: slew[0] * time,
            load: load[0] * self.header.capacitance_unit,
            times: times.iter().map(|value| value * time).collect(),
            volts: volts.iter().map(|value| value * self.units.voltage).collect(),
        })
    }

    /// The lu_table_template that a table names, which must be over `variables`.
    fn template(&self, group: &Group, what: &str, variables: &[&str]) -> Result<&Template> {
        let template = self
            .templates
            .get(group.name())
            .with_context(|| format!("{}: {what} names the template '{}', which the library does not define", self.at(group.line), group.name()))?;
        if template.variables != variables {
            bail!(
                "{}: {what} uses the template {} (line {}) over ({}), where ({}) is needed",
                self.at(group.line),
                group.name(),
                template.line,
                template.variables.join(", "),
                variables.join(", ")
            );
        }
        Ok(template)
    }

    /// A table's own index or else its template's, in the file's units; it must hold a point and rise strictly.
    fn index(&self, group: &Group, name: &str, kept: &Option<Vec<f64>>, what: &str) -> Result<Vec<f64>> {
        let (index, line) = match complex_attr(group, name) {
            Some(attr) => (parse::numbers(args(attr), &format!("{}: {what} {name}", self.at(attr.line)))?, attr.line),
            None => {
                let kept = kept.clone().with_context(|| format!("{}: {what} has no {name}, nor has its template {}", self.at(group.line), group.name()))?;
                (kept, group.line)
            }
        };
        if index.is_empty() {
            bail!("{}: {what} has an empty {name}", self.at(line));
        }
        if index.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{}: {what} has an {name} that does not rise strictly: {index:?}", self.at(line));
        }
        Ok(index)
    }

    /// A Liberty boolean, bare or quoted; None where the attribute is absent.
    fn flag(&self, group: &Group, name: &str, what: &str) -> Result<Option<bool>> {
        match simple_attr(group, name) {
            None => Ok(None),
            Some(("true", _)) => Ok(Some(true)),
            Some(("false", _)) => Ok(Some(false)),
            Some((text, line)) => bail!("{}: {what} has {name} '{text}', which is neither true nor false", self.at(line)),
        }
    }

    /// Farads, zero or more.
    fn miller_cap(&self, group: &Group, name: &str, what: &str) -> Result<f64> {
        let (text, line) = simple_attr(group, name).with_context(|| format!("{}: {what} has no {name}", self.at(group.line)))?;
        let value: f64 = text.parse().with_context(|| format!("{}: {what} has the {name} '{text}', not a number", self.at(line)))?;
        if !value.is_finite() || value < 0.0 {
            bail!("{}: {what} has the {name} {text}, where a capacitance of zero or more is needed", self.at(line));
        }
        Ok(value * self.header.capacitance_unit)
    }

    fn curve(&self, group: &Group, name: &str, describe: &str) -> Result<Curve> {
        let what = format!("{describe} {name}");
        let template = self
            .curves
            .get(group.name())
            .with_context(|| format!("{}: {what} names the iv template '{}', which the library does not define", self.at(group.line), group.name()))?;
        let volts = match complex_attr(group, "index_1") {
            Some(attr) => parse::numbers(args(attr), &format!("{}: {what} index_1", self.at(attr.line)))?,
            None => template.index_1.clone().with_context(|| format!("{}: {what} has no index_1, nor has its template {}", self.at(group.line), group.name()))?,
        };
        let values = complex_attr(group, "values").with_context(|| format!("{}: {what} has no values", self.at(group.line)))?;
        let amps = parse::numbers(args(values), &format!("{}: {what} values", self.at(values.line)))?;
        if amps.len() != volts.len() || volts.len() < 2 {
            bail!("{}: {what} has {} values for {} points of index_1", self.at(values.line), amps.len(), volts.len());
        }
        if volts.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{}: {what} has an index_1 that does not rise", self.at(group.line));
        }
        let current = self.units.current.with_context(|| format!("{}: {what} needs the library's current_unit, which it lacks", self.at(group.line)))?;
        Ok(Curve {
            volts: volts.iter().map(|value| value * self.units.voltage).collect(),
            amps: amps.iter().map(|value| value * current).collect(),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEAD: &str = "library (small) {
  time_unit : \"1ps\";
  voltage_unit : \"1V\";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.6;
  nom_voltage : 0.7;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"10, 20\");
    index_2 (\"1, 2\");
  }
";

    fn library(cells: &str) -> Result<TimingLibrary> {
        let text = format!("{HEAD}{cells}}}\n");
        let path = Path::new("small.lib");
        let mut found = TimingLibrary { libraries: vec![], cells: BTreeMap::new() };
        found.add(&parse::parse(&text, path)?, path, None)?;
        Ok(found)
    }

    fn and2(timing: &str) -> String {
        format!(
            "  cell (AND2) {{
    pin (A) {{ direction : input; capacitance : 0.5; }}
    pin (B) {{ direction : input; rise_capacitance : 0.4; fall_capacitance : 0.6; }}
    pin (Y) {{
      direction : output;
      function : \"A & B\";
{timing}    }}
  }}
"
        )
    }

    fn group(related: &str, when: &str) -> String {
        let tables: String = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            .iter()
            .map(|name| format!("        {name} (t2x2) {{ values (\"1, 2\", \"3, 5\"); }}\n"))
            .collect();
        format!("      timing () {{\n        related_pin : \"{related}\";\n        timing_sense : positive_unate;\n{when}{tables}      }}\n")
    }

    #[test]
    fn header_and_pins_in_si() {
        let lib = library(&and2(&group("A", ""))).unwrap();
        let header = &lib.libraries[0];
        assert_eq!((header.time_unit, header.capacitance_unit, header.nominal_voltage), (1e-12, 1e-15, 0.7));
        assert_eq!(header.slew_lower_threshold, RiseFall { rise: 0.2, fall: 0.2 });
        assert!((header.threshold_slew(100e-12) - 60e-12).abs() < 1e-24);
        let cell = lib.cell("AND2").unwrap();
        assert_eq!(cell.pin("A").unwrap().capacitance, Some(0.5e-15));
        assert_eq!(cell.pin("B").unwrap().fall_capacitance, Some(0.6e-15));
        assert_eq!(cell.pin("Y").unwrap().direction, Direction::Output);
        let arc = lib.arc("AND2", "A", "Y", None).unwrap();
        assert_eq!(arc.timing_type, "combinational");
        assert_eq!(arc.cell_rise.as_ref().unwrap().table.index_1, vec![10e-12, 20e-12]);
    }

    #[test]
    fn when_is_matched_as_a_function() {
        let lib = library(&and2(&format!("{}{}", group("A", "        when : \"B\";\n"), group("A", "        when : \"!B\";\n")))).unwrap();
        assert_eq!(lib.arc("AND2", "A", "Y", Some("(B)")).unwrap().when.as_deref(), Some("B"));
        assert_eq!(lib.arc("AND2", "A", "Y", Some("B'")).unwrap().when.as_deref(), Some("!B"));
        assert_eq!(lib.arc("AND2", "A", "Y", Some("!(!B)")).unwrap().when.as_deref(), Some("B"));
        assert!(lib.arc("AND2", "A", "Y", None).is_err());
    }

    #[test]
    fn a_lone_group_without_when_stands_in() {
        let lib = library(&and2(&group("A", ""))).unwrap();
        let arc = lib.arc("AND2", "A", "Y", Some("B")).unwrap();
        assert!(arc.stands_in_for(Some("B")));
        assert!(!arc.stands_in_for(None));
    }

    #[test]
    fn ends_pass_and_beyond_fails() {
        let lib = library(&and2(&group("A", ""))).unwrap();
        let arc = lib.arc("AND2", "A", "Y", None).unwrap();
        assert!((arc.delay(true, 20e-12, 2e-15).unwrap() - 5e-12).abs() < 1e-24);
        assert!((arc.delay(true, 15e-12, 1.5e-15).unwrap() - 2.75e-12).abs() < 1e-24);
        assert!(arc.delay(true, 20.001e-12, 2e-15).is_err());
        assert!(arc.delay(true, 15e-12, 0.999e-15).is_err());
        assert!(arc.transition(false, f64::NAN, 1e-15).is_err());
    }

    #[test]
    fn a_cell_twice_in_one_file_fails_naming_both_lines() {
        let error = library(&format!("{}{}", and2(&group("A", "")), and2(&group("B", "")))).unwrap_err().to_string();
        assert!(error.contains("AND2") && error.contains("small.lib:21") && error.contains("small.lib:37"), "{error}");
    }

    #[test]
    fn of_two_files_defining_a_cell_the_first_read_serves_it_in_either_order() {
        let text = |name: &str| format!("{}{}}}\n", HEAD.replace("library (small)", &format!("library ({name})")), and2(&group("A", "")));
        let (first, second) = (Path::new("first.lib"), Path::new("second.lib"));
        for (a, b) in [(first, second), (second, first)] {
            let mut found = TimingLibrary { libraries: vec![], cells: BTreeMap::new() };
            for path in [a, b] {
                let name = path.file_stem().unwrap().to_str().unwrap();
                found.add(&parse::parse(&text(name), path).unwrap(), path, None).unwrap();
            }
            assert_eq!(found.source("AND2").unwrap(), a);
            assert_eq!(found.libraries.len(), 2);
        }
    }

    #[test]
    fn a_row_of_the_wrong_length_fails_with_its_line() {
        let text = and2(&group("A", "")).replacen("\"3, 5\"", "\"3, 5, 7\"", 1);
        let error = library(&text).unwrap_err().to_string();
        assert!(error.contains("small.lib:") && error.contains("row 2") && error.contains("cell_rise"), "{error}");
    }
}
