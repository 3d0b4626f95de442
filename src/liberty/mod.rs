// Liberty reader: the parser, the library header and function strings
//
// A format layer beside spice/: it reads the shipped library for its
// breakpoints, header and findings, and the written library for the checks.
// The writer is in library/.

pub mod function;
pub mod header;
pub mod parser;
