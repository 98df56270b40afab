//! Two pools made at once on one build folder, as signoff starts its proofs, each running a deck while the other
//! runs: each keeps to run folders of its own and both measures come back right.

mod common;

use std::sync::Barrier;
use std::time::Instant;

use common::deck;

/// A ramp into an RC of `ohms` and 10 fF, long enough that the two runs overlap.
fn rc(ohms: f64) -> String {
    format!(
        "* rumble-couple test: two pools, {ohms} ohms\nvin a 0 pwl(0 0 10p 0 60p 0.7)\nr1 a b {ohms}\nc1 b 0 10f\n.tran 0.002p 2n 0 0.002p\n.meas tran t_b when v(b)=0.35 rise=1\n.meas tran v_end find v(b) at=1.9n\n.end\n"
    )
}

/// The crossing of half the swing by an RC under a 50 ps ramp from 10 ps, by hand: during the ramp the output
/// is slope·(t − RC·(1 − e^(−t/RC))), and after it the ramp's end value less the decaying lag.
fn by_hand(ohms: f64) -> f64 {
    let (rc, ramp, swing) = (ohms * 10e-15, 50e-12, 0.7);
    let slope = swing / ramp;
    let during = |t: f64| slope * (t - rc * (1.0 - (-t / rc).exp()));
    let at_end = during(ramp);
    let after = |t: f64| swing - (swing - at_end) * (-(t - ramp) / rc).exp();
    let value = |t: f64| if t <= ramp { during(t) } else { after(t) };
    let (mut low, mut high) = (0.0, 1e-9);
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if value(middle) < 0.5 * swing { low = middle } else { high = middle }
    }
    10e-12 + low
}

#[test]
fn two_pools_started_together_keep_their_run_folders_apart() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path().join("build");
    let osdi = common::kit_osdi();
    let start = Barrier::new(2);
    let made = Barrier::new(2);
    let results = std::thread::scope(|scope| {
        let handles: Vec<_> = [1000.0, 3000.0]
            .into_iter()
            .map(|ohms| {
                let (build, osdi, start, made) = (&build, &osdi, &start, &made);
                scope.spawn(move || {
                    start.wait();
                    let pool = common::pool(build, osdi);
                    let own = pool.runs_folder().to_path_buf();
                    made.wait();
                    let began = Instant::now();
                    let measures = pool.run(&[deck(&format!("rc {ohms}"), &rc(ohms), &["t_b", "v_end"])], "two pools").unwrap();
                    (ohms, own, began, Instant::now(), measures[0].get("t_b").unwrap(), pool.stats.runs())
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect::<Vec<_>>()
    });
    let [(_, first, began_first, ended_first, _, _), (_, second, began_second, ended_second, _, _)] = [&results[0], &results[1]];
    assert_ne!(first, second, "two pools share the run folder {}", first.display());
    assert!(first.starts_with(build.join("run")) && second.starts_with(build.join("run")));
    assert!(began_first < ended_second && began_second < ended_first, "the two runs did not overlap");
    for (ohms, _, _, _, crossing, runs) in &results {
        let hand = by_hand(*ohms);
        assert_eq!(*runs, 1, "{ohms} ohms took its deck from the cache");
        assert!((crossing - hand).abs() < 0.002 * hand, "{ohms} ohms: ngspice crosses at {:.3} ps, by hand {:.3} ps", crossing * 1e12, hand * 1e12);
    }
}
