// The commit the binary is built from, for the reports it writes, and a fingerprint of its source.
use std::hash::{DefaultHasher, Hasher};
use std::path::Path;
use std::process::Command;

fn git(args: &[&str]) -> Option<String> {
    let output = Command::new("git").args(args).output().ok()?;
    output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn hash_tree(hasher: &mut DefaultHasher, path: &Path) {
    if path.is_dir() {
        let mut entries: Vec<_> = std::fs::read_dir(path).expect("a readable source folder").map(|entry| entry.expect("a folder entry").path()).collect();
        entries.sort();
        for entry in entries {
            hash_tree(hasher, &entry);
        }
    } else if let Ok(bytes) = std::fs::read(path) {
        hasher.write(path.to_string_lossy().as_bytes());
        hasher.write_usize(bytes.len());
        hasher.write(&bytes);
    }
}

fn main() {
    for path in ["src", "decks", "build.rs", "Cargo.toml", "Cargo.lock"] {
        println!("cargo:rerun-if-changed={path}");
    }
    // Git's files where git says they are: in a worktree .git is a file, and a watched path that does not
    // exist makes cargo run this script, and so rebuild the crate, on every command
    for name in ["HEAD", "index", "refs"] {
        if let Some(path) = git(&["rev-parse", "--git-path", name]) {
            println!("cargo:rerun-if-changed={path}");
        }
    }
    // A tree with changes to tracked files is named so; a source tree outside git has no commit to name
    let (short, full) = match (git(&["rev-parse", "--short", "HEAD"]), git(&["rev-parse", "HEAD"])) {
        (Some(short), Some(full)) => {
            // A plain status rewrites the index of a fresh clone, which then looks newer than this run and
            // rebuilds the crate on the next cargo command
            let dirty = git(&["--no-optional-locks", "status", "--porcelain", "--untracked-files=no"]).is_some_and(|status| !status.is_empty());
            let note = if dirty { " with uncommitted changes" } else { "" };
            (format!("{short}{note}"), format!("{full}{note}"))
        }
        _ => ("unknown (built outside a git checkout)".to_string(), "unknown (built outside a git checkout)".to_string()),
    };
    println!("cargo:rustc-env=RUMBLE_COUPLE_COMMIT={short}");
    println!("cargo:rustc-env=RUMBLE_COUPLE_COMMIT_FULL={full}");

    // The source, the locked dependencies, the compiler and the profile, so that a fit cached by one build is
    // never taken by a build that might fit otherwise
    let mut hasher = DefaultHasher::new();
    for path in ["src", "Cargo.toml", "Cargo.lock", "build.rs"] {
        hash_tree(&mut hasher, Path::new(path));
    }
    let rustc = std::env::var("RUSTC").unwrap_or_else(|_| "rustc".to_string());
    let version = Command::new(rustc).arg("-vV").output().map(|output| output.stdout).unwrap_or_default();
    hasher.write(&version);
    for name in ["TARGET", "PROFILE", "OPT_LEVEL", "DEBUG", "CARGO_ENCODED_RUSTFLAGS"] {
        hasher.write(std::env::var(name).unwrap_or_default().as_bytes());
    }
    println!("cargo:rustc-env=RUMBLE_COUPLE_SOURCE={:016x}", hasher.finish());
}
