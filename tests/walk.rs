// Walked-in runs on the extracted cells

use std::time::Duration;
use uxar::cell::{Cell, Edge, Step, Walk};
use uxar::characterise::job::Job;
use uxar::characterise::plan::{settle_time, Bench};
use uxar::characterise::{benches, cell_path, netlist_path};
use uxar::checks::walk::{difference_pct, plain_deck_path, BOUND_PCT};
use uxar::measure::{self, MeasureError};
use uxar::ngspice::Session;

const TIMEOUT: Duration = Duration::from_secs(120);
const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";

fn latch() -> Cell {
    let path = cell_path(LATCH);
    assert!(path.exists(), "{} is missing: run make netlists discover first", path.display());
    Cell::load(&path).unwrap()
}

fn run(session: &mut Session, bench: &Bench, job: &Job) -> Result<Vec<f64>, MeasureError> {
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
    measure::evaluate(&job.measures, &waves, &job.thresholds)
}

fn plain<'a>(bench: &Bench<'a>, corner: &uxar::kit::Corner) -> Bench<'a> {
    let harness = bench.harness.plain();
    let deck = plain_deck_path(corner.name, &bench.cell.name);
    harness.write(corner, &netlist_path(&bench.cell.name), &deck).unwrap();
    Bench { cell: bench.cell, harness, deck, thresholds: bench.thresholds }
}

/// GATE to Q rise at 650.7 ps and 0.5 fF, the point where sign-off found the
/// library 1.3% fast.
const SLEW: f64 = 650.743e-12;
const LOAD: f64 = 0.5e-15;

#[test]
#[ignore = "needs the discovered and extracted cells; run by make checks"]
fn the_forced_start_without_a_walk_is_fast_against_the_walked_in_run() {
    let cells = vec![latch()];
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let harness = benches(&cells, corner, thresholds).unwrap().remove(0);
    let walked = plain(&harness, corner);
    let arc = cells[0].arcs.iter().find(|arc| arc.related_pin == "GATE").unwrap();
    let case = arc.cases.iter().find(|case| case.output_edge == Edge::Rise).unwrap();
    let settle = settle_time(None, LOAD);
    let mut session = Session::start().unwrap();

    // Walked in, on the harness and on the plain deck
    let with_walk = run(&mut session, &harness, &harness.delay_job(0, arc, case, SLEW, LOAD, settle).unwrap()).unwrap();
    let reference = run(&mut session, &walked, &walked.delay_job(1, arc, case, SLEW, LOAD, settle).unwrap()).unwrap();

    // Forced into the state with no walk, as the harness did before
    let mut forced = case.clone();
    forced.walk = Some(Walk { start: case.inputs.clone(), loop_nets: case.loop_nets.clone(), steps: Vec::new() });
    let without_walk = run(&mut session, &harness, &harness.delay_job(2, arc, &forced, SLEW, LOAD, settle).unwrap()).unwrap();

    let delay = |values: &[f64]| values[0] * 1e12;
    println!(
        "walk: GATE->Q rise at 650.7 ps, 0.5 fF: harness {:.2} ps, plain walked-in {:.2} ps, forced without a walk {:.2} ps",
        delay(&with_walk),
        delay(&reference),
        delay(&without_walk)
    );
    assert!(difference_pct(with_walk[0], reference[0]).abs() <= BOUND_PCT);
    assert!(difference_pct(with_walk[1], reference[1]).abs() <= BOUND_PCT);
    let forced_pct = difference_pct(without_walk[0], reference[0]);
    println!("walk: the forced start is {:+.2}% against the walked-in run", forced_pct);
    assert!(forced_pct < -BOUND_PCT, "the forced start must read fast by more than the bound");
}

#[test]
#[ignore = "needs the discovered and extracted cells; run by make checks"]
fn a_walk_that_does_not_reach_its_state_fails_by_name() {
    let cells = vec![latch()];
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let harness = benches(&cells, corner, thresholds).unwrap().remove(0);
    let walked = plain(&harness, corner);
    let arc = cells[0].arcs.iter().find(|arc| arc.related_pin == "GATE").unwrap();
    let case = arc.cases.iter().find(|case| case.output_edge == Edge::Rise).unwrap();
    let mut session = Session::start().unwrap();

    // Close the latch on D=1 and never bring Q down: the case wants Q=0 stored
    let mut broken = case.clone();
    let walk = broken.walk.as_mut().unwrap();
    walk.start.insert("D".into(), 1);
    walk.start.insert("GATE".into(), 1);
    walk.steps = vec![Step { pin: "GATE".into(), level: 0, moves_output: false }];
    for (name, bench) in [("plain", &walked), ("harness", &harness)] {
        let job = bench.delay_job(0, arc, &broken, SLEW, LOAD, settle_time(None, LOAD)).unwrap();
        let error = run(&mut session, bench, &job).unwrap_err();
        println!("walk: {} deck: {}", name, error);
        assert!(matches!(error, MeasureError::Missed(_)));
        assert!(error.to_string().contains("v(xdut.a_560_47)"), "the state check names the storage net: {}", error);
    }
}
