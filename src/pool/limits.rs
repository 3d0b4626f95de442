// Limits of one stage: its runs by kind, reruns and model loads, and what they cost
//
// Each stage counts its own jobs from its own inputs and is held to these
// limits before it simulates. The CI plan adds up the same counts, each kind
// of run at its own rate.

use crate::pool::job::Kind;
use std::collections::BTreeMap;

// Core-seconds of one counted run of each kind, from the two-core CI run of a
// clean clone of 7cd9ce3: each stage's wall time on its 2 workers, less its
// deck loads, shared among its kinds by their analysis seconds (characterise
// spent 1.01 times its analysis, the unseen check 1.007)
/// A delay and transition run with its energy window, walked in (0.339 s of analysis over 3,921 runs).
pub const SECONDS_PER_DELAY: f64 = 0.34;
/// An arc confirmation: a walk and one crossing, with no energy window (0.323 s).
pub const SECONDS_PER_CONFIRMATION: f64 = 0.33;
/// One measured slew of a hidden power chain, its share of the walk included (0.229 s over 1,328 slews).
pub const SECONDS_PER_HIDDEN: f64 = 0.23;
/// A pin capacitance run: one ramp away from the state and back (0.132 s).
pub const SECONDS_PER_CAPACITANCE: f64 = 0.13;
/// The capacitance check's step through its resistor and back (0.124 s).
pub const SECONDS_PER_RC: f64 = 0.13;
/// The walk check's run on a plain deck (0.277 s).
pub const SECONDS_PER_WALK: f64 = 0.28;
/// A constraint search run with no energy window, which that run has none
/// of: a dfrtp_1 CLK to Q run with a 1 ns settle after its walk and after its
/// edge took 0.29 s of analysis on one core beside other work.
pub const SECONDS_PER_CONSTRAINT: f64 = 0.3;
/// One state of an operating point on a leakage deck (0.032 s of analysis,
/// 0.052 core-seconds with the leakage check's wait for its largest deck).
pub const SECONDS_PER_STATE: f64 = 0.05;

/// Core-seconds of one deck load on the model set: 0.294 s on the mean of
/// the 166 loads of every stage in the same run (the leakage decks about
/// 0.9 s, the harness decks 0.2 to 0.3 s).
pub const SECONDS_PER_LOAD: f64 = 0.3;

/// Core-seconds of one load of a deck that takes the kit's whole corner
/// section, which only the models check loads, each in a fresh worker: 6.67 s
/// on the mean of its 12 loads in the same run.
pub const SECONDS_PER_SECTION_LOAD: f64 = 7.0;

/// Times that one point may be run again, its stop time doubled each time.
pub const RERUNS: usize = 3;

/// Core-seconds of one counted run of a kind.
pub fn rate(kind: Kind) -> f64 {
    match kind {
        Kind::Delay => SECONDS_PER_DELAY,
        Kind::Confirmation => SECONDS_PER_CONFIRMATION,
        Kind::Hidden => SECONDS_PER_HIDDEN,
        Kind::Capacitance => SECONDS_PER_CAPACITANCE,
        Kind::Rc => SECONDS_PER_RC,
        Kind::Walk => SECONDS_PER_WALK,
        Kind::Constraint => SECONDS_PER_CONSTRAINT,
        Kind::OperatingPoint => SECONDS_PER_STATE,
    }
}

/// Counted runs of each kind. An operating point counts one for each state it
/// solves, and a hidden power chain one for each slew it measures.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Runs(BTreeMap<Kind, usize>);

impl Runs {
    pub fn of(kind: Kind, count: usize) -> Runs {
        let mut runs = Runs::default();
        runs.add(kind, count);
        runs
    }

    pub fn add(&mut self, kind: Kind, count: usize) {
        if count > 0 {
            *self.0.entry(kind).or_default() += count;
        }
    }

    pub fn merge(&mut self, other: &Runs) {
        for (kind, count) in &other.0 {
            self.add(*kind, *count);
        }
    }

    /// Take up to `count` runs of a kind off.
    pub fn remove(&mut self, kind: Kind, count: usize) {
        if let Some(held) = self.0.get_mut(&kind) {
            *held = held.saturating_sub(count);
            if *held == 0 {
                self.0.remove(&kind);
            }
        }
    }

    pub fn get(&self, kind: Kind) -> usize {
        self.0.get(&kind).copied().unwrap_or(0)
    }

    pub fn total(&self) -> usize {
        self.0.values().sum()
    }

    /// Core-seconds of the runs, each kind at its rate.
    pub fn core_seconds(&self) -> f64 {
        self.0.iter().map(|(kind, count)| *count as f64 * rate(*kind)).sum()
    }

    /// The runs as a plan prints them, e.g. "delay 2070, hidden 708".
    pub fn describe(&self) -> String {
        let parts: Vec<String> = self.0.iter().map(|(kind, count)| format!("{} {}", kind.name(), count)).collect();
        if parts.is_empty() { "none".into() } else { parts.join(", ") }
    }
}

impl std::iter::Sum for Runs {
    fn sum<I: Iterator<Item = Runs>>(iter: I) -> Runs {
        let mut total = Runs::default();
        for runs in iter {
            total.merge(&runs);
        }
        total
    }
}

/// Runs of one stage, its rerun allowance and its model loads.
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub stage: &'static str,
    /// runs the stage is held to, reruns left out
    pub runs: Runs,
    /// runs that the plan expects and costs, no more than `runs`
    pub expected: Runs,
    pub reruns: usize,
    /// model loads that the stage is expected to take
    pub loads: usize,
    /// bound on its model loads, rerun batches included
    pub load_bound: usize,
    /// loads of decks that take the kit's whole corner section, expected and bound
    pub section_loads: usize,
}

impl Limits {
    /// Counted runs of the stage.
    pub fn transients(&self) -> usize {
        self.runs.total()
    }

    /// Core-seconds of the stage as planned: its expected runs at their rates
    /// and its expected loads. Reruns are held by count and not costed,
    /// because a clean run takes none.
    pub fn core_seconds(&self) -> f64 {
        self.expected.core_seconds() + self.loads as f64 * SECONDS_PER_LOAD + self.section_loads as f64 * SECONDS_PER_SECTION_LOAD
    }

    /// Runs that may time a slow edge once more at the smaller step: one for
    /// each delay point. They are held apart from the reruns of missed
    /// crossings and not costed, because an estimate that holds takes none.
    pub fn retimes(&self) -> usize {
        self.runs.get(Kind::Delay) + self.runs.get(Kind::Walk)
    }

    /// The stage's run limit, reruns and retimes included.
    pub fn limit(&self) -> usize {
        self.transients() + self.reruns + self.retimes()
    }

    /// The stage's load limit, rerun and section loads included.
    pub fn load_limit(&self) -> usize {
        self.load_bound + self.section_loads
    }

    /// The limits as a stage prints them before simulating.
    pub fn summary(&self, workers: usize) -> String {
        let section = if self.section_loads > 0 { format!(" and {} loads of the kit's whole section", self.section_loads) } else { String::new() };
        format!(
            "planned {} runs ({}) and {} model loads{} ({:.0} core-seconds) on {} workers, limits {} runs with {} reruns and {} points timed again, and {} model loads",
            self.expected.total(),
            self.expected.describe(),
            self.loads,
            section,
            self.core_seconds(),
            workers,
            self.limit(),
            self.reruns,
            self.retimes(),
            self.load_limit()
        )
    }
}

/// Rerun allowance of a stage with `points` points: a tenth of them, and at
/// least RERUNS so that one point can use all of its reruns.
pub fn reruns(points: usize) -> usize {
    if points == 0 { 0 } else { points.div_ceil(10).max(RERUNS) }
}

// A worker takes a job of its own deck while one waits, and only then moves to
// the deck with the most waiting jobs for each of its workers. No job joins a
// batch once it runs, so a deck that a worker leaves has no waiting job for the
// rest of the batch, and each worker loads each deck of a batch once at most.

/// Loads that one batch of `jobs` on `decks` decks and `workers` workers is
/// expected to take: each deck once, and each busy worker once more as the
/// decks empty, within the bound.
pub fn loads(decks: usize, workers: usize, jobs: usize) -> usize {
    (decks.min(jobs) + workers.min(jobs)).min(load_bound(decks, workers, jobs))
}

/// Bound on the loads of one batch: each busy worker loads each deck once at most.
pub fn load_bound(decks: usize, workers: usize, jobs: usize) -> usize {
    jobs.min(workers.min(jobs) * decks)
}

/// A stage that runs one batch of `runs` over `decks` decks on a shared pool,
/// and, with `reruns`, up to RERUNS rerun batches within its allowance.
pub fn batch(stage: &'static str, runs: Runs, decks: usize, workers: usize, reruns: bool) -> Limits {
    let jobs = runs.total();
    let allowed = if reruns { self::reruns(jobs) } else { 0 };
    Limits {
        stage,
        expected: runs.clone(),
        runs,
        reruns: allowed,
        loads: loads(decks, workers, jobs),
        load_bound: load_bound(decks, workers, jobs) + RERUNS * load_bound(decks, workers, allowed),
        section_loads: 0,
    }
}

/// A stage that solves one operating point on each of `cells` leakage decks,
/// each counted as the `states` it solves. A job loads its deck once at most.
pub fn operating_points(stage: &'static str, states: usize, cells: usize) -> Limits {
    let loads = cells.min(states);
    let runs = Runs::of(Kind::OperatingPoint, states);
    Limits { stage, expected: runs.clone(), runs, reruns: 0, loads, load_bound: loads, section_loads: 0 }
}

/// A fresh stage for a check, held to one batch of its runs. It fails before
/// any simulation when the check has more runs than it counted for its cells.
pub fn hold_batch(stage: &'static str, runs: Runs, counted: &Runs, decks: usize, reruns: bool) -> Result<(crate::pool::Stage, Limits, usize), String> {
    if runs.total() > counted.total() {
        return Err(format!("{}: {} runs against a CI plan of {}", stage, runs.total(), counted.total()));
    }
    let mut held = crate::pool::Stage::default();
    let workers = held.workers()?.count();
    let limits = batch(stage, runs, decks, workers, reruns);
    held.hold(&limits);
    Ok((held, limits, workers))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn loads_of_one_batch_are_its_decks_and_busy_workers() {
        println!("limits: one batch over six decks on 2 and 8 workers, fewer jobs than workers, and none");
        assert_eq!(loads(6, 2, 1000), 8);
        assert_eq!(loads(6, 8, 1000), 14);
        assert_eq!(loads(2, 8, 3), 3);
        assert_eq!(loads(1, 2, 100), 2);
        assert_eq!(loads(2, 8, 0), 0);

        println!("limits: the bound is every busy worker on every deck, and never more than the jobs");
        assert_eq!(load_bound(6, 2, 1000), 12);
        assert_eq!(load_bound(6, 8, 1000), 48);
        assert_eq!(load_bound(2, 8, 3), 3);
        assert_eq!(load_bound(6, 8, 0), 0);
    }

    #[test]
    fn a_check_one_run_past_its_count_stops_and_one_at_it_holds() {
        println!("limits: 61 walk runs against 60 counted fail, 60 hold a stage limited to 60 and 6 reruns");
        let counted = Runs::of(Kind::Walk, 60);
        let error = hold_batch("walk check", Runs::of(Kind::Walk, 61), &counted, 12, true).err().expect("past the count must fail");
        assert!(error.contains("walk check: 61 runs against a CI plan of 60"), "{}", error);
        let (_, limits, _) = hold_batch("walk check", Runs::of(Kind::Walk, 60), &counted, 12, true).unwrap();
        assert_eq!((limits.transients(), limits.reruns, limits.retimes()), (60, 6, 60));
        let (_, limits, _) = hold_batch("capacitance check", Runs::of(Kind::Rc, 10), &counted, 2, false).unwrap();
        assert_eq!(limits.reruns, 0);
    }

    #[test]
    fn reruns_are_a_tenth_of_the_points_and_at_least_three() {
        println!("limits: rerun allowances of 0, 1, 30, 31 and 1470 points");
        assert_eq!(reruns(0), 0);
        assert_eq!(reruns(1), RERUNS);
        assert_eq!(reruns(30), 3);
        assert_eq!(reruns(31), 4);
        assert_eq!(reruns(1470), 147);

        println!("limits: a check of 1080 points on 6 decks and 2 workers may load 12 in its batch and in each of 3 rerun batches");
        let unseen = batch("unseen check", Runs::of(Kind::Delay, 1080), 6, 2, true);
        assert_eq!((unseen.reruns, unseen.loads, unseen.load_bound), (108, 8, 48));
        let capacitance = batch("capacitance check", Runs::of(Kind::Rc, 195), 6, 2, false);
        assert_eq!((capacitance.reruns, capacitance.load_bound), (0, 12));
    }

    #[test]
    fn each_kind_is_costed_at_its_own_rate_and_reruns_are_not() {
        println!("limits: 100 delay runs, 30 hidden slews and 12 states with 10 reruns, 5 loads and 2 section loads");
        let mut runs = Runs::of(Kind::Delay, 100);
        runs.add(Kind::Hidden, 30);
        runs.add(Kind::OperatingPoint, 12);
        runs.add(Kind::Constraint, 0);
        assert_eq!(runs.describe(), "delay 100, hidden 30, operating point 12");
        let stage = Limits { stage: "unseen check", runs: runs.clone(), expected: runs.clone(), reruns: reruns(142), loads: 5, load_bound: 20, section_loads: 2 };
        assert_eq!(stage.transients(), 142);
        assert_eq!(stage.retimes(), 100);
        assert_eq!(stage.limit(), 142 + 15 + 100);
        assert_eq!(stage.load_limit(), 22);
        let expected = 100.0 * SECONDS_PER_DELAY + 30.0 * SECONDS_PER_HIDDEN + 12.0 * SECONDS_PER_STATE + 5.0 * SECONDS_PER_LOAD + 2.0 * SECONDS_PER_SECTION_LOAD;
        assert!((stage.core_seconds() - expected).abs() < 1e-9, "{}", stage.core_seconds());

        println!("limits: two kinds swapped change the cost, as their rates differ");
        let mut other = Runs::of(Kind::Delay, 30);
        other.add(Kind::Hidden, 100);
        other.add(Kind::OperatingPoint, 12);
        let swapped = Limits { runs: other.clone(), expected: other, ..stage.clone() };

        println!("limits: the expected runs are costed, the held ones are not");
        let fewer = Limits { expected: Runs::of(Kind::Delay, 100), ..stage.clone() };
        assert_eq!(fewer.limit(), stage.limit());
        assert!((stage.core_seconds() - fewer.core_seconds() - 30.0 * SECONDS_PER_HIDDEN - 12.0 * SECONDS_PER_STATE).abs() < 1e-9);
        assert!((swapped.core_seconds() - stage.core_seconds()).abs() > 1.0);

        println!("limits: every kind is listed once, with a rate of its own");
        let names: std::collections::BTreeSet<&str> = Kind::ALL.iter().map(|kind| kind.name()).collect();
        assert_eq!(names.len(), Kind::ALL.len());
        assert!(Kind::ALL.iter().all(|kind| rate(*kind) > 0.0));

        println!("limits: merged runs add up kind by kind");
        let mut merged = runs.clone();
        merged.merge(&Runs::of(Kind::Delay, 1));
        assert_eq!((merged.get(Kind::Delay), merged.get(Kind::Hidden), merged.total()), (101, 30, 143));
        merged.remove(Kind::Hidden, 40);
        assert_eq!((merged.get(Kind::Hidden), merged.total(), merged.describe()), (0, 113, "delay 101, operating point 12".to_string()));
    }

    #[test]
    fn one_operating_point_loads_each_deck_once() {
        println!("limits: 6 states of 2 cells load 2 decks, 1 state loads 1");
        let two = operating_points("leakage check", 6, 2);
        assert_eq!((two.transients(), two.loads, two.load_bound), (6, 2, 2));
        assert_eq!(two.runs, Runs::of(Kind::OperatingPoint, 6));
        assert_eq!(operating_points("leakage check", 1, 2).loads, 1);
    }
}
