// The focused test of the opposite-as-same fault: two equal lines in odd mode by hand, and the Δd rows of the
// proof's 3-line case from the ngspice references in the build's cache

mod common;

use std::path::Path;

use rumble_couple::characterise;
use rumble_couple::net::measure::{Waveform, last_crossing};
use rumble_couple::kit::{Corner, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::prove::coupled::{self, ProofCase};
use rumble_couple::spef::{Cap, Conn, Net, Res, Spef};
use rumble_couple::spice::{Pool, PoolConfig};
use rumble_couple::wire::{self, Wiring};
use rumble_couple::xtalk::Mode;
use rumble_couple::xtalk::network::CoupledNetwork;
use rumble_couple::xtalk::transient::{Drive, LineRun, Limits, run};

#[test]
fn two_equal_lines_in_opposite_mode_cross_at_r_c_plus_2cc_ln2() {
    // 1 kΩ from an ideal step into 20 fF each, 10 fF between: odd mode is 1 kΩ · 40 fF · ln 2
    let (r, c, cc, vdd, t0) = (1000.0, 20e-15, 10e-15, 0.7, 10e-12);
    let net = |k: usize| Net {
        name: format!("n{k}"),
        total: 0.0,
        conns: vec![Conn { port: false, pin: format!("d{k}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{k}:A"), direction: 'I' }],
        caps: vec![Cap { node: format!("n{k}:1"), to: None, value: c }, Cap { node: format!("n{k}:1"), to: Some(format!("n{}:1", 1 - k)), value: cc }],
        res: vec![Res { a: format!("d{k}:Y"), b: format!("n{k}:1"), value: 1e-3 }],
        merged: vec![(format!("r{k}:A"), format!("n{k}:1"))],
    };
    let spef = Spef { design: "pair".into(), nets: vec![net(0), net(1)] };
    let nets: Vec<_> = (0..2).map(|k| (format!("n{k}"), format!("d{k}:Y"), vec![(format!("r{k}:A"), 0.0)])).collect();
    let network = CoupledNetwork::build(&spef, &nets).unwrap();
    let step = |from: f64, to: f64| Waveform::new(vec![0.0, t0, t0 + 0.1e-12], vec![from, from, to]).unwrap();
    let rises = Mode::Opposite.aggressor_rises(true).expect("an opposite aggressor switches");
    let (from, to) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
    let lines = [
        LineRun { drive: Drive::Thevenin { source: step(0.0, vdd), rd: r }, start: 0.0, end: vdd },
        LineRun { drive: Drive::Thevenin { source: step(from, to), rd: r }, start: from, end: to },
    ];
    let out = run(&network, &lines, &[], vdd, 0.0, Limits::CALCULATOR, "n0", "opposite").unwrap();
    let found = last_crossing(&out.times, &out.watched[0][1], 0.5 * vdd, true).unwrap() - (t0 + 0.05e-12);
    let hand = r * (c + 2.0 * cc) * 2f64.ln();
    assert!((found - hand).abs() < 0.01 * hand, "the odd-mode delay misses by value: {:.3} ps against {:.3} ps by hand", found * 1e12, hand * 1e12);
}

#[test]
fn the_three_line_case_holds_its_delta_delay_to_ngspice() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = root.join("build");
    std::fs::create_dir_all(&build).unwrap();
    let library = TimingLibrary::read(&[root.join("liberty/rumble_couple_tt.lib")]).unwrap();
    let wiring = Wiring::from_env().unwrap();
    let layers = vec![wire::fit_layer(&wiring, "M2").unwrap(), wire::fit_layer(&wiring, "M3").unwrap()];
    let kit = common::kit();
    let cells: Vec<_> = catalogue::CELLS.iter().collect();
    let prepared = characterise::prepare(&kit, &build, Corner::Tt, &cells).unwrap();
    let setups = prepared.setups().unwrap();
    // Four workers for the proof's eight searches: after the characterisation alone (as tests/run leaves the
    // cache) none of its 30 decks is cached, and one worker runs them back to back for over two minutes
    let pool = Pool::new(PoolConfig { jobs: 4, ..common::config(&build, &common::kit_osdi()) }).unwrap();

    // The proof's bus3_rc case at one aggressor, its decks named as the proof names them
    let source = root.join("tests/cases/bus/bus3_rc.toml");
    let case = rumble_couple::bus::Case::read(&source).unwrap();
    let cases = vec![(ProofCase { bus: "bus3_rc".into(), victim: 1, counts: vec![1] }, case, source)];
    let rows = coupled::prove(&cases, &library, &layers, &setups, &pool).unwrap_or_else(|error| panic!("{error:#}"));
    for row in rows.iter().filter(|row| row.mode == Mode::Opposite) {
        let ratio = row.delta_ratio.expect("a bounded delay");
        assert!(ratio <= 1.0, "the delta delay of {} {} opposite misses by value: {ratio:.3} of its bound, ours {:?} against ngspice's {:?}", row.net, if row.rising { "rise" } else { "fall" }, row.calculator.delta(), row.ngspice);
    }
}
