//! Holding curves of INVx1 at tt: the product's DC deck against an operating point of our own, and the
//! curves written into a Liberty and read back by the timing model.

mod common;


use rumble_couple::characterise::{self, ArcPlan, Prepared};
use rumble_couple::kit::{Corner, Kit, catalogue};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::liberty::{Arc, Cell, Curve, InputPin, Library, Sense, Table, writer};
use rumble_couple::spice::Pool;
use tempfile::TempDir;

const CELL: &str = "INVx1_ASAP7_75t_R";

struct Product {
    kit: Kit,
    prepared: Prepared,
    pool: Pool,
    build: TempDir,
}

fn product() -> Product {
    let kit = common::kit();
    let build = tempfile::tempdir().expect("a tempdir build folder");
    let spec = catalogue::find(CELL).expect("INVx1 in the catalogue");
    let prepared = characterise::prepare(&kit, build.path(), Corner::Tt, &[spec]).expect("prepare INVx1 at tt");
    let pool = common::pool(build.path(), &common::kit_osdi());
    Product { kit, prepared, pool, build }
}

/// The inverter's one arc, held low and held high, as the characteriser measures them.
fn measured(product: &Product) -> (ArcPlan, Curve, Curve) {
    let setup = product.prepared.setups().unwrap().remove(0);
    let arc = characterise::arcs(0, setup.spec).unwrap().remove(0);
    let decks = vec![characterise::held_deck(&setup, &arc, false).unwrap(), characterise::held_deck(&setup, &arc, true).unwrap()];
    let results = product.pool.run(&decks, "held").expect("the held decks");
    let low = characterise::holding_curve(&results[0], setup.vdd, false, &decks[0].name).unwrap();
    let high = characterise::holding_curve(&results[1], setup.vdd, true, &decks[1].name).unwrap();
    (arc, low, high)
}


#[test]
fn held_low_at_half_supply_matches_an_operating_point() {
    let product = product();
    let (_, low, _) = measured(&product);
    let vdd = product.prepared.vdd;
    let middle = (characterise::HELD_POINTS - 1) / 2;
    assert!((low.volts[middle] - vdd / 2.0).abs() < 1e-12, "{}", low.volts[middle]);

    // Input high pulls the output low, so a source forced to vdd/2 on it pushes current in.
    let (_, _, netlist, _) = &product.prepared.cells[0];
    let deck = format!(
        "* INVx1 held low, output forced to vdd/2\n.include \"{}\"\n.include \"{}\"\n.temp {}\nxdut vss vdd a y {CELL}\n\
         vvdd vdd 0 {vdd}\nvvss vss 0 0\nva a 0 {vdd}\nvforce y 0 {}\n.control\nop\nprint i(vforce)\n.endc\n.end\n",
        product.prepared.models.display(),
        netlist.display(),
        product.prepared.temp,
        vdd / 2.0
    );
    let log = common::ngspice_batch(&product.kit, &deck);
    let second = -common::printed(&log, "i(vforce)");
    let error = (low.amps[middle] - second) / second;
    eprintln!("held low at {} V: product {:e} A, operating point {second:e} A, {:+.3} %", vdd / 2.0, low.amps[middle], error * 100.0);
    assert!(second > 0.0 && error.abs() < 0.01, "product {:e} A against {second:e} A", low.amps[middle]);
}

#[test]
fn curves_read_back_from_a_written_liberty() {
    let product = product();
    let (arc, low, high) = measured(&product);
    let table = |base: f64| Table::new(vec![5e-12, 10e-12], vec![0.72e-15, 1.44e-15], vec![base, 1.5 * base, 2.0 * base, 2.5 * base]).unwrap();
    let library = Library {
        name: "rumble_couple_tt".into(),
        cells: vec![Cell {
            name: CELL.into(),
            area: 0.04374,
            inputs: vec![InputPin { name: "A".into(), rise_capacitance: 0.6e-15, fall_capacitance: 0.58e-15, receiver: None }],
            output: "Y".into(),
            function: "!A".into(),
            max_capacitance: 1.44e-15,
            max_transition: 10e-12,
            leakage: vec![],
            arcs: vec![Arc {
                related: arc.pin.into(),
                sense: Sense::Negative,
                when: None,
                cell_rise: table(8e-12),
                cell_fall: table(7e-12),
                rise_transition: table(10e-12),
                fall_transition: table(9e-12),
                rise_power: table(0.1e-15),
                fall_power: table(0.09e-15),
                held_low: Some(low.clone()),
                held_high: Some(high.clone()),
                ccsn: None,
            }],
        }],
    };
    let header = product.kit.header(Corner::Tt).unwrap();
    let text = writer::write(&library, &header, "tests/held_curves.rs").unwrap();
    assert!(text.contains("iv_lut_template (iv_29)") && text.contains("variable_1 : iv_output_voltage;"), "{text}");
    let path = product.build.path().join("held.lib");
    std::fs::write(&path, &text).unwrap();

    let read = TimingLibrary::read(&[path]).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    let timing = read.arc(CELL, "A", "Y", None).unwrap();
    for (what, got, want) in [("low", &timing.held_low, &low), ("high", &timing.held_high, &high)] {
        let got = got.as_ref().unwrap_or_else(|| panic!("no held {what} curve read back"));
        assert_eq!(got.volts.len(), want.volts.len());
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-5 * b.abs() + 1e-15;
        for k in 0..want.volts.len() {
            assert!(close(got.volts[k], want.volts[k]), "held {what} volts {k}: {} against {}", got.volts[k], want.volts[k]);
            assert!(close(got.amps[k], want.amps[k]), "held {what} amps {k}: {:e} against {:e}", got.amps[k], want.amps[k]);
        }
    }
}

#[test]
fn a_held_low_curve_with_a_negative_current_fails() {
    let volts = characterise::held_volts(0.7);
    let good: Vec<f64> = volts.iter().map(|v| 1e-4 * v / 0.7).collect();
    assert!(characterise::check_holding(&Curve { volts: volts.clone(), amps: good.clone() }, false, "held deck").is_ok());

    let mut negative = good.clone();
    negative[3] = -0.05e-4;
    let error = characterise::check_holding(&Curve { volts: volts.clone(), amps: negative }, false, "held deck").unwrap_err().to_string();
    assert!(error.contains("held deck") && error.contains("against the sign"), "{error}");

    // Mirrored, the same curve is a held-high output, which a held-low check refuses at its rail.
    let high: Vec<f64> = good.iter().map(|amps| amps - 1e-4).collect();
    assert!(characterise::check_holding(&Curve { volts: volts.clone(), amps: high.clone() }, true, "held deck").is_ok());
    assert!(characterise::check_holding(&Curve { volts: volts.clone(), amps: high }, false, "held deck").is_err());

    let mut falling = good;
    falling[20] = falling[18];
    let error = characterise::check_holding(&Curve { volts, amps: falling }, false, "held deck").unwrap_err().to_string();
    assert!(error.contains("falls"), "{error}");
}
