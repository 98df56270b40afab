// The commit the binary is built from, for the reports it writes.
use std::process::Command;

fn git(args: &[&str]) -> Option<String> {
    let output = Command::new("git").args(args).output().ok()?;
    output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn main() {
    for path in ["src", "decks", "build.rs", "Cargo.toml", ".git/HEAD", ".git/index", ".git/refs"] {
        println!("cargo:rerun-if-changed={path}");
    }
    // A tree with changes to tracked files is named so; a source tree outside git has no commit to name
    let (short, full) = match (git(&["rev-parse", "--short", "HEAD"]), git(&["rev-parse", "HEAD"])) {
        (Some(short), Some(full)) => {
            let dirty = git(&["status", "--porcelain", "--untracked-files=no"]).is_some_and(|status| !status.is_empty());
            let note = if dirty { " with uncommitted changes" } else { "" };
            (format!("{short}{note}"), format!("{full}{note}"))
        }
        _ => ("unknown (built outside a git checkout)".to_string(), "unknown (built outside a git checkout)".to_string()),
    };
    println!("cargo:rustc-env=RUMBLE_COUPLE_COMMIT={short}");
    println!("cargo:rustc-env=RUMBLE_COUPLE_COMMIT_FULL={full}");
}
