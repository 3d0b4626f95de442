// Liberty reader, writer and check tests

#[path = "../common/mod.rs"]
mod common;

mod liberty_command;
mod liberty_header;
mod liberty_parser;
mod liberty_writer;
mod load_check;
mod unseen_points;
