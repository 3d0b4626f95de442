// Limits of one stage: its transients, reruns and model loads, and what they cost
//
// Each stage counts its own jobs from its own inputs and is held to these
// limits before it simulates. The CI plan adds up the same counts.

/// Core-seconds of one transient on the extracted cells.
pub const SECONDS_PER_TRANSIENT: f64 = 0.45;

/// Core-seconds of one deck load (the corner's model set and the circuit):
/// 0.485 s on the mean of the 88 loads of every stage in the two-core CI run
/// of 4ac72c8 (the leakage decks about 1 s, the harness decks 0.2 to 0.3 s).
pub const SECONDS_PER_LOAD: f64 = 0.5;

/// Core-seconds of one load of a deck that takes the kit's whole corner
/// section, which only the models check loads, each in a fresh worker: 7.95 s
/// on the mean of its 7 loads in the two-core CI run of 4ac72c8.
pub const SECONDS_PER_SECTION_LOAD: f64 = 8.0;

/// Times that one point may be run again, its stop time doubled each time.
pub const RERUNS: usize = 3;

/// Transients of one stage, its rerun allowance and its model loads.
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub stage: &'static str,
    pub transients: usize,
    pub reruns: usize,
    /// bound on the loads of the stage's batches, reruns left out
    pub loads: usize,
    /// bound on the loads of its rerun batches
    pub rerun_loads: usize,
    /// bound on its loads of decks that take the kit's whole corner section
    pub section_loads: usize,
}

impl Limits {
    /// Core-seconds of the stage run to its limits.
    pub fn core_seconds(&self) -> f64 {
        core_seconds(self.limit(), self.loads + self.rerun_loads) + self.section_loads as f64 * SECONDS_PER_SECTION_LOAD
    }

    /// The stage's transient limit, reruns included.
    pub fn limit(&self) -> usize {
        self.transients + self.reruns
    }

    /// The stage's load limit, rerun and section loads included.
    pub fn load_limit(&self) -> usize {
        self.loads + self.rerun_loads + self.section_loads
    }

    /// The limits as a stage prints them before simulating.
    pub fn summary(&self, workers: usize) -> String {
        let section = if self.section_loads > 0 { format!(" and {} loads of the kit's whole section", self.section_loads) } else { String::new() };
        format!(
            "planned {} transients and {} model loads{} ({:.0} core-seconds with reruns) on {} workers, limits {} transients with {} reruns and {} model loads",
            self.transients,
            self.loads,
            section,
            self.core_seconds(),
            workers,
            self.limit(),
            self.reruns,
            self.load_limit()
        )
    }
}

pub fn core_seconds(transients: usize, loads: usize) -> f64 {
    transients as f64 * SECONDS_PER_TRANSIENT + loads as f64 * SECONDS_PER_LOAD
}

/// Rerun allowance of a stage with `points` points: a tenth of them, and at
/// least RERUNS so that one point can use all of its reruns.
pub fn reruns(points: usize) -> usize {
    if points == 0 { 0 } else { points.div_ceil(10).max(RERUNS) }
}

// Within a batch a worker leaves a deck only when it has no waiting jobs, so a
// deck that no worker holds is loaded once at most, and a worker moves at most
// once onto a deck that another worker holds. A batch on a shared pool therefore
// loads at most once for each of its decks and once for each busy worker.

/// Loads of one batch of `transients` on `decks` decks and `workers` workers
/// that share them.
pub fn loads(decks: usize, workers: usize, transients: usize) -> usize {
    decks.min(transients) + workers.min(transients)
}

/// A stage that runs one batch of `transients` over `decks` decks on a shared
/// pool, and, with `reruns`, up to RERUNS rerun batches within its allowance.
pub fn batch(stage: &'static str, transients: usize, decks: usize, workers: usize, reruns: bool) -> Limits {
    let allowed = if reruns { self::reruns(transients) } else { 0 };
    Limits {
        stage,
        transients,
        reruns: allowed,
        loads: loads(decks, workers, transients),
        rerun_loads: RERUNS * loads(decks, workers, allowed),
        section_loads: 0,
    }
}

/// A stage that solves one operating point on each of `cells` leakage decks,
/// each counted as the `states` it solves. A job loads its deck once at most.
pub fn operating_points(stage: &'static str, states: usize, cells: usize) -> Limits {
    Limits { stage, transients: states, reruns: 0, loads: cells.min(states), rerun_loads: 0, section_loads: 0 }
}

/// A fresh stage for a check, held to one batch of its jobs. It fails before
/// any simulation when the check has more jobs than it counted for its cells.
pub fn hold_batch(stage: &'static str, jobs: usize, counted: usize, decks: usize, reruns: bool) -> Result<(crate::pool::Stage, Limits, usize), String> {
    if jobs > counted {
        return Err(format!("{}: {} jobs against a CI plan of {} transients", stage, jobs, counted));
    }
    let mut held = crate::pool::Stage::default();
    let workers = held.workers()?.count();
    let limits = batch(stage, jobs, decks, workers, reruns);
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
        assert_eq!(loads(2, 8, 3), 5);
        assert_eq!(loads(2, 8, 0), 0);
    }

    #[test]
    fn a_check_one_job_past_its_count_stops_and_one_at_it_holds() {
        println!("limits: 61 walk jobs against 60 counted fail, 60 hold a stage limited to 60 and 6 reruns");
        let error = hold_batch("walk check", 61, 60, 12, true).err().expect("past the count must fail");
        assert!(error.contains("walk check: 61 jobs against a CI plan of 60"), "{}", error);
        let (_, limits, _) = hold_batch("walk check", 60, 60, 12, true).unwrap();
        assert_eq!((limits.transients, limits.reruns), (60, 6));
        let (_, limits, _) = hold_batch("capacitance check", 10, 60, 2, false).unwrap();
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

        println!("limits: a check of 1080 points on 6 decks and 2 workers may load 8 in each of 3 rerun batches");
        let unseen = batch("unseen check", 1080, 6, 2, true);
        assert_eq!((unseen.reruns, unseen.loads, unseen.rerun_loads), (108, 8, 24));
        let capacitance = batch("capacitance check", 195, 6, 2, false);
        assert_eq!((capacitance.reruns, capacitance.rerun_loads), (0, 0));
    }

    #[test]
    fn reruns_and_their_loads_count_in_the_core_seconds() {
        println!("limits: 100 transients with 10 reruns and 5 loads with 20 rerun loads");
        let stage = Limits { stage: "unseen check", transients: 100, reruns: reruns(100), loads: 5, rerun_loads: 20, section_loads: 0 };
        assert_eq!(stage.limit(), 110);
        assert_eq!(stage.load_limit(), 25);
        assert!((stage.core_seconds() - (110.0 * SECONDS_PER_TRANSIENT + 25.0 * SECONDS_PER_LOAD)).abs() < 1e-9);
        let section = Limits { section_loads: 2, ..stage };
        assert_eq!(section.load_limit(), 27);
        assert!((section.core_seconds() - (110.0 * SECONDS_PER_TRANSIENT + 25.0 * SECONDS_PER_LOAD + 2.0 * SECONDS_PER_SECTION_LOAD)).abs() < 1e-9);
    }

    #[test]
    fn one_operating_point_loads_each_deck_once() {
        println!("limits: 6 states of 2 cells load 2 decks, 1 state loads 1");
        assert_eq!(operating_points("leakage check", 6, 2), Limits { stage: "leakage check", transients: 6, reruns: 0, loads: 2, rerun_loads: 0, section_loads: 0 });
        assert_eq!(operating_points("leakage check", 1, 2).loads, 1);
    }
}
