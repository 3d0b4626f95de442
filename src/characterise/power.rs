// Internal power of output arcs

use crate::cell::Edge;
use crate::characterise::results::{ArcTables, CellResults, Table, Window};
use crate::harness::Source;
use crate::liberty::function::smallest_cover;
use std::collections::BTreeMap;

/// Side states agree, and a power table meets its direct runs, within 5% or 1 fJ.
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_FJ: f64 = 1.0;

/// Difference of one energy from another, in femtojoules and in percent of the other.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EnergyError {
    pub fj: f64,
    pub pct: f64,
}

impl EnergyError {
    /// `value` against `reference`, both in joules.
    pub fn new(value: f64, reference: f64) -> EnergyError {
        let difference = (value - reference).abs();
        let pct = if reference != 0.0 { 100.0 * difference / reference.abs() } else { f64::INFINITY };
        let fj = if difference.is_finite() { difference * 1e15 } else { f64::INFINITY };
        EnergyError { fj, pct: if pct.is_nan() { f64::INFINITY } else { pct } }
    }

    /// Two side states, each of which must lie within the bound of the
    /// other: the percentage is taken of the smaller.
    pub fn between(first: f64, second: f64) -> EnergyError {
        if first.abs() < second.abs() { EnergyError::new(second, first) } else { EnergyError::new(first, second) }
    }

    /// How far the error reaches towards its bound: at most 1 when it passes.
    pub fn excess(&self) -> f64 {
        (self.pct / BOUND_PCT).min(self.fj / BOUND_FJ)
    }

    pub fn passes(&self) -> bool {
        self.excess() <= 1.0
    }
}

/// The error that reaches furthest towards its bound. Empty input is an error.
pub fn worst<T: Copy>(errors: &[(EnergyError, T)]) -> Result<(EnergyError, T), String> {
    let mut iter = errors.iter().copied();
    let first = iter.next().ok_or("no energy to compare")?;
    Ok(iter.fold(first, |worst, each| if each.0.excess() > worst.0.excess() { each } else { worst }))
}

/// Internal energy of one window: the supply energy less the leakage over the
/// window and less the load's share, half of VDD times the charge through the
/// load on either edge.
pub fn internal_energy(window: &Window, sources: &[Source], vdd: f64, leakage_power: f64) -> f64 {
    window.supply_energy(sources, vdd) - leakage_power * (window.end - window.start) - window.load_energy(sources, vdd)
}

/// Internal energy of one side state of an arc at every point of its grid.
#[derive(Clone, Debug, PartialEq)]
pub struct StateEnergy {
    pub case: usize,
    pub edge: Edge,
    pub inputs: BTreeMap<String, u8>,
    /// joules, [slew][load] on the arc's delay axes of this edge
    pub values: Vec<Vec<f64>>,
}

/// Delay table of an arc whose axes the power table of `edge` takes.
pub fn axes(arc: &ArcTables, edge: Edge) -> Option<&Table> {
    match edge {
        Edge::Rise => arc.cell_rise.as_ref(),
        Edge::Fall => arc.cell_fall.as_ref(),
    }
}

pub fn arc_name(cell: &str, arc: &ArcTables) -> String {
    format!("{} {}->{} {}", cell, arc.related_pin, arc.pin, arc.timing_type)
}

/// Leakage power of a steady state of the cell.
pub fn leakage_of(results: &CellResults, state: usize) -> Result<f64, String> {
    results
        .leakage
        .iter()
        .find(|each| each.state == state)
        .map(|each| each.power)
        .ok_or_else(|| format!("{}: state {} after the edge has no leakage", results.cell, state))
}

/// Internal energy of every stored side state of an arc. Fails on an arc
/// with no energy, a window grid that does not fit the delay table of its
/// edge, a window whose charges do not fit the sources, or a state with no
/// leakage.
pub fn state_energies(arc: &ArcTables, results: &CellResults, vdd: f64) -> Result<Vec<StateEnergy>, String> {
    let name = arc_name(&results.cell, arc);
    if arc.energy.is_empty() {
        return Err(format!("{} holds no energy; characterise the cell again", name));
    }
    let mut states = Vec::new();
    for case in &arc.energy {
        let table = axes(arc, case.output_edge).ok_or_else(|| format!("{} case {}: no delay table of the {} edge", name, case.case, case.output_edge.name()))?;
        if case.windows.len() != table.index_1.len() || case.windows.iter().any(|row| row.len() != table.index_2.len()) {
            return Err(format!("{} case {}: the windows do not fit the {} by {} grid", name, case.case, table.index_1.len(), table.index_2.len()));
        }
        let leakage = leakage_of(results, case.after)?;
        let mut values = Vec::new();
        for row in &case.windows {
            let mut energies = Vec::new();
            for window in row {
                if window.charges.len() != results.sources.len() {
                    return Err(format!("{} case {}: a window holds {} charges for {} sources", name, case.case, window.charges.len(), results.sources.len()));
                }
                let energy = internal_energy(window, &results.sources, vdd, leakage);
                if !energy.is_finite() {
                    return Err(format!("{} case {}: a window gives no finite energy", name, case.case));
                }
                energies.push(energy);
            }
            values.push(energies);
        }
        states.push(StateEnergy { case: case.case, edge: case.output_edge, inputs: case.inputs.clone(), values });
    }

    // Refuse an edge with a delay table and no energy, which OpenSTA would read as zero
    for edge in [Edge::Rise, Edge::Fall] {
        if axes(arc, edge).is_some() && !states.iter().any(|state| state.edge == edge) {
            return Err(format!("{} has a {} delay table but no side state with its energy", name, edge.name()));
        }
    }
    Ok(states)
}

/// Two side states of one edge at the grid point where they differ most.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub edge: Edge,
    pub cases: (usize, usize),
    pub point: (usize, usize),
    pub energies: (f64, f64),
    pub error: EnergyError,
}

/// Every pair of states of one edge at every point, each with its spread.
fn spreads(states: &[&StateEnergy]) -> Vec<Spread> {
    let mut found = Vec::new();
    for (index, first) in states.iter().enumerate() {
        for second in states.iter().skip(index + 1).filter(|second| second.edge == first.edge) {
            for (slew, row) in first.values.iter().enumerate() {
                for (load, &value) in row.iter().enumerate() {
                    let other = second.values[slew][load];
                    found.push(Spread {
                        edge: first.edge,
                        cases: (first.case, second.case),
                        point: (slew, load),
                        energies: (value, other),
                        error: EnergyError::between(value, other),
                    });
                }
            }
        }
    }
    found
}

/// The spread that reaches furthest towards the bound, or none where no edge has two states.
pub fn largest_spread(states: &[StateEnergy]) -> Option<Spread> {
    let all: Vec<&StateEnergy> = states.iter().collect();
    spreads(&all).into_iter().fold(None, |largest: Option<Spread>, each| match largest {
        Some(known) if known.error.excess() >= each.error.excess() => Some(known),
        _ => Some(each),
    })
}

fn agree(states: &[&StateEnergy]) -> bool {
    spreads(states).iter().all(|spread| spread.error.passes())
}

fn worst_excess(states: &[&StateEnergy]) -> f64 {
    spreads(states).iter().map(|spread| spread.error.excess()).fold(0.0, f64::max)
}

/// One internal_power group of an output arc: a `when` and, for each edge,
/// the mean of the side states that its table holds.
#[derive(Clone, Debug, PartialEq)]
pub struct PowerGroup {
    pub when: Option<String>,
    pub rise_cases: Vec<usize>,
    pub fall_cases: Vec<usize>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

impl PowerGroup {
    pub fn table(&self, edge: Edge) -> Option<&Table> {
        match edge {
            Edge::Rise => self.rise_power.as_ref(),
            Edge::Fall => self.fall_power.as_ref(),
        }
    }

    pub fn cases(&self, edge: Edge) -> &[usize] {
        match edge {
            Edge::Rise => &self.rise_cases,
            Edge::Fall => &self.fall_cases,
        }
    }
}

fn combined(arc_when: &Option<String>, split: Option<String>) -> Option<String> {
    match (arc_when, split) {
        (None, split) => split,
        (Some(when), None) => Some(when.clone()),
        (Some(when), Some(split)) => Some(format!("({})&({})", when, split)),
    }
}

/// The states of one edge among `members`.
fn of_edge<'a>(members: &[&'a StateEnergy], edge: Edge) -> Vec<&'a StateEnergy> {
    members.iter().copied().filter(|state| state.edge == edge).collect()
}

/// The states of one edge that a group of `members` holds: its own, or every
/// state of the edge where it has none, as the edge is then shared.
fn held<'a>(members: &[&'a StateEnergy], all: &[&'a StateEnergy], edge: Edge) -> Vec<&'a StateEnergy> {
    let own = of_edge(members, edge);
    if own.is_empty() { of_edge(all, edge) } else { own }
}

/// Subsets of `count` items of `size`, in order.
fn subsets(count: usize, size: usize) -> Vec<Vec<usize>> {
    if size == 0 {
        return vec![Vec::new()];
    }
    if size > count {
        return Vec::new();
    }
    let mut found = Vec::new();
    for first in 0..=count - size {
        for rest in subsets(count - first - 1, size - 1) {
            let mut subset = vec![first];
            subset.extend(rest.into_iter().map(|index| index + first + 1));
            found.push(subset);
        }
    }
    found
}

fn mean_table(states: &[&StateEnergy], axes: &Table) -> Table {
    let values = (0..axes.index_1.len())
        .map(|slew| (0..axes.index_2.len()).map(|load| states.iter().map(|state| state.values[slew][load]).sum::<f64>() / states.len() as f64).collect())
        .collect();
    Table { index_1: axes.index_1.clone(), index_2: axes.index_2.clone(), values }
}

/// The internal_power groups of an arc. Side states whose energies agree
/// within the bound at every point share one group that holds their mean.
/// Otherwise the states are split on the fewest side pins (the related pin
/// aside) that leave the states of each edge in each part in agreement, and
/// among splits on as many pins the one whose parts agree most closely is
/// taken. Parts whose states still agree together are merged, and each
/// group's `when` is the smallest sum of products over those pins that holds
/// exactly its parts. An edge whose states all agree is shared: a group with
/// no state of that edge holds the mean of all of them, because OpenSTA
/// averages the rise and fall tables of every group that it weights.
pub fn groups(arc: &ArcTables, states: &[StateEnergy]) -> Result<Vec<PowerGroup>, String> {
    if states.is_empty() {
        return Err(format!("{}->{} {}: no side state to build power from", arc.related_pin, arc.pin, arc.timing_type));
    }
    let edges: Vec<Edge> = [Edge::Rise, Edge::Fall].into_iter().filter(|edge| states.iter().any(|state| state.edge == *edge)).collect();
    let mut pins: Vec<String> = states.iter().flat_map(|state| state.inputs.keys().cloned()).filter(|pin| *pin != arc.related_pin).collect();
    pins.sort();
    pins.dedup();

    let all: Vec<&StateEnergy> = states.iter().collect();
    for size in 0..=pins.len() {
        let mut best: Option<(f64, Vec<usize>, BTreeMap<Vec<u8>, Vec<&StateEnergy>>)> = None;
        for subset in subsets(pins.len(), size) {
            let mut parts: BTreeMap<Vec<u8>, Vec<&StateEnergy>> = BTreeMap::new();
            let mut known = true;
            for state in &all {
                let key: Option<Vec<u8>> = subset.iter().map(|&pin| state.inputs.get(&pins[pin]).copied()).collect();
                match key {
                    Some(key) => parts.entry(key).or_default().push(state),
                    None => known = false,
                }
            }
            if !known {
                continue;
            }
            let mut fits = true;
            let mut excess: f64 = 0.0;
            for members in parts.values() {
                for &edge in &edges {
                    let judged = held(members, &all, edge);
                    fits &= agree(&judged);
                    excess = excess.max(worst_excess(&judged));
                }
            }
            if fits && best.as_ref().is_none_or(|(least, _, _)| excess < *least) {
                best = Some((excess, subset, parts));
            }
        }
        let Some((_, subset, parts)) = best else { continue };

        // Merge the parts whose states still agree together, in order
        let fits = |members: &[&StateEnergy]| edges.iter().all(|&edge| agree(&held(members, &all, edge)));
        let mut merged: Vec<(Vec<Vec<u8>>, Vec<&StateEnergy>)> = Vec::new();
        for (key, members) in &parts {
            let place = merged.iter().position(|(_, held)| fits(&[held.as_slice(), members.as_slice()].concat()));
            match place {
                Some(place) => {
                    merged[place].0.push(key.clone());
                    merged[place].1.extend(members.iter().copied());
                }
                None => merged.push((vec![key.clone()], members.clone())),
            }
        }

        // Name each group by the smallest sum of products that holds exactly its parts
        let names: Vec<String> = subset.iter().map(|&pin| pins[pin].clone()).collect();
        let mut vectors: Vec<Vec<u8>> = vec![Vec::new()];
        for _ in &names {
            vectors = vectors.into_iter().flat_map(|vector| [0, 1].map(|level| [vector.clone(), vec![level]].concat())).collect();
        }
        let mut found = Vec::new();
        for (keys, members) in &merged {
            let off: Vec<Vec<u8>> = vectors.iter().filter(|vector| !keys.contains(vector)).cloned().collect();
            let split = smallest_cover(&names, keys, &off)?;
            let mut group = PowerGroup { when: combined(&arc.when, split), rise_cases: Vec::new(), fall_cases: Vec::new(), rise_power: None, fall_power: None };
            for &edge in &edges {
                let held = held(members, &all, edge);
                let table = axes(arc, edge).ok_or_else(|| format!("{}->{} {}: no delay table of the {} edge", arc.related_pin, arc.pin, arc.timing_type, edge.name()))?;
                let mut cases: Vec<usize> = held.iter().map(|state| state.case).collect();
                cases.sort();
                let power = mean_table(&held, table);
                match edge {
                    Edge::Rise => (group.rise_cases, group.rise_power) = (cases, Some(power)),
                    Edge::Fall => (group.fall_cases, group.fall_power) = (cases, Some(power)),
                }
            }
            found.push(group);
        }
        return Ok(found);
    }
    let spread = largest_spread(states).map(|spread| format!(", up to {:.2} fJ ({:.1}%)", spread.error.fj, spread.error.pct)).unwrap_or_default();
    Err(format!(
        "{}->{} {}: the side states differ past {}% or {} fJ{}, and no split on the side pins gives groups whose states agree",
        arc.related_pin, arc.pin, arc.timing_type, BOUND_PCT, BOUND_FJ, spread
    ))
}

/// The power groups of an arc from its stored windows.
pub fn arc_groups(arc: &ArcTables, results: &CellResults, vdd: f64) -> Result<Vec<PowerGroup>, String> {
    groups(arc, &state_energies(arc, results, vdd)?).map_err(|error| format!("{}: {}", results.cell, error))
}

#[cfg(test)]
mod tests {
    use super::*;

    const FJ: f64 = 1e-15;

    fn grid() -> Table {
        Table { index_1: vec![0.01e-9, 0.5e-9], index_2: vec![1e-15, 100e-15], values: vec![vec![0.0; 2]; 2] }
    }

    fn arc(edges: &[Edge]) -> ArcTables {
        ArcTables {
            related_pin: "CLK".into(),
            pin: "Q".into(),
            timing_type: "rising_edge".into(),
            cell_rise: edges.contains(&Edge::Rise).then(grid),
            cell_fall: edges.contains(&Edge::Fall).then(grid),
            ..ArcTables::default()
        }
    }

    /// A side state whose energy is `base` fJ at every point but the last, which is `last` fJ.
    fn state(case: usize, edge: Edge, levels: &[(&str, u8)], base: f64, last: f64) -> StateEnergy {
        let mut inputs: BTreeMap<String, u8> = levels.iter().map(|(pin, level)| (pin.to_string(), *level)).collect();
        inputs.insert("CLK".into(), 0);
        StateEnergy { case, edge, inputs, values: vec![vec![base * FJ, base * FJ], vec![base * FJ, last * FJ]] }
    }

    #[test]
    fn bound_just_inside_and_just_past_in_percent_and_femtojoules() {
        println!("power: 4.99% and 5.01% of 100 fJ, 0.99 and 1.01 fJ of 10 fJ, either sign");
        assert!(EnergyError::new(104.99 * FJ, 100.0 * FJ).passes());
        assert!(!EnergyError::new(105.01 * FJ, 100.0 * FJ).passes());
        assert!(!EnergyError::new(-105.01 * FJ, -100.0 * FJ).passes());
        assert!(EnergyError::new(10.99 * FJ, 10.0 * FJ).passes());
        assert!(!EnergyError::new(11.01 * FJ, 10.0 * FJ).passes());
        assert!(!EnergyError::new(8.99 * FJ, 10.0 * FJ).passes());
        println!("power: a zero reference passes only on the femtojoule bound");
        assert!(EnergyError::new(0.5 * FJ, 0.0).passes());
        assert!(!EnergyError::new(1.5 * FJ, 0.0).passes());
        assert!(!EnergyError::new(f64::NAN, 10.0 * FJ).passes());
    }

    #[test]
    fn two_states_are_judged_against_the_smaller() {
        println!("power: 100 and 105.2 fJ differ by 5.2% of the smaller in either order");
        let forward = EnergyError::between(100.0 * FJ, 105.2 * FJ);
        let backward = EnergyError::between(105.2 * FJ, 100.0 * FJ);
        assert_eq!(forward, backward);
        assert!((forward.pct - 5.2).abs() < 1e-9 && !forward.passes());
    }

    #[test]
    fn worst_takes_the_error_nearest_its_bound_in_either_order() {
        println!("power: 3 fJ at 4% outranks 0.5 fJ at 40%, in both orders");
        let near = (EnergyError::new(78.0 * FJ, 75.0 * FJ), 1);
        let small = (EnergyError::new(1.75 * FJ, 1.25 * FJ), 2);
        assert_eq!(worst(&[near, small]).unwrap().1, 1);
        assert_eq!(worst(&[small, near]).unwrap().1, 1);
        assert!(worst::<usize>(&[]).is_err());
    }

    #[test]
    fn states_that_agree_share_one_group_of_their_mean() {
        println!("power: two rises 0.9 fJ apart and one fall make one group");
        let states = vec![
            state(0, Edge::Rise, &[("D", 1), ("SCE", 0)], 40.0, 40.0),
            state(1, Edge::Rise, &[("D", 0), ("SCE", 1)], 40.9, 40.9),
            state(2, Edge::Fall, &[("D", 0), ("SCE", 0)], 20.0, 20.0),
        ];
        let groups = groups(&arc(&[Edge::Rise, Edge::Fall]), &states).unwrap();
        assert_eq!(groups.len(), 1);
        assert_eq!(groups[0].when, None);
        assert_eq!(groups[0].rise_cases, vec![0, 1]);
        assert!((groups[0].rise_power.as_ref().unwrap().values[1][1] - 40.45 * FJ).abs() < 1e-21);
        assert!((groups[0].fall_power.as_ref().unwrap().values[0][0] - 20.0 * FJ).abs() < 1e-21);
    }

    #[test]
    fn states_that_differ_split_on_the_pin_that_explains_them() {
        println!("power: a scan flop's rises and falls 10 fJ apart by SCE split into !SCE and SCE, whatever D and SCD are");
        let states = vec![
            state(0, Edge::Rise, &[("D", 1), ("SCD", 0), ("SCE", 0)], 40.0, 40.0),
            state(1, Edge::Rise, &[("D", 1), ("SCD", 1), ("SCE", 0)], 40.0, 40.0),
            state(2, Edge::Rise, &[("D", 0), ("SCD", 1), ("SCE", 1)], 50.0, 50.0),
            state(3, Edge::Rise, &[("D", 1), ("SCD", 1), ("SCE", 1)], 50.0, 50.0),
            state(4, Edge::Fall, &[("D", 0), ("SCD", 0), ("SCE", 0)], 20.0, 20.0),
            state(5, Edge::Fall, &[("D", 0), ("SCD", 1), ("SCE", 0)], 20.0, 20.0),
            state(6, Edge::Fall, &[("D", 0), ("SCD", 0), ("SCE", 1)], 30.0, 30.0),
            state(7, Edge::Fall, &[("D", 1), ("SCD", 0), ("SCE", 1)], 30.0, 30.0),
        ];
        let groups = groups(&arc(&[Edge::Rise, Edge::Fall]), &states).unwrap();
        let whens: Vec<Option<String>> = groups.iter().map(|group| group.when.clone()).collect();
        assert_eq!(whens, [Some("!SCE".to_string()), Some("SCE".to_string())]);
        assert_eq!((groups[0].rise_cases.clone(), groups[0].fall_cases.clone()), (vec![0, 1], vec![4, 5]));
        assert_eq!((groups[1].rise_cases.clone(), groups[1].fall_cases.clone()), (vec![2, 3], vec![6, 7]));
    }

    #[test]
    fn an_edge_that_agrees_is_shared_by_every_group() {
        println!("power: a clock gate's one rise goes into both GATE groups of its unequal falls");
        let states = vec![
            state(0, Edge::Fall, &[("GATE", 0)], 30.0, 30.0),
            state(1, Edge::Rise, &[("GATE", 1)], 50.0, 50.0),
            state(2, Edge::Fall, &[("GATE", 1)], 20.0, 20.0),
        ];
        let groups = groups(&arc(&[Edge::Rise, Edge::Fall]), &states).unwrap();
        assert_eq!(groups.len(), 2);
        assert_eq!(groups[0].when.as_deref(), Some("!GATE"));
        assert_eq!((groups[0].rise_cases.clone(), groups[0].fall_cases.clone()), (vec![1], vec![0]));
        assert_eq!((groups[1].rise_cases.clone(), groups[1].fall_cases.clone()), (vec![1], vec![2]));
    }

    #[test]
    fn parts_that_agree_merge_under_one_sum_of_products() {
        println!("power: a clock gate with a test pin: the fall with GATE and SCE low differs, the other three agree");
        let states = vec![
            state(0, Edge::Fall, &[("GATE", 0), ("SCE", 0)], 70.0, 70.0),
            state(1, Edge::Rise, &[("GATE", 1), ("SCE", 0)], 36.0, 36.0),
            state(2, Edge::Fall, &[("GATE", 1), ("SCE", 0)], 49.0, 49.0),
            state(3, Edge::Rise, &[("GATE", 0), ("SCE", 1)], 36.0, 36.0),
            state(4, Edge::Fall, &[("GATE", 0), ("SCE", 1)], 49.0, 49.0),
            state(5, Edge::Rise, &[("GATE", 1), ("SCE", 1)], 36.0, 36.0),
            state(6, Edge::Fall, &[("GATE", 1), ("SCE", 1)], 49.0, 49.0),
        ];
        let groups = groups(&arc(&[Edge::Rise, Edge::Fall]), &states).unwrap();
        let whens: Vec<Option<String>> = groups.iter().map(|group| group.when.clone()).collect();
        assert_eq!(whens, [Some("!GATE&!SCE".to_string()), Some("GATE|SCE".to_string())]);
        assert_eq!((groups[0].rise_cases.clone(), groups[0].fall_cases.clone()), (vec![1, 3, 5], vec![0]));
        assert_eq!((groups[1].rise_cases.clone(), groups[1].fall_cases.clone()), (vec![1, 3, 5], vec![2, 4, 6]));

        println!("power: an arc's own when is kept in front of the split");
        let mut conditional = arc(&[Edge::Rise, Edge::Fall]);
        conditional.when = Some("RESET_B".into());
        assert_eq!(super::groups(&conditional, &states).unwrap()[1].when.as_deref(), Some("(RESET_B)&(GATE|SCE)"));
    }

    #[test]
    fn a_split_just_past_the_bound_at_one_point_only() {
        println!("power: falls equal but for the last point, 1.01 and 0.99 fJ apart on 10 fJ, 5.01% and 4.99% apart on 100 fJ");
        for (base, last, parts) in [(10.0, 11.01, 2), (10.0, 10.99, 1), (100.0, 105.01, 2), (100.0, 104.99, 1)] {
            for order in [false, true] {
                let mut states = vec![state(0, Edge::Fall, &[("D", 0)], base, base), state(1, Edge::Fall, &[("D", 1)], base, last)];
                if order {
                    states.reverse();
                }
                assert_eq!(groups(&arc(&[Edge::Fall]), &states).unwrap().len(), parts, "last point {} fJ against {}", last, base);
            }
        }
    }

    #[test]
    fn the_largest_spread_is_found_in_either_order() {
        println!("power: spreads of 2 fJ and 6 fJ between three falls, listed both ways");
        let first = state(0, Edge::Fall, &[("D", 0)], 30.0, 30.0);
        let second = state(1, Edge::Fall, &[("D", 1)], 32.0, 32.0);
        let third = state(2, Edge::Fall, &[("CLK", 1)], 30.0, 36.0);
        for states in [vec![first.clone(), second.clone(), third.clone()], vec![third, second, first]] {
            let spread = largest_spread(&states).unwrap();
            assert!((spread.error.fj - 6.0).abs() < 1e-9, "{:?}", spread);
            assert_eq!(spread.point, (1, 1));
        }
        assert!(largest_spread(&[state(0, Edge::Rise, &[], 1.0, 1.0), state(1, Edge::Fall, &[], 9.0, 9.0)]).is_none());
    }

    #[test]
    fn states_that_no_split_reconciles_fail() {
        println!("power: two rises 10 fJ apart with the same side pins, and no states at all, fail");
        let states = vec![state(0, Edge::Rise, &[("D", 1)], 40.0, 40.0), state(1, Edge::Rise, &[("D", 1)], 50.0, 50.0)];
        let error = groups(&arc(&[Edge::Rise]), &states).unwrap_err();
        assert!(error.contains("no split"), "{}", error);
        assert!(groups(&arc(&[Edge::Rise]), &[]).is_err());
    }

    #[test]
    fn a_garbled_or_empty_arc_fails() {
        println!("power: an arc with no energy, a short window row and a missing leakage fail");
        let results = CellResults { cell: "made_up".into(), ..CellResults::default() };
        let empty = arc(&[Edge::Rise]);
        assert!(state_energies(&empty, &results, 1.8).unwrap_err().contains("no energy"));
        let mut short = arc(&[Edge::Rise]);
        let window = Window { start: 0.0, end: 1e-9, charges: Vec::new() };
        short.energy.push(crate::characterise::results::CaseEnergy {
            case: 0,
            inputs: BTreeMap::new(),
            output_edge: Edge::Rise,
            after: 0,
            windows: vec![vec![window.clone(); 2], vec![window.clone()]],
        });
        assert!(state_energies(&short, &results, 1.8).unwrap_err().contains("do not fit"));
        short.energy[0].windows[1].push(window);
        assert!(state_energies(&short, &results, 1.8).unwrap_err().contains("no leakage"));

        println!("power: an arc with a fall delay table and the energy of its rise alone fails");
        let mut one_edge = short.clone();
        one_edge.cell_fall = Some(grid());
        let results = CellResults { leakage: vec![crate::characterise::leakage::StateLeakage { state: 0, levels: String::new(), currents: BTreeMap::new(), loop_volts: BTreeMap::new(), power: 0.0 }], ..results };
        assert!(state_energies(&short, &results, 1.8).is_ok());
        assert!(state_energies(&one_edge, &results, 1.8).unwrap_err().contains("fall delay table but no side state"));
    }

    #[test]
    fn subsets_come_smallest_pins_first() {
        println!("power: subsets of two of three pins");
        assert_eq!(subsets(3, 2), vec![vec![0, 1], vec![0, 2], vec![1, 2]]);
        assert_eq!(subsets(3, 0), vec![Vec::<usize>::new()]);
        assert!(subsets(1, 2).is_empty());
    }
}
