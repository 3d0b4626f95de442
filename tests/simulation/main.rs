// Session, worker, pool and stage tests

#[path = "../common/simulation.rs"]
mod common;

mod session;
mod worker;
mod pool;
mod pool_stage;
mod characterise_command;
mod plan_command;
