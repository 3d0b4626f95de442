// Internal power of the written library against a hand figure

use std::path::Path;
use uxar::liberty::header::Header;
use uxar::liberty::parser;

/// Share of ½·ΔC·VDD² that a step along the load axis may miss.
const WITHIN: f64 = 0.05;

/// The load step of one power table at its smallest slew, against half the
/// load step times VDD squared, in joules.
fn load_step(table: &parser::NumericTable, joules: f64, farads: f64, vdd: f64) -> (f64, f64) {
    let last = table.index_2.len() - 1;
    let step = (table.values[0][last] - table.values[0][0]) * joules;
    let hand = 0.5 * (table.index_2[last] - table.index_2[0]) * farads * vdd * vdd;
    (step, hand)
}

#[test]
#[ignore = "needs the library that the flow writes to build/lib"]
fn dfrtp_1_power_steps_by_half_c_v_squared_along_the_load() {
    println!("power: dfrtp_1 CLK to Q at the smallest slew, largest load less smallest load");
    let library = parser::read(Path::new("build/lib/tt/uxar_tt.lib")).unwrap();
    let header = Header::from_library(&library).unwrap();
    let (joules, farads) = (header.joules_per_energy_unit().unwrap(), header.farads_per_capacitance_unit().unwrap());
    let vdd = uxar::kit::corner("tt").unwrap().vdd;
    let cell = library.cell("sky130_fd_sc_hd__dfrtp_1").expect("dfrtp_1 is not in the library");
    let groups: Vec<&parser::Group> = cell
        .pin("Q")
        .unwrap()
        .groups_of("internal_power")
        .filter(|group| group.text("related_pin") == Some("CLK"))
        .collect();
    assert_eq!(groups.len(), 1, "CLK to Q should be one internal_power group");

    // A rise stores ½·C·VDD² more in the output's internal share, a fall returns it
    for (kind, sign) in [("rise_power", 1.0), ("fall_power", -1.0)] {
        let table = groups[0].groups_of(kind).next().unwrap_or_else(|| panic!("no {}", kind)).table(&library).unwrap();
        let (step, hand) = load_step(&table, joules, farads, vdd);
        let ratio = step / (sign * hand);
        println!("  {}: {:+.2} fJ against {:+.2} fJ, {:.4} of it", kind, step * 1e15, sign * hand * 1e15, ratio);
        assert!((ratio - 1.0).abs() <= WITHIN, "{} steps {:.4} of ½·ΔC·VDD²", kind, ratio);
    }
}

#[test]
fn a_step_of_twice_or_the_wrong_sign_is_caught() {
    println!("power: the load step of a made-up table, right, doubled and flipped");
    let hand = 0.5 * 174.4e-15 * 1.8 * 1.8;
    let table = |step: f64| parser::NumericTable { index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.1749], values: vec![vec![0.02, 0.02 + step], vec![0.03, 0.04]] };
    for (step, passes) in [(hand * 1e12 * 1.04, true), (hand * 1e12 * 2.0, false), (-hand * 1e12, false)] {
        let (found, expected) = load_step(&table(step), 1e-12, 1e-12, 1.8);
        let ratio = found / expected;
        println!("  {:.4} of ½·ΔC·VDD²", ratio);
        assert_eq!((ratio - 1.0).abs() <= WITHIN, passes);
    }
}
