// Simulation worker process

use crate::characterise::job::{Failure, Job, JobResult};
use crate::measure::{self, Measure, MeasureError};
use crate::ngspice::Session;
use crate::Outcome;
use std::collections::HashMap;
use std::fs::{self, File, OpenOptions};
use std::io::{self, BufRead, Write};
use std::os::fd::{FromRawFd, IntoRawFd};
use std::os::unix::process::CommandExt;
use std::os::raw::c_int;
use std::path::{Path, PathBuf};
use std::time::Duration;

/// Wall time a single transient is given before it is halted and failed.
pub const RUN_TIMEOUT: Duration = Duration::from_secs(120);

unsafe extern "C" {
    fn dup(fd: c_int) -> c_int;
    fn dup2(old: c_int, new: c_int) -> c_int;
    fn close(fd: c_int) -> c_int;
}

pub fn main(index: usize, dir: &Path) -> Outcome {
    let fail = |text: String| crate::Failure::new(format!("worker {}: {}", index, text));

    // Keep the protocol on its own descriptor and send everything else printed on
    // standard output to standard error. Text that a library writes straight to
    // file descriptor 1 can then never land inside a result line.
    let mut protocol = protocol_output().map_err(|error| fail(format!("cannot move standard output: {}", error)))?;

    fs::create_dir_all(dir).map_err(|error| fail(format!("cannot make {}: {}", dir.display(), error)))?;
    let log_path = dir.join("worker.log");
    let mut log = OpenOptions::new()
        .create(true)
        .append(true)
        .open(&log_path).map_err(|error| fail(format!("cannot write {}: {}", log_path.display(), error)))?;

    let mut session = Session::start().map_err(|error| fail(format!("cannot start ngspice: {}", error)))?;
    write_lines(&mut log, "start", &session.take_output());

    let mut worker = Worker { index, failed_decks: HashMap::new() };
    for (number, line) in io::stdin().lock().lines().enumerate() {
        let line = line.map_err(|error| fail(format!("cannot read standard input: {}", error)))?;
        if line.trim().is_empty() {
            continue;
        }
        let job: Job = serde_json::from_str(&line)
            .map_err(|error| fail(format!("input line {} is not a job: {}", number + 1, error)))?;

        let result = worker.serve(&mut session, &job);

        // Log the job, with ngspice's output when it failed or loaded a deck
        let output = session.take_output();
        let _ = writeln!(log, "job {}: {}", job.id, describe(&result));
        if result.failure.is_some() || result.loaded {
            write_lines(&mut log, "  ", &output);
        }

        let mut text = serde_json::to_string(&result).map_err(|error| fail(error.to_string()))?;
        text.push('\n');
        protocol
            .write_all(text.as_bytes())
            .and_then(|_| protocol.flush())
            .map_err(|error| fail(format!("cannot write a result: {}", error)))?;

        // Start afresh when ngspice cannot go on. The process image is replaced in
        // place, so the pool keeps its pipes and never sends a job to a worker that
        // is on its way out. Input read ahead would be lost, which is safe because
        // the pool sends a job only after the result of the one before.
        if let Some(reason) = session.broken() {
            let _ = writeln!(log, "restarting after job {}: {}", job.id, reason);
            let error = restart(protocol);
            return Err(fail(format!("cannot restart after job {}: {}", job.id, error)));
        }
    }
    Ok(())
}

struct Worker {
    index: usize,
    failed_decks: HashMap<PathBuf, String>,
}

impl Worker {
    fn serve(&mut self, session: &mut Session, job: &Job) -> JobResult {
        let mut result = JobResult { id: job.id, worker: self.index, ..JobResult::default() };
        let mut outcome = self.simulate(session, job, &mut result);

        // Remove the job's plots whatever happened
        match session.clear() {
            Ok(plots) => result.plots_after = plots,
            Err(error) => {
                if outcome.is_ok() {
                    outcome = Err((Failure::Error, format!("clean-up failed: {}", error)));
                }
            }
        }

        match outcome {
            Ok(values) => result.values = values,
            Err((failure, message)) => {
                result.values.clear();
                result.failure = Some(failure);
                result.message = Some(message);
            }
        }
        result
    }

    fn simulate(&mut self, session: &mut Session, job: &Job, result: &mut JobResult) -> Result<Vec<f64>, (Failure, String)> {
        let error = |text: String| (Failure::Error, text);
        if job.measures.is_empty() {
            return Err(error("the job names no measure".into()));
        }

        // Load the deck unless it is loaded already
        if session.deck() != Some(job.deck.as_path()) {
            if let Some(message) = self.failed_decks.get(&job.deck) {
                return Err(error(format!("deck failed to load earlier: {}", message)));
            }
            result.loaded = true;
            if let Err(message) = session.load(&job.deck) {
                self.failed_decks.insert(job.deck.clone(), message.clone());
                return Err(error(format!("load: {}", message)));
            }
        }

        for command in &job.commands {
            session.command(command).map_err(error)?;
        }

        // Run the transient
        let transient = session.transient(job.step, job.stop, job.max_points, RUN_TIMEOUT);
        match &transient {
            Ok(run) => {
                result.points = run.points;
                result.analysis_seconds = run.seconds;
            }
            Err(failed) => {
                result.points = failed.points;
                result.analysis_seconds = failed.seconds;
            }
        }
        transient.map_err(|failed| error(failed.message))?;

        // Measure
        let waves = session.waveforms(&vector_names(&job.measures)).map_err(error)?;
        measure::evaluate(&job.measures, &waves, &job.thresholds).map_err(|failed| match failed {
            MeasureError::Missed(_) => (Failure::Missed, failed.to_string()),
            MeasureError::Invalid(_) => (Failure::Error, failed.to_string()),
        })
    }
}

/// Vectors that the measures read, each once, in first-use order.
pub fn vector_names(measures: &[Measure]) -> Vec<String> {
    let mut names: Vec<String> = Vec::new();
    let mut add = |name: &str| {
        let name = name.to_lowercase();
        if !names.contains(&name) {
            names.push(name);
        }
    };
    for measure in measures {
        match measure {
            Measure::Delay { from, to, .. } => {
                add(from);
                add(to);
            }
            Measure::Slew { vector, .. }
            | Measure::Charge { vector, .. }
            | Measure::Settles { vector, .. }
            | Measure::Quiet { vector, .. }
            | Measure::Level { vector, .. } => add(vector),
        }
    }
    names
}

fn describe(result: &JobResult) -> String {
    match (&result.failure, &result.message) {
        (None, _) => format!("ok, {} points in {:.3} s", result.points, result.analysis_seconds),
        (Some(failure), message) => format!("{:?}: {}", failure, message.as_deref().unwrap_or("")),
    }
}

fn write_lines(log: &mut File, prefix: &str, lines: &[String]) {
    for line in lines {
        let _ = writeln!(log, "{} {}", prefix, line);
    }
}

fn protocol_output() -> io::Result<File> {
    io::stdout().flush()?;
    let saved = unsafe { dup(1) };
    if saved < 0 {
        return Err(io::Error::last_os_error());
    }
    if unsafe { dup2(2, 1) } < 0 {
        return Err(io::Error::last_os_error());
    }
    Ok(unsafe { File::from_raw_fd(saved) })
}

/// Put the protocol back on standard output and run this worker again with the
/// same arguments. Returns only on failure.
fn restart(protocol: File) -> io::Error {
    let saved = protocol.into_raw_fd();
    if unsafe { dup2(saved, 1) } < 0 {
        return io::Error::last_os_error();
    }
    unsafe { close(saved) };
    let program = match std::env::current_exe() {
        Ok(program) => program,
        Err(error) => return error,
    };
    std::process::Command::new(program).args(std::env::args_os().skip(1)).exec()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Edge;

    #[test]
    fn vector_names_are_lower_case_and_unique() {
        println!("worker: measures name v(a) twice and V(Y) once");
        let measures = vec![
            Measure::Delay { from: "v(a)".into(), from_edge: Edge::Rise, to: "V(Y)".into(), to_edge: Edge::Fall, after: 0.0 },
            Measure::Slew { vector: "v(y)".into(), edge: Edge::Fall, after: 0.0 },
            Measure::Charge { vector: "i(vdd)".into(), start: 0.0, end: 1e-9 },
            Measure::Settles { vector: "V(A)".into(), level: 1 },
        ];
        assert_eq!(vector_names(&measures), vec!["v(a)", "v(y)", "i(vdd)"]);
    }
}
