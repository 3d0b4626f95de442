// Steady states and the state after each edge

use super::machine::{Config, Machine};
use super::walk::goal;
use crate::cell::{Case, Edge, EdgeState, PinEdge, State};
use crate::circuit::Level;
use std::collections::BTreeMap;

fn state(machine: &Machine, values: &[Level]) -> State {
    let name = |net: usize| machine.circuit.net_name(net).to_string();
    let inputs = machine.inputs.iter().map(|&net| (name(net), values[net].bit().unwrap_or(0))).collect();
    let mut loop_nets = BTreeMap::new();
    for nets in &machine.loops {
        for &(net, _) in nets {
            if let Some(bit) = values[net].bit() {
                loop_nets.insert(name(net), bit);
            }
        }
    }
    let outputs = machine.outputs.iter().filter_map(|&net| values[net].bit().map(|bit| (name(net), bit))).collect();
    State { inputs, loop_nets, outputs }
}

/// Every stable input vector and loop state, each once.
pub fn list(machine: &Machine, stable: &[Config]) -> Vec<State> {
    let mut states: Vec<State> = Vec::new();
    for config in stable {
        let found = state(machine, &config.values);
        if !states.contains(&found) {
            states.push(found);
        }
    }
    states
}

/// Index of the state that `case` settles into once `related` has moved.
pub fn after(machine: &Machine, states: &[State], case: &Case, related: &str) -> Result<usize, String> {
    let goal = goal(machine, case)?;
    let input = (0..machine.inputs.len())
        .find(|&input| machine.input_name(input) == related)
        .ok_or_else(|| format!("{} is not an input", related))?;
    let bits: Vec<Option<u8>> = goal.bits.iter().map(|&bit| Some(bit)).collect();
    let before = machine.start(&goal.vector, &bits)?;
    let moved = machine.apply(&before, input, 1 - goal.vector[input])?;
    let reached = state(machine, &moved);
    states
        .iter()
        .position(|each| *each == reached)
        .ok_or_else(|| format!("{} moving from {} settles in {}, which is not a steady state", related, machine.describe(&before, None), reached.describe()))
}

/// Both edges of every input from every steady state that holds the input at
/// the edge's start level: the state each settles into, whether an output
/// moves, and which of the `watched` nets (stage outputs) move. The walks are
/// added by the caller.
pub fn edges(machine: &Machine, stable: &[Config], states: &[State], watched: &[usize]) -> Result<Vec<PinEdge>, String> {
    // Settled values of each state, from the first configuration that gives it
    let mut values_of: Vec<Option<&[Level]>> = vec![None; states.len()];
    for config in stable {
        let found = state(machine, &config.values);
        if let Some(index) = states.iter().position(|each| *each == found) {
            values_of[index].get_or_insert(&config.values);
        }
    }

    let mut edges = Vec::new();
    for input in 0..machine.inputs.len() {
        let pin = machine.input_name(input).to_string();
        for edge in [Edge::Rise, Edge::Fall] {
            let mut entries = Vec::new();
            for (before, listed) in states.iter().enumerate() {
                if listed.inputs.get(&pin) != Some(&edge.start_level()) {
                    continue;
                }
                let values = values_of[before].ok_or_else(|| format!("state {} has no settled configuration", listed.describe()))?;
                let moved = machine.apply(values, input, edge.end_level())?;
                let reached = state(machine, &moved);
                let after = states.iter().position(|each| *each == reached).ok_or_else(|| {
                    format!("{} {} from {} settles in {}, which is not a steady state", pin, edge.name(), listed.describe(), reached.describe())
                })?;
                let mut switches = false;
                for &net in &machine.outputs {
                    match (values[net].bit(), moved[net].bit()) {
                        (Some(old), Some(new)) => switches |= old != new,
                        _ => return Err(format!("{} {} from {} leaves {} unknown", pin, edge.name(), listed.describe(), machine.circuit.net_name(net))),
                    }
                }
                let moves = watched
                    .iter()
                    .filter(|&&net| !machine.outputs.contains(&net))
                    .filter_map(|&net| match (values[net].bit(), moved[net].bit()) {
                        (Some(old), Some(new)) if old != new => {
                            Some((machine.circuit.net_name(net).to_string(), if new == 1 { Edge::Rise } else { Edge::Fall }))
                        }
                        _ => None,
                    })
                    .collect();
                entries.push(EdgeState { before, after, switches, moves, walk: None });
            }
            edges.push(PinEdge { pin: pin.clone(), edge, states: entries });
        }
    }
    Ok(edges)
}

/// A state as a case, so that a walk can be found into it.
pub fn as_case(state: &State) -> Case {
    Case {
        related_edge: Edge::Rise,
        output_edge: Edge::Rise,
        inputs: state.inputs.clone(),
        loop_nets: state.loop_nets.clone(),
        walk: None,
        after: None,
    }
}

#[cfg(test)]
mod tests {
    use crate::cell::Cell;

    fn dfrtp() -> Cell {
        let netlist = crate::kit::kit_netlist().unwrap();
        crate::discover::discover("sky130_fd_sc_hd__dfrtp_1", &netlist).map_err(|failure| failure.message).unwrap().cell
    }

    #[test]
    fn each_edge_leaves_a_listed_state() {
        println!("states: dfrtp_1 has one state for each vector with CLK or RESET_B deciding, two where a loop holds");
        let cell = dfrtp();
        for state in &cell.states {
            println!("  {}", state.describe());
        }
        assert!(cell.states.len() >= 8 && cell.states.len() <= 16, "{} states", cell.states.len());

        println!("states: the CLK rise with D=0 leaves Q=0 and CLK=1");
        let arc = cell.arcs.iter().find(|arc| arc.related_pin == "CLK" && arc.timing_type == "rising_edge").unwrap();
        for case in &arc.cases {
            let after = &cell.states[case.after.expect("a delay case has its state after the edge")];
            assert_eq!(after.inputs["CLK"], 1);
            assert_eq!(after.inputs["D"], case.inputs["D"]);
            assert_eq!(after.outputs["Q"], case.output_edge.end_level());
        }
    }

    #[test]
    fn an_edge_into_an_unlisted_state_fails_by_name() {
        println!("states: with the state after dfrtp_1's CLK rise struck from the list, the case names what it reached");
        use crate::circuit::{Circuit, Structure};
        use crate::discover::machine::Machine;
        let cell = dfrtp();
        let netlist = crate::kit::kit_netlist().unwrap();
        let flat = crate::spice::read(&netlist).unwrap().flatten(&cell.name).unwrap();
        let circuit = Circuit::build(&flat).unwrap();
        let structure = Structure::analyse(&circuit).unwrap();
        let loops = cell.loops.iter().map(|each| each.nets.iter().map(|net| (circuit.net(&net.net).unwrap(), net.polarity)).collect()).collect();
        let mut machine = Machine::new(&circuit, &structure, loops);
        machine.anchors = cell.loops.iter().map(|each| circuit.net(&each.nets[0].net).unwrap()).collect();
        let arc = cell.arcs.iter().find(|arc| arc.related_pin == "CLK" && arc.timing_type == "rising_edge").unwrap();
        let case = &arc.cases[0];
        assert_eq!(super::after(&machine, &cell.states, case, "CLK").unwrap(), case.after.unwrap());
        let mut states = cell.states.clone();
        states.remove(case.after.unwrap());
        let error = super::after(&machine, &states, case, "CLK").unwrap_err();
        println!("  {}", error);
        assert!(error.contains("not a steady state") && error.contains("CLK=1"), "{}", error);
        assert!(super::after(&machine, &cell.states, case, "SCE").unwrap_err().contains("SCE"));
    }
}
