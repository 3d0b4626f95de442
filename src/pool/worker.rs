// Simulation worker process

use crate::pool::job::{Analysis, Failure, Job, JobResult};
use crate::measure::{self, Measure, MeasureError};
use crate::ngspice::Session;
use crate::Outcome;
use std::collections::HashMap;
use std::fs::{self, File, OpenOptions};
use std::io::{self, Read, Write};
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

    // A deck on the model set loads in the same time however many decks the
    // process loaded before it, so the worker keeps its process from deck to deck
    let mut worker = Worker { index, failed_decks: HashMap::new() };
    for (number, line) in std::iter::from_fn(read_line).enumerate() {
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
        // is on its way out.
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
                result.load_failed = true;
                return Err(error(format!("deck failed to load earlier: {}", message)));
            }
            result.loaded = true;
            let started = std::time::Instant::now();
            let loaded = session.load(&job.deck);
            result.load_seconds = started.elapsed().as_secs_f64();
            if let Err(message) = loaded {
                result.load_failed = true;
                self.failed_decks.insert(job.deck.clone(), message.clone());
                return Err(error(format!("load: {}", message)));
            }
        }

        for command in &job.commands {
            session.command(command).map_err(error)?;
        }

        // Keep only the vectors that the measures read, as every other one costs time at each point
        let names = vector_names(&job.measures);
        if job.analysis == Analysis::Transient {
            session.command("delete all").map_err(error)?;
            session.command(&format!("save {}", names.join(" "))).map_err(error)?;
        }

        // Run the analysis
        let transient = match job.analysis {
            Analysis::Transient => session.transient(job.step, job.stop, job.max_points, RUN_TIMEOUT),
            Analysis::OperatingPoint => session.operating_point(RUN_TIMEOUT),
        };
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
        let evaluated = match job.analysis {
            Analysis::Transient => measure::evaluate(&job.measures, &session.waveforms(&names).map_err(error)?, &job.thresholds),
            Analysis::OperatingPoint => measure::evaluate_point(&job.measures, &session.point(&names).map_err(error)?, &job.thresholds),
        };
        evaluated.map_err(|failed| match failed {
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
            | Measure::Level { vector, .. }
            | Measure::Value { vector } => add(vector),
            Measure::Window { crossings, supply, sources, .. } => {
                crossings.iter().for_each(|(net, _)| add(net));
                supply.iter().chain(sources).for_each(|name| add(name));
            }
        }
    }
    names
}

/// One line of standard input, read a byte at a time straight from the
/// descriptor. Nothing is read ahead, so the jobs after it stay in the pipe
/// for a process that replaces this one.
fn read_line() -> Option<io::Result<String>> {
    let mut input = std::mem::ManuallyDrop::new(unsafe { File::from_raw_fd(0) });
    let mut bytes = Vec::new();
    let mut byte = [0u8];
    loop {
        match input.read(&mut byte) {
            Ok(0) if bytes.is_empty() => return None,
            Ok(0) => break,
            Ok(_) if byte[0] == b'\n' => break,
            Ok(_) => bytes.push(byte[0]),
            Err(error) if error.kind() == io::ErrorKind::Interrupted => continue,
            Err(error) => return Some(Err(error)),
        }
    }
    Some(String::from_utf8(bytes).map_err(|error| io::Error::new(io::ErrorKind::InvalidData, error)))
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
    let mut command = std::process::Command::new(program);
    command.args(std::env::args_os().skip(1));
    command.exec()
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
