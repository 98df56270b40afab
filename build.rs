// The commit the binary is built from, for the reports it writes.
use std::process::Command;

fn git(args: &[&str]) -> Option<String> {
    let output = Command::new("git").args(args).output().ok()?;
    output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn main() {
    for path in ["src", "decks", "build.rs", "Cargo.toml"] {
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
}
