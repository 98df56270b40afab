//! Receiver capacitance in the Liberty: written, read back, interpolated and refused.

mod common;

use rumble_couple::kit::Corner;
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::liberty::{Arc, Cell, InputPin, Library, Receiver, Sense, Table, writer};

const CELL: &str = "SMALLINV_ASAP7_75t_R";

fn receiver() -> Receiver {
    Receiver {
        slews: vec![5e-12, 10e-12, 20e-12],
        first_rise: vec![0.41e-15, 0.44e-15, 0.45e-15],
        first_fall: vec![0.42e-15, 0.45e-15, 0.46e-15],
        second_rise: vec![0.81e-15, 0.79e-15, 0.78e-15],
        second_fall: vec![0.80e-15, 0.78e-15, 0.77e-15],
    }
}

fn library(receiver: Option<Receiver>) -> Library {
    let table = |base: f64| Table::new(vec![5e-12, 20e-12], vec![0.72e-15, 1.44e-15], vec![base, 1.5 * base, 2.0 * base, 2.5 * base]).unwrap();
    Library {
        name: "rumble_couple_tt".into(),
        cells: vec![Cell {
            name: CELL.into(),
            area: 0.04374,
            inputs: vec![InputPin { name: "A".into(), rise_capacitance: 0.615e-15, fall_capacitance: 0.615e-15, receiver }],
            output: "Y".into(),
            function: "!A".into(),
            max_capacitance: 1.44e-15,
            max_transition: 20e-12,
            leakage: vec![],
            arcs: vec![Arc {
                related: "A".into(),
                sense: Sense::Negative,
                when: None,
                cell_rise: table(8e-12),
                cell_fall: table(7e-12),
                rise_transition: table(10e-12),
                fall_transition: table(9e-12),
                rise_power: table(0.1e-15),
                fall_power: table(0.09e-15),
                held_low: None,
                held_high: None,
                ccsn: None,
            }],
        }],
    }
}

fn written(library: &Library) -> String {
    let header = common::kit().header(Corner::Tt).unwrap();
    writer::write(library, &header, "tests/receiver_liberty.rs").unwrap()
}

fn read_text(text: &str) -> anyhow::Result<TimingLibrary> {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("receiver.lib");
    std::fs::write(&path, text).unwrap();
    TimingLibrary::read(&[path])
}

#[test]
fn receiver_tables_read_back_as_written() {
    let want = receiver();
    let text = written(&library(Some(want.clone())));
    assert!(text.contains("lu_table_template (receiver_3)") && text.contains("receiver_capacitance2_fall (receiver_3)"), "{text}");
    assert_eq!(text, written(&library(Some(want.clone()))), "the writer must give the same bytes twice");

    let read = read_text(&text).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    let got = read.cell(CELL).unwrap().pin("A").unwrap().receiver.clone().expect("a receiver read back");
    let close = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-6 * y.abs());
    assert!(close(&got.slews, &want.slews), "{:?}", got.slews);
    for (name, got, want) in [
        ("first rise", &got.first_rise, &want.first_rise),
        ("first fall", &got.first_fall, &want.first_fall),
        ("second rise", &got.second_rise, &want.second_rise),
        ("second fall", &got.second_fall, &want.second_fall),
    ] {
        assert!(close(got, want), "{name}: {got:?} against {want:?}");
    }
}

#[test]
fn a_pin_without_receiver_tables_reads_as_none() {
    let text = written(&library(None));
    assert!(!text.contains("receiver_capacitance") && !text.contains("lu_table_template (receiver"), "{text}");
    assert_eq!(read_text(&text).unwrap().cell(CELL).unwrap().pin("A").unwrap().receiver, None);
}

#[test]
fn the_kit_library_has_no_receiver_tables() {
    let path = common::kit().nldm.join("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
    let read = TimingLibrary::read(&[path]).unwrap_or_else(|error| panic!("{error:#}"));
    let pin = read.cell("INVx1_ASAP7_75t_R").unwrap().pin("A").unwrap();
    assert_eq!(pin.receiver, None);
    assert!(pin.first_second(true, 10e-12).unwrap_err().to_string().contains("pin A"));
}

#[test]
fn first_and_second_are_linear_in_slew() {
    let read = read_text(&written(&library(Some(receiver())))).unwrap();
    let pin = read.cell(CELL).unwrap().pin("A").unwrap();
    let (first, second) = pin.first_second(false, 15e-12).unwrap();
    assert!((first - 0.455e-15).abs() < 1e-21 && (second - 0.775e-15).abs() < 1e-21, "{first:e} {second:e}");
    let (first, second) = pin.first_second(true, 5e-12).unwrap();
    assert!((first - 0.41e-15).abs() < 1e-21 && (second - 0.81e-15).abs() < 1e-21, "{first:e} {second:e}");
}

#[test]
fn a_slew_outside_the_index_fails_naming_the_pin() {
    let read = read_text(&written(&library(Some(receiver())))).unwrap();
    let pin = read.cell(CELL).unwrap().pin("A").unwrap();
    for slew in [4e-12, 21e-12, f64::NAN] {
        let error = pin.first_second(true, slew).unwrap_err().to_string();
        assert!(error.contains("pin A") && error.contains("outside"), "{error}");
    }
}

#[test]
fn a_garbled_value_fails_with_file_and_line() {
    let text = written(&library(Some(receiver())));
    let bad = text.replacen("values (\"0.8, 0.78,", "values (\"0.8, 0.7x8,", 1);
    assert_ne!(bad, text);
    let line = bad.lines().position(|line| line.contains("0.7x8")).unwrap() + 1;
    let error = format!("{:#}", read_text(&bad).unwrap_err());
    assert!(error.contains(&format!("receiver.lib:{line}")) && error.contains("0.7x8") && error.contains("receiver_capacitance2_fall"), "{error}");

    let short = text.replacen("values (\"0.81, ", "values (\"", 1);
    let error = format!("{:#}", read_text(&short).unwrap_err());
    assert!(error.contains("receiver_capacitance2_rise") && error.contains("2 values for 3 points"), "{error}");

    let missing = text.replacen("receiver_capacitance1_fall", "receiver_capacitance9_fall", 1);
    let error = format!("{:#}", read_text(&missing).unwrap_err());
    assert!(error.contains("no receiver_capacitance1_fall"), "{error}");
}

#[test]
fn an_own_index_on_one_pin_is_written_and_read() {
    let mut library = library(Some(receiver()));
    let mut other = library.cells[0].clone();
    other.name = "OTHERINV_ASAP7_75t_R".into();
    other.inputs[0].receiver.as_mut().unwrap().slews = vec![5e-12, 10e-12, 40e-12];
    library.cells.push(other);
    let text = written(&library);
    assert_eq!(text.matches("lu_table_template (receiver_3)").count(), 1, "{text}");
    let read = read_text(&text).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    let pin = read.cell("OTHERINV_ASAP7_75t_R").unwrap().pin("A").unwrap();
    assert!((pin.receiver.as_ref().unwrap().slews[2] - 40e-12).abs() < 1e-21);
    assert!(pin.first_second(true, 30e-12).is_ok());
}
