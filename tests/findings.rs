// Findings against the shipped library

mod common;

use common::{dfrtp_cell, shipped, shipped_path};
use uxar::cell::{Arc, Cell, Direction, Finding, Group, Pin, Role};
use uxar::discover::findings::{compare, compare_with};

fn show(findings: &[Finding]) {
    for finding in findings {
        println!(
            "  {} {:<8} {:<28} ours {:<16} shipped {:<16}",
            if finding.agrees { "agrees   " } else { "DISAGREES" },
            finding.topic,
            finding.item,
            finding.ours,
            finding.shipped
        );
    }
}

fn disagreements(findings: &[Finding]) -> Vec<&Finding> {
    findings.iter().filter(|finding| !finding.agrees).collect()
}

fn constraint(related_pin: &str, pin: &str, timing_type: &str) -> Arc {
    Arc {
        related_pin: related_pin.into(),
        pin: pin.into(),
        timing_type: timing_type.into(),
        timing_sense: String::new(),
        when: None,
        cases: Vec::new(),
        confirmed: None,
        confirm_note: None,
    }
}

/// The kit's dfrtp_1 with its constraint arcs, as discovery lists them.
fn dfrtp() -> Cell {
    let mut cell = dfrtp_cell();
    cell.arcs.extend([
        constraint("CLK", "D", "setup_rising"),
        constraint("CLK", "D", "hold_rising"),
        constraint("CLK", "RESET_B", "recovery_rising"),
        constraint("CLK", "RESET_B", "removal_rising"),
        constraint("CLK", "CLK", "min_pulse_width"),
        constraint("RESET_B", "RESET_B", "min_pulse_width"),
    ]);
    cell
}

#[test]
fn dfrtp_matching_the_kit_agrees_throughout() {
    println!("findings: dfrtp_1 built to match the kit, clear written as (!RESET_B)");
    let findings = compare_with(&dfrtp(), shipped()).unwrap();
    show(&findings);
    assert!(disagreements(&findings).is_empty());
    for topic in ["group", "function", "pin", "arc", "timing_sense"] {
        assert!(findings.iter().any(|finding| finding.topic == topic), "no {} finding", topic);
    }
    assert!(findings.iter().any(|finding| finding.item == "CLK->RESET_B recovery_rising" && finding.agrees));
    assert!(findings.iter().any(|finding| finding.item == "clear" && finding.agrees));
    assert!(findings.iter().any(|finding| finding.item == "RESET_B->Q clear" && finding.topic == "arc"));
}

#[test]
fn other_spellings_of_the_clear_agree() {
    println!("findings: RESET_B' and !RESET_B agree with the kit's clear");
    for clear in ["RESET_B'", "!RESET_B", "!(RESET_B)"] {
        let mut cell = dfrtp();
        cell.group.clear = Some(clear.into());
        let findings = compare_with(&cell, shipped()).unwrap();
        assert!(disagreements(&findings).is_empty(), "{}", clear);
    }
}

#[test]
fn wrong_clear_disagrees() {
    println!("findings: dfrtp_1 with clear RESET_B, not inverted");
    let mut cell = dfrtp();
    cell.group.clear = Some("RESET_B".into());
    let findings = compare_with(&cell, shipped()).unwrap();
    show(&findings);
    let wrong = disagreements(&findings);
    assert_eq!(wrong.len(), 1);
    assert_eq!((wrong[0].topic.as_str(), wrong[0].item.as_str()), ("function", "clear"));
    assert_eq!(wrong[0].ours, "RESET_B");
    assert_eq!(wrong[0].shipped, "!RESET_B");
}

#[test]
fn other_state_names_agree() {
    println!("findings: state S and S_N against the kit's IQ and IQ_N; Q as the inverse of S_N");
    let mut cell = dfrtp();
    cell.group.state = "S".into();
    cell.group.state_n = "S_N".into();
    cell.pins[3].function = Some("!S_N".into());
    let findings = compare_with(&cell, shipped()).unwrap();
    show(&findings);
    assert!(disagreements(&findings).is_empty());

    println!("findings: Q as S_N disagrees");
    cell.pins[3].function = Some("S_N".into());
    let findings = compare_with(&cell, shipped()).unwrap();
    let wrong = disagreements(&findings);
    assert_eq!(wrong.len(), 1);
    assert_eq!(wrong[0].item, "Q");
}

#[test]
fn pins_and_arcs_on_one_side_disagree() {
    println!("findings: a missing arc, an extra arc, a wrong sense, a lost clock flag, a latch kind");
    let mut cell = dfrtp();
    cell.arcs[1].timing_sense = "negative_unate".into();
    let extra = cell.arcs[0].clone();
    cell.arcs.push(uxar::cell::Arc { related_pin: "D".into(), timing_type: "combinational".into(), ..extra });
    cell.arcs.remove(0);
    cell.pins[0].clock = false;
    cell.group.kind = "latch".into();
    let findings = compare_with(&cell, shipped()).unwrap();
    show(&findings);
    let items: Vec<(&str, &str)> =
        disagreements(&findings).iter().map(|finding| (finding.topic.as_str(), finding.item.as_str())).collect();
    for expected in [
        ("arc", "CLK->Q rising_edge"),
        ("arc", "D->Q combinational"),
        ("timing_sense", "RESET_B->Q clear"),
        ("pin", "CLK clock"),
        ("group", "kind"),
    ] {
        assert!(items.contains(&expected), "{:?} not among {:?}", expected, items);
    }
    assert_eq!(items.len(), 5);
}

#[test]
fn a_missing_constraint_arc_disagrees() {
    println!("findings: dfrtp_1 without its hold arc");
    let mut cell = dfrtp();
    cell.arcs.retain(|arc| arc.timing_type != "hold_rising");
    let findings = compare_with(&cell, shipped()).unwrap();
    let wrong = disagreements(&findings);
    assert_eq!(wrong.len(), 1);
    assert_eq!((wrong[0].topic.as_str(), wrong[0].item.as_str(), wrong[0].ours.as_str()), ("arc", "CLK->D hold_rising", "absent"));
}

#[test]
fn when_conditions_compare_logically() {
    println!("findings: a when on our side only disagrees");
    let mut cell = dfrtp();
    cell.arcs[0].when = Some("RESET_B".into());
    let findings = compare_with(&cell, shipped()).unwrap();
    let wrong = disagreements(&findings);
    show(&findings);
    assert_eq!(wrong.len(), 1);
    assert_eq!((wrong[0].topic.as_str(), wrong[0].item.as_str()), ("when", "CLK->Q rising_edge"));
}

#[test]
fn latch_dlxtp_agrees() {
    println!("findings: dlxtp_1 as a latch with enable GATE and data_in D");
    let mut cell = dfrtp();
    cell.name = "sky130_fd_sc_hd__dlxtp_1".into();
    cell.pins = vec![
        Pin { name: "D".into(), direction: Direction::Input, role: Role::Data, clock: false, function: None },
        Pin { name: "GATE".into(), direction: Direction::Input, role: Role::Clock, clock: true, function: None },
        Pin { name: "Q".into(), direction: Direction::Output, role: Role::Output, clock: false, function: Some("IQ".into()) },
    ];
    cell.group = Group {
        kind: "latch".into(),
        state: "IQ".into(),
        state_n: "IQ_N".into(),
        enable: Some("GATE".into()),
        data_in: Some("D".into()),
        ..Group::default()
    };
    cell.arcs[0].related_pin = "GATE".into();
    cell.arcs[1].related_pin = "D".into();
    cell.arcs[1].timing_type = "combinational".into();
    cell.arcs.truncate(2);
    cell.arcs.extend([
        constraint("GATE", "D", "setup_falling"),
        constraint("GATE", "D", "hold_falling"),
        constraint("GATE", "GATE", "min_pulse_width"),
    ]);
    let findings = compare_with(&cell, shipped()).unwrap();
    show(&findings);
    assert!(disagreements(&findings).is_empty());
}

#[test]
fn cell_missing_from_the_shipped_library_fails() {
    println!("findings: a cell named nokit is not in the shipped library");
    let mut cell = dfrtp();
    cell.name = "sky130_fd_sc_hd__nokit_1".into();
    let error = compare_with(&cell, shipped()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("nokit"));
}

#[test]
fn garbled_function_fails() {
    println!("findings: a clear of \"!RESET_B &\" cannot be compared and fails");
    let mut cell = dfrtp();
    cell.group.clear = Some("!RESET_B &".into());
    assert!(compare_with(&cell, shipped()).is_err());
}

#[test]
fn compare_reads_the_file_and_fails_on_a_missing_one() {
    println!("findings: compare on the shipped file path, then on a missing file");
    let findings = compare(&dfrtp(), &shipped_path()).unwrap();
    assert!(disagreements(&findings).is_empty());
    assert!(compare(&dfrtp_cell(), std::path::Path::new("tests/cases/no_such.lib")).is_err());
}
