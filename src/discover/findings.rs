// Comparison with the shipped Liberty

use crate::cell::{Cell, Finding};
use std::path::Path;

pub fn compare(cell: &Cell, shipped: &Path) -> Result<Vec<Finding>, String> {
    let _ = (cell, shipped);
    Err("findings are not built".into())
}
