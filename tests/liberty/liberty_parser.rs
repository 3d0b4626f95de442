// Liberty parser tests

use crate::common::{case, shipped};
use std::path::Path;
use uxar::liberty::parser;

#[test]
fn small_library_reads_with_its_helpers() {
    println!("parser: reading tests/cases/small.lib");
    let library = parser::read(&case("small.lib")).unwrap();
    assert_eq!(library.args, vec!["small_tt"]);
    assert!(library.attribute("define").unwrap().complex);

    println!("parser: cell, pins, timing groups");
    let cell = library.cell("small_flop").unwrap();
    let flop = cell.groups_of("ff").next().unwrap();
    assert_eq!(flop.args, vec!["IQ", "IQ_N"]);
    assert_eq!(flop.text("next_state"), Some("D"));
    let q = cell.pin("Q").unwrap();
    let timings = q.timings();
    assert_eq!(timings.len(), 1);
    assert_eq!(timings[0].related_pin, "CK");
    assert_eq!(timings[0].timing_type, "rising_edge");
    assert_eq!(timings[0].timing_sense.as_deref(), Some("non_unate"));
    assert_eq!(timings[0].when, None);

    println!("parser: a table with its own breakpoints and one with its template's");
    let rise = timings[0].group.groups_of("cell_rise").next().unwrap().table(&library).unwrap();
    assert_eq!(rise.index_1, vec![0.01, 0.1]);
    assert_eq!(rise.index_2, vec![0.001, 0.01, 0.1]);
    assert_eq!(rise.values[1], vec![0.21, 0.22, 0.23]);
    let fall = timings[0].group.groups_of("cell_fall").next().unwrap().table(&library).unwrap();
    assert_eq!(fall.index_1, vec![1.0, 2.0]);
    assert_eq!(fall.values[0], vec![0.31, 0.32, 0.33]);

    println!("parser: a one-variable constraint table");
    let setup = cell.pin("D").unwrap().timings();
    assert_eq!(setup[0].timing_type, "setup_rising");
    let constraint = setup[0].group.groups_of("rise_constraint").next().unwrap().table(&library).unwrap();
    assert_eq!(constraint.index_1, vec![0.05, 0.5]);
    assert_eq!(constraint.values, vec![vec![0.1, 0.2]]);
}

#[test]
fn unclosed_group_fails_with_its_line() {
    println!("parser: an unclosed group names the line that opened it");
    let error = parser::read(&case("garbled_unclosed.lib")).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("opened on line 3"), "{}", error);
    assert!(error.contains("line 8"), "{}", error);
}

#[test]
fn bad_token_fails_with_its_line() {
    println!("parser: a second value in a simple attribute fails on line 7");
    let error = parser::read(&case("garbled_token.lib")).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("line 7:"), "{}", error);
}

#[test]
fn missing_file_fails() {
    println!("parser: a missing file fails");
    let error = parser::read(Path::new("tests/cases/no_such.lib")).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("cannot read"));
}

#[test]
fn shipped_library_reads_whole() {
    println!("parser: the shipped tt library, every cell and every delay table");
    let library = shipped();
    let cells = library.groups_of("cell").count();
    println!("  {} cells", cells);
    assert!(cells > 400);
    let cell = library.cell("sky130_fd_sc_hd__dfrtp_1").unwrap();
    let timings = cell.pin("Q").unwrap().timings();
    let keys: Vec<(&str, &str)> =
        timings.iter().map(|timing| (timing.related_pin.as_str(), timing.timing_type.as_str())).collect();
    assert_eq!(keys, vec![("CLK", "rising_edge"), ("RESET_B", "clear")]);
    let mut tables = 0;
    for cell in library.groups_of("cell") {
        for pin in cell.groups_of("pin") {
            for timing in pin.timings() {
                for group in timing.group.groups() {
                    group.table(library).unwrap_or_else(|error| panic!("{}: {}", cell.args[0], error));
                    tables += 1;
                }
            }
        }
    }
    println!("  {} timing tables read as numbers", tables);
}
