// The project's own checks

use crate::Outcome;

pub fn command(name: &str, corner: &str) -> Outcome {
    let _ = corner;
    Err(crate::Failure::new(format!("unknown check {}", name)))
}
