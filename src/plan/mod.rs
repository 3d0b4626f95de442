// CI plan: every stage's count of its own runs, costed and held to the budget
//
// Each stage and check counts its own runs by kind from its cells and grids,
// and is held to that count before it simulates. The plan costs each kind at
// its measured rate, adds the fixed allowances, prints the table and refuses a
// plan over the budget.

use crate::cell::Cell;
use crate::characterise::{self, grid::{CellPlan, Grids}};
use crate::checks::{capacitance, leakage, load, models, reproduce, unseen, walk, wiring};
use crate::harness::Harness;
use crate::paths::{cell_path, netlist_path};
use crate::pool::job::Kind;
use crate::pool::limits::{batch, operating_points, rate, Limits, Runs, SECONDS_PER_LOAD, SECONDS_PER_SECTION_LOAD};
use crate::{Failure, Outcome};

/// Core-seconds that one CI run may plan: 60 minutes on 2 cores is 7,200,
/// less the 10% by which the plan may miss what a run takes.
pub const BUDGET: f64 = 6500.0;

// Fixed allowances in core-seconds: each step's wall time on 2 cores in the
// CI run of a clean clone of 20fc8bf, times two, rounded up
/// Release build of uxar and its crates from a clean clone (56 s).
pub const BUILD: f64 = 115.0;
/// `cargo test --release --lib --tests` after the release build, test builds included (74 s).
pub const UNIT_TESTS: f64 = 150.0;
/// Magic extraction and discovery, run once for the plan and again for the library (8 s each).
pub const NETLISTS: f64 = 35.0;
/// The ignored flow, probe, walk, leakage and power tests of `make checks`,
/// each probe in a process of its own, two at a time (27 s).
pub const CHECK_TESTS: f64 = 55.0;
/// Two library writes and the pending list (under 1 s each).
pub const WRITES: f64 = 5.0;
/// Yosys mapping of the register design (under 1 s), kept as a start-up allowance.
pub const MAPPING: f64 = 5.0;
/// Sign-off run with its five faults (130 s). Each fault runs its command on a
/// clean copy and on the faulty one, and the load-energy and clock `when`
/// faults build uxar again in their copies and write the library there.
pub const SIGNOFF: f64 = 260.0;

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

/// Runs of one cell in characterisation and in each check that simulates it.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CellCounts {
    pub characterise: characterise::Counts,
    pub unseen: Runs,
    pub capacitance: Runs,
    pub walk: Runs,
    pub wiring: Runs,
    pub load: Runs,
    pub reproduce: Runs,
    /// the reproduce check's runs with the hidden power groups the plan expects
    pub reproduce_expected: Runs,
    pub leakage: Runs,
    pub models: Runs,
}

/// Counts of one cell from its grid plan, made as if every delay arc
/// confirms, with no hidden power.
pub fn count_plan(cell: &Cell, plan: &CellPlan) -> CellCounts {
    CellCounts {
        characterise: characterise::count_plan(cell, plan),
        unseen: Runs::of(Kind::Delay, unseen::count_plan(plan)),
        capacitance: capacitance::count(cell),
        walk: walk::count(cell),
        wiring: wiring::count(cell),
        load: load::count(cell),
        reproduce: reproduce::count_with(cell, 0),
        reproduce_expected: reproduce::count_with(cell, 0),
        leakage: leakage::count(cell),
        models: models::count(cell),
    }
}

/// Counts of one discovered cell on the corner's grids.
pub fn count(cell: &Cell, grids: &Grids) -> Result<CellCounts, String> {
    Ok(CellCounts {
        characterise: characterise::count(cell, grids)?,
        unseen: unseen::count(cell, grids)?,
        capacitance: capacitance::count(cell),
        walk: walk::count(cell),
        wiring: wiring::count(cell),
        load: load::count(cell),
        reproduce: reproduce::count(cell, grids)?,
        reproduce_expected: reproduce::count_expected(cell, grids)?,
        leakage: leakage::count(cell),
        models: models::count(cell),
    })
}

/// The stages that simulate, for the cells given: characterise, then the
/// checks, each of which runs one batch over all its cells on a fresh pool.
/// The walked-in check loads two decks of each cell.
pub fn stages(counts: &[CellCounts], workers: usize) -> Vec<Limits> {
    let sum = |pick: fn(&CellCounts) -> &Runs| counts.iter().map(|cell| pick(cell).clone()).sum::<Runs>();
    let cells: Vec<characterise::Counts> = counts.iter().map(|cell| cell.characterise.clone()).collect();
    vec![
        characterise::limits(&cells, workers),
        models::limits(counts.len(), cells.iter().map(|cell| cell.leakage).sum(), workers),
        batch("unseen check", sum(|cell| &cell.unseen), counts.len(), workers, true),
        batch("capacitance check", sum(|cell| &cell.capacitance), counts.len(), workers, false),
        batch("walk check", sum(|cell| &cell.walk), 2 * counts.len(), workers, true),
        batch("wiring check", sum(|cell| &cell.wiring), 2 * counts.len(), workers, true),
        batch("load check", sum(|cell| &cell.load), counts.len(), workers, true),
        Limits { expected: sum(|cell| &cell.reproduce_expected), ..batch("reproduce check", sum(|cell| &cell.reproduce), 2 * counts.len(), workers, true) },
        operating_points("leakage check", sum(|cell| &cell.leakage).total(), counts.len()),
    ]
}

/// Planned stages and fixed allowances against the budget.
pub fn total(stages: &[Limits]) -> f64 {
    stages.iter().map(Limits::core_seconds).sum::<f64>() + ALLOWANCES.iter().map(|(_, seconds)| seconds).sum::<f64>()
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
    let workers = crate::pool::Pool::from_env()?.workers;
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
            "plan: {} has {} confirmation, {} delay, {} capacitance, {} hidden power state and at most {} hidden power table runs, and one operating point for its {} states, in characterisation; {} unseen, {} capacitance, {} walked-in, {} wiring, {} load, {} reproduce, {} leakage and {} models check runs",
            cell_counts.characterise.cell,
            cell_counts.characterise.confirmations,
            cell_counts.characterise.delay,
            cell_counts.characterise.capacitance,
            cell_counts.characterise.hidden_states,
            cell_counts.characterise.hidden_tables,
            cell.states.len(),
            cell_counts.unseen.total(),
            cell_counts.capacitance.total(),
            cell_counts.walk.total(),
            cell_counts.wiring.total(),
            cell_counts.load.total(),
            cell_counts.reproduce.total(),
            cell_counts.leakage.total(),
            cell_counts.models.total()
        );
        counts.push(cell_counts);
    }
    if counts.is_empty() {
        return Err(Failure::new("plan: no cells given"));
    }

    // Print the rates, the stages, then the allowances
    let stages = stages(&counts, workers);
    let rates: Vec<String> = Kind::ALL.iter().map(|kind| format!("{} {} s", kind.name(), rate(*kind))).collect();
    println!("plan: corner {} on {} workers; core-seconds of a run: {}", corner.name, workers, rates.join(", "));
    println!(
        "plan: {} s a model load, {} s a load of the kit's whole section; a hidden power chain counts one run for each slew, an operating point one for each state; the run limit holds the hidden power tables of every state and the reruns",
        SECONDS_PER_LOAD, SECONDS_PER_SECTION_LOAD
    );
    println!("{:<24} {:>7} {:>9} {:>11} {:>10} {:>12}  {}", "stage", "runs", "run limit", "model loads", "load limit", "core-seconds", "runs by kind");
    for stage in &stages {
        println!(
            "{:<24} {:>7} {:>9} {:>11} {:>10} {:>12.0}  {}",
            stage.stage,
            stage.expected.total(),
            stage.limit(),
            stage.loads + stage.section_loads,
            stage.load_limit(),
            stage.core_seconds(),
            stage.expected.describe()
        );
    }
    for (name, seconds) in ALLOWANCES {
        println!("{:<24} {:>7} {:>9} {:>11} {:>10} {:>12.0}", name, "-", "-", "-", "-", seconds);
    }
    let total = total(&stages);
    println!("{:<24} {:>7} {:>9} {:>11} {:>10} {:>12.0}", "total", "", "", "", "", total);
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
        println!("plan: the made-up cell counted in the test and by the plan");
        let counts = count_plan(&small_cell(), &small_plan());

        // One per delay case: 2 + 1
        assert_eq!(counts.characterise.confirmations, 3);
        // 3 x 4 x 2 + 2 x 2 x 1
        assert_eq!(counts.characterise.delay, 28);
        // 2 pins from 4 states: (0,1) rise, (0,0) fall, (1,0) rise, (1,1) rise
        assert_eq!(counts.characterise.capacitance, 8);
        assert_eq!(counts.capacitance, Runs::of(Kind::Rc, 8));
        // 2 x 3 points x 2 cases + 1 x 1 point x 1 case
        assert_eq!(counts.unseen, Runs::of(Kind::Delay, 13));
        // Each delay case on the harness and on the plain deck
        assert_eq!((counts.walk.get(Kind::Delay), counts.walk.get(Kind::Walk)), (3, 3));
        println!("plan: {:?}", counts);
    }

    #[test]
    fn the_unseen_count_is_what_the_check_plans() {
        println!("plan: the unseen check plans the made-up cell's tables as the budget counts them");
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
        println!("plan: the check plans {} points", points.len());
        assert_eq!(points.len(), count_plan(&cell, &plan).unseen.total());
    }

    #[test]
    fn stage_rows_of_two_small_cells() {
        println!("plan: two made-up cells on 2 workers");
        let counts = count_plan(&small_cell(), &small_plan());
        let stages = stages(&[counts.clone(), counts], 2);

        // Each leakage deck once with a run for each of its 3 states, then
        // 8 batches of 2 decks and 2 workers, and at most every worker on every
        // deck in those and in 18 rerun batches
        let characterise = &stages[0];
        assert_eq!((characterise.transients(), characterise.reruns), (84, 6));
        assert_eq!(characterise.runs.get(Kind::Confirmation), 6);
        assert_eq!(characterise.runs.get(Kind::Delay), 56);
        assert_eq!(characterise.runs.get(Kind::Capacitance), 16);
        assert_eq!(characterise.runs.get(Kind::OperatingPoint), 6);
        assert_eq!((characterise.loads, characterise.load_limit()), (2 + 8 * 4, 2 + 26 * 4));
        let expected = 6.0 * rate(Kind::Confirmation) + 56.0 * rate(Kind::Delay) + 16.0 * rate(Kind::Capacitance) + 6.0 * rate(Kind::OperatingPoint) + 34.0 * SECONDS_PER_LOAD;
        assert!((characterise.core_seconds() - expected).abs() < 1e-9, "{}", characterise.core_seconds());
        let row = |name: &str| stages.iter().find(|stage| stage.stage == name).unwrap().clone();

        // The models check: each cell's point and its 3 states on both sides, the
        // points and the leakage decks of both cells in a batch each on the
        // model set, and each deck of the whole section once
        let models = row("models check");
        assert_eq!((models.runs.get(Kind::Delay), models.runs.get(Kind::OperatingPoint)), (4, 12));
        assert_eq!((models.loads, models.load_limit(), models.section_loads), (4, 8, 4));
        assert_eq!(2 * count_plan(&small_cell(), &small_plan()).models.total(), 16);
        assert!((models.core_seconds() - (4.0 * rate(Kind::Delay) + 12.0 * rate(Kind::OperatingPoint) + 4.0 * SECONDS_PER_LOAD + 4.0 * SECONDS_PER_SECTION_LOAD)).abs() < 1e-9);

        // The checks: 2 decks and 2 workers in the batch and in each of 3 rerun batches
        let unseen = row("unseen check");
        assert_eq!((unseen.transients(), unseen.reruns, unseen.loads, unseen.load_limit()), (26, 3, 4, 4 + 3 * 3));
        let capacitance = row("capacitance check");
        assert_eq!((capacitance.runs.clone(), capacitance.loads, capacitance.load_limit()), (Runs::of(Kind::Rc, 16), 4, 4));
        let walk = row("walk check");
        assert_eq!((walk.runs.get(Kind::Delay), walk.runs.get(Kind::Walk), walk.loads), (6, 6, 6));

        // The leakage check loads each cell's leakage deck once, for one operating point of its 3 states
        let leakage = row("leakage check");
        assert_eq!((leakage.runs.clone(), leakage.loads, leakage.load_limit()), (Runs::of(Kind::OperatingPoint, 6), 2, 2));
        for stage in &stages {
            println!("plan: {:?}, {:.2} core-seconds", stage, stage.core_seconds());
        }
    }

    #[test]
    fn a_plan_just_under_the_budget_passes_and_just_over_fails() {
        let fixed: f64 = ALLOWANCES.iter().map(|(_, seconds)| seconds).sum();
        let room = ((BUDGET - fixed) / rate(Kind::Delay)).floor() as usize;
        let stage = |runs: usize| Limits { stage: "characterise", runs: Runs::of(Kind::Delay, runs), expected: Runs::of(Kind::Delay, runs), reruns: 0, loads: 0, load_bound: 0, section_loads: 0 };
        let (under, over) = ([stage(room)], [stage(room + 1)]);
        println!("plan: {:.2} and {:.2} core-seconds against {}", total(&under), total(&over), BUDGET);
        assert_eq!(BUDGET, 6500.0);
        assert!(total(&under) > BUDGET - rate(Kind::Delay));
        assert!(judge(total(&under)).is_ok());
        assert!(judge(total(&over)).unwrap_err().contains("over the budget of 6500"));
        assert!(judge(BUDGET + 0.01).is_err());
        assert!(judge(BUDGET - 0.01).is_ok());
        assert!(judge(f64::NAN).is_err());

        println!("plan: a rerun allowance is held by count and leaves the core-seconds alone");
        let with_reruns = Limits { reruns: 100, ..stage(room) };
        assert_eq!(total(&[with_reruns]), total(&under));
    }
}
