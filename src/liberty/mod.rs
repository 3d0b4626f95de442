// Liberty parser, header reader and writer

use crate::Outcome;

pub fn command(corner: &str) -> Outcome {
    let _ = corner;
    Err(crate::Failure::new("the Liberty writer is not built"))
}
