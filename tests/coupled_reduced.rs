// The coupled transient on the reduced network against the whole network at the fixed step

mod common;

use rumble_couple::bus::NetsFile;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::xtalk::Mode;
use rumble_couple::xtalk::delay::{Bus, Check, point_at};
use rumble_couple::xtalk::transient::{AGREE, WHOLE};

/// The victim's delay at one τ on the lowest order the next agrees with, and on the whole network.
fn reduced_and_exact(name: &str, victim: &str, aggressors: &[&str], tau: f64) -> ((f64, usize), f64) {
    let folder = tempfile::tempdir().unwrap();
    let inputs = common::bus_inputs(folder.path(), name);
    let library = TimingLibrary::read(&inputs.libraries).unwrap();
    let nets = NetsFile::read(&inputs.nets).unwrap();
    let spef = rumble_couple::spef::read(&inputs.spef).unwrap();
    let mut bus = Bus::new(&library, &nets, &spef).unwrap();
    let victim = bus.line(victim).unwrap();
    let aggressors: Vec<usize> = aggressors.iter().map(|net| bus.line(net).unwrap()).collect();
    let (reduced, order) = point_at(&bus, victim, true, Mode::Opposite, &aggressors, tau, Check::From(0)).unwrap();
    bus.exact = true;
    let (exact, whole) = point_at(&bus, victim, true, Mode::Opposite, &aggressors, tau, Check::From(0)).unwrap();
    assert_eq!(whole, WHOLE);
    ((reduced.delay, order), exact.delay)
}

#[test]
fn bus3_rc_at_one_tau_meets_the_whole_network_within_the_order_criterion() {
    // A lumped RC line is its driver and receiver nodes alone, so nothing is reduced and only the step differs
    let ((reduced, order), exact) = reduced_and_exact("bus3_rc", "line1", &["line0"], 0.0);
    assert_eq!(order, 0);
    assert!((reduced - exact).abs() <= AGREE * exact, "{} ps against {} ps", reduced * 1e12, exact * 1e12);
}

#[test]
fn bus8_line4_opposite_at_one_tau_meets_the_whole_network_within_the_order_criterion() {
    let ((reduced, order), exact) = reduced_and_exact("bus8", "line4", &["line3", "line5"], 10e-12);
    assert!(order < WHOLE, "bus8 ran whole");
    assert!((reduced - exact).abs() <= AGREE * exact, "order {order}: {} ps against {} ps", reduced * 1e12, exact * 1e12);
}
