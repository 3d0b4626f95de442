// Hidden power of the input pins and the leakage groups
//
// An input edge that leaves every output still draws energy that no output
// arc holds. Each such state of each pin edge is run at both ends and the
// middle of the pin's slew axis. States are grouped around the state whose
// table is written, and each group's `when` holds exactly its states.

use crate::cell::{Cell, Edge, PinEdge};
use crate::characterise::power::{internal_energy, EnergyError};
use crate::characterise::results::{CellResults, Window};
use crate::liberty::function::smallest_cover;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Energy of one pin edge in every state that leaves the outputs still.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct HiddenEdge {
    pub pin: String,
    pub edge: Edge,
    /// the pin's slew axis, seconds
    pub slews: Vec<f64>,
    pub states: Vec<HiddenState>,
}

/// Windows of one state before a pin edge, at the slews where it was run.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct HiddenState {
    /// index in the cell's steady states before the edge, and after it
    pub before: usize,
    pub after: usize,
    /// one for each slew of the axis, None where the state was not run
    pub windows: Vec<Option<Window>>,
}

/// Hidden power runs of a cell, one for each slew.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct HiddenCounts {
    /// every quiet state at the grouping slews
    pub states: usize,
    /// the table runs as if every state were a group of its own, a bound
    pub tables: usize,
    /// the table runs of one group for each set of internal nets that the
    /// quiet states of a pin edge move, as the plan expects them
    pub expected_tables: usize,
    /// the written state of each group that the plan expects, at the grouping slews
    pub expected_written: usize,
}

/// Hidden power runs of a cell: the state runs at the grouping slews, and the
/// table runs over the rest of each axis. Fails where a pin has no slew axis.
pub fn counts(cell: &Cell, grids: &crate::characterise::grid::Grids) -> Result<HiddenCounts, String> {
    let mut counts = HiddenCounts::default();
    for pin_edge in &cell.edges {
        let quiet = pin_edge.quiet().count();
        if quiet == 0 {
            continue;
        }
        let slews = grids.hidden_slews(cell, &pin_edge.pin)?.len();
        let grouping = grouping_slews(slews).len();
        counts.states += quiet * grouping;
        counts.tables += quiet * (slews - grouping);
        counts.expected_tables += expected_groups(pin_edge) * (slews - grouping);
        counts.expected_written += expected_groups(pin_edge) * grouping;
    }
    Ok(counts)
}

/// Groups that a pin edge is expected to form: one for each set of internal
/// nets that its quiet states move, because states that move the same nets
/// draw about the same energy. For the six cells this gives 79 against the 86
/// groups that formed in the two-core CI run of fb92ea7, not counting the
/// clock gates' CLK falls, which form none.
pub fn expected_groups(pin_edge: &PinEdge) -> usize {
    let mut sets: Vec<&BTreeMap<String, Edge>> = Vec::new();
    for entry in pin_edge.quiet() {
        if !sets.contains(&&entry.moves) {
            sets.push(&entry.moves);
        }
    }
    sets.len()
}

/// Slew indices at which every quiet state is run: the first, the middle and the last.
pub fn grouping_slews(count: usize) -> Vec<usize> {
    match count {
        0 => Vec::new(),
        1 => vec![0],
        2 => vec![0, 1],
        _ => vec![0, count / 2, count - 1],
    }
}

/// Names that an input pin's `when` may hold: the other inputs, then the
/// outputs where they carry the stored state. A clock gate's GCLK follows
/// the clock, and OpenSTA weights a `when` by the time-averaged duty of each
/// pin, so its `when` names inputs only.
pub fn when_names(cell: &Cell, pin: &str) -> Vec<String> {
    let mut names: Vec<String> = cell.inputs().filter(|each| each.name != pin).map(|each| each.name.clone()).collect();
    if cell.outputs_store() {
        names.extend(cell.outputs().map(|each| each.name.clone()));
    }
    names
}

/// Level of each name in a state.
pub fn vector_of(cell: &Cell, names: &[String], state: usize) -> Result<Vec<u8>, String> {
    let levels = cell.states.get(state).ok_or_else(|| format!("{} has no state {}", cell.name, state))?;
    names
        .iter()
        .map(|name| {
            levels
                .inputs
                .get(name)
                .or_else(|| levels.outputs.get(name))
                .copied()
                .ok_or_else(|| format!("{} state {} sets no level on {}", cell.name, state, name))
        })
        .collect()
}

/// The vectors over the `when` names of one pin edge: those a group may
/// hold, with their quiet states, those it must not, and those that hold
/// states of both kinds.
#[derive(Clone, Debug, PartialEq)]
pub struct Vectors {
    pub names: Vec<String>,
    /// each vector whose states all leave the outputs still, with those states
    pub quiet: Vec<(Vec<u8>, Vec<usize>)>,
    /// each vector whose states all move an output
    pub off: Vec<Vec<u8>>,
    /// each vector with quiet states and moving ones, which no `when` can part
    pub mixed: Vec<(Vec<u8>, Vec<usize>, Vec<usize>)>,
}

/// Sort the states of a pin edge by their vector over the `when` names. A
/// vector can hold quiet and moving states only where the outputs do not
/// carry the stored state: a clock gate's CLK fall with GATE low leaves GCLK
/// low when the latch holds low, and takes it low when GATE fell while the
/// clock was high.
pub fn vectors(cell: &Cell, pin_edge: &PinEdge) -> Result<Vectors, String> {
    let names = when_names(cell, &pin_edge.pin);
    let mut by_vector: BTreeMap<Vec<u8>, Vec<(usize, bool)>> = BTreeMap::new();
    for state in &pin_edge.states {
        by_vector.entry(vector_of(cell, &names, state.before)?).or_default().push((state.before, state.switches));
    }
    let mut found = Vectors { names, quiet: Vec::new(), off: Vec::new(), mixed: Vec::new() };
    for (vector, states) in by_vector {
        let quiet: Vec<usize> = states.iter().filter(|(_, switches)| !switches).map(|(state, _)| *state).collect();
        let moving: Vec<usize> = states.iter().filter(|(_, switches)| *switches).map(|(state, _)| *state).collect();
        match (quiet.is_empty(), moving.is_empty()) {
            (false, true) => found.quiet.push((vector, quiet)),
            (true, false) => found.off.push(vector),
            _ => found.mixed.push((vector, quiet, moving)),
        }
    }
    Ok(found)
}

/// One input-pin group of one edge.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeGroup {
    pub edge: Edge,
    pub when: Option<String>,
    /// the state whose table is written
    pub written: usize,
    /// every quiet state that the `when` holds, the written one among them
    pub states: Vec<usize>,
}

/// Group the quiet states of a pin edge from their energies at the grouping
/// slews, joules, by state. Each group forms around the state whose table is
/// written, and a state joins only if it lies within 5% or 1 fJ of that state
/// at every grouping slew. The state that gathers the most vectors goes
/// first, the lowest state on a tie. The states of one vector must join one
/// group, since no `when` can part them.
pub fn group_edge(cell: &Cell, pin_edge: &PinEdge, energies: &BTreeMap<usize, Vec<f64>>) -> Result<Vec<EdgeGroup>, String> {
    let name = format!("{} {}", cell.name, pin_edge.name());
    let sorted = vectors(cell, pin_edge)?;

    // Refuse an edge whose quiet states no `when` can part from its moving ones
    if !sorted.mixed.is_empty() {
        let states = |list: &[usize]| list.iter().map(|state| cell.states[*state].describe()).collect::<Vec<_>>().join(", ");
        let parts: Vec<String> = sorted.mixed.iter().map(|(_, quiet, moving)| format!("{} against {}", states(quiet), states(moving))).collect();
        return Err(format!("{}: no when over {} parts the quiet states from those that move an output ({})", name, sorted.names.join(", "), parts.join("; ")));
    }
    let energy = |state: usize| energies.get(&state).ok_or_else(|| format!("{}: state {} has no energy", name, state));
    let agrees = |state: usize, written: usize| -> Result<bool, String> {
        let (values, reference) = (energy(state)?, energy(written)?);
        if values.len() != reference.len() || values.is_empty() {
            return Err(format!("{}: states {} and {} have energies at different slews", name, state, written));
        }
        Ok(values.iter().zip(reference).all(|(value, reference)| EnergyError::between(*value, *reference).passes()))
    };

    let mut left: Vec<usize> = (0..sorted.quiet.len()).collect();
    let mut groups = Vec::new();
    while !left.is_empty() {
        // The written state that gathers the most vectors
        let mut best: Option<(usize, Vec<usize>)> = None;
        let mut candidates: Vec<usize> = left.iter().flat_map(|&vector| sorted.quiet[vector].1.iter().copied()).collect();
        candidates.sort();
        for written in candidates {
            let mut members = Vec::new();
            for &vector in &left {
                let mut all = true;
                for &state in &sorted.quiet[vector].1 {
                    all &= agrees(state, written)?;
                }
                if all {
                    members.push(vector);
                }
            }
            let own = left.iter().any(|&vector| sorted.quiet[vector].1.contains(&written) && members.contains(&vector));
            if own && best.as_ref().is_none_or(|(_, known)| members.len() > known.len()) {
                best = Some((written, members));
            }
        }
        let Some((written, members)) = best else {
            let states: Vec<String> = left.iter().flat_map(|&vector| sorted.quiet[vector].1.iter().map(|state| state.to_string())).collect();
            return Err(format!("{}: the states of one when vector differ past 5% and 1 fJ, so no group can hold them (states {})", name, states.join(", ")));
        };
        let on: Vec<Vec<u8>> = members.iter().map(|&vector| sorted.quiet[vector].0.clone()).collect();
        let mut off = sorted.off.clone();
        off.extend(left.iter().filter(|vector| !members.contains(vector)).map(|&vector| sorted.quiet[vector].0.clone()));
        off.extend(groups.iter().flat_map(|(vectors, _): &(Vec<Vec<u8>>, EdgeGroup)| vectors.clone()));
        let when = smallest_cover(&sorted.names, &on, &off).map_err(|error| format!("{}: {}", name, error))?;
        let mut states: Vec<usize> = members.iter().flat_map(|&vector| sorted.quiet[vector].1.iter().copied()).collect();
        states.sort();
        groups.push((on, EdgeGroup { edge: pin_edge.edge, when, written, states }));
        left.retain(|vector| !members.contains(vector));
    }
    Ok(groups.into_iter().map(|(_, group)| group).collect())
}

/// Internal energy of one window of a state: the supply energy less the
/// leakage over the window, and less the load's share, which is about nothing
/// while the outputs stay still.
pub fn window_energy(window: &Window, results: &CellResults, vdd: f64, after: usize) -> Result<f64, String> {
    if window.charges.len() != results.sources.len() {
        return Err(format!("{}: a window holds {} charges for {} sources", results.cell, window.charges.len(), results.sources.len()));
    }
    let leakage = crate::characterise::power::leakage_of(results, after)?;
    let energy = internal_energy(window, &results.sources, vdd, leakage);
    if energy.is_finite() { Ok(energy) } else { Err(format!("{}: a window gives no finite energy", results.cell)) }
}

/// Energies of every quiet state of a stored pin edge at the grouping slews.
pub fn grouping_energies(hidden: &HiddenEdge, results: &CellResults, vdd: f64) -> Result<BTreeMap<usize, Vec<f64>>, String> {
    let mut energies = BTreeMap::new();
    for state in &hidden.states {
        if state.windows.len() != hidden.slews.len() {
            return Err(format!("{} {} {} state {}: {} windows for {} slews", results.cell, hidden.pin, hidden.edge.name(), state.before, state.windows.len(), hidden.slews.len()));
        }
        let mut values = Vec::new();
        for slew in grouping_slews(hidden.slews.len()) {
            let window = state.windows[slew]
                .as_ref()
                .ok_or_else(|| format!("{} {} {} state {}: no window at {:.4} ns", results.cell, hidden.pin, hidden.edge.name(), state.before, hidden.slews[slew] * 1e9))?;
            values.push(window_energy(window, results, vdd, state.after)?);
        }
        energies.insert(state.before, values);
    }
    Ok(energies)
}

/// One group with its written table: energy of the written state at every
/// slew of the pin's axis, joules.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenEdge {
    pub group: EdgeGroup,
    pub slews: Vec<f64>,
    pub energy: Vec<f64>,
}

/// Groups of one stored pin edge, each with its table. Fails where a state
/// is missing from the stored edge, or the written state lacks a window.
pub fn written_edge(cell: &Cell, hidden: &HiddenEdge, results: &CellResults, vdd: f64) -> Result<Vec<WrittenEdge>, String> {
    let pin_edge = cell.pin_edge(&hidden.pin, hidden.edge).ok_or_else(|| format!("{} has no {} {} edge", cell.name, hidden.pin, hidden.edge.name()))?;
    let quiet: Vec<usize> = pin_edge.quiet().map(|state| state.before).collect();
    let stored: Vec<usize> = hidden.states.iter().map(|state| state.before).collect();
    if quiet != stored {
        return Err(format!("{} {}: the stored states {:?} are not the quiet states {:?} that discovery lists", cell.name, pin_edge.name(), stored, quiet));
    }
    let energies = grouping_energies(hidden, results, vdd)?;
    let mut written = Vec::new();
    for group in group_edge(cell, pin_edge, &energies)? {
        let state = hidden.states.iter().find(|state| state.before == group.written).unwrap();
        let mut energy = Vec::new();
        for (slew, window) in state.windows.iter().enumerate() {
            let window = window.as_ref().ok_or_else(|| {
                format!("{} {}: the written state {} has no window at {:.4} ns", cell.name, pin_edge.name(), group.written, hidden.slews[slew] * 1e9)
            })?;
            energy.push(window_energy(window, results, vdd, state.after)?);
        }
        written.push(WrittenEdge { group, slews: hidden.slews.clone(), energy });
    }
    Ok(written)
}

/// One internal_power group of an input pin: a rise group and a fall group
/// with the same `when` are written as one.
#[derive(Clone, Debug, PartialEq)]
pub struct PinGroup {
    pub pin: String,
    pub when: Option<String>,
    pub rise: Option<WrittenEdge>,
    pub fall: Option<WrittenEdge>,
}

impl PinGroup {
    pub fn edge(&self, edge: Edge) -> Option<&WrittenEdge> {
        match edge {
            Edge::Rise => self.rise.as_ref(),
            Edge::Fall => self.fall.as_ref(),
        }
    }
}

/// Merge the groups of a pin's edges, rise groups first, into one group for each `when`.
pub fn pin_groups(pin: &str, edges: Vec<WrittenEdge>) -> Vec<PinGroup> {
    let mut groups: Vec<PinGroup> = Vec::new();
    let mut ordered = edges;
    ordered.sort_by_key(|each| each.group.edge);
    for each in ordered {
        let when = each.group.when.clone();
        let edge = each.group.edge;
        let slot = groups.iter().position(|group| group.when == when && group.edge(edge).is_none());
        let group = match slot {
            Some(index) => &mut groups[index],
            None => {
                groups.push(PinGroup { pin: pin.to_string(), when, rise: None, fall: None });
                groups.last_mut().unwrap()
            }
        };
        match edge {
            Edge::Rise => group.rise = Some(each),
            Edge::Fall => group.fall = Some(each),
        }
    }
    groups
}

/// One leakage_power group: a state, its `when` over every pin, and its power in watts.
#[derive(Clone, Debug, PartialEq)]
pub struct LeakageGroup {
    pub state: usize,
    pub when: String,
    pub power: f64,
}

/// A state as the product of every input and output level, in pin order.
pub fn minterm(cell: &Cell, state: usize) -> Result<String, String> {
    let names: Vec<String> = cell.inputs().chain(cell.outputs()).map(|pin| pin.name.clone()).collect();
    let levels = vector_of(cell, &names, state)?;
    Ok(names.iter().zip(levels).map(|(name, level)| if level == 1 { name.clone() } else { format!("!{}", name) }).collect::<Vec<_>>().join("&"))
}

/// One leakage group for each steady state, in state order. Fails on a state
/// without leakage and on two states that the pins cannot tell apart.
pub fn leakage_groups(cell: &Cell, results: &CellResults) -> Result<Vec<LeakageGroup>, String> {
    if cell.states.is_empty() {
        return Err(format!("{} lists no steady state", cell.name));
    }
    let mut groups: Vec<LeakageGroup> = Vec::new();
    for state in 0..cell.states.len() {
        let power = crate::characterise::power::leakage_of(results, state)?;
        if !power.is_finite() || power < 0.0 {
            return Err(format!("{} state {}: leakage of {} W", cell.name, state, power));
        }
        let when = minterm(cell, state)?;
        if let Some(other) = groups.iter().find(|group| group.when == when) {
            return Err(format!("{}: states {} and {} both read {}, so no when can part them", cell.name, other.state, state, when));
        }
        groups.push(LeakageGroup { state, when, power });
    }
    Ok(groups)
}

/// The largest leakage of the groups, which cell_leakage_power holds. Fails on none.
pub fn largest_leakage(groups: &[LeakageGroup]) -> Result<f64, String> {
    groups.iter().map(|group| group.power).fold(None, |largest: Option<f64>, power| Some(largest.map_or(power, |known| known.max(power)))).ok_or_else(|| "no leakage group".to_string())
}

/// Key under which a pin edge's hidden power stands in the pending list.
pub fn hidden_key(cell: &str, corner: &str, pin: &str, edge: Edge) -> String {
    format!("arc:{}/{}/{}/{}/hidden_power", cell, corner, pin, edge.name())
}

/// Item under which the results leave out a pin edge's hidden power.
pub fn hidden_item(pin: &str, edge: Edge) -> String {
    format!("hidden {} {}", pin, edge.name())
}

/// Where one hidden power job sits: its bench, the pin edge in the cell's
/// list, the state in the edge's list, and the slew in the pin's axis.
#[derive(Clone, Debug)]
pub struct HiddenPoint {
    pub bench: usize,
    pub edge: usize,
    pub entry: usize,
    pub slew: usize,
    pub settle: f64,
    pub tries: usize,
}

/// A failed hidden power point by cell, pin edge, state and slew, with the reason.
pub fn hidden_failure(cell: &Cell, point: &HiddenPoint, slew: f64, message: &str) -> String {
    let pin_edge = &cell.edges[point.edge];
    let state = pin_edge.states.get(point.entry).map(|entry| entry.before);
    let levels = state.and_then(|state| cell.states.get(state)).map(|state| state.describe()).unwrap_or_default();
    format!(
        "{} {} hidden power from state {} ({}) at slew {:.4} ns, settle {:.2} ns after {} reruns: {}",
        cell.name,
        pin_edge.name(),
        state.map(|state| state.to_string()).unwrap_or_else(|| "?".into()),
        levels,
        slew * 1e9,
        point.settle * 1e9,
        point.tries,
        message
    )
}

/// Simulate hidden power points, rerunning a missed crossing, state or
/// window with its settle time doubled, at most RERUNS times. `slews` holds
/// each bench's slew axis of each of its cell's pin edges. The slews of one
/// state of one pin edge share a run where moving the pin back returns the
/// cell to that state, so that the walk into it is run once.
pub fn run_hidden(
    benches: &[crate::characterise::bench::Bench],
    slews: &[Vec<Vec<f64>>],
    points: Vec<HiddenPoint>,
    label: &str,
    stage: &mut crate::pool::Stage,
) -> Result<Vec<Result<Window, String>>, String> {
    use crate::pool::job::Failure as JobFailure;
    use crate::characterise::bench::{balanced, rerun_settle};
    use crate::pool::limits::RERUNS;

    // Gather the points of one state of one pin edge into runs
    let mut runs: Vec<(Vec<usize>, Vec<HiddenPoint>)> = Vec::new();
    for (slot, point) in points.into_iter().enumerate() {
        let bench = benches.get(point.bench).ok_or_else(|| format!("{}: no bench {}", label, point.bench))?;
        let pin_edge = bench.cell.edges.get(point.edge).ok_or_else(|| format!("{} {}: no pin edge {}", label, bench.cell.name, point.edge))?;
        let entry = pin_edge.states.get(point.entry).ok_or_else(|| format!("{} {}: no state {}", bench.cell.name, pin_edge.name(), point.entry))?;
        let shared = bench.cell.return_edge(pin_edge, entry).is_some();
        let same = |first: &HiddenPoint| first.bench == point.bench && first.edge == point.edge && first.entry == point.entry && first.settle == point.settle && first.tries == point.tries;
        match runs.iter_mut().find(|(_, members)| shared && same(&members[0])) {
            Some((slots, members)) => {
                slots.push(slot);
                members.push(point);
            }
            None => runs.push((vec![slot], vec![point])),
        }
    }

    let total: usize = runs.iter().map(|(slots, _)| slots.len()).sum();
    let mut outcomes: Vec<Option<Result<Window, String>>> = vec![None; total];
    let mut first = true;
    while !runs.is_empty() {
        let mut jobs = Vec::new();
        for (index, (_, members)) in runs.iter().enumerate() {
            let point = &members[0];
            let bench = &benches[point.bench];
            let pin_edge = &bench.cell.edges[point.edge];
            let run_slews: Vec<f64> = members.iter().map(|member| slews[member.bench][member.edge][member.slew]).collect();
            jobs.push(bench.hidden_job(index as u64, pin_edge, &pin_edge.states[point.entry], &run_slews, point.settle)?);
        }
        let starts: Vec<Vec<f64>> = jobs
            .iter()
            .map(|job| {
                job.measures
                    .iter()
                    .filter_map(|measure| match measure {
                        crate::measure::Measure::Window { start, .. } => Some(*start),
                        _ => None,
                    })
                    .collect()
            })
            .collect();
        if !first {
            stage.allow_reruns(runs.iter().map(|(slots, _)| slots.len()).sum(), label)?;
        }
        first = false;
        let results = crate::pool::simulate(jobs, label, stage)?;
        let mut again = Vec::new();
        for (((slots, members), result), starts) in runs.into_iter().zip(results).zip(starts) {
            let bench = &benches[members[0].bench];
            let width = 1 + bench.harness.sources().len();
            if result.ok() && result.values.len() >= width * members.len() && starts.len() == members.len() {
                let sources = bench.harness.sources();
                for (k, (slot, point)) in slots.iter().zip(&members).enumerate() {
                    let values = &result.values[k * width..(k + 1) * width];
                    let window = Window { start: starts[k], end: values[0], charges: values[1..].to_vec() };
                    let slew = slews[point.bench][point.edge][point.slew];
                    outcomes[*slot] = Some(match balanced(&window, &sources) {
                        Ok(()) => Ok(window),
                        Err(message) => Err(hidden_failure(bench.cell, point, slew, &message)),
                    });
                }
            } else if result.failure == Some(JobFailure::Missed) && members[0].tries < RERUNS {
                let members = members.into_iter().map(|point| HiddenPoint { settle: rerun_settle(point.settle), tries: point.tries + 1, ..point }).collect();
                again.push((slots, members));
            } else {
                let message = result.message.clone().unwrap_or_else(|| "the run gave too few values".into());
                for (slot, point) in slots.iter().zip(&members) {
                    outcomes[*slot] = Some(Err(hidden_failure(bench.cell, point, slews[point.bench][point.edge][point.slew], &message)));
                }
            }
        }
        runs = again;
    }
    Ok(outcomes.into_iter().map(|outcome| outcome.unwrap()).collect())
}

/// Hidden power of every pin edge of the benches' cells: every quiet state
/// at the grouping slews, then the written state of each group over the rest
/// of the axis. Gives each cell's stored edges and the edges left out; a
/// failed point or an edge that cannot be grouped goes to `failures` under
/// its pending key.
pub fn characterise(
    benches: &[crate::characterise::bench::Bench],
    grids: &crate::characterise::grid::Grids,
    corner: &str,
    leakage: &[Vec<crate::characterise::leakage::StateLeakage>],
    stage: &mut crate::pool::Stage,
    failures: &mut Vec<(String, String)>,
) -> Result<Vec<(Vec<HiddenEdge>, Vec<crate::characterise::results::LeftOut>)>, String> {
    use crate::characterise::bench::HIDDEN_SETTLE;
    use crate::characterise::results::LeftOut;
    let vdd = benches.first().map(|bench| bench.thresholds.vdd).unwrap_or(0.0);
    let slews: Vec<Vec<Vec<f64>>> = benches
        .iter()
        .map(|bench| bench.cell.edges.iter().map(|pin_edge| grids.hidden_slews(bench.cell, &pin_edge.pin)).collect::<Result<Vec<_>, _>>())
        .collect::<Result<Vec<_>, _>>()?;

    // Every quiet state at the grouping slews
    let mut stored: Vec<Vec<HiddenEdge>> = benches
        .iter()
        .zip(&slews)
        .map(|(bench, axes)| {
            bench
                .cell
                .edges
                .iter()
                .zip(axes)
                .map(|(pin_edge, axis)| HiddenEdge {
                    pin: pin_edge.pin.clone(),
                    edge: pin_edge.edge,
                    slews: axis.clone(),
                    states: pin_edge.quiet().map(|entry| HiddenState { before: entry.before, after: entry.after, windows: vec![None; axis.len()] }).collect(),
                })
                .collect()
        })
        .collect();
    let mut points = Vec::new();
    for (bench_index, bench) in benches.iter().enumerate() {
        for (edge_index, pin_edge) in bench.cell.edges.iter().enumerate() {
            for (entry, _) in pin_edge.states.iter().enumerate().filter(|(_, entry)| !entry.switches) {
                for slew in grouping_slews(slews[bench_index][edge_index].len()) {
                    points.push(HiddenPoint { bench: bench_index, edge: edge_index, entry, slew, settle: HIDDEN_SETTLE, tries: 0 });
                }
            }
        }
    }
    let mut failed: Vec<(usize, usize, String)> = Vec::new();
    let place = |points: Vec<HiddenPoint>, outcomes: Vec<Result<Window, String>>, stored: &mut Vec<Vec<HiddenEdge>>, failed: &mut Vec<(usize, usize, String)>| {
        for (point, outcome) in points.into_iter().zip(outcomes) {
            let entry = &benches[point.bench].cell.edges[point.edge].states[point.entry];
            match outcome {
                Ok(window) => {
                    let state = stored[point.bench][point.edge].states.iter_mut().find(|state| state.before == entry.before).unwrap();
                    state.windows[point.slew] = Some(window);
                }
                Err(message) => failed.push((point.bench, point.edge, message)),
            }
        }
    };
    let outcomes = run_hidden(benches, &slews, points.clone(), "hidden power states", stage)?;
    place(points, outcomes, &mut stored, &mut failed);

    // Group each edge that ran in full, then run each written state over the rest of its axis
    let mut groups: Vec<Vec<Option<Vec<EdgeGroup>>>> = stored.iter().map(|edges| vec![None; edges.len()]).collect();
    let mut points = Vec::new();
    for (bench_index, bench) in benches.iter().enumerate() {
        let results = CellResults { cell: bench.cell.name.clone(), sources: bench.harness.sources(), leakage: leakage[bench_index].clone(), ..Default::default() };
        for (edge_index, pin_edge) in bench.cell.edges.iter().enumerate() {
            if failed.iter().any(|(bench, edge, _)| *bench == bench_index && *edge == edge_index) {
                continue;
            }
            let grouped = grouping_energies(&stored[bench_index][edge_index], &results, vdd).and_then(|energies| group_edge(bench.cell, pin_edge, &energies));
            match grouped {
                Ok(found) => {
                    let axis = &slews[bench_index][edge_index];
                    for group in &found {
                        let entry = pin_edge.states.iter().position(|entry| entry.before == group.written).unwrap();
                        for slew in (0..axis.len()).filter(|slew| !grouping_slews(axis.len()).contains(slew)) {
                            points.push(HiddenPoint { bench: bench_index, edge: edge_index, entry, slew, settle: HIDDEN_SETTLE, tries: 0 });
                        }
                    }
                    groups[bench_index][edge_index] = Some(found);
                }
                Err(message) => failed.push((bench_index, edge_index, message)),
            }
        }
    }
    let outcomes = run_hidden(benches, &slews, points.clone(), "hidden power tables", stage)?;
    place(points, outcomes, &mut stored, &mut failed);

    // Keep the edges that ran in full, and report the groups
    let mut all = Vec::new();
    for (bench_index, (bench, edges)) in benches.iter().zip(stored).enumerate() {
        let mut kept = Vec::new();
        let mut left_out = Vec::new();
        for (edge_index, hidden) in edges.into_iter().enumerate() {
            let pin_edge = &bench.cell.edges[edge_index];
            let messages: Vec<&String> = failed.iter().filter(|(bench, edge, _)| *bench == bench_index && *edge == edge_index).map(|(_, _, message)| message).collect();
            if let Some(first) = messages.first() {
                failures.extend(messages.iter().map(|message| (hidden_key(&bench.cell.name, corner, &pin_edge.pin, pin_edge.edge), message.to_string())));
                left_out.push(LeftOut { item: hidden_item(&pin_edge.pin, pin_edge.edge), reason: first.to_string() });
                continue;
            }
            if let Some(found) = &groups[bench_index][edge_index] {
                let whens: Vec<String> = found
                    .iter()
                    .map(|group| format!("{} on state {} holding {}", group.when.clone().unwrap_or_else(|| "no when".into()), group.written, group.states.len()))
                    .collect();
                println!("characterise: {} {} hidden power: {} quiet states, {} groups ({})", bench.cell.name, pin_edge.name(), hidden.states.len(), found.len(), whens.join("; "));
            }
            kept.push(hidden);
        }
        all.push((kept, left_out));
    }
    Ok(all)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Direction, EdgeState, Pin, Role, State};

    fn pin(name: &str, direction: Direction) -> Pin {
        Pin { name: name.into(), direction, role: if direction == Direction::Input { Role::Data } else { Role::Output }, clock: false, function: None }
    }

    /// A made-up flip-flop with CLK, D and RESET_B, whose CLK rise is quiet
    /// in states 0 (D=Q=0), 1 (D=Q=1) and 2 (RESET_B=0), and moves Q in 3.
    fn flop() -> Cell {
        let mut cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        cell.pins = vec![pin("CLK", Direction::Input), pin("D", Direction::Input), pin("RESET_B", Direction::Input), pin("Q", Direction::Output)];
        let state = |d: u8, reset: u8, q: u8| State {
            inputs: [("CLK".to_string(), 0), ("D".to_string(), d), ("RESET_B".to_string(), reset)].into(),
            loop_nets: Default::default(),
            outputs: [("Q".to_string(), q)].into(),
        };
        cell.states = vec![state(0, 1, 0), state(1, 1, 1), state(0, 0, 0), state(1, 1, 0)];
        let entry = |before: usize, switches: bool| EdgeState { before, after: before, switches, moves: Default::default(), walk: None };
        cell.edges = vec![PinEdge { pin: "CLK".into(), edge: Edge::Rise, states: vec![entry(0, false), entry(1, false), entry(2, false), entry(3, true)] }];
        cell
    }

    fn energies(values: &[(usize, [f64; 3])]) -> BTreeMap<usize, Vec<f64>> {
        values.iter().map(|(state, fj)| (*state, fj.iter().map(|value| value * 1e-15).collect())).collect()
    }

    #[test]
    fn a_state_joins_only_within_the_bound_of_the_written_state() {
        println!("hidden groups: 17.73, 16.47 and 17.74 fJ lie within 0.84 fJ of their mean, yet 16.47 is 1.26 fJ from 17.73, so it stands alone");
        let cell = flop();
        let groups = group_edge(&cell, &cell.edges[0], &energies(&[(0, [17.0, 17.73, 18.0]), (1, [16.0, 16.47, 17.0]), (2, [17.0, 17.74, 18.0])])).unwrap();
        assert_eq!(groups.len(), 2, "{:?}", groups);
        assert_eq!((groups[0].written, groups[0].states.clone()), (0, vec![0, 2]));
        assert_eq!((groups[1].written, groups[1].states.clone()), (1, vec![1]));
        println!("  whens {:?} and {:?}", groups[0].when, groups[1].when);
        assert_eq!((groups[0].when.as_deref(), groups[1].when.as_deref()), (Some("!D"), Some("Q")));

        println!("hidden groups: off 10 fJ, 0.99 fJ (9.9%) at every slew joins, 1.01 fJ at one slew does not");
        let near = group_edge(&cell, &cell.edges[0], &energies(&[(0, [10.0; 3]), (1, [10.99; 3]), (2, [10.0; 3])])).unwrap();
        assert_eq!(near.len(), 1);
        let far = group_edge(&cell, &cell.edges[0], &energies(&[(0, [10.0; 3]), (1, [10.0, 10.0, 11.01]), (2, [10.0; 3])])).unwrap();
        assert_eq!(far.len(), 2);
    }

    #[test]
    fn a_group_never_holds_a_state_that_moves_the_output() {
        println!("hidden groups: one group of every quiet CLK rise still needs a when, as state 3 moves Q");
        let cell = flop();
        let groups = group_edge(&cell, &cell.edges[0], &energies(&[(0, [10.0; 3]), (1, [10.0; 3]), (2, [10.0; 3])])).unwrap();
        assert_eq!(groups.len(), 1);
        let when = groups[0].when.clone().expect("a when that leaves out D=1 Q=0");
        println!("  when {}", when);
        let expression = crate::liberty::function::parse(&when).unwrap();
        for state in 0..4 {
            let levels: std::collections::HashMap<String, bool> = cell.states[state].inputs.iter().chain(&cell.states[state].outputs).map(|(pin, level)| (pin.clone(), *level == 1)).collect();
            assert_eq!(expression.evaluate(&levels), state != 3, "state {}", state);
        }
    }

    #[test]
    fn the_written_state_does_not_hang_on_the_order_of_the_states() {
        println!("hidden groups: two states 2 fJ apart form the same groups whichever comes first in the list");
        let mut cell = flop();
        let values = energies(&[(0, [10.0; 3]), (1, [12.0; 3]), (2, [10.2; 3])]);
        let forward = group_edge(&cell, &cell.edges[0], &values).unwrap();
        cell.edges[0].states.reverse();
        let backward = group_edge(&cell, &cell.edges[0], &values).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(forward[0].written, 0);
    }

    #[test]
    fn a_clock_gate_fall_that_no_when_can_part_is_refused() {
        println!("hidden groups: a clock gate's CLK fall with GATE low holds a quiet and a moving latch state, so it is refused by name");
        let mut cell = flop();
        cell.group.kind = "clock_gating_integrated_cell".into();
        cell.pins = vec![pin("CLK", Direction::Input), pin("GATE", Direction::Input), pin("GCLK", Direction::Output)];
        let state = |clock: u8, gate: u8, latch: u8| State {
            inputs: [("CLK".to_string(), clock), ("GATE".to_string(), gate)].into(),
            loop_nets: [("iq".to_string(), latch)].into(),
            outputs: [("GCLK".to_string(), clock & latch)].into(),
        };
        cell.states = vec![state(0, 0, 0), state(0, 1, 1), state(1, 0, 0), state(1, 1, 0), state(1, 0, 1), state(1, 1, 1)];
        let entry = |before: usize, after: usize, switches: bool| EdgeState { before, after, switches, moves: Default::default(), walk: None };
        cell.edges = vec![
            PinEdge { pin: "CLK".into(), edge: Edge::Rise, states: vec![entry(0, 2, false), entry(1, 5, true)] },
            PinEdge { pin: "CLK".into(), edge: Edge::Fall, states: vec![entry(2, 0, false), entry(3, 1, false), entry(4, 0, true), entry(5, 1, true)] },
        ];
        let sorted = vectors(&cell, &cell.edges[1]).unwrap();
        assert_eq!(sorted.names, vec!["GATE"]);
        assert_eq!(sorted.mixed, vec![(vec![0], vec![2], vec![4]), (vec![1], vec![3], vec![5])]);
        let error = group_edge(&cell, &cell.edges[1], &energies(&[(2, [20.5; 3]), (3, [35.5; 3])])).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("no when over GATE parts") && error.contains("CLK=1 GATE=0 GCLK=0 against CLK=1 GATE=0 GCLK=1"), "{}", error);

        println!("hidden groups: the CLK rise parts on GATE alone, so !GATE holds its quiet state");
        let groups = group_edge(&cell, &cell.edges[0], &energies(&[(0, [6.5; 3])])).unwrap();
        assert_eq!(groups[0].when.as_deref(), Some("!GATE"));
    }

    #[test]
    fn states_of_one_vector_that_differ_cannot_be_grouped() {
        println!("hidden groups: with Q out of the names and every CLK rise quiet, states 1 and 3 share D=1; 5 fJ apart they fail, 0.5 fJ apart they group");
        let mut cell = flop();
        cell.pins.retain(|pin| pin.name != "Q");
        cell.group.kind = "clock_gating_integrated_cell".into();
        cell.edges[0].states[3].switches = false;
        let error = group_edge(&cell, &cell.edges[0], &energies(&[(0, [10.0; 3]), (1, [15.0; 3]), (2, [10.0; 3]), (3, [10.0; 3])])).unwrap_err();
        assert!(error.contains("no group can hold"), "{}", error);
        let groups = group_edge(&cell, &cell.edges[0], &energies(&[(0, [10.0; 3]), (1, [10.5; 3]), (2, [10.0; 3]), (3, [10.0; 3])])).unwrap();
        assert_eq!(groups.len(), 1);
        assert!(group_edge(&cell, &cell.edges[0], &energies(&[(0, [10.0; 3])])).unwrap_err().contains("no energy"));
    }

    #[test]
    fn rise_and_fall_groups_of_one_when_merge() {
        println!("hidden groups: a rise and a fall with no when make one group, a fall with a when its own");
        let written = |edge: Edge, when: Option<&str>| WrittenEdge {
            group: EdgeGroup { edge, when: when.map(str::to_string), written: 0, states: vec![0] },
            slews: vec![1e-11],
            energy: vec![1e-15],
        };
        let groups = pin_groups("D", vec![written(Edge::Fall, None), written(Edge::Rise, None), written(Edge::Fall, Some("CLK"))]);
        assert_eq!(groups.len(), 2);
        assert!(groups[0].rise.is_some() && groups[0].fall.is_some() && groups[0].when.is_none());
        assert!(groups[1].rise.is_none() && groups[1].when.as_deref() == Some("CLK"));
    }

    #[test]
    fn leakage_groups_name_every_pin_and_take_the_largest() {
        println!("hidden leakage: minterms over every pin, the largest in either order, a state without leakage or twin states fail");
        let cell = flop();
        assert_eq!(minterm(&cell, 2).unwrap(), "!CLK&!D&!RESET_B&!Q");
        let state = |index: usize, power: f64| crate::characterise::leakage::StateLeakage { state: index, levels: String::new(), currents: Default::default(), loop_volts: Default::default(), power };
        let results = CellResults { leakage: vec![state(0, 5e-12), state(1, 9e-12), state(2, 3e-12), state(3, 7e-12)], ..Default::default() };
        let groups = leakage_groups(&cell, &results).unwrap();
        assert_eq!(groups.len(), 4);
        assert_eq!(largest_leakage(&groups).unwrap(), 9e-12);
        let mut reversed = groups.clone();
        reversed.reverse();
        assert_eq!(largest_leakage(&reversed).unwrap(), 9e-12);
        assert!(largest_leakage(&[]).is_err());
        let short = CellResults { leakage: results.leakage[..3].to_vec(), ..Default::default() };
        assert!(leakage_groups(&cell, &short).is_err());
        let mut twins = cell.clone();
        twins.states[3] = twins.states[0].clone();
        assert!(leakage_groups(&twins, &results).unwrap_err().contains("no when can part them"));
    }

    #[test]
    fn the_plan_expects_a_group_for_each_set_of_moving_nets() {
        use crate::cell::{EdgeState, PinEdge};
        println!("hidden: three quiet states moving {{a}}, {{a, b}} and {{a}} expect two groups in either order; a switching state counts none");
        let entry = |before: usize, nets: &[&str], switches: bool| EdgeState {
            before,
            after: before,
            switches,
            moves: nets.iter().map(|net| (net.to_string(), Edge::Rise)).collect(),
            walk: None,
        };
        let states = vec![entry(0, &["a"], false), entry(1, &["a", "b"], false), entry(2, &["a"], false), entry(3, &["c"], true)];
        let mut pin_edge = PinEdge { pin: "D".into(), edge: Edge::Rise, states };
        assert_eq!(expected_groups(&pin_edge), 2);
        pin_edge.states.reverse();
        assert_eq!(expected_groups(&pin_edge), 2);
        pin_edge.states[1].moves.insert("a".into(), Edge::Fall);
        assert_eq!(expected_groups(&pin_edge), 3, "a net that moves the other way is another set");
        pin_edge.states.clear();
        assert_eq!(expected_groups(&pin_edge), 0);
    }

    #[test]
    fn grouping_slews_are_both_ends_and_the_middle() {
        println!("hidden groups: 7 slews give 0, 3 and 6; 2 give both");
        assert_eq!(grouping_slews(7), vec![0, 3, 6]);
        assert_eq!(grouping_slews(2), vec![0, 1]);
        assert!(grouping_slews(0).is_empty());
    }
}
