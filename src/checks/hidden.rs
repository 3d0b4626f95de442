// Hidden power groups against the switch-level model

use crate::cell::{Cell, Edge, PinEdge};
use crate::paths::cell_path;
use crate::characterise::hidden::hidden_key;
use crate::pending::{matches, Pending, PENDING};
use crate::checks::state_power::{self, holds, InputGroup};
use crate::paths::library_path;
use crate::kit::Corner;
use crate::Outcome;
use std::path::Path;

/// One pin edge of a written cell against the groups that hold it.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeVerdict {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub states: usize,
    pub quiet: usize,
    /// groups of the pin that hold a table of this edge
    pub groups: usize,
    /// states that a group's `when` holds although the edge moves an output there
    pub moving: Vec<(String, usize)>,
    /// quiet states that no group holds, and those that more than one holds
    pub uncovered: Vec<usize>,
    pub doubled: Vec<usize>,
}

impl EdgeVerdict {
    pub fn passes(&self) -> bool {
        self.moving.is_empty() && self.uncovered.is_empty() && self.doubled.is_empty()
    }

    pub fn name(&self) -> String {
        format!("{} {} {}", self.cell, self.pin, self.edge.name())
    }

    /// Pending key of a pin edge that fails: a miss, or a left-out edge where no group holds it.
    pub fn keys(&self, corner: &str) -> [String; 2] {
        [miss_key(&self.cell, corner, &self.pin, self.edge), hidden_key(&self.cell, corner, &self.pin, self.edge)]
    }
}

pub fn miss_key(cell: &str, corner: &str, pin: &str, edge: Edge) -> String {
    format!("miss:hidden:{}/{}/{}/{}", cell, corner, pin, edge.name())
}

/// Judge one pin edge: every state that a group holding the edge covers must
/// leave the outputs still, and every quiet state must be covered by exactly
/// one such group. A group without `when` covers every state.
pub fn judge_edge(cell: &Cell, pin_edge: &PinEdge, groups: &[&InputGroup]) -> Result<EdgeVerdict, String> {
    let holding: Vec<&&InputGroup> = groups.iter().filter(|group| group.pin == pin_edge.pin && group.edge(pin_edge.edge).is_some()).collect();
    let mut verdict = EdgeVerdict {
        cell: cell.name.clone(),
        pin: pin_edge.pin.clone(),
        edge: pin_edge.edge,
        states: pin_edge.states.len(),
        quiet: pin_edge.quiet().count(),
        groups: holding.len(),
        moving: Vec::new(),
        uncovered: Vec::new(),
        doubled: Vec::new(),
    };
    for state in &pin_edge.states {
        let mut covering = 0;
        for group in &holding {
            if holds(cell, group.when.as_deref(), state.before)? {
                covering += 1;
                if state.switches {
                    verdict.moving.push((group.when.clone().unwrap_or_else(|| "no when".into()), state.before));
                }
            }
        }
        if !state.switches {
            match covering {
                0 => verdict.uncovered.push(state.before),
                1 => {}
                _ => verdict.doubled.push(state.before),
            }
        }
    }
    Ok(verdict)
}

/// Judge every pin edge of a cell. A group on a pin that is not an input, or
/// whose edges the cell does not list, fails.
pub fn judge_cell(cell: &Cell, groups: &[InputGroup]) -> Result<Vec<EdgeVerdict>, String> {
    for group in groups {
        for edge in [Edge::Rise, Edge::Fall] {
            if group.edge(edge).is_some() && cell.pin_edge(&group.pin, edge).is_none() {
                return Err(format!("{}: the group on {} holds a {} table, and discovery lists no such edge", group.name(), group.pin, edge.name()));
            }
        }
    }
    if cell.edges.is_empty() {
        return Err(format!("{} lists no pin edges; run uxar discover again", cell.name));
    }
    let held: Vec<&InputGroup> = groups.iter().collect();
    cell.edges.iter().map(|pin_edge| judge_edge(cell, pin_edge, &held)).collect()
}

/// Pin edges that fail without a pending row, and rows under which nothing fails.
pub fn problems(verdicts: &[EdgeVerdict], corner: &str, pending: &Pending) -> Vec<String> {
    let mut found = Vec::new();
    for verdict in verdicts.iter().filter(|verdict| !verdict.passes()) {
        let [miss, left_out] = verdict.keys(corner);
        let listed = pending.lists(&miss) || (verdict.groups == 0 && pending.lists(&left_out));
        if !listed {
            found.push(format!("{} fails the hidden check and is not listed as {}", verdict.name(), miss));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:hidden:")) {
        if !verdicts.iter().any(|verdict| !verdict.passes() && matches(&row.key, &verdict.keys(corner)[0])) {
            found.push(format!("{} is listed, and no pin edge under it fails the hidden check", row.key));
        }
    }
    found
}

fn describe(cell: &Cell, states: &[usize]) -> String {
    states.iter().map(|&state| format!("{} ({})", state, cell.states.get(state).map(|levels| levels.describe()).unwrap_or_default())).collect::<Vec<_>>().join(", ")
}

pub fn print(cell: &Cell, verdict: &EdgeVerdict) {
    println!(
        "hidden: {} {}: {} states, {} leave the outputs still, {} groups hold the edge",
        if verdict.passes() { "pass" } else { "FAIL" },
        verdict.name(),
        verdict.states,
        verdict.quiet,
        verdict.groups
    );
    for (when, state) in &verdict.moving {
        println!("hidden:   the group {} holds state {}, where the edge moves an output", when, describe(cell, &[*state]));
    }
    if !verdict.uncovered.is_empty() {
        println!("hidden:   no group holds {}", describe(cell, &verdict.uncovered));
    }
    if !verdict.doubled.is_empty() {
        println!("hidden:   more than one group holds {}", describe(cell, &verdict.doubled));
    }
}

pub fn command(corner: &Corner) -> Outcome {
    let library = crate::liberty::parser::read(&library_path(corner.name))?;
    let written = state_power::read(&library)?;
    let pending = Pending::load(Path::new(PENDING))?;
    let mut verdicts = Vec::new();
    for cell_power in &written {
        let cell = Cell::load(&cell_path(&cell_power.cell))?;
        for verdict in judge_cell(&cell, &cell_power.groups)? {
            print(&cell, &verdict);
            verdicts.push(verdict);
        }
    }
    if verdicts.is_empty() {
        return Err(crate::Failure::new("hidden: the library holds no cell with pin edges to judge"));
    }
    let failed: Vec<&EdgeVerdict> = verdicts.iter().filter(|verdict| !verdict.passes()).collect();
    for verdict in &failed {
        let listed = verdict.keys(corner.name).iter().find(|key| pending.lists(key)).cloned();
        println!("hidden: {} failed{}", verdict.name(), listed.map(|key| format!(", listed as {}", key)).unwrap_or_default());
    }
    println!("hidden: {} of {} pin edges failed the hidden check", failed.len(), verdicts.len());
    let found = problems(&verdicts, corner.name, &pending);
    if !found.is_empty() {
        return Err(crate::Failure::new(format!("hidden: {}", found.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{EdgeState, State};
    use crate::checks::state_power::Curve;

    /// A made-up flip-flop: CLK rises from D=Q (quiet) and from D!=Q (moves Q).
    fn cell() -> Cell {
        let mut cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        let state = |d: u8, q: u8| State { inputs: [("CLK".to_string(), 0), ("D".to_string(), d)].into(), loop_nets: Default::default(), outputs: [("Q".to_string(), q)].into() };
        cell.states = vec![state(0, 0), state(0, 1), state(1, 0), state(1, 1)];
        let entry = |before: usize, switches: bool| EdgeState { before, after: before, switches, moves: Default::default(), walk: None };
        cell.edges = vec![PinEdge { pin: "CLK".into(), edge: Edge::Rise, states: vec![entry(0, false), entry(1, true), entry(2, true), entry(3, false)] }];
        cell
    }

    fn group(when: Option<&str>) -> InputGroup {
        InputGroup {
            cell: "c".into(),
            pin: "CLK".into(),
            when: when.map(str::to_string),
            rise: Some(Curve { slews: vec![1e-11], energy: vec![1e-14] }),
            fall: None,
            line: 1,
        }
    }

    #[test]
    fn exact_groups_pass() {
        println!("hidden: !D&!Q and D&Q cover the two quiet CLK rises once each");
        let cell = cell();
        let verdicts = judge_cell(&cell, &[group(Some("!D&!Q")), group(Some("D&Q"))]).unwrap();
        assert!(verdicts[0].passes(), "{:?}", verdicts[0]);
        println!("hidden: one group D&Q|!D&!Q passes too");
        assert!(judge_cell(&cell, &[group(Some("D&Q|!D&!Q"))]).unwrap()[0].passes());
    }

    #[test]
    fn a_dropped_when_covers_a_moving_state() {
        println!("hidden: a group with no when covers the CLK rises that move Q");
        let verdict = judge_cell(&cell(), &[group(None)]).unwrap().remove(0);
        assert_eq!(verdict.moving.iter().map(|(_, state)| *state).collect::<Vec<_>>(), vec![1, 2]);
        assert!(!verdict.passes());
    }

    #[test]
    fn a_lost_or_doubled_group_fails() {
        println!("hidden: with D&Q alone, state 0 is held by no group; with D&Q and Q==D written twice, state 3 is held twice");
        let lost = judge_cell(&cell(), &[group(Some("D&Q"))]).unwrap().remove(0);
        assert_eq!(lost.uncovered, vec![0]);
        let doubled = judge_cell(&cell(), &[group(Some("D&Q")), group(Some("D&Q|!D&!Q"))]).unwrap().remove(0);
        assert_eq!(doubled.doubled, vec![3]);
        assert!(!lost.passes() && !doubled.passes());

        println!("hidden: a fall group's when is not judged on the rise");
        let mut fall = group(Some("!D"));
        fall.rise = None;
        fall.fall = Some(Curve { slews: vec![1e-11], energy: vec![1e-14] });
        assert!(judge_cell(&cell(), &[fall]).unwrap_err().contains("no such edge"));
    }

    #[test]
    fn a_garbled_when_or_a_cell_without_edges_fails() {
        println!("hidden: a when naming SCE, a garbled when and a cell that lists no edges fail");
        assert!(judge_cell(&cell(), &[group(Some("SCE"))]).is_err());
        assert!(judge_cell(&cell(), &[group(Some("D&"))]).is_err());
        let mut bare = cell();
        bare.edges.clear();
        assert!(judge_cell(&bare, &[]).unwrap_err().contains("no pin edges"));
    }

    #[test]
    fn a_failure_passes_only_when_listed_and_a_listed_pass_fails() {
        println!("hidden: a failing edge needs its miss row; a miss row with nothing under it fails");
        let failing = judge_cell(&cell(), &[group(Some("D&Q"))]).unwrap();
        assert_eq!(problems(&failing, "tt", &Pending::default()).len(), 1);
        let listed = Pending::parse("miss:hidden:sky130_fd_sc_hd__inv_1/tt/CLK/rise   lost group\n").unwrap();
        assert!(problems(&failing, "tt", &listed).is_empty());
        let passing = judge_cell(&cell(), &[group(Some("!D&!Q")), group(Some("D&Q"))]).unwrap();
        assert_eq!(problems(&passing, "tt", &listed).len(), 1);

        println!("hidden: an edge that no group holds may stand as its left-out hidden power instead");
        let left_out = Pending::parse("arc:sky130_fd_sc_hd__inv_1/tt/CLK/rise/hidden_power   not written\n").unwrap();
        let none = judge_cell(&cell(), &[]).unwrap();
        assert!(problems(&none, "tt", &left_out).is_empty());
        assert_eq!(problems(&failing, "tt", &left_out).len(), 1);
    }
}
