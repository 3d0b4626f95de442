// The project's own checks

pub mod capacitance;
pub mod interpolate;
pub mod load;
pub mod pending;
pub mod unseen;
pub mod walk;
pub mod wiring;

use crate::{Failure, Outcome};

pub fn command(name: &str, corner: &str) -> Outcome {
    match name {
        "unseen" => unseen::command(crate::kit::corner(corner)?),
        "capacitance" => capacitance::command(crate::kit::corner(corner)?),
        "pending" => pending::command(),
        "walk" => walk::command(crate::kit::corner(corner)?),
        "wiring" => wiring::command(crate::kit::corner(corner)?),
        "load" => load::command(crate::kit::corner(corner)?),
        _ => Err(Failure::new(format!("unknown check {} (known: unseen, capacitance, walk, wiring, load, pending)", name))),
    }
}
