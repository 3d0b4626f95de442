// CI plan

use crate::cell::Cell;
use crate::characterise::grid::{self, CellPlan, Grids};
use crate::characterise::plan::RERUNS;
use crate::characterise::{cell_path, confirmation_count, groups, netlist_path, quiet_candidates};
use crate::checks::unseen::unseen_points;
use crate::harness::Harness;
use crate::{Failure, Outcome};

/// Core-seconds of one transient on the extracted cells.
pub const SECONDS_PER_TRANSIENT: f64 = 0.45;

/// Core-seconds of one deck load (kit models and circuit).
pub const SECONDS_PER_LOAD: f64 = 6.8;

/// Core-seconds that one CI run may plan: 60 minutes on 2 cores, less a margin.
pub const BUDGET: f64 = 7000.0;

// Fixed allowances in core-seconds, measured with the six cells and rounded up
/// Release build of uxar and its crates from a clean clone (134 measured).
pub const BUILD: f64 = 140.0;
/// `cargo test --release --lib --tests` after the release build, test builds included (255 measured).
pub const UNIT_TESTS: f64 = 260.0;
/// Magic extraction and discovery, run once for the plan and again for the library (2 x 12.5 measured).
pub const NETLISTS: f64 = 30.0;
/// The ignored flow, probe, mapping, walk, leakage, component and power tests of `make checks`,
/// each probe in a process of its own, two at a time (156 s on 2 cores in the CI run of f356ee3).
pub const CHECK_TESTS: f64 = 320.0;
/// Two library writes and the pending list (1.1 measured).
pub const WRITES: f64 = 5.0;
/// Yosys mapping of the register design (0.1 measured), kept as a start-up allowance.
pub const MAPPING: f64 = 5.0;
/// Sign-off run with its five faults on 2 cores (324 s in the CI run of b83abfa, 295 s in that of f356ee3).
/// Each fault runs its command on a clean copy and on the faulty one, and the load-energy
/// and clock `when` faults build uxar again in their copies and write the library there.
pub const SIGNOFF: f64 = 660.0;

/// Steps that are not planned by count, with their allowances.
pub const ALLOWANCES: [(&str, f64); 7] = [
    ("build", BUILD),
    ("unit tests", UNIT_TESTS),
    ("netlists and discovery", NETLISTS),
    ("library writes", WRITES),
    ("check tests", CHECK_TESTS),
    ("mapping", MAPPING),
    ("sign-off", SIGNOFF),
];

/// Transients of one cell in each stage that simulates it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CellCounts {
    pub cell: String,
    pub confirmations: usize,
    pub delay: usize,
    /// pin transients, which the capacitance check runs again
    pub capacitance: usize,
    pub unseen: usize,
    /// each case of each delay arc on the harness and on the plain deck
    pub walk: usize,
    /// steady states, all solved by one operating point on the cell's leakage
    /// deck and counted as a transient each, because the solve grows with them
    /// (sdfxtp_1's 32 states take 3.9 to 5.4 s)
    pub leakage: usize,
    /// one point on the rewired harness and on a plain instance
    pub wiring: usize,
    /// each case of each delay arc at the smallest slew and largest load
    pub load: usize,
    /// every state that leaves the outputs still, of every pin edge, at the grouping slews
    pub hidden_states: usize,
    /// the written state of every group over the rest of its pin's slews, as
    /// if every state were a group of its own
    pub hidden_tables: usize,
    /// fresh runs of the reproduce check: each hidden power table at both ends
    /// and the middle, as if every state were a group of its own; each state of
    /// each output arc at its table's four corners and centre; the operating
    /// point of every state, counted as one transient for each
    pub reproduce: usize,
}

impl CellCounts {
    pub fn characterise(&self) -> usize {
        self.confirmations + self.delay + self.capacitance + self.leakage + self.hidden_states + self.hidden_tables
    }
}

/// Hidden power runs of a cell: the state runs at the grouping slews, and the
/// table runs as if every state were a group of its own. Fails where a pin
/// has no slew axis.
pub fn hidden_counts(cell: &Cell, grids: &Grids) -> Result<(usize, usize), String> {
    let (mut states, mut tables) = (0, 0);
    for pin_edge in &cell.edges {
        let quiet = pin_edge.quiet().count();
        if quiet == 0 {
            continue;
        }
        let slews = grids.hidden_slews(cell, &pin_edge.pin)?.len();
        let grouping = crate::characterise::hidden::grouping_slews(slews).len();
        states += quiet * grouping;
        tables += quiet * (slews - grouping);
    }
    Ok((states, tables))
}

/// Transients of one planned stage, its rerun allowance and its model loads.
#[derive(Clone, Debug, PartialEq)]
pub struct StagePlan {
    pub stage: &'static str,
    pub transients: usize,
    pub reruns: usize,
    /// bound on the loads of the stage's batches, reruns left out
    pub loads: usize,
    /// bound on the loads of its rerun batches
    pub rerun_loads: usize,
}

impl StagePlan {
    /// Core-seconds of the stage run to its limits.
    pub fn core_seconds(&self) -> f64 {
        core_seconds(self.limit(), self.load_limit())
    }

    /// The stage's transient limit, reruns included.
    pub fn limit(&self) -> usize {
        self.transients + self.reruns
    }

    /// The stage's load limit, rerun loads included.
    pub fn load_limit(&self) -> usize {
        self.loads + self.rerun_loads
    }

    /// The plan and its limits as a stage prints them before simulating.
    pub fn summary(&self, workers: usize) -> String {
        format!(
            "planned {} transients and {} model loads ({:.0} core-seconds with reruns) on {} workers, limits {} transients with {} reruns and {} model loads",
            self.transients,
            self.loads,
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

/// Off-grid runs of one arc: every case at every unseen point of its grid.
pub fn unseen_transients(slews: &[f64], loads: &[f64], cases: usize) -> usize {
    unseen_points(slews, loads).len() * cases
}

/// Pin transients: each pin from every quiet candidate state.
pub fn pin_transients(cell: &Cell, pins: usize) -> usize {
    pins * quiet_candidates(cell).len()
}

/// Rerun allowance of a stage with `points` delay points: a tenth of them,
/// and at least RERUNS so that one point can use all of its reruns.
pub fn reruns(points: usize) -> usize {
    if points == 0 { 0 } else { points.div_ceil(10).max(RERUNS) }
}

// Within a batch a worker leaves a deck only when it has no waiting jobs, so a
// deck that no worker holds is loaded once at most, and a worker moves at most
// once onto a deck that another worker holds. A batch on a shared pool therefore
// loads at most once for each of its decks and once for each busy worker.
// Characterise assigns each group's decks to the workers, which then keep to
// them, so it loads once for each worker in each group and never in a batch.

/// Loads of one batch of `transients` on `decks` decks and `workers` workers
/// that share them.
pub fn loads(decks: usize, workers: usize, transients: usize) -> usize {
    decks.min(transients) + workers.min(transients)
}

/// Loads of the characterise stage: each cell's leakage deck once, then one
/// for each worker given a deck by `Workers::assign` in each group of the
/// cells, heaviest first.
pub fn characterise_loads(counts: &[CellCounts], workers: usize) -> usize {
    let ordered: Vec<&CellCounts> = heaviest_first(counts).into_iter().map(|index| &counts[index]).collect();
    counts.len()
        + groups(ordered.len(), workers)
            .into_iter()
            .map(|range| workers.min(ordered[range].iter().map(|cell| cell.characterise() - cell.leakage).sum()))
            .sum::<usize>()
}

/// Table and pin transients of a cell, by which the workers of a group are shared.
pub fn weight(counts: &CellCounts) -> usize {
    counts.delay + counts.capacitance + counts.hidden_states + counts.hidden_tables
}

/// Cell indices, heaviest first. Each worker of a group keeps to one deck, so
/// cells of like weight are grouped together to keep the workers equally busy.
pub fn heaviest_first(counts: &[CellCounts]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..counts.len()).collect();
    order.sort_by_key(|&index| std::cmp::Reverse(weight(&counts[index])));
    order
}

/// A check that runs one batch of `transients` over `decks` decks on a shared
/// pool, and, with `reruns`, up to RERUNS rerun batches within its allowance.
pub fn check_stage(stage: &'static str, transients: usize, decks: usize, workers: usize, reruns: bool) -> StagePlan {
    let allowed = if reruns { self::reruns(transients) } else { 0 };
    StagePlan {
        stage,
        transients,
        reruns: allowed,
        loads: loads(decks, workers, transients),
        rerun_loads: RERUNS * loads(decks, workers, allowed),
    }
}

/// A check that solves one operating point on each of `cells` leakage decks,
/// each counted as the `states` it solves. A job loads its deck once at most.
pub fn operating_point_stage(stage: &'static str, states: usize, cells: usize) -> StagePlan {
    StagePlan { stage, transients: states, reruns: 0, loads: cells.min(states), rerun_loads: 0 }
}

/// A fresh stage for a check, held to its plan. It fails before any simulation
/// when the check has more jobs than the CI plan counted for its cells.
pub fn hold_check(stage: &'static str, jobs: usize, planned: usize, decks: usize, reruns: bool) -> Result<(crate::characterise::Stage, StagePlan, usize), String> {
    if jobs > planned {
        return Err(format!("{}: {} jobs against a CI plan of {} transients", stage, jobs, planned));
    }
    let mut held = crate::characterise::Stage::default();
    let workers = held.workers()?.count();
    let plan = check_stage(stage, jobs, decks, workers, reruns);
    held.hold(&plan);
    Ok((held, plan, workers))
}

/// Counts of one cell from its grid plan, made as if every delay arc confirms.
pub fn count_cell(cell: &Cell, plan: &CellPlan) -> CellCounts {
    CellCounts {
        cell: cell.name.clone(),
        confirmations: confirmation_count(cell),
        delay: plan.transients(),
        capacitance: pin_transients(cell, cell.inputs().count()),
        unseen: plan.arcs.iter().map(|arc| unseen_transients(&arc.slews, &arc.loads, arc.cases)).sum(),
        walk: 2 * confirmation_count(cell),
        leakage: cell.states.len(),
        wiring: 2,
        load: confirmation_count(cell),
        hidden_states: 0,
        hidden_tables: 0,
        reproduce: REPRODUCE_POINTS * confirmation_count(cell) + cell.states.len(),
    }
}

/// Points of each table that the reproduce check runs again: four corners
/// and the centre of an output table, or both ends and the middle of a
/// hidden power table.
pub const REPRODUCE_POINTS: usize = 5;

/// Transients that the CI plan gives a check over the cells, one count of each cell.
pub fn planned(cells: &[Cell], grids: &Grids, count_of: fn(&CellCounts) -> usize) -> Result<usize, String> {
    let mut planned = 0;
    for cell in cells {
        planned += count_of(&count(cell, grids)?);
    }
    Ok(planned)
}

/// Counts of one discovered cell on the corner's grids.
pub fn count(cell: &Cell, grids: &Grids) -> Result<CellCounts, String> {
    let mut counts = count_cell(cell, &grid::plan_cell(cell, grids, true)?);
    (counts.hidden_states, counts.hidden_tables) = hidden_counts(cell, grids)?;
    counts.reproduce += counts.hidden_states;
    Ok(counts)
}

/// The characterise stage of the cells: reruns are allowed on delay points only.
pub fn characterise_stage(counts: &[CellCounts], workers: usize) -> StagePlan {
    let transients = counts.iter().map(CellCounts::characterise).sum();
    StagePlan {
        stage: "characterise",
        transients,
        reruns: reruns(counts.iter().map(|cell| cell.delay + cell.hidden_states + cell.hidden_tables).sum()),
        loads: characterise_loads(counts, workers),
        rerun_loads: 0,
    }
}

/// The stages that simulate, for the cells given: characterise, then the
/// checks, each of which runs one batch over all its cells on a fresh pool.
/// The walked-in check loads two decks of each cell.
pub fn stages(counts: &[CellCounts], workers: usize) -> Vec<StagePlan> {
    let unseen = counts.iter().map(|cell| cell.unseen).sum();
    let capacitance = counts.iter().map(|cell| cell.capacitance).sum();
    let walk = counts.iter().map(|cell| cell.walk).sum();
    let wiring = counts.iter().map(|cell| cell.wiring).sum();
    let load = counts.iter().map(|cell| cell.load).sum();
    let reproduce = counts.iter().map(|cell| cell.reproduce).sum();
    let leakage = counts.iter().map(|cell| cell.leakage).sum();
    vec![
        characterise_stage(counts, workers),
        check_stage("unseen check", unseen, counts.len(), workers, true),
        check_stage("capacitance check", capacitance, counts.len(), workers, false),
        check_stage("walk check", walk, 2 * counts.len(), workers, true),
        check_stage("wiring check", wiring, 2 * counts.len(), workers, true),
        check_stage("load check", load, counts.len(), workers, true),
        check_stage("reproduce check", reproduce, 2 * counts.len(), workers, true),
        operating_point_stage("leakage check", leakage, counts.len()),
    ]
}

/// Planned stages and fixed allowances against the budget.
pub fn total(stages: &[StagePlan]) -> f64 {
    stages.iter().map(StagePlan::core_seconds).sum::<f64>() + ALLOWANCES.iter().map(|(_, seconds)| seconds).sum::<f64>()
}

/// Refuse a plan over the budget.
pub fn judge(total: f64) -> Result<(), String> {
    if total.is_finite() && total <= BUDGET {
        Ok(())
    } else {
        Err(format!("the CI plan of {:.0} core-seconds is over the budget of {:.0}", total, BUDGET))
    }
}

/// Print the CI plan of the cells and fail when it is over the budget.
pub fn command(corner_name: &str, names: &[String]) -> Outcome {
    let corner = crate::kit::corner(corner_name)?;
    let workers = crate::characterise::pool::Pool::from_env()?.workers;
    let grids = Grids::load(corner)?;

    // Count each cell, refusing one that characterise could not load
    let mut counts = Vec::new();
    for name in names {
        let name = crate::kit::full_name(name);
        let cell = Cell::load(&cell_path(&name))?;
        let netlist = netlist_path(&name);
        if !netlist.exists() {
            return Err(Failure::new(format!("{} is missing: run make netlists", netlist.display())));
        }
        Harness::new(&cell, corner, &netlist)?;
        let cell_counts = count(&cell, &grids)?;
        println!(
            "plan: {} has {} confirmation, {} delay, {} capacitance (and as many in the capacitance check), {} hidden power state and at most {} hidden power table, {} unseen, {} walked-in, {} wiring, {} load and {} reproduce transients, and one operating point for its {} states, counted as {} transients, in characterisation and in the leakage check",
            cell_counts.cell,
            cell_counts.confirmations,
            cell_counts.delay,
            cell_counts.capacitance,
            cell_counts.hidden_states,
            cell_counts.hidden_tables,
            cell_counts.unseen,
            cell_counts.walk,
            cell_counts.wiring,
            cell_counts.load,
            cell_counts.reproduce,
            cell.states.len(),
            cell_counts.leakage
        );
        counts.push(cell_counts);
    }
    if counts.is_empty() {
        return Err(Failure::new("plan: no cells given"));
    }

    // Print the stages, then the allowances
    let stages = stages(&counts, workers);
    println!(
        "plan: corner {} on {} workers, {} s a transient, {} s a model load",
        corner.name, workers, SECONDS_PER_TRANSIENT, SECONDS_PER_LOAD
    );
    println!(
        "{:<24} {:>10} {:>14} {:>11} {:>11} {:>12}",
        "stage", "transients", "reruns allowed", "model loads", "rerun loads", "core-seconds"
    );
    for stage in &stages {
        println!(
            "{:<24} {:>10} {:>14} {:>11} {:>11} {:>12.0}",
            stage.stage,
            stage.transients,
            stage.reruns,
            stage.loads,
            stage.rerun_loads,
            stage.core_seconds()
        );
    }
    for (name, seconds) in ALLOWANCES {
        println!("{:<24} {:>10} {:>14} {:>11} {:>11} {:>12.0}", name, "-", "-", "-", "-", seconds);
    }
    let total = total(&stages);
    println!("{:<24} {:>10} {:>14} {:>11} {:>11} {:>12.0}", "total", "", "", "", "", total);
    judge(total)?;
    println!("plan: {:.0} core-seconds of {:.0}", total, BUDGET);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Arc, Case, Direction, Edge, Group, Pin, Rails, Role};
    use crate::characterise::grid::ArcPlan;
    use crate::characterise::results::Table;
    use crate::checks::unseen::{plan_points, JudgedArc};
    use std::collections::BTreeMap;

    fn case(related_edge: Edge, output_edge: Edge, levels: [u8; 2]) -> Case {
        Case {
            related_edge,
            output_edge,
            inputs: BTreeMap::from([("CLK".to_string(), levels[0]), ("D".to_string(), levels[1])]),
            loop_nets: BTreeMap::new(),
            walk: None,
            after: None,
        }
    }

    fn arc(related_pin: &str, timing_type: &str, cases: Vec<Case>) -> Arc {
        Arc {
            related_pin: related_pin.into(),
            pin: "Q".into(),
            timing_type: timing_type.into(),
            timing_sense: "non_unate".into(),
            when: None,
            cases,
            confirmed: None,
            confirm_note: None,
        }
    }

    fn pin(name: &str, direction: Direction, role: Role) -> Pin {
        Pin { name: name.into(), direction, role, clock: role == Role::Clock, function: None }
    }

    /// A made-up flip-flop: CLK->Q with two cases, D->Q combinational with one,
    /// and a setup arc whose two cases repeat one CLK->Q state and add one new.
    fn small_cell() -> Cell {
        Cell {
            name: "small".into(),
            kit: "none".into(),
            ports: vec!["CLK".into(), "D".into(), "Q".into()],
            rails: Rails { power: "VPWR".into(), ground: "VGND".into(), nwell: None, pwell: None },
            pins: vec![pin("CLK", Direction::Input, Role::Clock), pin("D", Direction::Input, Role::Data), pin("Q", Direction::Output, Role::Output)],
            stages: Vec::new(),
            loops: Vec::new(),
            group: Group::default(),
            arcs: vec![
                arc("CLK", "rising_edge", vec![case(Edge::Rise, Edge::Rise, [0, 1]), case(Edge::Rise, Edge::Fall, [0, 0])]),
                arc("D", "combinational", vec![case(Edge::Rise, Edge::Rise, [1, 0])]),
                arc("CLK", "setup_rising", vec![case(Edge::Rise, Edge::Rise, [0, 1]), case(Edge::Rise, Edge::Rise, [1, 1])]),
            ],
            findings: Vec::new(),
            states: vec![state(0, 1, 1), state(1, 0, 0), state(1, 1, 1)],
            edges: Vec::new(),
        }
    }

    fn state(clock: u8, data: u8, output: u8) -> crate::cell::State {
        crate::cell::State {
            inputs: BTreeMap::from([("CLK".to_string(), clock), ("D".to_string(), data)]),
            loop_nets: BTreeMap::new(),
            outputs: BTreeMap::from([("Q".to_string(), output)]),
        }
    }

    /// CLK->Q on 3 slews by 4 loads, D->Q on 2 by 2.
    fn small_plan() -> CellPlan {
        CellPlan {
            arcs: vec![
                ArcPlan { arc: 0, slews: vec![1e-11, 1e-10, 1e-9], loads: vec![1e-15, 1e-14, 5e-14, 1e-13], cases: 2 },
                ArcPlan { arc: 1, slews: vec![1e-11, 1e-9], loads: vec![1e-15, 1e-13], cases: 1 },
            ],
        }
    }

    #[test]
    fn small_cell_counts_match_a_count_by_hand() {
        println!("budget: the made-up cell counted in the test and by the plan");
        let counts = count_cell(&small_cell(), &small_plan());

        // One per delay case: 2 + 1
        assert_eq!(counts.confirmations, 3);
        // 3 x 4 x 2 + 2 x 2 x 1
        assert_eq!(counts.delay, 28);
        // 2 pins from 4 states: (0,1) rise, (0,0) fall, (1,0) rise, (1,1) rise
        assert_eq!(counts.capacitance, 8);
        // 2 x 3 points x 2 cases + 1 x 1 point x 1 case
        assert_eq!(counts.unseen, 13);
        println!("budget: {:?}", counts);
    }

    #[test]
    fn the_unseen_count_is_what_the_check_plans() {
        println!("budget: the unseen check plans the made-up cell's tables as the budget counts them");
        let cell = small_cell();
        let plan = small_plan();
        let mut written = Vec::new();
        for arc_plan in &plan.arcs {
            let arc = &cell.arcs[arc_plan.arc];
            let table = || Table {
                index_1: arc_plan.slews.clone(),
                index_2: arc_plan.loads.clone(),
                values: arc_plan.slews.iter().map(|slew| arc_plan.loads.iter().map(|load| 1e-10 + 0.5 * slew + 4e3 * load).collect()).collect(),
            };
            let mut tables = Vec::new();
            for (edge, delay, transition) in [(Edge::Rise, "cell_rise", "rise_transition"), (Edge::Fall, "cell_fall", "fall_transition")] {
                if arc.cases.iter().any(|case| case.output_edge == edge) {
                    tables.push((delay.to_string(), table()));
                    tables.push((transition.to_string(), table()));
                }
            }
            written.push(JudgedArc {
                cell: cell.name.clone(),
                related_pin: arc.related_pin.clone(),
                pin: arc.pin.clone(),
                timing_type: arc.timing_type.clone(),
                tables,
                ..JudgedArc::default()
            });
        }
        let (points, _) = plan_points(std::slice::from_ref(&cell), &written).unwrap();
        println!("budget: the check plans {} points", points.len());
        assert_eq!(points.len(), count_cell(&cell, &plan).unseen);
    }

    #[test]
    fn stage_rows_of_two_small_cells() {
        println!("budget: two made-up cells on 2 workers");
        let counts = count_cell(&small_cell(), &small_plan());
        let stages = stages(&[counts.clone(), counts], 2);

        // Each leakage deck once with a transient for each of its 3 states,
        // then one group: a deck for each worker, and no load after that
        assert_eq!(stages[0], StagePlan { stage: "characterise", transients: 84, reruns: 6, loads: 4, rerun_loads: 0 });
        assert_eq!((stages[0].limit(), stages[0].load_limit()), (90, 4));
        assert!((stages[0].core_seconds() - (90.0 * 0.45 + 4.0 * 6.8)).abs() < 1e-9);

        // The checks: 2 decks and 2 workers in the batch and in each of 3 rerun batches
        assert_eq!(stages[1], StagePlan { stage: "unseen check", transients: 26, reruns: 3, loads: 4, rerun_loads: 12 });
        assert_eq!(stages[2], StagePlan { stage: "capacitance check", transients: 16, reruns: 0, loads: 4, rerun_loads: 0 });
        assert_eq!(stages[2].load_limit(), 4);

        // The leakage check loads each cell's leakage deck once, for one operating point of its 3 states
        let leakage = stages.iter().find(|stage| stage.stage == "leakage check").unwrap();
        assert_eq!(*leakage, StagePlan { stage: "leakage check", transients: 6, reruns: 0, loads: 2, rerun_loads: 0 });
        assert_eq!(operating_point_stage("leakage check", 1, 2).loads, 1);
        for stage in &stages {
            println!("budget: {:?}, {:.2} core-seconds", stage, stage.core_seconds());
        }
    }

    fn made_up(cell: &str, confirmations: usize, cases: usize, capacitance: usize) -> CellCounts {
        CellCounts {
            cell: cell.into(),
            confirmations,
            delay: 49 * cases,
            capacitance,
            ..CellCounts::default()
        }
    }

    #[test]
    fn loads_of_one_batch_are_its_decks_and_busy_workers() {
        println!("budget: one batch over six decks on 2 and 8 workers, fewer jobs than workers, and none");
        assert_eq!(loads(6, 2, 1000), 8);
        assert_eq!(loads(6, 8, 1000), 14);
        assert_eq!(loads(2, 8, 3), 5);
        assert_eq!(loads(2, 8, 0), 0);
    }

    #[test]
    fn characterise_loads_follow_the_groups() {
        println!("budget: two cells of 7 by 7 grids in one group and in two");
        let cells = [made_up("first", 2, 2, 8), made_up("second", 4, 4, 0)];

        // Two leakage decks, then one group on 2 and on 8 workers, two groups on 1 worker
        assert_eq!(characterise_loads(&cells, 2), 2 + 2);
        assert_eq!(characterise_loads(&cells, 8), 2 + 8);
        assert_eq!(characterise_loads(&cells, 1), 2 + 2);
        assert_eq!(characterise_loads(&[], 2), 0);

        println!("budget: cells of unequal weight in either order are taken heaviest first");
        let light = made_up("light", 1, 1, 2);
        let heavy = made_up("heavy", 1, 3, 2);
        assert_eq!(heaviest_first(&[light.clone(), heavy.clone()]), vec![1, 0]);
        assert_eq!(heaviest_first(&[heavy, light]), vec![0, 1]);

        println!("budget: a group with fewer jobs than workers loads only the busy ones");
        assert_eq!(characterise_loads(&[made_up("tiny", 1, 0, 2)], 8), 1 + 3);
    }

    #[test]
    fn a_check_one_job_past_its_plan_stops_and_one_at_it_holds() {
        println!("plan: 61 walk jobs against 60 planned fail, 60 hold a stage limited to 60 and 6 reruns");
        let error = hold_check("walk check", 61, 60, 12, true).err().expect("past the plan must fail");
        assert!(error.contains("walk check: 61 jobs against a CI plan of 60"), "{}", error);
        let (_, plan, _) = hold_check("walk check", 60, 60, 12, true).unwrap();
        assert_eq!((plan.transients, plan.reruns), (60, 6));
        let (_, plan, _) = hold_check("capacitance check", 10, 60, 2, false).unwrap();
        assert_eq!(plan.reruns, 0);
    }

    #[test]
    fn reruns_are_a_tenth_of_the_points_and_at_least_three() {
        println!("budget: rerun allowances of 0, 1, 30, 31 and 1470 points");
        assert_eq!(reruns(0), 0);
        assert_eq!(reruns(1), RERUNS);
        assert_eq!(reruns(30), 3);
        assert_eq!(reruns(31), 4);
        assert_eq!(reruns(1470), 147);

        println!("budget: a check of 1080 points on 6 decks and 2 workers may load 8 in each of 3 rerun batches");
        let unseen = check_stage("unseen check", 1080, 6, 2, true);
        assert_eq!((unseen.reruns, unseen.loads, unseen.rerun_loads), (108, 8, 24));
        let capacitance = check_stage("capacitance check", 195, 6, 2, false);
        assert_eq!((capacitance.reruns, capacitance.rerun_loads), (0, 0));
    }

    #[test]
    fn a_plan_just_under_the_budget_passes_and_just_over_fails() {
        let fixed: f64 = ALLOWANCES.iter().map(|(_, seconds)| seconds).sum();
        let room = ((BUDGET - fixed) / SECONDS_PER_TRANSIENT).floor() as usize;
        let under = [StagePlan { stage: "characterise", transients: room, reruns: 0, loads: 0, rerun_loads: 0 }];
        let over = [StagePlan { stage: "characterise", transients: room + 1, reruns: 0, loads: 0, rerun_loads: 0 }];
        println!("budget: {:.2} and {:.2} core-seconds against {}", total(&under), total(&over), BUDGET);
        assert!(total(&under) > BUDGET - SECONDS_PER_TRANSIENT);
        assert!(judge(total(&under)).is_ok());
        assert!(judge(total(&over)).unwrap_err().contains("over the budget"));
        assert!(judge(BUDGET + 0.01).is_err());
        assert!(judge(BUDGET - 0.01).is_ok());
        assert!(judge(f64::NAN).is_err());
    }

    #[test]
    fn reruns_and_their_loads_count_in_the_core_seconds() {
        println!("budget: 100 transients with 10 reruns and 5 loads with 20 rerun loads");
        let stage = StagePlan { stage: "unseen check", transients: 100, reruns: reruns(100), loads: 5, rerun_loads: 20 };
        assert_eq!(stage.limit(), 110);
        assert_eq!(stage.load_limit(), 25);
        assert!((stage.core_seconds() - (110.0 * 0.45 + 25.0 * 6.8)).abs() < 1e-9);
    }
}
