// Library header tests

use crate::common::{case, shipped};
use uxar::liberty::header::{self, Header};

#[test]
fn shipped_header_gives_units_and_thresholds() {
    println!("header: reading the shipped tt header");
    let header = Header::from_library(shipped()).unwrap();
    assert!((header.seconds_per_time_unit().unwrap() - 1e-9).abs() < 1e-24);
    assert!((header.farads_per_capacitance_unit().unwrap() - 1e-12).abs() < 1e-27);
    let thresholds = header.thresholds();
    println!("  {:?}", thresholds);
    assert!((thresholds.vdd - 1.8).abs() < 1e-12);
    assert!((thresholds.input_rise - 0.5).abs() < 1e-12);
    assert!((thresholds.slew_lower_fall - 0.2).abs() < 1e-12);
    assert!((thresholds.slew_upper_rise - 0.8).abs() < 1e-12);
    assert!((thresholds.slew_derate - 1.0).abs() < 1e-12);
    assert_eq!(header.default_operating_conditions, header.operating_conditions.name);
    assert!(header.voltage_map.iter().any(|(name, _)| name == "VPWR"));
    assert_eq!(header.driver_waveform.cell_rise, "ramp");
    assert_eq!(header.driver_waveform.values.len(), header.driver_waveform.index_1.len());
}

#[test]
fn small_header_reads_its_own_values() {
    println!("header: tests/cases/small.lib, unequal rise and fall slew thresholds");
    let header = Header::read(&case("small.lib")).unwrap();
    let thresholds = header.thresholds();
    assert!((thresholds.vdd - 1.5).abs() < 1e-12);
    assert!((thresholds.slew_lower_rise - 0.1).abs() < 1e-12);
    assert!((thresholds.slew_upper_rise - 0.9).abs() < 1e-12);
    assert!((thresholds.slew_lower_fall - 0.2).abs() < 1e-12);
    assert!((thresholds.slew_upper_fall - 0.8).abs() < 1e-12);
    assert!((thresholds.slew_derate - 0.5).abs() < 1e-12);
    assert_eq!(header.operating_conditions.tree_type.as_deref(), Some("balanced_tree"));
    assert_eq!(header.voltage_map, vec![("PWR".to_string(), 1.5), ("GND".to_string(), 0.0)]);
}

#[test]
fn lacking_header_names_what_is_missing() {
    println!("header: a header without nom_voltage, derate, voltage map and driver waveform fails");
    let error = Header::read(&case("header_lacking.lib")).unwrap_err();
    println!("  {}", error);
    for missing in ["nom_voltage", "slew_derate_from_library", "voltage_map", "normalized_driver_waveform"] {
        assert!(error.contains(missing), "{} not named in {}", missing, error);
    }
}

#[test]
fn garbled_units_fail() {
    println!("header: a time unit of furlongs and a capacitance in nF fail");
    let text = std::fs::read_to_string(case("small.lib")).unwrap();
    let time = uxar::liberty::parser::parse(&text.replace("\"1ns\"", "\"1furlong\"")).unwrap();
    let error = Header::from_library(&time).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("time_unit"));
    let capacitance = uxar::liberty::parser::parse(&text.replace("(1, \"pf\")", "(1, \"nf\")")).unwrap();
    let error = Header::from_library(&capacitance).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("capacitive_load_unit"));
}

#[test]
fn thresholds_just_past_their_limits_fail() {
    println!("header: equal lower and upper slew thresholds, and 100.5%, fail; 100% reads");
    let text = std::fs::read_to_string(case("small.lib")).unwrap();
    for (from, to, reads) in [
        ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 20;", false),
        ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 100.5;", false),
        ("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 100;", true),
        ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;", false),
    ] {
        let library = uxar::liberty::parser::parse(&text.replace(from, to)).unwrap();
        let result = Header::from_library(&library);
        println!("  {} -> {:?}", to, result.as_ref().err());
        assert_eq!(result.is_ok(), reads, "{}", to);
    }
}

#[test]
fn small_breakpoints_are_scaled_to_seconds_and_farads() {
    println!("header: breakpoints of small_flop CK->Q cell_rise in SI units");
    let library = uxar::liberty::parser::read(&case("small.lib")).unwrap();
    let (slews, loads) = header::breakpoints(&library, "small_flop", "Q", "CK", "rising_edge", "cell_rise").unwrap();
    assert_eq!(slews.len(), 2);
    assert!((slews[1] - 0.1e-9).abs() < 1e-22);
    assert!((loads[2] - 0.1e-12).abs() < 1e-25);
    println!("header: a one-variable constraint table has no index_2");
    let (slews, loads) = header::breakpoints(&library, "small_flop", "D", "CK", "setup_rising", "rise_constraint").unwrap();
    assert!((slews[0] - 0.05e-9).abs() < 1e-22);
    assert!(loads.is_empty());
}

#[test]
fn shipped_breakpoints_of_dfrtp() {
    println!("header: breakpoints of the shipped dfrtp_1 CLK->Q cell_rise");
    let (slews, loads) =
        header::breakpoints(shipped(), "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", "rising_edge", "cell_rise").unwrap();
    println!("  {} slews, {} loads", slews.len(), loads.len());
    assert!(slews.len() > 1 && loads.len() > 1);
    assert!(slews.windows(2).all(|pair| pair[0] < pair[1]));
    assert!(slews.iter().all(|slew| (1e-12..1e-8).contains(slew)));
    assert!(loads.iter().all(|load| (1e-16..1e-11).contains(load)));
}

#[test]
fn missing_table_or_arc_fails() {
    println!("header: an absent cell, arc and table each fail");
    let library = shipped();
    for (cell, pin, related, timing_type, table) in [
        ("sky130_fd_sc_hd__nokit_1", "Q", "CLK", "rising_edge", "cell_rise"),
        ("sky130_fd_sc_hd__dfrtp_1", "Q", "D", "rising_edge", "cell_rise"),
        ("sky130_fd_sc_hd__dfrtp_1", "Q", "RESET_B", "clear", "cell_rise"),
    ] {
        let error = header::breakpoints(library, cell, pin, related, timing_type, table).unwrap_err();
        println!("  {}", error);
    }
}
