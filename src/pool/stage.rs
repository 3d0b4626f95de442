// The pool of one stage: its workers, its limits and the totals of its batches

use crate::pool::job::{Job, JobResult};
use crate::pool::limits::Limits;
use crate::pool::Workers;
use std::path::PathBuf;

/// The worker pool of one stage and the totals of every batch it ran.
#[derive(Default)]
pub struct Stage {
    pub pool: Option<Workers>,
    pub loads: usize,
    pub transients: usize,
    pub failed: usize,
    pub analysis_seconds: f64,
    /// seconds that the workers took to load decks
    pub load_seconds: f64,
    pub workers: usize,
    /// transients this stage may run, reruns included, from its plan; nothing runs before it is set
    pub limit: usize,
    /// stage named in limit messages
    pub name: String,
    /// reruns this stage may run within `limit`
    pub rerun_limit: Option<usize>,
    pub reruns: usize,
    /// model loads this stage may take, rerun loads included
    pub load_limit: Option<usize>,
    /// transients run on each deck
    pub by_deck: std::collections::BTreeMap<PathBuf, usize>,
}

impl Stage {
    /// Hold the stage to the limits of its plan.
    pub fn hold(&mut self, plan: &Limits) {
        self.name = plan.stage.to_string();
        self.limit = plan.limit();
        self.rerun_limit = Some(plan.reruns);
        self.load_limit = Some(plan.load_limit());
    }

    /// Count reruns against the stage's allowance before they run.
    pub fn allow_reruns(&mut self, count: usize, label: &str) -> Result<(), String> {
        let Some(limit) = self.rerun_limit else {
            return Err(format!("{}: the {} stage has no rerun allowance", label, self.name));
        };
        if self.reruns + count > limit {
            return Err(format!(
                "{}: {} more reruns would pass the {} stage's allowance of {} ({} run)",
                label, count, self.name, limit, self.reruns
            ));
        }
        self.reruns += count;
        Ok(())
    }

    /// The stage's workers, started with the first batch.
    pub fn workers(&mut self) -> Result<&Workers, String> {
        if self.pool.is_none() {
            self.pool = Some(Workers::from_env()?);
        }
        Ok(self.pool.as_ref().unwrap())
    }

    pub fn add(&mut self, results: &[JobResult]) {
        self.loads += results.iter().filter(|result| result.loaded).count();
        self.transients += results.len();
        self.failed += results.iter().filter(|result| !result.ok()).count();
        self.analysis_seconds += results.iter().map(|result| result.analysis_seconds).sum::<f64>();
        self.load_seconds += results.iter().map(|result| result.load_seconds).sum::<f64>();
        let workers = results.iter().map(|result| result.worker + 1).max().unwrap_or(0);
        self.workers = self.workers.max(workers);
    }
}

impl Stage {
    /// The totals as a stage prints them after it ran: transients, model loads
    /// with the mean time of one, and the analysis time.
    pub fn totals(&self) -> String {
        let mean = if self.loads > 0 { self.load_seconds / self.loads as f64 } else { 0.0 };
        format!(
            "{} transients, {} model loads ({:.1} s, {:.3} s each), {:.1} s of ngspice analysis",
            self.transients, self.loads, self.load_seconds, mean, self.analysis_seconds
        )
    }
}

/// Run jobs on the stage's pool, within its limit, and add them to its totals.
pub fn simulate(jobs: Vec<Job>, label: &str, stage: &mut Stage) -> Result<Vec<JobResult>, String> {
    if jobs.is_empty() {
        return Ok(Vec::new());
    }
    if stage.limit == 0 {
        return Err(format!("{}: the stage has no plan, so it has no transient limit", label));
    }
    if stage.transients + jobs.len() > stage.limit {
        return Err(format!(
            "{}: {} more transients would pass the planned limit of {} ({} run)",
            label,
            jobs.len(),
            stage.limit,
            stage.transients
        ));
    }

    let Some(load_limit) = stage.load_limit else {
        return Err(format!("{}: the stage has no plan, so it has no load limit", label));
    };

    for job in &jobs {
        *stage.by_deck.entry(job.deck.clone()).or_default() += 1;
    }
    let (results, _) = stage.workers()?.run(jobs, label)?;
    let before = stage.loads;
    stage.add(&results);

    // Check the loads once the batch has run, as a worker reports a load with its result
    if stage.loads > load_limit {
        return Err(format!(
            "{}: the {} stage has taken {} model loads, past its limit of {} ({} in this batch)",
            label,
            stage.name,
            stage.loads,
            load_limit,
            stage.loads - before
        ));
    }
    Ok(results)
}
