// The project's own checks

pub mod capacitance;
pub mod interpolate;
pub mod pending;
pub mod unseen;

use crate::characterise::results::Table;
use crate::{Failure, Outcome};
use std::path::Path;

pub fn command(name: &str, corner: &str) -> Outcome {
    match name {
        "unseen" => unseen::command(crate::kit::corner(corner)?),
        "capacitance" => capacitance::command(crate::kit::corner(corner)?),
        "pending" => pending::command(),
        _ => Err(Failure::new(format!("unknown check {} (known: unseen, capacitance, pending)", name))),
    }
}

/// Delay and transition tables of a written library, in seconds and farads.
pub fn written_tables(path: &Path) -> Result<Vec<unseen::WrittenArc>, String> {
    let library = crate::liberty::parser::read(path)?;
    let header = crate::liberty::header::Header::from_library(&library)?;
    let seconds = header.seconds_per_time_unit()?;
    let farads = header.farads_per_capacitance_unit()?;
    let mut arcs = Vec::new();
    for cell in library.groups_of("cell") {
        let cell_name = cell.args.first().cloned().unwrap_or_default();
        for pin in cell.groups_of("pin") {
            let pin_name = pin.args.first().cloned().unwrap_or_default();
            for timing in pin.timings() {
                let mut tables = Vec::new();
                for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
                    if let Some(group) = timing.group.groups_of(name).next() {
                        let numbers = group.table(&library).map_err(|error| format!("{}: {}", path.display(), error))?;
                        tables.push((
                            name.to_string(),
                            Table {
                                index_1: numbers.index_1.iter().map(|value| value * seconds).collect(),
                                index_2: numbers.index_2.iter().map(|value| value * farads).collect(),
                                values: numbers.values.iter().map(|row| row.iter().map(|value| value * seconds).collect()).collect(),
                            },
                        ));
                    }
                }
                if !tables.is_empty() {
                    arcs.push(unseen::WrittenArc {
                        cell: cell_name.clone(),
                        related_pin: timing.related_pin.clone(),
                        pin: pin_name.clone(),
                        timing_type: timing.timing_type.clone(),
                        tables,
                    });
                }
            }
        }
    }
    Ok(arcs)
}
