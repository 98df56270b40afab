// The focused test of the pF-as-fF fault: three lines written in pF and summed by hand, and their copy in fF

use std::path::Path;

use rumble_couple::spef::{self, Spef};

fn read(name: &str) -> Spef {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spef").join(name);
    spef::read(&path).unwrap_or_else(|error| panic!("{error:#}"))
}

fn agree(read: f64, hand: f64) -> bool {
    (read - hand).abs() <= 1e-9 * hand.abs()
}

// net, ground, coupling and total in F
const SUMS: [(&str, f64, f64, f64); 3] = [
    // 0.0012 + 0.0015 + 0.0006 pF to ground, 0.0008 + 0.0009 + 0.0002 pF of coupling
    ("line_a", 3.3e-15, 1.9e-15, 5.2e-15),
    // 0.0010 + 0.0011 pF to ground, 0.0008 + 0.0009 + 0.0007 + 0.0010 pF of coupling
    ("line_b", 2.1e-15, 3.4e-15, 5.5e-15),
    // 0.0013 + 0.0014 pF to ground, 0.0007 + 0.0010 + 0.0002 pF of coupling
    ("line_c", 2.7e-15, 1.9e-15, 4.6e-15),
];

// each listed under both of its nets
const COUPLINGS: [(&str, &str, f64); 5] = [
    ("line_a:1", "line_b:1", 0.8e-15),
    ("line_a:2", "line_b:2", 0.9e-15),
    ("line_a:2", "line_c:2", 0.2e-15),
    ("line_b:1", "line_c:1", 0.7e-15),
    ("line_b:2", "line_c:2", 1.0e-15),
];

#[test]
fn three_lines_in_picofarads_hold_their_hand_sums() {
    let read = read("three_lines_pf.spef");
    assert_eq!(read.nets.len(), SUMS.len());

    for (name, ground, coupling, total) in SUMS {
        let net = read.net(name).unwrap_or_else(|| panic!("no net {name}"));
        for (what, found, hand) in
            [("total", net.total, total), ("ground", net.total_ground(), ground), ("coupling", net.total_coupling(), coupling)]
        {
            assert!(agree(found, hand), "the {what} capacitance of {name} misses by value: {found:.4e} F against {hand:.4e} F by hand");
        }
    }

    let mut listed = 0;
    for net in &read.nets {
        for cap in &net.caps {
            let Some(to) = cap.to.as_deref() else { continue };
            let (_, _, hand) = COUPLINGS
                .iter()
                .find(|(a, b, _)| (*a, *b) == (cap.node.as_str(), to) || (*b, *a) == (cap.node.as_str(), to))
                .unwrap_or_else(|| panic!("a coupling {} to {to} not in the hand list", cap.node));
            assert!(
                agree(cap.value, *hand),
                "the coupling {} to {to} misses by value: {:.4e} F against {hand:.4e} F by hand",
                cap.node,
                cap.value
            );
            listed += 1;
        }
    }
    assert_eq!(listed, 2 * COUPLINGS.len());
}

#[test]
fn the_copy_in_femtofarads_reads_equal() {
    let (picofarads, femtofarads) = (read("three_lines_pf.spef"), read("three_lines_ff.spef"));
    assert_eq!(picofarads.nets.len(), femtofarads.nets.len());

    for (pf, ff) in picofarads.nets.iter().zip(&femtofarads.nets) {
        assert_eq!(pf.name, ff.name);
        assert!(agree(pf.total, ff.total), "{}: total {:.4e} F in pF against {:.4e} F in fF", pf.name, pf.total, ff.total);
        assert_eq!(pf.caps.len(), ff.caps.len());
        for (a, b) in pf.caps.iter().zip(&ff.caps) {
            assert_eq!((&a.node, &a.to), (&b.node, &b.to));
            assert!(
                agree(a.value, b.value),
                "{}: the cap at {} misses by value: {:.4e} F in pF against {:.4e} F in fF",
                pf.name,
                a.node,
                a.value,
                b.value
            );
        }
    }
}

// The pF bus's glitch row, held against the references in the copied cache, goes here with prove glitch.
