// Pool behaviour over a whole characterise stage

#[path = "common/simulation.rs"]
mod common;

use common::*;
use std::fs;
use std::path::{Path, PathBuf};
use uxar::characterise::{self, groups, Counts};
use uxar::pool::job::Job;
use uxar::pool::limits::{self, Limits};
use uxar::pool::{self, simulate, Pool, Stage, Workers};

fn uxar() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_uxar"))
}

/// A stage on stand-in workers that answer at once and report each deck load.
fn stand_in_stage(workers: usize, folder: &Path) -> Stage {
    let pool = Pool { program: case("deck_worker.sh"), workers, folder: folder.to_path_buf(), job_timeout: pool::JOB_TIMEOUT };
    Stage { pool: Some(Workers::start(pool).unwrap()), ..Stage::default() }
}

/// Counts of the six cells as `uxar plan --corner tt` gives them, on 7 by 7 grids.
fn six_cells() -> Vec<Counts> {
    let cells = [
        ("sky130_fd_sc_hd__dfrtp_1", 6, 6, 24),
        ("sky130_fd_sc_hd__sdfxtp_1", 8, 8, 96),
        ("sky130_fd_sc_hd__edfxtp_1", 2, 2, 24),
        ("sky130_fd_sc_hd__dlxtp_1", 4, 4, 8),
        ("sky130_fd_sc_hd__dlclkp_1", 3, 3, 10),
        ("sky130_fd_sc_hd__sdlclkp_4", 7, 7, 33),
    ];
    cells
        .iter()
        .map(|&(cell, confirmations, cases, capacitance)| Counts {
            cell: cell.to_string(),
            confirmations,
            delay: 49 * cases,
            capacitance,
            ..Counts::default()
        })
        .collect()
}

fn batch(counts: &[(PathBuf, usize)], next: &mut u64) -> Vec<Job> {
    let mut jobs = Vec::new();
    for (deck, count) in counts {
        for _ in 0..*count {
            jobs.push(rc_job(*next, deck));
            *next += 1;
        }
    }
    jobs
}

/// Run the six cells' counts through the characterise batch order on stand-in
/// workers held to the plan: heaviest first, and for each group confirmation, capacitance, and
/// each load column followed by a rerun batch of one point on its first and last deck.
fn six_cells_stay_within_the_load_bound(workers: usize) {
    let folder = scratch(&format!("pool_bound_{}", workers));
    let cells = six_cells();
    let plan = characterise::limits(&cells, workers);
    let counts: Vec<Counts> = characterise::heaviest_first(&cells).into_iter().map(|index| cells[index].clone()).collect();
    println!(
        "pool: {} workers plan {} transients, {} loads for the batches and {} for {} reruns",
        workers,
        plan.transients,
        plan.loads,
        plan.rerun_loads,
        plan.reruns
    );
    let mut stage = stand_in_stage(workers, &folder);
    stage.hold(&plan);

    let mut next = 0;
    let (mut batch_loads, mut rerun_loads) = (0, 0);
    for range in groups(counts.len(), workers) {
        let group = &counts[range];
        let deck = |cell: &Counts| folder.join(format!("{}.sp", cell.cell));
        let shares: Vec<(PathBuf, usize)> = group.iter().map(|cell| (deck(cell), cell.delay + cell.capacitance)).collect();
        stage.workers().unwrap().assign(&shares);

        // Confirm, then pin capacitance
        let before = stage.loads;
        let confirmations: Vec<(PathBuf, usize)> = group.iter().map(|cell| (deck(cell), cell.confirmations)).collect();
        simulate(batch(&confirmations, &mut next), "confirm", &mut stage).unwrap();
        let capacitance: Vec<(PathBuf, usize)> = group.iter().map(|cell| (deck(cell), cell.capacitance)).collect();
        simulate(batch(&capacitance, &mut next), "capacitance", &mut stage).unwrap();
        batch_loads += stage.loads - before;

        // Send each load column, then its reruns
        for column in 0..7 {
            let before = stage.loads;
            let points: Vec<(PathBuf, usize)> = group.iter().map(|cell| (deck(cell), cell.delay / 7)).collect();
            simulate(batch(&points, &mut next), &format!("column {}", column + 1), &mut stage).unwrap();
            batch_loads += stage.loads - before;

            let before = stage.loads;
            let mut reruns = vec![(deck(&group[0]), 1)];
            if group.len() > 1 {
                reruns.push((deck(&group[group.len() - 1]), 1));
            }
            let jobs = batch(&reruns, &mut next);
            stage.allow_reruns(jobs.len(), "reruns").unwrap();
            simulate(jobs, &format!("column {} reruns", column + 1), &mut stage).unwrap();
            rerun_loads += stage.loads - before;
        }
        println!("pool: {} workers have taken {} loads by the end of group {:?}", workers, stage.loads, group.iter().map(|cell| &cell.cell).collect::<Vec<_>>());
    }

    println!(
        "pool: {} workers took {} loads in the batches against {} planned, {} for {} reruns against {}, {} transients",
        workers, batch_loads, plan.loads, rerun_loads, stage.reruns, plan.rerun_loads, stage.transients
    );
    assert_eq!(stage.failed, 0, "the stand-in failed jobs");
    assert_eq!(stage.transients, plan.transients + stage.reruns);
    assert!(batch_loads >= groups(counts.len(), workers).len(), "{} loads is too few for a stand-in that reports them", batch_loads);
    assert!(batch_loads <= plan.loads, "{} loads in the batches against a bound of {}", batch_loads, plan.loads);
    assert_eq!(rerun_loads, 0, "{} loads for {} reruns on decks that their workers keep", rerun_loads, stage.reruns);
    assert!(stage.loads <= plan.load_limit());
}

#[test]
fn six_cells_on_two_workers_stay_within_the_load_bound() {
    six_cells_stay_within_the_load_bound(2);
}

#[test]
fn six_cells_on_three_workers_stay_within_the_load_bound() {
    six_cells_stay_within_the_load_bound(3);
}

#[test]
fn six_cells_on_four_workers_stay_within_the_load_bound() {
    six_cells_stay_within_the_load_bound(4);
}

#[test]
fn six_cells_on_eight_workers_stay_within_the_load_bound() {
    six_cells_stay_within_the_load_bound(8);
}

/// One worker loads two decks for six jobs, three on each.
#[test]
fn a_batch_past_the_load_limit_fails_and_one_at_it_passes() {
    let folder = scratch("pool_load_limit");
    let decks = [(folder.join("a.sp"), 3), (folder.join("b.sp"), 3)];

    println!("pool: two loads against a limit of two");
    let mut stage = stand_in_stage(1, &folder);
    stage.hold(&Limits { stage: "characterise", transients: 6, reruns: 0, loads: 2, rerun_loads: 0, section_loads: 0 });
    simulate(batch(&decks, &mut 0), "at the limit", &mut stage).unwrap();
    assert_eq!(stage.loads, 2);

    println!("pool: two loads against a limit of one");
    let mut stage = stand_in_stage(1, &folder);
    stage.hold(&Limits { stage: "characterise", transients: 6, reruns: 0, loads: 1, rerun_loads: 0, section_loads: 0 });
    let message = simulate(batch(&decks, &mut 0), "past the limit", &mut stage).unwrap_err();
    println!("pool: {}", message);
    assert!(message.contains("the characterise stage has taken 2 model loads, past its limit of 1"), "{}", message);
}

/// A check on a shared pool: 6 points on 2 decks and 1 worker load each deck
/// once, within the bound of its batch.
#[test]
fn a_check_stays_within_its_batch_bound() {
    let folder = scratch("pool_check_limits");
    let decks = [(folder.join("a.sp"), 3), (folder.join("b.sp"), 3)];
    let mut stage = stand_in_stage(1, &folder);
    let plan = limits::batch("unseen check", 6, 2, 1, true);
    println!("pool: the check plans {:?}", plan);
    assert_eq!((plan.reruns, plan.loads, plan.rerun_loads), (3, 3, 9));
    stage.hold(&plan);
    simulate(batch(&decks, &mut 0), "unseen", &mut stage).unwrap();
    println!("pool: the check took {} loads", stage.loads);
    assert_eq!(stage.loads, 2);
}

#[test]
fn reruns_past_the_allowance_fail_by_count() {
    println!("pool: three reruns pass an allowance of three, a fourth fails");
    let mut stage = Stage::default();
    stage.hold(&Limits { stage: "unseen check", transients: 20, reruns: 3, loads: 2, rerun_loads: 0, section_loads: 0 });
    stage.allow_reruns(2, "unseen").unwrap();
    stage.allow_reruns(1, "unseen").unwrap();
    let message = stage.allow_reruns(1, "unseen").unwrap_err();
    println!("pool: {}", message);
    assert!(message.contains("1 more reruns would pass the unseen check stage's allowance of 3 (3 run)"), "{}", message);

    println!("pool: a stage with no plan has no reruns");
    assert!(Stage::default().allow_reruns(1, "reruns").unwrap_err().contains("no rerun allowance"));
}

#[test]
fn a_job_the_stand_in_cannot_read_fails() {
    let folder = scratch("pool_stand_in_garbled");
    println!("pool: a job with no deck makes the stand-in leave, so the job fails rather than passing unloaded");
    let mut stage = stand_in_stage(1, &folder);
    stage.hold(&limits::batch("garbled", 1, 1, 1, false));
    let mut job = rc_job(0, &folder.join("a.sp"));
    job.deck = PathBuf::new();
    let results = simulate(vec![job], "garbled", &mut stage).unwrap();
    println!("pool: {:?}", results[0].message);
    assert!(!results[0].ok());
    assert_eq!(stage.failed, 1);
    assert_eq!(stage.loads, 0);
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

/// Two reruns on two decks, on three workers of which two hold the first deck:
/// the batch must take the holder of the second deck, or a worker reloads.
#[test]
fn a_small_batch_takes_a_holder_of_each_deck() {
    let folder = scratch("pool_small_batch");
    let decks = [folder.join("a.sp"), folder.join("b.sp")];
    let mut stage = stand_in_stage(3, &folder);
    stage.hold(&limits::batch("small batch", 62, 2, 3, false));
    stage.workers().unwrap().assign(&[(decks[0].clone(), 40), (decks[1].clone(), 20)]);

    println!("pool: a column of 40 and 20 jobs loads each worker's deck once");
    simulate(batch(&[(decks[0].clone(), 40), (decks[1].clone(), 20)], &mut 0), "column", &mut stage).unwrap();
    assert_eq!(stage.loads, 3);

    println!("pool: one job on each deck loads nothing");
    simulate(batch(&[(decks[0].clone(), 1), (decks[1].clone(), 1)], &mut 100), "reruns", &mut stage).unwrap();
    println!("pool: {} loads in all", stage.loads);
    assert_eq!(stage.loads, 3);
}
