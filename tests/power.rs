// Internal power of the written library against a hand figure

#[path = "common/simulation.rs"]
mod common;

use std::path::Path;
use uxar::cell::{Cell, Edge};
use uxar::characterise::bench::{Bench, HIDDEN_SETTLE};
use uxar::characterise::results::{CellResults, Window};
use uxar::characterise::{benches, stored_leakage};
use uxar::paths::{cell_path, results_path};
use uxar::checks::state_power;
use uxar::liberty::header::Header;
use uxar::liberty::parser;
use uxar::ngspice::Session;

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

/// Share by which a hidden power entry may differ from the plain instance's supply energy.
const PLAIN_WITHIN: f64 = 0.02;

/// The CLK rise of dfrtp_1 with D equal to Q and RESET_B high, at the middle
/// slew, on a plain instance of the cell with no component sources: the
/// energy drawn from the power rail and the n-well less the leakage over the
/// window, against the written hidden power entry of the group that holds
/// the state. The CLK fall of the same state reads about half as much again,
/// so a swapped edge cannot pass.
#[test]
#[ignore = "needs the library that the flow writes to build/lib"]
fn dfrtp_1_clock_rise_hidden_power_on_a_plain_instance() {
    const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";
    let corner = uxar::kit::corner("tt").unwrap();
    let cells = vec![Cell::load(&cell_path(CELL)).unwrap()];
    let cell = &cells[0];
    let results = CellResults::load(&results_path(corner.name, CELL)).unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();

    println!("power: the dfrtp_1 state with D=Q=0 and RESET_B=1 before a CLK rise");
    let pin_edge = cell.pin_edge("CLK", Edge::Rise).unwrap();
    let position = pin_edge
        .states
        .iter()
        .position(|entry| {
            let state = &cell.states[entry.before];
            state.inputs["D"] == 0 && state.inputs["RESET_B"] == 1 && state.outputs["Q"] == 0
        })
        .expect("a CLK rise from D=Q=0");
    let entry = &pin_edge.states[position];
    assert!(!entry.switches, "the CLK rise from D=Q leaves Q still");

    println!("power: the written entry of the CLK group that holds the state, at the middle slew");
    let library = parser::read(Path::new("build/lib/tt/uxar_tt.lib")).unwrap();
    let written = state_power::read(&library).unwrap().into_iter().find(|each| each.cell == CELL).expect("dfrtp_1 in the library");
    let holding: Vec<&state_power::InputGroup> = written
        .groups
        .iter()
        .filter(|group| group.pin == "CLK" && group.rise.is_some() && state_power::holds(cell, group.when.as_deref(), entry.before).unwrap())
        .collect();
    assert_eq!(holding.len(), 1, "one CLK rise group holds the state");
    let curve = holding[0].rise.as_ref().unwrap();
    let middle = curve.slews.len() / 2;
    let (slew, table) = (curve.slews[middle], curve.energy[middle]);

    println!("power: the same rise on a plain instance at {:.4} ns", slew * 1e9);
    let leakage = stored_leakage(&cells, corner.name).unwrap();
    let rewired = benches(&cells, corner, thresholds, &leakage).unwrap().remove(0);
    let folder = common::scratch("plain_clock_rise");
    let instance = rewired.harness.instance();
    let deck = folder.join("instance.sp");
    instance.write(corner, &uxar::paths::netlist_path(CELL), &deck).unwrap();
    let plain = Bench { cell, harness: instance, deck, thresholds, leakage: rewired.leakage.clone() };
    let job = plain.hidden_job(0, pin_edge, entry, &[slew], HIDDEN_SETTLE).unwrap();
    let start = job
        .measures
        .iter()
        .find_map(|measure| match measure {
            uxar::measure::Measure::Window { start, .. } => Some(*start),
            _ => None,
        })
        .unwrap();
    let mut session = Session::start().unwrap();
    let values = common::run_job(&mut session, &job).unwrap();
    let sources = plain.harness.sources();
    let window = Window { start, end: values[0], charges: values[1..1 + sources.len()].to_vec() };
    let leakage_power = uxar::characterise::power::leakage_of(&results, entry.after).unwrap();
    let supply = window.supply_energy(&sources, corner.vdd) - leakage_power * (window.end - window.start);
    let error = (table - supply) / supply;
    println!("  plain instance {:.3} fJ over {:.2} ns, written {:.3} fJ ({:+.2}%)", supply * 1e15, (window.end - window.start) * 1e9, table * 1e15, 100.0 * error);
    assert!(error.abs() <= PLAIN_WITHIN, "the written CLK rise is {:+.2}% from the plain instance", 100.0 * error);

    println!("power: the written CLK fall of the same state differs by far more than the bound");
    let fall = written
        .groups
        .iter()
        .find(|group| group.pin == "CLK" && group.fall.is_some() && state_power::holds(cell, group.when.as_deref(), entry.before).unwrap())
        .and_then(|group| group.fall.as_ref())
        .expect("a CLK fall group that holds D=Q=0");
    let swapped = (fall.energy[middle] - supply) / supply;
    println!("  CLK fall {:.3} fJ ({:+.1}% from the rise)", fall.energy[middle] * 1e15, 100.0 * swapped);
    assert!(swapped.abs() > 5.0 * PLAIN_WITHIN);
}
