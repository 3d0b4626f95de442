// Worker process tests

use crate::common::*;
use std::io::Write;
use std::process::{Command, Stdio};
use uxar::pool::job::{Failure, JobResult};

fn worker(folder: &std::path::Path, input: &str) -> std::process::Output {
    let mut child = Command::new(env!("CARGO_BIN_EXE_uxar"))
        .args(["worker", "--index", "3", "--dir"])
        .arg(folder.join("w3"))
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    child.stdin.take().unwrap().write_all(input.as_bytes()).unwrap();
    child.wait_with_output().unwrap()
}

#[test]
fn standard_output_holds_only_results() {
    let folder = scratch("worker_output");
    let rc = case("rc.spice");
    let jobs = [rc_job(7, &rc), rc_job(8, &folder.join("nokit.spice")), rc_job(9, &rc)];
    let input: String = jobs.iter().map(|job| serde_json::to_string(job).unwrap() + "\n").collect();

    println!("worker: three jobs on standard input, one on a missing deck");
    let output = worker(&folder, &input);
    let text = String::from_utf8(output.stdout).unwrap();
    println!("worker: exit {}, {} bytes of output", output.status, text.len());
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let results: Vec<JobResult> = text.lines().map(|line| serde_json::from_str(line).unwrap()).collect();
    assert_eq!(results.iter().map(|result| result.id).collect::<Vec<_>>(), vec![7, 8, 9]);
    assert!(results[0].ok() && results[2].ok());
    assert!(results[0].loaded && !results[2].loaded, "the first deck stays loaded past a deck that failed to load");
    assert_eq!(results[1].failure, Some(Failure::Error));
    assert!(results.iter().all(|result| result.worker == 3 && result.plots_after == 1));
    assert_eq!(results[0].values, results[2].values);

    println!("worker: ngspice's own lines went to the log");
    let log = std::fs::read_to_string(folder.join("w3/worker.log")).unwrap();
    assert!(log.contains("Circuit: * rc testbench"));

    println!("worker: one process served all three jobs, the failed deck among them");
    assert!(!log.contains("restarting"), "{}", log);
    assert_eq!(log.matches("Circuit: * rc testbench").count(), 1, "{}", log);
}

#[test]
fn a_garbled_job_line_stops_the_worker() {
    let folder = scratch("worker_garbled");
    println!("worker: a line that is not a job");
    let output = worker(&folder, "{\"id\": 1, \"deck\": \n");
    let error = String::from_utf8_lossy(&output.stderr);
    println!("worker: exit {}: {}", output.status, error.trim());
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    assert!(error.contains("is not a job"));
}
