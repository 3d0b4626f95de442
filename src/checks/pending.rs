// The pending list check: print the list and refuse a row that names an accuracy check

use crate::pending::{Pending, PENDING};
use std::path::Path;

/// Print the list with its row count, and fail when a row names an accuracy check.
pub fn command() -> crate::Outcome {
    let pending = Pending::load(Path::new(PENDING))?;
    println!("signoff/pending: {} rows", pending.rows.len());
    for row in &pending.rows {
        println!("  {:<52} {}", row.key, row.reason);
    }
    let accuracy = pending.accuracy_rows();
    for row in &accuracy {
        eprintln!("pending: {} names an accuracy check, which may never stand on the list", row.key);
    }
    if accuracy.is_empty() {
        Ok(())
    } else {
        Err(crate::Failure::new(format!("{} pending rows name an accuracy check", accuracy.len())))
    }
}
