// Cell discovery

pub mod findings;

use crate::Outcome;
use std::path::Path;

pub fn command(cell: &str, netlist: Option<&Path>, out: &Path, confirm: bool) -> Outcome {
    let _ = (cell, netlist, out, confirm);
    Err(crate::Failure::new("discovery is not built"))
}
