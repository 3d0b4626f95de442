// Library command tests

use crate::common::{dfrtp_cell, dfrtp_results, scratch};
use std::path::Path;
use std::process::Command;
use uxar::liberty::parser;
use uxar::library;

/// Lay out build/ with the sample dfrtp_1 and its results, and a dlxtp_1 that has none.
fn lay_out(root: &Path) {
    let cells = root.join("build/cells");
    let results = root.join("build/results/tt");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::create_dir_all(&results).unwrap();
    let cell = dfrtp_cell();
    std::fs::write(cells.join(format!("{}.json", cell.name)), serde_json::to_string_pretty(&cell).unwrap()).unwrap();
    let mut latch = dfrtp_cell();
    latch.name = "sky130_fd_sc_hd__dlxtp_1".into();
    std::fs::write(cells.join(format!("{}.json", latch.name)), serde_json::to_string_pretty(&latch).unwrap()).unwrap();
    std::fs::write(
        results.join(format!("{}.json", cell.name)),
        serde_json::to_string_pretty(&dfrtp_results()).unwrap(),
    )
    .unwrap();
}

fn write_verdict(root: &Path, text: &str) {
    let folder = root.join("build/checks/unseen");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("tt.json"), text).unwrap();
}

/// A verdict on every table of the sample, passing but for the (related pin, table) pairs given.
fn verdict_missing(missed: &[(&str, &str)]) -> String {
    verdict_without(missed, &[])
}

/// The same with no row at all for the pairs in `omitted`.
fn verdict_without(missed: &[(&str, &str)], omitted: &[(&str, &str)]) -> String {
    let tables = [
        ("CLK", "rising_edge", "cell_rise"),
        ("CLK", "rising_edge", "rise_transition"),
        ("CLK", "rising_edge", "cell_fall"),
        ("CLK", "rising_edge", "fall_transition"),
        ("CLK", "rising_edge", "rise_power"),
        ("CLK", "rising_edge", "fall_power"),
        ("RESET_B", "clear", "cell_fall"),
        ("RESET_B", "clear", "fall_transition"),
        ("RESET_B", "clear", "fall_power"),
    ];
    let rows: Vec<String> = tables
        .iter()
        .filter(|(related_pin, _, table)| !omitted.contains(&(*related_pin, *table)))
        .map(|(related_pin, timing_type, table)| {
            let passes = !missed.contains(&(*related_pin, *table));
            let (unit, pct, worst) = match (table.ends_with("power"), passes) {
                (false, true) => ("ps", 1.2, 0.8),
                (false, false) => ("ps", 7.5, 4.25),
                (true, true) => ("fJ", 0.3, 0.05),
                (true, false) => ("fJ", 6.5, 2.25),
            };
            format!(
                r#"{{"cell":"sky130_fd_sc_hd__dfrtp_1","related_pin":"{}","pin":"Q","timing_type":"{}","table":"{}","points":3,"worst_pct":{},"worst":{},"unit":"{}","passes":{}}}"#,
                related_pin, timing_type, table, pct, worst, unit, passes
            )
        })
        .collect();
    format!(r#"{{"corner":"tt","complete":true,"tables":[{}]}}"#, rows.join(",\n"))
}

fn verdict(clear_passes: bool) -> String {
    if clear_passes { verdict_missing(&[]) } else { verdict_missing(&[("RESET_B", "cell_fall")]) }
}

fn related_pins(path: &Path) -> Vec<String> {
    let library = parser::read(path).unwrap();
    let cell = library.cell("sky130_fd_sc_hd__dfrtp_1").unwrap();
    cell.pin("Q").unwrap().timings().iter().map(|timing| timing.related_pin.clone()).collect()
}

#[test]
fn failed_unseen_table_leaves_its_arc_out() {
    println!("command: the clear arc failed the unseen check and is not written");
    let root = scratch("command_failed_table");
    lay_out(&root);
    write_verdict(&root, &verdict(false));
    let path = library::run(&root, "tt").unwrap();
    assert_eq!(path, root.join("build/lib/tt/uxar_tt.lib"));
    assert_eq!(related_pins(&path), vec!["CLK"]);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(!text.contains("sky130_fd_sc_hd__dlxtp_1"));

    println!("command: with every table passing, both arcs are written");
    write_verdict(&root, &verdict(true));
    let path = library::run(&root, "tt").unwrap();
    assert_eq!(related_pins(&path), vec!["CLK", "RESET_B"]);
}

#[test]
fn no_verdict_writes_every_arc() {
    println!("command: without a verdict every measured arc is written");
    let root = scratch("command_no_verdict");
    lay_out(&root);
    let path = library::run(&root, "tt").unwrap();
    assert_eq!(related_pins(&path), vec!["CLK", "RESET_B"]);
}

#[test]
fn garbled_or_foreign_verdict_fails() {
    println!("command: a truncated verdict, one without passes and one of another corner fail");
    let root = scratch("command_garbled_verdict");
    lay_out(&root);
    let good = verdict(true);
    for text in [good[..good.len() / 2].to_string(), good.replace(",\"passes\":true", ""), good.replace("\"corner\":\"tt\"", "\"corner\":\"nokit\"")] {
        write_verdict(&root, &text);
        let error = library::run(&root, "tt").unwrap_err();
        println!("  {}", error);
    }
}

#[test]
fn nothing_to_write_fails() {
    println!("command: no results at all, and an unknown corner, fail");
    let root = scratch("command_nothing");
    lay_out(&root);
    std::fs::remove_dir_all(root.join("build/results")).unwrap();
    assert!(library::run(&root, "tt").is_err());
    assert!(library::run(&root, "nokit").is_err());
    let empty = scratch("command_empty");
    assert!(library::run(&empty, "tt").is_err());
}

#[test]
fn command_line_prints_what_it_wrote() {
    println!("command: uxar liberty from the command line");
    let root = scratch("command_line");
    lay_out(&root);
    write_verdict(&root, &verdict(false));
    let output = Command::new(env!("CARGO_BIN_EXE_uxar")).arg("liberty").current_dir(&root).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout);
    println!("{}", printed);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(printed.contains("skipped sky130_fd_sc_hd__dlxtp_1"));
    assert!(printed.contains("left out sky130_fd_sc_hd__dfrtp_1 arc RESET_B->Q clear: unseen check: cell_fall off by 7.50% (4.25 ps)"));
    assert!(printed.contains("wrote arc sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge"));
}

fn power_related_pins(path: &Path) -> Vec<String> {
    let library = parser::read(path).unwrap();
    let cell = library.cell("sky130_fd_sc_hd__dfrtp_1").unwrap();
    cell.pin("Q").unwrap().groups_of("internal_power").map(|group| group.text("related_pin").unwrap().to_string()).collect()
}

#[test]
fn failed_power_table_leaves_out_only_its_power() {
    println!("command: CLK->Q rise_power missed the unseen check, so its timing stays and its internal_power goes");
    let root = scratch("command_failed_power");
    lay_out(&root);
    let text = &verdict_missing(&[("CLK", "rise_power")]);
    write_verdict(&root, text);
    let output = Command::new(env!("CARGO_BIN_EXE_uxar")).arg("liberty").current_dir(&root).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout);
    println!("{}", printed);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(printed.contains("left out sky130_fd_sc_hd__dfrtp_1 power of arc CLK->Q rising_edge: unseen check: rise_power off by 6.50% (2.25 fJ)"), "{}", printed);
    let path = root.join("build/lib/tt/uxar_tt.lib");
    assert_eq!(related_pins(&path), vec!["CLK", "RESET_B"]);
    assert_eq!(power_related_pins(&path), vec!["RESET_B"]);

    println!("command: a verdict in an unknown unit fails");
    write_verdict(&root, &text.replacen("\"unit\":\"fJ\"", "\"unit\":\"mW\"", 1));
    assert!(library::run(&root, "tt").unwrap_err().contains("neither ps nor fJ"));
}

#[test]
fn a_verdict_that_did_not_judge_a_written_table_fails() {
    println!("command: a verdict with no row for RESET_B->Q fall_power, as one left from another grouping would be");
    let root = scratch("command_stale_verdict");
    lay_out(&root);
    write_verdict(&root, &verdict_without(&[], &[("RESET_B", "fall_power")]));
    let error = library::run(&root, "tt").unwrap_err();
    println!("  {}", error);
    assert!(error.contains("does not judge 1 of the 9 tables written") && error.contains("RESET_B->Q clear fall_power"), "{}", error);
}
