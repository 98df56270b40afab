//! Stage chains of the six cells from the kit's netlists, and a stage netlist run in ngspice.

mod common;

use rumble_couple::characterise;
use rumble_couple::kit::stages::{self, GateLevel, Stage, StageNet};
use rumble_couple::kit::{CellNetlist, Corner, catalogue};
use rumble_couple::liberty::Sense;
use rumble_couple::ccsn::StageType;

fn cell(name: &str) -> CellNetlist {
    common::kit().cell_netlist(name).unwrap_or_else(|error| panic!("{name}: {error:#}"))
}

fn pin(name: &str) -> StageNet {
    StageNet { net: name.into(), is_pin: true, node: name.into() }
}

fn internal(net: &str, node: &str) -> StageNet {
    StageNet { net: net.into(), is_pin: false, node: node.into() }
}

fn held(net: &str, level: bool) -> GateLevel {
    GateLevel { net: net.into(), is_pin: true, with_pin_low: level, with_pin_high: level }
}

fn devices(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

fn one_stage(cell: &CellNetlist, input: &str, side: &[(&str, bool)]) -> Stage {
    let mut chain = stages::chain(cell, "Y", input, side).unwrap_or_else(|error| panic!("{input} {side:?}: {error:#}"));
    assert_eq!(chain.len(), 1, "{input} {side:?}: {chain:?}");
    chain.remove(0)
}

#[test]
fn the_inverter_is_one_stage() {
    // NM0 (nmos) and NM1 (pmos) both have drains on the %Y network and gates on the %A network: one block,
    // input A, output Y.
    let stage = one_stage(&cell("INVx1_ASAP7_75t_R"), "A", &[]);
    assert_eq!(stage, Stage { devices: devices(&["NM0", "NM1"]), input: pin("A"), output: pin("Y"), others: vec![], is_inverting: true, stage_type: StageType::Both });
}

#[test]
fn nand2_is_one_stage_from_either_pin() {
    // NM0 (A) from %6 to VSS and NM1 (B) from Y to %6 form the nmos stack, NM2 (A) and NM3 (B) the parallel
    // pmos pair from Y to VDD. %6 and Y are one block of all four devices, so each pin is its only stage with
    // the other pin high.
    let nand = cell("NAND2xp5_ASAP7_75t_L");
    let all = devices(&["NM0", "NM1", "NM2", "NM3"]);
    let stage = one_stage(&nand, "A", &[("B", true)]);
    assert_eq!(stage, Stage { devices: all.clone(), input: pin("A"), output: pin("Y"), others: vec![held("B", true)], is_inverting: true, stage_type: StageType::Both });
    let stage = one_stage(&nand, "B", &[("A", true)]);
    assert_eq!(stage, Stage { devices: all, input: pin("B"), output: pin("Y"), others: vec![held("A", true)], is_inverting: true, stage_type: StageType::Both });
}

#[test]
fn aoi22_is_one_stage_from_every_pin() {
    // The nmos stacks NM0 (A1) to noxref_9 to NM1 (A2), and NM3 (B1) to noxref_10 to NM2 (B2), pull Y down.
    // The pmos pairs NM4 (A1) and NM5 (A2) from VDD to noxref_7, then NM6 (B2) and NM7 (B1) from noxref_7 to
    // Y, pull it up. The three internal nodes and Y are one block, gated in the order A1 A2 B2 B1.
    let aoi = cell("AOI22xp5_ASAP7_75t_SL");
    let all = devices(&["NM0", "NM1", "NM2", "NM3", "NM4", "NM5", "NM6", "NM7"]);
    let cases: [(&str, [(&str, bool); 3]); 4] = [
        ("A1", [("A2", true), ("B2", true), ("B1", false)]),
        ("A2", [("A1", true), ("B2", false), ("B1", true)]),
        ("B2", [("A1", false), ("A2", true), ("B1", true)]),
        ("B1", [("A1", true), ("A2", false), ("B2", true)]),
    ];
    for (input, side) in cases {
        let stage = one_stage(&aoi, input, &side);
        let order = ["A1", "A2", "B2", "B1"];
        let others: Vec<GateLevel> = order.iter().filter(|name| **name != input).map(|name| held(name, side.iter().find(|(pin, _)| pin == name).unwrap().1)).collect();
        assert_eq!(stage, Stage { devices: all.clone(), input: pin(input), output: pin("Y"), others, is_inverting: true, stage_type: StageType::Both }, "{input}");
    }
}

#[test]
fn maji_is_one_stage_from_every_pin() {
    // Pull-down: NM4 (A) from Y to %6, then NM0 (B) or NM1 (C) to VSS; NM3 (B) from Y to %9, then NM2 (C) to
    // VSS. The pull-up mirrors it through %7 and %10 with NM5 to NM9. All ten are one block gated B, C, A.
    let maji = cell("MAJIxp5_ASAP7_75t_R");
    let all = devices(&["NM0", "NM1", "NM2", "NM3", "NM4", "NM5", "NM6", "NM7", "NM8", "NM9"]);
    let cases = [("A", [("B", true), ("C", false)], ["B", "C"]), ("B", [("A", false), ("C", true)], ["C", "A"]), ("C", [("A", true), ("B", false)], ["B", "A"])];
    for (input, side, order) in cases {
        let stage = one_stage(&maji, input, &side);
        let others: Vec<GateLevel> = order.iter().map(|name| held(name, side.iter().find(|(pin, _)| pin == name).unwrap().1)).collect();
        assert_eq!(stage, Stage { devices: all.clone(), input: pin(input), output: pin("Y"), others, is_inverting: true, stage_type: StageType::Both }, "{input}");
    }
}

#[test]
fn bufx8_is_two_inverting_stages_through_its_internal_net() {
    // NM0 NM1 (nmos) and NM10 NM11 (pmos) have gates on %A and drains on %4; NM2 to NM9 and NM12 to NM19 have
    // gates on %4 and drains on %Y. The first stage's output is forced at NM0's drain N_M0_d, the last stage's
    // input at NM2's gate N_M2_g.
    let chain = stages::chain(&cell("BUFx8_ASAP7_75t_R"), "Y", "A", &[]).unwrap();
    let first = Stage { devices: devices(&["NM0", "NM1", "NM10", "NM11"]), input: pin("A"), output: internal("%4", "N_M0_d"), others: vec![], is_inverting: true, stage_type: StageType::Both };
    let last_devices: Vec<String> = (2..=9).chain(12..=19).map(|k| format!("NM{k}")).collect();
    let last = Stage { devices: last_devices, input: internal("%4", "N_M2_g"), output: pin("Y"), others: vec![], is_inverting: true, stage_type: StageType::Both };
    assert_eq!(chain, [first, last]);
}

#[test]
fn xor2_is_two_stages_with_the_other_pin_low_and_one_with_it_high() {
    // NM0 (A) and NM1 (B) from %5 to VSS, NM5 (A) from VDD to %9 and NM6 (B) from %9 to %5: a NOR2 of A and B
    // on %5. Then NM3 (A) and NM2 (B) in series from VSS to Y through noxref_8, NM4 (%5) from Y to VSS, NM7 (B)
    // or NM8 (A) from VDD to noxref_6 and NM9 (%5) on to Y: an AOI21 with Y = !(A B + %5), gated B, A, %5.
    let xor = cell("XOR2xp5_ASAP7_75t_SL");
    let nor = devices(&["NM0", "NM1", "NM5", "NM6"]);
    let aoi = devices(&["NM2", "NM3", "NM4", "NM7", "NM8", "NM9"]);
    let following = |net: &str| GateLevel { net: net.into(), is_pin: true, with_pin_low: false, with_pin_high: true };

    // Other pin low: %5 = !pin and Y = !%5, so the edge passes the NOR and then the AOI21, where the pin itself
    // gates NM3 or NM2 and takes its level after the edge.
    let cases = [("A", "B", vec![held("B", false), following("A")]), ("B", "A", vec![following("B"), held("A", false)])];
    for (input, other, others) in cases {
        let chain = stages::chain(&xor, "Y", input, &[(other, false)]).unwrap();
        let first = Stage { devices: nor.clone(), input: pin(input), output: internal("%5", "N_M0_d"), others: vec![held(other, false)], is_inverting: true, stage_type: StageType::Both };
        let last = Stage { devices: aoi.clone(), input: internal("%5", "N_M4_g"), output: pin("Y"), others, is_inverting: true, stage_type: StageType::Both };
        assert_eq!(chain, [first, last], "{input}");
    }

    // Other pin high: %5 stays at 0 V for either level of the pin, so Y = !pin through the AOI21 alone.
    for (input, other) in [("A", "B"), ("B", "A")] {
        let stage = one_stage(&xor, input, &[(other, true)]);
        let others = vec![held(other, true), GateLevel { net: "%5".into(), is_pin: false, with_pin_low: false, with_pin_high: false }];
        assert_eq!(stage, Stage { devices: aoi.clone(), input: pin(input), output: pin("Y"), others, is_inverting: true, stage_type: StageType::Both }, "{input}");
    }
}

#[test]
fn every_timing_group_has_a_chain_whose_inversions_give_its_sense() {
    let kit = common::kit();
    let mut groups = 0;
    for (index, spec) in catalogue::CELLS.iter().enumerate() {
        let netlist = kit.cell_netlist(spec.name).unwrap();
        for arc in characterise::arcs(index, spec).unwrap() {
            let chain = stages::chain(&netlist, spec.output, arc.pin, &arc.held).unwrap_or_else(|error| panic!("{} {}: {error:#}", spec.name, arc.pin));
            let inverting = chain.iter().filter(|stage| stage.is_inverting).count() % 2 == 1;
            assert_eq!(inverting, arc.sense == Sense::Negative, "{} {} {:?}: {chain:?}", spec.name, arc.pin, arc.held);
            groups += 1;
        }
    }
    assert_eq!(groups, 26);
}

#[test]
fn a_cell_missing_from_the_kit_fails() {
    let error = format!("{:#}", common::kit().cell_netlist("nokit").unwrap_err());
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn each_stage_of_bufx8_runs_in_ngspice_alone() {
    let kit = common::kit();
    let buffer = cell("BUFx8_ASAP7_75t_R");
    let chain = stages::chain(&buffer, "Y", "A", &[]).unwrap();
    let text = stages::stage_netlist(&buffer, &chain[1], "BUFX8_LAST").unwrap();
    for device in &chain[0].devices {
        assert!(!text.lines().any(|line| line.split_whitespace().next() == Some(device.as_str())), "{device} is kept:\n{text}");
    }
    for device in &chain[1].devices {
        assert!(text.lines().any(|line| line.split_whitespace().next() == Some(device.as_str())), "{device} is dropped");
    }
    for part in ["%A", "%Y", "%4"] {
        assert!(text.contains(&format!(".subckt PM_BUFx8_ASAP7_75t_R{part} ")), "PM_BUFx8_ASAP7_75t_R{part} is missing");
    }
    assert!(text.contains(".subckt BUFX8_LAST VSS VDD A Y N_M2_g\n"), "{text}");

    // %4 forced at both rails: the stage alone drives Y to the other rail each time, and the first stage alone
    // drives %4 (its port N_M0_d) from A. The operating points come from DC sweeps because ngspice reads every
    // .meas on its last plot, which an .op line would take.
    let vdd = kit.header(Corner::Tt).unwrap().vdd().unwrap();
    let first = stages::stage_netlist(&buffer, &chain[0], "BUFX8_FIRST").unwrap();
    assert!(first.contains(".subckt BUFX8_FIRST VSS VDD A Y N_M0_d\n"), "{first}");
    let deck = |text: &str, instance: &str, read: &str| {
        format!(
            "* rumble-couple test: a stage of BUFx8 with its input forced\n.include \"{}\"\n{text}.option {}\n{instance}\n\
             vvdd vdd 0 {vdd}\nvvss vss 0 0\nvforced forced 0 0\n.dc vforced 0 {vdd} {vdd}\n\
             .meas dc low_in find v({read}) at=0\n.meas dc high_in find v({read}) at={vdd}\n.end\n",
            kit.model_card(Corner::Tt).unwrap().display(),
            characterise::OPTIONS
        )
    };
    let decks = [
        common::deck("BUFx8 last stage", &deck(&text, "xstage vss vdd 0 y forced BUFX8_LAST", "y"), &["low_in", "high_in"]),
        common::deck("BUFx8 first stage", &deck(&first, "xstage vss vdd forced 0 inner BUFX8_FIRST", "inner"), &["low_in", "high_in"]),
    ];
    let build = tempfile::tempdir().unwrap();
    let pool = common::pool(build.path(), &common::kit_osdi());
    for (result, deck) in pool.run(&decks, "stage netlists").unwrap().iter().zip(&decks) {
        let (low_in, high_in) = (result.get("low_in").unwrap(), result.get("high_in").unwrap());
        assert!((low_in - vdd).abs() < 0.01 * vdd, "{}: {low_in} V with the input at 0 V", deck.name);
        assert!(high_in.abs() < 0.01 * vdd, "{}: {high_in} V with the input at {vdd} V", deck.name);
    }
}
