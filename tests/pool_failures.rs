//! Runs that fail are errors naming their deck and are never cached; a cache entry that does not read back is
//! run again. Each test runs ngspice one to three times on a deck of a few milliseconds, in a folder of its own.

mod common;

use std::path::Path;

use common::{RC_DECK, deck, json_files};

/// The deck text from ".tran" on, after the given element lines.
fn with_elements(elements: &str, measures: &str) -> String {
    format!("* rumble-couple test deck\nvin a 0 pwl(0 0 10p 0 60p 0.7)\n{elements}.tran 0.5p 200p\n{measures}.end\n")
}

/// The failed/ copy that the error names exists, with its log.
fn kept(text: &str, build: &Path) {
    let failed = build.join("failed");
    let kept: Vec<_> = std::fs::read_dir(&failed).unwrap_or_else(|_| panic!("no {}", failed.display())).map(|entry| entry.unwrap().path()).collect();
    let deck = kept.iter().find(|path| path.extension().is_some_and(|ext| ext == "sp")).expect("the failed deck is kept");
    assert!(text.contains(&deck.display().to_string()), "the error does not name the kept deck {}: {text}", deck.display());
    assert!(deck.with_extension("log").is_file());
}

#[test]
fn an_undefined_subckt_fails_naming_the_deck_and_is_not_cached() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path().join("build");
    let pool = common::pool(&build, &common::kit_osdi());
    let name = "delay nokit A->Y undefined subckt";
    let bad = deck(name, &with_elements("x1 a b nokit\nc1 b 0 10f\n", ".meas tran v_end find v(b) at=199p\n"), &["v_end"]);

    let error = pool.run(&[bad], "failing run").expect_err("a deck with an undefined subckt must fail");
    let text = format!("{error:#}");
    assert!(text.contains(name), "the error does not name the deck: {text}");
    assert!(text.contains("ngspice exited") || text.to_ascii_lowercase().contains("unknown subckt"), "{text}");
    assert_eq!(pool.stats.runs(), 1);
    assert!(json_files(&pool.cache_folder()).is_empty(), "a failed run left {:?}", json_files(&pool.cache_folder()));
    kept(&text, &build);
}

#[test]
fn a_meas_that_never_crosses_fails_naming_the_deck_and_is_not_cached() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path().join("build");
    let pool = common::pool(&build, &common::kit_osdi());
    let name = "delay rc never crosses 5 V";
    let measures = ".meas tran t_never when v(b)=5 rise=1\n.meas tran v_end find v(b) at=199p\n";
    let bad = deck(name, &with_elements("r1 a b 1k\nc1 b 0 10f\n", measures), &["t_never", "v_end"]);

    let error = pool.run(&[bad], "failing meas").expect_err("a .meas that never crosses must fail");
    let text = format!("{error:#}");
    assert!(text.contains(name), "the error does not name the deck: {text}");
    assert!(text.contains("t_never"), "the error does not name the failed .meas: {text}");
    assert_eq!(pool.stats.runs(), 1);
    assert!(json_files(&pool.cache_folder()).is_empty(), "a failed .meas left {:?}", json_files(&pool.cache_folder()));
    kept(&text, &build);
}

#[test]
fn a_failure_among_good_decks_caches_only_the_good() {
    // The control of the two tests above: the same pool does cache a run that succeeds, so an empty cache
    // folder there means the failure was not stored, not that nothing ever is.
    let folder = tempfile::tempdir().unwrap();
    let pool = common::pool(&folder.path().join("build"), &common::kit_osdi());
    let good = deck("good rc", RC_DECK, &["t_b", "v_end"]);
    let bad = deck("bad rc", &with_elements("x1 a b nokit\nc1 b 0 10f\n", ".meas tran v_end find v(b) at=199p\n"), &["v_end"]);
    let error = pool.run(&[good.clone(), bad], "mixed").expect_err("one failed deck fails the run");
    assert!(format!("{error:#}").contains("1 of 2 decks failed"), "{error:#}");
    let entries = json_files(&pool.cache_folder());
    assert_eq!(entries.len(), 1, "{entries:?}");
    assert!(entries[0].file_name().unwrap().to_string_lossy().starts_with(&pool.key(&good).unwrap()));
}

#[test]
fn a_corrupted_cache_entry_is_recomputed() {
    let folder = tempfile::tempdir().unwrap();
    let build = folder.path().join("build");
    let osdi = common::kit_osdi();
    let good = deck("recompute rc", RC_DECK, &["t_b", "v_end"]);

    let first = common::pool(&build, &osdi);
    let measures = first.run(std::slice::from_ref(&good), "first").unwrap();
    assert_eq!(first.stats.runs(), 1);
    // The hand figure: 1 kOhm and 10 fF is tau = 10 ps; the output is well past half way when read.
    let t_b = measures[0].get("t_b").unwrap();
    assert!(t_b > 35e-12 && t_b < 60e-12, "{t_b}");
    let entries = json_files(&first.cache_folder());
    assert_eq!(entries.len(), 1, "{entries:?}");

    std::fs::write(&entries[0], b"{ this is no cache entry \x00\xff").unwrap();

    let second = common::pool(&build, &osdi);
    let again = second.run(std::slice::from_ref(&good), "second").unwrap();
    assert_eq!(second.stats.runs(), 1, "the corrupted entry must be run again");
    assert_eq!(second.stats.recomputed(), 1);
    assert_eq!(second.stats.hits(), 0);
    assert_eq!(again, measures, "the recomputed measures differ from the first run's");

    // The entry is whole again: a third pool takes it from the cache.
    let third = common::pool(&build, &osdi);
    assert_eq!(third.run(std::slice::from_ref(&good), "third").unwrap(), measures);
    assert_eq!((third.stats.runs(), third.stats.hits(), third.stats.recomputed()), (0, 1, 0));
}
