// Stages and the stage graph

use super::{Circuit, Conduction, Level, PortMap, Polarity};
use std::collections::{BTreeMap, HashMap};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum StageKind {
    Inverter,
    Gate,
    TransmissionGate,
    Pass,
}

impl StageKind {
    pub fn name(self) -> &'static str {
        match self {
            StageKind::Inverter => "inverter",
            StageKind::Gate => "gate",
            StageKind::TransmissionGate => "transmission_gate",
            StageKind::Pass => "pass",
        }
    }

    /// Transmission gates and pass devices, which were cut before the union.
    pub fn is_switch(self) -> bool {
        matches!(self, StageKind::TransmissionGate | StageKind::Pass)
    }
}

/// Direction in which a transmission gate or pass device carries its value.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Drive {
    Forward,
    Both,
}

/// A net that is an input port or an inverted copy of one.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Literal {
    pub port: usize,
    pub positive: bool,
}

#[derive(Clone, Debug)]
pub struct StageInfo {
    pub kind: StageKind,
    pub output: usize,
    /// gate nets; a switch lists the net it takes its value from first
    pub inputs: Vec<usize>,
    pub devices: Vec<usize>,
    /// nets of the channel-connected component, rails left out
    pub nets: Vec<usize>,
    /// switches only: the net that drives the output through the channel
    pub from: Option<usize>,
    pub drive: Drive,
    /// the output can be left connected to neither rail
    pub floats: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GraphEdge {
    pub from: usize,
    pub to: usize,
    pub inverting: bool,
}

#[derive(Clone, Debug)]
pub struct Structure {
    pub ports: PortMap,
    pub stages: Vec<StageInfo>,
    pub literals: Vec<Option<Literal>>,
    /// rails and input ports, which no stage drives
    pub source: Vec<bool>,
}

/// Gate variables that a stage or a switched net may have before its drive cannot be judged.
pub const GATE_VARIABLES: usize = 12;

impl Structure {
    pub fn analyse(circuit: &Circuit) -> Result<Structure, String> {
        let ports = circuit.port_map()?;
        let touches = circuit.touches();
        let count = circuit.nets.len();
        let transistors = &circuit.transistors;

        let mut source = vec![false; count];
        source[ports.power] = true;
        source[ports.ground] = true;
        for &input in &ports.inputs {
            source[input] = true;
        }
        let rail = |net: usize| ports.is_rail(net);

        // mark stack nodes, which have no gate, no port and one polarity
        let internal: Vec<bool> = (0..count)
            .map(|net| {
                let touch = touches[net];
                !circuit.is_port(net)
                    && touch.gate == 0
                    && touch.channel() > 0
                    && (touch.n_channel == 0 || touch.p_channel == 0)
            })
            .collect();
        let mut on_net: Vec<Vec<usize>> = vec![Vec::new(); count];
        for (index, transistor) in transistors.iter().enumerate() {
            on_net[transistor.drain].push(index);
            if transistor.source != transistor.drain {
                on_net[transistor.source].push(index);
            }
        }

        // group devices by the pair of non-rail nets that they join
        let mut pairs: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
        for (index, transistor) in transistors.iter().enumerate() {
            let [a, b] = transistor.channel();
            if a == b || rail(a) || rail(b) {
                continue;
            }
            pairs.entry((a.min(b), a.max(b))).or_default().push(index);
        }

        // cut transmission gates
        let mut cut = vec![false; transistors.len()];
        let mut switches: Vec<(StageKind, (usize, usize), Vec<usize>)> = Vec::new();
        for (&key, devices) in &pairs {
            let has = |polarity| devices.iter().any(|&device| transistors[device].polarity == polarity);
            if has(Polarity::N) && has(Polarity::P) {
                for &device in devices {
                    cut[device] = true;
                }
                switches.push((StageKind::TransmissionGate, key, devices.clone()));
            }
        }

        // cut lone pass devices, which reach no rail through stack nodes
        let stacked = |start: usize| -> bool {
            let mut seen = vec![start];
            let mut queue = vec![start];
            while let Some(device) = queue.pop() {
                for net in transistors[device].channel() {
                    if rail(net) {
                        return true;
                    }
                    if internal[net] {
                        for &next in &on_net[net] {
                            if !seen.contains(&next) && !cut[next] {
                                seen.push(next);
                                queue.push(next);
                            }
                        }
                    }
                }
            }
            false
        };
        let mut passes: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
        for (&key, devices) in &pairs {
            for &device in devices {
                if !cut[device] && !stacked(device) {
                    passes.entry(key).or_default().push(device);
                }
            }
        }
        for (key, devices) in passes {
            for &device in &devices {
                cut[device] = true;
            }
            switches.push((StageKind::Pass, key, devices));
        }

        // union the channels of what is left
        let mut parent: Vec<usize> = (0..count).collect();
        fn find(parent: &mut [usize], net: usize) -> usize {
            let mut root = net;
            while parent[root] != root {
                root = parent[root];
            }
            let mut walk = net;
            while parent[walk] != root {
                let next = parent[walk];
                parent[walk] = root;
                walk = next;
            }
            root
        }
        let mut members: Vec<usize> = Vec::new();
        for (index, transistor) in transistors.iter().enumerate() {
            if cut[index] {
                continue;
            }
            let ends: Vec<usize> = transistor.channel().into_iter().filter(|&net| !source[net]).collect();
            match ends.as_slice() {
                [] => continue,
                [a, b] => {
                    let (ra, rb) = (find(&mut parent, *a), find(&mut parent, *b));
                    parent[ra] = rb;
                }
                _ => {}
            }
            members.push(index);
        }

        // collect components in netlist order
        let mut order: Vec<usize> = Vec::new();
        let mut components: HashMap<usize, (Vec<usize>, Vec<usize>)> = HashMap::new();
        for &device in &members {
            let transistor = &transistors[device];
            let anchor = transistor.channel().into_iter().find(|&net| !source[net]).unwrap();
            let root = find(&mut parent, anchor);
            let entry = components.entry(root).or_insert_with(|| {
                order.push(root);
                (Vec::new(), Vec::new())
            });
            entry.1.push(device);
            for net in transistor.channel() {
                if !source[net] && !entry.0.contains(&net) {
                    entry.0.push(net);
                }
            }
        }

        let mut stages: Vec<StageInfo> = Vec::new();
        for root in order {
            let (nets, devices) = components.remove(&root).unwrap();
            let output = pick_output(circuit, &touches, &internal, &nets);
            let mut inputs: Vec<usize> = Vec::new();
            for &device in &devices {
                let gate = transistors[device].gate;
                if !inputs.contains(&gate) {
                    inputs.push(gate);
                }
            }
            let has = |polarity| devices.iter().any(|&device| transistors[device].polarity == polarity);
            let kind = if inputs.len() == 1 && has(Polarity::N) && has(Polarity::P) {
                StageKind::Inverter
            } else {
                StageKind::Gate
            };
            stages.push(StageInfo { kind, output, inputs, devices, nets, from: None, drive: Drive::Forward, floats: false });
        }

        // follow inverters from the input ports
        let mut literals: Vec<Option<Literal>> = vec![None; count];
        for &input in &ports.inputs {
            literals[input] = Some(Literal { port: input, positive: true });
        }
        loop {
            let mut changed = false;
            for stage in &stages {
                if stage.kind != StageKind::Inverter || literals[stage.output].is_some() {
                    continue;
                }
                if let Some(literal) = literals[stage.inputs[0]] {
                    literals[stage.output] = Some(Literal { port: literal.port, positive: !literal.positive });
                    changed = true;
                }
            }
            if !changed {
                break;
            }
        }

        let mut structure = Structure { ports, stages, literals, source };
        for index in 0..structure.stages.len() {
            let floats = structure.can_float(circuit, &structure.stages[index])?;
            structure.stages[index].floats = floats;
        }

        // orient each switch from the side that its other drivers hold without it
        let mut directions = Vec::new();
        for (index, (_, (a, b), _)) in switches.iter().enumerate() {
            let held_a = structure.driven_without(circuit, *a, &switches, index)?;
            let held_b = structure.driven_without(circuit, *b, &switches, index)?;
            directions.push(match (held_a, held_b) {
                (true, false) => (*a, *b, Drive::Forward),
                (false, true) => (*b, *a, Drive::Forward),
                _ => (*a, *b, Drive::Both),
            });
        }
        for ((kind, (a, b), devices), (from, output, drive)) in switches.into_iter().zip(directions) {
            let mut inputs = vec![from];
            for &device in &devices {
                let gate = transistors[device].gate;
                if !inputs.contains(&gate) {
                    inputs.push(gate);
                }
            }
            structure.stages.push(StageInfo {
                kind,
                output,
                inputs,
                devices,
                nets: vec![a, b],
                from: Some(from),
                drive,
                floats: true,
            });
        }
        Ok(structure)
    }

    /// Whether some assignment of the stage's gate inputs leaves its output undriven.
    fn can_float(&self, circuit: &Circuit, stage: &StageInfo) -> Result<bool, String> {
        let reached = self.always(circuit, stage.output, &stage.devices, |on| {
            let live: Vec<usize> = stage.devices.iter().copied().filter(|&device| on(device)).collect();
            self.reaches_rail(circuit, stage.output, &live)
        })?;
        Ok(!reached)
    }

    // A net that stages always drive, or that its stages and the other switches from always
    // driven nets hold together for every assignment of their gates.
    fn driven_without(
        &self,
        circuit: &Circuit,
        net: usize,
        switches: &[(StageKind, (usize, usize), Vec<usize>)],
        excluded: usize,
    ) -> Result<bool, String> {
        let steady = |other: usize| {
            self.source[other] || self.stages.iter().any(|stage| stage.output == other && !stage.floats)
        };
        if steady(net) {
            return Ok(true);
        }
        let stages: Vec<&StageInfo> = self.stages.iter().filter(|stage| stage.output == net).collect();
        let feeding: Vec<&Vec<usize>> = switches
            .iter()
            .enumerate()
            .filter(|&(index, (_, (a, b), _))| {
                index != excluded && ((*a == net && steady(*b)) || (*b == net && steady(*a)))
            })
            .map(|(_, (_, _, devices))| devices)
            .collect();
        if stages.is_empty() && feeding.is_empty() {
            return Ok(false);
        }
        let mut devices: Vec<usize> = stages.iter().flat_map(|stage| stage.devices.iter().copied()).collect();
        devices.extend(feeding.iter().flat_map(|list| list.iter().copied()));
        self.always(circuit, net, &devices, |on| {
            stages.iter().any(|stage| {
                let live: Vec<usize> = stage.devices.iter().copied().filter(|&device| on(device)).collect();
                self.reaches_rail(circuit, net, &live)
            }) || feeding.iter().any(|list| list.iter().any(|&device| on(device)))
        })
    }

    // Whether `holds` is true for every assignment of the devices' gates, with complementary
    // nets of one port assigned together. More gate variables than GATE_VARIABLES is an error.
    fn always(
        &self,
        circuit: &Circuit,
        net: usize,
        devices: &[usize],
        holds: impl Fn(&dyn Fn(usize) -> bool) -> bool,
    ) -> Result<bool, String> {
        #[derive(PartialEq, Clone, Copy)]
        enum Variable {
            Port(usize),
            Net(usize),
        }
        let key = |net: usize| match self.literals[net] {
            Some(literal) => Variable::Port(literal.port),
            None => Variable::Net(net),
        };
        let mut variables: Vec<Variable> = Vec::new();
        for &device in devices {
            let variable = key(circuit.transistors[device].gate);
            if !variables.contains(&variable) {
                variables.push(variable);
            }
        }
        if variables.len() > GATE_VARIABLES {
            return Err(format!(
                "{}: the drivers of {} have {} gate variables, more than the {} that are judged",
                circuit.name,
                circuit.net_name(net),
                variables.len(),
                GATE_VARIABLES
            ));
        }

        for assignment in 0u32..(1 << variables.len()) {
            let on = |device: usize| -> bool {
                let transistor = &circuit.transistors[device];
                let gate = transistor.gate;
                let position = variables.iter().position(|&variable| variable == key(gate)).unwrap();
                let bit = (assignment >> position) & 1 == 1;
                let positive = self.literals[gate].map(|literal| literal.positive).unwrap_or(true);
                let level = if bit == positive { Level::High } else { Level::Low };
                transistor.conduction(level) == Conduction::On
            };
            if !holds(&on) {
                return Ok(false);
            }
        }
        Ok(true)
    }

    fn reaches_rail(&self, circuit: &Circuit, start: usize, live: &[usize]) -> bool {
        let mut seen = vec![start];
        let mut queue = vec![start];
        while let Some(net) = queue.pop() {
            for &device in live {
                let transistor = &circuit.transistors[device];
                if transistor.drain != net && transistor.source != net {
                    continue;
                }
                let next = transistor.other(net);
                if self.source[next] {
                    return true;
                }
                if !seen.contains(&next) {
                    seen.push(next);
                    queue.push(next);
                }
            }
        }
        false
    }

    /// Stage graph edges for the given net levels: a gate drives a stage output when its device
    /// lies on a path of devices that are not off from the output to a rail, and a switch that
    /// is not off carries its value in its direction of drive.
    pub fn edges(&self, circuit: &Circuit, values: &[Level]) -> Vec<GraphEdge> {
        let mut edges: Vec<GraphEdge> = Vec::new();
        let not_off = |device: usize| {
            let transistor = &circuit.transistors[device];
            transistor.conduction(values[transistor.gate]) != Conduction::Off
        };
        for stage in &self.stages {
            let live: Vec<usize> = stage.devices.iter().copied().filter(|&device| not_off(device)).collect();
            if stage.kind.is_switch() {
                if live.is_empty() {
                    continue;
                }
                let from = stage.from.unwrap();
                edges.push(GraphEdge { from, to: stage.output, inverting: false });
                if stage.drive == Drive::Both {
                    edges.push(GraphEdge { from: stage.output, to: from, inverting: false });
                }
                continue;
            }
            let mut on_path = vec![false; circuit.transistors.len()];
            let mut path = Vec::new();
            let mut visited = vec![stage.output];
            self.paths(circuit, stage.output, &live, &mut visited, &mut path, &mut on_path);
            for &device in &live {
                if on_path[device] {
                    let edge = GraphEdge { from: circuit.transistors[device].gate, to: stage.output, inverting: true };
                    if !edges.contains(&edge) {
                        edges.push(edge);
                    }
                }
            }
        }
        edges
    }

    fn paths(
        &self,
        circuit: &Circuit,
        net: usize,
        live: &[usize],
        visited: &mut Vec<usize>,
        path: &mut Vec<usize>,
        on_path: &mut [bool],
    ) {
        for &device in live {
            let transistor = &circuit.transistors[device];
            if (transistor.drain != net && transistor.source != net) || path.contains(&device) {
                continue;
            }
            let next = transistor.other(net);
            if self.ports.is_rail(next) {
                on_path[device] = true;
                for &step in path.iter() {
                    on_path[step] = true;
                }
            } else if !self.source[next] && !visited.contains(&next) {
                visited.push(next);
                path.push(device);
                self.paths(circuit, next, live, visited, path, on_path);
                path.pop();
                visited.pop();
            }
        }
    }

    /// Input port whose complementary nets gate an n and a p device of the stage that conduct
    /// together (a clocked inverter or a transmission gate).
    pub fn clock_port(&self, circuit: &Circuit, stage: &StageInfo) -> Option<usize> {
        let mut seen: Vec<(usize, Polarity, bool)> = Vec::new();
        for &device in &stage.devices {
            let transistor = &circuit.transistors[device];
            if let Some(literal) = self.literals[transistor.gate] {
                // note whether it conducts while the port is high
                let on_high = literal.positive == (transistor.polarity == Polarity::N);
                seen.push((literal.port, transistor.polarity, on_high));
            }
        }
        for &(port, polarity, on_high) in &seen {
            if polarity == Polarity::N
                && seen.iter().any(|&(other, kind, high)| other == port && kind == Polarity::P && high == on_high)
            {
                return Some(port);
            }
        }
        None
    }
}

fn pick_output(
    circuit: &Circuit,
    touches: &[super::Touches],
    internal: &[bool],
    nets: &[usize],
) -> usize {
    let both = |net: usize| touches[net].n_channel > 0 && touches[net].p_channel > 0;
    nets.iter()
        .copied()
        .find(|&net| both(net) && !internal[net])
        .or_else(|| nets.iter().copied().find(|&net| circuit.is_port(net)))
        .or_else(|| nets.iter().copied().find(|&net| !internal[net]))
        .unwrap_or(nets[0])
}

/// Strongly connected sets of two or more nets, or of one net with an edge to itself.
pub fn strongly_connected(count: usize, edges: &[GraphEdge]) -> Vec<Vec<usize>> {
    let mut next: Vec<Vec<usize>> = vec![Vec::new(); count];
    for edge in edges {
        if !next[edge.from].contains(&edge.to) {
            next[edge.from].push(edge.to);
        }
    }

    struct Tarjan<'a> {
        next: &'a [Vec<usize>],
        index: Vec<Option<usize>>,
        low: Vec<usize>,
        on_stack: Vec<bool>,
        stack: Vec<usize>,
        counter: usize,
        found: Vec<Vec<usize>>,
    }
    impl Tarjan<'_> {
        fn visit(&mut self, net: usize) {
            self.index[net] = Some(self.counter);
            self.low[net] = self.counter;
            self.counter += 1;
            self.stack.push(net);
            self.on_stack[net] = true;
            for position in 0..self.next[net].len() {
                let target = self.next[net][position];
                match self.index[target] {
                    None => {
                        self.visit(target);
                        self.low[net] = self.low[net].min(self.low[target]);
                    }
                    Some(index) if self.on_stack[target] => self.low[net] = self.low[net].min(index),
                    _ => {}
                }
            }
            if Some(self.low[net]) == self.index[net] {
                let mut set = Vec::new();
                loop {
                    let member = self.stack.pop().unwrap();
                    self.on_stack[member] = false;
                    set.push(member);
                    if member == net {
                        break;
                    }
                }
                set.sort();
                self.found.push(set);
            }
        }
    }

    let mut tarjan = Tarjan {
        next: &next,
        index: vec![None; count],
        low: vec![0; count],
        on_stack: vec![false; count],
        stack: Vec::new(),
        counter: 0,
        found: Vec::new(),
    };
    for net in 0..count {
        if tarjan.index[net].is_none() {
            tarjan.visit(net);
        }
    }
    let mut sets: Vec<Vec<usize>> = tarjan
        .found
        .into_iter()
        .filter(|set| set.len() > 1 || next[set[0]].contains(&set[0]))
        .collect();
    sets.sort();
    sets
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::tests::kit_circuit;

    fn describe(circuit: &Circuit, structure: &Structure) {
        for stage in &structure.stages {
            let names: Vec<&str> = stage.inputs.iter().map(|&net| circuit.net_name(net)).collect();
            let devices: Vec<&str> = stage.devices.iter().map(|&device| circuit.transistors[device].name.as_str()).collect();
            println!(
                "  {:18} {:10} <- {:?} {:?}{}",
                stage.kind.name(),
                circuit.net_name(stage.output),
                names,
                devices,
                if stage.floats { " floats" } else { "" }
            );
        }
    }

    fn stage_of<'a>(circuit: &Circuit, structure: &'a Structure, output: &str) -> Vec<&'a StageInfo> {
        let net = circuit.net(output).unwrap();
        structure.stages.iter().filter(|stage| stage.output == net).collect()
    }

    #[test]
    fn dfrtp_stages() {
        println!("cutting transmission gates in dfrtp_1");
        let circuit = kit_circuit("dfrtp_1");
        let structure = Structure::analyse(&circuit).unwrap();
        describe(&circuit, &structure);

        let master = stage_of(&circuit, &structure, "a_543_47#");
        assert_eq!(master.len(), 2, "the master node has its clocked feedback and the input gate");
        let gate = master.iter().find(|stage| stage.kind == StageKind::TransmissionGate).unwrap();
        assert_eq!(gate.from, circuit.net("a_448_47#"));
        let feedback = master.iter().find(|stage| stage.kind == StageKind::Gate).unwrap();
        assert!(feedback.floats);
        assert_eq!(structure.clock_port(&circuit, feedback), circuit.net("CLK"));

        let slave = stage_of(&circuit, &structure, "a_1108_47#");
        let gate = slave.iter().find(|stage| stage.kind == StageKind::TransmissionGate).unwrap();
        assert_eq!(gate.from, circuit.net("a_761_289#"));
        assert_eq!(gate.drive, Drive::Forward);

        println!("the clock inverters give complementary literals of CLK");
        let clk = circuit.net("CLK").unwrap();
        assert_eq!(structure.literals[circuit.net("a_27_47#").unwrap()], Some(Literal { port: clk, positive: false }));
        assert_eq!(structure.literals[circuit.net("a_193_47#").unwrap()], Some(Literal { port: clk, positive: true }));

        let output = stage_of(&circuit, &structure, "Q");
        assert_eq!(output[0].kind, StageKind::Inverter);
        assert!(!output[0].floats);
    }

    #[test]
    fn master_and_slave_stay_apart() {
        println!("the stage graph of dfrtp_1 with the clock unknown holds two loops");
        let circuit = kit_circuit("dfrtp_1");
        let structure = Structure::analyse(&circuit).unwrap();
        let mut values = vec![Level::Unknown; circuit.nets.len()];
        values[structure.ports.power] = Level::High;
        values[structure.ports.ground] = Level::Low;
        let edges = structure.edges(&circuit, &values);
        let sets = strongly_connected(circuit.nets.len(), &edges);
        for set in &sets {
            println!("  {:?}", set.iter().map(|&net| circuit.net_name(net)).collect::<Vec<_>>());
        }
        assert_eq!(sets.len(), 2);
    }

    fn nand(inputs: usize) -> Circuit {
        let names: Vec<String> = (0..inputs).map(|index| format!("A{}", index)).collect();
        let mut text = format!(".subckt nand{} {} VGND VPWR Y\n", inputs, names.join(" "));
        for (index, name) in names.iter().enumerate() {
            text += &format!("XP{} Y {} VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u\n", index, name);
            let below = if index + 1 == inputs { "VGND".to_string() } else { format!("n{}", index) };
            let above = if index == 0 { "Y".to_string() } else { format!("n{}", index - 1) };
            text += &format!("XN{} {} {} {} VGND sky130_fd_pr__nfet_01v8 w=1u l=0.15u\n", index, above, name, below);
        }
        text += ".ends\n";
        let netlist = crate::spice::read_text(&text, std::path::Path::new("nand.spice")).unwrap();
        Circuit::build(&netlist.flatten(&format!("nand{}", inputs)).unwrap()).map_err(|failure| failure.message).unwrap()
    }

    #[test]
    fn gate_variables_at_and_past_the_limit() {
        println!("a NAND of {} inputs is judged", GATE_VARIABLES);
        let circuit = nand(GATE_VARIABLES);
        let structure = Structure::analyse(&circuit).unwrap();
        assert_eq!(structure.stages.len(), 1);
        assert!(!structure.stages[0].floats);

        println!("a NAND of {} inputs stops with a message", GATE_VARIABLES + 1);
        let error = Structure::analyse(&nand(GATE_VARIABLES + 1)).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("the drivers of Y have 13 gate variables"));
    }

    #[test]
    fn tarjan_finds_sets_in_any_edge_order() {
        println!("strongly connected sets in both edge orders");
        let mut edges = vec![
            GraphEdge { from: 0, to: 1, inverting: true },
            GraphEdge { from: 1, to: 0, inverting: true },
            GraphEdge { from: 1, to: 2, inverting: true },
            GraphEdge { from: 3, to: 3, inverting: false },
            GraphEdge { from: 2, to: 4, inverting: true },
        ];
        assert_eq!(strongly_connected(5, &edges), vec![vec![0, 1], vec![3]]);
        edges.reverse();
        assert_eq!(strongly_connected(5, &edges), vec![vec![0, 1], vec![3]]);
    }
}
