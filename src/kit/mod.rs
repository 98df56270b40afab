//! ASAP7 facts read at run time: the cells' netlists, the model cards and osdi, the shipped NLDM header, the
//! cells' LEF area. Nothing here holds a number of the kit; each is read from the kit's own files.

pub mod catalogue;
pub mod lef;
pub mod netlist;
pub mod rcx;
pub mod stages;

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use anyhow::{Context, Result, bail};

pub use catalogue::CellSpec;
pub use crate::liberty::Header;
pub use netlist::CellNetlist;

/// A process corner of the kit: its name in the project, and the kit's spelling in file names.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Corner {
    Tt,
    Ss,
    Ff,
}

impl Corner {
    pub fn parse(name: &str) -> Result<Corner> {
        match name {
            "tt" => Ok(Corner::Tt),
            "ss" => Ok(Corner::Ss),
            "ff" => Ok(Corner::Ff),
            other => bail!("unknown corner '{other}': the kit's corners are tt, ss and ff"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Corner::Tt => "tt",
            Corner::Ss => "ss",
            Corner::Ff => "ff",
        }
    }

    /// TT, SS or FF, as the kit's model and Liberty file names spell it.
    pub fn kit_name(self) -> &'static str {
        match self {
            Corner::Tt => "TT",
            Corner::Ss => "SS",
            Corner::Ff => "FF",
        }
    }
}

/// Where the kit's files lie. `from_env` finds them under $PDK_ROOT and $FLOW_HOME; tests point at their own.
#[derive(Debug, Clone)]
pub struct Kit {
    pub netlists: Vec<PathBuf>,
    pub lefs: Vec<PathBuf>,
    pub models: PathBuf,
    pub osdi: PathBuf,
    pub nldm: PathBuf,
    /// The platform's OpenRCX pattern rules.
    pub rcx: PathBuf,
    parsed: Vec<OnceLockFile>,
}

#[derive(Debug, Clone, Default)]
struct OnceLockFile(std::sync::Arc<OnceLock<std::result::Result<netlist::SpiceFile, String>>>);

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let pdk = env_dir("PDK_ROOT")?.join("asap7");
        let flow = env_dir("FLOW_HOME")?.join("platforms/asap7");
        let netlists = ["L", "R", "SL"].iter().map(|vt| pdk.join(format!("netlist/asap7sc7p5t_28_{vt}.sp"))).collect();
        let lefs = ["L", "R", "SL"].iter().map(|vt| flow.join(format!("lef/asap7sc7p5t_28_{vt}_1x_220121a.lef"))).collect();
        Ok(Kit::at(netlists, lefs, pdk.join("models/ngspice"), pdk.join("models/osdi/bsimcmg.osdi"), flow.join("lib/NLDM"), flow.join("rcx_patterns.rules")))
    }

    pub fn at(netlists: Vec<PathBuf>, lefs: Vec<PathBuf>, models: PathBuf, osdi: PathBuf, nldm: PathBuf, rcx: PathBuf) -> Kit {
        let parsed = netlists.iter().map(|_| OnceLockFile::default()).collect();
        Kit { netlists, lefs, models, osdi, nldm, rcx, parsed }
    }

    /// The model card of a corner: 7nm_TT.pm and its kin.
    pub fn model_card(&self, corner: Corner) -> Result<PathBuf> {
        let path = self.models.join(format!("7nm_{}.pm", corner.kit_name()));
        if !path.is_file() {
            bail!("the kit's model card {} is missing", path.display());
        }
        Ok(path)
    }

    pub fn osdi_file(&self) -> Result<&Path> {
        if !self.osdi.is_file() {
            bail!("the kit's compiled BSIM-CMG model {} is missing", self.osdi.display());
        }
        Ok(&self.osdi)
    }

    /// The shipped NLDM Liberty whose header the project's Liberty takes: the INVBUF RVT file of the corner.
    pub fn shipped_liberty(&self, corner: Corner) -> Result<PathBuf> {
        let stem = format!("asap7sc7p5t_INVBUF_RVT_{}_nldm_", corner.kit_name());
        let mut found: Vec<PathBuf> = std::fs::read_dir(&self.nldm)
            .with_context(|| format!("cannot list the kit's NLDM folder {}", self.nldm.display()))?
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.starts_with(&stem) && name.contains(".lib")))
            .collect();
        found.sort();
        found.into_iter().next().with_context(|| format!("no {stem}*.lib(.gz) in {}", self.nldm.display()))
    }

    pub fn rcx_rules(&self) -> Result<rcx::Rules> {
        rcx::Rules::read(&self.rcx)
    }

    pub fn header(&self, corner: Corner) -> Result<Header> {
        Header::read(&self.shipped_liberty(corner)?)
    }

    /// The cell's subckt with its parasitic parts, as ngspice runs it.
    pub fn cell_netlist(&self, name: &str) -> Result<CellNetlist> {
        for (path, slot) in self.netlists.iter().zip(&self.parsed) {
            let file = slot.0.get_or_init(|| netlist::SpiceFile::read(path).map_err(|error| format!("{error:#}")));
            let file = match file {
                Ok(file) => file,
                Err(error) => bail!("{error}"),
            };
            if let Some(found) = file.cell(name)? {
                return Ok(found);
            }
        }
        bail!("the cell {name} is in none of the kit's netlists: {}", shown(&self.netlists))
    }

    pub fn area(&self, name: &str) -> Result<f64> {
        for path in &self.lefs {
            if let Some(area) = lef::area(path, name)? {
                return Ok(area);
            }
        }
        bail!("the cell {name} is in none of the kit's LEF files: {}", shown(&self.lefs))
    }
}

/// A folder named by an environment variable, such as $PDK_ROOT.
pub fn env_dir(name: &str) -> Result<PathBuf> {
    let value = std::env::var_os(name).with_context(|| format!("${name} is not set; it names where the kit lies"))?;
    let path = PathBuf::from(value);
    if !path.is_dir() {
        bail!("${name} is {}, which is no folder", path.display());
    }
    Ok(path)
}

fn shown(paths: &[PathBuf]) -> String {
    paths.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", ")
}
