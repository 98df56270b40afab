//! Nets in a chain: each fed net takes the figures of the receiver pin that feeds it.

use std::path::{Path, PathBuf};

use rumble_couple::bus::NetsFile;
use rumble_couple::dcalc::PinFigures;
use rumble_couple::dcalc::network::Counts;
use rumble_couple::dcalc::reduced::Transient;
use rumble_couple::net::measure::Waveform;
use rumble_couple::dcalc::run::{self, Handoff, Input, Inputs, NetResult, Taken};
use rumble_couple::liberty::model::TimingLibrary;
use rumble_couple::{sdf, spef};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn chain() -> PathBuf {
    root().join("tests/cases/chain")
}

fn inputs() -> Inputs {
    Inputs {
        libraries: vec![root().join("liberty/rumble_couple_tt.lib")],
        verilog: chain().join("chain3.v"),
        spef: chain().join("chain3.spef"),
        nets: chain().join("chain3.nets.toml"),
    }
}

fn result<'a>(results: &'a [NetResult], net: &str, rising: bool) -> &'a NetResult {
    results.iter().find(|result| result.net == net && result.rising == rising).unwrap()
}

fn pin<'a>(result: &'a NetResult, name: &str) -> &'a PinFigures {
    result.stage.pins.iter().find(|pin| pin.pin == name).unwrap()
}

#[test]
fn each_fed_net_starts_where_its_feeding_pin_crosses_and_on_the_edge_its_sense_gives() {
    let calculated = run::calculate_all(&inputs(), false).unwrap();
    let results = &calculated.results;
    assert_eq!(results.len(), 6);
    for rising in [true, false] {
        // n1 from the slew, n2 (BUFx8, positive) from s2:A on the same edge, n3 (MAJIxp5, negative) from s3:B on the other
        let n1 = result(results, "n1", rising);
        assert_eq!((n1.input.clone(), n1.arrival), (Taken::Ramp, 0.0));
        let n2 = result(results, "n2", rising);
        assert_eq!(n2.input, Taken::Waveform("s2:A".into()));
        assert!((n2.arrival - pin(n1, "s2:A").stage_delay).abs() < 1e-18);
        let n2_other = result(results, "n2", !rising);
        let n3 = result(results, "n3", rising);
        assert_eq!(n3.input, Taken::EquivalentRamp("s3:B".into()), "MAJIxp5 B when !A & C has no CCS noise model in the library");
        assert!((n3.arrival - (n2_other.arrival + pin(n2_other, "s3:B").stage_delay)).abs() < 1e-18);
        assert!((n3.input_slew - pin(n2_other, "s3:B").ramp_slew).abs() < 1e-18);
    }
}

#[test]
fn a_handed_ramp_times_the_stage_as_the_ramp_itself() {
    let library = TimingLibrary::read(&inputs().libraries).unwrap();
    let nets = NetsFile::read(&inputs().nets).unwrap();
    let parasitics = spef::read(&inputs().spef).unwrap();
    let entry = &nets.nets[1];
    let net = parasitics.net("n2").unwrap();
    let header = library.header("BUFx8_ASAP7_75t_R").unwrap();
    let (vdd, slew) = (header.nominal_voltage, 40e-12);
    let shape = header.ramp_shape().unwrap();
    for (rising, transient) in [(true, Transient::Reduced), (false, Transient::Reduced), (true, Transient::Whole(Counts::steps(8000))), (false, Transient::Whole(Counts::steps(8000)))] {
        let ramp = run::net_stage_from(&library, net, entry, rising, Input::Ramp(slew), transient).unwrap();

        // The same ramp as a receiver pin's progress, times from its threshold crossing
        let (wave, threshold) = shape.ramp(slew, rising, vdd).unwrap();
        let progress: Vec<f64> = wave.volts.iter().map(|v| if rising { v / vdd } else { 1.0 - v / vdd }).collect();
        let mut times: Vec<f64> = wave.times.iter().map(|t| t - threshold).collect();
        let mut progress = progress;
        times.push(times[times.len() - 1] + 1e-12);
        progress.push(1.0);
        let figures = PinFigures {
            pin: "s2:A".into(),
            stage_delay: 0.0,
            slew,
            ramp_slew: slew,
            first: 0.0,
            second: 0.0,
            wave: Waveform::new(times, progress).unwrap(),
        };
        let handed = run::net_stage_from(&library, net, entry, rising, Input::Handed { figures: &figures, vdd, handoff: Handoff::Waveform }, transient).unwrap();
        assert_eq!(handed.input, Taken::Waveform("s2:A".into()));
        let close = |a: f64, b: f64| (a - b).abs() < 1e-4 * b;
        assert!(close(handed.stage.cell_delay, ramp.stage.cell_delay), "{} against {}", handed.stage.cell_delay, ramp.stage.cell_delay);
        assert!(close(handed.stage.pins[0].stage_delay, ramp.stage.pins[0].stage_delay));
        assert!(close(handed.stage.pins[0].slew, ramp.stage.pins[0].slew));
    }
}

fn progress_wave(times: &[f64], progress: &[f64]) -> PinFigures {
    PinFigures {
        pin: "x:A".into(),
        stage_delay: 3e-12,
        slew: 1e-12,
        ramp_slew: 1e-12,
        first: 0.0,
        second: 0.0,
        wave: Waveform::new(times.to_vec(), progress.to_vec()).unwrap(),
    }
}

#[test]
fn a_handed_wave_is_cut_where_it_settles_and_ends_on_its_rail() {
    // Settled to 1e-3 at the fourth point: the wave keeps it, set on the rail, and drops the rest
    let figures = progress_wave(&[-2e-12, 0.0, 4e-12, 8e-12, 9e-12], &[0.0, 0.2, 0.99, 0.9995, 1.0]);
    let (wave, threshold) = run::handed_wave(&figures, false, 0.7).unwrap();
    assert_eq!(wave.times, vec![0.0, 2e-12, 6e-12, 10e-12]);
    let hand = [0.7, 0.56, 0.7 * 0.01, 0.0];
    assert!(wave.volts.iter().zip(hand).all(|(v, h)| (v - h).abs() < 1e-12), "{:?}", wave.volts);
    assert!((threshold - 5e-12).abs() < 1e-24);
    let (rising, _) = run::handed_wave(&figures, true, 0.7).unwrap();
    assert!((rising.volts[1] - 0.14).abs() < 1e-12 && rising.volts[3] == 0.7);
}

#[test]
fn a_handed_wave_that_never_settles_or_never_moves_fails() {
    let unsettled = progress_wave(&[0.0, 1e-12, 2e-12], &[0.0, 0.5, 0.99]);
    assert!(format!("{:#}", run::handed_wave(&unsettled, true, 0.7).unwrap_err()).contains("has not settled"));
    let flat = progress_wave(&[0.0, 1e-12], &[1.0, 1.0]);
    assert!(format!("{:#}", run::handed_wave(&flat, true, 0.7).unwrap_err()).contains("never leaves"));
}

#[test]
fn the_sdf_of_a_chain_times_each_stage_once_from_its_own_net() {
    let inputs = inputs();
    let calculated = run::calculate_all(&inputs, false).unwrap();
    let text = sdf::of_run(&inputs, &calculated).unwrap();
    for instance in ["s1", "s2", "s3", "end"] {
        assert_eq!(text.matches(&format!("(INSTANCE {instance})")).count(), 1, "{instance}:\n{text}");
    }
    // s2's arc holds n2's cell delays, rise then fall, in ps
    let results = &calculated.results;
    let line = text.lines().skip_while(|line| !line.contains("(INSTANCE s2)")).find(|line| line.contains("IOPATH")).unwrap();
    let values: Vec<f64> = line.split(['(', ')', ':', ' ']).filter_map(|word| word.parse().ok()).collect();
    assert!((values[0] - result(results, "n2", true).stage.cell_delay * 1e12).abs() < 1e-3, "{line}");
    assert!((values[3] - result(results, "n2", false).stage.cell_delay * 1e12).abs() < 1e-3, "{line}");
}

fn nets_error(text: &str) -> String {
    format!("{:#}", NetsFile::parse(text, Path::new("chain.nets.toml")).unwrap_err())
}

const NET1: &str = "[[net]]\nname = \"n1\"\ndriver = { instance = \"s1\", cell = \"INVx1_ASAP7_75t_R\", from = \"A\", to = \"Y\", when = \"\", sdf_cond = \"\", timing_sense = \"negative_unate\"SLEW1 }\nreceiver = [{ instance = \"s2\", cell = \"INVx1_ASAP7_75t_R\", pin = \"A\", at = 1.0 }]\n";
const NET2: &str = "[[net]]\nname = \"n2\"\ndriver = { instance = \"s2\", cell = \"INVx1_ASAP7_75t_R\", from = \"A\", to = \"Y\", when = \"\", sdf_cond = \"\", timing_sense = \"negative_unate\"SLEW2 }\nreceiver = [{ instance = \"RECEIVER\", cell = \"INVx1_ASAP7_75t_R\", pin = \"A\", at = 1.0 }]\n";

fn nets(slew1: &str, slew2: &str, receiver: &str) -> String {
    format!("design = \"chain\"\nsource = \"chain.v\"\n\n{}\n{}", NET1.replace("SLEW1", slew1), NET2.replace("SLEW2", slew2).replace("RECEIVER", receiver))
}

#[test]
fn a_nets_file_whose_chain_is_unclear_fails_with_the_net_line() {
    let good = nets(", slew_ps = 20.0", "", "end");
    assert_eq!(NetsFile::parse(&good, Path::new("chain.nets.toml")).unwrap().order().unwrap(), vec![0, 1]);

    // An unfed net without a slew, a fed net with one
    assert!(nets_error(&nets("", "", "end")).contains("chain.nets.toml:4 (net n1): no slew_ps"));
    assert!(nets_error(&nets(", slew_ps = 20.0", ", slew_ps = 20.0", "end")).contains("chain.nets.toml:9 (net n2): slew_ps is given"));

    // Two nets that feed each other, and one pin on two nets
    assert!(nets_error(&nets("", "", "s1")).contains("feed each other in a loop"));
    assert!(nets_error(&nets(", slew_ps = 20.0", "", "s2")).contains("the pin s2:A is also a receiver of net n1"));
}

#[test]
fn nets_listed_after_the_net_they_feed_are_timed_in_chain_order() {
    let reversed = format!("design = \"chain\"\nsource = \"chain.v\"\n\n{}\n{}", NET2.replace("SLEW2", "").replace("RECEIVER", "end"), NET1.replace("SLEW1", ", slew_ps = 20.0"));
    assert_eq!(NetsFile::parse(&reversed, Path::new("chain.nets.toml")).unwrap().order().unwrap(), vec![1, 0]);
}

#[test]
fn the_default_reduced_chain_meets_exact_within_the_stage_bound_and_says_how_each_net_was_solved() {
    use rumble_couple::dcalc::reduced::Solved;
    let reduced = run::calculate_handed(&inputs(), false, Handoff::Waveform, Transient::Reduced).unwrap().results;
    let exact = run::calculate_handed(&inputs(), false, Handoff::Waveform, Transient::Whole(Counts::CALCULATOR)).unwrap().results;
    assert_eq!(reduced.len(), exact.len());
    for (ours, whole) in reduced.iter().zip(&exact) {
        assert_eq!(whole.solved, Solved::Exact);
        assert!(!matches!(ours.solved, Solved::Exact), "{} {}: {:?}", ours.net, ours.rising, ours.solved);
        for (pin, other) in ours.stage.pins.iter().zip(&whole.stage.pins) {
            for (a, b) in [(ours.arrival + pin.stage_delay, whole.arrival + other.stage_delay), (pin.slew, other.slew)] {
                assert!((a - b).abs() <= (0.002 * b.abs()).max(0.04e-12), "{} {}: {} against {} ps", ours.net, pin.pin, a * 1e12, b * 1e12);
            }
        }
    }
    let library = TimingLibrary::read(&inputs().libraries).unwrap();
    let nets = NetsFile::read(&inputs().nets).unwrap();
    let text = run::table(&library, &nets, &inputs(), &reduced).unwrap();
    assert!(text.contains("network (net edges): ") && !text.contains("whole network at the fixed step"), "{text}");
}
