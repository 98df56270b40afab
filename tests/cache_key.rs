//! The cache key: it follows the content of every included file and of the osdi file, and it does not
//! follow the build folder (the run folders and the paths of the files written there).

mod common;

use std::io::Write;
use std::path::Path;

use rumble_couple::kit::Corner;
use rumble_couple::spice::cache::{self, Includes, KeyBase};

/// A deck that includes one file by absolute path, as the templates include the model card.
fn including(path: &Path) -> rumble_couple::spice::Deck {
    common::deck("key test", &format!("* key test\n.include \"{}\"\n{}", path.display(), common::RC_DECK.split_once('\n').unwrap().1), &["t_b", "v_end"])
}

fn append(path: &Path, bytes: &[u8]) {
    std::fs::OpenOptions::new().append(true).open(path).unwrap().write_all(bytes).unwrap();
}

#[test]
fn the_key_follows_the_model_card() {
    let folder = tempfile::tempdir().unwrap();
    let card = folder.path().join("7nm_TT.pm");
    std::fs::copy(common::kit().model_card(Corner::Tt).unwrap(), &card).unwrap();
    let build = folder.path().join("build");
    let osdi = common::kit_osdi();
    let deck = including(&card);

    // A pool reads each include once, so each state of the file is keyed by a new pool.
    let first = common::pool(&build, &osdi).key(&deck).unwrap();
    assert_eq!(common::pool(&build, &osdi).key(&deck).unwrap(), first, "the same files must give the same key");

    append(&card, b"* a comment line added by the test\n");
    let commented = common::pool(&build, &osdi).key(&deck).unwrap();
    assert_ne!(commented, first, "a comment line appended to the model card must change the key");

    // One byte of a parameter, same length: the first '1' after '.model' becomes a '2'.
    let mut bytes = std::fs::read(&card).unwrap();
    let model = bytes.windows(6).position(|window| window.eq_ignore_ascii_case(b".model")).expect("the card holds a .model");
    let digit = model + bytes[model..].iter().position(|byte| *byte == b'1').expect("a digit 1 after .model");
    bytes[digit] = b'2';
    std::fs::write(&card, &bytes).unwrap();
    let altered = common::pool(&build, &osdi).key(&deck).unwrap();
    assert_ne!(altered, first, "a changed byte in the model card must change the key");
    assert_ne!(altered, commented);
}

#[test]
fn the_key_follows_a_file_that_an_include_includes() {
    // spice::cache::key with Includes: the model card, reached through a wrapper file by a relative path.
    let folder = tempfile::tempdir().unwrap();
    let card = folder.path().join("7nm_TT.pm");
    std::fs::copy(common::kit().model_card(Corner::Tt).unwrap(), &card).unwrap();
    let wrapper = folder.path().join("models.inc");
    std::fs::write(&wrapper, "* wrapper\n.include 7nm_TT.pm\n").unwrap();
    let text = format!("* nested\n.include \"{}\"\n.end\n", wrapper.display());
    let base = KeyBase { spiceinit: "set num_threads=1\n".into(), version: "ngspice-45".into(), osdi_hash: "osdi".into() };
    let key = || cache::key(&Includes::default().expand(&text, "nested deck").unwrap(), &base);

    let first = key();
    assert_eq!(key(), first);
    append(&card, b"* one more line\n");
    assert_ne!(key(), first, "a change two includes deep must change the key");
}

#[test]
fn the_key_follows_the_osdi_file() {
    let folder = tempfile::tempdir().unwrap();
    let osdi = folder.path().join("bsimcmg.osdi");
    let original = std::fs::read(common::kit_osdi()).unwrap();
    std::fs::write(&osdi, &original).unwrap();
    let build = folder.path().join("build");
    let deck = common::deck("osdi test", common::RC_DECK, &["t_b", "v_end"]);

    // The osdi stays at one path, so only its content differs between the pools.
    let first = common::pool(&build, &osdi).key(&deck).unwrap();
    append(&osdi, &[0]);
    let appended = common::pool(&build, &osdi).key(&deck).unwrap();
    assert_ne!(appended, first, "a byte appended to the osdi file must change the key");

    let mut altered = original.clone();
    let middle = altered.len() / 2;
    altered[middle] ^= 0x01;
    std::fs::write(&osdi, &altered).unwrap();
    let flipped = common::pool(&build, &osdi).key(&deck).unwrap();
    assert_ne!(flipped, first, "a changed byte in the osdi file must change the key");

    std::fs::write(&osdi, &original).unwrap();
    assert_eq!(common::pool(&build, &osdi).key(&deck).unwrap(), first, "the original osdi must give the original key back");
}

#[test]
fn the_key_ignores_the_build_folder() {
    let one = tempfile::tempdir().unwrap();
    let other = tempfile::tempdir().unwrap();
    let osdi = common::kit_osdi();
    let first = common::pool(&one.path().join("build"), &osdi);
    let second = common::pool(&other.path().join("elsewhere/build"), &osdi);
    assert_ne!(first.cache_folder(), second.cache_folder());

    let deck = common::deck("build test", common::RC_DECK, &["t_b", "v_end"]);
    assert_eq!(first.key(&deck).unwrap(), second.key(&deck).unwrap(), "two build folders must give one key for one deck");

    // The characteriser includes the cell's netlist from build/kit/: the same netlist written into two build
    // folders is the same deck, though the include lines name different paths.
    let netlist = ".subckt SMALLINV_ASAP7_75t_R VSS VDD A Y\nr1 A Y 1k\n.ends\n";
    let keyed = |pool: &rumble_couple::spice::Pool, build: &Path| {
        let kit = build.join("kit");
        std::fs::create_dir_all(&kit).unwrap();
        let file = kit.join("SMALLINV_ASAP7_75t_R.sp");
        std::fs::write(&file, netlist).unwrap();
        pool.key(&including(&file)).unwrap()
    };
    assert_eq!(keyed(&first, &one.path().join("build")), keyed(&second, &other.path().join("elsewhere/build")));
}
