//! SDF of coupled (min:typ:max) triples on bus3_rc, and OpenSTA's min and max paths through it.

mod common;

use std::path::Path;
use std::sync::OnceLock;

use rumble_couple::dcalc::run::{self, Calculated, Inputs};
use rumble_couple::sdf::opensta::{self, Bound, PathArrival};
use rumble_couple::sdf::{self, CoupledEdge, Triple};
use rumble_couple::verilog::Netlist;

struct Grounded {
    _folder: tempfile::TempDir,
    inputs: Inputs,
    calculated: Calculated,
}

/// bus3_rc timed once with couplings grounded, for every test of the file.
fn grounded() -> &'static Grounded {
    static RUN: OnceLock<Grounded> = OnceLock::new();
    RUN.get_or_init(|| {
        let folder = tempfile::tempdir().unwrap();
        let inputs = common::bus_inputs(folder.path(), "bus3_rc");
        let calculated = run::calculate_all(&inputs, false).unwrap_or_else(|error| panic!("{error:#}"));
        Grounded { _folder: folder, inputs, calculated }
    })
}

fn of_coupled(coupled: &[CoupledEdge]) -> anyhow::Result<String> {
    let run = grounded();
    let calculated = &run.calculated;
    sdf::of_coupled(&run.inputs, &calculated.library, &calculated.nets, &calculated.parasitics, &calculated.results, coupled)
}

/// The grounded cell delay of a net and its wire to `pin`, s.
fn quiet(net: &str, rising: bool, pin: &str) -> (f64, f64) {
    let result = grounded().calculated.results.iter().find(|result| result.net == net && result.rising == rising).unwrap();
    let figures = result.stage.pins.iter().find(|figures| figures.pin == pin).unwrap();
    (result.stage.cell_delay, figures.stage_delay - result.stage.cell_delay)
}

fn scaled(typ: f64, min: f64, max: f64) -> Triple {
    Triple { min: min * typ, typ, max: max * typ }
}

/// line0 with its own spread at each edge.
fn line0() -> Vec<CoupledEdge> {
    let (rise_cell, rise_wire) = quiet("line0", true, "rcv0_0:A");
    let (fall_cell, fall_wire) = quiet("line0", false, "rcv0_0:A");
    vec![
        CoupledEdge { net: "line0".into(), rising: true, cell: scaled(rise_cell, 0.8, 1.3), wires: vec![("rcv0_0:A".into(), scaled(rise_wire, 0.7, 1.45))] },
        CoupledEdge { net: "line0".into(), rising: false, cell: scaled(fall_cell, 0.85, 1.2), wires: vec![("rcv0_0:A".into(), scaled(fall_wire, 0.75, 1.6))] },
    ]
}

/// A figure as the SDF prints it, ps.
fn printed(seconds: f64) -> f64 {
    (seconds * 1e12 * 1e4).round() / 1e4
}

fn printed_triple(triple: &Triple) -> String {
    format!("({:.4}:{:.4}:{:.4})", triple.min * 1e12, triple.typ * 1e12, triple.max * 1e12)
}

#[test]
fn an_empty_list_and_flat_triples_write_the_grounded_sdf() {
    let run = grounded();
    let calculated = &run.calculated;
    let plain = sdf::of_parts(&run.inputs, &calculated.library, &calculated.nets, &calculated.parasitics, &calculated.results).unwrap();
    assert_eq!(of_coupled(&[]).unwrap(), plain);

    let mut flat = vec![];
    for entry in &calculated.nets.nets {
        for rising in [true, false] {
            let pins: Vec<String> = entry.receivers.iter().map(|receiver| format!("{}:{}", receiver.instance, receiver.pin)).collect();
            let (cell, _) = quiet(&entry.name, rising, &pins[0]);
            let wires = pins.iter().map(|pin| (pin.clone(), Triple::flat(quiet(&entry.name, rising, pin).1))).collect();
            flat.push(CoupledEdge { net: entry.name.clone(), rising, cell: Triple::flat(cell), wires });
        }
    }
    assert_eq!(of_coupled(&flat).unwrap(), plain);
}

#[test]
fn the_triples_sit_on_the_driver_and_line_of_their_net() {
    let coupled = line0();
    let plain = of_coupled(&[]).unwrap();
    let written = of_coupled(&coupled).unwrap();
    let (rise, fall) = (&coupled[0], &coupled[1]);
    let iopath = format!("        (IOPATH A Y {} {})", printed_triple(&rise.cell), printed_triple(&fall.cell));
    let wire = format!("        (INTERCONNECT drv0/Y rcv0_0/A {} {})", printed_triple(&rise.wires[0].1), printed_triple(&fall.wires[0].1));

    // Exactly the two lines of line0 change; drv2, whose arc and line are the same as drv0's, keeps its own
    let changed: Vec<(&str, &str)> = plain.lines().zip(written.lines()).filter(|(old, new)| old != new).collect();
    assert_eq!(plain.lines().count(), written.lines().count());
    assert_eq!(changed.len(), 2, "{changed:?}");
    assert_eq!(changed[0].1, wire);
    assert_eq!(changed[1].1, iopath);
    let block = written.split("(CELL").find(|block| block.contains("(INSTANCE drv0)")).unwrap();
    assert!(block.contains(&iopath), "{block}");
    let block = written.split("(CELL").find(|block| block.contains("(INSTANCE drv2)")).unwrap();
    assert!(!block.contains(&iopath) && block.contains(&changed[1].0.to_string()), "{block}");
}

/// The coupled SDF of line0 and OpenSTA's four paths to out0_0, with the folder that holds them.
fn paths_to_out0() -> (tempfile::TempDir, String, Vec<PathArrival>) {
    let run = grounded();
    let folder = tempfile::tempdir().unwrap();
    let text = of_coupled(&line0()).unwrap();
    let sdf_path = folder.path().join("bus3_rc.sdf");
    std::fs::write(&sdf_path, &text).unwrap();
    let arrivals = opensta::min_max_paths(Path::new("sta"), &run.inputs, &run.calculated.library, &sdf_path, "out0_0", folder.path())
        .unwrap_or_else(|error| panic!("{error:#}"));
    (folder, text, arrivals)
}

#[test]
fn opensta_min_and_max_arrivals_are_the_sdf_sums() {
    let run = grounded();
    let calculated = &run.calculated;
    let (_folder, _, arrivals) = paths_to_out0();
    let coupled = line0();
    let netlist = Netlist::read(&run.inputs.verilog).unwrap();
    let receivers = run::receiver_arcs(&calculated.library, &calculated.nets, &netlist, &calculated.results).unwrap();
    let inverter = receivers.iter().find(|arc| arc.instance == "rcv0_0").unwrap();

    // rcv0_0 inverts, so out0_0 rises after line0 falls
    assert_eq!(arrivals.len(), 4);
    for arrival in &arrivals {
        let line = &coupled[usize::from(arrival.rising)];
        assert_eq!(line.rising, !arrival.rising);
        let own = if arrival.rising { inverter.delay.rise } else { inverter.delay.fall };
        let pick = |triple: &Triple| if arrival.bound == Bound::Min { triple.min } else { triple.max };
        let by_hand = printed(pick(&line.cell)) + printed(pick(&line.wires[0].1)) + printed(own);
        let name = format!("out0_0 {} {}", if arrival.rising { "rise" } else { "fall" }, arrival.bound.name());
        println!("{name}: OpenSTA {:.4} ps, SDF sum {:.4} ps, by hand {by_hand:.4} ps", arrival.arrival * 1e12, arrival.sum * 1e12);
        assert_eq!(arrival.pins, ["in0", "drv0/A", "drv0/Y", "rcv0_0/A", "rcv0_0/Y", "out0_0"], "{name}");
        assert!((arrival.arrival * 1e12 - by_hand).abs() <= 1e-4, "{name}: OpenSTA {} ps, by hand {by_hand} ps", arrival.arrival * 1e12);
        assert!((arrival.sum * 1e12 - by_hand).abs() <= 1e-9, "{name}: SDF sum {} ps, by hand {by_hand} ps", arrival.sum * 1e12);
    }

    // min and max far apart at both edges, so a swap cannot pass
    for pair in arrivals.chunks(2) {
        let [min, max] = pair else { unreachable!() };
        assert_eq!((min.bound, max.bound, min.rising), (Bound::Min, Bound::Max, max.rising));
        assert!(max.arrival - min.arrival > 10e-12, "{min:?} {max:?}");
    }
}

#[test]
fn min_and_max_taken_the_wrong_way_round_fail_the_check() {
    let (folder, text, _) = paths_to_out0();
    let log = std::fs::read_to_string(folder.path().join("out0_0.coupled_sdf.log")).unwrap();
    let unit = grounded().calculated.library.libraries[0].time_unit;
    opensta::check_log(&text, &log, "out0_0", unit).unwrap();

    // The SDF's min and max of line0 exchanged
    let mut swapped = text.clone();
    for edge in line0() {
        for triple in std::iter::once(&edge.cell).chain(edge.wires.iter().map(|(_, triple)| triple)) {
            let exchanged = Triple { min: triple.max, typ: triple.typ, max: triple.min };
            swapped = swapped.replacen(&printed_triple(triple), &printed_triple(&exchanged), 1);
        }
    }
    assert_ne!(swapped, text);
    let error = format!("{:#}", opensta::check_log(&swapped, &log, "out0_0", unit).unwrap_err());
    assert!(error.contains("path to out0_0 rise min: OpenSTA's arrival") && error.contains("min sum"), "{error}");

    // OpenSTA's min and max paths exchanged, with and without their Path Type lines
    let exchange = |log: &str, pairs: &[(&str, &str)]| {
        let mut result = log.to_string();
        for (one, other) in pairs {
            result = result.replace(one, "@@").replace(other, one).replace("@@", other);
        }
        result
    };
    let titles = [("rise min\n", "rise max\n"), ("fall min\n", "fall max\n")];
    let error = format!("{:#}", opensta::check_log(&text, &exchange(&log, &titles), "out0_0", unit).unwrap_err());
    assert!(error.contains("path to out0_0 rise min") && error.contains("of type max, not min"), "{error}");
    let both = exchange(&exchange(&log, &titles), &[("Path Type: min", "Path Type: max")]);
    let error = format!("{:#}", opensta::check_log(&text, &both, "out0_0", unit).unwrap_err());
    assert!(error.contains("path to out0_0 rise min: OpenSTA's arrival") && error.contains("min sum"), "{error}");

    // An arrival one printed digit past the sum, then in place again
    let arrival = log.lines().find(|line| line.ends_with("data arrival time")).unwrap();
    let value: f64 = arrival.split_whitespace().next().unwrap().parse().unwrap();
    let past = log.replacen(arrival, &format!("{:>19.4}   data arrival time", value + 2e-4), 1);
    let error = format!("{:#}", opensta::check_log(&text, &past, "out0_0", unit).unwrap_err());
    assert!(error.contains("path to out0_0 rise min: OpenSTA's arrival"), "{error}");
    let same = log.replacen(arrival, &format!("{:>19.4}   data arrival time", value), 1);
    opensta::check_log(&text, &same, "out0_0", unit).unwrap();
}

#[test]
fn a_warning_a_missing_section_or_an_unparsed_line_fails_the_check() {
    let (folder, text, _) = paths_to_out0();
    let log = std::fs::read_to_string(folder.path().join("out0_0.coupled_sdf.log")).unwrap();
    let unit = grounded().calculated.library.libraries[0].time_unit;
    let check = |log: &str| format!("{:#}", opensta::check_log(&text, log, "out0_0", unit).unwrap_err());

    let error = check(&format!("Warning: bus3_rc.sdf line 20, INTERCONNECT not found.\n{log}"));
    assert!(error.contains("line 1: OpenSTA says 'Warning"), "{error}");
    let error = check(&log.replace("== path to out0_0 fall max\n", ""));
    assert!(error.contains("no section 'path to out0_0 fall max'"), "{error}");
    let error = check(&log.replace("== report_annotated_delay\n", ""));
    assert!(error.contains("no section 'report_annotated_delay'"), "{error}");
    let error = check(&log.replacen("rcv0_0/A (INVx1_ASAP7_75t_R)", "rcv0_0/A (INVx1_ASAP7_75t_R) x", 1));
    assert!(error.contains("path to out0_0 rise min") && error.contains("is no point of a path"), "{error}");
    let error = check(&log.replacen("data arrival time", "", 1));
    assert!(error.contains("path to out0_0 rise min"), "{error}");
    let error = format!("{:#}", opensta::check_log(&text, &log, "out1_0", unit).unwrap_err());
    assert!(error.contains("no section 'path to out1_0 rise min'"), "{error}");

    // No sta to run
    let run = grounded();
    let missing = folder.path().join("no-sta");
    let sdf_path = folder.path().join("bus3_rc.sdf");
    let error = format!("{:#}", opensta::min_max_paths(&missing, &run.inputs, &run.calculated.library, &sdf_path, "out0_0", folder.path()).unwrap_err());
    assert!(error.contains("cannot run") && error.contains("no-sta"), "{error}");
}

#[test]
fn a_line_left_unannotated_fails_the_check() {
    let run = grounded();
    let folder = tempfile::tempdir().unwrap();
    let text = of_coupled(&line0()).unwrap();
    let kept: Vec<&str> = text.lines().filter(|line| !line.contains("(INTERCONNECT drv0/Y rcv0_0/A")).collect();
    assert_eq!(kept.len() + 1, text.lines().count());
    let sdf_path = folder.path().join("bus3_rc.sdf");
    std::fs::write(&sdf_path, kept.join("\n") + "\n").unwrap();
    let error = opensta::min_max_paths(Path::new("sta"), &run.inputs, &run.calculated.library, &sdf_path, "out0_0", folder.path()).unwrap_err();
    let error = format!("{error:#}");
    assert!(error.contains("bus3_rc.sdf") && error.contains("unannotated") && error.contains("drv0/Y -> rcv0_0/A"), "{error}");
}

fn refused(coupled: &[CoupledEdge]) -> String {
    format!("{:#}", of_coupled(coupled).unwrap_err())
}

#[test]
fn unknown_nets_and_pins_and_repeats_are_refused_by_name() {
    let mut edges = line0();
    edges[0].net = "line9".into();
    let error = refused(&edges);
    assert!(error.contains("net line9 rise is not in the nets file") && error.contains("bus3_rc.nets.toml"), "{error}");

    for pin in ["rcv9_0:A", "rcv1_0:B", "rcv0_0:Y"] {
        let mut edges = line0();
        edges[1].wires[0].0 = pin.into();
        let error = refused(&edges);
        assert!(error.contains(&format!("net line0 fall, pin {pin} is no receiver of the net")), "{error}");
    }

    let mut edges = line0();
    edges[1].rising = true;
    let error = refused(&edges);
    assert!(error.contains("net line0 rise is listed twice"), "{error}");

    let mut edges = line0();
    let wire = edges[0].wires[0].clone();
    edges[0].wires.push(wire);
    let error = refused(&edges);
    assert!(error.contains("net line0 rise, pin rcv0_0:A is listed twice"), "{error}");
}

#[test]
fn triples_out_of_order_or_not_finite_are_refused_by_name() {
    // Just past the rounding allowed, and just within it
    for (past, fails) in [(2e-15, true), (0.5e-15, false)] {
        let mut edges = line0();
        edges[0].cell.min = edges[0].cell.typ + past;
        let result = of_coupled(&edges);
        assert_eq!(result.is_err(), fails, "min {past:e} s over typ");
        if fails {
            let error = format!("{:#}", result.unwrap_err());
            assert!(error.contains("net line0 rise, pin drv0:Y: min") && error.contains("over typ"), "{error}");
        }

        let mut edges = line0();
        edges[1].wires[0].1.typ = edges[1].wires[0].1.max + past;
        let result = of_coupled(&edges);
        assert_eq!(result.is_err(), fails, "typ {past:e} s over max");
        if fails {
            let error = format!("{:#}", result.unwrap_err());
            assert!(error.contains("net line0 fall, pin rcv0_0:A: typ") && error.contains("over max"), "{error}");
        }
    }

    for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
        let mut edges = line0();
        edges[1].wires[0].1.max = value;
        let error = refused(&edges);
        assert!(error.contains("net line0 fall, pin rcv0_0:A: the max delay is"), "{error}");
        let mut edges = line0();
        edges[0].cell.min = value;
        let error = refused(&edges);
        assert!(error.contains("net line0 rise, pin drv0:Y: the min delay is"), "{error}");
    }
}
