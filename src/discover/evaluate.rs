// Switch-level evaluation

use crate::circuit::{Circuit, Conduction, Level, Structure};

/// Evaluates every net of the transistor graph to 0, 1 or X. Rails and input ports are held
/// by the caller; every other net follows the rails that its conducting devices reach.
pub struct Evaluator<'a> {
    circuit: &'a Circuit,
    held: Vec<bool>,
    order: Vec<usize>,
    channels: Vec<Vec<(usize, usize)>>,
    limit: usize,
}

#[derive(Default, Clone, Copy)]
struct Reach {
    high: bool,
    low: bool,
}

impl<'a> Evaluator<'a> {
    pub fn new(circuit: &'a Circuit, structure: &Structure) -> Evaluator<'a> {
        let count = circuit.nets.len();
        let mut held = vec![false; count];
        held[structure.ports.power] = true;
        held[structure.ports.ground] = true;
        for &input in &structure.ports.inputs {
            held[input] = true;
        }
        for body in [structure.ports.nwell, structure.ports.pwell].into_iter().flatten() {
            held[body] = true;
        }

        let mut channels: Vec<Vec<(usize, usize)>> = vec![Vec::new(); count];
        for (index, transistor) in circuit.transistors.iter().enumerate() {
            if transistor.drain == transistor.source {
                continue;
            }
            channels[transistor.drain].push((index, transistor.source));
            channels[transistor.source].push((index, transistor.drain));
        }

        // measure each net's depth from the inputs
        let mut depth: Vec<usize> = vec![usize::MAX; count];
        let mut frontier: Vec<usize> = structure.ports.inputs.clone();
        for &input in &frontier {
            depth[input] = 0;
        }
        let mut values = vec![Level::Unknown; count];
        values[structure.ports.power] = Level::High;
        values[structure.ports.ground] = Level::Low;
        let edges = structure.edges(circuit, &values);
        let mut level = 0;
        while !frontier.is_empty() {
            level += 1;
            let mut next = Vec::new();
            for edge in &edges {
                if frontier.contains(&edge.from) && depth[edge.to] == usize::MAX {
                    depth[edge.to] = level;
                    next.push(edge.to);
                }
            }
            frontier = next;
        }
        // Settle the inverted copies of the inputs before anything else. Real clock inverters are
        // far faster than a path through master and slave, and evaluating a stage while only one
        // of the complementary clocks has moved would open both transmission gates at once.
        let mut order: Vec<usize> = (0..count).filter(|&net| !held[net]).collect();
        order.sort_by_key(|&net| (structure.literals[net].is_none(), depth[net], net));

        Evaluator { circuit, held, order, channels, limit: 4 * count }
    }

    /// Rounds allowed before evaluation is stopped: four times the net count.
    pub fn limit(&self) -> usize {
        self.limit
    }

    /// Update the free nets in place, round after round, until none changes. `context` names
    /// the input vector and start state for the message when the nets do not settle.
    pub fn settle(&self, values: &mut [Level], context: &str) -> Result<usize, String> {
        for round in 1..=self.limit {
            let mut changed = false;
            for &net in &self.order {
                let next = self.resolve(net, values);
                if next != values[net] {
                    values[net] = next;
                    changed = true;
                }
            }
            if !changed {
                return Ok(round);
            }
        }
        Err(format!(
            "{}: switch-level evaluation has not settled after {} rounds ({} nets) with {}",
            self.circuit.name,
            self.limit,
            self.circuit.nets.len(),
            context
        ))
    }

    fn resolve(&self, net: usize, values: &[Level]) -> Level {
        let sure = self.reach(net, values, false);
        let maybe = self.reach(net, values, true);
        match (maybe.high, maybe.low) {
            (false, false) => values[net],
            (true, true) => Level::Unknown,
            (true, false) if sure.high || values[net] == Level::High => Level::High,
            (false, true) if sure.low || values[net] == Level::Low => Level::Low,
            _ => Level::Unknown,
        }
    }

    // Held nets that conducting devices reach from `start`. With `maybe` set, devices whose gate
    // is X conduct as well.
    fn reach(&self, start: usize, values: &[Level], maybe: bool) -> Reach {
        let mut reach = Reach::default();
        let mut seen = vec![start];
        let mut queue = vec![start];
        while let Some(net) = queue.pop() {
            for &(device, other) in &self.channels[net] {
                let transistor = &self.circuit.transistors[device];
                let conducts = match transistor.conduction(values[transistor.gate]) {
                    Conduction::On => true,
                    Conduction::Maybe => maybe,
                    Conduction::Off => false,
                };
                if !conducts || seen.contains(&other) {
                    continue;
                }
                seen.push(other);
                if self.held[other] {
                    match values[other] {
                        Level::High => reach.high = true,
                        Level::Low => reach.low = true,
                        Level::Unknown => {
                            reach.high = true;
                            reach.low = true;
                        }
                    }
                } else {
                    queue.push(other);
                }
            }
        }
        reach
    }
}
