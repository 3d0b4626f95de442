// States of each hidden power group against its written state

use crate::cell::{Cell, Edge};
use crate::characterise::hidden::{grouping_slews, window_energy, HiddenEdge};
use crate::characterise::power::EnergyError;
use crate::characterise::results::CellResults;
use crate::paths::{cell_path, results_path};
use crate::pending::{matches, Pending, PENDING};
use crate::checks::state_power::{self, holds, Curve, InputGroup};
use crate::paths::library_path;
use crate::kit::Corner;
use crate::Outcome;
use std::path::Path;

/// Share of a slew by which a stored slew may differ from the table's breakpoint.
pub const SLEW_WITHIN: f64 = 1e-6;

/// One state that a group's `when` holds, at one grouping slew, against the table.
#[derive(Clone, Debug, PartialEq)]
pub struct StatePoint {
    pub state: usize,
    pub slew: f64,
    pub energy: f64,
    pub table: f64,
}

impl StatePoint {
    pub fn error(&self) -> EnergyError {
        EnergyError::between(self.energy, self.table)
    }
}

/// One table of one group against every quiet state that its `when` holds.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub group: String,
    pub pin: String,
    pub edge: Edge,
    pub points: Vec<StatePoint>,
}

impl Verdict {
    /// The point furthest towards the bound. None where the table holds no state.
    pub fn worst(&self) -> Option<&StatePoint> {
        self.points.iter().fold(None, |worst: Option<&StatePoint>, point| match worst {
            Some(known) if known.error().excess() >= point.error().excess() => Some(known),
            _ => Some(point),
        })
    }

    pub fn passes(&self) -> bool {
        self.worst().is_some_and(|point| point.error().passes())
    }
}

/// The table's value at a stored slew, which must be one of its breakpoints.
fn table_at(curve: &Curve, slew: f64) -> Result<f64, String> {
    curve
        .slews
        .iter()
        .position(|each| (each - slew).abs() <= SLEW_WITHIN * slew.abs().max(1e-15))
        .map(|index| curve.energy[index])
        .ok_or_else(|| format!("the table has no breakpoint at {:.4} ns", slew * 1e9))
}

/// Judge one table of a group: every quiet state of its edge that the `when`
/// holds, at the first, middle and last slew, against the table.
pub fn judge(cell: &Cell, group: &InputGroup, edge: Edge, stored: &HiddenEdge, results: &CellResults, vdd: f64) -> Result<Verdict, String> {
    let curve = group.edge(edge).ok_or_else(|| format!("{} holds no {} table", group.name(), edge.name()))?;
    let mut points = Vec::new();
    for state in &stored.states {
        if !holds(cell, group.when.as_deref(), state.before)? {
            continue;
        }
        for slew in grouping_slews(stored.slews.len()) {
            let window = state.windows.get(slew).and_then(Option::as_ref).ok_or_else(|| {
                format!("{} {}: state {} has no stored window at slew {}", group.name(), edge.name(), state.before, slew)
            })?;
            points.push(StatePoint {
                state: state.before,
                slew: stored.slews[slew],
                energy: window_energy(window, results, vdd, state.after)?,
                table: table_at(curve, stored.slews[slew]).map_err(|error| format!("{} {}: {}", group.name(), edge.name(), error))?,
            });
        }
    }
    if points.is_empty() {
        return Err(format!("{} {}: the when holds no quiet state of the edge", group.name(), edge.name()));
    }
    Ok(Verdict { group: group.name(), pin: group.pin.clone(), edge, points })
}

pub fn miss_key(cell: &str, corner: &str, pin: &str, edge: Edge) -> String {
    format!("miss:spread:{}/{}/{}/{}", cell, corner, pin, edge.name())
}

pub fn command(corner: &Corner) -> Outcome {
    let library = crate::liberty::parser::read(&library_path(corner.name))?;
    let written = state_power::read(&library)?;
    let pending = Pending::load(Path::new(PENDING))?;
    let mut verdicts: Vec<(String, Verdict)> = Vec::new();
    for cell_power in &written {
        let cell = Cell::load(&cell_path(&cell_power.cell))?;
        let results = CellResults::load(&results_path(corner.name, &cell.name))?;
        for group in &cell_power.groups {
            for edge in [Edge::Rise, Edge::Fall] {
                if group.edge(edge).is_none() {
                    continue;
                }
                let stored = results
                    .hidden
                    .iter()
                    .find(|each| each.pin == group.pin && each.edge == edge)
                    .ok_or_else(|| format!("{} {}: the results hold no hidden power of the edge", group.name(), edge.name()))?;
                let verdict = judge(&cell, group, edge, stored, &results, corner.vdd)?;
                let worst = verdict.worst().unwrap();
                println!(
                    "spread: {} {} {}: {} points of {} states, worst state {} at {:.4} ns, {:.3} fJ against {:.3} fJ ({:.3} fJ, {:.2}%)",
                    if verdict.passes() { "pass" } else { "FAIL" },
                    verdict.group,
                    edge.name(),
                    verdict.points.len(),
                    verdict.points.len() / grouping_slews(stored.slews.len()).len().max(1),
                    worst.state,
                    worst.slew * 1e9,
                    worst.energy * 1e15,
                    worst.table * 1e15,
                    worst.error().fj,
                    worst.error().pct
                );
                verdicts.push((cell.name.clone(), verdict));
            }
        }
    }
    if verdicts.is_empty() {
        return Err(crate::Failure::new("spread: the library holds no hidden power group"));
    }

    // Report the worst table, then judge the misses against the pending list
    let worst = verdicts.iter().filter_map(|(_, verdict)| verdict.worst().map(|point| (verdict, point))).fold(None, |worst: Option<(&Verdict, &StatePoint)>, each| match worst {
        Some(known) if known.1.error().excess() >= each.1.error().excess() => Some(known),
        _ => Some(each),
    });
    if let Some((verdict, point)) = worst {
        println!(
            "spread: worst {} {} state {} at {:.4} ns: {:.3} fJ, {:.2}% (bound 5% or 1 fJ)",
            verdict.group,
            verdict.edge.name(),
            point.state,
            point.slew * 1e9,
            point.error().fj,
            point.error().pct
        );
    }
    let failed: Vec<&(String, Verdict)> = verdicts.iter().filter(|(_, verdict)| !verdict.passes()).collect();
    println!("spread: {} of {} group tables failed the spread check", failed.len(), verdicts.len());
    let mut problems = Vec::new();
    for (cell, verdict) in &failed {
        let key = miss_key(cell, corner.name, &verdict.pin, verdict.edge);
        if !pending.lists(&key) {
            problems.push(format!("{} {} misses and is not listed as {}", verdict.group, verdict.edge.name(), key));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:spread:")) {
        if !failed.iter().any(|(cell, verdict)| matches(&row.key, &miss_key(cell, corner.name, &verdict.pin, verdict.edge))) {
            problems.push(format!("{} is listed, and no table under it fails the spread check", row.key));
        }
    }
    if !problems.is_empty() {
        return Err(crate::Failure::new(format!("spread: {}", problems.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(energy_fj: f64, table_fj: f64) -> StatePoint {
        StatePoint { state: 0, slew: 1e-11, energy: energy_fj * 1e-15, table: table_fj * 1e-15 }
    }

    fn verdict(points: Vec<StatePoint>) -> Verdict {
        Verdict { group: "c CLK".into(), pin: "CLK".into(), edge: Edge::Rise, points }
    }

    #[test]
    fn a_state_just_inside_and_just_past_the_bound() {
        println!("spread: 17.73 fJ written, a state 0.99 fJ and 1.01 fJ off at 7% fails only past 1 fJ; 4.9% and 5.1% off a large value");
        assert!(verdict(vec![point(16.74, 17.73)]).passes());
        assert!(!verdict(vec![point(16.47, 17.73)]).passes());
        assert!(verdict(vec![point(104.9, 100.0)]).passes());
        assert!(!verdict(vec![point(105.2, 100.0)]).passes());
    }

    #[test]
    fn the_worst_point_is_found_in_either_order() {
        println!("spread: 0.5 fJ and 1.5 fJ off, in both orders, give the 1.5 fJ point");
        let near = point(17.23, 17.73);
        let mut far = point(16.23, 17.73);
        far.state = 3;
        for points in [vec![near.clone(), far.clone()], vec![far.clone(), near.clone()]] {
            assert_eq!(verdict(points).worst().unwrap().state, 3);
        }
        assert!(verdict(Vec::new()).worst().is_none() && !verdict(Vec::new()).passes());
    }

    #[test]
    fn a_slew_off_the_table_fails() {
        println!("spread: a stored slew on a breakpoint reads it; one between breakpoints fails");
        let curve = Curve { slews: vec![1e-11, 1.2247e-10, 1.5e-9], energy: vec![1e-15, 2e-15, 3e-15] };
        assert_eq!(table_at(&curve, 1.2247e-10).unwrap(), 2e-15);
        assert!(table_at(&curve, 1e-10).is_err());
    }
}
