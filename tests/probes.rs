// Probes of the harness on the extracted cells

#[path = "common/simulation.rs"]
mod common;

use std::time::Duration;
use uxar::cell::{Case, Cell, Edge};
use uxar::characterise::bench::{is_delay_arc, Bench, CAPACITANCE_SLEW};
use uxar::characterise::{benches, quiet_candidates};
use uxar::paths::cell_path;
use uxar::harness::{Stimulus, EDGE_START};
use uxar::measure::{self, integral, Measure, Waveforms};
use uxar::ngspice::Session;

const TIMEOUT: Duration = Duration::from_secs(120);
const CELLS: [&str; 2] = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"];

/// Discovered cells of the flow; the flow must have run in this worktree.
fn cells() -> Vec<Cell> {
    let names: Vec<String> = match std::env::var("UXAR_REVIEW_CELLS") {
        Ok(text) => text.split_whitespace().map(str::to_string).collect(),
        Err(_) => CELLS.iter().map(|name| name.to_string()).collect(),
    };
    names
        .iter()
        .map(|name| {
            let path = cell_path(name);
            assert!(path.exists(), "{} is missing: run make netlists discover first", path.display());
            Cell::load(&path).unwrap()
        })
        .collect()
}

fn simulate(session: &mut Session, bench: &Bench, stimulus: &Stimulus, step: f64, stop: f64, names: &[String]) -> Waveforms {
    if session.deck() != Some(bench.deck.as_path()) {
        session.load(&bench.deck).unwrap();
    }
    for command in bench.harness.commands(stimulus).unwrap() {
        session.command(&command).unwrap();
    }
    session.transient(step, stop, 2_000_000, TIMEOUT).unwrap();
    let waves = session.waveforms(names).unwrap();
    session.clear().unwrap();
    waves
}

fn held(bench: &Bench, case: &Case) -> Stimulus {
    let mut stimulus = Stimulus::default();
    for (pin, level) in &case.inputs {
        stimulus.hold(pin, *level, bench.thresholds.vdd);
    }
    stimulus.storage = case.loop_nets.clone();
    stimulus
}

/// The first candidate state that leaves the output still while `pin` makes
/// a 100 ps round trip, as the characterise stage picks it.
fn quiet_case<'a>(session: &mut Session, bench: &'a Bench, pin: &str) -> &'a Case {
    find_quiet_case(session, bench, pin).unwrap_or_else(|| panic!("{}: no quiet state for {}", bench.cell.name, pin))
}

fn find_quiet_case<'a>(session: &mut Session, bench: &'a Bench, pin: &str) -> Option<&'a Case> {
    let output = &bench.harness.outputs[0];
    for case in quiet_candidates(bench.cell) {
        let job = bench.capacitance_job(0, pin, case, case.inputs[pin], output, case.output_edge.start_level()).unwrap();
        if common::run_job(session, &job).is_ok() {
            return Some(case);
        }
    }
    None
}

/// Rise and fall capacitance of `pin` from `case`, as charge over the ramp and
/// as charge over the ramp and the `after` seconds that follow it.
fn capacitance(session: &mut Session, bench: &Bench, pin: &str, case: &Case, slew: f64, after: f64) -> [(f64, f64); 2] {
    let vdd = bench.thresholds.vdd;
    let length = bench.thresholds.ramp_length(slew, Edge::Rise);
    let back = EDGE_START + length + after;
    let mut stimulus = held(bench, case);
    stimulus.round_trip(pin, case.inputs[pin], EDGE_START, back, length, vdd);
    let current = format!("i(v{})", pin.to_lowercase());
    let stop = back + length + after;
    let waves = simulate(session, bench, &stimulus, (length / 100.0).clamp(1e-12, 5e-12), stop, std::slice::from_ref(&current));
    let values = waves.get(&current).unwrap();
    let ramp = |start: f64| integral(&waves.time, values, start, start + length).unwrap().abs() / vdd;
    let whole = |start: f64| integral(&waves.time, values, start, start + length + after - 1e-12).unwrap().abs() / vdd;
    [(ramp(EDGE_START), whole(EDGE_START)), (ramp(back), whole(back))]
}

/// The charge window stops at the end of the input ramp; the pin keeps drawing
/// charge through the gate-drain overlap of the stages it drives while they
/// finish switching, and a slow driver waits for that charge too.
#[test]
#[ignore = "fault listed as miss:capacitance_window: the charge after the ramp is not counted"]
fn capacitance_counts_the_charge_that_follows_the_ramp() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let benches = benches(&cells, corner, thresholds, &Default::default()).unwrap();
    let mut session = Session::start().unwrap();
    let mut worst: (f64, String) = (0.0, String::new());
    for bench in &benches {
        for pin in &bench.harness.inputs {
            let case = quiet_case(&mut session, bench, pin);
            for slew in [CAPACITANCE_SLEW, 1.5e-9] {
                let edges = capacitance(&mut session, bench, pin, case, slew, 3e-9);
                for ((ramp, whole), name) in edges.iter().zip(["first", "second"]) {
                    let short = 100.0 * (whole - ramp) / whole;
                    println!(
                        "probe: {} {} slew {:.0} ps {} edge: {:.3} fF over the ramp, {:.3} fF with 3 ns after it ({:.1}% short)",
                        bench.cell.name, pin, slew * 1e12, name, ramp * 1e15, whole * 1e15, short
                    );
                    if short.abs() > worst.0 {
                        worst = (short.abs(), format!("{} {} slew {:.0} ps {} edge", bench.cell.name, pin, slew * 1e12, name));
                    }
                }
            }
        }
    }
    println!("probe: worst {:.1}% on {}", worst.0, worst.1);
    assert!(worst.0 < 5.0, "charge over the ramp misses {:.1}% of the pin charge on {}", worst.0, worst.1);
}

/// Every storage net must hold its case level once the switches have opened,
/// and the cell must be still by the time the measured edge starts.
#[test]
#[ignore = "needs the characterised cells; make checks runs it"]
fn storage_levels_hold_after_the_release() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let benches = benches(&cells, corner, thresholds, &Default::default()).unwrap();
    let mut session = Session::start().unwrap();
    for bench in &benches {
        let vdd = bench.thresholds.vdd;
        for arc in bench.cell.arcs.iter().filter(|arc| is_delay_arc(arc)) {
            for (index, case) in arc.cases.iter().enumerate() {
                let stimulus = held(bench, case);
                let nets: Vec<String> = case
                    .loop_nets
                    .keys()
                    .map(|net| format!("v(xdut.{})", uxar::cell::extracted_net(net).to_lowercase()))
                    .collect();
                let output = format!("v({})", arc.pin.to_lowercase());
                let mut names = nets.clone();
                names.push(output.clone());
                let waves = simulate(&mut session, bench, &stimulus, 1e-12, 3e-9, &names);
                let at = |name: &str, time: f64| {
                    let values = waves.get(name).unwrap();
                    let index = waves.time.partition_point(|&t| t < time).min(values.len() - 1);
                    values[index]
                };
                let mut drift: f64 = 0.0;
                for (net, (kit, level)) in nets.iter().zip(&case.loop_nets) {
                    let (start, end) = (at(net, EDGE_START), at(net, 3e-9));
                    drift = drift.max((start - end).abs());
                    assert!((end - *level as f64 * vdd).abs() < 0.1 * vdd, "{} {} case {}: {} ends at {:.3} V", bench.cell.name, arc.related_pin, index, kit, end);
                }
                let q = at(&output, EDGE_START);
                println!(
                    "probe: {} {}->{} case {}: Q {:.3} V at {:.1} ns, storage drift after it {:.2} mV",
                    bench.cell.name, arc.related_pin, arc.pin, index, q, EDGE_START * 1e9, drift * 1e3
                );
                assert!((q - case.output_edge.start_level() as f64 * vdd).abs() < 0.05 * vdd);
            }
        }
    }
}

/// The delay of a fast edge must not depend on how long after the release it starts.
#[test]
#[ignore = "needs the characterised cells; make checks runs it"]
fn delay_does_not_depend_on_the_edge_start() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let benches = benches(&cells, corner, thresholds, &Default::default()).unwrap();
    let mut session = Session::start().unwrap();
    for bench in &benches {
        let vdd = bench.thresholds.vdd;
        for arc in bench.cell.arcs.iter().filter(|arc| is_delay_arc(arc)) {
            for (index, case) in arc.cases.iter().enumerate() {
                let mut delays = Vec::new();
                for start in [EDGE_START, 3e-9] {
                    let mut stimulus = held(bench, case);
                    let length = bench.thresholds.ramp_length(10e-12, case.related_edge);
                    stimulus.ramp(&arc.related_pin, case.related_edge.start_level(), start, length, vdd);
                    stimulus.loads.insert(arc.pin.clone(), 0.5e-15);
                    let from = format!("v({})", arc.related_pin.to_lowercase());
                    let to = format!("v({})", arc.pin.to_lowercase());
                    let waves = simulate(&mut session, bench, &stimulus, 1e-12, start + 2e-9, &[from.clone(), to.clone()]);
                    let measured = Measure::Delay { from, from_edge: case.related_edge, to, to_edge: case.output_edge, after: start };
                    delays.push(measure::evaluate(&[measured], &waves, &bench.thresholds).unwrap()[0]);
                }
                println!(
                    "probe: {} {}->{} case {}: {:.2} ps from {:.1} ns, {:.2} ps from 3 ns",
                    bench.cell.name, arc.related_pin, arc.pin, index, delays[0] * 1e12, EDGE_START * 1e9, delays[1] * 1e12
                );
                assert!((delays[0] - delays[1]).abs() < 0.2e-12 + 0.002 * delays[1]);
            }
        }
    }
}

/// Every input of a clock gate must have a state that leaves GCLK still, as the
/// capacitance stage needs one. In every CLK->GCLK case CLK moves GCLK, so the
/// quiet state must come from another arc's cases.
#[test]
#[ignore = "needs dlclkp_1 and sdlclkp_4 discovered and extracted; make checks runs it"]
fn clock_gate_inputs_have_a_quiet_capacitance_state() {
    let names = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdlclkp_4"];
    let cells: Vec<Cell> = names
        .iter()
        .map(|name| {
            let path = cell_path(name);
            assert!(path.exists(), "{} is missing: run make netlists discover CELLS='{}'", path.display(), names.join(" "));
            Cell::load(&path).unwrap()
        })
        .collect();
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let benches = benches(&cells, corner, thresholds, &Default::default()).unwrap();
    let mut session = Session::start().unwrap();
    let mut missing = Vec::new();
    for bench in &benches {
        for pin in &bench.harness.inputs {
            let found = find_quiet_case(&mut session, bench, pin);
            println!("probe: {} {}: quiet state {:?}", bench.cell.name, pin, found.map(|case| &case.inputs));
            if found.is_none() {
                missing.push(format!("{} {}", bench.cell.name, pin));
            }
        }
    }
    assert!(missing.is_empty(), "no quiet capacitance state for {:?}", missing);
}
