// Job control: the worker processes, their jobs, and the limits that each stage is held to

pub mod job;
pub mod limits;
pub mod stage;
pub mod worker;

pub use stage::{simulate, Stage};

use crate::pool::job::{Failure, Job, JobResult};
use std::collections::{HashMap, VecDeque};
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
        Ok(Pool { program, workers, folder: PathBuf::from(crate::paths::RUNS), job_timeout: JOB_TIMEOUT })
    }
}

/// Worker count from the text of UXAR_WORKERS: a whole number of at least one.
pub fn parse_workers(text: &str) -> Result<usize, String> {
    match text.trim().parse::<usize>() {
        Ok(count) if count > 0 => Ok(count),
        _ => Err(format!("UXAR_WORKERS is {:?}, not a whole number of at least 1", text)),
    }
}

/// Run the jobs on workers started for this batch alone and give their results in the order of the jobs.
pub fn run_with(pool: &Pool, jobs: Vec<Job>, label: &str) -> Result<(Vec<JobResult>, Summary), String> {
    Workers::start(pool.clone())?.run(jobs, label)
}

/// Worker processes kept for a whole stage, so that each keeps its deck
/// loaded from one batch to the next.
pub struct Workers {
    pool: Pool,
    slots: Vec<Mutex<Slot>>,
}

impl Workers {
    pub fn start(pool: Pool) -> Result<Workers, String> {
        if pool.workers == 0 {
            return Err("the pool has no workers".into());
        }
        let slots = (0..pool.workers).map(|index| Mutex::new(Slot { pool: pool.clone(), index, worker: None, deck: None })).collect();
        Ok(Workers { pool, slots })
    }

    pub fn from_env() -> Result<Workers, String> {
        Workers::start(Pool::from_env()?)
    }

    pub fn count(&self) -> usize {
        self.pool.workers
    }

    /// Run the jobs and give their results in the order of the jobs.
    pub fn run(&self, jobs: Vec<Job>, label: &str) -> Result<(Vec<JobResult>, Summary), String> {
        let started = Instant::now();

        // Queue the jobs grouped by deck, keeping their order within a deck
        let mut order: Vec<usize> = (0..jobs.len()).collect();
        order.sort_by(|&first, &second| jobs[first].deck.cmp(&jobs[second].deck));
        let mut attached: HashMap<PathBuf, usize> = HashMap::new();
        // Serve a batch smaller than the pool from the workers that hold its decks
        let held = |index: usize| self.slots[index].lock().unwrap_or_else(|poisoned| poisoned.into_inner()).deck.clone();
        let holds: Vec<Option<PathBuf>> = (0..self.slots.len()).map(held).collect();

        // Take one holder of each deck first, then the other holders, then the rest
        let mut decks: Vec<&PathBuf> = jobs.iter().map(|job| &job.deck).collect();
        decks.sort();
        decks.dedup();
        let mut chosen: Vec<usize> = Vec::new();
        for deck in &decks {
            if let Some(index) = (0..holds.len()).find(|&index| holds[index].as_ref() == Some(*deck) && !chosen.contains(&index)) {
                chosen.push(index);
            }
        }
        let holders = (0..holds.len()).filter(|index| !chosen.contains(index) && holds[*index].as_ref().is_some_and(|deck| decks.contains(&deck)));
        let holders: Vec<usize> = holders.collect();
        chosen.extend(holders);
        let rest: Vec<usize> = (0..holds.len()).filter(|index| !chosen.contains(index)).collect();
        chosen.extend(rest);
        chosen.truncate(jobs.len());
        let busy = chosen.len();
        for slot in chosen.iter().map(|&index| &self.slots[index]) {
            if let Some(deck) = &slot.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).deck {
                *attached.entry(deck.clone()).or_default() += 1;
            }
        }
        let queue = Mutex::new(Queue { waiting: order.into_iter().collect(), attached, failed: HashMap::new() });

        let results: Mutex<Vec<Option<JobResult>>> = Mutex::new(vec![None; jobs.len()]);
        let progress = Mutex::new(Progress::new(label, jobs.len()));

        // Serve the queue with one thread per worker process
        thread::scope(|scope| {
            for slot in chosen.iter().map(|&index| &self.slots[index]) {
                let (jobs, queue, results, progress) = (&jobs, &queue, &results, &progress);
                scope.spawn(move || {
                    let mut slot = slot.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
                    let mut counted = slot.deck.clone();
                    loop {
                        let next = queue.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).take(jobs, slot.deck.as_ref(), &mut counted);
                        let position = match next {
                            Take::Job(position) => position,
                            Take::Refuse(position, message) => {
                                let job = &jobs[position];
                                let message = format!("deck {} failed to load earlier in this batch: {}", job.deck.display(), message);
                                let refused = JobResult { id: job.id, failure: Some(Failure::Error), message: Some(message), load_failed: true, worker: slot.index, ..JobResult::default() };
                                results.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[position] = Some(refused);
                                progress.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).advance();
                                continue;
                            }
                            Take::Wait => {
                                thread::sleep(Duration::from_millis(50));
                                continue;
                            }
                            Take::Done => break,
                        };
                        let result = slot.serve(&jobs[position]);

                        // A worker whose deck failed to load holds nothing, and the deck's other jobs are refused
                        if result.load_failed {
                            slot.deck = None;
                            let message = result.message.clone().unwrap_or_default();
                            queue.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).failed.insert(jobs[position].deck.clone(), message);
                        }
                        results.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[position] = Some(result);
                        progress.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).advance();
                    }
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
            workers: busy,
        };
        Ok((gathered, summary))
    }
}

impl Drop for Workers {
    fn drop(&mut self) {
        for slot in &self.slots {
            slot.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).finish();
        }
    }
}

impl Queue {
    fn detach(&mut self, deck: Option<PathBuf>) {
        if let Some(count) = deck.and_then(|deck| self.attached.get_mut(&deck)) {
            *count = count.saturating_sub(1);
        }
    }
}

enum Take {
    Job(usize),
    /// a job of a deck that failed to load in this batch, with the load's message
    Refuse(usize, String),
    /// jobs wait, but only on decks that other workers hold and will finish
    Wait,
    Done,
}

/// Waiting jobs, the number of workers that hold each deck loaded, and the
/// decks that failed to load in this batch.
struct Queue {
    waiting: VecDeque<usize>,
    attached: HashMap<PathBuf, usize>,
    failed: HashMap<PathBuf, String>,
}

impl Queue {
    /// Next job for a worker that holds `deck`: one of its own deck while one
    /// waits, else one of the deck with the most waiting jobs for each worker on
    /// it, this one counted, when that deck has more waiting jobs than workers.
    /// A deck load takes less time than one run, so a worker moves rather than
    /// wait whenever it can take a job that would otherwise wait.
    /// `counted` is the deck this worker is counted on, brought up to date with
    /// `deck` first, because a worker that failed a load holds nothing.
    fn take(&mut self, jobs: &[Job], deck: Option<&PathBuf>, counted: &mut Option<PathBuf>) -> Take {
        if counted.as_ref() != deck {
            self.detach(counted.take());
            if let Some(deck) = deck {
                *self.attached.entry(deck.clone()).or_default() += 1;
                *counted = Some(deck.clone());
            }
        }
        if self.waiting.is_empty() {
            return Take::Done;
        }
        if let Some(at) = self.waiting.iter().position(|&position| self.failed.contains_key(&jobs[position].deck)) {
            let position = self.waiting.remove(at).expect("a waiting job");
            return Take::Refuse(position, self.failed[&jobs[position].deck].clone());
        }
        if let Some(at) = self.waiting.iter().position(|&position| Some(&jobs[position].deck) == deck) {
            return self.waiting.remove(at).map_or(Take::Done, Take::Job);
        }
        let mut waiting: HashMap<&PathBuf, usize> = HashMap::new();
        for &position in &self.waiting {
            *waiting.entry(&jobs[position].deck).or_default() += 1;
        }

        // Rank by waiting jobs for each worker once this one joins, then by fewer workers, then by name
        let workers = |other: &PathBuf| self.attached.get(other).copied().unwrap_or(0);
        let Some((other, count)) = waiting.iter().max_by(|(first, first_count), (second, second_count)| {
            let (first_workers, second_workers) = (workers(first), workers(second));
            (**first_count * (second_workers + 1))
                .cmp(&(**second_count * (first_workers + 1)))
                .then(second_workers.cmp(&first_workers))
                .then(second.cmp(first))
        }) else {
            return Take::Done;
        };
        if *count <= workers(other) {
            return Take::Wait;
        }
        let other = (*other).clone();
        self.detach(counted.take());
        *self.attached.entry(other.clone()).or_default() += 1;
        *counted = Some(other.clone());
        match self.waiting.iter().position(|&position| jobs[position].deck == other) {
            Some(at) => self.waiting.remove(at).map_or(Take::Done, Take::Job),
            None => Take::Done,
        }
    }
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

struct Slot {
    pool: Pool,
    index: usize,
    worker: Option<Worker>,
    /// deck of the last job served, which the worker keeps loaded
    deck: Option<PathBuf>,
}

impl Slot {
    fn serve(&mut self, job: &Job) -> JobResult {
        match self.exchange(job) {
            Ok(result) => {
                self.deck = Some(job.deck.clone());
                result
            }
            Err(message) => {
                self.deck = None;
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

    fn job(deck: &str) -> Job {
        Job {
            id: 0,
            analysis: Default::default(),
            kind: Default::default(),
            units: 1,
            deck: PathBuf::from(deck),
            commands: Vec::new(),
            step: 1e-12,
            stop: 1e-9,
            max_points: 10,
            thresholds: crate::measure::Thresholds::symmetric(1.8),
            measures: Vec::new(),
        }
    }

    fn queue(jobs: &[Job], attached: &[(&str, usize)]) -> Queue {
        Queue {
            waiting: (0..jobs.len()).collect(),
            attached: attached.iter().map(|(deck, count)| (PathBuf::from(deck), *count)).collect(),
            failed: HashMap::new(),
        }
    }

    #[test]
    fn the_jobs_of_a_deck_that_failed_to_load_are_refused() {
        println!("pool: after b.sp failed to load, its jobs are refused with the load's message and a.sp's are served");
        let jobs = vec![job("a.sp"), job("b.sp"), job("b.sp")];
        let mut waiting = queue(&jobs, &[("a.sp", 1)]);
        waiting.failed.insert(PathBuf::from("b.sp"), "load: no such file".into());
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("a.sp")), &mut Some(PathBuf::from("a.sp"))), Take::Refuse(1, ref message) if message == "load: no such file"));
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("a.sp")), &mut Some(PathBuf::from("a.sp"))), Take::Refuse(2, _)));
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("a.sp")), &mut Some(PathBuf::from("a.sp"))), Take::Job(0)));
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("a.sp")), &mut Some(PathBuf::from("a.sp"))), Take::Done));
    }

    #[test]
    fn a_worker_keeps_to_its_deck() {
        println!("pool: a worker holding b.sp takes the b.sp job behind an a.sp job");
        let jobs = vec![job("a.sp"), job("b.sp")];
        let mut waiting = queue(&jobs, &[("a.sp", 1), ("b.sp", 1)]);
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("b.sp")), &mut Some(PathBuf::from("b.sp"))), Take::Job(1)));
    }

    #[test]
    fn a_worker_joins_a_held_deck_only_for_a_job_that_would_wait() {
        println!("pool: one job on a deck held by one worker waits for it, two are shared, a deck nobody holds is taken at once");
        let one = vec![job("a.sp")];
        let mut waiting = queue(&one, &[("a.sp", 1)]);
        assert!(matches!(waiting.take(&one, Some(&PathBuf::from("b.sp")), &mut Some(PathBuf::from("b.sp"))), Take::Wait));
        let two = vec![job("a.sp"), job("a.sp")];
        let mut waiting = queue(&two, &[("a.sp", 1)]);
        assert!(matches!(waiting.take(&two, Some(&PathBuf::from("b.sp")), &mut Some(PathBuf::from("b.sp"))), Take::Job(0)));
        assert_eq!(waiting.attached[&PathBuf::from("a.sp")], 2);
        assert_eq!(waiting.attached.get(&PathBuf::from("b.sp")).copied().unwrap_or(0), 0);
        let mut unheld = queue(&one, &[]);
        assert!(matches!(unheld.take(&one, None, &mut None), Take::Job(0)));
    }

    #[test]
    fn a_worker_moves_on_as_each_deck_empties_and_never_back() {
        println!("pool: a worker on an empty deck joins the fullest deck for each worker, again when that one empties");
        let mut jobs: Vec<Job> = (0..6).map(|_| job("a.sp")).collect();
        jobs.extend((0..4).map(|_| job("b.sp")));
        let mut waiting = queue(&jobs, &[("a.sp", 1), ("b.sp", 0), ("c.sp", 1)]);
        let mut counted = Some(PathBuf::from("c.sp"));

        // 6 jobs for 2 workers on a.sp against 4 for 1 on b.sp
        let Take::Job(first) = waiting.take(&jobs, Some(&PathBuf::from("c.sp")), &mut counted) else { panic!("the worker did not move") };
        assert_eq!(jobs[first].deck, PathBuf::from("b.sp"));
        assert_eq!(counted, Some(PathBuf::from("b.sp")));
        assert_eq!(waiting.attached[&PathBuf::from("c.sp")], 0);

        // Empty b.sp as the pool would, then the worker joins a.sp
        waiting.waiting.retain(|&other| jobs[other].deck != PathBuf::from("b.sp"));
        let Take::Job(second) = waiting.take(&jobs, Some(&PathBuf::from("b.sp")), &mut counted) else { panic!("the worker did not move again") };
        assert_eq!(jobs[second].deck, PathBuf::from("a.sp"));
        assert_eq!(waiting.attached[&PathBuf::from("a.sp")], 2);

        println!("pool: with a.sp down to one job for its two workers, a third worker waits and one of a.sp takes it");
        assert_eq!(second, 0);
        waiting.waiting.retain(|&other| other == 1);
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("c.sp")), &mut Some(PathBuf::from("c.sp"))), Take::Wait));
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("a.sp")), &mut counted), Take::Job(1)));
        assert!(matches!(waiting.take(&jobs, Some(&PathBuf::from("a.sp")), &mut counted), Take::Done));
    }

    #[test]
    fn a_worker_that_dropped_its_deck_is_not_counted_on_it() {
        println!("pool: after a failed load the worker is no longer counted on its deck, so it takes the job");
        let jobs = vec![job("a.sp"), job("a.sp")];
        let mut waiting = queue(&jobs, &[("a.sp", 1)]);
        let mut counted = Some(PathBuf::from("a.sp"));
        assert!(matches!(waiting.take(&jobs, None, &mut counted), Take::Job(0)));
        assert_eq!(waiting.attached[&PathBuf::from("a.sp")], 1);
    }

    #[test]
    fn the_deck_with_most_jobs_per_worker_is_taken_in_either_order() {
        println!("pool: of two unheld decks, the larger is loaded, whichever comes first");
        let mut jobs: Vec<Job> = (0..3).map(|_| job("a.sp")).collect();
        jobs.extend((0..5).map(|_| job("b.sp")));
        let mut waiting = queue(&jobs, &[]);
        assert!(matches!(waiting.take(&jobs, None, &mut None), Take::Job(3)));
        let mut jobs: Vec<Job> = (0..5).map(|_| job("a.sp")).collect();
        jobs.extend((0..3).map(|_| job("b.sp")));
        let mut waiting = queue(&jobs, &[]);
        assert!(matches!(waiting.take(&jobs, None, &mut None), Take::Job(0)));

        println!("pool: 7 jobs on a deck held by one worker beat 3 on an unheld one, and lose to them at 5, in either order");
        for (held, unheld, joins) in [(7, 3, "a.sp"), (5, 3, "b.sp")] {
            for flipped in [false, true] {
                let mut jobs: Vec<Job> = (0..held).map(|_| job("a.sp")).collect();
                let others: Vec<Job> = (0..unheld).map(|_| job("b.sp")).collect();
                if flipped {
                    jobs.splice(0..0, others);
                } else {
                    jobs.extend(others);
                }
                let mut waiting = queue(&jobs, &[("a.sp", 1)]);
                let Take::Job(position) = waiting.take(&jobs, None, &mut None) else { panic!("no job taken") };
                assert_eq!(jobs[position].deck, PathBuf::from(joins), "{} held and {} unheld, flipped {}", held, unheld, flipped);
            }
        }
        let mut empty = queue(&[], &[]);
        assert!(matches!(empty.take(&[], None, &mut None), Take::Done));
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
