// Walked-in runs on the extracted cells

#[path = "common/simulation.rs"]
mod common;

use common::run_job;
use uxar::cell::{Arc, Case, Cell, Edge, Step, Walk};
use uxar::characterise::bench::{settle_time, Bench};
use uxar::characterise::benches;
use uxar::paths::{cell_path, netlist_path};
use uxar::checks::walk::{difference_pct, BOUND_PCT};
use uxar::paths::walk_deck_path;
use uxar::measure::MeasureError;
use uxar::ngspice::Session;

/// GATE to Q rise at 650.7 ps and 0.5 fF, the point where sign-off found the
/// library 1.3% fast.
const SLEW: f64 = 650.743e-12;
const LOAD: f64 = 0.5e-15;

/// Run `test` on dlxtp_1's harness, its plain deck, and its GATE to Q rise case.
fn on_latch(test: impl FnOnce(&mut Session, &Bench, &Bench, &Arc, &Case)) {
    let path = cell_path("sky130_fd_sc_hd__dlxtp_1");
    assert!(path.exists(), "{} is missing: run make netlists discover first", path.display());
    let cells = vec![Cell::load(&path).unwrap()];
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let leakage = uxar::characterise::stored_leakage(&cells, corner.name).unwrap();
    let harness = benches(&cells, corner, thresholds, &leakage).unwrap().remove(0);
    let plain = harness.harness.plain();
    let deck = walk_deck_path(corner.name, &cells[0].name);
    plain.write(corner, &netlist_path(&cells[0].name), &deck).unwrap();
    let walked = Bench { cell: &cells[0], harness: plain, deck, thresholds, leakage: Vec::new() };
    let arc = cells[0].arcs.iter().find(|arc| arc.related_pin == "GATE").unwrap();
    let case = arc.cases.iter().find(|case| case.output_edge == Edge::Rise).unwrap();
    let mut session = Session::start().unwrap();
    test(&mut session, &harness, &walked, arc, case);
}

/// Both parts share one session, because ngspice loads each further deck of a
/// process more slowly (12.8 s, then 32 s, then 60 s for dlxtp_1).
#[test]
#[ignore = "needs the discovered and extracted cells; run by make checks"]
fn walks_on_the_latch() {
    on_latch(|session, harness, walked, arc, case| {
        let settle = settle_time(None, LOAD);

        // Walked in, then forced into the state with no walk as the harness did before
        let with_walk = run_job(session, &harness.delay_job(0, arc, case, SLEW, LOAD, settle).unwrap()).unwrap();
        let mut forced = case.clone();
        forced.walk = Some(Walk { start: case.inputs.clone(), loop_nets: case.loop_nets.clone(), steps: Vec::new() });
        let without_walk = run_job(session, &harness.delay_job(1, arc, &forced, SLEW, LOAD, settle).unwrap()).unwrap();

        // Close the latch on D=1 and never bring Q down: the case wants Q=0 stored
        let mut broken = case.clone();
        let walk = broken.walk.as_mut().unwrap();
        walk.start.insert("D".into(), 1);
        walk.start.insert("GATE".into(), 1);
        walk.steps = vec![Step { pin: "GATE".into(), level: 0, moves_output: false }];
        let mut errors = vec![("harness", run_job(session, &harness.delay_job(2, arc, &broken, SLEW, LOAD, settle).unwrap()).unwrap_err())];

        // The same on the plain deck, which the walk alone sets
        let reference = run_job(session, &walked.delay_job(3, arc, case, SLEW, LOAD, settle).unwrap()).unwrap();
        errors.push(("plain", run_job(session, &walked.delay_job(4, arc, &broken, SLEW, LOAD, settle).unwrap()).unwrap_err()));

        println!(
            "walk: GATE->Q rise at 650.7 ps, 0.5 fF: harness {:.2} ps, plain walked-in {:.2} ps, forced without a walk {:.2} ps",
            with_walk[0] * 1e12,
            reference[0] * 1e12,
            without_walk[0] * 1e12
        );
        assert!(difference_pct(with_walk[0], reference[0]).abs() <= BOUND_PCT);
        assert!(difference_pct(with_walk[1], reference[1]).abs() <= BOUND_PCT);
        let forced_pct = difference_pct(without_walk[0], reference[0]);
        println!("walk: the forced start is {:+.2}% against the walked-in run", forced_pct);
        assert!(forced_pct < -BOUND_PCT, "the forced start must read fast by more than the bound");

        for (name, error) in errors {
            println!("walk: a walk that misses its state on the {} deck: {}", name, error);
            assert!(matches!(error, MeasureError::Missed(_)));
            assert!(error.to_string().contains("v(xdut.a_560_47)"), "the state check names the storage net: {}", error);
        }
    });
}

/// dfrtp_1 RESET_B to Q fall in the state CLK=1, D=1 at 1.5 ns and the largest
/// load: its walk ends with the CLK rise that sets Q into that load, the
/// slowest walk at tt. The point runs through the stage's reruns, and the
/// run that gave its figures must open its window on a settled supply.
#[test]
#[ignore = "needs the characterised cells; run by make checks"]
fn the_slowest_walk_opens_its_window_settled_or_reruns() {
    use uxar::characterise::bench::{Point, WINDOW_VALUES};
    use uxar::characterise::results::CellResults;
    use uxar::measure::{evaluate, settled, Measure};
    use uxar::pool::job::Kind;
    use uxar::pool::limits::{batch, Runs};
    use uxar::pool::{Pool, Stage, Workers};

    let name = "sky130_fd_sc_hd__dfrtp_1";
    let path = cell_path(name);
    assert!(path.exists(), "{} is missing: run make library first", path.display());
    let cells = vec![Cell::load(&path).unwrap()];
    let corner = uxar::kit::corner("tt").unwrap();
    let grids = uxar::characterise::grid::Grids::load(corner).unwrap();
    let thresholds = grids.thresholds().unwrap();
    let leakage = uxar::characterise::stored_leakage(&cells, corner.name).unwrap();
    let bench = benches(&cells, corner, thresholds, &leakage).unwrap().remove(0);
    let cell = &cells[0];
    let arc_index = cell.arcs.iter().position(|arc| arc.related_pin == "RESET_B" && arc.timing_type == "clear").expect("no RESET_B to Q clear arc");
    let arc = &cell.arcs[arc_index];
    let case_index = arc.cases.iter().position(|case| case.inputs.get("CLK") == Some(&1) && case.inputs.get("D") == Some(&1)).expect("no case with CLK=1, D=1");
    let case = &arc.cases[case_index];
    let last_move = case.walk.as_ref().and_then(|walk| walk.steps.last()).expect("the case has no walk");
    println!("walk: the case's walk ends with {} to {}, which moves Q: {}", last_move.pin, last_move.level, last_move.moves_output);

    // Take the settle time from the neighbouring load, as characterise does
    let (slews, loads) = grids.axes(cell, arc).unwrap();
    let (slew, load, neighbour) = (slews[slews.len() - 1], loads[loads.len() - 1], loads[loads.len() - 2]);
    let results = CellResults::load(&uxar::paths::results_path(corner.name, name)).unwrap();
    let tables = results.arcs.iter().find(|tables| tables.related_pin == "RESET_B" && tables.timing_type == "clear").expect("no written RESET_B arc");
    let at = |table: &Option<uxar::characterise::results::Table>| table.as_ref().unwrap().values[slews.len() - 1][loads.len() - 2];
    let settle = settle_time(Some((at(&tables.cell_fall), at(&tables.fall_transition), neighbour)), load);
    println!("walk: RESET_B fall at {:.3} ns into {:.4} pF, first settle time {:.2} ns", slew * 1e9, load * 1e12, settle * 1e9);

    // Run the point through the stage's reruns
    let mut stage = Stage::default();
    let pool = Pool { program: std::path::PathBuf::from(env!("CARGO_BIN_EXE_uxar")), ..Pool::from_env().unwrap() };
    stage.pool = Some(Workers::start(pool).unwrap());
    stage.hold(&batch("slowest walk", Runs::of(Kind::Delay, 1), 1, 1, true));
    let point = Point { arc: arc_index, case: case_index, slew, load, settle, tries: 0, transition: None };
    let outcome = uxar::characterise::run_points(std::slice::from_ref(&bench), vec![(0, point)], "slowest walk", &mut stage).unwrap().remove(0);
    let figures = outcome.expect("the slowest walk failed after its reruns");
    println!("walk: delay {:.1} ps after {} reruns, last settle time {:.2} ns", figures.delay * 1e12, figures.reruns, figures.settle * 1e9);

    // Run the job that gave the figures again, at the step it ran at, and read the supply when its ramp starts
    let mut job = bench.delay_job(0, arc, case, slew, load, figures.settle).unwrap();
    job.step = uxar::characterise::bench::delay_step(Some(figures.transition));
    let (start, state_leakage) = job
        .measures
        .iter()
        .find_map(|measure| if let Measure::Window { start, leakage, .. } = measure { Some((*start, *leakage)) } else { None })
        .unwrap();
    let supply: Vec<String> = bench.harness.sources().into_iter().filter(|source| source.is_supply()).map(|source| source.vector).collect();
    let mut session = Session::start().unwrap();
    session.load(&job.deck).unwrap();
    for command in &job.commands {
        session.command(command).unwrap();
    }
    session.transient(job.step, job.stop, job.max_points, std::time::Duration::from_secs(120)).unwrap();
    let mut names = uxar::pool::worker::vector_names(&job.measures);
    names.extend(supply.iter().cloned());
    let waves = session.waveforms(&names).unwrap();
    session.clear().unwrap();
    let current: f64 = supply.iter().map(|name| -uxar::measure::value_at(&waves.time, waves.get(name).unwrap(), start).unwrap()).sum();
    println!(
        "walk: settled start: the supply draws {:.3} nA when the ramp starts at {:.3} ns, against a state leakage of {:.3} pA",
        current * 1e9,
        start * 1e9,
        state_leakage * 1e12
    );
    assert!(settled(current, state_leakage), "the window opened on an unsettled supply");
    let values = evaluate(&job.measures, &waves, &job.thresholds).unwrap();
    assert_eq!(values[0], figures.delay, "the rerun job gives the figures of the point");
    assert!(values[WINDOW_VALUES] > start);

    // Open the same window 1 ns after the walk's last move: it must miss
    let last_edge = job
        .commands
        .iter()
        .filter(|command| command.contains("[pwl]"))
        .flat_map(|command| {
            let list = command.split('[').nth(2).unwrap_or("").trim_end_matches(']');
            list.split_whitespace().step_by(2).filter_map(|time| time.parse::<f64>().ok()).collect::<Vec<f64>>()
        })
        .filter(|time| *time < start)
        .fold(0.0f64, f64::max);
    let mut early = job.measures.clone();
    for measure in &mut early {
        if let Measure::Window { start: opening, .. } = measure {
            *opening = last_edge + 1e-9;
        }
    }
    let error = evaluate(&early, &waves, &job.thresholds).unwrap_err();
    println!("walk: a window opened 1 ns after the last walk move at {:.3} ns: {}", last_edge * 1e9, error);
    assert!(error.to_string().contains("when the ramp starts"), "{}", error);
}
