//! The input ramp by hand. The shipped header's slew thresholds are 10 % and 90 % with a derate of 1, so a
//! slew index is 80 % of the rail-to-rail time: a 40 ps slew is a 50 ps ramp. It starts at 10 ps, ends at
//! 60 ps, and crosses 50 % at 35 ps. The rendered delay deck's pwl line must hold those times.

mod common;

use std::path::PathBuf;

use rumble_couple::characterise::{self, CellSetup, grid, stimulus};
use rumble_couple::characterise::stimulus::Window;
use rumble_couple::kit::netlist::spice_number;
use rumble_couple::kit::{CellNetlist, Corner, catalogue};

/// 1e-6 ps: far below the printed digits of a deck, far above the rounding of a few f64 products.
const CLOSE: f64 = 1e-18;

fn close(got: f64, want: f64, what: &str) {
    assert!((got - want).abs() < CLOSE, "{what}: {got:e} s, by hand {want:e} s");
}

#[test]
fn the_premise_of_the_hand_figures() {
    let header = common::kit().header(Corner::Tt).unwrap();
    for edge in ["rise", "fall"] {
        assert_eq!(header.number(&format!("slew_lower_threshold_pct_{edge}")).unwrap(), 10.0);
        assert_eq!(header.number(&format!("slew_upper_threshold_pct_{edge}")).unwrap(), 90.0);
        assert_eq!(header.number(&format!("input_threshold_pct_{edge}")).unwrap(), 50.0);
    }
    assert_eq!(header.number("slew_derate_from_library").unwrap(), 1.0);
}

#[test]
fn a_40_ps_slew_is_a_50_ps_ramp() {
    let header = common::kit().header(Corner::Tt).unwrap();
    for rising in [true, false] {
        let ramp = stimulus::ramp(&header, 40e-12, rising).unwrap();
        close(ramp.t_start, 10e-12, "t_start");
        close(ramp.t_end, 60e-12, "t_end");
        close(ramp.t_mid, 35e-12, "50 % point");
        close(ramp.t_end - ramp.t_start, 40e-12 / 0.8, "0-100 % time");
    }
}

/// The numbers of the deck's `vin` pwl line.
fn pwl(text: &str) -> Vec<f64> {
    let line = text.lines().find(|line| line.starts_with("vin ")).expect("a vin line");
    let inside = &line[line.find("pwl(").expect("a pwl source") + 4..line.rfind(')').unwrap()];
    inside.split_whitespace().map(|word| spice_number(word).unwrap_or_else(|| panic!("'{word}' in {line}"))).collect()
}

#[test]
fn the_delay_deck_holds_the_hand_times() {
    let kit = common::kit();
    let header = kit.header(Corner::Tt).unwrap();
    let spec = catalogue::find("INVx1_ASAP7_75t_R").unwrap();
    let vdd = header.vdd().unwrap();
    // The deck is only rendered, not run: the netlist text is not read, only its ports and file name.
    let setup = CellSetup {
        spec,
        netlist: CellNetlist { name: spec.name.into(), ports: vec!["VSS".into(), "VDD".into(), "A".into(), "Y".into()], text: String::new(), source: PathBuf::new() },
        netlist_file: PathBuf::from("/nonexistent/INVx1_ASAP7_75t_R.sp"),
        models: kit.model_card(Corner::Tt).unwrap(),
        header: &header,
        vdd,
        temp: header.temperature().unwrap(),
        slews: grid::slews().unwrap(),
        loads: grid::loads(73.5e-15, spec.kit_load_top_ff * 1e-15).unwrap(),
    };
    let arc = characterise::arcs(0, spec).unwrap().remove(0);
    let window = Window { step: 1e-12, stop: 200e-12 };
    // INVx1 is negative unate: its output rises on a falling input.
    for (rise, input_rises) in [(true, false), (false, true)] {
        let deck = characterise::delay_deck(&setup, &arc, rise, 40e-12, setup.loads[0], &window).unwrap();
        let points = pwl(&deck.text);
        let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
        assert_eq!(points.len(), 6, "{points:?}");
        close(points[0], 0.0, "pwl first time");
        close(points[2], 10e-12, "pwl t_start");
        close(points[4], 60e-12, "pwl t_end");
        assert_eq!([points[1], points[3], points[5]], [from, from, to], "pwl levels");
        assert!(deck.text.contains(&format!("slew {:.4} ps", 40.0)), "{}", deck.text);
    }
}
