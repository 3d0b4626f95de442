// uxar library crate

pub mod cell;
pub mod characterise;
pub mod checks;
pub mod circuit;
pub mod discover;
pub mod energy;
pub mod harness;
pub mod kit;
pub mod liberty;
pub mod library;
pub mod measure;
pub mod ngspice;
pub mod paths;
pub mod pending;
pub mod plan;
pub mod pool;
pub mod spice;

/// A failed command: its message and exit status.
#[derive(Debug)]
pub struct Failure {
    pub status: u8,
    pub message: String,
}

impl Failure {
    pub fn new(message: impl Into<String>) -> Failure {
        Failure { status: 1, message: message.into() }
    }

    pub fn with_status(status: u8, message: impl Into<String>) -> Failure {
        Failure { status, message: message.into() }
    }
}

impl From<String> for Failure {
    fn from(message: String) -> Failure {
        Failure::new(message)
    }
}

pub type Outcome = Result<(), Failure>;
