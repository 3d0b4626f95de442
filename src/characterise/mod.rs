// Characterisation: grids, benches, tables, hidden power and leakage

pub mod bench;
pub mod grid;
pub mod hidden;
pub mod leakage;
pub mod power;
pub mod results;

use crate::cell::{Cell, Edge};
use crate::characterise::bench::{balanced, delay_step, expected_transition, is_delay_arc, needs_finer_step, rerun_settle, settle_time, Bench, Figures, Outcome as PointOutcome, Point, WINDOW_VALUES};
use crate::characterise::leakage::StateLeakage;
use crate::characterise::results::{ArcTables, CaseEnergy, CellResults, LeftOut, PinCapacitance, Table, Window};
use crate::harness::Harness;
use crate::kit::{Corner, Models};
use crate::measure::Thresholds;
use crate::pool::job::{Failure as JobFailure, Job, JobResult};
use crate::pool::job::Kind;
use crate::pool::limits::{self, Limits, Runs, RERUNS};
use crate::pool::{simulate, Stage};
use crate::paths::{cell_path, deck_path, leakage_deck_path, netlist_path, results_path};
use crate::{Failure, Outcome};
use std::collections::HashMap;
use std::time::Instant;

/// Supply current of each steady state of each cell, by cell name.
pub type Leakages = HashMap<String, Vec<Option<f64>>>;

/// Load discovered cells and write their harness decks, each component on its
/// own supply source.
pub fn benches<'a>(cells: &'a [Cell], corner: &Corner, thresholds: Thresholds, leakage: &Leakages) -> Result<Vec<Bench<'a>>, String> {
    cells
        .iter()
        .map(|cell| {
            let netlist = netlist_path(&cell.name);
            if !netlist.exists() {
                return Err(format!("{} is missing: run make netlists", netlist.display()));
            }
            let harness = Harness::rewired(cell, corner, &netlist)?;
            let deck = deck_path(corner.name, &cell.name);
            harness.write(corner, &netlist, &deck)?;
            let leakage = leakage.get(&cell.name).cloned().unwrap_or_default();
            Ok(Bench { cell, harness, deck, thresholds, leakage })
        })
        .collect()
}

/// Supply current of each steady state of a cell, where the state solved.
pub fn supply_currents(states: &[StateLeakage], cell: &Cell) -> Vec<Option<f64>> {
    let mut currents = vec![None; cell.states.len()];
    for state in states {
        if let Some(slot) = currents.get_mut(state.state) {
            *slot = Some(state.supply_current(cell));
        }
    }
    currents
}

/// Supply currents of the states of cells already characterised at a corner.
pub fn stored_leakage(cells: &[Cell], corner: &str) -> Result<Leakages, String> {
    let mut leakages = Leakages::new();
    for cell in cells {
        let results = CellResults::load(&results_path(corner, &cell.name))?;
        leakages.insert(cell.name.clone(), supply_currents(&results.leakage, cell));
    }
    Ok(leakages)
}

/// Operating point of every steady state of the cells, one deck and one job
/// for each cell. Gives each cell's leakage and the states that failed.
pub fn leakage(cells: &[Cell], corner: &Corner, thresholds: Thresholds, stage: &mut Stage) -> Result<Vec<(Vec<StateLeakage>, Vec<LeftOut>)>, String> {
    let mut decks = Vec::new();
    let mut jobs = Vec::new();
    for cell in cells {
        let netlist = netlist_path(&cell.name);
        if !netlist.exists() {
            return Err(format!("{} is missing: run make netlists", netlist.display()));
        }
        let deck = leakage_deck_path(corner.name, &cell.name);
        let built = leakage::Leakage::new(&[cell], &[netlist], corner, &deck, thresholds, Models::Set)?;
        let mut job = built.job.clone();
        job.id = jobs.len() as u64;
        jobs.push(job);
        decks.push(built);
    }
    let results = simulate(jobs, "leakage", stage)?;
    let mut all = Vec::new();
    for ((cell, built), result) in cells.iter().zip(&decks).zip(&results) {
        let mut states = Vec::new();
        let mut left_out = Vec::new();
        for outcome in built.read(&[cell], result, corner.vdd).remove(0) {
            match outcome {
                Ok(state) => states.push(state),
                Err(message) => {
                    println!("leakage: {}", message);
                    left_out.push(LeftOut { item: "leakage".into(), reason: message });
                }
            }
        }
        println!("leakage: {} solved {} of {} states", cell.name, states.len(), cell.states.len());
        all.push((states, left_out));
    }
    Ok(all)
}

pub fn command(corner_name: &str, names: &[String]) -> Outcome {
    let started = Instant::now();
    let corner = crate::kit::corner(corner_name)?;
    let mut cells = Vec::new();
    for name in names {
        cells.push(Cell::load(&cell_path(&crate::kit::full_name(name)))?);
    }

    // Remove earlier figures, so that a failed run leaves none for the writer
    for cell in &cells {
        let path = results_path(corner.name, &cell.name);
        if path.exists() {
            std::fs::remove_file(&path).map_err(|error| format!("cannot remove {}: {}", path.display(), error))?;
        }
    }
    let mut stage = Stage::default();
    let workers = stage.workers()?.count();

    // Plan every cell before any simulation, as if every delay arc confirms
    let grids = grid::Grids::load(corner)?;
    let mut counts = Vec::new();
    for cell in &cells {
        let cell_counts = count(cell, &grids)?;
        println!(
            "characterise: {} plans {} confirmation, {} delay, {} capacitance, {} hidden power state and at most {} hidden power table runs ({:.0} core-seconds before loads)",
            cell.name,
            cell_counts.confirmations,
            cell_counts.delay,
            cell_counts.capacitance,
            cell_counts.hidden_states,
            cell_counts.hidden_tables,
            cell_counts.runs().core_seconds()
        );
        counts.push(cell_counts);
    }
    let plan = limits(&counts, workers);
    stage.hold(&plan);
    println!("characterise: {}", plan.summary(workers));

    // Solve every steady state first, as each energy window settles to one
    let thresholds = grids.thresholds()?;
    let mut leakages = Leakages::new();
    let mut leakage_results = HashMap::new();
    for (cell, (states, left_out)) in cells.iter().zip(leakage(&cells, corner, thresholds, &mut stage)?) {
        leakages.insert(cell.name.clone(), supply_currents(&states, cell));
        leakage_results.insert(cell.name.clone(), (states, left_out));
    }

    // Confirm, then plan the confirmed arcs. Every batch holds every cell, and
    // a worker whose deck has no waiting job loads another cell's deck.
    let mut failures = Vec::new();
    let mut all_results = Vec::new();
    let verdicts = confirm(&mut cells, corner, &grids, &leakages, &mut stage)?;
    for cell in cells.iter() {
        let text = serde_json::to_string_pretty(cell).map_err(|error| error.to_string())?;
        std::fs::write(cell_path(&cell.name), text).map_err(|error| error.to_string())?;
    }
    let benches = benches(&cells, corner, thresholds, &leakages)?;
    let plans = benches.iter().map(|bench| grid::plan_cell(bench.cell, &grids, false)).collect::<Result<Vec<_>, _>>()?;

    // Pin capacitance, then the delay and transition tables
    let capacitances = capacitance(&benches, &mut stage)?;
    let measured = tables(&benches, &plans, corner.name, &mut stage, &mut failures)?;

    // Hidden power of every pin edge in the states that leave the outputs still
    let solved: Vec<Vec<StateLeakage>> = benches.iter().map(|bench| leakage_results.get(&bench.cell.name).map(|(states, _)| states.clone()).unwrap_or_default()).collect();
    let hidden = hidden::characterise(&benches, &grids, corner.name, &solved, &mut stage, &mut failures)?;
    for (((bench, (arcs, mut left_out)), (pins, confirm_left_out)), (hidden, hidden_left_out)) in
        benches.iter().zip(measured).zip(capacitances.into_iter().zip(verdicts)).zip(hidden)
    {
        left_out.extend(confirm_left_out);
        left_out.extend(hidden_left_out);
        let (states, leakage_left_out) = leakage_results.remove(&bench.cell.name).unwrap_or_default();
        left_out.extend(leakage_left_out);
        all_results.push(CellResults {
            cell: bench.cell.name.clone(),
            corner: corner.name.to_string(),
            capacitances: pins,
            arcs,
            left_out,
            sources: bench.harness.sources(),
            leakage: states,
            hidden,
        });
    }

    // Write raw figures
    for results in &all_results {
        let path = results_path(corner.name, &results.cell);
        std::fs::create_dir_all(path.parent().unwrap()).map_err(|error| error.to_string())?;
        let text = serde_json::to_string_pretty(results).map_err(|error| error.to_string())?;
        let partial = path.with_extension("json.partial");
        std::fs::write(&partial, text).map_err(|error| format!("cannot write {}: {}", partial.display(), error))?;
        std::fs::rename(&partial, &path).map_err(|error| format!("cannot write {}: {}", path.display(), error))?;
        println!("characterise: wrote {}", path.display());
    }

    println!(
        "characterise summary: {} ({} without a value: rejected capacitance states or missed crossings), {:.1} s wall, {} workers",
        stage.totals(),
        stage.failed,
        started.elapsed().as_secs_f64(),
        stage.workers
    );
    println!(
        "characterise: {} reruns of {} allowed, {} points timed again at the smaller step of {} allowed, {} model loads against a limit of {}",
        stage.reruns,
        plan.reruns,
        stage.retimes,
        plan.retimes(),
        stage.loads,
        plan.load_limit()
    );
    print_spreads(&all_results, corner.vdd)?;
    for (cell, cell_counts) in cells.iter().zip(&counts) {
        let used = stage.by_deck.get(&deck_path(corner.name, &cell.name)).copied().unwrap_or(0);
        println!(
            "characterise: {} ran {} transients against its plan of {}, and one operating point for its {} states",
            cell.name,
            used,
            cell_counts.transients() - cell_counts.leakage,
            cell_counts.leakage
        );
    }
    // Fail on any point that failed, unless the pending list holds its arc
    let pending = crate::pending::Pending::load(std::path::Path::new(crate::pending::PENDING))?;
    let unlisted = judge_failures(&failures, &pending);
    for (key, message) in &failures {
        eprintln!("characterise: {} ({})", message, if pending.lists(key) { format!("listed as {}", key) } else { format!("not listed as {}", key) });
    }
    if !unlisted.is_empty() {
        return Err(Failure::new(format!(
            "{} points failed; their arcs were not written, and {} of them are not in the pending list: {}",
            failures.len(),
            unlisted.len(),
            unlisted.join(", ")
        )));
    }
    Ok(())
}

/// Print, for each arc, the largest spread of internal energy between side
/// states of one edge and the internal_power groups that it leads to.
pub fn print_spreads(all_results: &[CellResults], vdd: f64) -> Result<(), String> {
    for results in all_results {
        for arc in &results.arcs {
            let states = power::state_energies(arc, results, vdd)?;
            let name = power::arc_name(&results.cell, arc);
            let spread = match power::largest_spread(&states) {
                Some(spread) => {
                    let table = power::axes(arc, spread.edge).ok_or_else(|| format!("{}: no delay table of the {} edge", name, spread.edge.name()))?;
                    format!(
                        "largest spread between side states {:.3} fJ ({:.2}%), {} cases {} and {} at ({:.4} ns, {:.5} pF)",
                        spread.error.fj,
                        spread.error.pct,
                        spread.edge.name(),
                        spread.cases.0,
                        spread.cases.1,
                        table.index_1[spread.point.0] * 1e9,
                        table.index_2[spread.point.1] * 1e12
                    )
                }
                None => "one side state on each edge".to_string(),
            };
            let groups = match power::groups(arc, &states) {
                Ok(groups) => {
                    let whens: Vec<String> = groups.iter().map(|group| group.when.clone().unwrap_or_else(|| "no when".into())).collect();
                    format!("{} internal_power groups ({})", groups.len(), whens.join(", "))
                }
                Err(error) => format!("no internal_power group: {}", error),
            };
            println!("characterise: {}: {}; {}", name, spread, groups);
        }
    }
    Ok(())
}

/// Arcs with a failed point that the pending list does not hold, each once.
pub fn judge_failures(failures: &[(String, String)], pending: &crate::pending::Pending) -> Vec<String> {
    let mut unlisted: Vec<String> = Vec::new();
    for (key, _) in failures {
        if !pending.lists(key) && !unlisted.contains(key) {
            unlisted.push(key.clone());
        }
    }
    unlisted
}

/// Runs of one cell in characterisation, counted before any run as if every
/// delay arc confirms.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Counts {
    pub cell: String,
    pub confirmations: usize,
    pub delay: usize,
    /// pin transients
    pub capacitance: usize,
    /// steady states, all solved by one operating point on the cell's leakage
    /// deck and counted as a run each, because the solve grows with them
    pub leakage: usize,
    /// every state that leaves the outputs still, of every pin edge, at the grouping slews
    pub hidden_states: usize,
    /// the written state of every group over the rest of its pin's slews, as
    /// if every state were a group of its own
    pub hidden_tables: usize,
    /// the same with the groups that the plan expects
    pub hidden_expected_tables: usize,
    /// load columns of the cell's widest delay table, each a batch of its own
    pub columns: usize,
}

impl Counts {
    /// Every run of the cell by kind, its operating point counted as its
    /// states and each hidden power chain as its slews.
    pub fn runs(&self) -> Runs {
        let mut runs = Runs::of(Kind::Confirmation, self.confirmations);
        runs.add(Kind::Delay, self.delay);
        runs.add(Kind::Capacitance, self.capacitance);
        runs.add(Kind::OperatingPoint, self.leakage);
        runs.add(Kind::Hidden, self.hidden_states + self.hidden_tables);
        runs
    }

    /// The runs that the plan expects: the hidden power tables of the groups
    /// it expects rather than of every state.
    pub fn expected(&self) -> Runs {
        let mut runs = self.runs();
        runs.remove(Kind::Hidden, self.hidden_tables - self.hidden_expected_tables.min(self.hidden_tables));
        runs
    }

    /// Every counted run of the cell.
    pub fn transients(&self) -> usize {
        self.runs().total()
    }
}

/// Counts of one cell from its grid plan, its hidden power left at none.
pub fn count_plan(cell: &Cell, plan: &grid::CellPlan) -> Counts {
    Counts {
        cell: cell.name.clone(),
        confirmations: confirmation_count(cell),
        delay: plan.transients(),
        capacitance: pin_transients(cell, cell.inputs().count()),
        leakage: cell.states.len(),
        hidden_states: 0,
        hidden_tables: 0,
        hidden_expected_tables: 0,
        columns: plan.arcs.iter().map(|arc| arc.loads.len()).max().unwrap_or(0),
    }
}

/// Counts of one discovered cell on the corner's grids.
pub fn count(cell: &Cell, grids: &grid::Grids) -> Result<Counts, String> {
    let mut counts = count_plan(cell, &grid::plan_cell(cell, grids, true)?);
    let hidden = hidden::counts(cell, grids)?;
    (counts.hidden_states, counts.hidden_tables, counts.hidden_expected_tables) = (hidden.states, hidden.tables, hidden.expected_tables);
    Ok(counts)
}

/// Pin transients: each pin from every quiet candidate state.
pub fn pin_transients(cell: &Cell, pins: usize) -> usize {
    pins * quiet_candidates(cell).len()
}

/// Batches of the characterise stage after the leakage, and the batches that
/// may rerun: confirmation, pin capacitance, one for each load column, and the
/// hidden power states and tables. A column and each hidden power batch may
/// rerun RERUNS times.
pub fn batches(counts: &[Counts]) -> (usize, usize) {
    let columns = counts.iter().map(|cell| cell.columns).max().unwrap_or(0);
    (4 + columns, RERUNS * (columns + 2))
}

/// Loads of the characterise stage: each cell's leakage deck once, then, in
/// every batch, each cell's deck once and each worker once more.
pub fn loads(counts: &[Counts], workers: usize) -> usize {
    if counts.is_empty() {
        return 0;
    }
    let jobs: usize = counts.iter().map(|cell| cell.transients() - cell.leakage).sum();
    counts.len() + batches(counts).0 * limits::loads(counts.len(), workers, jobs)
}

/// Bound on the loads of the characterise stage: each cell's leakage deck
/// once, then every worker on every cell's deck in every batch and rerun batch.
pub fn load_bound(counts: &[Counts], workers: usize) -> usize {
    if counts.is_empty() {
        return 0;
    }
    let jobs: usize = counts.iter().map(|cell| cell.transients() - cell.leakage).sum();
    let (first, reruns) = batches(counts);
    counts.len() + (first + reruns) * limits::load_bound(counts.len(), workers, jobs)
}

/// Limits of the characterise stage of the cells: reruns are allowed on
/// delay and hidden power points only.
pub fn limits(counts: &[Counts], workers: usize) -> Limits {
    let (mut runs, mut expected) = (Runs::default(), Runs::default());
    for cell in counts {
        runs.merge(&cell.runs());
        expected.merge(&cell.expected());
    }
    Limits {
        stage: "characterise",
        runs,
        expected,
        reruns: limits::reruns(counts.iter().map(|cell| cell.delay + cell.hidden_states + cell.hidden_tables).sum()),
        loads: loads(counts, workers),
        load_bound: load_bound(counts, workers),
        section_loads: 0,
    }
}

/// Confirmation transients of a cell: one for each case of each delay arc.
pub fn confirmation_count(cell: &Cell) -> usize {
    cell.arcs.iter().filter(|arc| is_delay_arc(arc)).map(|arc| arc.cases.len()).sum()
}

/// Confirm each delay arc with one transient per case at the middle of its grid.
/// Returns, for each cell, the arcs that did not confirm.
pub fn confirm(cells: &mut [Cell], corner: &Corner, grids: &grid::Grids, leakage: &Leakages, stage: &mut Stage) -> Result<Vec<Vec<LeftOut>>, String> {
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    {
        let benches = benches(cells, corner, grids.thresholds()?, leakage)?;
        for (cell_index, bench) in benches.iter().enumerate() {
            for (arc_index, arc) in bench.cell.arcs.iter().enumerate() {
                if !is_delay_arc(arc) {
                    continue;
                }
                let axes = grids.axes(bench.cell, arc)?;
                let slew = axes.0[axes.0.len() / 2];
                let load = axes.1[axes.1.len() / 2];
                for (case_index, case) in arc.cases.iter().enumerate() {
                    let settle = settle_time(None, load) + 4e-9;
                    jobs.push(bench.confirm_job(jobs.len() as u64, arc, case, slew, load, settle)?);
                    keys.push((cell_index, arc_index, case_index));
                }
            }
        }
    }
    let results = simulate(jobs, "confirm", stage)?;
    let mut left_out = vec![Vec::new(); cells.len()];
    for cell in cells.iter_mut() {
        for arc in cell.arcs.iter_mut().filter(|arc| is_delay_arc(arc)) {
            arc.confirmed = Some(true);
            arc.confirm_note = None;
        }
    }
    for ((cell_index, arc_index, case_index), result) in keys.into_iter().zip(results) {
        let cell = &mut cells[cell_index];
        let arc = &mut cell.arcs[arc_index];
        if !result.ok() {
            let case = &arc.cases[case_index];
            let note = format!(
                "{} {} did not move {} {}: {}",
                arc.related_pin,
                case.related_edge.name(),
                arc.pin,
                case.output_edge.name(),
                result.message.clone().unwrap_or_default()
            );
            println!("confirm: {} {}", cell.name, note);
            arc.confirmed = Some(false);
            arc.confirm_note = Some(note.clone());
            left_out[cell_index].push(LeftOut { item: arc_item(&arc.related_pin, &arc.pin, &arc.timing_type), reason: note });
        }
    }
    for cell in cells.iter() {
        for arc in cell.arcs.iter().filter(|arc| is_delay_arc(arc)) {
            println!(
                "confirm: {} {} -> {} {}: {}",
                cell.name,
                arc.related_pin,
                arc.pin,
                arc.timing_type,
                if arc.confirmed == Some(true) { "confirmed" } else { "not confirmed, not written" }
            );
        }
    }
    Ok(left_out)
}

pub fn arc_item(related_pin: &str, pin: &str, timing_type: &str) -> String {
    format!("arc {}->{} {}", related_pin, pin, timing_type)
}

/// States from which an input may move with the output still: the state of
/// every case of every arc, delay arcs first, each once. A clock gate's delay
/// cases all move GCLK with CLK, so its constraint cases must be candidates too.
pub fn quiet_candidates(cell: &Cell) -> Vec<&crate::cell::Case> {
    let mut arcs: Vec<&crate::cell::Arc> = cell.arcs.iter().filter(|arc| is_delay_arc(arc)).collect();
    arcs.extend(cell.arcs.iter().filter(|arc| !is_delay_arc(arc)));
    let mut found: Vec<&crate::cell::Case> = Vec::new();
    for case in arcs.into_iter().flat_map(|arc| &arc.cases) {
        let seen = found.iter().any(|other| {
            other.inputs == case.inputs && other.loop_nets == case.loop_nets && other.output_edge.start_level() == case.output_edge.start_level()
        });
        if !seen {
            found.push(case);
        }
    }
    found
}

/// Rise and fall capacitance of every input, from a state in which the output stays still.
fn capacitance(benches: &[Bench], stage: &mut Stage) -> Result<Vec<Vec<PinCapacitance>>, String> {
    // Try every case of the cell as a starting state, both start levels of the pin
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for (bench_index, bench) in benches.iter().enumerate() {
        let output = bench.harness.outputs.first().ok_or_else(|| format!("{} has no output", bench.cell.name))?;
        for pin in &bench.harness.inputs {
            for case in quiet_candidates(bench.cell) {
                let level = case.inputs.get(pin).copied().ok_or_else(|| format!("{}: a case lacks input {}", bench.cell.name, pin))?;
                let output_level = case.output_edge.start_level();
                jobs.push(bench.capacitance_job(jobs.len() as u64, pin, case, level, output, output_level)?);
                keys.push((bench_index, pin.clone()));
            }
        }
    }
    let results = simulate(jobs, "capacitance", stage)?;
    let mut all = Vec::new();
    for (bench_index, bench) in benches.iter().enumerate() {
        let mut pins = Vec::new();
        for pin in &bench.harness.inputs {
            let quiet = keys
                .iter()
                .zip(&results)
                .find(|((index, name), result)| *index == bench_index && name == pin && result.ok());
            let Some((_, result)) = quiet else {
                return Err(format!("{}: no state leaves the output still while {} moves", bench.cell.name, pin));
            };
            pins.push(charge_to_capacitance(pin, result, bench.thresholds.vdd)?);
        }
        all.push(pins);
    }
    Ok(all)
}

/// Capacitance from the source charge of a rising and a falling edge. ngspice
/// gives a source's current flowing into its positive node from the circuit, so
/// charging the pin reads negative on the rise.
pub fn charge_to_capacitance(pin: &str, result: &JobResult, vdd: f64) -> Result<PinCapacitance, String> {
    if !result.ok() || result.values.len() < 2 {
        return Err(format!("{}: capacitance job failed", pin));
    }
    let (first, second) = (result.values[0], result.values[1]);
    // The job ramps away from the start level first; a positive first charge means the pin fell first
    let (rise, fall) = if first <= 0.0 { (-first, second) } else { (-second, first) };
    if rise <= 0.0 || fall <= 0.0 {
        return Err(format!("{}: charges {:e} and {:e} C do not fit one rising and one falling edge", pin, first, second));
    }
    Ok(PinCapacitance { pin: pin.to_string(), rise: rise / vdd, fall: fall / vdd })
}

/// Simulate every delay point, column by column along the load axis, so that
/// each point's stop time comes from its neighbour at the next smaller load.
/// Every cell's column goes to the pool in one batch.
/// Written arcs of one cell and the parts left out.
type CellTables = (Vec<ArcTables>, Vec<LeftOut>);

fn tables(benches: &[Bench], plans: &[grid::CellPlan], corner: &str, stage: &mut Stage, failures: &mut Vec<(String, String)>) -> Result<Vec<CellTables>, String> {
    type Grid = Vec<Vec<Option<Figures>>>;
    let mut measured: Vec<Vec<Vec<Grid>>> = benches
        .iter()
        .zip(plans)
        .map(|(bench, plan)| {
            plan.arcs
                .iter()
                .map(|arc_plan| {
                    bench.cell.arcs[arc_plan.arc]
                        .cases
                        .iter()
                        .map(|_| vec![vec![None; arc_plan.loads.len()]; arc_plan.slews.len()])
                        .collect()
                })
                .collect()
        })
        .collect();
    let columns = plans.iter().flat_map(|plan| plan.arcs.iter().map(|arc_plan| arc_plan.loads.len())).max().unwrap_or(0);
    let mut failed: Vec<(usize, usize)> = Vec::new();

    for column in 0..columns {
        let mut points: Vec<(usize, Point)> = Vec::new();
        let mut places = Vec::new();
        for (bench_index, (bench, plan)) in benches.iter().zip(plans).enumerate() {
            for (plan_index, arc_plan) in plan.arcs.iter().enumerate() {
                if column >= arc_plan.loads.len() {
                    continue;
                }
                let arc = &bench.cell.arcs[arc_plan.arc];
                for case_index in 0..arc.cases.len() {
                    for (slew_index, &slew) in arc_plan.slews.iter().enumerate() {
                        let load = arc_plan.loads[column];
                        let row = &measured[bench_index][plan_index][case_index][slew_index];
                        let at = |back: usize| (column >= back).then(|| row[column - back].as_ref().map(|figures| (figures, arc_plan.loads[column - back]))).flatten();
                        let neighbour = at(1).map(|(figures, neighbour_load)| (figures.delay, figures.transition, neighbour_load));
                        let settle = settle_time(neighbour, load);
                        let transition = expected_transition(at(1).map(|(figures, at_load)| (at_load, figures.transition)), at(2).map(|(figures, at_load)| (at_load, figures.transition)), load);
                        points.push((bench_index, Point { arc: arc_plan.arc, case: case_index, slew, load, settle, tries: 0, transition }));
                        places.push((bench_index, plan_index, case_index, slew_index));
                    }
                }
            }
        }
        let label = format!("characterise load {} of {}", column + 1, columns);
        let outcomes = run_points(benches, points, &label, stage)?;
        for ((bench_index, plan_index, case_index, slew_index), outcome) in places.into_iter().zip(outcomes) {
            match outcome {
                Ok(figures) => measured[bench_index][plan_index][case_index][slew_index][column] = Some(figures),
                Err(message) => {
                    let cell = benches[bench_index].cell;
                    let arc = &cell.arcs[plans[bench_index].arcs[plan_index].arc];
                    let key = crate::pending::arc_key(&cell.name, corner, &arc.related_pin, &arc.pin, &arc.timing_type);
                    failures.push((key, message));
                    if !failed.contains(&(bench_index, plan_index)) {
                        failed.push((bench_index, plan_index));
                    }
                }
            }
        }
    }

    // Assemble the slowest case of each output edge
    let mut all = Vec::new();
    for (bench_index, (bench, plan)) in benches.iter().zip(plans).enumerate() {
        let cell = bench.cell;
        let mut arcs = Vec::new();
        let mut left_out = Vec::new();
        for (plan_index, arc_plan) in plan.arcs.iter().enumerate() {
            let arc = &cell.arcs[arc_plan.arc];
            if failed.contains(&(bench_index, plan_index)) {
                left_out.push(LeftOut {
                    item: arc_item(&arc.related_pin, &arc.pin, &arc.timing_type),
                    reason: "a point failed to simulate".into(),
                });
                continue;
            }
            let figures = &measured[bench_index][plan_index];
            let mut tables = ArcTables {
                related_pin: arc.related_pin.clone(),
                pin: arc.pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                when: arc.when.clone(),
                ..Default::default()
            };
            for edge in [Edge::Rise, Edge::Fall] {
                let cases: Vec<usize> = (0..arc.cases.len()).filter(|&index| arc.cases[index].output_edge == edge).collect();
                if cases.is_empty() {
                    continue;
                }
                let pick = |delay: bool| -> Table {
                    let values = (0..arc_plan.slews.len())
                        .map(|slew_index| {
                            (0..arc_plan.loads.len())
                                .map(|load_index| {
                                    slowest(cases.iter().map(|&case| {
                                        let point = figures[case][slew_index][load_index].as_ref().unwrap();
                                        if delay { point.delay } else { point.transition }
                                    }))
                                })
                                .collect()
                        })
                        .collect();
                    Table { index_1: arc_plan.slews.clone(), index_2: arc_plan.loads.clone(), values }
                };
                match edge {
                    Edge::Rise => {
                        tables.cell_rise = Some(pick(true));
                        tables.rise_transition = Some(pick(false));
                    }
                    Edge::Fall => {
                        tables.cell_fall = Some(pick(true));
                        tables.fall_transition = Some(pick(false));
                    }
                }

                // Report the slowest corner's settle time and reruns
                let (last_slew, last_load) = (arc_plan.slews.len() - 1, arc_plan.loads.len() - 1);
                for &case in &cases {
                    let Figures { delay, transition, settle, reruns, window } = figures[case][last_slew][last_load].as_ref().unwrap();
                    let window = window.as_ref().map(|window| window.end - window.start).unwrap_or(f64::NAN);
                    println!(
                        "characterise: {} {}->{} {} case {} at ({:.3} ns, {:.4} pF): delay {:.1} ps, transition {:.1} ps, settle {:.2} ns, energy window {:.2} ns, {} reruns",
                        cell.name,
                        arc.related_pin,
                        arc.pin,
                        edge.name(),
                        case,
                        arc_plan.slews[last_slew] * 1e9,
                        arc_plan.loads[last_load] * 1e12,
                        delay * 1e12,
                        transition * 1e12,
                        settle * 1e9,
                        window * 1e9,
                        reruns
                    );
                }
            }

            // Keep the energy of every side state at every point
            for (case_index, case) in arc.cases.iter().enumerate() {
                let windows = figures[case_index]
                    .iter()
                    .map(|row| row.iter().map(|point| point.as_ref().and_then(|figures| figures.window.clone())).collect::<Option<Vec<Window>>>())
                    .collect::<Option<Vec<Vec<Window>>>>()
                    .ok_or_else(|| format!("{} {}->{} case {}: a point has no energy window", cell.name, arc.related_pin, arc.pin, case_index))?;
                let after = case.after.ok_or_else(|| format!("{} {}->{} case {}: no state after the edge", cell.name, arc.related_pin, arc.pin, case_index))?;
                tables.energy.push(CaseEnergy { case: case_index, inputs: case.inputs.clone(), output_edge: case.output_edge, after, windows });
            }
            arcs.push(tables);
        }
        all.push((arcs, left_out));
    }
    Ok(all)
}

/// Simulate delay points of several cells, rerunning a missed crossing with its
/// settle time doubled, at most RERUNS times, and a slow edge timed at the
/// larger step once more at the smaller. Each point gives its delay,
/// transition, last settle time and reruns, or a message that names it.
pub fn run_points(benches: &[Bench], points: Vec<(usize, Point)>, label: &str, stage: &mut Stage) -> Result<Vec<PointOutcome>, String> {
    let mut outcomes: Vec<Option<PointOutcome>> = vec![None; points.len()];
    let mut pending: Vec<(usize, usize, Point)> = points.into_iter().enumerate().map(|(slot, (bench, point))| (slot, bench, point)).collect();
    let (mut reruns, mut retimes) = (0, 0);
    let mut first = true;
    while !pending.is_empty() {
        let mut jobs = Vec::new();
        for (index, (_, bench_index, point)) in pending.iter().enumerate() {
            let bench = &benches[*bench_index];
            let arc = &bench.cell.arcs[point.arc];
            let mut job = bench.delay_job(index as u64, arc, &arc.cases[point.case], point.slew, point.load, point.settle)?;
            job.step = delay_step(point.transition);
            jobs.push(job);
        }
        let steps: Vec<f64> = jobs.iter().map(|job| job.step).collect();
        let starts: Vec<Option<f64>> = jobs.iter().map(window_start).collect();
        if !first {
            stage.allow_reruns(reruns, label)?;
            stage.allow_retimes(retimes, label)?;
        }
        first = false;
        let results = simulate(jobs, label, stage)?;
        let mut again = Vec::new();
        (reruns, retimes) = (0, 0);
        for ((((slot, bench_index, point), result), start), step) in pending.into_iter().zip(results).zip(starts).zip(steps) {
            if result.ok() && needs_finer_step(step, result.values[1]) {
                // Time a slow edge again at the smaller step, its settle time kept
                retimes += 1;
                again.push((slot, bench_index, Point { transition: Some(result.values[1]), ..point }));
            } else if result.ok() {
                let bench = &benches[bench_index];
                let sources = bench.harness.sources();
                let window = start.map(|start| Window {
                    start,
                    end: result.values[WINDOW_VALUES],
                    charges: result.values[WINDOW_VALUES + 1..WINDOW_VALUES + 1 + sources.len()].to_vec(),
                });
                let balance = window.as_ref().map(|window| balanced(window, &sources)).unwrap_or(Ok(()));
                outcomes[slot] = Some(match balance {
                    Ok(()) => Ok(Figures { delay: result.values[0], transition: result.values[1], settle: point.settle, reruns: point.tries, window }),
                    Err(message) => Err(point_failure(bench.cell, &point, &message)),
                });
            } else if result.failure == Some(JobFailure::Missed) && point.tries < RERUNS {
                reruns += 1;
                again.push((slot, bench_index, Point { settle: rerun_settle(point.settle), tries: point.tries + 1, ..point }));
            } else {
                outcomes[slot] = Some(Err(point_failure(benches[bench_index].cell, &point, &result.message.unwrap_or_default())));
            }
        }
        pending = again;
    }
    Ok(outcomes.into_iter().map(|outcome| outcome.unwrap()).collect())
}

/// Runs of delay points by kind: a point on a plain bench is a walk check run.
pub fn point_runs(benches: &[Bench], points: &[(usize, Point)]) -> Runs {
    let mut runs = Runs::default();
    for (bench, _) in points {
        let plain = benches.get(*bench).is_some_and(|bench| bench.harness.is_plain());
        runs.add(if plain { Kind::Walk } else { Kind::Delay }, 1);
    }
    runs
}

/// A failed point by cell, arc, side state and point, with the reason.
pub fn point_failure(cell: &Cell, point: &Point, message: &str) -> String {
    let arc = &cell.arcs[point.arc];
    let state: Vec<String> = arc.cases[point.case].inputs.iter().map(|(pin, level)| format!("{}={}", pin, level)).collect();
    format!(
        "{} {}->{} {} case {} ({}) at slew {:.4} ns, load {:.5} pF, settle {:.2} ns after {} reruns: {}",
        cell.name,
        arc.related_pin,
        arc.pin,
        arc.timing_type,
        point.case,
        state.join(" "),
        point.slew * 1e9,
        point.load * 1e12,
        point.settle * 1e9,
        point.tries,
        message
    )
}

/// Start of a delay job's energy window, when it measures one.
fn window_start(job: &Job) -> Option<f64> {
    job.measures.iter().find_map(|measure| match measure {
        crate::measure::Measure::Window { start, .. } => Some(*start),
        _ => None,
    })
}

/// The largest of the values: a table holds the slowest case that its `when` allows.
pub fn slowest(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::NEG_INFINITY, f64::max)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn made_up(cell: &str, confirmations: usize, cases: usize, capacitance: usize) -> Counts {
        Counts {
            cell: cell.into(),
            confirmations,
            delay: 49 * cases,
            capacitance,
            ..Counts::default()
        }
    }

    #[test]
    fn characterise_loads_follow_the_batches() {
        println!("characterise: two cells of 7 by 7 grids on 2 and 8 workers, and one worker");
        let mut cells = [made_up("first", 2, 2, 8), made_up("second", 4, 4, 0)];
        for cell in &mut cells {
            cell.columns = 7;
        }

        // Two leakage decks, then 11 batches of two decks and the busy workers
        assert_eq!(batches(&cells), (11, 27));
        assert_eq!(loads(&cells, 2), 2 + 11 * 4);
        assert_eq!(loads(&cells, 8), 2 + 11 * 10);
        assert_eq!(loads(&cells, 1), 2 + 11 * 2);
        assert_eq!(loads(&[], 2), 0);

        println!("characterise: the bound is every worker on every deck in every batch and rerun batch");
        assert_eq!(load_bound(&cells, 2), 2 + 38 * 4);
        assert_eq!(load_bound(&cells, 8), 2 + 38 * 16);
        let plan = limits(&cells, 2);
        assert_eq!((plan.loads, plan.load_limit()), (46, 154));
        assert_eq!(plan.runs.get(Kind::Delay), 49 * 6);
        assert_eq!(plan.runs.get(Kind::Confirmation), 6);

        println!("characterise: a cell with fewer jobs than workers loads only the busy ones, each deck once a batch");
        let mut tiny = made_up("tiny", 1, 0, 2);
        tiny.columns = 1;
        assert_eq!(loads(&[tiny.clone()], 8), 1 + 5 * 3);
        assert_eq!(load_bound(&[tiny], 8), 1 + (5 + 9) * 3);
    }

    fn dummy_jobs(count: usize) -> Vec<Job> {
        (0..count as u64)
            .map(|id| Job {
                id,
                analysis: Default::default(),
                kind: Default::default(),
                units: 1,
                deck: PathBuf::from("tests/cases/rc.spice"),
                commands: Vec::new(),
                step: 1e-12,
                stop: 1e-9,
                max_points: 10,
                thresholds: Thresholds::symmetric(1.8),
                measures: Vec::new(),
            })
            .collect()
    }

    #[test]
    fn the_limit_holds_just_at_and_fails_just_past() {
        println!("stage: three jobs pass a limit of three and fail a limit of two; no plan fails");
        let folder = std::env::temp_dir().join(format!("uxar-limit-{}", std::process::id()));
        let dead = crate::pool::Pool { program: PathBuf::from("/bin/true"), workers: 1, folder, job_timeout: crate::pool::JOB_TIMEOUT };
        let mut stage = Stage { limit: 3, load_limit: Some(1), pool: Some(crate::pool::Workers::start(dead).unwrap()), ..Stage::default() };
        assert_eq!(simulate(dummy_jobs(3), "at the limit", &mut stage).unwrap().len(), 3);
        let mut stage = Stage { limit: 2, load_limit: Some(1), ..Stage::default() };
        assert!(simulate(dummy_jobs(3), "past the limit", &mut stage).unwrap_err().contains("planned limit of 2"));
        let mut stage = Stage::default();
        assert!(simulate(dummy_jobs(1), "no plan", &mut stage).unwrap_err().contains("no plan"));

        println!("stage: a transient limit with no load limit fails as well");
        let mut stage = Stage { limit: 3, ..Stage::default() };
        assert!(simulate(dummy_jobs(1), "no load limit", &mut stage).unwrap_err().contains("no load limit"));
    }

    #[test]
    fn slowest_picks_the_largest_in_either_order() {
        println!("tables: slowest of two unequal delays, both orders");
        assert_eq!(slowest([210e-12, 230e-12].into_iter()), 230e-12);
        assert_eq!(slowest([230e-12, 210e-12].into_iter()), 230e-12);
    }

    fn result(values: Vec<f64>) -> JobResult {
        JobResult { values, ..Default::default() }
    }

    #[test]
    fn capacitance_from_charges_of_either_first_edge() {
        println!("capacitance: 3.6 fC and 3.24 fC over 1.8 V, rise first and fall first");
        let rise_first = charge_to_capacitance("CLK", &result(vec![-3.6e-15, 3.24e-15]), 1.8).unwrap();
        assert!((rise_first.rise - 2.0e-15).abs() < 1e-21 && (rise_first.fall - 1.8e-15).abs() < 1e-21);
        let fall_first = charge_to_capacitance("CLK", &result(vec![3.24e-15, -3.6e-15]), 1.8).unwrap();
        assert_eq!(rise_first, fall_first);
    }

    #[test]
    fn capacitance_fails_on_charges_of_one_sign_or_a_failed_job() {
        println!("capacitance: two charges of one sign, and a failed job, fail");
        assert!(charge_to_capacitance("D", &result(vec![-3.6e-15, -3.2e-15]), 1.8).is_err());
        assert!(charge_to_capacitance("D", &result(vec![]), 1.8).is_err());
        let mut failed = result(vec![-3.6e-15, 3.2e-15]);
        failed.failure = Some(JobFailure::Error);
        assert!(charge_to_capacitance("D", &failed, 1.8).is_err());
    }

    #[test]
    fn a_point_that_failed_is_named_by_cell_arc_side_state_and_point() {
        println!("characterise: an unsettled window is reported with everything that finds the point again");
        let cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        let point = Point { arc: 0, case: 1, slew: 1.5e-9, load: 174.9e-15, settle: 24e-9, tries: 3, transition: None };
        let message = point_failure(&cell, &point, "missed crossing: the supply current did not stay within 1% of the leakage");
        println!("  {}", message);
        for part in ["sky130_fd_sc_hd__inv_1", "A->Y combinational", "case 1 (A=1)", "slew 1.5000 ns", "load 0.17490 pF", "3 reruns", "did not stay"] {
            assert!(message.contains(part), "{} lacks {}", message, part);
        }
    }

    #[test]
    fn failed_points_pass_only_when_their_arcs_are_listed() {
        println!("characterise: an unlisted failed arc fails the stage once, a listed one stands");
        let key = "arc:sky130_fd_sc_hd__dfrtp_1/tt/CLK/Q/rising_edge".to_string();
        let failures = vec![(key.clone(), "window did not settle".to_string()), (key.clone(), "window did not settle".to_string())];
        let empty = crate::pending::Pending::default();
        assert_eq!(judge_failures(&failures, &empty), vec![key.clone()]);
        let listed = crate::pending::Pending::parse("arc:sky130_fd_sc_hd__dfrtp_1/tt/CLK/Q/rising_edge   a window did not settle\n").unwrap();
        assert!(judge_failures(&failures, &listed).is_empty());
    }
}
