// Storage loops

use super::machine::{LoopNets, Machine};
use crate::circuit::{Circuit, GraphEdge, Level, Structure, strongly_connected};

#[derive(Clone, Debug)]
pub struct FoundLoop {
    /// index into the machine's inputs
    pub clock: usize,
    pub holds_at: u8,
    pub nets: LoopNets,
}

/// A set of nets that closes only while the candidate clock is held and is broken again by
/// another input: a path through a select, not storage.
#[derive(Clone, Debug)]
pub struct SelectPath {
    pub nets: Vec<usize>,
    pub clock: usize,
    pub level: u8,
    pub broken_by: (usize, u8),
}

#[derive(Clone, Debug, Default)]
pub struct LoopSearch {
    pub loops: Vec<FoundLoop>,
    pub select_paths: Vec<SelectPath>,
}

fn contained(set: &[usize], sets: &[Vec<usize>]) -> bool {
    sets.iter().any(|other| set.iter().all(|net| other.contains(net)))
}

/// Hold each input at 0 and then at 1 with the others X, drop the devices that are then off,
/// and take the strongly connected sets of the stage graph. A set that closes in one phase
/// only, and stays closed whatever one other input does, is a loop.
pub fn find(circuit: &Circuit, structure: &Structure, machine: &Machine) -> Result<LoopSearch, String> {
    let count = circuit.nets.len();
    let phase = |held: &[(usize, u8)]| -> Result<(Vec<Vec<usize>>, Vec<GraphEdge>), String> {
        let values: Vec<Level> = machine.derive(held)?;
        let edges = structure.edges(circuit, &values);
        Ok((strongly_connected(count, &edges), edges))
    };

    let mut search = LoopSearch::default();
    let inputs = machine.inputs.len();
    for clock in 0..inputs {
        let phases = [phase(&[(clock, 0)])?, phase(&[(clock, 1)])?];
        for level in 0..2u8 {
            let (sets, edges) = &phases[level as usize];
            let (opposite, _) = &phases[1 - level as usize];
            'sets: for set in sets {
                if contained(set, opposite) {
                    continue;
                }

                // reject a set that another input breaks
                for other in (0..inputs).filter(|&other| other != clock) {
                    for bit in 0..2u8 {
                        let (narrowed, _) = phase(&[(clock, level), (other, bit)])?;
                        if !contained(set, &narrowed) {
                            search.select_paths.push(SelectPath {
                                nets: set.clone(),
                                clock,
                                level,
                                broken_by: (other, bit),
                            });
                            continue 'sets;
                        }
                    }
                }

                if let Some(earlier) = search.loops.iter().find(|found| {
                    let mut nets: Vec<usize> = found.nets.iter().map(|&(net, _)| net).collect();
                    nets.sort();
                    &nets == set
                }) {
                    return Err(format!(
                        "{}: the loop through {} closes on both {} and {}",
                        circuit.name,
                        names(circuit, set),
                        machine.input_name(earlier.clock),
                        machine.input_name(clock)
                    ));
                }
                let nets = parities(circuit, set, edges)?;
                search.loops.push(FoundLoop { clock, holds_at: level, nets });
            }
        }
    }
    Ok(search)
}

pub fn names(circuit: &Circuit, nets: &[usize]) -> String {
    nets.iter().map(|&net| circuit.net_name(net)).collect::<Vec<_>>().join(", ")
}

// Polarity of every net of a loop relative to its first net, from the inversions along the
// edges inside the set.
fn parities(circuit: &Circuit, set: &[usize], edges: &[GraphEdge]) -> Result<LoopNets, String> {
    let mut parity: Vec<Option<bool>> = vec![None; set.len()];
    let position = |net: usize| set.iter().position(|&member| member == net);
    parity[0] = Some(false);
    let mut changed = true;
    while changed {
        changed = false;
        for edge in edges {
            let (Some(from), Some(to)) = (position(edge.from), position(edge.to)) else { continue };
            let Some(source) = parity[from] else { continue };
            let expected = source ^ edge.inverting;
            match parity[to] {
                None => {
                    parity[to] = Some(expected);
                    changed = true;
                }
                Some(found) if found != expected => {
                    return Err(format!(
                        "{}: the loop through {} has an odd number of inversions, so it cannot store",
                        circuit.name,
                        names(circuit, set)
                    ));
                }
                _ => {}
            }
        }
    }
    Ok(set.iter().zip(&parity).map(|(&net, parity)| (net, !parity.unwrap_or(false))).collect())
}

/// Net of each loop nearest to the output in the stage graph, which the loop's value leaves by.
pub fn anchors(circuit: &Circuit, structure: &Structure, found: &[FoundLoop], output: usize) -> Vec<usize> {
    let mut values = vec![Level::Unknown; circuit.nets.len()];
    values[structure.ports.power] = Level::High;
    values[structure.ports.ground] = Level::Low;
    let edges = structure.edges(circuit, &values);
    let distance = |start: usize| -> usize {
        let mut seen = vec![start];
        let mut frontier = vec![start];
        let mut steps = 0;
        while !frontier.is_empty() {
            if frontier.contains(&output) {
                return steps;
            }
            steps += 1;
            let mut next = Vec::new();
            for edge in &edges {
                if frontier.contains(&edge.from) && !seen.contains(&edge.to) {
                    seen.push(edge.to);
                    next.push(edge.to);
                }
            }
            frontier = next;
        }
        usize::MAX
    };
    found
        .iter()
        .map(|each| each.nets.iter().map(|&(net, _)| net).min_by_key(|&net| (distance(net), net)).unwrap())
        .collect()
}

/// Give each loop the polarity under which a reference output equals its state bit while the
/// loop holds. Returns the number of input vectors that agreed for each loop.
pub fn orient(machine: &mut Machine, found: &mut [FoundLoop], output: usize) -> Result<Vec<usize>, String> {
    let mut agreed = Vec::new();
    for index in 0..found.len() {
        let mut votes: Vec<u8> = Vec::new();
        for vector in machine.vectors() {
            if vector[found[index].clock] != found[index].holds_at {
                continue;
            }
            let mut state: Vec<Option<u8>> = vec![None; found.len()];
            state[index] = Some(1);
            let values = machine.start(&vector, &state)?;
            if machine.bits(&values)[index] != Some(1) {
                continue;
            }
            if let Some(bit) = values[output].bit() {
                votes.push(bit);
            }
        }
        let nets: Vec<usize> = found[index].nets.iter().map(|&(net, _)| net).collect();
        if votes.is_empty() {
            return Err(format!(
                "{}: no input vector carries the loop through {} to {}",
                machine.circuit.name,
                names(machine.circuit, &nets),
                machine.circuit.net_name(output)
            ));
        }
        if votes.iter().any(|&vote| vote != votes[0]) {
            return Err(format!(
                "{}: {} follows the loop through {} in both senses",
                machine.circuit.name,
                machine.circuit.net_name(output),
                names(machine.circuit, &nets)
            ));
        }
        if votes[0] == 0 {
            for entry in found[index].nets.iter_mut() {
                entry.1 = !entry.1;
            }
            for entry in machine.loops[index].iter_mut() {
                entry.1 = !entry.1;
            }
        }
        agreed.push(votes.len());
    }
    Ok(agreed)
}
