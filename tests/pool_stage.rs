// Pool behaviour over a whole characterise stage

#[path = "common/simulation.rs"]
mod common;

use common::*;
use std::fs;
use std::path::PathBuf;
use uxar::characterise::job::Job;
use uxar::characterise::pool::{self, Pool, Workers};

fn uxar() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_uxar"))
}

/// Six cells on two workers, taken in groups no larger than the pool and each
/// group's load columns sent as one batch, as the characterise stage does.
#[test]
fn six_cells_on_two_workers_load_each_deck_about_once() {
    let folder = scratch("pool_six_cells");

    // Write six RC decks that stand in for six cells
    let rc = fs::read_to_string(case("rc.spice")).unwrap();
    let decks: Vec<PathBuf> = (0..6)
        .map(|index| {
            let path = folder.join(format!("cell{}.spice", index));
            fs::write(&path, &rc).unwrap();
            path
        })
        .collect();

    // Share two workers by planned jobs within each group of two cells
    let workers = Workers::start(Pool { program: uxar(), workers: 2, folder: folder.clone(), job_timeout: pool::JOB_TIMEOUT }).unwrap();
    let mut loads = 0;
    for range in uxar::characterise::groups(decks.len(), workers.count()) {
        let group = &decks[range];
        let planned: Vec<(PathBuf, usize)> = group.iter().map(|deck| (deck.clone(), 7 * 7 * 2)).collect();
        workers.assign(&planned);

        // Send seven columns of 14 jobs per cell, one batch per column
        for column in 0..7 {
            let jobs: Vec<Job> = group
                .iter()
                .flat_map(|deck| (0..14).map(move |index| (deck.clone(), index)))
                .enumerate()
                .map(|(id, (deck, _))| rc_job(id as u64, &deck))
                .collect();
            let (results, summary) = workers.run(jobs, &format!("column {}", column + 1)).unwrap();
            assert_eq!(summary.failed, 0);
            let column_loads = results.iter().filter(|result| result.loaded).count();
            println!("pool: column {} took {} deck loads", column + 1, column_loads);
            loads += column_loads;
        }
    }
    println!("pool: {} deck loads for six cells on two workers", loads);

    // Six loads are the least; allow one move per worker per cell as slack
    assert!(loads <= 12, "{} deck loads for 6 cells on 2 workers; at 6.8 s a load that is {:.0} s", loads, loads as f64 * 6.8);
}

/// A batch smaller than the pool, such as the reruns of one load column, must
/// go to the worker that holds its deck rather than load it on another.
#[test]
fn a_single_rerun_goes_to_the_worker_that_holds_its_deck() {
    let folder = scratch("pool_rerun");
    let rc = fs::read_to_string(case("rc.spice")).unwrap();
    let decks: Vec<PathBuf> = ["first", "second"]
        .iter()
        .map(|name| {
            let path = folder.join(format!("{}.spice", name));
            fs::write(&path, &rc).unwrap();
            path
        })
        .collect();
    let workers = Workers::start(Pool { program: uxar(), workers: 2, folder: folder.clone(), job_timeout: pool::JOB_TIMEOUT }).unwrap();
    workers.assign(&[(decks[0].clone(), 40), (decks[1].clone(), 40)]);

    // Load both decks with a full column
    let column: Vec<Job> = (0..80).map(|id| rc_job(id, &decks[(id % 2) as usize])).collect();
    let (results, _) = workers.run(column, "column").unwrap();
    let loads = results.iter().filter(|result| result.loaded).count();
    println!("pool: the column took {} loads", loads);
    assert_eq!(loads, 2);

    // Rerun one point of the second deck, then the next column
    let (rerun, _) = workers.run(vec![rc_job(100, &decks[1])], "rerun").unwrap();
    println!("pool: the rerun ran on worker {} and loaded: {}", rerun[0].worker, rerun[0].loaded);
    let next: Vec<Job> = (0..80).map(|id| rc_job(200 + id, &decks[(id % 2) as usize])).collect();
    let (results, _) = workers.run(next, "next column").unwrap();
    let reloads = results.iter().filter(|result| result.loaded).count() + usize::from(rerun[0].loaded);
    println!("pool: one rerun cost {} deck loads", reloads);
    assert_eq!(reloads, 0, "one rerun job cost {} deck loads (6.8 s each on the kit models)", reloads);
}
