// Walks into side states

use super::machine::Machine;
use crate::cell::{Case, Step, Walk};
use crate::circuit::Level;
use std::collections::{BTreeMap, HashSet, VecDeque};

/// Longest walk that the search tries.
pub const MOST_MOVES: usize = 8;

struct Node {
    vector: Vec<u8>,
    values: Vec<Level>,
    passed: bool,
    /// node and input moved to reach this one
    parent: Option<(usize, usize)>,
    depth: usize,
}

/// Where a walk must end: the case's vector, its loop nets by index, and the
/// outputs that the case holds before its edge.
pub(super) struct Goal {
    pub vector: Vec<u8>,
    loop_nets: Vec<(usize, u8)>,
    pub bits: Vec<u8>,
    outputs: Vec<u8>,
}

pub(super) fn goal(machine: &Machine, case: &Case) -> Result<Goal, String> {
    let mut vector = Vec::new();
    for position in 0..machine.inputs.len() {
        let name = machine.input_name(position);
        let level = case.inputs.get(name).ok_or_else(|| format!("the case sets no level on input {}", name))?;
        vector.push(*level);
    }
    let mut loop_nets = Vec::new();
    for (name, level) in &case.loop_nets {
        let net = machine.circuit.net(name).ok_or_else(|| format!("the case names {}, which is not a net", name))?;
        loop_nets.push((net, *level));
    }

    // Read each loop's bit from its anchor net
    let mut bits = Vec::new();
    for (nets, &anchor) in machine.loops.iter().zip(&machine.anchors) {
        let polarity = nets.iter().find(|&&(net, _)| net == anchor).map(|&(_, polarity)| polarity).unwrap_or(true);
        let level = loop_nets
            .iter()
            .find(|&&(net, _)| net == anchor)
            .map(|&(_, level)| level)
            .ok_or_else(|| format!("the case sets no level on loop net {}", machine.circuit.net_name(anchor)))?;
        bits.push(if polarity { level } else { 1 - level });
    }
    let known: Vec<Option<u8>> = bits.iter().map(|&bit| Some(bit)).collect();
    let values = machine.start(&vector, &known)?;
    let outputs = machine
        .outputs
        .iter()
        .map(|&net| values[net].bit().ok_or_else(|| format!("{} is X in the case", machine.circuit.net_name(net))))
        .collect::<Result<Vec<u8>, String>>()?;
    Ok(Goal { vector, loop_nets, bits, outputs })
}

fn reached(values: &[Level], vector: &[u8], goal: &Goal) -> bool {
    vector == goal.vector.as_slice() && goal.loop_nets.iter().all(|&(net, level)| values[net].bit() == Some(level))
}

fn opposite(machine: &Machine, values: &[Level], goal: &Goal) -> bool {
    machine.outputs.iter().zip(&goal.outputs).all(|(&net, &level)| values[net].bit() == Some(1 - level))
}

fn moved(machine: &Machine, before: &[Level], after: &[Level]) -> bool {
    machine.outputs.iter().any(|&net| before[net].bit().is_none() || after[net].bit().is_none() || before[net] != after[net])
}

/// Shortest walk into `case` from a start vector at which every loop is X,
/// passing first through a state where every output is the opposite of the
/// case's, so that the outputs and the loops that drive them switch into the
/// case with real edges. Start vectors nearest the case come first, and the
/// inputs are moved in `order` at each node, so that among walks of one
/// length the clock settles before the data pins move.
pub fn find(machine: &Machine, case: &Case, order: &[usize]) -> Result<Walk, String> {
    let goal = goal(machine, case)?;
    let unknown = vec![None; machine.loops.len()];

    // Seed the search with every start vector, nearest first
    let mut starts = machine.vectors();
    starts.sort_by_key(|vector| vector.iter().zip(&goal.vector).filter(|(a, b)| a != b).count());
    let mut nodes: Vec<Node> = Vec::new();
    let mut seen: HashSet<(Vec<u8>, Vec<Option<u8>>, bool)> = HashSet::new();
    let mut queue = VecDeque::new();
    for vector in starts {
        let values = machine.start(&vector, &unknown)?;
        let passed = opposite(machine, &values, &goal);
        if seen.insert((vector.clone(), machine.bits(&values), passed)) {
            queue.push_back(nodes.len());
            nodes.push(Node { vector, values, passed, parent: None, depth: 0 });
        }
    }

    // Search breadth first
    let mut found = None;
    while let Some(index) = queue.pop_front() {
        if nodes[index].passed && reached(&nodes[index].values, &nodes[index].vector, &goal) {
            found = Some(index);
            break;
        }
        if nodes[index].depth == MOST_MOVES {
            continue;
        }
        for &input in order {
            let mut vector = nodes[index].vector.clone();
            vector[input] = 1 - vector[input];
            let values = machine.apply(&nodes[index].values, input, vector[input])?;
            let passed = nodes[index].passed || opposite(machine, &values, &goal);
            if seen.insert((vector.clone(), machine.bits(&values), passed)) {
                queue.push_back(nodes.len());
                let depth = nodes[index].depth + 1;
                nodes.push(Node { vector, values, passed, parent: Some((index, input)), depth });
            }
        }
    }
    let Some(mut index) = found else {
        return Err(format!("no walk of {} moves or fewer reaches {}", MOST_MOVES, describe(machine, &goal)));
    };

    // Trace the moves back to the start
    let mut moves = Vec::new();
    while let Some((parent, input)) = nodes[index].parent {
        moves.push((input, nodes[index].vector[input]));
        index = parent;
    }
    moves.reverse();
    let start = nodes[index].vector.clone();
    replay(machine, &goal, &start, &moves)
}

/// The walk from the levels that the harness forces at its start, marking
/// each move that can move an output. A loop that the start vector sets takes
/// the model's level, and one left X takes the opposite of the case's level,
/// so that the walk itself must write it.
fn replay(machine: &Machine, goal: &Goal, start: &[u8], moves: &[(usize, u8)]) -> Result<Walk, String> {
    let unknown = vec![None; machine.loops.len()];
    let open = machine.start(start, &unknown)?;
    let forced: Vec<Option<u8>> = machine.bits(&open).iter().zip(&goal.bits).map(|(bit, own)| Some(bit.unwrap_or(1 - own))).collect();
    let mut values = machine.start(start, &forced)?;
    if machine.bits(&values) != forced {
        return Err(format!("the walk's start {} does not hold its forced loop state", machine.describe(&values, Some(&forced))));
    }
    let mut loop_nets = BTreeMap::new();
    for nets in &machine.loops {
        for &(net, _) in nets {
            if let Some(bit) = values[net].bit() {
                loop_nets.insert(machine.circuit.net_name(net).to_string(), bit);
            }
        }
    }
    let start_levels = (0..machine.inputs.len()).map(|input| (machine.input_name(input).to_string(), start[input])).collect();

    let mut steps = Vec::new();
    let mut vector = start.to_vec();
    for &(input, level) in moves {
        let after = machine.apply(&values, input, level)?;
        vector[input] = level;
        steps.push(Step { pin: machine.input_name(input).to_string(), level, moves_output: moved(machine, &values, &after) });
        values = after;
    }
    if !reached(&values, &vector, goal) {
        return Err(format!("the walk from its forced start does not reach {}", describe(machine, goal)));
    }
    Ok(Walk { start: start_levels, loop_nets, steps })
}

fn describe(machine: &Machine, goal: &Goal) -> String {
    let inputs: Vec<String> = (0..machine.inputs.len()).map(|input| format!("{}={}", machine.input_name(input), goal.vector[input])).collect();
    let nets: Vec<String> = goal.loop_nets.iter().map(|&(net, level)| format!("{}={}", machine.circuit.net_name(net), level)).collect();
    format!("{} with {}", inputs.join(" "), nets.join(" "))
}

/// Inputs in the order the search moves them: clocks first, then port order.
pub fn order(clocks: &[bool]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..clocks.len()).collect();
    order.sort_by_key(|&input| !clocks[input]);
    order
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::{Circuit, Structure};

    #[test]
    fn a_state_that_no_walk_reaches_fails_by_name() {
        println!("walk: a transparent dlxtp_1 holding the opposite of D has no walk");
        let name = "sky130_fd_sc_hd__dlxtp_1";
        let netlist = crate::kit::kit_netlist().unwrap();
        let cell = crate::discover::discover(name, &netlist).map_err(|failure| failure.message).unwrap().cell;
        let flat = crate::spice::read(&netlist).unwrap().flatten(name).unwrap();
        let circuit = Circuit::build(&flat).unwrap();
        let structure = Structure::analyse(&circuit).unwrap();
        let loops = cell.loops.iter().map(|each| each.nets.iter().map(|net| (circuit.net(&net.net).unwrap(), net.polarity)).collect()).collect();
        let machine = Machine::new(&circuit, &structure, loops);
        let order = order(&[false, true]);

        let mut case = cell.arcs.iter().find(|arc| arc.related_pin == "GATE").unwrap().cases[0].clone();
        let walk = find(&machine, &case, &order).unwrap();
        println!("  the kit case walks in with {} moves", walk.steps.len());

        case.inputs.insert("GATE".into(), 1);
        case.inputs.insert("D".into(), 1);
        case.loop_nets.insert("a_560_47#".into(), 0);
        case.loop_nets.insert("a_713_21#".into(), 1);
        let error = find(&machine, &case, &order).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("no walk") && error.contains("a_560_47#=0") && error.contains("GATE=1"), "{}", error);

        case.loop_nets.insert("a_000_00#".into(), 1);
        assert!(find(&machine, &case, &order).unwrap_err().contains("a_000_00#"));
    }

    #[test]
    fn clocks_move_first() {
        println!("walk: clock inputs lead the search order");
        assert_eq!(order(&[false, true, false, true]), [1, 3, 0, 2]);
    }
}
