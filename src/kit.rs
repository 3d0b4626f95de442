// Kit paths and corners

use std::path::PathBuf;

pub const LIBRARY: &str = "sky130_fd_sc_hd";

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: &'static str,
    /// section of the combined model library
    pub process: &'static str,
    pub vdd: f64,
    pub temp: f64,
    /// shipped Liberty of this corner, read for its header and for findings only
    pub shipped: &'static str,
}

pub const CORNERS: &[Corner] = &[Corner {
    name: "tt",
    process: "tt",
    vdd: 1.8,
    temp: 25.0,
    shipped: "sky130_fd_sc_hd__tt_025C_1v80.lib",
}];

pub fn corner(name: &str) -> Result<&'static Corner, String> {
    CORNERS
        .iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| format!("unknown corner {} (known: tt)", name))
}

pub fn pdk_root() -> Result<PathBuf, String> {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .ok_or_else(|| "PDK_ROOT is not set".to_string())
}

fn library_dir() -> Result<PathBuf, String> {
    Ok(pdk_root()?.join("sky130A/libs.ref").join(LIBRARY))
}

pub fn kit_netlist() -> Result<PathBuf, String> {
    Ok(library_dir()?.join("spice").join(format!("{}.spice", LIBRARY)))
}

pub fn shipped_liberty(corner: &Corner) -> Result<PathBuf, String> {
    Ok(library_dir()?.join("lib").join(corner.shipped))
}

pub fn lef() -> Result<PathBuf, String> {
    Ok(library_dir()?.join("lef").join(format!("{}.lef", LIBRARY)))
}

/// The kit's combined model library, whose corner sections the model sets are built from.
pub fn models() -> Result<PathBuf, String> {
    Ok(pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice"))
}

/// The models that a deck loads.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub enum Models {
    /// the corner's model set, build/models/CORNER.spice
    #[default]
    Set,
    /// the whole corner section of the kit's library, which only the models check loads
    Section,
}

/// The line that makes a deck load its models.
pub fn model_line(corner: &Corner, loaded: Models) -> Result<String, String> {
    match loaded {
        Models::Set => {
            let path = crate::paths::models_path(corner.name);
            let absolute = std::fs::canonicalize(&path).map_err(|_| format!("{} is missing: run uxar models", path.display()))?;
            Ok(format!(".include \"{}\"", absolute.display()))
        }
        Models::Section => Ok(format!(".lib \"{}\" {}", models()?.display(), corner.process)),
    }
}

/// Full cell name from a short one: "dfrtp_1" and "sky130_fd_sc_hd__dfrtp_1" name the same cell.
pub fn full_name(cell: &str) -> String {
    if cell.contains("__") {
        cell.to_string()
    } else {
        format!("{}__{}", LIBRARY, cell)
    }
}
