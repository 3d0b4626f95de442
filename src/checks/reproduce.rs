// Written power against fresh runs of the netlist

use crate::cell::{Cell, Edge};
use crate::characterise::grid::Grids;
use crate::characterise::hidden::{grouping_slews, run_hidden, window_energy, written_edge, HiddenPoint, WrittenEdge};
use crate::characterise::bench::{settle_time, Point, HIDDEN_SETTLE};
use crate::characterise::power::{self, EnergyError};
use crate::characterise::results::{CellResults, Table};
use crate::characterise::{benches, confirmation_count, hidden, leakage, run_points, stored_leakage};
use crate::checks::load::{self, cases_of, find_arc, PowerTable};
use crate::checks::state_power::{self, holds, CellPower};
use crate::kit::Corner;
use crate::paths::{cell_path, library_path, results_path};
use crate::pending::{matches, Pending};
use crate::pool::job::Kind as RunKind;
use crate::pool::limits::{hold_batch, Runs};
use crate::{Failure, Outcome};
use std::collections::HashMap;
use std::path::Path;
use std::time::Instant;

/// Every energy entry must lie within 1% or 0.1 fJ of its fresh value.
pub const BOUND_PCT: f64 = 1.0;
pub const BOUND_FJ: f64 = 0.1;

/// Every leakage entry must lie within 1% of its fresh value.
pub const LEAKAGE_PCT: f64 = 1.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Hidden,
    Internal,
    Leakage,
}

impl Kind {
    pub const ALL: [Kind; 3] = [Kind::Hidden, Kind::Internal, Kind::Leakage];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Hidden => "hidden power",
            Kind::Internal => "internal energy",
            Kind::Leakage => "leakage",
        }
    }

    pub fn bound(self) -> String {
        match self {
            Kind::Leakage => format!("{}%", LEAKAGE_PCT),
            _ => format!("{}% or {} fJ", BOUND_PCT, BOUND_FJ),
        }
    }
}

/// One sampled value of the written library and the fresh runs of the
/// states that it stands for.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub kind: Kind,
    pub cell: String,
    /// pin or arc, then table and `when`, e.g. "CLK fall_power when !GATE"
    pub place: String,
    /// seconds and farads, where the entry lies on a slew or load axis
    pub slew: Option<f64>,
    pub load: Option<f64>,
    /// joules, or watts for leakage
    pub library: f64,
    /// cell state, or side state of the arc, of each fresh value
    pub states: Vec<usize>,
    pub fresh: Vec<f64>,
}

impl Entry {
    /// Mean of the fresh values, which the written value must match. None when there is none.
    pub fn fresh_mean(&self) -> Option<f64> {
        if self.fresh.is_empty() {
            None
        } else {
            Some(self.fresh.iter().sum::<f64>() / self.fresh.len() as f64)
        }
    }

    /// Distance of the written value from the fresh mean, in femtojoules and percent.
    pub fn error(&self) -> Option<EnergyError> {
        self.fresh_mean().map(|fresh| EnergyError::new(self.library, fresh))
    }

    /// How far the entry reaches towards its bound: at most 1 when it passes.
    /// An entry with no fresh value never passes.
    pub fn excess(&self) -> f64 {
        let Some(error) = self.error() else { return f64::INFINITY };
        let excess = match self.kind {
            Kind::Leakage => error.pct / LEAKAGE_PCT,
            _ => (error.pct / BOUND_PCT).min(error.fj / BOUND_FJ),
        };
        if excess.is_nan() { f64::INFINITY } else { excess }
    }

    pub fn passes(&self) -> bool {
        self.excess() <= 1.0
    }

    /// The entry as one report line.
    pub fn describe(&self) -> String {
        let point = match (self.slew, self.load) {
            (Some(slew), Some(load)) => format!("at {:.4} ns, {:.5} pF", slew * 1e9, load * 1e12),
            (Some(slew), None) => format!("at {:.4} ns", slew * 1e9),
            _ => "at rest".to_string(),
        };
        let (scale, unit) = if self.kind == Kind::Leakage { (1e12, "pW") } else { (1e15, "fJ") };
        let fresh = match self.fresh_mean() {
            Some(mean) if self.fresh.len() > 1 => {
                let each: Vec<String> = self.fresh.iter().map(|value| format!("{:.4}", value * scale)).collect();
                let cases: Vec<String> = self.states.iter().map(|state| state.to_string()).collect();
                format!("{:.4} {} (mean of cases {}: {})", mean * scale, unit, cases.join(", "), each.join(", "))
            }
            Some(mean) => {
                let label = if self.kind == Kind::Internal { "case" } else { "state" };
                format!("{:.4} {} ({} {})", mean * scale, unit, label, self.states.first().map(|state| state.to_string()).unwrap_or_default())
            }
            None => "none".to_string(),
        };
        let error = match (self.error(), self.kind) {
            (Some(error), Kind::Leakage) => format!("{:.4} pW, {:.3}%", error.fj * 1e-3, error.pct),
            (Some(error), _) => format!("{:.4} fJ, {:.3}%", error.fj, error.pct),
            (None, _) => "no error".to_string(),
        };
        format!(
            "{:<15} {} {} {}: library {:.4} {}, fresh {}, {} {}",
            self.kind.name(),
            self.cell,
            self.place,
            point,
            self.library * scale,
            unit,
            fresh,
            error,
            if self.passes() { "pass" } else { "FAIL" }
        )
    }
}

/// The entry of one kind that reaches furthest towards its bound, the
/// first on a tie. None where the kind has no entry.
pub fn worst(entries: &[Entry], kind: Kind) -> Option<&Entry> {
    entries.iter().filter(|entry| entry.kind == kind).fold(None, |worst: Option<&Entry>, entry| match worst {
        Some(known) if known.excess() >= entry.excess() => Some(known),
        _ => Some(entry),
    })
}

/// The summary line, with failed and total entries of each kind.
pub fn summary(entries: &[Entry]) -> String {
    let count = |kind: Kind| {
        let of_kind: Vec<&Entry> = entries.iter().filter(|entry| entry.kind == kind).collect();
        (of_kind.iter().filter(|entry| !entry.passes()).count(), of_kind.len())
    };
    let parts: Vec<String> = Kind::ALL
        .iter()
        .map(|&kind| {
            let (failed, total) = count(kind);
            format!("{} {} of {}", kind.name(), failed, total)
        })
        .collect();
    let failed = entries.iter().filter(|entry| !entry.passes()).count();
    format!("reproduce: {} of {} entries failed the reproduce check ({})", failed, entries.len(), parts.join(", "))
}

/// Refuse a sample that left a kind out: hidden power alone with `--pin`,
/// every kind otherwise.
pub fn complete(entries: &[Entry], pin_only: bool) -> Result<(), String> {
    for kind in Kind::ALL {
        let count = entries.iter().filter(|entry| entry.kind == kind).count();
        let wanted = !pin_only || kind == Kind::Hidden;
        if wanted && count == 0 {
            return Err(format!("the sample holds no {} entry, so the check cannot pass", kind.name()));
        }
        if !wanted && count > 0 {
            return Err(format!("the sample of one pin holds {} {} entries", count, kind.name()));
        }
    }
    Ok(())
}

/// Grid points of an output table that are run again: the four corners and the centre, each once.
pub fn table_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    if slews == 0 || loads == 0 {
        return Vec::new();
    }
    let mut points = Vec::new();
    for point in [(0, 0), (0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1), (slews / 2, loads / 2)] {
        if !points.contains(&point) {
            points.push(point);
        }
    }
    points
}

/// The model group of a written hidden power table, matched by edge and `when`.
pub fn model_group<'a>(models: &'a [WrittenEdge], edge: Edge, when: Option<&str>) -> Result<&'a WrittenEdge, String> {
    let found: Vec<&WrittenEdge> = models.iter().filter(|model| model.group.edge == edge && model.group.when.as_deref() == when).collect();
    match found.as_slice() {
        [one] => Ok(one),
        [] => Err(format!(
            "the {} group{} matches no group that the model builds from the stored windows ({})",
            edge.name(),
            when.map(|when| format!(" when {}", when)).unwrap_or_default(),
            models
                .iter()
                .map(|model| format!("{} {}", model.group.edge.name(), model.group.when.as_deref().unwrap_or("no when")))
                .collect::<Vec<_>>()
                .join("; ")
        )),
        _ => Err(format!("{} model groups of the {} edge share one when", found.len(), edge.name())),
    }
}

/// The one state in which a leakage group's `when` holds.
pub fn leakage_state(cell: &Cell, when: &str) -> Result<usize, String> {
    let mut found = Vec::new();
    for state in 0..cell.states.len() {
        if holds(cell, Some(when), state)? {
            found.push(state);
        }
    }
    match found.as_slice() {
        [one] => Ok(*one),
        _ => Err(format!("{}: the leakage group when {} holds in {} states, not one", cell.name, when, found.len())),
    }
}

/// Pending key of a cell that misses the reproduce check.
pub fn miss_key(cell: &str, corner: &str) -> String {
    format!("miss:reproduce:{}/{}", cell, corner)
}

/// Cells that failed, and what fails the check: a failed cell that is not
/// listed, or a listed row under which no checked cell fails. Rows that
/// cover no checked cell are left to a run that checks them.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Judgement {
    pub failed: Vec<String>,
    pub problems: Vec<String>,
}

pub fn judge(entries: &[Entry], checked: &[String], corner: &str, pending: &Pending) -> Judgement {
    let mut judgement = Judgement::default();
    for entry in entries.iter().filter(|entry| !entry.passes()) {
        if !judgement.failed.contains(&entry.cell) {
            judgement.failed.push(entry.cell.clone());
        }
    }
    for cell in &judgement.failed {
        let key = miss_key(cell, corner);
        if !pending.lists(&key) {
            let count = entries.iter().filter(|entry| entry.cell == *cell && !entry.passes()).count();
            judgement.problems.push(format!("{} misses the reproduce check in {} entries and is not listed as {}", cell, count, key));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:reproduce:")) {
        if !checked.iter().any(|cell| matches(&row.key, &miss_key(cell, corner))) {
            continue;
        }
        if !judgement.failed.iter().any(|cell| matches(&row.key, &miss_key(cell, corner))) {
            judgement.problems.push(format!("{} lists a reproduce miss, but no cell that it covers misses", row.key));
        }
    }
    judgement
}

/// A hidden power entry waiting for its run.
struct HiddenSample {
    entry: Entry,
    cell: usize,
    after: usize,
}

/// An internal energy entry waiting for the runs of its side states.
struct InternalSample {
    entry: Entry,
    cell: usize,
    runs: Vec<(usize, usize)>,
}

/// The hidden power runs, with each bench's slew axis of each pin edge.
struct HiddenPlan {
    samples: Vec<HiddenSample>,
    points: Vec<HiddenPoint>,
    axes: Vec<Vec<Vec<f64>>>,
}

/// The internal energy runs, each shared by the entries that name it.
#[derive(Default)]
struct InternalPlan {
    samples: Vec<InternalSample>,
    runs: Vec<(usize, Point)>,
}

/// Plan the hidden power sample: the written state of each group at both
/// ends and the middle of the slew axis of each of its tables.
fn plan_hidden(
    cells: &[Cell],
    results: &[CellResults],
    powers: &[&CellPower],
    pin: Option<&str>,
    vdd: f64,
) -> Result<HiddenPlan, String> {
    let mut samples = Vec::new();
    let mut points = Vec::new();
    let mut axes: Vec<Vec<Vec<f64>>> = cells.iter().map(|cell| vec![Vec::new(); cell.edges.len()]).collect();
    let mut models: HashMap<(usize, usize), Vec<WrittenEdge>> = HashMap::new();
    for (cell_index, (cell, cell_results)) in cells.iter().zip(results).enumerate() {
        let power = powers.iter().find(|power| power.cell == cell.name).ok_or_else(|| format!("{} is not in the library", cell.name))?;
        for group in power.groups.iter().filter(|group| pin.is_none_or(|pin| group.pin == pin)) {
            for (edge, table) in [(Edge::Rise, "rise_power"), (Edge::Fall, "fall_power")] {
                let Some(curve) = group.edge(edge) else { continue };
                let name = format!("{} {}", group.name(), table);

                // Find the written state from the model of the stored windows
                let edge_index = cell
                    .edges
                    .iter()
                    .position(|each| each.pin == group.pin && each.edge == edge)
                    .ok_or_else(|| format!("{}: discovery lists no {} {} edge", name, group.pin, edge.name()))?;
                let built = match models.entry((cell_index, edge_index)) {
                    std::collections::hash_map::Entry::Occupied(known) => known.into_mut(),
                    std::collections::hash_map::Entry::Vacant(slot) => {
                        let stored = cell_results
                            .hidden
                            .iter()
                            .find(|each| each.pin == group.pin && each.edge == edge)
                            .ok_or_else(|| format!("{}: the results hold no hidden power of {} {}", name, group.pin, edge.name()))?;
                        slot.insert(written_edge(cell, stored, cell_results, vdd)?)
                    }
                };
                let model = model_group(built, edge, group.when.as_deref()).map_err(|error| format!("{}: {}", name, error))?;
                let pin_edge = &cell.edges[edge_index];
                let entry = pin_edge.states.iter().position(|state| state.before == model.group.written).ok_or_else(|| format!("{}: no state {} before the edge", name, model.group.written))?;

                // Share one axis between the tables of a pin edge
                let axis = &mut axes[cell_index][edge_index];
                if axis.is_empty() {
                    *axis = curve.slews.clone();
                } else if *axis != curve.slews {
                    return Err(format!("{}: the tables of {} lie on different slews", name, pin_edge.name()));
                }

                for slew in grouping_slews(curve.slews.len()) {
                    points.push(HiddenPoint { bench: cell_index, edge: edge_index, entry, slew, settle: HIDDEN_SETTLE, tries: 0 });
                    samples.push(HiddenSample {
                        entry: Entry {
                            kind: Kind::Hidden,
                            cell: cell.name.clone(),
                            place: format!("{} {}{}", group.pin, table, group.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default()),
                            slew: Some(curve.slews[slew]),
                            load: None,
                            library: curve.energy[slew],
                            states: vec![model.group.written],
                            fresh: Vec::new(),
                        },
                        cell: cell_index,
                        after: pin_edge.states[entry].after,
                    });
                }
            }
        }
    }
    if let Some(pin) = pin.filter(|_| samples.is_empty()) {
        return Err(format!("{} pin {} has no hidden power group in the library", cells.first().map(|cell| cell.name.as_str()).unwrap_or("the cell"), pin));
    }
    Ok(HiddenPlan { samples, points, axes })
}

/// Value of a stored table at a grid point, which must be the point's own.
fn stored_at(table: Option<&Table>, written: &Table, slew: usize, load: usize, what: &str) -> Result<f64, String> {
    let table = table.ok_or_else(|| format!("{}: the results hold no such table", what))?;
    if table.index_1.len() != written.index_1.len() || table.index_2.len() != written.index_2.len() {
        return Err(format!(
            "{}: the results hold a {} by {} table, the library a {} by {} one",
            what,
            table.index_1.len(),
            table.index_2.len(),
            written.index_1.len(),
            written.index_2.len()
        ));
    }
    Ok(table.values[slew][load])
}

/// Plan the internal energy sample: every side state of each output table
/// at its four corners and centre. A run that several tables share is run once.
fn plan_internal(cells: &[Cell], results: &[CellResults], tables: &[PowerTable]) -> Result<InternalPlan, String> {
    let mut samples = Vec::new();
    let mut runs: Vec<(usize, Point)> = Vec::new();
    let mut keys: Vec<(usize, usize, usize, u64, u64)> = Vec::new();
    for table in tables {
        let cell_index = cells.iter().position(|cell| cell.name == table.cell).ok_or_else(|| format!("{} has no cell file", table.cell))?;
        let cell = &cells[cell_index];
        let (arc_index, arc) = find_arc(cell, &table.related_pin, &table.pin)?;
        let cases = cases_of(arc, table.edge, table.when.as_deref()).map_err(|error| format!("{}: {}", cell.name, error))?;
        let (kind, delay, transition) = match table.edge {
            Edge::Rise => ("rise_power", "cell_rise", "rise_transition"),
            Edge::Fall => ("fall_power", "cell_fall", "fall_transition"),
        };
        let what = format!("{} {}", table.arc(), kind);
        let stored = results[cell_index]
            .arcs
            .iter()
            .find(|each| each.related_pin == table.related_pin && each.pin == table.pin && power::axes(each, table.edge).is_some())
            .ok_or_else(|| format!("{}: the results hold no delay arc with a {} table", what, delay))?;
        let stored_transition = match table.edge {
            Edge::Rise => stored.rise_transition.as_ref(),
            Edge::Fall => stored.fall_transition.as_ref(),
        };

        let grid = &table.table;
        let points = table_points(grid.index_1.len(), grid.index_2.len());
        if points.is_empty() {
            return Err(format!("{}: the table has no point", what));
        }
        for (slew_index, load_index) in points {
            let (slew, load) = (grid.index_1[slew_index], grid.index_2[load_index]);

            // Set the run's length from the stored delay and transition at the same point
            let delay = stored_at(power::axes(stored, table.edge), grid, slew_index, load_index, &format!("{} {}", what, delay))?;
            let transition = stored_at(stored_transition, grid, slew_index, load_index, &format!("{} {}", what, transition))?;
            let settle = settle_time(Some((delay, transition, load)), load);

            let mut entry_runs = Vec::new();
            for &case in &cases {
                let key = (cell_index, arc_index, case, slew.to_bits(), load.to_bits());
                let run = match keys.iter().position(|known| *known == key) {
                    Some(run) => run,
                    None => {
                        keys.push(key);
                        runs.push((cell_index, Point { arc: arc_index, case, slew, load, settle, tries: 0, transition: Some(transition) }));
                        runs.len() - 1
                    }
                };
                let after = arc.cases[case].after.ok_or_else(|| format!("{} case {}: no state after the edge", what, case))?;
                entry_runs.push((run, after));
            }
            samples.push(InternalSample {
                entry: Entry {
                    kind: Kind::Internal,
                    cell: cell.name.clone(),
                    place: format!("{}->{} {}{}", table.related_pin, table.pin, kind, table.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default()),
                    slew: Some(slew),
                    load: Some(load),
                    library: grid.values[slew_index][load_index],
                    states: cases.clone(),
                    fresh: Vec::new(),
                },
                cell: cell_index,
                runs: entry_runs,
            });
        }
    }
    Ok(InternalPlan { samples, runs })
}

/// Run the sample and give every entry with its fresh values. With `only`,
/// the hidden power of one pin of one cell is run and nothing else.
pub fn run(corner: &Corner, powers: &[CellPower], tables: &[PowerTable], only: Option<(&str, &str)>) -> Result<Vec<Entry>, String> {
    let mut names: Vec<String> = powers.iter().map(|power| power.cell.clone()).collect();
    names.extend(tables.iter().map(|table| table.cell.clone()));
    names.sort();
    names.dedup();
    if let Some((cell, _)) = only {
        if !names.iter().any(|name| name == cell) {
            return Err(format!("{} is not in the library", cell));
        }
        names = vec![cell.to_string()];
    }
    if names.is_empty() {
        return Err("the library holds no cell".into());
    }
    let mut cells = Vec::new();
    let mut results = Vec::new();
    for name in &names {
        cells.push(Cell::load(&cell_path(name))?);
        results.push(CellResults::load(&results_path(corner.name, name))?);
    }
    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;
    let benches = benches(&cells, corner, thresholds, &stored_leakage(&cells, corner.name)?)?;
    let held: Vec<&CellPower> = powers.iter().filter(|power| names.contains(&power.cell)).collect();

    // Plan every sample before any run
    let HiddenPlan { samples: mut hidden, points: hidden_points, axes } = plan_hidden(&cells, &results, &held, only.map(|(_, pin)| pin), corner.vdd)?;
    let InternalPlan { samples: mut internal, runs: internal_runs } = if only.is_none() { plan_internal(&cells, &results, tables)? } else { InternalPlan::default() };
    let mut leakage_rows = Vec::new();
    if only.is_none() {
        for (cell_index, cell) in cells.iter().enumerate() {
            let power = held.iter().find(|power| power.cell == cell.name).ok_or_else(|| format!("{} is not in the library", cell.name))?;
            for row in &power.leakage {
                leakage_rows.push((cell_index, row.when.clone(), row.power, leakage_state(cell, &row.when)?));
            }
        }
    }
    let states: usize = if only.is_none() { cells.iter().map(|cell| cell.states.len()).sum() } else { 0 };
    println!(
        "reproduce: {} cells, {} hidden power entries from {} runs, {} internal energy entries from {} runs, {} leakage entries from {} operating points of {} states",
        cells.len(),
        hidden.len(),
        hidden_points.len(),
        internal.len(),
        internal_runs.len(),
        leakage_rows.len(),
        if only.is_none() { cells.len() } else { 0 },
        states
    );

    // Hold the runs to the CI plan, each operating point counted as its states
    let counted: Runs = cells.iter().map(|cell| count(cell, &grids)).collect::<Result<Vec<Runs>, String>>()?.into_iter().sum();
    let decks = if only.is_none() { 2 * cells.len() } else { cells.len() };
    let mut runs = Runs::of(RunKind::Hidden, hidden_points.len());
    runs.add(RunKind::Delay, internal_runs.len());
    runs.add(RunKind::OperatingPoint, states);
    let (mut stage, plan, workers) = hold_batch("reproduce check", runs, &counted, decks, true)?;
    println!("reproduce: {}", plan.summary(workers));

    // Solve the leakage first, as its decks differ from the harness decks
    let mut entries = Vec::new();
    if only.is_none() {
        let solved = leakage(&cells, corner, thresholds, &mut stage)?;
        for (cell_index, when, power, state) in leakage_rows {
            let (states, _) = &solved[cell_index];
            let fresh = states
                .iter()
                .find(|each| each.state == state)
                .ok_or_else(|| format!("{} state {} (when {}): the fresh operating point did not solve", cells[cell_index].name, state, when))?;
            entries.push(Entry {
                kind: Kind::Leakage,
                cell: cells[cell_index].name.clone(),
                place: format!("leakage_power when {}", when),
                slew: None,
                load: None,
                library: power,
                states: vec![state],
                fresh: vec![fresh.power],
            });
        }
    }

    // Run the hidden power states
    let outcomes = run_hidden(&benches, &axes, hidden_points, "reproduce hidden power", &mut stage)?;
    let failures: Vec<String> = outcomes.iter().filter_map(|outcome| outcome.as_ref().err().cloned()).collect();
    if !failures.is_empty() {
        return Err(format!("the reproduce check could not run: {}", failures.join("; ")));
    }
    for (sample, outcome) in hidden.iter_mut().zip(&outcomes) {
        let window = outcome.as_ref().unwrap();
        sample.entry.fresh.push(window_energy(window, &results[sample.cell], corner.vdd, sample.after)?);
    }

    // Run the side states of the output tables
    let outcomes = run_points(&benches, internal_runs, "reproduce internal energy", &mut stage)?;
    let failures: Vec<String> = outcomes.iter().filter_map(|outcome| outcome.as_ref().err().cloned()).collect();
    if !failures.is_empty() {
        return Err(format!("the reproduce check could not run: {}", failures.join("; ")));
    }
    for sample in &mut internal {
        for &(run, after) in &sample.runs {
            let figures = outcomes[run].as_ref().unwrap();
            let window = figures.window.as_ref().ok_or_else(|| format!("{} {}: a run has no energy window", sample.entry.cell, sample.entry.place))?;
            sample.entry.fresh.push(window_energy(window, &results[sample.cell], corner.vdd, after)?);
        }
    }
    println!("reproduce: {}", stage.totals());

    let mut all: Vec<Entry> = hidden.into_iter().map(|sample| sample.entry).collect();
    all.extend(internal.into_iter().map(|sample| sample.entry));
    all.extend(entries);
    Ok(all)
}

/// Points of each table that the check runs again: four corners and the
/// centre of an output table, or both ends and the middle of a hidden power table.
pub const POINTS: usize = 5;

/// Runs of the check on a cell: each hidden power table at both ends and the
/// middle, as if every state were a group of its own; each state of each
/// output arc at its table's four corners and centre; the operating point of
/// every state, counted as one transient for each.
pub fn count(cell: &Cell, grids: &Grids) -> Result<Runs, String> {
    Ok(count_with(cell, hidden::counts(cell, grids)?.states))
}

/// Runs of the check on a cell that the plan expects: the written state of
/// each group it expects, rather than of every state.
pub fn count_expected(cell: &Cell, grids: &Grids) -> Result<Runs, String> {
    Ok(count_with(cell, hidden::counts(cell, grids)?.expected_written))
}

/// Runs of the check on a cell with `hidden_states` quiet states at the grouping slews.
pub fn count_with(cell: &Cell, hidden_states: usize) -> Runs {
    let mut runs = Runs::of(RunKind::Delay, POINTS * confirmation_count(cell));
    runs.add(RunKind::OperatingPoint, cell.states.len());
    runs.add(RunKind::Hidden, hidden_states);
    runs
}

pub fn command(corner: &Corner, cell: Option<&str>, pin: Option<&str>) -> Outcome {
    let started = Instant::now();
    let only = match (cell, pin) {
        (Some(cell), Some(pin)) => Some((crate::kit::full_name(cell), pin.to_string())),
        (None, None) => None,
        _ => return Err(Failure::new("reproduce: --cell and --pin must be given together")),
    };
    let path = library_path(corner.name);
    let library = crate::liberty::parser::read(&path)?;
    let powers = state_power::read(&library)?;
    let tables = if only.is_none() { load::read(&library)?.tables } else { Vec::new() };
    let only = only.as_ref().map(|(cell, pin)| (cell.as_str(), pin.as_str()));
    let entries = run(corner, &powers, &tables, only)?;
    complete(&entries, only.is_some())?;

    for entry in &entries {
        println!("{}", entry.describe());
    }
    for kind in Kind::ALL {
        if let Some(entry) = worst(&entries, kind) {
            println!("reproduce: worst {} entry against {}: {}", kind.name(), kind.bound(), entry.describe());
        }
    }
    println!("{}", summary(&entries));

    let mut checked: Vec<String> = entries.iter().map(|entry| entry.cell.clone()).collect();
    checked.sort();
    checked.dedup();
    let pending = Pending::load(Path::new(crate::pending::PENDING))?;
    let judgement = judge(&entries, &checked, corner.name, &pending);
    for cell in &judgement.failed {
        println!("reproduce: {} failed the reproduce check", cell);
    }
    println!("reproduce: {:.0} s", started.elapsed().as_secs_f64());
    if judgement.problems.is_empty() {
        Ok(())
    } else {
        Err(Failure::new(format!("reproduce: {}", judgement.problems.join("; "))))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::hidden::EdgeGroup;

    const FJ: f64 = 1e-15;
    const PW: f64 = 1e-12;

    fn entry(kind: Kind, cell: &str, library: f64, fresh: &[f64]) -> Entry {
        Entry {
            kind,
            cell: cell.into(),
            place: "CLK rise_power".into(),
            slew: Some(10e-12),
            load: None,
            library,
            states: (0..fresh.len()).collect(),
            fresh: fresh.to_vec(),
        }
    }

    fn hidden(library_fj: f64, fresh_fj: f64) -> Entry {
        entry(Kind::Hidden, "dlclkp_1", library_fj * FJ, &[fresh_fj * FJ])
    }

    #[test]
    fn an_entry_just_inside_and_just_past_each_bound() {
        println!("reproduce: 0.099 and 0.101 fJ off 5 fJ, where 1% is only 0.05 fJ, above and below");
        assert!(hidden(5.099, 5.0).passes());
        assert!(!hidden(5.101, 5.0).passes());
        assert!(hidden(4.901, 5.0).passes());
        assert!(!hidden(4.899, 5.0).passes());

        println!("reproduce: 0.99% and 1.01% off 100 fJ, where 0.1 fJ does not save it, either sign");
        assert!(hidden(100.99, 100.0).passes());
        assert!(!hidden(101.01, 100.0).passes());
        assert!(hidden(-100.99, -100.0).passes());
        assert!(!hidden(-101.01, -100.0).passes());

        println!("reproduce: leakage 0.99% and 1.01% off 1 pW; 1.05 pW fails, though 0.05 of a unit would pass a femtojoule bound");
        let leakage = |library: f64| entry(Kind::Leakage, "dlclkp_1", library * PW, &[PW]);
        assert!(leakage(1.0099).passes());
        assert!(!leakage(1.0101).passes());
        assert!(!leakage(1.05).passes());
    }

    #[test]
    fn an_entry_without_a_fresh_value_or_with_a_nan_fails() {
        println!("reproduce: no fresh value, a NaN written, a NaN fresh");
        assert!(!entry(Kind::Hidden, "dlclkp_1", 5.0 * FJ, &[]).passes());
        assert!(!hidden(f64::NAN, 5.0).passes());
        assert!(!hidden(5.0, f64::NAN).passes());
        assert!(!entry(Kind::Leakage, "dlclkp_1", PW, &[f64::NAN]).passes());
    }

    #[test]
    fn an_internal_entry_is_judged_against_the_mean_of_its_states() {
        println!("reproduce: a table holding 36.15 fJ against states of 28.9 and 43.4 fJ");
        let mean = entry(Kind::Internal, "dfrtp_1", 36.15 * FJ, &[28.9 * FJ, 43.4 * FJ]);
        assert!((mean.fresh_mean().unwrap() - 36.15 * FJ).abs() < 1e-24);
        assert!(mean.passes());
        println!("  {}", mean.describe());
        let off = entry(Kind::Internal, "dfrtp_1", 36.6 * FJ, &[28.9 * FJ, 43.4 * FJ]);
        assert!(!off.passes(), "{}", off.describe());
    }

    #[test]
    fn the_worst_entry_is_found_in_either_order() {
        println!("reproduce: 0.75% of 80 fJ outranks 0.05 fJ at 2.5% of 2 fJ, in both orders");
        let near = hidden(80.6, 80.0);
        let small = hidden(2.05, 2.0);
        let leak = entry(Kind::Leakage, "dlclkp_1", 1.5 * PW, &[PW]);
        for entries in [vec![near.clone(), small.clone(), leak.clone()], vec![leak.clone(), small.clone(), near.clone()]] {
            assert_eq!(worst(&entries, Kind::Hidden), Some(&near));
            assert_eq!(worst(&entries, Kind::Leakage), Some(&leak));
            assert_eq!(worst(&entries, Kind::Internal), None);
        }
    }

    #[test]
    fn the_summary_counts_each_kind() {
        println!("reproduce: one of two hidden power entries fails, leakage passes");
        let entries = [hidden(5.0, 5.0), hidden(6.0, 5.0), entry(Kind::Leakage, "dlclkp_1", PW, &[PW])];
        let line = summary(&entries);
        println!("  {}", line);
        assert_eq!(line, "reproduce: 1 of 3 entries failed the reproduce check (hidden power 1 of 2, internal energy 0 of 0, leakage 0 of 1)");
    }

    #[test]
    fn a_sample_that_leaves_out_a_kind_fails() {
        println!("reproduce: an empty sample, a whole sample without leakage, and a one-pin sample");
        assert!(complete(&[], false).is_err());
        assert!(complete(&[], true).is_err());
        let hidden_only = [hidden(5.0, 5.0)];
        assert!(complete(&hidden_only, true).is_ok());
        assert!(complete(&hidden_only, false).unwrap_err().contains("internal energy"));
        let all = [hidden(5.0, 5.0), entry(Kind::Internal, "a", FJ, &[FJ]), entry(Kind::Leakage, "a", PW, &[PW])];
        assert!(complete(&all, false).is_ok());
        assert!(complete(&all, true).is_err());
    }

    #[test]
    fn tables_are_sampled_at_their_corners_and_centre() {
        println!("reproduce: a 7 by 7 table gives five points, 2 by 2 four, 1 by 1 one, an empty one none");
        assert_eq!(table_points(7, 7), vec![(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
        assert_eq!(table_points(2, 2), vec![(0, 0), (0, 1), (1, 0), (1, 1)]);
        assert_eq!(table_points(1, 1), vec![(0, 0)]);
        assert!(table_points(0, 7).is_empty());
        println!("reproduce: a hidden power axis of 7 slews is sampled at 0, 3 and 6");
        assert_eq!(grouping_slews(7), vec![0, 3, 6]);
    }

    fn model(edge: Edge, when: Option<&str>, written: usize) -> WrittenEdge {
        WrittenEdge { group: EdgeGroup { edge, when: when.map(str::to_string), written, states: vec![written] }, slews: vec![10e-12], energy: vec![FJ] }
    }

    #[test]
    fn a_written_group_must_match_one_model_group() {
        println!("reproduce: CLK fall when !GATE is state 2, when GATE state 5; a rise, or a when the model lacks, fails");
        let models = [model(Edge::Fall, Some("!GATE"), 2), model(Edge::Fall, Some("GATE"), 5)];
        assert_eq!(model_group(&models, Edge::Fall, Some("!GATE")).unwrap().group.written, 2);
        assert_eq!(model_group(&models, Edge::Fall, Some("GATE")).unwrap().group.written, 5);
        assert!(model_group(&models, Edge::Rise, Some("GATE")).unwrap_err().contains("matches no group"));
        assert!(model_group(&models, Edge::Fall, None).is_err());
        assert!(model_group(&models, Edge::Fall, Some("!SCE")).is_err());
        assert!(model_group(&[], Edge::Fall, None).is_err());
    }

    #[test]
    fn a_leakage_group_names_exactly_one_state() {
        println!("reproduce: the inverter's !A&Y is state 0 and A&!Y state 1; a when of no state, of both, or of a foreign pin fails");
        let cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        assert_eq!(leakage_state(&cell, "!A&Y").unwrap(), 0);
        assert_eq!(leakage_state(&cell, "A&!Y").unwrap(), 1);
        assert!(leakage_state(&cell, "A&Y").unwrap_err().contains("0 states"));
        assert!(leakage_state(&cell, "A|Y").unwrap_err().contains("2 states"));
        assert!(leakage_state(&cell, "GATE").is_err());
    }

    #[test]
    fn failing_cells_must_be_listed_and_listed_cells_must_fail() {
        let checked = vec!["dlclkp_1".to_string(), "dfrtp_1".to_string()];
        let failing = [hidden(6.0, 5.0), hidden(7.0, 5.0), entry(Kind::Leakage, "dfrtp_1", PW, &[PW])];

        println!("reproduce: dlclkp_1 fails twice and is named once; unlisted, it fails the check");
        let judgement = judge(&failing, &checked, "tt", &Pending::default());
        assert_eq!(judgement.failed, ["dlclkp_1"]);
        assert_eq!(judgement.problems.len(), 1);
        assert!(judgement.problems[0].contains("miss:reproduce:dlclkp_1/tt"), "{:?}", judgement.problems);

        println!("reproduce: listed, it stands");
        let listed = Pending::parse("miss:reproduce:dlclkp_1/tt   CLK fall 0.4 fJ over\n").unwrap();
        assert!(judge(&failing, &checked, "tt", &listed).problems.is_empty());

        println!("reproduce: a listed cell that passes fails the check; a row for a cell not checked is left alone");
        let passing = [hidden(5.0, 5.0)];
        assert!(judge(&passing, &checked, "tt", &listed).problems[0].contains("no cell that it covers misses"));
        assert!(judge(&passing, &["dfrtp_1".to_string()], "tt", &listed).problems.is_empty());
        let wide = Pending::parse("miss:reproduce:*/tt   every cell\n").unwrap();
        assert_eq!(judge(&passing, &checked, "tt", &wide).problems.len(), 1);
    }
}
