//! OpenRCX's SPEF of the stock gcd on asap7 (tests/fixtures/README.md), read net by net.

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use rumble_couple::spef;

fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/gcd_asap7.spef")
}

/// A number of the file as an exact integer of 1e-30 of the file's unit, with half a unit of its last digit.
fn exact(text: &str) -> (i128, i128) {
    let (mantissa, power) = match text.split_once(['e', 'E']) {
        Some((mantissa, power)) => (mantissa, power.parse::<i32>().expect("an exponent")),
        None => (text, 0),
    };
    let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
    let digits: i128 = format!("{whole}{fraction}").parse().expect("digits");
    let places = power - fraction.len() as i32 + 30;
    assert!(places >= 1, "{text} is finer than this test counts");
    (digits * 10i128.pow(places as u32), 5 * 10i128.pow(places as u32 - 1))
}

/// One `*D_NET` as the file writes it, gathered by plain line scanning.
struct Scanned {
    line: usize,
    reference: String,
    total: String,
    caps: Vec<String>,
    couplings: usize,
    resistance: f64,
}

fn scan(text: &str) -> (HashMap<String, String>, Vec<Scanned>) {
    let mut names = HashMap::new();
    let mut nets: Vec<Scanned> = vec![];
    let mut section = "";
    for (index, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.first().copied() {
            Some("*NAME_MAP") | Some("*PORTS") | Some("*CONN") | Some("*CAP") | Some("*RES") | Some("*END") => section = fields[0],
            Some("*D_NET") => {
                section = "*D_NET";
                let (reference, total) = (fields[1].to_string(), fields[2].to_string());
                nets.push(Scanned { line: index + 1, reference, total, caps: vec![], couplings: 0, resistance: 0.0 });
            }
            Some(first) if section == "*NAME_MAP" => {
                names.insert(first.to_string(), fields[1].replace('\\', ""));
            }
            Some(_) if section == "*CAP" => {
                let net = nets.last_mut().expect("a cap inside a net");
                net.caps.push(fields[fields.len() - 1].to_string());
                net.couplings += usize::from(fields.len() == 4);
            }
            Some(_) if section == "*RES" => {
                nets.last_mut().expect("a resistor inside a net").resistance += fields[3].parse::<f64>().expect("a resistance");
            }
            _ => {}
        }
    }
    (names, nets)
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

#[test]
fn every_net_of_the_flow_reads() {
    let text = std::fs::read_to_string(fixture()).expect("the fixture");
    let (names, scanned) = scan(&text);
    let read = spef::read(&fixture()).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(scanned.len(), 431);
    assert_eq!(read.nets.len(), scanned.len());

    for (net, written) in read.nets.iter().zip(&scanned) {
        let name = &names[&written.reference];
        assert_eq!(&net.name, name, "line {}", written.line);

        // Rounding of the written digits, summed here apart from the reader. A bare 0 would stand for ±0.5 pF, so
        // zeros are taken as exact here, which is stricter than the reader.
        let (total, mut rounding) = exact(&written.total);
        let mut sum = 0;
        for (value, half) in written.caps.iter().map(|cap| exact(cap)).filter(|(value, _)| *value != 0) {
            sum += value;
            rounding += half;
        }
        assert!((total - sum).abs() <= rounding, "{name}: total {} against caps summing to {sum}e-30", written.total);

        // PF and OHM into farads and ohms
        let total: f64 = written.total.parse().unwrap();
        assert!(close(net.total, total * 1e-12), "{name}: {} F against {}", net.total, written.total);
        let caps: f64 = written.caps.iter().map(|cap| cap.parse::<f64>().unwrap()).sum();
        assert!(close(net.total_ground() + net.total_coupling(), caps * 1e-12), "{name}");
        assert!(close(net.res.iter().map(|res| res.value).sum(), written.resistance), "{name}");
        assert_eq!(net.caps.iter().filter(|cap| cap.to.is_some()).count(), written.couplings, "{name}");
        for node in net.caps.iter().flat_map(|cap| std::iter::once(&cap.node).chain(&cap.to)) {
            assert!(!node.starts_with('*'), "{name}: {node} keeps its name-map reference");
        }
    }

    let couplings: usize = scanned.iter().map(|net| net.couplings).sum();
    assert!(couplings > 1000, "only {couplings} couplings");
    let clock = read.net("clk").expect("the clock net");
    assert!(clock.conns.iter().any(|conn| conn.port && conn.pin == "clk"));

    // The net of the report: 4.60285e-05 pF written, 2 × 2.30143e-05 pF of caps
    let first = read.net("_000_").expect("net _000_");
    assert!(close(first.total, 4.60285e-17) && close(first.total_ground(), 4.60286e-17));
}

/// The fixture with the total of net _000_ written otherwise, as a file of its own. Returns the path and the line.
fn with_first_total(folder: &Path, total: &str) -> (PathBuf, usize) {
    let text = std::fs::read_to_string(fixture()).expect("the fixture");
    let line = text.lines().position(|line| line == "*D_NET *1 4.60285e-05").expect("net _000_") + 1;
    let path = folder.join(format!("gcd_{total}.spef"));
    std::fs::write(&path, text.replacen("*D_NET *1 4.60285e-05", &format!("*D_NET *1 {total}"), 1)).unwrap();
    (path, line)
}

// Its two caps of 2.30143e-05 sum to 4.60286e-05, and the three last digits allow 1.5e-10 either way
#[test]
fn a_total_beyond_its_rounding_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    for inside in ["4.60287e-05", "4.60285e-05"] {
        let (path, _) = with_first_total(folder.path(), inside);
        spef::read(&path).unwrap_or_else(|error| panic!("{inside}: {error:#}"));
    }
    for past in ["4.60288e-05", "4.60284e-05"] {
        let (path, line) = with_first_total(folder.path(), past);
        let error = format!("{:#}", spef::read(&path).expect_err("a total beyond its rounding"));
        let place = format!("{}:{line}: ", path.display());
        assert!(error.contains(&place) && error.contains("_000_") && error.contains("0.0000460286"), "{past}: {error}");
    }
}

// Net *2 holds a coupling written as a bare 0, which is exact. Its caps sum to 0.00010381568 pF, and a total
// of six digits with the caps' own allows 7.2e-10 pF, so 0.000103815 and 0.000103816 read and the next values
// out do not. Were the zero ±0.5 pF, all four would read.
#[test]
fn a_bare_zero_coupling_leaves_the_check_tight() {
    let folder = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(fixture()).expect("the fixture");
    let written = "*D_NET *2 0.000103816";
    let line = text.lines().position(|line| line == written).expect("net *2") + 1;
    assert!(text.contains("5 *702:D *148:10 0\n"), "net *2 holds a bare zero coupling");
    for (total, reads) in [("0.000103816", true), ("0.000103815", true), ("0.000103817", false), ("0.000103814", false)] {
        let path = folder.path().join(format!("gcd_{total}.spef"));
        std::fs::write(&path, text.replacen(written, &format!("*D_NET *2 {total}"), 1)).unwrap();
        match spef::read(&path) {
            Ok(_) => assert!(reads, "{total} reads"),
            Err(error) => {
                let error = format!("{error:#}");
                assert!(!reads, "{total}: {error}");
                assert!(error.contains(&format!("{}:{line}: ", path.display())), "{total}: {error}");
            }
        }
    }
}
