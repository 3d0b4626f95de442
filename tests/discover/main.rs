// Discovery tests

#[path = "../common/mod.rs"]
mod common;

mod discover_cells;
mod discover_command;
mod discover_structures;
mod evaluate;
mod findings;
