//! The sign-off report: what `signoff run` judged, read from its report.json and models/reference.CORNER.csv.

use std::path::Path;

use anyhow::{Result, bail};

use crate::kit::Corner;

pub fn write(build: &Path, corner: Corner, out: &Path) -> Result<()> {
    bail!("report of {} for {} into {}: not written yet", build.display(), corner.name(), out.display())
}
