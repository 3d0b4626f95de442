// Input vectors and loop states

use super::evaluate::Evaluator;
use crate::circuit::{Circuit, Level, Structure};

/// Nets of one storage loop; `true` marks a net that carries the state bit itself.
pub type LoopNets = Vec<(usize, bool)>;

/// A settled input vector and loop state.
#[derive(Clone, Debug)]
pub struct Config {
    pub vector: Vec<u8>,
    pub state: Vec<u8>,
    pub values: Vec<Level>,
}

pub struct Machine<'a> {
    pub circuit: &'a Circuit,
    pub evaluator: Evaluator<'a>,
    pub power: usize,
    pub ground: usize,
    /// input port nets in port order
    pub inputs: Vec<usize>,
    pub outputs: Vec<usize>,
    pub loops: Vec<LoopNets>,
    /// net of each loop that its state bit is read from
    pub anchors: Vec<usize>,
}

impl<'a> Machine<'a> {
    pub fn new(circuit: &'a Circuit, structure: &Structure, loops: Vec<LoopNets>) -> Machine<'a> {
        let anchors = loops.iter().map(|nets| nets[0].0).collect();
        Machine {
            circuit,
            evaluator: Evaluator::new(circuit, structure),
            power: structure.ports.power,
            ground: structure.ports.ground,
            inputs: structure.ports.inputs.clone(),
            outputs: structure.ports.outputs.clone(),
            loops,
            anchors,
        }
    }

    pub fn input_name(&self, input: usize) -> &str {
        self.circuit.net_name(self.inputs[input])
    }

    pub fn blank(&self) -> Vec<Level> {
        let mut values = vec![Level::Unknown; self.circuit.nets.len()];
        values[self.power] = Level::High;
        values[self.ground] = Level::Low;
        values
    }

    pub fn describe(&self, values: &[Level], state: Option<&[Option<u8>]>) -> String {
        let mut text: Vec<String> = self
            .inputs
            .iter()
            .map(|&net| format!("{}={}", self.circuit.net_name(net), values[net].symbol()))
            .collect();
        if let Some(state) = state {
            let bits: Vec<String> =
                state.iter().map(|bit| bit.map(|bit| bit.to_string()).unwrap_or("X".into())).collect();
            text.push(format!("loop state {}", bits.join(" ")));
        }
        text.join(" ")
    }

    /// Settle from an input vector and a loop state; loops given as None start at X.
    pub fn start(&self, vector: &[u8], state: &[Option<u8>]) -> Result<Vec<Level>, String> {
        let mut values = self.blank();
        for (position, &net) in self.inputs.iter().enumerate() {
            values[net] = Level::from_bit(vector[position]);
        }
        for (nets, bit) in self.loops.iter().zip(state) {
            if let Some(bit) = bit {
                for &(net, polarity) in nets {
                    values[net] = Level::from_bit(if polarity { *bit } else { 1 - bit });
                }
            }
        }
        let context = self.describe(&values, Some(state));
        self.evaluator.settle(&mut values, &context)?;
        Ok(values)
    }

    /// Settle from partly known inputs and no loop state.
    pub fn derive(&self, held: &[(usize, u8)]) -> Result<Vec<Level>, String> {
        let mut values = self.blank();
        for &(input, bit) in held {
            values[self.inputs[input]] = Level::from_bit(bit);
        }
        let context = format!("{}, no loop state", self.describe(&values, None));
        self.evaluator.settle(&mut values, &context)?;
        Ok(values)
    }

    /// Move one input from settled values and settle again.
    pub fn apply(&self, values: &[Level], input: usize, bit: u8) -> Result<Vec<Level>, String> {
        let mut next = values.to_vec();
        next[self.inputs[input]] = Level::from_bit(bit);
        let context = format!("{} after {} moved to {}", self.describe(values, None), self.input_name(input), bit);
        self.evaluator.settle(&mut next, &context)?;
        Ok(next)
    }

    /// State bit of each loop, read from its anchor net. The other nets of a loop can disagree
    /// with it while an asynchronous pin forces the loop from the anchor's side.
    pub fn bits(&self, values: &[Level]) -> Vec<Option<u8>> {
        self.loops
            .iter()
            .zip(&self.anchors)
            .map(|(nets, &anchor)| {
                let polarity = nets.iter().find(|&&(net, _)| net == anchor).map(|&(_, polarity)| polarity)?;
                let bit = values[anchor].bit()?;
                Some(if polarity { bit } else { 1 - bit })
            })
            .collect()
    }

    pub fn vector(&self, values: &[Level]) -> Vec<u8> {
        self.inputs.iter().map(|&net| values[net].bit().unwrap_or(0)).collect()
    }

    pub fn vectors(&self) -> Vec<Vec<u8>> {
        bit_vectors(self.inputs.len())
    }

    pub fn states(&self) -> Vec<Vec<u8>> {
        bit_vectors(self.loops.len())
    }

    /// Every input vector and loop state that the evaluation leaves as it was.
    pub fn stable(&self) -> Result<Vec<Config>, String> {
        let mut configs = Vec::new();
        for vector in self.vectors() {
            for state in self.states() {
                let start: Vec<Option<u8>> = state.iter().map(|&bit| Some(bit)).collect();
                let values = self.start(&vector, &start)?;
                if self.bits(&values) == start {
                    configs.push(Config { vector: vector.clone(), state, values });
                }
            }
        }
        Ok(configs)
    }
}

/// All vectors of `count` bits; bit 0 of the counter is the first element.
pub fn bit_vectors(count: usize) -> Vec<Vec<u8>> {
    (0u32..(1 << count)).map(|code| (0..count).map(|position| ((code >> position) & 1) as u8).collect()).collect()
}
