// The second review's cases 1 and 3 through the coupled transient and τ search, against their ngspice decks

use std::path::Path;
use std::process::Command;

use rumble_couple::net::measure::{Waveform, last_crossing};
use rumble_couple::spef::{Cap, Conn, Net, Spef};
use rumble_couple::xtalk::delay::SEARCH;
use rumble_couple::xtalk::network::CoupledNetwork;
use rumble_couple::xtalk::search::{Extreme, extreme};
use rumble_couple::xtalk::transient::{Drive, LineRun, Limits, run};

const VDD: f64 = 0.7;
const RV: f64 = 1000.0;
const TOTAL: f64 = 50e-15;
const CC: f64 = 15.35e-15;
const RA: f64 = 10.0;
const CA: f64 = 5e-15;
const EDGE: f64 = 1e-12;
const T0: f64 = 20e-12;

/// The case's figures, from its deck's `name = number` lines.
fn ngspice(deck: &str) -> Vec<(String, f64)> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/review2").join(deck);
    let out = Command::new("ngspice").arg("-b").arg(&path).output().expect("ngspice runs");
    assert!(out.status.success(), "{deck}: ngspice failed");
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    text.lines()
        .filter_map(|line| {
            let (name, value) = line.split_once(" = ")?;
            Some((name.trim().to_string(), value.trim().parse().ok()?))
        })
        .collect()
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures.iter().find(|(known, _)| known == name).unwrap_or_else(|| panic!("no {name}")).1
}

/// The victim's node with Cg to ground and Cc to the aggressor's, the aggressor's with Ca: one node a line.
fn network() -> CoupledNetwork {
    let net = |name: &str, ground: f64, other: &str| Net {
        name: name.into(),
        total: 0.0,
        conns: vec![Conn { port: false, pin: format!("d{name}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{name}:A"), direction: 'I' }],
        caps: vec![Cap { node: format!("d{name}:Y"), to: None, value: ground }, Cap { node: format!("d{name}:Y"), to: Some(format!("d{other}:Y")), value: CC }],
        res: vec![],
        merged: vec![(format!("r{name}:A"), format!("d{name}:Y"))],
    };
    let spef = Spef { design: "review2".into(), nets: vec![net("v", TOTAL - CC, "a"), net("a", CA, "v")] };
    let nets = ["v", "a"].map(|name| (name.to_string(), format!("d{name}:Y"), vec![(format!("r{name}:A"), 0.0)]));
    CoupledNetwork::build(&spef, &nets).unwrap()
}

fn ramp(centre: f64, from: f64, to: f64) -> Waveform {
    Waveform::new(vec![centre - 200e-12, centre - 0.5 * EDGE, centre + 0.5 * EDGE], vec![from, from, to]).unwrap()
}

/// The victim's delay, input 50 % to its last 50 % crossing, with the aggressor's edge `tau` after it.
fn delay(network: &CoupledNetwork, aggressor_rises: bool, tau: f64) -> f64 {
    let (from, to) = if aggressor_rises { (0.0, VDD) } else { (VDD, 0.0) };
    let lines = [
        LineRun { drive: Drive::Thevenin { source: ramp(T0, 0.0, VDD), rd: RV }, start: 0.0, end: VDD },
        LineRun { drive: Drive::Thevenin { source: ramp(T0 + tau, from, to), rd: RA }, start: from, end: to },
    ];
    let out = run(network, &lines, &[], VDD, T0 + tau.min(0.0) - 210e-12, Limits::CALCULATOR, "v", "review2").unwrap();
    last_crossing(&out.times, &out.watched[0][1], 0.5 * VDD, true).unwrap() - T0
}

/// The calculator's τ range: from the aggressor's own edge to past the victim's crossing by two slews.
fn range() -> (f64, f64) {
    let tau = RV * TOTAL;
    (-(RA * (CA + CC) * 2f64.ln() + 2.0 * EDGE), tau * 2f64.ln() + 2.0 * tau * 9f64.ln())
}

fn bound(reference: f64) -> f64 {
    (0.05 * reference.abs()).max(2e-12)
}

#[test]
fn case1_the_largest_opposite_delay_is_ngspices_largest_and_not_the_delay_at_a_fixed_step() {
    let figures = ngspice("case1_worst_tau.sp");
    let reference = figure(&figures, "true_worst_delay_ps") * 1e-12;
    let network = network();
    let mut evaluate = |taus: &[f64]| Ok(taus.iter().map(|tau| delay(&network, false, *tau)).collect());
    let found = extreme(&mut evaluate, range(), SEARCH, Extreme::Largest, "case 1").unwrap();
    assert!((found.value - reference).abs() <= bound(reference), "{:.2} ps at τ = {:.2} ps against ngspice's {:.2} ps", found.value * 1e12, found.tau * 1e12, reference * 1e12);
    // The worst sits at the jump, past the 1.47 T that a kick 20 mV low gives
    assert!(found.value > 1.5 * RV * TOTAL, "{:.2} ps", found.value * 1e12);
}

#[test]
fn case3_the_smallest_same_delay_is_ngspices_smallest_and_not_the_delay_at_zero_offset() {
    let figures = ngspice("case3_sdf_min.sp");
    let reference = figure(&figures, "min_delay_ps") * 1e-12;
    let together = figure(&figures, "delay_simultaneous_ps") * 1e-12;
    let network = network();
    let mut evaluate = |taus: &[f64]| Ok(taus.iter().map(|tau| delay(&network, true, *tau)).collect());
    let found = extreme(&mut evaluate, range(), SEARCH, Extreme::Smallest, "case 3").unwrap();
    assert!((found.value - reference).abs() <= bound(reference), "{:.2} ps at τ = {:.2} ps against ngspice's {:.2} ps", found.value * 1e12, found.tau * 1e12, reference * 1e12);
    assert!(found.value < together - 2e-12 && found.tau > 1e-12, "{:.2} ps at τ = {:.2} ps", found.value * 1e12, found.tau * 1e12);
}
