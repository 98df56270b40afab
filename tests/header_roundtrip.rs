//! The header that liberty::writer::write puts out holds the shipped Liberty's values. The written text is
//! read back with liberty::parse; the shipped .lib.gz is read by this test's own line reader of the header,
//! so that a fault shared by the product's reader and writer cannot hide.

mod common;

use std::collections::BTreeMap;
use std::io::Read;
use std::path::Path;

use rumble_couple::kit::Corner;
use rumble_couple::liberty::Sense;
use rumble_couple::liberty::parse::{self, Group, Value};
use rumble_couple::liberty::{Arc, Cell, InputPin, Leakage, Library, Table, writer};

/// The library-level attributes that the written header must hold with the shipped values.
const COMPARED: &[&str] = &[
    "delay_model",
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
];

/// What the test reads of the shipped header: each library-level statement by name (a complex one as its
/// arguments joined by ", "), every voltage_map, and the operating_conditions groups by name.
#[derive(Debug, Default)]
struct Shipped {
    attrs: BTreeMap<String, String>,
    voltage_maps: Vec<String>,
    conditions: BTreeMap<String, BTreeMap<String, String>>,
}

fn unquote(text: &str) -> String {
    text.trim().trim_matches('"').trim().to_string()
}

/// `a, b` of `name (a, b)`, each argument unquoted and trimmed.
fn arguments(inside: &str) -> String {
    inside.split(',').map(unquote).collect::<Vec<_>>().join(", ")
}

/// Reads the header of the shipped Liberty line by line: the statements at the library level up to the first
/// template or cell, and the simple attributes of each operating_conditions group.
fn shipped(path: &Path) -> Shipped {
    let mut text = String::new();
    flate2::read::GzDecoder::new(std::fs::File::open(path).unwrap()).read_to_string(&mut text).unwrap();
    let mut found = Shipped::default();
    let mut depth = 0usize;
    let mut group: Option<String> = None;
    let mut in_comment = false;
    for raw in text.lines() {
        let line = raw.trim();
        if in_comment {
            in_comment = !line.contains("*/");
            continue;
        }
        if line.starts_with("/*") {
            in_comment = !line.contains("*/");
            continue;
        }
        if depth == 1 && (line.starts_with("lu_table_template") || line.starts_with("cell (") || line.starts_with("cell(")) {
            break;
        }
        if line.ends_with('{') {
            if depth == 1 && line.starts_with("operating_conditions") {
                let name = unquote(&line[line.find('(').unwrap() + 1..line.rfind(')').unwrap()]);
                found.conditions.insert(name.clone(), BTreeMap::new());
                group = Some(name);
            }
            depth += 1;
            continue;
        }
        if line.starts_with('}') {
            depth -= 1;
            if depth == 1 {
                group = None;
            }
            continue;
        }
        let Some(statement) = line.strip_suffix(';') else { continue };
        if let Some((name, value)) = statement.split_once(':') {
            match (&group, depth) {
                (None, 1) => {
                    found.attrs.insert(name.trim().to_string(), unquote(value));
                }
                (Some(conditions), 2) => {
                    found.conditions.get_mut(conditions).unwrap().insert(name.trim().to_string(), unquote(value));
                }
                _ => {}
            }
        } else if let (Some(open), Some(close)) = (statement.find('('), statement.rfind(')')) {
            if depth == 1 && group.is_none() {
                let name = statement[..open].trim().to_string();
                let value = arguments(&statement[open + 1..close]);
                if name == "voltage_map" {
                    found.voltage_maps.push(value);
                } else {
                    found.attrs.insert(name, value);
                }
            }
        }
    }
    found
}

/// The written library's value of a library-level attribute, in the shipped reader's spelling.
fn written_value(library: &Group, name: &str) -> Option<String> {
    library.attrs.iter().find(|attr| attr.name == name).map(|attr| match &attr.value {
        Value::Simple(text) => unquote(text),
        Value::Complex(args) => args.iter().map(|arg| unquote(arg)).collect::<Vec<_>>().join(", "),
    })
}

/// One made-up cell with 2 by 2 tables, so that the writer puts out a template, a cell and an arc too.
fn tiny_library() -> Library {
    let table = |base: f64| Table::new(vec![5e-12, 10e-12], vec![0.72e-15, 1.44e-15], vec![base, 1.5 * base, 2.0 * base, 2.5 * base]).unwrap();
    Library {
        name: "rumble_couple_tt".into(),
        cells: vec![Cell {
            name: "SMALLINV_ASAP7_75t_R".into(),
            area: 0.04374,
            inputs: vec![InputPin { name: "A".into(), rise_capacitance: 0.6e-15, fall_capacitance: 0.58e-15, receiver: None }],
            output: "Y".into(),
            function: "!A".into(),
            max_capacitance: 1.44e-15,
            max_transition: 320e-12,
            leakage: vec![Leakage { when: "!A".into(), watts: 40e-12 }, Leakage { when: "A".into(), watts: 20e-12 }],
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

#[test]
fn the_written_header_holds_the_shipped_values() {
    let kit = common::kit();
    let path = kit.shipped_liberty(Corner::Tt).unwrap();
    let header = kit.header(Corner::Tt).unwrap();
    let text = writer::write(&tiny_library(), &header, "tests/header_roundtrip.rs").unwrap();
    let written = parse::parse(&text, Path::new("written.lib")).unwrap_or_else(|error| panic!("{error:#}\n{text}"));
    let expected = shipped(&path);

    let mut wrong = vec![];
    for name in COMPARED {
        let want = expected.attrs.get(*name).unwrap_or_else(|| panic!("the test's reader found no {name} in {}", path.display()));
        match written_value(&written, name) {
            Some(got) if &got == want => {}
            got => wrong.push(format!("{name}: written {got:?}, shipped {want:?}")),
        }
    }

    // Every voltage_map, in the shipped order.
    let maps: Vec<String> = written
        .attrs
        .iter()
        .filter(|attr| attr.name == "voltage_map")
        .map(|attr| match &attr.value {
            Value::Complex(args) => args.iter().map(|arg| unquote(arg)).collect::<Vec<_>>().join(", "),
            Value::Simple(text) => format!("simple {text}"),
        })
        .collect();
    assert!(!expected.voltage_maps.is_empty(), "the test's reader found no voltage_map in {}", path.display());
    if maps != expected.voltage_maps {
        wrong.push(format!("voltage_map: written {maps:?}, shipped {:?}", expected.voltage_maps));
    }

    // The default operating conditions: defined in the written text, with every attribute of the shipped group.
    let default = expected.attrs["default_operating_conditions"].clone();
    let want = expected.conditions.get(&default).unwrap_or_else(|| panic!("the shipped file defines no operating_conditions ({default})"));
    match written.named("operating_conditions", &default) {
        None => wrong.push(format!("operating_conditions ({default}) is not written")),
        Some(group) => {
            let got: BTreeMap<String, String> = group
                .attrs
                .iter()
                .map(|attr| match &attr.value {
                    Value::Simple(text) => (attr.name.clone(), unquote(text)),
                    Value::Complex(args) => (attr.name.clone(), args.join(", ")),
                })
                .collect();
            if &got != want {
                wrong.push(format!("operating_conditions ({default}): written {got:?}, shipped {want:?}"));
            }
        }
    }
    assert_eq!(written.all("operating_conditions").count(), 1, "one operating_conditions group");
    assert!(wrong.is_empty(), "the written header differs from {}:\n{}", path.display(), wrong.join("\n"));

    // The cell came through as well: the writer's units turn 8 ps into 8 and 0.6 fF into 0.6.
    let cell = written.named("cell", "SMALLINV_ASAP7_75t_R").expect("the cell is written");
    assert_eq!(cell.named("pin", "A").unwrap().simple("rise_capacitance"), Some("0.6"));
}

#[test]
fn an_empty_library_writes_the_same_header() {
    // No cell: the header alone, which must still read back as one library group.
    let header = common::kit().header(Corner::Tt).unwrap();
    let empty = Library { name: "rumble_couple_tt".into(), cells: vec![] };
    let text = writer::write(&empty, &header, "tests/header_roundtrip.rs").unwrap();
    let written = parse::parse(&text, Path::new("empty.lib")).unwrap();
    assert_eq!(written.kind, "library");
    for name in COMPARED {
        assert!(written_value(&written, name).is_some(), "no {name} in the empty library");
    }
    let full = writer::write(&tiny_library(), &header, "tests/header_roundtrip.rs").unwrap();
    let head = |text: &str| text.split("  lu_table_template").next().unwrap().trim_end_matches("}\n").to_string();
    assert_eq!(head(&text), head(&full), "the header must not depend on the cells");
}

#[test]
fn a_cell_without_arcs_and_an_arc_under_a_side_state_read_back() {
    let header = common::kit().header(Corner::Tt).unwrap();
    let mut library = tiny_library();
    let mut bare = library.cells[0].clone();
    bare.name = "BAREINV_ASAP7_75t_R".into();
    bare.arcs.clear();
    library.cells.push(bare);
    library.cells[0].arcs[0].when = Some(("!B".into(), "B == 1'b0".into()));
    let text = writer::write(&library, &header, "tests/header_roundtrip.rs").unwrap();
    let written = parse::parse(&text, Path::new("written.lib")).unwrap_or_else(|error| panic!("{error:#}\n{text}"));

    let bare = written.named("cell", "BAREINV_ASAP7_75t_R").expect("the cell without arcs is written");
    let output = bare.named("pin", "Y").expect("its output pin");
    assert_eq!(output.all("timing").count(), 0);
    assert_eq!(bare.named("pin", "A").unwrap().simple("max_transition"), Some("320"));

    let timing = written.named("cell", "SMALLINV_ASAP7_75t_R").unwrap().named("pin", "Y").unwrap().all("timing").next().expect("a timing group");
    assert_eq!(timing.simple("when").map(unquote), Some("!B".to_string()));
    assert_eq!(timing.simple("sdf_cond").map(unquote), Some("B == 1'b0".to_string()));
}

#[test]
fn every_table_names_a_template_of_its_own_size() {
    // A refined table holds a slew more than the grid; ABC reads it only under a template of that size.
    let header = common::kit().header(Corner::Tt).unwrap();
    let mut library = tiny_library();
    library.cells[0].arcs[0].cell_fall = Table::new(vec![5e-12, 7.071e-12, 10e-12], vec![0.72e-15, 1.44e-15], vec![7e-12, 9e-12, 8e-12, 11e-12, 10e-12, 14e-12]).unwrap();
    let text = writer::write(&library, &header, "tests/header_roundtrip.rs").unwrap();
    let written = parse::parse(&text, Path::new("written.lib")).unwrap_or_else(|error| panic!("{error:#}\n{text}"));

    let size = |group: &parse::Group| {
        let count = |name: &str| parse::numbers(group.complex(name).unwrap_or_else(|| panic!("{} has no {name}", group.name())), name).unwrap().len();
        (count("index_1"), count("index_2"))
    };
    let mut templates = BTreeMap::new();
    for kind in ["lu_table_template", "power_lut_template"] {
        for template in written.all(kind) {
            templates.insert(template.name().to_string(), size(template));
        }
    }
    assert_eq!(templates.keys().cloned().collect::<Vec<_>>(), ["delay_2x2", "delay_3x2", "energy_2x2"]);

    let cell = written.named("cell", "SMALLINV_ASAP7_75t_R").unwrap();
    let output = cell.named("pin", "Y").unwrap();
    let mut tables = 0;
    for group in output.all("timing").chain(output.all("internal_power")) {
        for table in &group.groups {
            assert_eq!(templates.get(table.name()), Some(&size(table)), "{} ({}) against its template", table.kind, table.name());
            tables += 1;
        }
    }
    assert_eq!(tables, 6);
    assert!(text.contains("cell_fall (delay_3x2)"), "{text}");
}
