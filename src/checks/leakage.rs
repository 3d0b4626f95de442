// Leakage groups against fresh operating points

use crate::cell::Cell;
use crate::characterise::grid::Grids;
use crate::checks::state_power::{self, holds, CellPower};
use crate::kit::Corner;
use crate::paths::{cell_path, library_path};
use crate::pending::{matches, Pending, PENDING};
use crate::pool::job::Kind;
use crate::pool::limits::{operating_points, Runs};
use crate::Outcome;
use std::path::Path;

/// A state's written leakage against a fresh operating point, percent.
pub const BOUND_PCT: f64 = 1.0;

/// Share by which cell_leakage_power may differ from the largest state: the writer's eight digits.
pub const LARGEST_WITHIN: f64 = 1e-7;

/// One leakage group of the library against its state's fresh operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct StateVerdict {
    pub when: String,
    pub state: usize,
    pub written: f64,
    pub fresh: f64,
}

impl StateVerdict {
    pub fn error_pct(&self) -> f64 {
        if self.fresh > 0.0 { 100.0 * (self.written - self.fresh).abs() / self.fresh } else { f64::INFINITY }
    }

    pub fn passes(&self) -> bool {
        self.error_pct() <= BOUND_PCT
    }
}

/// Every leakage group of one cell, and its cell_leakage_power against the largest group.
#[derive(Clone, Debug, PartialEq)]
pub struct CellVerdict {
    pub cell: String,
    pub states: Vec<StateVerdict>,
    /// cell_leakage_power and the largest group
    pub largest: (f64, f64),
    /// what could not be judged: a state with no group, a group that holds no or several states
    pub problems: Vec<String>,
}

impl CellVerdict {
    pub fn worst(&self) -> Option<&StateVerdict> {
        self.states.iter().fold(None, |worst: Option<&StateVerdict>, each| match worst {
            Some(known) if known.error_pct() >= each.error_pct() => Some(known),
            _ => Some(each),
        })
    }

    pub fn largest_passes(&self) -> bool {
        let (cell, largest) = self.largest;
        largest > 0.0 && (cell - largest).abs() <= LARGEST_WITHIN * largest
    }

    pub fn passes(&self) -> bool {
        self.problems.is_empty() && !self.states.is_empty() && self.states.iter().all(StateVerdict::passes) && self.largest_passes()
    }
}

/// The largest of the written groups. None where there is none.
pub fn largest(written: &CellPower) -> Option<f64> {
    written.leakage.iter().map(|row| row.power).fold(None, |largest: Option<f64>, power| Some(largest.map_or(power, |known| known.max(power))))
}

/// Judge one cell's leakage groups against fresh leakage by state. Each
/// group's `when` must hold exactly one state, and each state needs one group.
pub fn judge(cell: &Cell, written: &CellPower, fresh: &[Option<f64>]) -> Result<CellVerdict, String> {
    let mut verdict = CellVerdict {
        cell: cell.name.clone(),
        states: Vec::new(),
        largest: (written.cell_leakage.unwrap_or(f64::NAN), largest(written).unwrap_or(f64::NAN)),
        problems: Vec::new(),
    };
    if written.cell_leakage.is_none() {
        verdict.problems.push("the cell has no cell_leakage_power".into());
    }
    let mut held = vec![0usize; cell.states.len()];
    for row in &written.leakage {
        let mut states = Vec::new();
        for state in 0..cell.states.len() {
            if holds(cell, Some(&row.when), state)? {
                states.push(state);
            }
        }
        let [state] = states.as_slice() else {
            verdict.problems.push(format!("when \"{}\" holds {} states, not one", row.when, states.len()));
            continue;
        };
        held[*state] += 1;
        match fresh.get(*state).copied().flatten() {
            Some(power) => verdict.states.push(StateVerdict { when: row.when.clone(), state: *state, written: row.power, fresh: power }),
            None => verdict.problems.push(format!("state {} ({}) has no fresh operating point", state, row.when)),
        }
    }
    for (state, count) in held.iter().enumerate() {
        if *count != 1 {
            verdict.problems.push(format!("state {} ({}) has {} leakage groups", state, cell.states[state].describe(), count));
        }
    }
    Ok(verdict)
}

pub fn miss_key(cell: &str, corner: &str) -> String {
    format!("miss:leakage:{}/{}", cell, corner)
}

/// Operating point of the check on a cell, counted as one transient for each state it solves.
pub fn count(cell: &Cell) -> Runs {
    Runs::of(Kind::OperatingPoint, cell.states.len())
}

pub fn command(corner: &Corner) -> Outcome {
    let library = crate::liberty::parser::read(&library_path(corner.name))?;
    let written = state_power::read(&library)?;
    let pending = Pending::load(Path::new(PENDING))?;
    let grids = Grids::load(corner)?;
    let mut cells = Vec::new();
    for cell_power in &written {
        cells.push(Cell::load(&cell_path(&cell_power.cell))?);
    }
    if cells.is_empty() {
        return Err(crate::Failure::new("leakage: the library holds no cell"));
    }

    // Solve every state of every cell again, one operating point a cell
    let states: usize = cells.iter().map(|cell| cell.states.len()).sum();
    let counted = cells.iter().map(count).sum::<Runs>().total();
    if states > counted {
        return Err(crate::Failure::new(format!("leakage check: {} states against a CI plan of {} transients", states, counted)));
    }
    let plan = operating_points("leakage check", states, cells.len());
    let mut stage = crate::pool::Stage::default();
    let workers = stage.workers()?.count();
    stage.hold(&plan);
    println!("leakage: {}", plan.summary(workers));
    let solved = crate::characterise::leakage(&cells, corner, grids.thresholds()?, &mut stage)?;
    println!("leakage: {}", stage.totals());

    let mut verdicts = Vec::new();
    for ((cell, cell_power), (fresh, _)) in cells.iter().zip(&written).zip(solved) {
        let mut powers = vec![None; cell.states.len()];
        for each in fresh {
            if let Some(slot) = powers.get_mut(each.state) {
                *slot = Some(each.power);
            }
        }
        let verdict = judge(cell, cell_power, &powers)?;
        for state in &verdict.states {
            println!(
                "leakage: {} {} when {}: {:.4} pW written, {:.4} pW fresh, {:.3}%",
                if state.passes() { "pass" } else { "FAIL" },
                cell.name,
                state.when,
                state.written * 1e12,
                state.fresh * 1e12,
                state.error_pct()
            );
        }
        for problem in &verdict.problems {
            println!("leakage: FAIL {}: {}", cell.name, problem);
        }
        let (cell_leakage, largest) = verdict.largest;
        println!(
            "leakage: {} {} cell_leakage_power {:.4} pW against the largest state {:.4} pW",
            if verdict.largest_passes() { "pass" } else { "FAIL" },
            cell.name,
            cell_leakage * 1e12,
            largest * 1e12
        );
        verdicts.push(verdict);
    }

    // Report the worst state, then judge the misses against the pending list
    if let Some(worst) = verdicts.iter().filter_map(CellVerdict::worst).fold(None, |worst: Option<&StateVerdict>, each| match worst {
        Some(known) if known.error_pct() >= each.error_pct() => Some(known),
        _ => Some(each),
    }) {
        println!("leakage: worst state when {}: {:.3}% (bound {}%)", worst.when, worst.error_pct(), BOUND_PCT);
    }
    let failed: Vec<&CellVerdict> = verdicts.iter().filter(|verdict| !verdict.passes()).collect();
    let judged: usize = verdicts.iter().map(|verdict| verdict.states.len()).sum();
    let failed_states: usize = verdicts.iter().map(|verdict| verdict.states.iter().filter(|state| !state.passes()).count()).sum();
    println!("leakage: {} of {} states and {} of {} cells failed the leakage check", failed_states, judged, failed.len(), verdicts.len());
    let mut problems = Vec::new();
    for verdict in &failed {
        let key = miss_key(&verdict.cell, corner.name);
        if !pending.lists(&key) {
            problems.push(format!("{} misses and is not listed as {}", verdict.cell, key));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:leakage:")) {
        if !failed.iter().any(|verdict| matches(&row.key, &miss_key(&verdict.cell, corner.name))) {
            problems.push(format!("{} is listed, and no cell under it fails the leakage check", row.key));
        }
    }
    if !problems.is_empty() {
        return Err(crate::Failure::new(format!("leakage: {}", problems.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::State;
    use crate::checks::state_power::LeakageRow;

    fn cell() -> Cell {
        let mut cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        let state = |a: u8| State { inputs: [("A".to_string(), a)].into(), loop_nets: Default::default(), outputs: [("Y".to_string(), 1 - a)].into() };
        cell.states = vec![state(0), state(1)];
        cell
    }

    fn written(low: f64, high: f64, cell_leakage: f64) -> CellPower {
        CellPower {
            cell: "c".into(),
            groups: Vec::new(),
            leakage: vec![LeakageRow { when: "!A&Y".into(), power: low, line: 1 }, LeakageRow { when: "A&!Y".into(), power: high, line: 2 }],
            cell_leakage: Some(cell_leakage),
        }
    }

    #[test]
    fn a_state_just_inside_and_just_past_one_percent() {
        println!("leakage: 0.99% and 1.01% off a fresh 10 pW fail only past 1%");
        let fresh = [Some(10e-12), Some(20e-12)];
        assert!(judge(&cell(), &written(10.099e-12, 20e-12, 20e-12), &fresh).unwrap().passes());
        assert!(!judge(&cell(), &written(10.101e-12, 20e-12, 20e-12), &fresh).unwrap().passes());
    }

    #[test]
    fn swapped_states_fail() {
        println!("leakage: the highest and lowest states swapped fail both states, with cell_leakage_power still the largest");
        let verdict = judge(&cell(), &written(20e-12, 10e-12, 20e-12), &[Some(10e-12), Some(20e-12)]).unwrap();
        assert!(verdict.largest_passes());
        assert_eq!(verdict.states.iter().filter(|state| !state.passes()).count(), 2);
        assert!(!verdict.passes());
    }

    #[test]
    fn cell_leakage_power_must_be_the_largest_in_either_order() {
        println!("leakage: 10 and 20 pW in both orders need cell_leakage_power of 20 pW; 10 pW or none fails");
        let fresh = [Some(10e-12), Some(20e-12)];
        assert!(judge(&cell(), &written(10e-12, 20e-12, 20e-12), &fresh).unwrap().largest_passes());
        let reversed = judge(&cell(), &written(20e-12, 10e-12, 20e-12), &[Some(20e-12), Some(10e-12)]).unwrap();
        assert!(reversed.passes());
        assert!(!judge(&cell(), &written(10e-12, 20e-12, 10e-12), &fresh).unwrap().largest_passes());
        let mut none = written(10e-12, 20e-12, 20e-12);
        none.cell_leakage = None;
        assert!(!judge(&cell(), &none, &fresh).unwrap().passes());
    }

    #[test]
    fn a_missing_or_garbled_group_fails() {
        println!("leakage: a state with no group, a when holding two states, a state with no fresh point, a garbled when");
        let fresh = [Some(10e-12), Some(20e-12)];
        let mut short = written(10e-12, 20e-12, 20e-12);
        short.leakage.pop();
        assert!(!judge(&cell(), &short, &fresh).unwrap().passes());
        let mut wide = written(10e-12, 20e-12, 20e-12);
        wide.leakage[0].when = "A|!A".into();
        assert!(!judge(&cell(), &wide, &fresh).unwrap().passes());
        assert!(!judge(&cell(), &written(10e-12, 20e-12, 20e-12), &[Some(10e-12), None]).unwrap().passes());
        let mut garbled = written(10e-12, 20e-12, 20e-12);
        garbled.leakage[0].when = "A&".into();
        assert!(judge(&cell(), &garbled, &fresh).is_err());
    }
}
