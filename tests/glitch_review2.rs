// The second review's case 2 through the glitch alignment and the coupled transient, against its ngspice deck

use std::path::Path;
use std::process::Command;

use anyhow::Result;
use rumble_couple::net::measure::Waveform;
use rumble_couple::spef::{Cap, Conn, Net, Spef};
use rumble_couple::xtalk::glitch::{PinPeak, Polarity, Shot, align, peak};
use rumble_couple::xtalk::network::CoupledNetwork;
use rumble_couple::xtalk::nearest;
use rumble_couple::xtalk::transient::{Drive, LineRun, Limits, run};

const VDD: f64 = 0.7;
const T0: f64 = 100e-12;
const RV: f64 = 400.0;
const CGV: f64 = 22e-15;

/// Each aggressor of the deck: its cell delay, output ramp and resistance, its capacitance to ground and its
/// coupling to the victim.
struct Aggressor {
    delay: f64,
    ramp: f64,
    rd: f64,
    ground: f64,
    cc: f64,
}

const AGGRESSORS: [Aggressor; 2] = [
    Aggressor { delay: 5e-12, ramp: 8e-12, rd: 100.0, ground: 10e-15, cc: 10.55e-15 },
    Aggressor { delay: 41e-12, ramp: 12e-12, rd: 200.0, ground: 10e-15, cc: 13.2e-15 },
];

/// The deck's figures, from its `name = number` lines.
fn ngspice() -> Vec<(String, f64)> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/review2/case2_glitch_alignment.sp");
    let out = Command::new("ngspice").arg("-b").arg(&path).output().expect("ngspice runs");
    assert!(out.status.success(), "case 2: ngspice failed");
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

/// The victim's node and each aggressor's, one node a line, each coupling listed on both nets.
fn network() -> CoupledNetwork {
    let net = |name: &str, ground: f64, couplings: Vec<(&str, f64)>| {
        let mut caps = vec![Cap { node: format!("d{name}:Y"), to: None, value: ground }];
        caps.extend(couplings.into_iter().map(|(other, value)| Cap { node: format!("d{name}:Y"), to: Some(format!("d{other}:Y")), value }));
        Net {
            name: name.into(),
            total: 0.0,
            conns: vec![Conn { port: false, pin: format!("d{name}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{name}:A"), direction: 'I' }],
            caps,
            res: vec![],
            merged: vec![(format!("r{name}:A"), format!("d{name}:Y"))],
        }
    };
    let [first, second] = &AGGRESSORS;
    let spef = Spef {
        design: "case2".into(),
        nets: vec![
            net("v", CGV, vec![("a1", first.cc), ("a2", second.cc)]),
            net("a1", first.ground, vec![("v", first.cc)]),
            net("a2", second.ground, vec![("v", second.cc)]),
        ],
    };
    let nets = ["v", "a1", "a2"].map(|name| (name.to_string(), format!("d{name}:Y"), vec![(format!("r{name}:A"), 0.0)]));
    CoupledNetwork::build(&spef, &nets).unwrap()
}

/// The victim held low through its 400 Ω, each aggressor with an input time (from T0) a Thevenin ramp behind
/// its resistance and the others held low.
fn bump(network: &CoupledNetwork, inputs: [Option<f64>; 2]) -> Result<Shot> {
    let starts: Vec<f64> = AGGRESSORS.iter().zip(inputs).filter_map(|(line, at)| at.map(|at| T0 + at + line.delay - 0.5 * line.ramp)).collect();
    let begin = starts.iter().copied().fold(0.0, f64::min) - 2e-12;
    let held = |rd: f64| LineRun { drive: Drive::Thevenin { source: Waveform::new(vec![begin, begin + 1e-12], vec![0.0, 0.0]).unwrap(), rd }, start: 0.0, end: 0.0 };
    let mut lines = vec![held(RV)];
    for (line, at) in AGGRESSORS.iter().zip(inputs) {
        lines.push(match at {
            Some(at) => {
                let start = T0 + at + line.delay - 0.5 * line.ramp;
                let source = Waveform::new(vec![start - 1e-12, start, start + line.ramp], vec![0.0, 0.0, VDD])?;
                LineRun { drive: Drive::Thevenin { source, rd: line.rd }, start: 0.0, end: VDD }
            }
            None => held(line.rd),
        });
    }
    let out = run(network, &lines, &[], VDD, begin, Limits::CALCULATOR, "v", "case 2")?;
    let (peak, time) = peak(&out.times, &out.watched[0][1], 0.0, Polarity::Bump)?;
    Ok(Shot { pins: vec![PinPeak { pin: "rv:A".into(), peak, time: time - T0 }], steps: out.steps })
}

#[test]
fn case2_the_aligned_glitch_is_ngspices_largest_and_not_the_glitch_of_inputs_together() {
    let figures = ngspice();
    let network = network();

    // Nearest first: the second aggressor couples more
    let order = nearest(0, &[0.0, AGGRESSORS[0].cc, AGGRESSORS[1].cc], 2).unwrap();
    assert_eq!(order, [2, 1]);
    let names = order.iter().map(|line| format!("a{line}")).collect::<Vec<_>>();
    let slews = order.iter().map(|line| AGGRESSORS[line - 1].ramp).collect::<Vec<_>>();
    let mut evaluate = |offsets: &[Option<f64>]| {
        let mut inputs = [None; 2];
        for (line, at) in order.iter().zip(offsets) {
            inputs[line - 1] = *at;
        }
        bump(&network, inputs)
    };
    let aligned = align(&names, &slews, &mut evaluate, "case 2").unwrap();
    let together = bump(&network, [Some(0.0), Some(0.0)]).unwrap().pins[0].peak;

    // The lone bumps and their separation with the inputs together
    let lone = |line: usize| aligned.alone[order.iter().position(|known| *known == line).unwrap()].pins[0].clone();
    for (line, name) in [(1, "bump1_alone_peak_mV"), (2, "bump2_alone_peak_mV")] {
        let reference = figure(&figures, name) * 1e-3;
        assert!((lone(line).peak - reference).abs() < 1e-3, "aggressor {line} alone: {:.2} mV against ngspice's {:.2} mV", lone(line).peak * 1e3, reference * 1e3);
    }
    let separation = lone(2).time - lone(1).time;
    let reference = figure(&figures, "peak_separation_inputs_together_ps") * 1e-12;
    assert!((separation - reference).abs() < 1e-12, "{:.2} ps against ngspice's {:.2} ps", separation * 1e12, reference * 1e12);

    // Together 136 mV, clear of the 210 mV limit; aligned 240 mV, over it
    let reference = figure(&figures, "sum_peak_inputs_together_mV") * 1e-3;
    assert!((together - reference).abs() < 1e-3, "together {:.2} mV against ngspice's {:.2} mV", together * 1e3, reference * 1e3);
    let found = aligned.shot.pins[0].peak;
    let reference = figure(&figures, "sum_peak_worst_mV") * 1e-3;
    assert!((found - reference).abs() < 1e-3, "aligned {:.2} mV against ngspice's {:.2} mV", found * 1e3, reference * 1e3);
    let limit = figure(&figures, "glitch_limit_mV") * 1e-3;
    assert!(together < limit && found > limit);

    // The second aggressor's input 40 ps before the first's
    let relative = aligned.offsets[0] - aligned.offsets[1];
    let reference = figure(&figures, "worst_relative_switch_ps") * 1e-12;
    assert!((relative - reference).abs() < 1e-12, "{:.2} ps against ngspice's {:.2} ps", relative * 1e12, reference * 1e12);
}
