// Pool behaviour over a whole characterise stage

use crate::common::*;
use std::fs;
use std::path::{Path, PathBuf};
use uxar::characterise::{self, Counts};
use uxar::pool::job::Job;
use uxar::pool::job::Kind;
use uxar::pool::limits::{self, Limits, Runs};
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
            columns: 7,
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
/// workers held to the plan: confirmation, capacitance, and each load column
/// over every cell, each column followed by a rerun batch of one point on the
/// first and last deck.
fn six_cells_stay_within_the_load_bound(workers: usize) {
    let folder = scratch(&format!("pool_bound_{}", workers));
    let counts = six_cells();
    let plan = characterise::limits(&counts, workers);
    println!(
        "pool: {} workers plan {} runs, {} loads expected and {} at most, {} reruns",
        workers,
        plan.transients(),
        plan.loads,
        plan.load_limit(),
        plan.reruns
    );
    let mut stage = stand_in_stage(workers, &folder);
    stage.hold(&plan);
    let deck = |cell: &Counts| folder.join(format!("{}.sp", cell.cell));

    // Confirm, then pin capacitance
    let mut next = 0;
    let confirmations: Vec<(PathBuf, usize)> = counts.iter().map(|cell| (deck(cell), cell.confirmations)).collect();
    simulate(batch(&confirmations, &mut next), "confirm", &mut stage).unwrap();
    let capacitance: Vec<(PathBuf, usize)> = counts.iter().map(|cell| (deck(cell), cell.capacitance)).collect();
    simulate(batch(&capacitance, &mut next), "capacitance", &mut stage).unwrap();

    // Send each load column, then its reruns
    for column in 0..7 {
        let points: Vec<(PathBuf, usize)> = counts.iter().map(|cell| (deck(cell), cell.delay / 7)).collect();
        simulate(batch(&points, &mut next), &format!("column {}", column + 1), &mut stage).unwrap();
        let reruns = vec![(deck(&counts[0]), 1), (deck(&counts[counts.len() - 1]), 1)];
        let jobs = batch(&reruns, &mut next);
        stage.allow_reruns(jobs.len(), "reruns").unwrap();
        simulate(jobs, &format!("column {} reruns", column + 1), &mut stage).unwrap();
        println!("pool: {} workers have taken {} loads by the end of column {}", workers, stage.loads, column + 1);
    }

    println!("pool: {} workers took {} loads against {} expected and a limit of {}, {} runs", workers, stage.loads, plan.loads, plan.load_limit(), stage.transients);
    assert_eq!(stage.failed, 0, "the stand-in failed jobs");
    assert_eq!(stage.transients, plan.transients() + stage.reruns);
    assert!(stage.loads >= counts.len(), "{} loads is too few for a stand-in that reports them", stage.loads);
    assert!(stage.loads <= plan.load_limit(), "{} loads against a bound of {}", stage.loads, plan.load_limit());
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
    stage.hold(&Limits { stage: "characterise", runs: Runs::of(Kind::Delay, 6), expected: Runs::of(Kind::Delay, 6), reruns: 0, loads: 2, load_bound: 2, section_loads: 0 });
    simulate(batch(&decks, &mut 0), "at the limit", &mut stage).unwrap();
    assert_eq!(stage.loads, 2);

    println!("pool: two loads against a limit of one");
    let mut stage = stand_in_stage(1, &folder);
    stage.hold(&Limits { stage: "characterise", runs: Runs::of(Kind::Delay, 6), expected: Runs::of(Kind::Delay, 6), reruns: 0, loads: 1, load_bound: 1, section_loads: 0 });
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
    let plan = limits::batch("unseen check", Runs::of(Kind::Delay, 6), 2, 1, true);
    println!("pool: the check plans {:?}", plan);
    assert_eq!((plan.reruns, plan.loads, plan.load_limit()), (3, 2, 2 + 3 * 2));
    stage.hold(&plan);
    simulate(batch(&decks, &mut 0), "unseen", &mut stage).unwrap();
    println!("pool: the check took {} loads", stage.loads);
    assert_eq!(stage.loads, 2);
}

#[test]
fn reruns_past_the_allowance_fail_by_count() {
    println!("pool: three reruns pass an allowance of three, a fourth fails");
    let mut stage = Stage::default();
    stage.hold(&Limits { stage: "unseen check", runs: Runs::of(Kind::Delay, 20), expected: Runs::of(Kind::Delay, 20), reruns: 3, loads: 2, load_bound: 2, section_loads: 0 });
    stage.allow_reruns(2, "unseen").unwrap();
    stage.allow_reruns(1, "unseen").unwrap();
    let message = stage.allow_reruns(1, "unseen").unwrap_err();
    println!("pool: {}", message);
    assert!(message.contains("1 more reruns would pass the unseen check stage's allowance of 3 (3 run)"), "{}", message);

    println!("pool: a stage with no plan has no reruns");
    assert!(Stage::default().allow_reruns(1, "reruns").unwrap_err().contains("no rerun allowance"));

    println!("pool: 20 delay points may each be timed again once, apart from the reruns; a 21st fails");
    stage.allow_retimes(19, "unseen").unwrap();
    stage.allow_retimes(1, "unseen").unwrap();
    let message = stage.allow_retimes(1, "unseen").unwrap_err();
    println!("pool: {}", message);
    assert!(message.contains("1 more points timed again at the smaller step would pass the unseen check stage's allowance of 20 (20 run)"), "{}", message);
    assert!(Stage::default().allow_retimes(1, "retimes").is_err());
}

#[test]
fn a_job_the_stand_in_cannot_read_fails() {
    let folder = scratch("pool_stand_in_garbled");
    println!("pool: a job with no deck makes the stand-in leave, so the job fails rather than passing unloaded");
    let mut stage = stand_in_stage(1, &folder);
    stage.hold(&limits::batch("garbled", Runs::of(Kind::Delay, 1), 1, 1, false));
    let mut job = rc_job(0, &folder.join("a.sp"));
    job.deck = PathBuf::new();
    let results = simulate(vec![job], "garbled", &mut stage).unwrap();
    println!("pool: {:?}", results[0].message);
    assert!(!results[0].ok());
    assert_eq!(stage.failed, 1);
    assert_eq!(stage.loads, 0);
}

/// Six cells on two workers, each load column of every cell sent as one
/// batch, as the characterise stage does: each deck is loaded about once a
/// column, and both workers stay busy to the end of each column.
#[test]
fn six_cells_on_two_workers_share_every_column() {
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

    // Send seven columns of 4 to 24 jobs a cell, one batch a column
    let workers = Workers::start(Pool { program: uxar(), workers: 2, folder: folder.clone(), job_timeout: pool::JOB_TIMEOUT }).unwrap();
    let mut loads = 0;
    for column in 0..7 {
        let jobs: Vec<Job> = decks
            .iter()
            .enumerate()
            .flat_map(|(index, deck)| (0..4 * (index + 1)).map(move |_| deck.clone()))
            .enumerate()
            .map(|(id, deck)| rc_job(id as u64, &deck))
            .collect();
        let count = jobs.len();
        let (results, summary) = workers.run(jobs, &format!("column {}", column + 1)).unwrap();
        assert_eq!(summary.failed, 0);
        let column_loads = results.iter().filter(|result| result.loaded).count();
        let on_first = results.iter().filter(|result| result.worker == 0).count();
        println!("pool: column {} took {} deck loads, worker 0 ran {} of {} jobs", column + 1, column_loads, on_first, count);
        assert!(column_loads <= limits::load_bound(6, 2, count), "{} loads past the bound", column_loads);
        assert!(on_first >= count / 4 && on_first <= 3 * count / 4, "worker 0 ran {} of {} jobs", on_first, count);
        loads += column_loads;
    }
    println!("pool: {} deck loads for six cells in seven columns on two workers", loads);
    assert!(loads <= 7 * limits::loads(6, 2, 84), "{} deck loads against {} expected", loads, 7 * limits::loads(6, 2, 84));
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

    // Load each deck on a worker of its own with one job each
    let (results, _) = workers.run(vec![rc_job(0, &decks[0]), rc_job(1, &decks[1])], "one each").unwrap();
    let loads = results.iter().filter(|result| result.loaded).count();
    println!("pool: one job on each deck took {} loads on workers {} and {}", loads, results[0].worker, results[1].worker);
    assert_eq!(loads, 2);
    assert_ne!(results[0].worker, results[1].worker);

    // Rerun one point of the second deck: its holder serves it
    let (rerun, _) = workers.run(vec![rc_job(100, &decks[1])], "rerun").unwrap();
    println!("pool: the rerun ran on worker {} and loaded: {}", rerun[0].worker, rerun[0].loaded);
    assert_eq!(rerun[0].worker, results[1].worker);
    assert!(!rerun[0].loaded, "one rerun job cost a deck load");

    // A full column then stays within the bound of its batch
    let column: Vec<Job> = (0..80).map(|id| rc_job(200 + id, &decks[(id % 2) as usize])).collect();
    let (results, _) = workers.run(column, "column").unwrap();
    let loads = results.iter().filter(|result| result.loaded).count();
    println!("pool: the column took {} loads", loads);
    assert!(loads <= limits::load_bound(2, 2, 80));
}

/// Two reruns on two decks, on three workers of which one holds each deck and
/// one holds none: the batch must take the two holders, or a worker reloads.
#[test]
fn a_small_batch_takes_a_holder_of_each_deck() {
    let folder = scratch("pool_small_batch");
    let decks = [folder.join("a.sp"), folder.join("b.sp")];
    let mut stage = stand_in_stage(3, &folder);
    stage.hold(&limits::batch("small batch", Runs::of(Kind::Delay, 62), 2, 3, false));

    println!("pool: two jobs on a.sp and one on b.sp load a.sp on one worker and b.sp on another, and the third waits");
    simulate(batch(&[(decks[0].clone(), 2), (decks[1].clone(), 1)], &mut 0), "column", &mut stage).unwrap();
    let after_column = stage.loads;
    assert_eq!(after_column, 2);

    println!("pool: one job on each deck loads nothing");
    simulate(batch(&[(decks[0].clone(), 1), (decks[1].clone(), 1)], &mut 100), "reruns", &mut stage).unwrap();
    println!("pool: {} loads in all", stage.loads);
    assert_eq!(stage.loads, after_column);
}

/// A deck whose every load fails, on workers that forget it when they start
/// afresh: its first failed load refuses the deck's other jobs in the batch,
/// so the loads stay within the bound and every job of the deck fails by the
/// load's message.
#[test]
fn a_deck_that_fails_to_load_is_loaded_once_a_worker() {
    let folder = scratch("pool_failed_load");
    let mut stage = stand_in_stage(2, &folder);
    let decks = [(folder.join("bad.sp"), 8), (folder.join("good.sp"), 4)];
    let plan = limits::batch("failed load", Runs::of(Kind::Delay, 12), 2, 2, false);
    stage.hold(&plan);

    println!("pool: 8 jobs on a deck that never loads and 4 on one that does, on 2 workers");
    let jobs = batch(&decks, &mut 0);
    let results = simulate(jobs, "failed load", &mut stage).unwrap();
    let failed: Vec<&str> = results[..8].iter().map(|result| result.message.as_deref().unwrap_or("")).collect();
    println!("pool: {} loads against a bound of {}; the bad deck's jobs say {:?}", stage.loads, plan.load_limit(), failed[7]);
    assert!(results[..8].iter().all(|result| !result.ok() && result.load_failed));
    assert!(failed.iter().all(|message| message.contains("the deck stopped ngspice")), "{:?}", failed);
    assert!(results[8..].iter().all(|result| result.ok()));
    assert!(stage.loads <= plan.load_limit(), "{} loads against {}", stage.loads, plan.load_limit());
    let tries = results[..8].iter().filter(|result| result.loaded).count();
    assert!((1..=2).contains(&tries), "the bad deck was loaded {} times", tries);
}
