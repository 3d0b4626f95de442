// The pool of one stage: its workers, its limits and the totals of its batches

use crate::pool::job::{Job, JobResult, Kind};
use crate::pool::limits::Limits;
use crate::pool::Workers;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::time::Instant;

/// Counted runs of one kind and their ngspice analysis seconds.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct KindTotals {
    pub runs: usize,
    pub analysis_seconds: f64,
}

/// The worker pool of one stage and the totals of every batch it ran.
#[derive(Default)]
pub struct Stage {
    pub pool: Option<Workers>,
    pub loads: usize,
    /// counted runs: a hidden power chain counts its slews, an operating point its states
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
    /// delay points this stage may time again at the smaller step, within `limit`
    pub retime_limit: Option<usize>,
    pub retimes: usize,
    /// transients run on each deck
    pub by_deck: BTreeMap<PathBuf, usize>,
    /// runs and analysis seconds of each kind
    pub by_kind: BTreeMap<Kind, KindTotals>,
    /// the plan the stage is held to, and when it was held
    pub planned: Option<(Limits, Instant)>,
}

impl Stage {
    /// Hold the stage to the limits of its plan, and start its wall clock.
    pub fn hold(&mut self, plan: &Limits) {
        self.name = plan.stage.to_string();
        self.limit = plan.limit();
        self.rerun_limit = Some(plan.reruns);
        self.retime_limit = Some(plan.retimes());
        self.load_limit = Some(plan.load_limit());
        self.planned = Some((plan.clone(), Instant::now()));
    }

    /// Count reruns against the stage's allowance before they run.
    pub fn allow_reruns(&mut self, count: usize, label: &str) -> Result<(), String> {
        let Some(limit) = self.rerun_limit else {
            return Err(format!("{}: the {} stage has no rerun allowance", label, self.name));
        };
        charge(&mut self.reruns, count, limit).map_err(|run| format!("{}: {} more reruns would pass the {} stage's allowance of {} ({} run)", label, count, self.name, limit, run))
    }

    /// Count delay points timed again at the smaller step against the stage's
    /// allowance before they run.
    pub fn allow_retimes(&mut self, count: usize, label: &str) -> Result<(), String> {
        let Some(limit) = self.retime_limit else {
            return Err(format!("{}: the {} stage has no allowance to time points again", label, self.name));
        };
        charge(&mut self.retimes, count, limit).map_err(|run| {
            format!("{}: {} more points timed again at the smaller step would pass the {} stage's allowance of {} ({} run)", label, count, self.name, limit, run)
        })
    }

    /// The stage's workers, started with the first batch.
    pub fn workers(&mut self) -> Result<&Workers, String> {
        if self.pool.is_none() {
            self.pool = Some(Workers::from_env()?);
        }
        Ok(self.pool.as_ref().unwrap())
    }

    /// Add a batch's results, each to the kind and count of its job.
    pub fn add(&mut self, jobs: &[(Kind, usize)], results: &[JobResult]) {
        self.loads += results.iter().filter(|result| result.loaded).count();
        self.transients += jobs.iter().map(|(_, units)| units).sum::<usize>();
        self.failed += results.iter().filter(|result| !result.ok()).count();
        self.analysis_seconds += results.iter().map(|result| result.analysis_seconds).sum::<f64>();
        self.load_seconds += results.iter().map(|result| result.load_seconds).sum::<f64>();
        for ((kind, units), result) in jobs.iter().zip(results) {
            let totals = self.by_kind.entry(*kind).or_default();
            totals.runs += units;
            totals.analysis_seconds += result.analysis_seconds;
        }
        let workers = results.iter().map(|result| result.worker + 1).max().unwrap_or(0);
        self.workers = self.workers.max(workers);
    }

    /// The totals as a stage prints them after it ran: runs, model loads with
    /// the mean time of one, and the analysis time; then its analysis and wall
    /// seconds against its plan, and each kind's runs and analysis seconds.
    pub fn totals(&self) -> String {
        let mean = if self.loads > 0 { self.load_seconds / self.loads as f64 } else { 0.0 };
        let mut text = format!(
            "{} transients, {} model loads ({:.1} s, {:.3} s each), {:.1} s of ngspice analysis, {} reruns, {} points timed again",
            self.transients, self.loads, self.load_seconds, mean, self.analysis_seconds, self.reruns, self.retimes
        );
        if let Some((plan, started)) = &self.planned {
            let workers = crate::pool::Pool::from_env().map(|pool| pool.workers).unwrap_or(self.workers.max(1));
            let wall = started.elapsed().as_secs_f64();
            text.push_str(&format!(
                "; {:.1} s of analysis and {:.1} s of wall on {} workers, {:.0} core-seconds against a plan of {:.0}",
                self.analysis_seconds,
                wall,
                workers,
                wall * workers as f64,
                plan.core_seconds()
            ));
        }
        for (kind, totals) in &self.by_kind {
            let each = if totals.runs > 0 { totals.analysis_seconds / totals.runs as f64 } else { 0.0 };
            text.push_str(&format!("; {} {} in {:.1} s, {:.3} s each", kind.name(), totals.runs, totals.analysis_seconds, each));
        }
        text
    }
}

/// Add `count` to `used` unless that passes `limit`; else give what was used.
fn charge(used: &mut usize, count: usize, limit: usize) -> Result<(), usize> {
    if *used + count > limit {
        return Err(*used);
    }
    *used += count;
    Ok(())
}

/// Run jobs on the stage's pool, within its limit, and add them to its totals.
/// A job counts as many runs as its units.
pub fn simulate(jobs: Vec<Job>, label: &str, stage: &mut Stage) -> Result<Vec<JobResult>, String> {
    if jobs.is_empty() {
        return Ok(Vec::new());
    }
    if stage.limit == 0 {
        return Err(format!("{}: the stage has no plan, so it has no transient limit", label));
    }
    let counted: usize = jobs.iter().map(|job| job.units).sum();
    if stage.transients + counted > stage.limit {
        return Err(format!(
            "{}: {} more transients would pass the planned limit of {} ({} run)",
            label, counted, stage.limit, stage.transients
        ));
    }

    let Some(load_limit) = stage.load_limit else {
        return Err(format!("{}: the stage has no plan, so it has no load limit", label));
    };

    for job in &jobs {
        *stage.by_deck.entry(job.deck.clone()).or_default() += job.units;
    }
    let kinds: Vec<(Kind, usize)> = jobs.iter().map(|job| (job.kind, job.units)).collect();
    let (results, _) = stage.workers()?.run(jobs, label)?;
    let before = stage.loads;
    stage.add(&kinds, &results);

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
