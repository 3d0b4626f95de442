// Tests that need the built cells

mod flow;
mod mapping;
mod components;
