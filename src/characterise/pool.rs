// Worker pool

use crate::characterise::job::{Failure, Job, JobResult};
use std::collections::VecDeque;
use std::fmt;
use std::io::{BufRead, BufReader, Write};
use std::path::PathBuf;
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{self, Receiver, RecvTimeoutError};
use std::sync::Mutex;
use std::thread;
use std::time::{Duration, Instant};

/// Wall time a worker is given for one job, a deck load included, before it is killed.
pub const JOB_TIMEOUT: Duration = Duration::from_secs(600);

/// Totals of one pool run, for the characterise summary.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Summary {
    pub loads: usize,
    pub transients: usize,
    pub failed: usize,
    pub analysis_seconds: f64,
    pub wall_seconds: f64,
    pub workers: usize,
}

impl fmt::Display for Summary {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(
            formatter,
            "{}, {} failed, {}, {:.1} s of analysis in {:.1} s on {}",
            count(self.transients, "transient"),
            self.failed,
            count(self.loads, "model load"),
            self.analysis_seconds,
            self.wall_seconds,
            count(self.workers, "worker")
        )
    }
}

fn count(number: usize, noun: &str) -> String {
    if number == 1 { format!("1 {}", noun) } else { format!("{} {}s", number, noun) }
}

/// Where workers come from and how many run at once.
#[derive(Debug, Clone)]
pub struct Pool {
    /// program started as `PROGRAM worker --index I --dir FOLDER/wI`
    pub program: PathBuf,
    pub workers: usize,
    /// parent of the workers' run folders
    pub folder: PathBuf,
    pub job_timeout: Duration,
}

impl Pool {
    /// This executable, one worker per core (or UXAR_WORKERS), run folders in build/runs.
    pub fn from_env() -> Result<Pool, String> {
        let program = std::env::current_exe().map_err(|error| format!("cannot find the uxar executable: {}", error))?;
        let workers = match std::env::var("UXAR_WORKERS") {
            Ok(text) => parse_workers(&text)?,
            Err(std::env::VarError::NotPresent) => thread::available_parallelism().map(|count| count.get()).unwrap_or(1),
            Err(error) => return Err(format!("UXAR_WORKERS: {}", error)),
        };
        Ok(Pool { program, workers, folder: PathBuf::from("build/runs"), job_timeout: JOB_TIMEOUT })
    }
}

/// Worker count from the text of UXAR_WORKERS: a whole number of at least one.
pub fn parse_workers(text: &str) -> Result<usize, String> {
    match text.trim().parse::<usize>() {
        Ok(count) if count > 0 => Ok(count),
        _ => Err(format!("UXAR_WORKERS is {:?}, not a whole number of at least 1", text)),
    }
}

/// Run the jobs on one worker per core and give their results in the order of the jobs.
pub fn run(jobs: Vec<Job>, label: &str) -> Result<(Vec<JobResult>, Summary), String> {
    run_with(&Pool::from_env()?, jobs, label)
}

pub fn run_with(pool: &Pool, jobs: Vec<Job>, label: &str) -> Result<(Vec<JobResult>, Summary), String> {
    let started = Instant::now();
    if pool.workers == 0 {
        return Err("the pool has no workers".into());
    }

    // Queue the jobs grouped by deck, keeping their order within a deck
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by(|&first, &second| jobs[first].deck.cmp(&jobs[second].deck));
    let queue = Mutex::new(order.into_iter().collect::<VecDeque<usize>>());

    let results: Mutex<Vec<Option<JobResult>>> = Mutex::new(vec![None; jobs.len()]);
    let progress = Mutex::new(Progress::new(label, jobs.len()));
    let slots = pool.workers.min(jobs.len());

    // Serve the queue with one thread per worker process
    thread::scope(|scope| {
        for index in 0..slots {
            let (jobs, queue, results, progress) = (&jobs, &queue, &results, &progress);
            scope.spawn(move || {
                let mut slot = Slot { pool, index, worker: None };
                loop {
                    let next = queue.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).pop_front();
                    let Some(position) = next else { break };
                    let result = slot.serve(&jobs[position]);
                    results.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[position] = Some(result);
                    progress.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).advance();
                }
                slot.finish();
            });
        }
    });
    progress.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()).finish();

    // Gather the results in job order
    let mut gathered = Vec::with_capacity(jobs.len());
    for (position, result) in results.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()).into_iter().enumerate() {
        gathered.push(result.ok_or_else(|| format!("job {} was never served", jobs[position].id))?);
    }

    let summary = Summary {
        loads: gathered.iter().filter(|result| result.loaded).count(),
        transients: gathered.iter().filter(|result| result.analysis_seconds > 0.0).count(),
        failed: gathered.iter().filter(|result| !result.ok()).count(),
        analysis_seconds: gathered.iter().map(|result| result.analysis_seconds).sum(),
        wall_seconds: started.elapsed().as_secs_f64(),
        workers: slots,
    };
    Ok((gathered, summary))
}

struct Progress {
    label: String,
    planned: usize,
    done: usize,
    shown_tenths: usize,
}

impl Progress {
    fn new(label: &str, planned: usize) -> Progress {
        Progress { label: label.to_string(), planned, done: 0, shown_tenths: 0 }
    }

    fn advance(&mut self) {
        self.done += 1;
        let tenths = self.done * 10 / self.planned.max(1);
        if tenths > self.shown_tenths && self.done < self.planned {
            self.shown_tenths = tenths;
            eprintln!("{}: {} of {}", self.label, self.done, self.planned);
        }
    }

    fn finish(&self) {
        eprintln!("{}: {} of {}", self.label, self.done, self.planned);
    }
}

struct Worker {
    child: Child,
    input: ChildStdin,
    lines: Receiver<std::io::Result<String>>,
}

struct Slot<'a> {
    pool: &'a Pool,
    index: usize,
    worker: Option<Worker>,
}

impl Slot<'_> {
    fn serve(&mut self, job: &Job) -> JobResult {
        match self.exchange(job) {
            Ok(result) => result,
            Err(message) => {
                // Stop the worker, so that the next job starts a fresh one
                let status = self.stop();
                JobResult {
                    id: job.id,
                    failure: Some(Failure::Error),
                    message: Some(format!("worker {} {} {}", self.index, message, status)),
                    worker: self.index,
                    ..JobResult::default()
                }
            }
        }
    }

    fn exchange(&mut self, job: &Job) -> Result<JobResult, String> {
        if self.worker.is_none() {
            self.worker = Some(self.spawn()?);
        }
        let worker = self.worker.as_mut().expect("a worker was started");

        let mut line = serde_json::to_string(job).map_err(|error| format!("cannot encode job {}: {}", job.id, error))?;
        line.push('\n');
        worker
            .input
            .write_all(line.as_bytes())
            .and_then(|_| worker.input.flush())
            .map_err(|error| format!("died before taking job {} ({})", job.id, error))?;

        let reply = match worker.lines.recv_timeout(self.pool.job_timeout) {
            Ok(Ok(reply)) => reply,
            Ok(Err(error)) => return Err(format!("broke its output during job {} ({})", job.id, error)),
            Err(RecvTimeoutError::Disconnected) => return Err(format!("died during job {}", job.id)),
            Err(RecvTimeoutError::Timeout) => {
                let limit = self.pool.job_timeout.as_secs_f64();
                return Err(format!("gave no result for job {} within {:.1} s", job.id, limit));
            }
        };
        let result: JobResult =
            serde_json::from_str(&reply).map_err(|error| format!("answered job {} with {:?} ({})", job.id, reply, error))?;
        if result.id != job.id {
            return Err(format!("answered job {} with the result of job {}", job.id, result.id));
        }
        Ok(result)
    }

    fn spawn(&self) -> Result<Worker, String> {
        let folder = self.pool.folder.join(format!("w{}", self.index));
        let mut child = Command::new(&self.pool.program)
            .arg("worker")
            .arg("--index")
            .arg(self.index.to_string())
            .arg("--dir")
            .arg(&folder)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::inherit())
            .spawn()
            .map_err(|error| format!("could not start {} ({})", self.pool.program.display(), error))?;
        let input = child.stdin.take().expect("piped standard input");
        let output = child.stdout.take().expect("piped standard output");

        // Read replies on a thread of their own, so that a silent worker can be timed out
        let (sender, lines) = mpsc::channel();
        thread::spawn(move || {
            for line in BufReader::new(output).lines() {
                let failed = line.is_err();
                if sender.send(line).is_err() || failed {
                    break;
                }
            }
        });
        Ok(Worker { child, input, lines })
    }

    /// Kill the worker if it still runs and describe how it ended.
    fn stop(&mut self) -> String {
        let Some(mut worker) = self.worker.take() else {
            return String::from("(no worker)");
        };
        drop(worker.input);
        match worker.child.try_wait() {
            Ok(Some(status)) => return format!("({})", status),
            Ok(None) => {}
            Err(error) => return format!("({})", error),
        }

        // Give a worker that is on its way out a moment before it is killed
        thread::sleep(Duration::from_millis(200));
        if let Ok(Some(status)) = worker.child.try_wait() {
            return format!("({})", status);
        }
        let _ = worker.child.kill();
        match worker.child.wait() {
            Ok(status) => format!("(killed, {})", status),
            Err(error) => format!("(killed, {})", error),
        }
    }

    /// Close the worker's input and wait for it to leave.
    fn finish(&mut self) {
        if let Some(mut worker) = self.worker.take() {
            drop(worker.input);
            match worker.child.wait() {
                Ok(status) if !status.success() => eprintln!("worker {} ended with {}", self.index, status),
                Ok(_) => {}
                Err(error) => eprintln!("worker {} could not be waited for: {}", self.index, error),
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worker_count_from_the_environment_text() {
        println!("pool: UXAR_WORKERS accepts 1 and 8, refuses 0, -1, empty and words");
        assert_eq!(parse_workers("1"), Ok(1));
        assert_eq!(parse_workers(" 8 "), Ok(8));
        for text in ["0", "-1", "", "four", "2.5"] {
            assert!(parse_workers(text).is_err(), "{:?}", text);
        }
    }

    #[test]
    fn progress_marks_every_tenth() {
        println!("pool: 25 jobs show progress at every 10% step");
        let mut progress = Progress::new("test", 25);
        let mut shown = Vec::new();
        for _ in 0..25 {
            let before = progress.shown_tenths;
            progress.advance();
            if progress.shown_tenths != before {
                shown.push(progress.done);
            }
        }
        assert_eq!(shown, vec![3, 5, 8, 10, 13, 15, 18, 20, 23]);
    }

    #[test]
    fn summary_reads_as_one_line() {
        println!("pool: the summary is a single line");
        let summary = Summary { loads: 2, transients: 50, failed: 1, analysis_seconds: 12.34, wall_seconds: 7.0, workers: 4 };
        let text = summary.to_string();
        assert!(!text.contains('\n'));
        assert_eq!(text, "50 transients, 1 failed, 2 model loads, 12.3 s of analysis in 7.0 s on 4 workers");
        let single = Summary { loads: 1, transients: 1, failed: 0, analysis_seconds: 0.2, wall_seconds: 5.0, workers: 1 };
        assert_eq!(single.to_string(), "1 transient, 0 failed, 1 model load, 0.2 s of analysis in 5.0 s on 1 worker");
    }
}
