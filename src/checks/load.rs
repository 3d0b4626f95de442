// Internal power at the largest load against a hand figure of the load's share

use crate::cell::{Arc, Cell, Edge};
use crate::characterise::grid::Grids;
use crate::characterise::bench::{expected_transition, is_delay_arc, is_delay_type, settle_time, Point};
use crate::characterise::power::{self, EnergyError};
use crate::characterise::results::{CellResults, Table};
use crate::characterise::{benches, confirmation_count, point_runs, run_points, stored_leakage};
use crate::checks::interpolate::bilinear;
use crate::kit::Corner;
use crate::liberty::function;
use crate::liberty::header::Header;
use crate::liberty::parser::Group;
use crate::paths::{cell_path, library_path, results_path};
use crate::pending::{matches, power_key, Pending};
use crate::pool::job::Kind;
use crate::pool::limits::{hold_batch, Runs};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

/// Variables of a power table over slew and load, in their order.
pub const POWER_VARIABLES: [&str; 2] = ["input_transition_time", "total_output_net_capacitance"];

/// Share of a value that the writer's eight digits may move it.
pub const WRITTEN_WITHIN: f64 = 1e-7;

/// One rise_power or fall_power table of the written library, with the
/// point that the check runs: its smallest slew and largest load.
#[derive(Clone, Debug, PartialEq)]
pub struct PowerTable {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub when: Option<String>,
    pub edge: Edge,
    /// the whole table in seconds, farads and joules
    pub table: Table,
    /// seconds and farads
    pub slew: f64,
    pub load: f64,
    /// the table's value there, joules
    pub energy: f64,
    /// delay and transition of the same edge at the next smaller load, and
    /// that load, where the timing group is written: the run's length is set
    /// from them as characterisation sets it
    pub timing: Option<(f64, f64, f64)>,
}

impl PowerTable {
    pub fn arc(&self) -> String {
        format!("{} {}->{}", self.cell, self.related_pin, self.pin)
    }
}

/// Cell, related pin, pin and timing type of a delay group.
pub type TimedArc = (String, String, String, String);

/// What the check reads from a written library: every power table, and the
/// output edges of every delay group.
#[derive(Clone, Debug, Default)]
pub struct Written {
    pub tables: Vec<PowerTable>,
    pub timed: BTreeMap<TimedArc, Vec<Edge>>,
}

fn number_at(group: &Group, library: &Group, slew: f64, load: f64) -> Result<f64, String> {
    let table = group.table(library)?;
    if table.index_1.len() < 2 || table.index_2.len() < 2 {
        return Err(format!("line {}: {} is not a table over slew and load", group.line, group.kind));
    }
    bilinear(&table.index_1, &table.index_2, &table.values, slew, load)
}

/// Read every internal power table of the output pins of a written library.
/// A table whose template is not over input transition and output load, or
/// which holds a value that is not a number, fails.
pub fn read(library: &Group) -> Result<Written, String> {
    let header = Header::from_library(library)?;
    let (seconds, farads, joules) = (header.seconds_per_time_unit()?, header.farads_per_capacitance_unit()?, header.joules_per_energy_unit()?);
    let mut written = Written::default();
    for cell in library.groups_of("cell") {
        let cell_name = cell.args.first().cloned().ok_or_else(|| format!("line {}: a cell has no name", cell.line))?;
        for pin in cell.groups_of("pin") {
            if pin.text("direction") != Some("output") {
                continue;
            }
            let pin_name = pin.args.first().cloned().ok_or_else(|| format!("line {}: a pin of {} has no name", pin.line, cell_name))?;
            let timings = pin.timings();
            for timing in timings.iter().filter(|timing| is_delay_type(&timing.timing_type)) {
                let edges: Vec<Edge> = [(Edge::Rise, "cell_rise"), (Edge::Fall, "cell_fall")]
                    .into_iter()
                    .filter(|(_, kind)| timing.group.groups_of(kind).next().is_some())
                    .map(|(edge, _)| edge)
                    .collect();
                written.timed.insert((cell_name.clone(), timing.related_pin.clone(), pin_name.clone(), timing.timing_type.clone()), edges);
            }
            for group in pin.groups_of("internal_power") {
                let related_pin = group
                    .text("related_pin")
                    .ok_or_else(|| format!("line {}: an internal_power group of {} {} has no related_pin", group.line, cell_name, pin_name))?
                    .to_string();
                let mut found = 0;
                for (edge, kind, delay, transition) in [(Edge::Rise, "rise_power", "cell_rise", "rise_transition"), (Edge::Fall, "fall_power", "cell_fall", "fall_transition")] {
                    let Some(table_group) = group.groups_of(kind).next() else { continue };
                    let what = format!("{} of {} {}->{}", kind, cell_name, related_pin, pin_name);

                    // Refuse a template over anything but input transition by output load
                    let template = table_group
                        .args
                        .first()
                        .and_then(|name| library.group("power_lut_template", name))
                        .ok_or_else(|| format!("line {}: {} names no power_lut_template of the library", table_group.line, what))?;
                    let variables = [template.text("variable_1"), template.text("variable_2")];
                    if variables != POWER_VARIABLES.map(Some) {
                        return Err(format!("line {}: {} lies over {:?}, not {:?}", table_group.line, what, variables, POWER_VARIABLES));
                    }

                    let table = table_group.table(library)?;
                    if table.index_1.is_empty() || table.index_2.is_empty() {
                        return Err(format!("line {}: {} is not a table over slew and load", table_group.line, what));
                    }
                    if table.values.iter().flatten().any(|value| !value.is_finite()) {
                        return Err(format!("line {}: {} holds a value that is not a number", table_group.line, what));
                    }
                    let last = table.index_2.len() - 1;
                    let (slew, load) = (table.index_1[0], table.index_2[last]);

                    // Read the same edge's delay and transition at the next smaller load, to set the run's length
                    let neighbour = table.index_2[last.saturating_sub(1)];
                    let timing = timings.iter().find(|timing| timing.related_pin == related_pin && is_delay_type(&timing.timing_type));
                    let timing = match timing.map(|timing| (timing.group.groups_of(delay).next(), timing.group.groups_of(transition).next())) {
                        Some((Some(delay), Some(transition))) => Some((
                            number_at(delay, library, slew, neighbour)? * seconds,
                            number_at(transition, library, slew, neighbour)? * seconds,
                            neighbour * farads,
                        )),
                        _ => None,
                    };
                    written.tables.push(PowerTable {
                        cell: cell_name.clone(),
                        related_pin: related_pin.clone(),
                        pin: pin_name.clone(),
                        when: group.text("when").map(str::to_string),
                        edge,
                        table: Table {
                            index_1: table.index_1.iter().map(|value| value * seconds).collect(),
                            index_2: table.index_2.iter().map(|value| value * farads).collect(),
                            values: table.values.iter().map(|row| row.iter().map(|value| value * joules).collect()).collect(),
                        },
                        slew: slew * seconds,
                        load: load * farads,
                        energy: table.values[0][last] * joules,
                        timing,
                    });
                    found += 1;
                }
                if found == 0 {
                    return Err(format!("line {}: an internal_power group of {} {}->{} has neither rise_power nor fall_power", group.line, cell_name, related_pin, pin_name));
                }
            }
        }
    }
    Ok(written)
}

/// The delay arc of a cell that an internal_power group relates to.
pub fn find_arc<'a>(cell: &'a Cell, related_pin: &str, pin: &str) -> Result<(usize, &'a Arc), String> {
    let found: Vec<(usize, &Arc)> = cell.arcs.iter().enumerate().filter(|(_, arc)| is_delay_arc(arc) && arc.related_pin == related_pin && arc.pin == pin).collect();
    match found.as_slice() {
        [one] => Ok(*one),
        [] => Err(format!("{}: no delay arc {}->{} was discovered", cell.name, related_pin, pin)),
        _ => Err(format!("{}: {} delay arcs run {}->{}, so an internal_power group cannot name one", cell.name, found.len(), related_pin, pin)),
    }
}

/// The side states whose mean a table holds: the arc's cases of its edge
/// that its `when` allows, or every case of the edge where the `when` allows
/// none, as the writer shares an edge whose states agree.
pub fn cases_of(arc: &Arc, edge: Edge, when: Option<&str>) -> Result<Vec<usize>, String> {
    let of_edge: Vec<usize> = (0..arc.cases.len()).filter(|&index| arc.cases[index].output_edge == edge).collect();
    if of_edge.is_empty() {
        return Err(format!("{}->{} has no side state whose output {}s", arc.related_pin, arc.pin, edge.name()));
    }
    let Some(when) = when else { return Ok(of_edge) };
    let expression = function::parse(when).map_err(|error| format!("{}->{} when \"{}\": {}", arc.related_pin, arc.pin, when, error))?;
    let mut names = BTreeSet::new();
    expression.names(&mut names);
    let mut allowed = Vec::new();
    for &index in &of_edge {
        let inputs = &arc.cases[index].inputs;
        if let Some(unknown) = names.iter().find(|name| !inputs.contains_key(*name)) {
            return Err(format!("{}->{} when \"{}\" names {}, which is not an input of its side states", arc.related_pin, arc.pin, when, unknown));
        }
        let levels: HashMap<String, bool> = inputs.iter().map(|(pin, level)| (pin.clone(), *level == 1)).collect();
        if expression.evaluate(&levels) {
            allowed.push(index);
        }
    }
    Ok(if allowed.is_empty() { of_edge } else { allowed })
}

/// A fresh run of one side state: the supply energy and the leakage over its window.
#[derive(Clone, Debug, PartialEq)]
pub struct StateRun {
    pub case: usize,
    pub supply: f64,
    pub leakage: f64,
}

/// One table against its hand figures: for each side state that it holds, a
/// fresh run's supply energy less the leakage over the window and less half
/// of the load's capacitance times VDD squared. Each state is judged on its
/// own, in percent of the cell's own energy, which is the table less the load
/// share that a rise stores and a fall returns, so that the load share, which
/// is the same for every state, does not widen the bound.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub table: PowerTable,
    pub states: Vec<StateRun>,
    pub share: f64,
}

impl Verdict {
    pub fn expected(&self, state: &StateRun) -> f64 {
        state.supply - state.leakage - self.share
    }

    /// Mean of the states' hand figures, which the table holds.
    pub fn mean(&self) -> f64 {
        self.states.iter().map(|state| self.expected(state)).sum::<f64>() / self.states.len() as f64
    }

    /// The load share that a rise stores in the table and a fall takes off it.
    fn stored(&self) -> f64 {
        match self.table.edge {
            Edge::Rise => self.share,
            Edge::Fall => -self.share,
        }
    }

    /// The state furthest from the table, with its error. A table with no state fails.
    pub fn worst(&self) -> Option<(usize, EnergyError)> {
        let errors: Vec<(EnergyError, usize)> = self
            .states
            .iter()
            .map(|state| (EnergyError::new(self.table.energy - self.stored(), self.expected(state) - self.stored()), state.case))
            .collect();
        power::worst(&errors).ok().map(|(error, case)| (case, error))
    }

    pub fn passes(&self) -> bool {
        self.worst().is_some_and(|(_, error)| error.passes())
    }
}

/// Half the load's capacitance times VDD squared.
pub fn load_share(load: f64, vdd: f64) -> f64 {
    0.5 * load * vdd * vdd
}

/// Pending key of an arc that misses the load check.
pub fn miss_key(cell: &str, corner: &str, related_pin: &str, pin: &str) -> String {
    format!("miss:load:{}/{}/{}/{}", cell, corner, related_pin, pin)
}

/// The check's finding over every arc: the arcs that failed, and what makes
/// the check fail: an unlisted miss, a listed row with no miss, a timed arc
/// whose internal power is neither written nor listed as left out, or a group
/// that lacks an edge of its timing group.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Judgement {
    pub arcs: Vec<String>,
    pub failed: Vec<String>,
    pub problems: Vec<String>,
}

pub fn judge(verdicts: &[Verdict], timed: &BTreeMap<TimedArc, Vec<Edge>>, corner: &str, pending: &Pending) -> Judgement {
    let mut judgement = Judgement::default();
    let mut by_arc: BTreeMap<(String, String, String), Vec<&Verdict>> = BTreeMap::new();
    for verdict in verdicts {
        let table = &verdict.table;
        by_arc.entry((table.cell.clone(), table.related_pin.clone(), table.pin.clone())).or_default().push(verdict);
    }
    for ((cell, related_pin, pin), arc_verdicts) in &by_arc {
        let name = format!("{} {}->{}", cell, related_pin, pin);
        judgement.arcs.push(name.clone());
        if arc_verdicts.iter().all(|verdict| verdict.passes()) {
            continue;
        }
        judgement.failed.push(name.clone());
        let key = miss_key(cell, corner, related_pin, pin);
        if !pending.lists(&key) {
            judgement.problems.push(format!("{} misses the load check and is not listed as {}", name, key));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:load:")) {
        let needed = judgement.failed.iter().any(|name| {
            let (cell, arc) = name.split_once(' ').unwrap_or((name, ""));
            let (related_pin, pin) = arc.split_once("->").unwrap_or((arc, ""));
            matches(&row.key, &miss_key(cell, corner, related_pin, pin))
        });
        if !needed {
            judgement.problems.push(format!("{} lists a load miss, but no arc misses", row.key));
        }
    }
    for ((cell, related_pin, pin, timing_type), edges) in timed {
        let Some(arc_verdicts) = by_arc.get(&(cell.clone(), related_pin.clone(), pin.clone())) else {
            let key = power_key(cell, corner, related_pin, pin, timing_type);
            if !pending.lists(&key) {
                judgement.problems.push(format!("{} {}->{} has a timing group but no internal_power group, and is not listed as {}", cell, related_pin, pin, key));
            }
            continue;
        };

        // Each group must hold every edge of the timing group, as OpenSTA reads a missing table as zero
        let mut groups: BTreeMap<Option<String>, Vec<Edge>> = BTreeMap::new();
        for verdict in arc_verdicts {
            groups.entry(verdict.table.when.clone()).or_default().push(verdict.table.edge);
        }
        for (when, held) in &groups {
            for edge in edges.iter().filter(|edge| !held.contains(edge)) {
                judgement.problems.push(format!(
                    "{} {}->{}{} has no {} table, though its timing group has one",
                    cell,
                    related_pin,
                    pin,
                    when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default(),
                    if *edge == Edge::Rise { "rise_power" } else { "fall_power" }
                ));
            }
        }
    }
    judgement
}

/// Compare every value of every written power table with the groups that the
/// model builder makes from the stored windows, and every group with the
/// written ones. Gives what differs.
pub fn read_back(written: &Written, results: &[CellResults], vdd: f64) -> Result<Vec<String>, String> {
    let mut problems = Vec::new();
    let mut arcs: BTreeSet<(String, String, String)> = BTreeSet::new();
    for table in &written.tables {
        arcs.insert((table.cell.clone(), table.related_pin.clone(), table.pin.clone()));
    }
    for (cell, related_pin, pin) in &arcs {
        let cell_results = results.iter().find(|each| each.cell == *cell).ok_or_else(|| format!("{} has no results to read the library back against", cell))?;
        let arc = cell_results
            .arcs
            .iter()
            .find(|arc| arc.related_pin == *related_pin && arc.pin == *pin && (arc.cell_rise.is_some() || arc.cell_fall.is_some()))
            .ok_or_else(|| format!("{}: the results hold no delay arc {}->{}", cell, related_pin, pin))?;
        let groups = power::arc_groups(arc, cell_results, vdd)?;
        let tables: Vec<&PowerTable> = written.tables.iter().filter(|table| table.cell == *cell && table.related_pin == *related_pin && table.pin == *pin).collect();
        let name = format!("{} {}->{}", cell, related_pin, pin);
        for group in &groups {
            for edge in [Edge::Rise, Edge::Fall] {
                let Some(model) = group.table(edge) else { continue };
                let label = format!("{} {}{}", name, if edge == Edge::Rise { "rise_power" } else { "fall_power" }, group.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default());
                let Some(found) = tables.iter().find(|table| table.edge == edge && table.when == group.when) else {
                    problems.push(format!("{} is built from the results but not written", label));
                    continue;
                };
                let close = |first: f64, second: f64| (first - second).abs() <= WRITTEN_WITHIN * second.abs().max(first.abs()) + 1e-24;
                let axes_agree = found.table.index_1.len() == model.index_1.len()
                    && found.table.index_2.len() == model.index_2.len()
                    && found.table.index_1.iter().zip(&model.index_1).chain(found.table.index_2.iter().zip(&model.index_2)).all(|(first, second)| close(*first, *second));
                if !axes_agree {
                    problems.push(format!("{} is written on other breakpoints than it was built on", label));
                    continue;
                }
                let differing = found.table.values.iter().flatten().zip(model.values.iter().flatten()).filter(|(first, second)| !close(**first, **second)).count();
                if differing > 0 {
                    problems.push(format!("{} differs from the model in {} of its {} values", label, differing, model.values.iter().flatten().count()));
                }
            }
        }
        for table in &tables {
            if !groups.iter().any(|group| group.when == table.when && group.table(table.edge).is_some()) {
                problems.push(format!("{}{} is written but not built from the results", name, table.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default()));
            }
        }
    }
    Ok(problems)
}

/// Read every written power table back against the model, then run every
/// side state of each at the table's smallest slew and largest load. Gives
/// the verdicts and what the read-back found to differ.
pub fn run(corner: &Corner, written: &Written) -> Result<(Vec<Verdict>, Vec<String>), String> {
    if written.tables.is_empty() {
        return Err("the library holds no internal_power table of an output".into());
    }
    let mut names: Vec<String> = written.tables.iter().map(|table| table.cell.clone()).collect();
    names.sort();
    names.dedup();
    let mut cells = Vec::new();
    let mut results = Vec::new();
    for name in &names {
        cells.push(Cell::load(&cell_path(name))?);
        results.push(CellResults::load(&results_path(corner.name, name))?);
    }

    // Read every written value back against the model built from the stored windows
    let read_back = read_back(written, &results, corner.vdd)?;
    let values: usize = written.tables.iter().map(|table| table.table.values.iter().flatten().count()).sum();
    println!("load: {} power tables of {} values read back against the model built from the stored windows, {} differ", written.tables.len(), values, read_back.len());

    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;
    let benches = benches(&cells, corner, thresholds, &stored_leakage(&cells, corner.name)?)?;

    // Plan one run of each side state of each table, shared between tables
    let mut plans = Vec::new();
    let mut runs: Vec<(usize, usize, usize, u64, u64)> = Vec::new();
    let mut points = Vec::new();
    for table in &written.tables {
        let cell_index = names.iter().position(|name| *name == table.cell).unwrap();
        let (arc_index, arc) = find_arc(&cells[cell_index], &table.related_pin, &table.pin)?;
        let cases = cases_of(arc, table.edge, table.when.as_deref()).map_err(|error| format!("{}: {}", table.cell, error))?;
        for &case in &cases {
            let key = (cell_index, arc_index, case, table.slew.to_bits(), table.load.to_bits());
            if !runs.contains(&key) {
                let settle = settle_time(table.timing, table.load);
                let transition = table.timing.and_then(|(_, transition, neighbour)| expected_transition(Some((neighbour, transition)), None, table.load));
                points.push((cell_index, Point { arc: arc_index, case, slew: table.slew, load: table.load, settle, tries: 0, transition }));
                runs.push(key);
            }
        }
        plans.push((cell_index, arc_index, cases));
    }

    // Hold the runs to the CI plan
    let counted: Runs = cells.iter().map(count).sum();
    let (mut stage, plan, workers) = hold_batch("load check", point_runs(&benches, &points), &counted, cells.len(), true)?;
    println!("load: {}", plan.summary(workers));
    let outcomes = run_points(&benches, points, "load", &mut stage)?;
    let failures: Vec<&String> = outcomes.iter().filter_map(|outcome| outcome.as_ref().err()).collect();
    if !failures.is_empty() {
        return Err(format!("the load check could not run: {}", failures.into_iter().cloned().collect::<Vec<_>>().join("; ")));
    }

    // Take each state's supply energy and leakage from its run
    let mut verdicts = Vec::new();
    for (table, (cell_index, arc_index, cases)) in written.tables.iter().zip(plans) {
        let cell_results = &results[cell_index];
        let mut states = Vec::new();
        for case in cases {
            let key = (cell_index, arc_index, case, table.slew.to_bits(), table.load.to_bits());
            let figures = outcomes[runs.iter().position(|run| *run == key).unwrap()].as_ref().unwrap();
            let window = figures.window.as_ref().ok_or_else(|| format!("{} case {}: the run has no energy window", table.arc(), case))?;
            let after = cells[cell_index].arcs[arc_index].cases[case].after.ok_or_else(|| format!("{} case {}: no state after the edge", table.arc(), case))?;
            states.push(StateRun {
                case,
                supply: window.supply_energy(&cell_results.sources, corner.vdd),
                leakage: power::leakage_of(cell_results, after)? * (window.end - window.start),
            });
        }
        verdicts.push(Verdict { table: table.clone(), states, share: load_share(table.load, corner.vdd) });
    }
    println!("load: {}", stage.totals());
    Ok((verdicts, read_back))
}

/// Runs of the check on a cell: each case of each delay arc at the smallest slew and largest load.
pub fn count(cell: &Cell) -> Runs {
    Runs::of(Kind::Delay, confirmation_count(cell))
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let path = library_path(corner.name);
    let library = crate::liberty::parser::read(&path)?;
    let written = read(&library)?;
    let (verdicts, mut problems) = run(corner, &written)?;
    println!(
        "{:<36} {:<16} {:<5} {:>8} {:>9} {:>10} {:>10} {:>9} {:>10} {:>6} {:>8} {:>8}",
        "arc", "when", "edge", "slew ns", "load pF", "table fJ", "supply fJ", "½CV² fJ", "hand fJ", "worst", "fJ off", "% own"
    );
    for verdict in &verdicts {
        let table = &verdict.table;
        let (case, error) = verdict.worst().ok_or_else(|| format!("{}: a table holds no side state", table.arc()))?;
        let supply = verdict.states.iter().map(|state| state.supply).sum::<f64>() / verdict.states.len() as f64;
        println!(
            "{:<36} {:<16} {:<5} {:>8.4} {:>9.5} {:>10.3} {:>10.3} {:>9.3} {:>10.3} {:>6} {:>8.3} {:>8.2}  {}",
            table.arc(),
            table.when.as_deref().unwrap_or("-"),
            table.edge.name(),
            table.slew * 1e9,
            table.load * 1e12,
            table.energy * 1e15,
            supply * 1e15,
            verdict.share * 1e15,
            verdict.mean() * 1e15,
            format!("case {}", case),
            error.fj,
            error.pct,
            if verdict.passes() { "pass" } else { "FAIL" }
        );
    }
    let pending = Pending::load(Path::new(crate::pending::PENDING))?;
    let judgement = judge(&verdicts, &written.timed, corner.name, &pending);
    for name in &judgement.failed {
        println!("load: {} failed the load check", name);
    }
    let bound = format!(
        "each side state within {}% of the cell's own energy or {} fJ of its supply energy less leakage less ½·C·VDD²",
        power::BOUND_PCT,
        power::BOUND_FJ
    );
    if judgement.failed.is_empty() {
        println!("load: none of the {} arcs missed ({})", judgement.arcs.len(), bound);
    } else {
        println!("load: {} of {} arcs failed the load check ({})", judgement.failed.len(), judgement.arcs.len(), bound);
    }
    problems.extend(judgement.problems);
    if problems.is_empty() {
        Ok(())
    } else {
        Err(crate::Failure::new(format!("load: {}", problems.join("; "))))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FJ: f64 = 1e-15;

    fn table(cell: &str, related_pin: &str, edge: Edge, energy_fj: f64) -> PowerTable {
        PowerTable {
            cell: cell.into(),
            related_pin: related_pin.into(),
            pin: "Q".into(),
            when: None,
            edge,
            table: Table { index_1: Vec::new(), index_2: Vec::new(), values: Vec::new() },
            slew: 10e-12,
            load: 174.9e-15,
            energy: energy_fj * FJ,
            timing: None,
        }
    }

    fn run(case: usize, supply_fj: f64) -> StateRun {
        StateRun { case, supply: supply_fj * FJ, leakage: 0.0 }
    }

    /// A table against one state's hand figure of `supply` fJ with no leakage and no load share.
    fn verdict(cell: &str, related_pin: &str, edge: Edge, energy_fj: f64, supply_fj: f64) -> Verdict {
        Verdict { table: table(cell, related_pin, edge, energy_fj), states: vec![run(0, supply_fj)], share: 0.0 }
    }

    #[test]
    fn a_table_just_inside_and_just_past_each_bound() {
        println!("load: 5.01% and 4.99% off 300 fJ, 1.01 and 0.99 fJ off 10 fJ, above and below");
        assert!(verdict("a", "CLK", Edge::Rise, 314.97, 300.0).passes());
        assert!(!verdict("a", "CLK", Edge::Rise, 315.03, 300.0).passes());
        assert!(!verdict("a", "CLK", Edge::Fall, -315.03, -300.0).passes());
        assert!(verdict("a", "CLK", Edge::Fall, 10.99, 10.0).passes());
        assert!(!verdict("a", "CLK", Edge::Fall, 11.01, 10.0).passes());
        assert!(!verdict("a", "CLK", Edge::Fall, 8.99, 10.0).passes());
        println!("load: a table with no state fails");
        assert!(!Verdict { states: Vec::new(), ..verdict("a", "CLK", Edge::Rise, 1.0, 1.0) }.passes());
    }

    #[test]
    fn the_hand_figure_takes_half_c_v_squared_and_the_leakage_off_the_supply() {
        println!("load: 174.9 fF at 1.8 V is 283.3 fJ of load share");
        let share = load_share(174.9e-15, 1.8);
        assert!((share - 283.338e-15).abs() < 1e-19);
        let verdict = Verdict { table: table("a", "CLK", Edge::Rise, 320.2), states: vec![StateRun { case: 0, supply: 603.48 * FJ, leakage: 0.01 * FJ }], share };
        assert!((verdict.expected(&verdict.states[0]) - (603.48 - 0.01 - 283.338) * FJ).abs() < 1e-19);
        let (_, error) = verdict.worst().unwrap();
        println!("  {:.3} fJ off, {:.2}% of the cell's own 36.8 fJ", error.fj, error.pct);
        assert!(verdict.passes() && (error.pct - 100.0 * 0.068 / 36.792).abs() < 0.01);
    }

    #[test]
    fn the_percentage_is_of_the_cells_own_energy() {
        println!("load: a fall 2.1 fJ off a state whose own energy is 40 fJ passes; 7 fJ off fails, though 7 fJ is 2.8% of the table");
        let share = load_share(174.9e-15, 1.8);
        let own = |table_fj: f64| Verdict { table: table("a", "RESET_B", Edge::Fall, table_fj), states: vec![run(0, 40.0)], share };
        assert!(own(40.0 - 283.338 + 1.99).passes());
        assert!(!own(40.0 - 283.338 + 2.01).passes());
        let wide = own(40.0 - 283.338 + 7.0);
        println!("  {:.2}% of the table, {:.2}% of the cell's own energy", 700.0 / (283.338 - 40.0), wide.worst().unwrap().1.pct);
        assert!(!wide.passes());
    }

    #[test]
    fn every_state_of_a_table_is_judged_on_its_own() {
        println!("load: a table holding the mean of 28.9 and 43.4 fJ fails on both states, in either order");
        let mean = Verdict { table: table("a", "RESET_B", Edge::Fall, 36.15), states: vec![run(0, 28.9), run(3, 43.4)], share: 0.0 };
        assert!(!mean.passes());
        let reversed = Verdict { states: vec![run(3, 43.4), run(0, 28.9)], ..mean.clone() };
        assert_eq!(mean.worst().unwrap().0, 0);
        assert_eq!(reversed.worst().unwrap().0, 0);
        let close = Verdict { table: table("a", "CLK", Edge::Fall, 40.2), states: vec![run(0, 40.0), run(1, 40.4)], share: 0.0 };
        assert!(close.passes());
    }

    fn timed(arcs: &[(&str, &str, &str, &[Edge])]) -> BTreeMap<TimedArc, Vec<Edge>> {
        arcs.iter().map(|(cell, related, kind, edges)| ((cell.to_string(), related.to_string(), "Q".to_string(), kind.to_string()), edges.to_vec())).collect()
    }

    #[test]
    fn failing_arcs_are_counted_once_and_must_be_listed() {
        println!("load: two arcs, one failing on both edges, in either order");
        let arcs = timed(&[]);
        let empty = Pending::default();
        let failing = [verdict("dfrtp_1", "CLK", Edge::Rise, 600.0, 300.0), verdict("dfrtp_1", "CLK", Edge::Fall, 20.0, -260.0)];
        let passing = verdict("dfrtp_1", "RESET_B", Edge::Fall, -255.0, -255.5);
        for verdicts in [vec![failing[0].clone(), passing.clone(), failing[1].clone()], vec![passing.clone(), failing[1].clone(), failing[0].clone()]] {
            let judgement = judge(&verdicts, &arcs, "tt", &empty);
            assert_eq!(judgement.arcs.len(), 2);
            assert_eq!(judgement.failed, ["dfrtp_1 CLK->Q"]);
            assert_eq!(judgement.problems.len(), 1, "{:?}", judgement.problems);
            assert!(judgement.problems[0].contains("miss:load:dfrtp_1/tt/CLK/Q"));
        }

        println!("load: a listed miss stands, and a listed row with no miss fails");
        let listed = Pending::parse("miss:load:dfrtp_1/tt/CLK/Q   rise 300 fJ over\n").unwrap();
        assert!(judge(&failing, &arcs, "tt", &listed).problems.is_empty());
        let unneeded = judge(std::slice::from_ref(&passing), &arcs, "tt", &listed);
        assert!(unneeded.problems[0].contains("no arc misses"), "{:?}", unneeded.problems);
    }

    #[test]
    fn a_timed_arc_without_power_fails_unless_listed() {
        println!("load: RESET_B->Q has a clear group and no internal_power group");
        let arcs = timed(&[("dfrtp_1", "CLK", "rising_edge", &[Edge::Rise]), ("dfrtp_1", "RESET_B", "clear", &[Edge::Fall])]);
        let verdicts = [verdict("dfrtp_1", "CLK", Edge::Rise, 300.0, 300.0)];
        let judgement = judge(&verdicts, &arcs, "tt", &Pending::default());
        assert_eq!(judgement.problems.len(), 1);
        assert!(judgement.problems[0].contains("arc:dfrtp_1/tt/RESET_B/Q/clear/internal_power"), "{:?}", judgement.problems);
        let listed = Pending::parse("arc:dfrtp_1/tt/RESET_B/Q/clear/internal_power   unseen 6.2% (1.4 fJ)\n").unwrap();
        assert!(judge(&verdicts, &arcs, "tt", &listed).problems.is_empty());
    }

    #[test]
    fn a_group_without_an_edge_of_its_timing_group_fails() {
        println!("load: CLK->Q times both edges, but its power group holds only the fall");
        let arcs = timed(&[("dfrtp_1", "CLK", "rising_edge", &[Edge::Rise, Edge::Fall])]);
        let judgement = judge(&[verdict("dfrtp_1", "CLK", Edge::Fall, 30.0, 30.0)], &arcs, "tt", &Pending::default());
        assert_eq!(judgement.problems.len(), 1, "{:?}", judgement.problems);
        assert!(judgement.problems[0].contains("has no rise_power table"));
        let both = [verdict("dfrtp_1", "CLK", Edge::Fall, 30.0, 30.0), verdict("dfrtp_1", "CLK", Edge::Rise, 40.0, 40.0)];
        assert!(judge(&both, &arcs, "tt", &Pending::default()).problems.is_empty());
    }

    fn arc() -> Arc {
        let cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        cell.arcs[0].clone()
    }

    #[test]
    fn a_when_picks_its_side_states_or_shares_the_edge() {
        println!("load: the inverter's fall is its A=0 state; a when that allows no state takes every state of the edge");
        let arc = arc();
        assert_eq!(cases_of(&arc, Edge::Fall, None).unwrap(), vec![0]);
        assert_eq!(cases_of(&arc, Edge::Fall, Some("!A")).unwrap(), vec![0]);
        assert_eq!(cases_of(&arc, Edge::Fall, Some("A")).unwrap(), vec![0]);
        assert_eq!(cases_of(&arc, Edge::Rise, Some("A")).unwrap(), vec![1]);

        println!("load: a when that names no input, or does not parse, fails");
        assert!(cases_of(&arc, Edge::Fall, Some("GATE")).unwrap_err().contains("names GATE"));
        assert!(cases_of(&arc, Edge::Fall, Some("A&(")).is_err());
    }
}
