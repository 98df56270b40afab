use rumble_couple::dcalc::run;
use rumble_couple::liberty::model::TimingLibrary;
fn main() {
    let lib = TimingLibrary::read(&["liberty/rumble_couple_tt.lib".into()]).unwrap();
    let p = std::env::args().nth(1).unwrap();
    let dir = format!("build/prove/stage/{p}");
    let spef = rumble_couple::spef::read(std::path::Path::new(&format!("{dir}/{p}.spef"))).unwrap();
    let nets = rumble_couple::bus::NetsFile::read(std::path::Path::new(&format!("{dir}/{p}.nets.toml"))).unwrap();
    let entry = nets.nets.iter().find(|e| e.name == "line0").unwrap();
    let rising = std::env::args().nth(2).unwrap() == "rise";
    for steps in [1000, 2000, 4000, 8000, 16000, 32000, 64000] {
        let r = run::net_stage_in(&lib, spef.net("line0").unwrap(), entry, rising, rumble_couple::dcalc::reduced::Transient::Whole(rumble_couple::dcalc::network::Counts::steps(steps))).unwrap();
        println!("{steps} cell {:.5} ps slew {:.5} ps pin {:.5} {:.5} steps {} ceff {:.4}", r.stage.cell_delay*1e12, r.stage.driver_slew*1e12, r.stage.pins[0].stage_delay*1e12, r.stage.pins[0].slew*1e12, r.stage.steps, r.stage.ceff*1e15);
    }
}
