// Worker pool tests

use crate::common::*;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Duration;
use uxar::cell::Edge;
use uxar::pool::job::{Failure, Job};
use uxar::pool::{self, Pool};

fn pool(program: &Path, workers: usize, folder: &Path) -> Pool {
    Pool { program: program.to_path_buf(), workers, folder: folder.to_path_buf(), job_timeout: pool::JOB_TIMEOUT }
}

fn uxar() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_uxar"))
}

#[test]
fn fifty_inverter_jobs_share_one_model_load() {
    let folder = scratch("pool_inverter");
    let deck = kit_deck("inverter.spice", &folder);
    let vdd = 1.8;

    // Build 25 stimuli, rises alone and rises with a fall, and run them all twice
    let mut stimuli = Vec::new();
    for step in 0..25 {
        let ramp = 10e-12 + 10e-12 * step as f64;
        let width = (step % 2 == 1).then_some(150e-12);
        stimuli.push((ramp, width));
    }
    let measures = |ramp: f64, width: Option<f64>| {
        let mut measures = vec![
            delay("v(a)", Edge::Rise, "v(y)", Edge::Fall, 0.0),
            slew("v(y)", Edge::Fall, 0.0),
        ];
        if width.is_some() {
            let high = 100e-12 + ramp + 50e-12;
            measures.push(delay("v(a)", Edge::Fall, "v(y)", Edge::Rise, high));
        }
        measures
    };
    let mut jobs: Vec<Job> = Vec::new();
    for pass in 0..2 {
        for (index, (ramp, width)) in stimuli.iter().enumerate() {
            let id = (pass * 100 + index) as u64;
            jobs.push(job(id, &deck, &[pwl(100e-12, *ramp, *width, vdd)], vdd, measures(*ramp, *width)));
        }

        // Put jobs that must fail between the two passes
        if pass == 0 {
            let late_input = pwl(2e-9, 50e-12, None, vdd);
            jobs.push(job(1000, &deck, &[late_input], vdd, measures(50e-12, None)));
            jobs.push(job(1001, &deck, &["alter @vnone[dc] = 1".to_string()], vdd, measures(50e-12, None)));
            let mut limited = job(1002, &deck, &[pwl(100e-12, 50e-12, None, vdd)], vdd, measures(50e-12, None));
            limited.max_points = 100;
            jobs.push(limited);
        }
    }

    println!("pool: {} jobs on one worker", jobs.len());
    let (results, summary) = pool::run_with(&pool(&uxar(), 1, &folder), jobs.clone(), "inverter").unwrap();
    println!("pool: {}", summary);

    println!("pool: results come back in job order");
    let ids: Vec<u64> = results.iter().map(|result| result.id).collect();
    let expected: Vec<u64> = jobs.iter().map(|job| job.id).collect();
    assert_eq!(ids, expected);

    println!("pool: the models were loaded once and the plots stay bounded");
    assert_eq!(results.iter().filter(|result| result.loaded).count(), 1);
    assert!(results[0].loaded);
    assert!(results.iter().all(|result| result.plots_after <= 1));
    assert_eq!(summary.loads, 1);
    assert_eq!(summary.workers, 1);
    assert_eq!(summary.failed, 3);

    println!("pool: a late input is missed, a bad command and a short point limit are errors");
    let by_id = |id: u64| results.iter().find(|result| result.id == id).unwrap();
    let missed = by_id(1000);
    println!("  1000: {:?} {:?}", missed.failure, missed.message);
    assert_eq!(missed.failure, Some(Failure::Missed));
    let command = by_id(1001);
    println!("  1001: {:?} {:?}", command.failure, command.message);
    assert_eq!(command.failure, Some(Failure::Error));
    assert!(command.message.as_deref().unwrap().contains("vnone"));
    let limited = by_id(1002);
    println!("  1002: {:?} {:?}", limited.failure, limited.message);
    assert_eq!(limited.failure, Some(Failure::Error));
    assert!(limited.message.as_deref().unwrap().contains("limit"));
    for failed in [missed, command, limited] {
        assert!(failed.values.is_empty() && !failed.ok());
    }

    println!("pool: every other job has its values, the same in both passes");
    for (index, (ramp, width)) in stimuli.iter().enumerate() {
        let first = by_id(index as u64);
        let second = by_id(100 + index as u64);
        assert!(first.ok() && second.ok(), "{:?} {:?}", first, second);
        assert_eq!(first.values.len(), measures(*ramp, *width).len());
        assert!(first.values.iter().all(|value| value.is_finite() && *value > 0.0), "{:?}", first.values);
        assert_eq!(first.values, second.values, "stimulus {}", index);
        assert!(first.points > 0 && first.analysis_seconds > 0.0 && first.worker == 0);
    }
    println!(
        "  fastest input: delay {:.1} ps, slew {:.1} ps",
        by_id(0).values[0] * 1e12,
        by_id(0).values[1] * 1e12
    );
}

#[test]
fn jobs_are_grouped_by_deck() {
    let folder = scratch("pool_grouped");
    let (fast, slow) = (case("rc.spice"), case("rc_slow.spice"));

    // Alternate the two decks, so that a pool that kept the order would load 12 times
    let jobs: Vec<Job> = (0..12).map(|id| rc_job(id, if id % 2 == 0 { &fast } else { &slow })).collect();
    println!("pool: 12 jobs alternating between two RC decks on one worker");
    let (results, summary) = pool::run_with(&pool(&uxar(), 1, &folder), jobs, "rc").unwrap();
    println!("pool: {}", summary);
    assert_eq!(summary.loads, 2);
    assert_eq!(summary.transients, 12);
    assert_eq!(summary.failed, 0);
    assert_eq!(results.iter().map(|result| result.id).collect::<Vec<_>>(), (0..12).collect::<Vec<_>>());

    println!("pool: the slow deck's delay is the greater, whichever comes first");
    let (first, second) = (results[0].values[0], results[1].values[0]);
    println!("  {:.1} ps and {:.1} ps", first * 1e12, second * 1e12);
    assert!(second > 2.0 * first);
    assert!(results.iter().step_by(2).all(|result| result.values[0] == first));
    assert!(results.iter().skip(1).step_by(2).all(|result| result.values[0] == second));
}

#[test]
fn broken_decks_fail_their_jobs() {
    let folder = scratch("pool_broken");
    let rc = case("rc.spice");
    let empty = folder.join("empty.spice");
    fs::write(&empty, "").unwrap();
    let jobs = vec![
        rc_job(1, &folder.join("nokit.spice")),
        rc_job(2, &case("unknown_subcircuit.spice")),
        rc_job(3, &case("unknown_subcircuit.spice")),
        rc_job(4, &empty),
        rc_job(5, &case("garbled_line.spice")),
        rc_job(6, &case("missing_include.spice")),
        rc_job(7, &rc),
        job(8, &rc, &[], 1.0, vec![]),
    ];

    println!("pool: broken decks on one worker, one of which makes ngspice give up");
    let (results, summary) = pool::run_with(&pool(&uxar(), 1, &folder), jobs, "broken").unwrap();
    println!("pool: {}", summary);
    for result in &results {
        println!("  {}: {:?} {}", result.id, result.failure, result.message.as_deref().unwrap_or(""));
    }
    let message = |index: usize| results[index].message.clone().unwrap_or_default();
    for index in [0, 1, 2, 3, 4, 5, 7] {
        assert_eq!(results[index].failure, Some(Failure::Error), "job {}", results[index].id);
        assert!(results[index].values.is_empty());
    }
    assert!(message(0).contains("nokit.spice"));
    assert!(message(1).contains("nosuchcell"));
    assert!(message(2).contains("failed to load earlier"));
    assert!(!results[2].loaded);
    assert!(message(3).contains("no circuit"));
    assert!(message(4).contains("not a valid"));
    assert!(message(5).contains("exit"));
    assert!(message(7).contains("no measure"));

    println!("pool: the worker restarted itself and served the good deck");
    assert!(results[6].ok(), "{:?}", results[6]);
    let log = fs::read_to_string(folder.join("w0/worker.log")).unwrap();
    assert!(log.contains("restarting after job 6"));
}

#[test]
fn dead_workers_fail_their_jobs_and_are_replaced() {
    let folder = scratch("pool_dead");
    let jobs: Vec<Job> = (0..3).map(|id| rc_job(id, &case("rc.spice"))).collect();

    println!("pool: a worker program that exits at once");
    let (results, summary) = pool::run_with(&pool(Path::new("/bin/true"), 1, &folder), jobs.clone(), "dead").unwrap();
    for result in &results {
        println!("  {}: {}", result.id, result.message.as_deref().unwrap_or(""));
        assert_eq!(result.failure, Some(Failure::Error));
        assert!(result.message.as_deref().unwrap().contains("died"));
    }
    assert_eq!(summary.failed, 3);

    println!("pool: a worker program that answers with something other than a result");
    let (results, _) = pool::run_with(&pool(&case("garbled_worker.sh"), 2, &folder), jobs.clone(), "garbled").unwrap();
    for result in &results {
        println!("  {}: {}", result.id, result.message.as_deref().unwrap_or(""));
        assert!(result.message.as_deref().unwrap().contains("answered job"));
    }

    println!("pool: a worker program that never answers is killed");
    let mut silent = pool(&case("silent_worker.sh"), 1, &folder);
    silent.job_timeout = Duration::from_millis(500);
    let (results, _) = pool::run_with(&silent, jobs[..2].to_vec(), "silent").unwrap();
    for result in &results {
        println!("  {}: {}", result.id, result.message.as_deref().unwrap_or(""));
        assert!(result.message.as_deref().unwrap().contains("gave no result"));
    }

    println!("pool: a program that does not exist fails every job");
    let (results, _) = pool::run_with(&pool(&folder.join("nokit"), 1, &folder), jobs[..1].to_vec(), "missing").unwrap();
    assert!(results[0].message.as_deref().unwrap().contains("could not start"));
}

#[test]
fn no_jobs_and_no_workers() {
    let folder = scratch("pool_empty");
    println!("pool: no jobs give no results");
    let (results, summary) = pool::run_with(&pool(&uxar(), 2, &folder), Vec::new(), "empty").unwrap();
    assert!(results.is_empty());
    assert_eq!(summary.transients, 0);
    assert_eq!(summary.workers, 0);
    println!("pool: zero workers are refused");
    assert!(pool::run_with(&pool(&uxar(), 0, &folder), vec![rc_job(1, &case("rc.spice"))], "none").is_err());
}

#[test]
fn two_workers_share_one_queue() {
    let folder = scratch("pool_two");
    let (fast, slow) = (case("rc.spice"), case("rc_slow.spice"));
    let jobs: Vec<Job> = (0..20).map(|id| rc_job(id, if id % 3 == 0 { &slow } else { &fast })).collect();

    println!("pool: 20 RC jobs on two workers");
    let (results, summary) = pool::run_with(&pool(&uxar(), 2, &folder), jobs, "two").unwrap();
    println!("pool: {}", summary);
    assert_eq!(summary.workers, 2);
    assert_eq!(summary.failed, 0);
    assert!(summary.loads >= 2 && summary.loads <= 4, "{} loads", summary.loads);
    assert_eq!(results.iter().map(|result| result.id).collect::<Vec<_>>(), (0..20).collect::<Vec<_>>());
    assert!(results.iter().all(|result| result.worker < 2));

    println!("pool: each deck gives one value whichever worker ran it");
    let slow_value = results[0].values[0];
    let fast_value = results[1].values[0];
    for result in &results {
        let expected = if result.id % 3 == 0 { slow_value } else { fast_value };
        assert_eq!(result.values[0], expected, "job {} on worker {}", result.id, result.worker);
    }
}
