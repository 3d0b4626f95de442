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
