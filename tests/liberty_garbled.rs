//! A truncated Liberty file fails naming the file and a line of it. The inputs are in tests/cases/liberty/;
//! the gzipped case is made from the same text in a folder of the test's own.

mod common;

use std::io::Write;
use std::path::Path;

use rumble_couple::liberty::parse;

/// The line number that the error gives after the path, and the file's count of lines.
fn place(error: &str, path: &Path) -> usize {
    let shown = path.display().to_string();
    let at = error.find(&format!("{shown}:")).unwrap_or_else(|| panic!("the error does not name {shown} with a line: {error}"));
    let digits: String = error[at + shown.len() + 1..].chars().take_while(char::is_ascii_digit).collect();
    digits.parse().unwrap_or_else(|_| panic!("no line number after {shown}: {error}"))
}

fn lines_of(path: &Path) -> usize {
    std::fs::read_to_string(path).unwrap().lines().count()
}

fn fails_within(path: &Path) -> (usize, String) {
    let error = format!("{:#}", parse::read(path).expect_err("a truncated Liberty must not read"));
    let line = place(&error, path);
    let count = lines_of(path);
    assert!((1..=count).contains(&line), "{}: the error names line {line} of a {count}-line file: {error}", path.display());
    (line, error)
}

#[test]
fn a_library_cut_off_after_a_statement_fails_naming_file_and_line() {
    let path = common::cases("liberty/truncated.lib");
    fails_within(&path);
}

#[test]
fn a_library_cut_off_inside_a_values_list_fails_naming_file_and_line() {
    let path = common::cases("liberty/cut_in_values.lib");
    fails_within(&path);
}

#[test]
fn a_gzipped_truncated_library_fails_naming_file_and_line() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("truncated.lib.gz");
    let text = std::fs::read(common::cases("liberty/truncated.lib")).unwrap();
    let mut encoder = flate2::write::GzEncoder::new(std::fs::File::create(&path).unwrap(), flate2::Compression::default());
    encoder.write_all(&text).unwrap();
    encoder.finish().unwrap();
    let error = format!("{:#}", parse::read(&path).expect_err("a truncated Liberty must not read"));
    let line = place(&error, &path);
    let count = String::from_utf8(text).unwrap().lines().count();
    assert!((1..=count).contains(&line), "the error names line {line} of a {count}-line text: {error}");
}

#[test]
fn the_whole_library_reads() {
    // The control: the same text with its groups closed reads, so the failures above come from the cut.
    let text = std::fs::read_to_string(common::cases("liberty/truncated.lib")).unwrap();
    let whole = format!("{text}          index_2 (\"0.72, 1.44\");\n          values (\"6, 7\", \"8, 9\");\n        }}\n      }}\n    }}\n  }}\n}}\n");
    let library = parse::parse(&whole, Path::new("whole.lib")).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(library.name(), "truncated_case");
    assert!(library.named("cell", "SMALLINV_ASAP7_75t_R").is_some());
}
