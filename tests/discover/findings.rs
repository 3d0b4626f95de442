// Findings against the shipped library

use crate::common::{case, dfrtp_cell, shipped, shipped_path};
use std::sync::OnceLock;
use uxar::cell::{Arc, Cell, Direction, Finding, Group, Pin, Role};
use uxar::discover::findings::{compare, compare_with};
use uxar::liberty::parser::{self, Item};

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

/// A clock gate discovered from the kit netlist, once for each test binary.
fn discovered(short: &str) -> &'static Cell {
    static CELLS: OnceLock<Vec<Cell>> = OnceLock::new();
    let cells = CELLS.get_or_init(|| {
        let netlist = uxar::kit::kit_netlist().expect("PDK_ROOT must be set");
        ["dfrtp_1", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_4"]
            .iter()
            .map(|short| {
                let name = uxar::kit::full_name(short);
                println!("discovering {} from {}", name, netlist.display());
                match uxar::discover::discover(&name, &netlist) {
                    Ok(discovery) => discovery.cell,
                    Err(failure) => panic!("discovery of {} failed: {}", name, failure.message),
                }
            })
            .collect()
    });
    let name = uxar::kit::full_name(short);
    cells.iter().find(|cell| cell.name == name).unwrap_or_else(|| panic!("{} is not among the discovered cells", name))
}

fn shipped_cell(short: &str) -> parser::Group {
    shipped().cell(&uxar::kit::full_name(short)).expect("the shipped library holds the cell").clone()
}

fn library_of(cell: parser::Group) -> parser::Group {
    parser::Group {
        kind: "library".into(),
        args: vec!["findings_cases".into()],
        line: 1,
        items: vec![Item::Group(cell)],
    }
}

fn subgroup<'a>(group: &'a mut parser::Group, kind: &str) -> &'a mut parser::Group {
    group
        .items
        .iter_mut()
        .find_map(|item| match item {
            Item::Group(found) if found.kind == kind => Some(found),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {} group", kind))
}

/// sdlclkp_4 against its shipped cell with the statetable table replaced.
fn with_table(table: &str) -> Result<Vec<Finding>, String> {
    let mut cell = shipped_cell("sdlclkp_4");
    let statetable = subgroup(&mut cell, "statetable");
    for item in &mut statetable.items {
        if let Item::Attribute(attribute) = item
            && attribute.name == "table"
        {
            attribute.values[0].text = table.into();
        }
    }
    compare_with(discovered("sdlclkp_4"), &library_of(cell))
}

const SDLCLKP_TABLE: &str = "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N";

fn storage(findings: &[Finding]) -> &Finding {
    findings.iter().find(|finding| finding.item == "storage").expect("a storage finding")
}

#[test]
fn clock_gates_agree_with_their_statetables() {
    for (short, flags) in [("dlclkp_1", 3), ("sdlclkp_4", 4)] {
        println!("findings: discovered {} against its shipped statetable, state_function and clock gate pins", short);
        let findings = compare_with(discovered(short), shipped()).unwrap();
        show(&findings);
        assert!(disagreements(&findings).is_empty());
        assert!(storage(&findings).agrees);
        assert!(storage(&findings).shipped.starts_with("statetable"));
        let gclk = findings.iter().find(|finding| finding.item == "GCLK").expect("a GCLK finding");
        assert_eq!((gclk.ours.as_str(), gclk.shipped.as_str()), ("CLK&IQ", "(CLK*M0)"));
        let gate_pins = findings.iter().filter(|finding| finding.item.contains("clock_gate_")).count();
        assert_eq!(gate_pins, flags);
        assert!(!findings.iter().any(|finding| ["enable", "data_in"].contains(&finding.item.as_str())));
    }
}

#[test]
fn changed_statetable_row_disagrees() {
    println!("findings: sdlclkp_4 with the row L H L giving L instead of H");
    let findings = with_table(&SDLCLKP_TABLE.replace("L H L : - : H", "L H L : - : L")).unwrap();
    let wrong = disagreements(&findings);
    show(&wrong.iter().map(|finding| (*finding).clone()).collect::<Vec<_>>());
    assert_eq!(wrong.len(), 1);
    assert_eq!(wrong[0].item, "storage");
    assert!(wrong[0].shipped.contains("CLK=L GATE=H SCE=L"), "{}", wrong[0].shipped);

    println!("findings: sdlclkp_4 with the open latch holding instead of loading");
    let findings = with_table(&SDLCLKP_TABLE.replace("L H H : - : H", "L H H : - : N")).unwrap();
    assert!(!storage(&findings).agrees);
}

#[test]
fn swapped_statetable_inputs_disagree() {
    println!("findings: sdlclkp_4 statetable with CLK and GATE swapped");
    let mut cell = shipped_cell("sdlclkp_4");
    subgroup(&mut cell, "statetable").args[0] = "GATE CLK SCE".into();
    let findings = compare_with(discovered("sdlclkp_4"), &library_of(cell)).unwrap();
    let wrong = disagreements(&findings);
    println!("  {}: {}", wrong[0].item, wrong[0].shipped);
    assert_eq!(wrong.len(), 1);
    assert_eq!(wrong[0].item, "storage");

    println!("findings: GATE and SCE swapped still agree, because the table is symmetric in them");
    let mut cell = shipped_cell("sdlclkp_4");
    subgroup(&mut cell, "statetable").args[0] = "CLK SCE GATE".into();
    let findings = compare_with(discovered("sdlclkp_4"), &library_of(cell)).unwrap();
    assert!(disagreements(&findings).is_empty());
}

#[test]
fn garbled_statetable_rows_fail() {
    println!("findings: garbled statetable rows (missing colon, unknown symbol, short, L/H, empty, overlapping)");
    for (from, to) in [
        ("L H L : - : H", "L H L : - H"),
        ("L H L : - : H", "L Q L : - : H"),
        ("L H L : - : H", "L H : - : H"),
        ("L H L : - : H", "L H L : - : L/H"),
        ("L H L : - : H", ""),
        ("H - - : - : N", "H - - : - : N,H H - : - : L"),
    ] {
        let table = SDLCLKP_TABLE.replace(from, to);
        let error = with_table(&table).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("statetable"), "{}", error);
        assert!(error.contains("row"), "{}", error);
    }

    println!("findings: a statetable of two internal nodes cannot be compared");
    let mut cell = shipped_cell("sdlclkp_4");
    subgroup(&mut cell, "statetable").args[1] = "M0 M1".into();
    let error = compare_with(discovered("sdlclkp_4"), &library_of(cell)).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("internal nodes"));
}

#[test]
fn missing_clock_gate_enable_pin_disagrees() {
    println!("findings: sdlclkp_4 with clock_gate_enable_pin taken off the shipped GATE pin");
    let mut cell = shipped_cell("sdlclkp_4");
    let gate = cell
        .items
        .iter_mut()
        .find_map(|item| match item {
            Item::Group(pin) if pin.kind == "pin" && pin.args == ["GATE"] => Some(pin),
            _ => None,
        })
        .expect("a GATE pin");
    gate.items.retain(|item| !matches!(item, Item::Attribute(attribute) if attribute.name == "clock_gate_enable_pin"));
    let findings = compare_with(discovered("sdlclkp_4"), &library_of(cell.clone())).unwrap();
    let wrong = disagreements(&findings);
    show(&wrong.iter().map(|finding| (*finding).clone()).collect::<Vec<_>>());
    assert_eq!(wrong.len(), 1);
    assert_eq!(
        (wrong[0].item.as_str(), wrong[0].ours.as_str(), wrong[0].shipped.as_str()),
        ("GATE clock_gate_enable_pin", "true", "absent")
    );

    println!("findings: a clock_gate_test_pin of \"yes\" fails");
    let text = r#"
        library (cases) {
          cell (sky130_fd_sc_hd__sdlclkp_4) {
            pin (SCE) {
              direction : input;
              clock_gate_test_pin : yes;
            }
          }
        }"#;
    let error = compare_with(discovered("sdlclkp_4"), &parser::parse(text).unwrap()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("clock_gate_test_pin"));
}

#[test]
fn flop_statetable_with_edges() {
    println!("findings: dfrtp_1 as ours against a hand-written statetable with R and ~R rows");
    let text = std::fs::read_to_string(case("statetable_flop.lib")).unwrap();
    let mut cell = dfrtp();
    cell.name = "statetable_flop".into();
    let findings = compare_with(&cell, &parser::parse(&text).unwrap()).unwrap();
    let stored = storage(&findings);
    println!("  {} | {}", stored.ours, stored.shipped);
    assert!(stored.agrees);
    assert!(findings.iter().any(|finding| finding.item == "Q" && finding.agrees));

    println!("findings: the same table capturing on F disagrees");
    let falling = text.replace("R L H", "F L H").replace("R H H", "F H H").replace("~R", "~F");
    let findings = compare_with(&cell, &parser::parse(&falling).unwrap()).unwrap();
    println!("  {}", storage(&findings).shipped);
    assert!(!storage(&findings).agrees);

    println!("findings: a table without the clear row disagrees");
    let without_clear = text.replace(", \\\n               - - L : - : L", "");
    let findings = compare_with(&cell, &parser::parse(&without_clear).unwrap()).unwrap();
    println!("  {}", storage(&findings).shipped);
    assert!(!storage(&findings).agrees);
}

#[test]
fn every_discovered_cell_agrees_with_the_kit() {
    for short in ["dfrtp_1", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_4"] {
        println!("findings: discovered {} against the shipped cell, group, functions, pins and arcs", short);
        let findings = compare_with(discovered(short), shipped()).unwrap();
        let disagreeing = disagreements(&findings);
        show(&disagreeing.iter().map(|finding| (*finding).clone()).collect::<Vec<_>>());
        assert!(disagreeing.is_empty(), "{} disagrees in {} items", short, disagreeing.len());
        for topic in ["group", "pin", "arc"] {
            assert!(findings.iter().any(|finding| finding.topic == topic), "{} has no {} finding", short, topic);
        }
    }
}
