// Probes of the harness on the extracted cells

#[path = "common/simulation.rs"]
mod common;

use std::time::Duration;
use uxar::cell::{Case, Cell, Edge};
use uxar::characterise::plan::{is_delay_arc, Bench, CAPACITANCE_SLEW};
use uxar::characterise::{benches, cell_path};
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

/// The first delay case whose state leaves the output still while `pin` makes
/// a 100 ps round trip, as the characterise stage picks it.
fn quiet_case<'a>(session: &mut Session, bench: &'a Bench, pin: &str) -> &'a Case {
    find_quiet_case(session, bench, pin).unwrap_or_else(|| panic!("{}: no quiet state for {}", bench.cell.name, pin))
}

fn find_quiet_case<'a>(session: &mut Session, bench: &'a Bench, pin: &str) -> Option<&'a Case> {
    let output = &bench.harness.outputs[0];
    for arc in bench.cell.arcs.iter().filter(|arc| is_delay_arc(arc)) {
        for case in &arc.cases {
            let job = bench.capacitance_job(0, pin, case, case.inputs[pin], output, case.output_edge.start_level()).unwrap();
            if session.deck() != Some(bench.deck.as_path()) {
                session.load(&bench.deck).unwrap();
            }
            for command in &job.commands {
                session.command(command).unwrap();
            }
            session.transient(job.step, job.stop, job.max_points, TIMEOUT).unwrap();
            let names = uxar::characterise::worker::vector_names(&job.measures);
            let waves = session.waveforms(&names).unwrap();
            session.clear().unwrap();
            if measure::evaluate(&job.measures, &waves, &job.thresholds).is_ok() {
                return Some(case);
            }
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
#[ignore = "fault: pin capacitance over the ramp only leaves out the charge drawn after the ramp"]
fn capacitance_counts_the_charge_that_follows_the_ramp() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let benches = benches(&cells, corner).unwrap();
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
                        "review: {} {} slew {:.0} ps {} edge: {:.3} fF over the ramp, {:.3} fF with 3 ns after it ({:.1}% short)",
                        bench.cell.name, pin, slew * 1e12, name, ramp * 1e15, whole * 1e15, short
                    );
                    if short.abs() > worst.0 {
                        worst = (short.abs(), format!("{} {} slew {:.0} ps {} edge", bench.cell.name, pin, slew * 1e12, name));
                    }
                }
            }
        }
    }
    println!("review: worst {:.1}% on {}", worst.0, worst.1);
    assert!(worst.0 < 5.0, "charge over the ramp misses {:.1}% of the pin charge on {}", worst.0, worst.1);
}

/// Every storage net must hold its case level once the switches have opened,
/// and the cell must be still by the time the measured edge starts.
#[test]
#[ignore = "probe that passes, about 1 min"]
fn storage_levels_hold_after_the_release() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let benches = benches(&cells, corner).unwrap();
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
                    "review: {} {}->{} case {}: Q {:.3} V at {:.1} ns, storage drift after it {:.2} mV",
                    bench.cell.name, arc.related_pin, arc.pin, index, q, EDGE_START * 1e9, drift * 1e3
                );
                assert!((q - case.output_edge.start_level() as f64 * vdd).abs() < 0.05 * vdd);
            }
        }
    }
}

/// The delay of a fast edge must not depend on how long after the release it starts.
#[test]
#[ignore = "probe that passes, about 1 min"]
fn delay_does_not_depend_on_the_edge_start() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let benches = benches(&cells, corner).unwrap();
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
                    "review: {} {}->{} case {}: {:.2} ps from {:.1} ns, {:.2} ps from 3 ns",
                    bench.cell.name, arc.related_pin, arc.pin, index, delays[0] * 1e12, EDGE_START * 1e9, delays[1] * 1e12
                );
                assert!((delays[0] - delays[1]).abs() < 0.2e-12 + 0.002 * delays[1]);
            }
        }
    }
}

/// Bilinear error at the middle of every interval of every written delay and
/// transition table, against direct runs, beside the three points that the
/// unseen check runs.
#[test]
#[ignore = "probe: runs every interval, about 75 s; passes on the current tables"]
fn every_interval_of_the_written_tables_meets_the_unseen_bound() {
    use uxar::characterise::plan::{stop_time, Point};
    use uxar::characterise::pool::{Pool, Workers, JOB_TIMEOUT};
    use uxar::characterise::{run_points, Stage};
    use uxar::checks::interpolate::bilinear;
    use uxar::checks::unseen::{library_path, unseen_points, PointError};

    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let benches = benches(&cells, corner).unwrap();
    let library = library_path(corner.name);
    assert!(library.exists(), "{} is missing: run uxar liberty first", library.display());
    let written = uxar::checks::written_tables(&library).unwrap();

    // Run on two workers of the real binary
    let folder = common::scratch("review_unseen_grid");
    let mut stage = Stage::default();
    let pool = Pool { program: env!("CARGO_BIN_EXE_uxar").into(), workers: 2, folder, job_timeout: JOB_TIMEOUT };
    stage.pool = Some(Workers::start(pool).unwrap());

    let mut misses = Vec::new();
    let mut probed_misses = 0;
    for (bench_index, bench) in benches.iter().enumerate() {
        for arc_tables in written.iter().filter(|arc| arc.cell == bench.cell.name) {
            let arc_index = bench
                .cell
                .arcs
                .iter()
                .position(|arc| arc.related_pin == arc_tables.related_pin && arc.pin == arc_tables.pin && arc.timing_type == arc_tables.timing_type)
                .unwrap();
            let arc = &bench.cell.arcs[arc_index];
            for (edge, delay_name, transition_name) in [(Edge::Rise, "cell_rise", "rise_transition"), (Edge::Fall, "cell_fall", "fall_transition")] {
                let Some((_, delay)) = arc_tables.tables.iter().find(|(name, _)| name == delay_name) else { continue };
                let (_, transition) = arc_tables.tables.iter().find(|(name, _)| name == transition_name).unwrap();
                let probed = unseen_points(&delay.index_1, &delay.index_2);

                // Plan every case at the middle of every interval
                let mut points = Vec::new();
                let mut keys = Vec::new();
                for i in 0..delay.index_1.len() - 1 {
                    for j in 0..delay.index_2.len() - 1 {
                        let slew = 0.5 * (delay.index_1[i] + delay.index_1[i + 1]);
                        let load = 0.5 * (delay.index_2[j] + delay.index_2[j + 1]);
                        let expected_delay = bilinear(&delay.index_1, &delay.index_2, &delay.values, slew, load).unwrap();
                        let expected_transition = bilinear(&transition.index_1, &transition.index_2, &transition.values, slew, load).unwrap();
                        for (case_index, case) in arc.cases.iter().enumerate().filter(|(_, case)| case.output_edge == edge) {
                            let length = bench.thresholds.ramp_length(slew, case.related_edge);
                            let stop = stop_time(length, Some((expected_delay, expected_transition, load)), load);
                            points.push((0, Point { arc: arc_index, case: case_index, slew, load, stop, tries: 0 }));
                            keys.push((i, j, slew, load, expected_delay, expected_transition));
                        }
                    }
                }
                let label = format!("{} {}->{} {}", bench.cell.name, arc.related_pin, arc.pin, delay_name);
                let outcomes = run_points(std::slice::from_ref(bench), points, &label, &mut stage).unwrap();

                // Slowest case at each interval, as the tables hold it
                let mut slowest: std::collections::BTreeMap<(usize, usize), (f64, f64, f64, f64, f64, f64)> = Default::default();
                for ((i, j, slew, load, expected_delay, expected_transition), outcome) in keys.into_iter().zip(outcomes) {
                    let (delay, transition, _, _) = outcome.unwrap();
                    let entry = slowest.entry((i, j)).or_insert((f64::MIN, f64::MIN, slew, load, expected_delay, expected_transition));
                    entry.0 = entry.0.max(delay);
                    entry.1 = entry.1.max(transition);
                }
                for ((i, j), (delay, transition, slew, load, expected_delay, expected_transition)) in slowest {
                    let is_probed = probed.iter().any(|&(x, y)| x == slew && y == load);
                    for (name, direct, expected) in [(delay_name, delay, expected_delay), (transition_name, transition, expected_transition)] {
                        let error = PointError::new(expected, direct);
                        if !error.passes() {
                            let line = format!(
                                "{} {}->{} {} interval ({}, {}) at {:.4} ns, {:.5} pF: table {:.1} ps, direct {:.1} ps, {:.2}% ({:.2} ps){}",
                                bench.cell.name, arc.related_pin, arc.pin, name, i, j, slew * 1e9, load * 1e12,
                                expected * 1e12, direct * 1e12, error.pct, error.ps,
                                if is_probed { ", a point the check runs" } else { "" }
                            );
                            println!("review: {}", line);
                            if is_probed {
                                probed_misses += 1;
                            }
                            misses.push(line);
                        }
                    }
                }
                let _ = bench_index;
            }
        }
    }
    println!("review: {} interval misses, {} of them at points the unseen check runs", misses.len(), probed_misses);
    assert!(misses.is_empty(), "{} intervals miss 5% or 2 ps:\n{}", misses.len(), misses.join("\n"));
}

/// Whole-swing pin charge from every delay case state, quiet or not.
#[test]
#[ignore = "probe: prints the pin charge of every side state"]
fn pin_charge_in_every_side_state() {
    let cells = cells();
    let corner = uxar::kit::corner("tt").unwrap();
    let benches = benches(&cells, corner).unwrap();
    let mut session = Session::start().unwrap();
    for bench in &benches {
        for pin in &bench.harness.inputs {
            for arc in bench.cell.arcs.iter().filter(|arc| is_delay_arc(arc)) {
                for (index, case) in arc.cases.iter().enumerate() {
                    let edges = capacitance(&mut session, bench, pin, case, CAPACITANCE_SLEW, 3e-9);
                    println!(
                        "review: {} {} from {}->{} case {} {:?}: ramp {:.3}/{:.3} fF, whole {:.3}/{:.3} fF",
                        bench.cell.name, pin, arc.related_pin, arc.pin, index, case.inputs,
                        edges[0].0 * 1e15, edges[1].0 * 1e15, edges[0].1 * 1e15, edges[1].1 * 1e15
                    );
                }
            }
        }
    }
}

/// Every input of a clock gate must have a state that leaves GCLK still, as the
/// capacitance stage needs one. Its candidates are only the delay cases, and
/// in every CLK->GCLK case CLK moves GCLK by definition.
#[test]
#[ignore = "fault: the clock gates' CLK has no quiet state among the delay cases, so characterise stops"]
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
    let benches = benches(&cells, corner).unwrap();
    let mut session = Session::start().unwrap();
    let mut missing = Vec::new();
    for bench in &benches {
        for pin in &bench.harness.inputs {
            let found = find_quiet_case(&mut session, bench, pin);
            println!("review: {} {}: quiet state {:?}", bench.cell.name, pin, found.map(|case| &case.inputs));
            if found.is_none() {
                missing.push(format!("{} {}", bench.cell.name, pin));
            }
        }
    }
    assert!(missing.is_empty(), "no quiet capacitance state for {:?}", missing);
}
