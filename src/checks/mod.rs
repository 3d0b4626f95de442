// The project's own checks

pub mod capacitance;
pub mod hidden;
pub mod interpolate;
pub mod leakage;
pub mod load;
pub mod models;
pub mod pending;
pub mod reproduce;
pub mod spread;
pub mod state_power;
pub mod unseen;
pub mod walk;
pub mod wiring;

use crate::{Failure, Outcome};

pub fn command(name: &str, corner: &str, cell: Option<&str>, pin: Option<&str>) -> Outcome {
    if cell.is_some() && name != "reproduce" {
        return Err(Failure::new(format!("only the reproduce check takes --cell and --pin, not the {} check", name)));
    }
    match name {
        "unseen" => unseen::command(crate::kit::corner(corner)?),
        "capacitance" => capacitance::command(crate::kit::corner(corner)?),
        "models" => models::command(crate::kit::corner(corner)?),
        "pending" => pending::command(),
        "walk" => walk::command(crate::kit::corner(corner)?),
        "wiring" => wiring::command(crate::kit::corner(corner)?),
        "load" => load::command(crate::kit::corner(corner)?),
        "hidden" => hidden::command(crate::kit::corner(corner)?),
        "spread" => spread::command(crate::kit::corner(corner)?),
        "leakage" => leakage::command(crate::kit::corner(corner)?),
        "reproduce" => reproduce::command(crate::kit::corner(corner)?, cell, pin),
        _ => Err(Failure::new(format!(
            "unknown check {} (known: models, unseen, capacitance, walk, wiring, load, hidden, spread, leakage, reproduce, pending)",
            name
        ))),
    }
}
