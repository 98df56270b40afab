//! The commit that a report names.

use anyhow::{Context, Result, bail};

pub fn git(args: &[&str]) -> Result<String> {
    let output = std::process::Command::new("git").args(args).output().context("cannot run git")?;
    if !output.status.success() {
        bail!("git {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}
