// Characterisation: grids, jobs, worker pool and tables

pub mod job;
pub mod pool;
pub mod results;
pub mod worker;

use crate::Outcome;

pub fn command(corner: &str, cells: &[String]) -> Outcome {
    let _ = (corner, cells);
    Err(crate::Failure::new("characterisation is not built"))
}
