//! The stage proof: the calculator against the kit cells in ngspice on RC loads and slews the fit never saw.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use super::bound::ratio;
use crate::bus::{self, Case, LineModel, NetsFile};
use crate::characterise::refine::Draw;
use crate::characterise::{self, ArcPlan, CellSetup, stimulus};
use crate::dcalc::network::Counts;
use crate::dcalc::reduced::{Solved, Transient};
use crate::dcalc::run as calc;
use crate::kit::catalogue;
use crate::liberty::model::TimingLibrary;
use crate::spef;
use crate::spice::{self, Deck, Pool, cache};
use crate::wire::FittedLayer;

/// Points per arc and output edge.
pub const PER_ARC_EDGE: usize = 6;
pub const SEED: u64 = 0x5747_4745;
/// Lines run from 5 to 200 µm.
pub const SHORTEST: f64 = 5.0;
pub const LONGEST: f64 = 200.0;
/// The class of short lines behind fast inputs: per arc and output edge, its own seed, 2 to 8 µm of M2 and
/// input slews of 5 to 20 ps.
pub const SHORT_PER_ARC_EDGE: usize = 1;
pub const SHORT_SEED: u64 = 0x5357_4952;
pub const SHORT_LAYER: &str = "M2";
pub const SHORT_SHORTEST: f64 = 2.0;
pub const SHORT_LONGEST: f64 = 8.0;
pub const SHORT_SLEWS: (f64, f64) = (5.0, 20.0);
/// A drawn slew closer than this share to a table's index point is drawn again.
pub const OFF_GRID: f64 = 0.02;
pub const RECEIVER: &str = "INVx1_ASAP7_75t_R";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "kebab-case")]
pub enum Load {
    LumpedC,
    LumpedRc,
    Distributed,
    /// A distributed line with a second receiver half way.
    Tapped,
}

const LOADS: [Load; 4] = [Load::LumpedC, Load::LumpedRc, Load::Distributed, Load::Tapped];

/// One point of the proof. Slews in ps and lengths in µm, as written in tests/cases/stage/points.toml.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub name: String,
    pub cell: String,
    pub pin: String,
    /// Liberty's `when`; empty for a cell of one input.
    pub when: String,
    /// The driver's output edge.
    pub edge: String,
    pub slew_ps: f64,
    pub layer: String,
    pub length: f64,
    pub load: Load,
    pub sections: usize,
}

#[derive(Debug, Serialize, Deserialize)]
struct PointsFile {
    #[serde(rename = "point")]
    points: Vec<Point>,
}

impl Point {
    pub fn rising(&self) -> bool {
        self.edge == "rise"
    }

    fn receivers(&self) -> Vec<f64> {
        if self.load == Load::Tapped { vec![0.5, 1.0] } else { vec![1.0] }
    }
}

/// Every arc of every cell of the plan with its index in the catalogue.
pub fn arc_plans() -> Result<Vec<ArcPlan>> {
    let mut plans = vec![];
    for (index, spec) in catalogue::CELLS.iter().enumerate() {
        plans.extend(characterise::arcs(index, spec)?);
    }
    Ok(plans)
}

fn unit(draw: &mut Draw) -> f64 {
    (draw.next() >> 11) as f64 / (1u64 << 53) as f64
}

/// The fixed list: `per` points for each arc and output edge, drawn with `seed`, with slews off the own
/// library's index points of the arc.
pub fn generate(library: &TimingLibrary, per: usize, seed: u64) -> Result<Vec<Point>> {
    let mut points = vec![];
    draw_points(library, per, seed, &Lines::Spread, &mut points)?;
    Ok(points)
}

/// The spread class, then the short lines behind fast inputs, numbered on from it.
pub fn generate_all(library: &TimingLibrary) -> Result<Vec<Point>> {
    let mut points = vec![];
    draw_points(library, PER_ARC_EDGE, SEED, &Lines::Spread, &mut points)?;
    draw_points(library, SHORT_PER_ARC_EDGE, SHORT_SEED, &Lines::Short, &mut points)?;
    Ok(points)
}

/// What the lines and slews of a class are drawn from.
enum Lines {
    /// M2 or M3, 5 to 200 µm, slews of 5 ps to 640 ps.
    Spread,
    /// M2, 2 to 8 µm, slews of 5 to 20 ps.
    Short,
}

fn draw_points(library: &TimingLibrary, per: usize, seed: u64, lines: &Lines, points: &mut Vec<Point>) -> Result<()> {
    let mut draw = Draw::new(seed);
    let first = points.len();
    for plan in arc_plans()? {
        let spec = &catalogue::CELLS[plan.cell];
        let when = plan.when.as_ref().map(|(when, _)| when.clone()).unwrap_or_default();
        let arc = library.arc(spec.name, plan.pin, spec.output, (!when.is_empty()).then_some(when.as_str()))?;
        for rising in [true, false] {
            let index = arc.table(if rising { "cell_rise" } else { "cell_fall" })?.table.index_1.clone();
            for _ in 0..per {
                let load = LOADS[(points.len() - first) % LOADS.len()];
                let (layer, length) = match lines {
                    Lines::Spread => {
                        let layer = if draw.next() % 2 == 0 { "M2" } else { "M3" };
                        (layer, (SHORTEST * (LONGEST / SHORTEST).powf(unit(&mut draw)) * 10.0).round() / 10.0)
                    }
                    Lines::Short => (SHORT_LAYER, (SHORT_SHORTEST * (SHORT_LONGEST / SHORT_SHORTEST).powf(unit(&mut draw)) * 10.0).round() / 10.0),
                };
                let (least, most) = match lines {
                    Lines::Spread => (5.0, 640.0),
                    Lines::Short => SHORT_SLEWS,
                };
                let mut slew;
                let mut tries = 0;
                loop {
                    slew = (least * (most / least as f64).powf(unit(&mut draw)) * 100.0).round() / 100.0;
                    if index.iter().all(|point| (point * 1e12 - slew).abs() > OFF_GRID * slew) {
                        break;
                    }
                    tries += 1;
                    if tries > 100 {
                        bail!("no slew off the grid of {} {} in 100 draws", spec.name, plan.pin);
                    }
                }
                let sections = match load {
                    Load::LumpedC | Load::LumpedRc => 1,
                    Load::Distributed => ((length / 20.0).ceil() as usize).clamp(3, 10),
                    Load::Tapped => ((length / 20.0).ceil() as usize).clamp(3, 10).next_multiple_of(2),
                };
                points.push(Point {
                    name: format!("p{:03}", points.len() + 1),
                    cell: spec.name.into(),
                    pin: plan.pin.into(),
                    when: when.clone(),
                    edge: if rising { "rise" } else { "fall" }.into(),
                    slew_ps: slew,
                    layer: layer.into(),
                    length,
                    load,
                    sections,
                });
            }
        }
    }
    Ok(())
}

pub fn write_points(points: &[Point]) -> Result<String> {
    let head = format!(
        "# The stage proof's points, written by `rumble-couple prove stage --write-points` (src/prove/stage.rs), slews off\n\
         # the own library's index points: {PER_ARC_EDGE} per arc and output edge (seed {SEED:#x}), then the short lines behind fast\n\
         # inputs, {SHORT_PER_ARC_EDGE} per arc and output edge (seed {SHORT_SEED:#x}).\n\n"
    );
    Ok(head + &toml::to_string(&PointsFile { points: points.to_vec() })?)
}

pub fn read_points(path: &Path) -> Result<Vec<Point>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the stage points {}", path.display()))?;
    let file: PointsFile = bus::from_toml(&text, path)?;
    if file.points.is_empty() {
        bail!("{}: no point", path.display());
    }
    for point in &file.points {
        catalogue::find(&point.cell).with_context(|| format!("{}: point {}", path.display(), point.name))?;
        if !(point.slew_ps > 0.0 && point.length >= SHORT_SHORTEST && point.length <= LONGEST && (point.edge == "rise" || point.edge == "fall")) {
            bail!("{}: point {} has slew {} ps, length {} µm, edge '{}'", path.display(), point.name, point.slew_ps, point.length, point.edge);
        }
    }
    Ok(file.points)
}

/// The point as a 2-line bus: line0 is the net under test, line1 a quiet INVx1 neighbour at minimum spacing.
pub fn case_of(point: &Point, layer: &FittedLayer) -> Result<Case> {
    let model = match point.load {
        Load::LumpedC => "lumped-c",
        Load::LumpedRc => "lumped-rc",
        Load::Distributed | Load::Tapped => "distributed",
    };
    let receivers: Vec<String> = point.receivers().iter().map(|at| format!("{{ cell = \"{RECEIVER}\", pin = \"A\", at = {at} }}")).collect();
    let when = if point.when.is_empty() { String::new() } else { format!(", when = \"{}\"", point.when) };
    let text = format!(
        "name = \"{name}\"\nlayer = \"{layer_name}\"\nwidth = {width}\nspacing = {spacing}\nlength = {length}\nsections = {sections}\nmodel = \"{model}\"\ncoupling_floor = 0.001\n\n\
         [[line]]\ndriver = {{ cell = \"{cell}\", pin = \"{pin}\"{when} }}\nslew = {slew}\nreceiver = [{receivers}]\n\n\
         [[line]]\ndriver = {{ cell = \"{RECEIVER}\", pin = \"A\" }}\nslew = 20.0\nreceiver = [{{ cell = \"{RECEIVER}\", pin = \"A\" }}]\n",
        name = point.name,
        layer_name = point.layer,
        width = layer.width,
        spacing = layer.spacing,
        length = point.length,
        sections = point.sections,
        cell = point.cell,
        pin = point.pin,
        slew = point.slew_ps,
        receivers = receivers.join(", "),
    );
    Case::parse(&text, Path::new(&format!("{}.toml", point.name)))
}

/// A line as a stage deck draws it: the whole line's R and C with its couplings grounded, cut into the
/// sections of its model, and the place of each receiver as a fraction of the length.
#[derive(Debug, Clone, PartialEq)]
pub struct Ladder {
    pub model: LineModel,
    pub sections: usize,
    pub resistance: f64,
    pub capacitance: f64,
    pub places: Vec<f64>,
}

impl Ladder {
    /// The point's line from the geometry: line0 of a 2-line bus at minimum spacing, with line1 held.
    pub fn of_point(point: &Point, layer: &FittedLayer) -> Result<Ladder> {
        let matrix = layer.bus(2, layer.width, layer.spacing)?;
        let model = match point.load {
            Load::LumpedC => LineModel::LumpedC,
            Load::LumpedRc => LineModel::LumpedRc,
            Load::Distributed | Load::Tapped => LineModel::Distributed,
        };
        Ok(Ladder {
            model,
            sections: point.sections,
            resistance: layer.resistance_per_um(layer.width)? * point.length,
            capacitance: matrix.total(0) * point.length,
            places: point.receivers(),
        })
    }

    /// The ladder in SPICE and the node of each receiver. Node `y` is the driver pin.
    pub fn spice(&self) -> Result<(String, Vec<String>)> {
        self.write(&|k| if k == 0 { "y".to_string() } else { format!("n{k}") }, &|kind, part| format!("{kind}{part}"))
    }

    /// The same ladder with its nodes and elements named after `prefix`, so that several lines share one deck.
    /// Node `{prefix}_y` is the driver pin and `{prefix}_{k}` the k-th section node.
    pub fn spice_prefixed(&self, prefix: &str) -> Result<(String, Vec<String>)> {
        if prefix.is_empty() || !prefix.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("'{prefix}' is no prefix for SPICE names");
        }
        self.write(&|k| if k == 0 { format!("{prefix}_y") } else { format!("{prefix}_{k}") }, &|kind, part| format!("{kind}{prefix}_{part}"))
    }

    fn write(&self, node: &dyn Fn(usize) -> String, element: &dyn Fn(char, &str) -> String) -> Result<(String, Vec<String>)> {
        let (resistance, capacitance) = (self.resistance, self.capacitance);
        if !(resistance.is_finite() && resistance > 0.0 && capacitance.is_finite() && capacitance > 0.0) {
            bail!("a ladder of {resistance:e} Ω and {capacitance:e} F");
        }
        if self.places.is_empty() || self.places.iter().any(|at| !(*at > 0.0 && *at <= 1.0)) {
            bail!("receivers at {:?}: a ladder needs one or more, each in (0, 1]", self.places);
        }
        let mut text = String::new();
        let receivers = match self.model {
            LineModel::LumpedC => {
                writeln!(text, "{} {} 0 {capacitance:e}", element('c', "line"), node(0))?;
                vec![node(0); self.places.len()]
            }
            LineModel::LumpedRc => {
                writeln!(text, "{} {} {} {resistance:e}", element('r', "line"), node(0), node(1))?;
                writeln!(text, "{} {} 0 {capacitance:e}", element('c', "line"), node(1))?;
                vec![node(1); self.places.len()]
            }
            LineModel::Distributed => {
                let n = self.sections;
                if n == 0 {
                    bail!("a distributed ladder needs a section");
                }
                for k in 1..=n {
                    writeln!(text, "{} {} {} {:e}", element('r', &k.to_string()), node(k - 1), node(k), resistance / n as f64)?;
                }
                for k in 0..=n {
                    let share = if k == 0 || k == n { 0.5 } else { 1.0 } / n as f64;
                    writeln!(text, "{} {} 0 {:e}", element('c', &k.to_string()), node(k), capacitance * share)?;
                }
                let mut nodes = vec![];
                for at in &self.places {
                    let place = at * n as f64;
                    if (place - place.round()).abs() > 1e-9 {
                        bail!("a receiver at {at} falls between the nodes of {n} sections");
                    }
                    nodes.push(node(place.round() as usize));
                }
                nodes
            }
        };
        Ok((text, receivers))
    }
}

/// The point's ladder in SPICE and its receivers' nodes.
pub fn ladder(point: &Point, layer: &FittedLayer) -> Result<(String, Vec<String>)> {
    Ladder::of_point(point, layer)?.spice()
}

/// A kit cell on the line: the input the line drives and the levels its other inputs are tied to.
#[derive(Clone)]
pub struct ReceiverCell<'a> {
    pub setup: &'a CellSetup<'a>,
    pub pin: String,
    pub held: Vec<(String, bool)>,
}

/// One stage in ngspice: a kit cell's arc at an input slew and output edge, into a ladder and a kit cell at
/// each of its places.
#[derive(Clone)]
pub struct StageDeck<'a> {
    pub title: String,
    pub driver: &'a CellSetup<'a>,
    pub plan: &'a ArcPlan,
    pub rising: bool,
    /// Liberty slew of the input ramp, s.
    pub slew: f64,
    pub ladder: Ladder,
    pub receivers: Vec<ReceiverCell<'a>>,
}

/// The ngspice deck of a point: the kit cell, its ladder and INVx1 receivers from the kit netlist.
pub fn deck(point: &Point, driver: &CellSetup, plan: &ArcPlan, receiver: &CellSetup, layer: &FittedLayer) -> Result<Deck> {
    let title = format!(
        "{} {} {}->Y{} {} slew {} ps, {} µm of {} {:?}",
        point.name,
        point.cell,
        point.pin,
        if point.when.is_empty() { String::new() } else { format!(" when {}", point.when) },
        point.edge,
        point.slew_ps,
        point.length,
        point.layer,
        point.load
    );
    let ladder = Ladder::of_point(point, layer)?;
    let receivers = ladder.places.iter().map(|_| ReceiverCell { setup: receiver, pin: "A".into(), held: vec![] }).collect();
    let stage = StageDeck { title, driver, plan, rising: point.rising(), slew: point.slew_ps * 1e-12, ladder, receivers };
    render(format!("stage proof {}", point.name), &stage)
}

/// A stage deck from the template. Each receiver's side inputs go straight to the rails.
pub fn render(name: String, stage: &StageDeck) -> Result<Deck> {
    let driver = stage.driver;
    let header = driver.header;
    let input_rises = stage.plan.input_rises(stage.rising);
    let ramp = stimulus::ramp(header, stage.slew, input_rises)?;
    let (ladder, nodes) = stage.ladder.spice()?;
    if nodes.len() != stage.receivers.len() {
        bail!("{name}: {} receivers on {} places", stage.receivers.len(), nodes.len());
    }
    let vdd = driver.vdd;
    let edge = if stage.rising { "rise" } else { "fall" };
    let pct = |name: &str| header.pct(&format!("{name}_{edge}"));
    let (mid, lower, upper) = (pct("input_threshold_pct")? * vdd, pct("slew_lower_threshold_pct")? * vdd, pct("slew_upper_threshold_pct")? * vdd);

    let mut includes = format!(".include \"{}\"", driver.netlist_file.display());
    let mut included = vec![&driver.netlist_file];
    let mut receivers = String::new();
    let mut measures = String::new();
    for (k, (node, cell)) in nodes.iter().zip(&stage.receivers).enumerate() {
        let spec = cell.setup.spec;
        let mut ports = vec![];
        for port in &cell.setup.netlist.ports {
            let net = match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                pin if pin == cell.pin => node.clone(),
                pin if pin == spec.output => format!("rcv{k}_y"),
                side => match cell.held.iter().find(|(held, _)| held == side) {
                    Some((_, true)) => "vdd".to_string(),
                    Some((_, false)) => "vss".to_string(),
                    None => bail!("{name}: receiver {k} ({} {}) leaves its input {side} open", spec.name, cell.pin),
                },
            };
            ports.push(net);
        }
        writeln!(receivers, "xrcv{k} {} {}", ports.join(" "), spec.name)?;
        for (name, level) in [("t_mid", mid), ("t_lower", lower), ("t_upper", upper)] {
            writeln!(measures, ".meas tran {name}_{k} when v({node})={level} {edge}=LAST")?;
        }
        if !included.contains(&&cell.setup.netlist_file) {
            includes.push_str(&format!("\n.include \"{}\"", cell.setup.netlist_file.display()));
            included.push(&cell.setup.netlist_file);
        }
    }

    for (name, level) in [("t_mid_drv", mid), ("t_lower_drv", lower), ("t_upper_drv", upper)] {
        writeln!(measures, ".meas tran {name} when v(y)={level} {edge}=LAST")?;
    }

    let nodes_of_dut: Vec<String> = driver.netlist.ports.iter().map(|port| port.to_ascii_lowercase()).collect();
    let held: Vec<String> = stage.plan.held.iter().map(|(pin, high)| format!("v{0} {0} 0 {1}", pin.to_ascii_lowercase(), if *high { vdd } else { 0.0 })).collect();

    // A step of a fiftieth of the input ramp, at most 1 ps, and a window long enough for the slowest of the
    // kit's xp5 drivers into the whole line
    let step = (ramp.length() / 50.0).min(1e-12);
    let (resistance, capacitance) = (stage.ladder.resistance, stage.ladder.capacitance);
    let stop = ramp.t_end + 200e-12 + 10.0 * (resistance + 10e3) * (capacitance + 2e-15);
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let values = BTreeMap::from([
        ("title", stage.title.clone()),
        ("models", driver.models.display().to_string()),
        ("includes", includes),
        ("temp", format!("{}", driver.temp)),
        ("options", characterise::OPTIONS.to_string()),
        ("nodes", nodes_of_dut.join(" ")),
        ("cell", driver.spec.name.to_string()),
        ("vdd", format!("{vdd}")),
        ("held", held.join("\n")),
        ("pin", stage.plan.pin.to_ascii_lowercase()),
        ("v_from", format!("{from}")),
        ("v_to", format!("{to}")),
        ("t_start", format!("{:e}", ramp.t_start)),
        ("t_end", format!("{:e}", ramp.t_end)),
        ("ladder", ladder),
        ("receivers", receivers),
        ("step", format!("{step:e}")),
        ("stop", format!("{stop:e}")),
        ("measures", measures),
    ]);
    spice::STAGE.render(name, &values)
}

/// One receiver pin of one point, both sides in s.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub point: String,
    pub receiver: String,
    /// The calculator's driver model (CCSN, current source or Thevenin) and its transient's time steps.
    pub driver: String,
    pub steps: usize,
    /// The driver pin's delay and slew, ngspice's and ours: the Thevenin driver's share of the error.
    pub ngspice_driver_delay: f64,
    pub driver_delay: f64,
    pub ngspice_driver_slew: f64,
    pub driver_slew: f64,
    pub ngspice_delay: f64,
    pub ngspice_slew: f64,
    pub delay: f64,
    pub slew: f64,
    /// The same pin on the whole network at the fixed step (`--exact`), and how the default solved it.
    pub exact_delay: f64,
    pub exact_slew: f64,
    pub solved: Solved,
}

/// The worst of a list by ratio, with its index; an empty list or a non-finite ratio is an error.
pub fn worst(ratios: &[f64]) -> Result<(usize, f64)> {
    let mut found: Option<(usize, f64)> = None;
    for (index, value) in ratios.iter().enumerate() {
        if !value.is_finite() {
            bail!("ratio {index} is {value}");
        }
        if found.is_none_or(|(_, worst)| *value > worst) {
            found = Some((index, *value));
        }
    }
    found.context("no ratio to pick a worst from")
}

/// The calculator's figures of a point, from the SPEF that `rumble-couple bus` writes for its case: the driver
/// pin's delay and slew, and each receiver pin's.
pub fn calculate(point: &Point, library: &TimingLibrary, layer: &FittedLayer, folder: &Path) -> Result<(f64, f64, Vec<(String, f64, f64)>)> {
    let result = calculate_net(point, library, layer, folder, Transient::Reduced)?;
    Ok((result.stage.cell_delay, result.stage.driver_slew, result.stage.pins.iter().map(|pin| (pin.pin.clone(), pin.stage_delay, pin.slew)).collect()))
}

/// The calculator's whole result at a point on the transient given.
pub fn calculate_net(point: &Point, library: &TimingLibrary, layer: &FittedLayer, folder: &Path, transient: Transient) -> Result<calc::NetResult> {
    let case = case_of(point, layer)?;
    let source = PathBuf::from(format!("{}.toml", point.name));
    let written = bus::write(&case, &source, &layer.bus(2, case.width, case.spacing)?, layer.resistance_per_um(case.width)?)?;
    let text = spef::write(&written.spef, spef::Units::OWN)?;
    let place = folder.join(&point.name);
    std::fs::create_dir_all(&place)?;
    let spef_path = place.join(format!("{}.spef", point.name));
    std::fs::write(&spef_path, &text)?;
    std::fs::write(place.join(format!("{}.v", point.name)), &written.verilog)?;
    std::fs::write(place.join(format!("{}.nets.toml", point.name)), &written.nets)?;
    let parasitics = spef::parse(&text, &spef_path)?;
    let nets = NetsFile::parse(&written.nets, &place.join(format!("{}.nets.toml", point.name)))?;
    let entry = nets.nets.iter().find(|entry| entry.name == "line0").context("line0 in the nets file")?;
    let net = parasitics.net("line0").context("line0 in the SPEF")?;
    calc::net_stage_in(library, net, entry, point.rising(), transient).with_context(|| format!("point {}", point.name))
}

/// The figures a signoff bench reads, and the rows behind them.
pub struct Proof {
    pub rows: Vec<Compared>,
    pub delay_ratio: (usize, f64),
    pub slew_ratio: (usize, f64),
    /// The default against `--exact`, worst over every pin's delay and slew, of max(0.2 %, 0.04 ps).
    pub reduced_ratio: (usize, f64),
}

pub fn prove(points: &[Point], library: &TimingLibrary, layers: &[FittedLayer], setups: &[CellSetup], pool: &Pool, folder: &Path) -> Result<Proof> {
    let plans = arc_plans()?;
    let receiver = setups.iter().find(|setup| setup.spec.name == RECEIVER).context("the receiver's setup")?;
    let layer_of = |name: &str| layers.iter().find(|layer| layer.name == name).with_context(|| format!("layer {name} is not fitted"));

    // The calculator first, so that a point it cannot time stops the proof before ngspice runs
    let mut ours = vec![];
    let mut exact = vec![];
    let mut decks = vec![];
    let mut chosen = vec![];
    for point in points {
        let layer = layer_of(&point.layer)?;
        ours.push(calculate_net(point, library, layer, folder, Transient::Reduced)?);
        exact.push(calculate_net(point, library, layer, folder, Transient::Whole(Counts::CALCULATOR))?);
        let setup = setups.iter().find(|setup| setup.spec.name == point.cell).with_context(|| format!("no setup for {}", point.cell))?;
        let when = (!point.when.is_empty()).then(|| point.when.clone());
        let plan = plans
            .iter()
            .find(|plan| catalogue::CELLS[plan.cell].name == point.cell && plan.pin == point.pin && plan.when.as_ref().map(|(when, _)| when.clone()) == when)
            .with_context(|| format!("point {}: no arc {} {} when '{}'", point.name, point.cell, point.pin, point.when))?;
        decks.push(deck(point, setup, plan, receiver, layer)?);
        chosen.push((setup, plan));
    }
    let measured = pool.run(&decks, "stage proof")?;

    let mut rows = vec![];
    for ((((point, figures), measures), (setup, plan)), whole) in points.iter().zip(&ours).zip(&measured).zip(&chosen).zip(&exact) {
        let ramp = stimulus::ramp(setup.header, point.slew_ps * 1e-12, plan.input_rises(point.rising()))?;
        let derate = setup.header.number("slew_derate_from_library")?;
        let (driver_delay, driver_slew) = (&figures.stage.cell_delay, &figures.stage.driver_slew);
        let pins: Vec<(String, f64, f64)> = figures.stage.pins.iter().map(|pin| (pin.pin.clone(), pin.stage_delay, pin.slew)).collect();
        let at_driver = |name: &str| measures.get(name).with_context(|| format!("point {} driver pin", point.name));
        let ngspice_driver_delay = at_driver("t_mid_drv")? - ramp.t_mid;
        let ngspice_driver_slew = (at_driver("t_upper_drv")? - at_driver("t_lower_drv")?).abs() / derate;
        for (k, (pin, delay, slew)) in pins.iter().enumerate() {
            let read = |name: &str| measures.get(&format!("{name}_{k}")).with_context(|| format!("point {} {pin}", point.name));
            let ngspice_delay = read("t_mid")? - ramp.t_mid;
            let ngspice_slew = (read("t_upper")? - read("t_lower")?).abs() / derate;
            let exact_pin = whole.stage.pins.iter().find(|other| &other.pin == pin).with_context(|| format!("point {} {pin}: not timed by --exact", point.name))?;
            rows.push(Compared {
                point: point.name.clone(),
                receiver: pin.clone(),
                driver: figures.driver_model.to_string(),
                steps: figures.stage.steps,
                ngspice_driver_delay,
                driver_delay: *driver_delay,
                ngspice_driver_slew,
                driver_slew: *driver_slew,
                ngspice_delay,
                ngspice_slew,
                delay: *delay,
                slew: *slew,
                exact_delay: exact_pin.stage_delay,
                exact_slew: exact_pin.slew,
                solved: figures.solved,
            });
        }
    }
    let delay_ratio = worst(&rows.iter().map(|row| ratio(row.delay, row.ngspice_delay)).collect::<Vec<_>>())?;
    let slew_ratio = worst(&rows.iter().map(|row| ratio(row.slew, row.ngspice_slew)).collect::<Vec<_>>())?;
    let reduced_ratio = worst(&rows.iter().map(|row| reduced_ratio(row.delay, row.exact_delay).max(reduced_ratio(row.slew, row.exact_slew))).collect::<Vec<_>>())?;
    Ok(Proof { rows, delay_ratio, slew_ratio, reduced_ratio })
}

/// How far the default may lie from `--exact`: a share of the exact figure, or a time where that is less.
pub const REDUCED_SHARE: f64 = 0.002;
pub const REDUCED_FLOOR: f64 = 0.04e-12;

/// The default's difference from `--exact` over max(0.2 % of the exact figure, 0.04 ps).
pub fn reduced_ratio(default: f64, exact: f64) -> f64 {
    (default - exact).abs() / (REDUCED_SHARE * exact.abs()).max(REDUCED_FLOOR)
}

pub const CSV_HEAD: &str = "point,receiver,driver,ngspice_delay_ps,delay_ps,delay_error_pct,delay_ratio,ngspice_slew_ps,slew_ps,slew_error_pct,slew_ratio,ngspice_driver_delay_ps,driver_delay_ps,ngspice_driver_slew_ps,driver_slew_ps,exact_delay_ps,exact_slew_ps,reduced_ratio,solved";

pub fn csv(rows: &[Compared]) -> String {
    let mut text = format!("{CSV_HEAD}\n");
    for row in rows {
        let _ = writeln!(
            text,
            "{},{},{},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.5},{:.5},{:.4},{}",
            row.point,
            row.receiver,
            row.driver,
            row.ngspice_delay * 1e12,
            row.delay * 1e12,
            (row.delay - row.ngspice_delay) / row.ngspice_delay * 100.0,
            ratio(row.delay, row.ngspice_delay),
            row.ngspice_slew * 1e12,
            row.slew * 1e12,
            (row.slew - row.ngspice_slew) / row.ngspice_slew * 100.0,
            ratio(row.slew, row.ngspice_slew),
            row.ngspice_driver_delay * 1e12,
            row.driver_delay * 1e12,
            row.ngspice_driver_slew * 1e12,
            row.driver_slew * 1e12,
            row.exact_delay * 1e12,
            row.exact_slew * 1e12,
            reduced_ratio(row.delay, row.exact_delay).max(reduced_ratio(row.slew, row.exact_slew)),
            row.solved.label()
        );
    }
    text
}

/// Where the points' files and figures go.
pub fn write_outputs(folder: &Path, proof: &Proof) -> Result<()> {
    cache::write_atomic(&folder.join("stage.csv"), csv(&proof.rows).as_bytes(), 0)
}

fn percent(found: f64, reference: f64) -> f64 {
    (found - reference) / reference * 100.0
}

/// The proof's report: the figures, the classes of load, the worst points with the driver pin beside them.
pub fn report(points: &[Point], proof: &Proof, run: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Stage proof, couplings grounded\n")?;
    writeln!(text, "Written by `rumble-couple prove stage` (src/prove/stage.rs): {run}.\n")?;
    writeln!(
        text,
        "Each of the {} points of tests/cases/stage/points.toml times one arc of the library at one output edge, an input slew off the\n\
         own library's index points, and a line of M2 or M3 from {} to {} µm (lumped C, lumped RC, distributed, or distributed with a\n\
         second receiver half way) into INVx1 receivers; the last points are a class of short lines, {} to {} µm of {} behind inputs\n\
         of {} to {} ps. ngspice runs the kit cell into the line's ladder, built from the bus description with couplings grounded.\n\
         The bound at each receiver pin is max(5 % of ngspice, 2 ps).\n",
        points.len(),
        SHORTEST,
        LONGEST,
        SHORT_SHORTEST,
        SHORT_LONGEST,
        SHORT_LAYER,
        SHORT_SLEWS.0,
        SHORT_SLEWS.1
    )?;
    let (delay_at, delay_ratio) = proof.delay_ratio;
    let (slew_at, slew_ratio) = proof.slew_ratio;
    writeln!(text, "| figure | value | where |\n| --- | --- | --- |")?;
    writeln!(text, "| stage_delay_ratio | {delay_ratio:.4} | {} {} |", proof.rows[delay_at].point, proof.rows[delay_at].receiver)?;
    writeln!(text, "| stage_slew_ratio | {slew_ratio:.4} | {} {} |", proof.rows[slew_at].point, proof.rows[slew_at].receiver)?;
    let over = |pick: fn(&Compared) -> f64| proof.rows.iter().filter(|row| pick(row) > 1.0).count();
    writeln!(text, "| receiver pins over the bound in delay | {} of {} | |", over(|row| ratio(row.delay, row.ngspice_delay)), proof.rows.len())?;
    writeln!(text, "| receiver pins over the bound in slew | {} of {} | |\n", over(|row| ratio(row.slew, row.ngspice_slew)), proof.rows.len())?;

    // By class of load and edge
    writeln!(text, "| load | edge | pins | worst delay ratio | over | worst slew ratio | over |\n| --- | --- | --- | --- | --- | --- | --- |")?;
    for load in LOADS {
        for edge in ["rise", "fall"] {
            let rows: Vec<&Compared> = proof
                .rows
                .iter()
                .filter(|row| points.iter().find(|point| point.name == row.point).is_some_and(|point| point.load == load && point.edge == edge))
                .collect();
            let delays: Vec<f64> = rows.iter().map(|row| ratio(row.delay, row.ngspice_delay)).collect();
            let slews: Vec<f64> = rows.iter().map(|row| ratio(row.slew, row.ngspice_slew)).collect();
            writeln!(
                text,
                "| {load:?} | {edge} | {} | {:.2} | {} | {:.2} | {} |",
                rows.len(),
                worst(&delays)?.1,
                delays.iter().filter(|value| **value > 1.0).count(),
                worst(&slews)?.1,
                slews.iter().filter(|value| **value > 1.0).count()
            )?;
        }
    }

    // By driver model
    writeln!(text, "\n| driver | pins | worst delay ratio | at | worst slew ratio | at |\n| --- | ---: | ---: | --- | ---: | --- |")?;
    let mut drivers: Vec<&str> = proof.rows.iter().map(|row| row.driver.as_str()).collect();
    drivers.sort();
    drivers.dedup();
    for driver in drivers {
        let rows: Vec<&Compared> = proof.rows.iter().filter(|row| row.driver == driver).collect();
        let (delay_at, delay) = worst(&rows.iter().map(|row| ratio(row.delay, row.ngspice_delay)).collect::<Vec<_>>())?;
        let (slew_at, slew) = worst(&rows.iter().map(|row| ratio(row.slew, row.ngspice_slew)).collect::<Vec<_>>())?;
        writeln!(text, "| {driver} | {} | {delay:.2} | {} {} | {slew:.2} | {} {} |", rows.len(), rows[delay_at].point, rows[delay_at].receiver, rows[slew_at].point, rows[slew_at].receiver)?;
    }

    // By class of point: the spread, then the short lines behind fast inputs
    let spread = points.len() / (PER_ARC_EDGE + SHORT_PER_ARC_EDGE) * PER_ARC_EDGE;
    writeln!(text, "\n| class | points | pins | worst delay ratio | at | worst slew ratio | at | driver-pin slew error, least to greatest |\n| --- | ---: | ---: | ---: | --- | ---: | --- | --- |")?;
    for (class, range) in [(format!("{SHORTEST} to {LONGEST} µm"), 0..spread), (format!("short, {SHORT_SHORTEST} to {SHORT_LONGEST} µm behind {} to {} ps", SHORT_SLEWS.0, SHORT_SLEWS.1), spread..points.len())] {
        let names: Vec<&str> = points[range.clone()].iter().map(|point| point.name.as_str()).collect();
        let rows: Vec<&Compared> = proof.rows.iter().filter(|row| names.contains(&row.point.as_str())).collect();
        if rows.is_empty() {
            bail!("the stage proof holds no receiver pin of the class {class}");
        }
        let (delay_at, delay) = worst(&rows.iter().map(|row| ratio(row.delay, row.ngspice_delay)).collect::<Vec<_>>())?;
        let (slew_at, slew) = worst(&rows.iter().map(|row| ratio(row.slew, row.ngspice_slew)).collect::<Vec<_>>())?;
        let driver_slews: Vec<f64> = rows.iter().map(|row| percent(row.driver_slew, row.ngspice_driver_slew)).collect();
        let (least, greatest) = driver_slews.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)));
        writeln!(
            text,
            "| {class} | {} | {} | {delay:.2} | {} {} | {slew:.2} | {} {} | {least:+.2} % to {greatest:+.2} % |",
            range.len(),
            rows.len(),
            rows[delay_at].point,
            rows[delay_at].receiver,
            rows[slew_at].point,
            rows[slew_at].receiver
        )?;
    }

    // The worst points with the driver pin's share
    writeln!(text, "\nThe worst receiver pins, with the driver pin's error beside them (the driver model's share):\n")?;
    writeln!(text, "| point | arc | load | driver | receiver | delay error | slew error | driver-pin delay error | driver-pin slew error |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |")?;
    let mut order: Vec<usize> = (0..proof.rows.len()).collect();
    order.sort_by(|a, b| {
        let key = |row: &Compared| ratio(row.delay, row.ngspice_delay).max(ratio(row.slew, row.ngspice_slew));
        key(&proof.rows[*b]).total_cmp(&key(&proof.rows[*a]))
    });
    for index in order.into_iter().take(10) {
        let row = &proof.rows[index];
        let point = points.iter().find(|point| point.name == row.point).context("a point of the rows")?;
        writeln!(
            text,
            "| {} | {} {}{} {}, {} ps | {:?} {} µm {} | {} | {} | {:+.2} % | {:+.2} % | {:+.2} % | {:+.2} % |",
            point.name,
            point.cell,
            point.pin,
            if point.when.is_empty() { String::new() } else { format!(" when {}", point.when) },
            point.edge,
            point.slew_ps,
            point.load,
            point.length,
            point.layer,
            row.driver,
            row.receiver,
            percent(row.delay, row.ngspice_delay),
            percent(row.slew, row.ngspice_slew),
            percent(row.driver_delay, row.ngspice_driver_delay),
            percent(row.driver_slew, row.ngspice_driver_slew)
        )?;
    }
    writeln!(text, "\nHistograms of the signed errors: stage-delay-errors.txt and stage-slew-errors.txt (and .svg).")?;
    text.push_str(&reduced_report(proof)?);
    Ok(text)
}

/// The default (the reduced network on the controlled step) against `--exact`, with how each pin was solved.
pub fn reduced_report(proof: &Proof) -> Result<String> {
    let mut text = String::new();
    let (at, value) = proof.reduced_ratio;
    writeln!(text, "\n## The reduced network against --exact\n")?;
    writeln!(
        text,
        "Every point is timed twice: by the default, on the PRIMA-reduced network with the controlled step, and by `--exact`, on the\n\
         whole network at the fixed step. The default must lie within max({} % of `--exact`, {} ps) in delay and slew at every\n\
         receiver pin: stage_reduced_ratio = {value:.4}, worst at {} {}. Every driver model drives the reduced network by default.\n",
        REDUCED_SHARE * 100.0,
        REDUCED_FLOOR * 1e12,
        proof.rows[at].point,
        proof.rows[at].receiver
    )?;
    let mut kinds: Vec<(String, usize)> = vec![];
    for row in &proof.rows {
        let kind = row.solved.kind().to_string();
        match kinds.iter_mut().find(|(name, _)| *name == kind) {
            Some((_, count)) => *count += 1,
            None => kinds.push((kind, 1)),
        }
    }
    writeln!(text, "| solved as | receiver pins |\n| --- | ---: |")?;
    for (kind, count) in &kinds {
        writeln!(text, "| {kind} | {count} |")?;
    }
    writeln!(text, "\n| point | receiver | solved | delay, default | delay, --exact | difference | slew, default | slew, --exact | difference | ratio |\n| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |")?;
    let ratio_of = |row: &Compared| reduced_ratio(row.delay, row.exact_delay).max(reduced_ratio(row.slew, row.exact_slew));
    let mut order: Vec<usize> = (0..proof.rows.len()).collect();
    order.sort_by(|a, b| ratio_of(&proof.rows[*b]).total_cmp(&ratio_of(&proof.rows[*a])));
    for index in order.into_iter().take(8) {
        let row = &proof.rows[index];
        writeln!(
            text,
            "| {} | {} | {} | {:.4} ps | {:.4} ps | {:+.4} ps | {:.4} ps | {:.4} ps | {:+.4} ps | {:.4} |",
            row.point,
            row.receiver,
            row.solved.label(),
            row.delay * 1e12,
            row.exact_delay * 1e12,
            (row.delay - row.exact_delay) * 1e12,
            row.slew * 1e12,
            row.exact_slew * 1e12,
            (row.slew - row.exact_slew) * 1e12,
            ratio_of(row)
        )?;
    }
    Ok(text)
}

/// How far a run at four times the steps may move a figure: a share of the figure.
pub const STEP_SHARE: f64 = 0.001;

/// One point of a cell timed at the calculator's steps and at four times as many.
#[derive(Debug, Clone, PartialEq)]
pub struct StepCheck {
    pub point: String,
    pub cell: String,
    pub steps: usize,
    pub finer_steps: usize,
    /// The largest change of the driver pin's and every receiver pin's delay and slew, as a share.
    pub change: f64,
    pub figure: String,
}

/// The largest relative change between two runs of a net, over the driver pin's and each receiver pin's delay
/// and slew, with the figure it is on. Runs whose pins differ are an error.
pub fn largest_change(coarse: &calc::NetResult, fine: &calc::NetResult) -> Result<(f64, String)> {
    let figures = |result: &calc::NetResult| -> Vec<(String, f64)> {
        let stage = &result.stage;
        let mut list = vec![("driver delay".to_string(), stage.cell_delay), ("driver slew".to_string(), stage.driver_slew)];
        for pin in &stage.pins {
            list.push((format!("{} delay", pin.pin), pin.stage_delay));
            list.push((format!("{} slew", pin.pin), pin.slew));
        }
        list
    };
    let (a, b) = (figures(coarse), figures(fine));
    if a.len() != b.len() || a.iter().zip(&b).any(|(x, y)| x.0 != y.0) {
        bail!("net {}: the runs time different pins", coarse.net);
    }
    let changes: Vec<f64> = a.iter().zip(&b).map(|(x, y)| ((x.1 - y.1) / y.1).abs()).collect();
    let (at, change) = worst(&changes)?;
    Ok((change, a[at].0.clone()))
}

/// The first point of each cell of the catalogue on a resistive line that the CCS noise model drives, timed
/// again at four times the steps.
pub fn step_checks(points: &[Point], library: &TimingLibrary, layers: &[FittedLayer], folder: &Path) -> Result<Vec<StepCheck>> {
    use crate::dcalc::network::NETWORK_STEPS;
    let mut checks = vec![];
    for spec in catalogue::CELLS {
        let mut found = None;
        for point in points.iter().filter(|point| point.cell == spec.name && point.load != Load::LumpedC) {
            let layer = layers.iter().find(|layer| layer.name == point.layer).with_context(|| format!("layer {} is not fitted", point.layer))?;
            let coarse = calculate_net(point, library, layer, folder, Transient::Whole(Counts::steps(NETWORK_STEPS)))?;
            if matches!(coarse.stage.source, crate::dcalc::Source::Ccsn(_)) {
                found = Some((point, layer, coarse));
                break;
            }
        }
        let (point, layer, coarse) = found.with_context(|| format!("no point of {} is driven by its CCS noise model", spec.name))?;
        let fine = calculate_net(point, library, layer, folder, Transient::Whole(Counts::steps(4 * NETWORK_STEPS)))?;
        let (change, figure) = largest_change(&coarse, &fine)?;
        checks.push(StepCheck { point: point.name.clone(), cell: spec.name.to_string(), steps: coarse.stage.steps, finer_steps: fine.stage.steps, change, figure });
    }
    Ok(checks)
}

/// The step checks as a Markdown table, and their worst change over STEP_SHARE.
pub fn step_report(checks: &[StepCheck]) -> Result<(String, f64)> {
    let mut text = String::new();
    writeln!(text, "| cell | point | steps | steps at 4× | largest change | on |\n| --- | --- | ---: | ---: | ---: | --- |")?;
    for check in checks {
        writeln!(text, "| {} | {} | {} | {} | {:.4} % | {} |", check.cell, check.point, check.steps, check.finer_steps, check.change * 100.0, check.figure)?;
    }
    let (_, largest) = worst(&checks.iter().map(|check| check.change).collect::<Vec<_>>())?;
    Ok((text, largest / STEP_SHARE))
}

/// Whether the point's input rises, from its arc's sense.
pub fn input_rises(point: &Point) -> Result<bool> {
    let when = (!point.when.is_empty()).then(|| point.when.clone());
    let plan = arc_plans()?
        .into_iter()
        .find(|plan| catalogue::CELLS[plan.cell].name == point.cell && plan.pin == point.pin && plan.when.as_ref().map(|(when, _)| when.clone()) == when)
        .with_context(|| format!("point {}: no arc {} {} when '{}'", point.name, point.cell, point.pin, point.when))?;
    Ok(plan.input_rises(point.rising()))
}

/// OpenSTA's calculators and ours on the points, against ngspice. dmp_ceff_two_pole builds its second pole from
/// the Elmore delay, which is 0 on a lumped-C line, and gives no arrival there, so it runs on the other loads.
pub fn opensta_rows(points: &[Point], proof: &Proof, folder: &Path, liberty: &Path) -> Result<(String, Vec<super::opensta::CalculatorRow>)> {
    use super::opensta::{self, OpenStaFigure, PointFiles};
    let files = |point: &Point| -> Result<PointFiles> {
        Ok(PointFiles {
            name: point.name.clone(),
            folder: folder.join(&point.name),
            top: point.name.clone(),
            input_port: "in0".into(),
            input_rising: input_rises(point)?,
            receivers: point.receivers().iter().enumerate().map(|(k, _)| format!("rcv0_{k}/A")).collect(),
            slew: point.slew_ps * 1e-12,
        })
    };
    let reference_of = |keep: &dyn Fn(&Point) -> bool| -> Vec<(String, String, f64, f64)> {
        proof
            .rows
            .iter()
            .filter(|row| points.iter().find(|point| point.name == row.point).is_some_and(|point| keep(point)))
            .map(|row| (row.point.clone(), row.receiver.replace(':', "/"), row.ngspice_delay, row.ngspice_slew))
            .collect()
    };
    let ours: Vec<OpenStaFigure> = proof
        .rows
        .iter()
        .map(|row| OpenStaFigure { point: row.point.clone(), calculator: "rumble-couple".into(), receiver: row.receiver.replace(':', "/"), delay: row.delay, slew: row.slew })
        .collect();
    let mut rows = opensta::side_by_side(&reference_of(&|_| true), &ours)?;
    for calculator in opensta::CALCULATORS {
        let keep = |point: &Point| calculator != "dmp_ceff_two_pole" || point.load != Load::LumpedC;
        let chosen: Vec<PointFiles> = points.iter().filter(|point| keep(point)).map(files).collect::<Result<_>>()?;
        let figures = opensta::run_points(&chosen, liberty, &[calculator])?;
        rows.extend(opensta::side_by_side(&reference_of(&keep), &figures)?);
    }
    let mut text = opensta::markdown(&rows);
    text.push_str("\ndmp_ceff_two_pole is left out on the lumped-C points: it builds its second pole from the Elmore delay, which is 0 there, and\nOpenSTA 3.1 gives no arrival.\n");
    Ok((text, rows))
}

/// The same points with the kit's shipped Liberty as the calculator's input, beside the proof and never gating
/// it. A point whose Ceff or slew falls outside a shipped table is counted as such, with the first of them named.
pub fn shipped_beside(points: &[Point], proof: &Proof, shipped: &TimingLibrary, layers: &[FittedLayer], folder: &Path) -> Result<String> {
    let mut delays = vec![];
    let mut slews = vec![];
    let mut outside = vec![];
    for point in points {
        let layer = layers.iter().find(|layer| layer.name == point.layer).with_context(|| format!("layer {} is not fitted", point.layer))?;
        match calculate(point, shipped, layer, folder) {
            Ok((_, _, pins)) => {
                for (pin, delay, slew) in pins {
                    let row = proof.rows.iter().find(|row| row.point == point.name && row.receiver == pin).with_context(|| format!("point {} {pin}", point.name))?;
                    delays.push((ratio(delay, row.ngspice_delay), percent(delay, row.ngspice_delay)));
                    slews.push((ratio(slew, row.ngspice_slew), percent(slew, row.ngspice_slew)));
                }
            }
            Err(error) => {
                let text = format!("{error:#}");
                if !text.contains("lies outside index_") {
                    return Err(error.context(format!("point {} with the shipped Liberty", point.name)));
                }
                outside.push((point.name.clone(), text));
            }
        }
    }
    let mut text = String::new();
    writeln!(text, "| figure | value |\n| --- | --- |")?;
    writeln!(text, "| points timed | {} of {} |", points.len() - outside.len(), points.len())?;
    writeln!(text, "| points outside a shipped table | {} |", outside.len())?;
    if !delays.is_empty() {
        let median = |values: &[(f64, f64)]| super::histogram::median(&values.iter().map(|(_, pct)| pct.abs()).collect::<Vec<_>>());
        writeln!(text, "| worst stage delay ratio | {:.3} |", worst(&delays.iter().map(|(r, _)| *r).collect::<Vec<_>>())?.1)?;
        writeln!(text, "| median stage delay error | {:.2} % |", median(&delays)?)?;
        writeln!(text, "| worst receiver slew ratio | {:.3} |", worst(&slews.iter().map(|(r, _)| *r).collect::<Vec<_>>())?.1)?;
        writeln!(text, "| median receiver slew error | {:.2} % |", median(&slews)?)?;
    }
    if let Some((name, error)) = outside.first() {
        writeln!(text, "\nThe first point outside, {name}: {}", error.lines().last().unwrap_or_default())?;
    }
    Ok(text)
}
