// Simulation worker process

use crate::Outcome;
use std::path::Path;

pub fn main(index: usize, dir: &Path) -> Outcome {
    let _ = (index, dir);
    Err(crate::Failure::new("the worker is not built"))
}
