// Load check on written libraries

use crate::common::{dfrtp_cell, dfrtp_results, shipped};
use uxar::cell::Edge;
use uxar::checks::load;
use uxar::pending::Pending;
use uxar::liberty::header::Header;
use uxar::liberty::parser;
use uxar::library::writer;

fn sample() -> String {
    let header = Header::from_library(shipped()).unwrap();
    writer::write(&header, "tt", &[(dfrtp_cell(), dfrtp_results())], &uxar::kit::lef().unwrap()).unwrap().text
}

#[test]
fn tables_are_read_at_their_smallest_slew_and_largest_load() {
    println!("load: the sample dfrtp_1 gives CLK->Q rise and fall and RESET_B->Q fall");
    let library = parser::parse(&sample()).unwrap();
    let written = load::read(&library).unwrap();
    let found: Vec<(String, Edge)> = written.tables.iter().map(|table| (table.related_pin.clone(), table.edge)).collect();
    assert_eq!(found, [("CLK".to_string(), Edge::Rise), ("CLK".to_string(), Edge::Fall), ("RESET_B".to_string(), Edge::Fall)]);
    assert_eq!(written.timed.values().cloned().collect::<Vec<_>>(), [vec![Edge::Rise, Edge::Fall], vec![Edge::Fall]]);

    // The made-up rise at 10 ps and 100 fF: 1.8 V times 25.01 fC and 180 fC, less 20 zJ and 162 fJ
    let rise = &written.tables[0];
    assert!((rise.slew - 10e-12).abs() < 1e-18 && (rise.load - 100e-15).abs() < 1e-21, "{:?}", rise);
    let expected = 1.8 * (25.01 + 180.0) - 0.00002 - 162.0;
    println!("  {:.5} fJ written, {:.5} fJ worked out from the made-up charges", rise.energy * 1e15, expected);
    assert!((rise.energy * 1e15 - expected).abs() < 1e-4);
    let (delay, transition, neighbour) = rise.timing.unwrap();
    assert!((neighbour - 10e-15).abs() < 1e-21);
    assert!((delay - (300e-12 + 5e-12 + 40e-12)).abs() < 1e-15 && (transition - (20e-12 + 5e-12 + 40e-12)).abs() < 1e-15);
    assert_eq!(written.tables[2].load, 200e-15);
}

#[test]
fn a_library_without_power_fails() {
    println!("load: the sample with its internal_power groups cut out reads no table, and each timed arc is a problem");
    let text = sample();
    let mut kept = Vec::new();
    let mut depth = 0;
    for line in text.lines() {
        if line.trim_start().starts_with("internal_power") {
            depth = 1;
            continue;
        }
        if depth > 0 {
            depth += line.matches('{').count();
            depth -= line.matches('}').count();
            continue;
        }
        kept.push(line);
    }
    let library = parser::parse(&kept.join("\n")).unwrap();
    let written = load::read(&library).unwrap();
    assert!(written.tables.is_empty());
    let judgement = load::judge(&[], &written.timed, "tt", &Pending::default());
    assert_eq!(judgement.problems.len(), 2, "{:?}", judgement.problems);
    assert!(load::run(uxar::kit::corner("tt").unwrap(), &written).unwrap_err().contains("no internal_power table"));
}

#[test]
fn a_garbled_power_table_fails() {
    println!("load: a rise_power row cut short, a value that is not a number, and a group with no table fail");
    let text = sample();
    let start = text.find("rise_power (").unwrap();
    let values = start + text[start..].find("values (\"").unwrap() + "values (\"".len();
    let comma = values + text[values..].find(", ").unwrap();
    let short = format!("{}{}", &text[..values], &text[comma + 2..]);
    println!("  {}", load::read(&parser::parse(&short).unwrap()).unwrap_err());

    let word = format!("{}x{}", &text[..values], &text[comma..]);
    assert!(parser::parse(&word).map_err(|error| error.to_string()).and_then(|library| load::read(&library).map(|_| ())).is_err());

    let open = text.find("internal_power () {").unwrap();
    let next = open + text[open + 1..].find("internal_power () {").unwrap();
    let renamed = text[open..next].replace("rise_power (", "made_up_table (").replace("fall_power (", "other_table (");
    let empty = format!("{}{}{}", &text[..open], renamed, &text[next..]);
    let error = load::read(&parser::parse(&empty).unwrap()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("neither rise_power nor fall_power"), "{}", error);
}

#[test]
fn the_written_tables_read_back_as_the_model_builds_them() {
    println!("load: every value of the sample's power tables against the groups built from its results");
    let library = parser::parse(&sample()).unwrap();
    let written = load::read(&library).unwrap();
    let problems = load::read_back(&written, &[dfrtp_results()], 1.8).unwrap();
    assert!(problems.is_empty(), "{:?}", problems);

    println!("load: one value doubled, one 2e-7 off, one 5e-8 off");
    for (factor, caught) in [(2.0, true), (1.0 + 2e-7, true), (1.0 + 5e-8, false)] {
        let mut changed = written.clone();
        changed.tables[0].table.values[1][1] *= factor;
        let problems = load::read_back(&changed, &[dfrtp_results()], 1.8).unwrap();
        println!("  x{}: {:?}", factor, problems);
        assert_eq!(!problems.is_empty(), caught);
    }

    println!("load: a group written under another when, and results with no such cell, fail");
    let mut renamed = written.clone();
    renamed.tables[2].when = Some("CLK".into());
    assert_eq!(load::read_back(&renamed, &[dfrtp_results()], 1.8).unwrap().len(), 2);
    assert!(load::read_back(&written, &[], 1.8).is_err());
}

#[test]
fn a_power_template_over_other_variables_fails() {
    println!("load: the power template with its two variables swapped");
    let text = sample();
    let start = text.find("power_lut_template").unwrap();
    let end = start + text[start..].find('}').unwrap();
    let swapped = text[start..end]
        .replace("input_transition_time", "SLEW")
        .replace("total_output_net_capacitance", "input_transition_time")
        .replace("SLEW", "total_output_net_capacitance");
    let library = parser::parse(&format!("{}{}{}", &text[..start], swapped, &text[end..])).unwrap();
    let error = load::read(&library).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("not [\"input_transition_time\", \"total_output_net_capacitance\"]"), "{}", error);
}
