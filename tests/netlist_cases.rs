//! The structural Verilog reader on the flow's gcd, on Yosys's netlists of adder4 and on the small cases of tests/cases/netlist/.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use rumble_couple::bus::NetsFile;
use rumble_couple::verilog::{Netlist, tie_level};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/netlist").join(name)
}

fn gcd() -> PathBuf {
    root().join("tests/fixtures/gcd_asap7.v")
}

fn read(name: &str) -> Netlist {
    Netlist::read(&case(name)).unwrap_or_else(|error| panic!("{error:#}"))
}

fn names(bits: &[String]) -> Vec<&str> {
    bits.iter().map(String::as_str).collect()
}

fn pin<'a>(netlist: &'a Netlist, instance: &str, pin: &str) -> Vec<&'a str> {
    let placed = netlist.instance(instance).unwrap();
    let (_, bits) = placed.pins.iter().find(|(name, _)| name == pin).unwrap_or_else(|| panic!("{instance} has no pin {pin}"));
    names(bits)
}

/// Yosys's `stat -json` of one module of a file: its cells, its cells by type and its port bits.
fn yosys_stat(path: &Path, top: &str) -> (usize, BTreeMap<String, usize>, usize) {
    let folder = tempfile::tempdir().unwrap();
    let json = folder.path().join("stat.json");
    let script = format!("read_verilog {}; tee -q -o {} stat -json", path.display(), json.display());
    let run = Command::new("yosys").args(["-q", "-p", &script]).output().expect("yosys on PATH");
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let stat: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&json).unwrap()).unwrap();
    let module = &stat["modules"][format!("\\{top}")];
    let count = |value: &serde_json::Value| usize::try_from(value.as_u64().expect("a count")).unwrap();
    let by_type = module["num_cells_by_type"].as_object().expect("cells by type").iter().map(|(cell, found)| (cell.clone(), count(found))).collect();
    (count(&module["num_cells"]), by_type, count(&module["num_port_bits"]))
}

fn by_type(netlist: &Netlist) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for instance in &netlist.instances {
        *counts.entry(instance.cell.clone()).or_insert(0) += 1;
    }
    counts
}

#[test]
fn the_gcd_fixture_reads_whole_as_yosys_counts_it() {
    let netlist = Netlist::read_top(&gcd(), Some("gcd")).unwrap_or_else(|error| panic!("{error:#}"));
    let (cells, types, port_bits) = yosys_stat(&gcd(), "gcd");
    println!("gcd: {} instances of {} cells, {} input and {} output bits; Yosys stat: {cells} cells of {}, {port_bits} port bits", netlist.instances.len(), by_type(&netlist).len(), netlist.inputs.len(), netlist.outputs.len(), types.len());
    assert_eq!(netlist.instances.len(), cells);
    assert_eq!(by_type(&netlist), types);
    assert_eq!(netlist.inputs.len() + netlist.outputs.len() + netlist.inouts.len(), port_bits);
    assert_eq!(netlist.inputs.len(), 36);
    assert_eq!(&netlist.inputs[4..6], ["req_msg[31]", "req_msg[30]"]);
    assert_eq!(netlist.instance("place99").unwrap().net("A"), Some("dpath.a_lt_b$in1[9]"));
    assert_eq!(netlist.instance("_521_").unwrap().line, 1262);
}

#[test]
fn every_pin_of_the_gcd_spef_is_on_the_same_net_in_the_netlist() {
    let netlist = Netlist::read(&gcd()).unwrap();
    let parasitics = rumble_couple::spef::read(&root().join("tests/fixtures/gcd_asap7.spef")).unwrap();
    let mut checked = 0;
    for net in &parasitics.nets {
        for conn in &net.conns {
            if conn.port {
                let ports = if conn.direction == 'I' { &netlist.inputs } else { &netlist.outputs };
                assert!(ports.contains(&conn.pin), "{}: the SPEF port {} {} is no such port of the netlist", net.name, conn.pin, conn.direction);
            } else {
                let (instance, pin) = conn.pin.split_once(':').unwrap();
                assert_eq!(netlist.instance(instance).unwrap().net(pin), Some(net.name.as_str()), "{}", conn.pin);
            }
            checked += 1;
        }
    }

    // And every pin the netlist puts on a net of the SPEF is in that net's *CONN
    let mut on_nets = 0;
    for instance in &netlist.instances {
        for (pin, bits) in &instance.pins {
            let [bit] = bits.as_slice() else { panic!("{} {pin} has {} bits", instance.name, bits.len()) };
            let Some(net) = parasitics.net(bit) else { continue };
            assert!(net.conns.iter().any(|conn| conn.pin == format!("{}:{pin}", instance.name)), "{}:{pin} on {bit}", instance.name);
            on_nets += 1;
        }
    }
    println!("gcd: {checked} *CONN pins of {} SPEF nets found on their nets; {on_nets} instance pins of the netlist on SPEF nets", parasitics.nets.len());
    assert_eq!(on_nets, checked - parasitics.nets.iter().flat_map(|net| &net.conns).filter(|conn| conn.port).count());
}

#[test]
fn a_header_and_instances_across_lines() {
    let netlist = read("multiline_header.v");
    assert_eq!((netlist.inputs.as_slice(), netlist.outputs.as_slice()), (&["in".to_string(), "side".into()][..], &["out".to_string()][..]));
    let lines: Vec<(&str, usize)> = netlist.instances.iter().map(|instance| (instance.name.as_str(), instance.line)).collect();
    assert_eq!(lines, [("s1", 12), ("s2", 14), ("s3", 19)]);
    assert_eq!(pin(&netlist, "s2", "B"), ["side"]);
    assert_eq!(netlist.instance("s3").unwrap().net("Y"), Some("out"));
}

#[test]
fn an_ansi_header() {
    let netlist = read("ansi_header.v");
    assert_eq!(netlist.module, "ansi");
    assert_eq!(netlist.inputs, ["a[1]", "a[0]", "b", "c"]);
    assert_eq!(netlist.outputs, ["y[1]", "y[0]", "z"]);
    assert_eq!(netlist.instance("u1").unwrap().net("A"), Some("a[1]"));
    assert_eq!(netlist.instance("u3").unwrap().net("Y"), Some("y[0]"));
}

#[test]
fn escaped_names_lose_only_their_backslash() {
    let netlist = read("escaped.v");
    assert_eq!(netlist.module, "top.esc");
    assert_eq!(netlist.inputs, ["in[0]"]);
    assert_eq!(netlist.bus_bit("in[0]"), None);
    let instances: Vec<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
    assert_eq!(instances, ["u1/buf", "end", "module"]);
    assert_eq!(netlist.instance("end").unwrap().net("A"), Some("dpath.a_lt_b$in1[9]"));
    assert_eq!(netlist.instance("module").unwrap().net("A"), Some("n(1)"));
}

#[test]
fn buses_are_taken_apart_into_bits() {
    let netlist = read("buses.v");
    assert_eq!(netlist.module, "buses");
    assert_eq!(netlist.inputs, ["a[3]", "a[2]", "a[1]", "a[0]", "sel[0]", "sel[1]"]);
    assert_eq!(netlist.outputs, ["y[3]", "y[2]", "y[1]", "y[0]"]);
    assert_eq!(netlist.bus_ports, ["a", "sel", "y"]);
    assert_eq!((netlist.bus_bit("sel[1]"), netlist.bus_bit("mid[5]")), (Some(("sel", 1)), None));
    assert_eq!(pin(&netlist, "h0", "in"), ["a[3]", "a[2]"]);
    assert_eq!(pin(&netlist, "h0", "out"), ["y[3]", "y[2]"]);
    assert_eq!(pin(&netlist, "h1", "in"), ["sel[0]", "sel[1]"]);
    assert_eq!(pin(&netlist, "h1", "out"), ["mid[6]", "mid[5]"]);
    assert_eq!(netlist.instance("h0").unwrap().net("in"), None);

    // Constants and an open pin
    let t0 = netlist.instance("t0").unwrap();
    assert_eq!(t0.net("B").and_then(tie_level), Some(true));
    let t1 = netlist.instance("t1").unwrap();
    assert_eq!((t1.net("A2").and_then(tie_level), t1.net("B")), (Some(false), Some("1'bx")));
    assert_eq!(pin(&netlist, "spare", "Y"), Vec::<&str>::new());
    assert_eq!(netlist.instance("spare").unwrap().net("Y"), None);

    let pair = Netlist::read_top(&case("buses.v"), Some("pair")).unwrap();
    assert_eq!(pair.inputs, ["in[1]", "in[0]"]);
}

#[test]
fn assign_joins_nets_and_ties() {
    let netlist = read("assign.v");
    let aliases: Vec<(&str, &str)> = netlist.aliases.iter().map(|(left, right)| (left.as_str(), right.as_str())).collect();
    assert_eq!(aliases, [("high", "1'b1"), ("out", "n2"), ("tied", "1'b0")]);
    assert_eq!(netlist.output_port("n2"), Some("out"));
    assert_eq!(netlist.output_port("n1"), None);
    assert_eq!(netlist.input_port("in"), Some("in"));
    let side = netlist.instance("u2").unwrap().net("B").unwrap();
    assert_eq!((side, netlist.tie(side)), ("high", Some(true)));
    assert_eq!(netlist.tie("tied"), Some(false));
    assert_eq!(netlist.tie("n1"), None);
}

#[test]
fn yosys_netlists_of_adder4_read_with_their_top_and_aliases() {
    // Yosys writes the top first, so the last module is the submodule unless the top is named
    let path = case("adder4_yosys.v");
    assert_eq!(Netlist::read(&path).unwrap().module, "full_adder");
    let netlist = Netlist::read_top(&path, Some("adder4")).unwrap();
    assert_eq!(netlist.inputs, ["a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]", "cin"]);
    assert_eq!(netlist.outputs, ["sum[3]", "sum[2]", "sum[1]", "sum[0]", "cout"]);
    assert_eq!(netlist.instances.iter().filter(|instance| instance.cell == "full_adder").count(), 4);
    assert_eq!(netlist.aliases, [("carry[4]".to_string(), "cout".to_string()), ("carry[0]".into(), "cin".into())]);
    assert_eq!(netlist.input_port("carry[0]"), Some("cin"));

    for (name, top) in [("adder4_yosys.v", "full_adder"), ("adder4_flat_yosys.v", "adder4")] {
        let netlist = Netlist::read_top(&case(name), Some(top)).unwrap();
        let (cells, types, port_bits) = yosys_stat(&case(name), top);
        println!("{name} {top}: {} instances, Yosys stat {cells} cells", netlist.instances.len());
        assert_eq!((netlist.instances.len(), by_type(&netlist), netlist.inputs.len() + netlist.outputs.len()), (cells, types, port_bits));
    }
}

#[test]
fn a_garbled_or_unclosed_statement_fails_naming_the_file_and_line() {
    for (name, said) in [
        ("garbled.v", "line 7: the instance u2 of INVx1_ASAP7_75t_R is not closed: '.' on line 7 follows the pin A"),
        ("unclosed.v", "line 6: the instance u1 of INVx1_ASAP7_75t_R is not closed: 'INVx1_ASAP7_75t_R' on line 8 follows the pin Y"),
        ("positional.v", "line 7: the instance u2 of INVx1_ASAP7_75t_R connects by position"),
        ("directive.v", "line 3: the directive `define is not taken"),
    ] {
        let error = format!("{:#}", Netlist::read(&case(name)).unwrap_err());
        println!("{name}: {error}");
        assert!(error.contains(&case(name).display().to_string()) && error.contains(said), "{name}: {error}");
    }
}

#[test]
fn a_netlist_that_ends_inside_a_statement_or_module_fails() {
    let error = |text: &str| format!("{:#}", Netlist::parse(text).unwrap_err());
    assert!(error("module m (a);\n input a;\n INVx1_ASAP7_75t_R u1 (.A(a),\n").contains("line 3: the file ends inside the instance u1"));
    assert!(error("module m (a);\n input a;\n").contains("line 1: the module m has no endmodule"));
    assert!(error("module m (a);\n input a;\n/* open\nendmodule\n").contains("line 3: the comment is not closed"));
    assert!(error("module m (a);\n (* keep *) input a;\n reg b;\nendmodule\n").contains("line 3: 'reg' does not begin a statement"));
    assert!(error("module m (a);\n input a;\n assign a = {b, c};\nendmodule\n").contains("line 3: assign joins 1 bits to 2"));
    assert!(error("module m (a);\n input a;\n INVx1_ASAP7_75t_R u1 (.A(a));\n INVx1_ASAP7_75t_R u1 (.A(a));\nendmodule\n").contains("line 4: the instance u1 is placed twice"));
}

#[test]
fn the_nets_file_must_name_each_instance_with_its_cell_and_the_top_module() {
    let nets_path = root().join("tests/cases/flow/gcd_054.nets.toml");
    rumble_couple::dcalc::run::check_netlist(&gcd(), &NetsFile::read(&nets_path).unwrap()).unwrap();
    let folder = tempfile::tempdir().unwrap();
    let written = folder.path().join("gcd.nets.toml");
    let check = |change: &dyn Fn(&mut NetsFile)| {
        let mut nets = NetsFile::read(&nets_path).unwrap();
        change(&mut nets);
        std::fs::write(&written, toml::to_string(&nets).unwrap()).unwrap();
        format!("{:#}", rumble_couple::dcalc::run::check_netlist(&gcd(), &NetsFile::read(&written).unwrap()).unwrap_err())
    };
    let said = check(&|nets| nets.nets[0].receivers[0].cell = "HAxp5_ASAP7_75t_L".into());
    assert!(said.contains("line 1262: the instance _521_ is a HAxp5_ASAP7_75t_R, the nets file says HAxp5_ASAP7_75t_L"), "{said}");
    let said = check(&|nets| nets.nets[0].driver.instance = "_999_".into());
    assert!(said.contains("no instance _999_ of INVx1_ASAP7_75t_R"), "{said}");
    let said = check(&|nets| nets.design = "nokit".into());
    assert!(said.contains("no module nokit (modules: gcd)"), "{said}");
}
