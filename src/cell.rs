// Discovered cell description
//
// Written by `uxar discover` to build/cells/CELL.json and read by every later stage.
// Net names are those of the kit netlist (with their '#'); the extracted netlist
// drops the '#', so harness code maps them with `extracted_net`.

use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn start_level(self) -> u8 {
        match self {
            Edge::Rise => 0,
            Edge::Fall => 1,
        }
    }

    pub fn end_level(self) -> u8 {
        1 - self.start_level()
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    Clock,
    Clear,
    Preset,
    Data,
    ScanEnable,
    ScanData,
    DataEnable,
    ClockGateEnable,
    ClockGateTest,
    Output,
    Unused,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Eq)]
pub struct Rails {
    pub power: String,
    pub ground: String,
    pub nwell: Option<String>,
    pub pwell: Option<String>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub role: Role,
    /// Set for a pin that Liberty marks `clock : true`.
    pub clock: bool,
    /// Output function over pin names and the state variables, e.g. "IQ".
    #[serde(default)]
    pub function: Option<String>,
}

/// One channel-connected component after transmission gates and pass devices are cut.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Stage {
    pub output: String,
    pub inputs: Vec<String>,
    pub devices: Vec<String>,
    /// "inverter", "gate", "clocked_inverter", "transmission_gate", "pass"
    pub kind: String,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct LoopNet {
    pub net: String,
    /// true when the net carries the state bit itself, false when it carries its complement
    pub polarity: bool,
}

/// A storage loop that closes while `clock` is at `holds_at`.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct StorageLoop {
    pub clock: String,
    pub holds_at: u8,
    pub nets: Vec<LoopNet>,
}

/// The Liberty ff, latch or clock_gating_integrated_cell description.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct Group {
    /// "ff", "latch" or "clock_gating_integrated_cell"
    pub kind: String,
    pub state: String,
    pub state_n: String,
    #[serde(default)]
    pub clocked_on: Option<String>,
    #[serde(default)]
    pub next_state: Option<String>,
    #[serde(default)]
    pub enable: Option<String>,
    #[serde(default)]
    pub data_in: Option<String>,
    #[serde(default)]
    pub clear: Option<String>,
    #[serde(default)]
    pub preset: Option<String>,
    /// clock gating kind, e.g. "latch_posedge"
    #[serde(default)]
    pub clock_gating: Option<String>,
}

impl Group {
    /// The group's functions by their Liberty names, set or not.
    pub fn functions(&self) -> [(&'static str, &Option<String>); 6] {
        [
            ("clocked_on", &self.clocked_on),
            ("next_state", &self.next_state),
            ("enable", &self.enable),
            ("data_in", &self.data_in),
            ("clear", &self.clear),
            ("preset", &self.preset),
        ]
    }
}

/// One side state of an arc: input levels before the related edge and the
/// state of every net that the switch-level evaluation sets.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Case {
    pub related_edge: Edge,
    pub output_edge: Edge,
    /// level of every input pin before the related edge (the related pin at its start level)
    pub inputs: BTreeMap<String, u8>,
    /// level of each storage loop net before the edge, kit names
    pub loop_nets: BTreeMap<String, u8>,
    /// input moves that take the cell into this state before its measured edge
    #[serde(default)]
    pub walk: Option<Walk>,
    /// index in `Cell::states` of the steady state that the related edge settles into
    #[serde(default)]
    pub after: Option<usize>,
}

/// One steady state of the inputs and storage loops, as the switch-level model
/// settles it. Its leakage is the operating point of this state.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct State {
    pub inputs: BTreeMap<String, u8>,
    /// level of each storage loop net, kit names
    pub loop_nets: BTreeMap<String, u8>,
    pub outputs: BTreeMap<String, u8>,
}

impl State {
    /// The state as pin levels, inputs then outputs, e.g. "CLK=1 D=0 Q=0".
    pub fn describe(&self) -> String {
        self.inputs.iter().chain(&self.outputs).map(|(pin, level)| format!("{}={}", pin, level)).collect::<Vec<_>>().join(" ")
    }
}

/// Input moves from a start where the storage is unknown, through the
/// opposite output, into a side state, found on the switch-level model.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Walk {
    /// level of every input at time 0
    pub start: BTreeMap<String, u8>,
    /// level of each storage loop net at time 0: the model's level where the start
    /// vector sets the loop, else the opposite of the case's level
    pub loop_nets: BTreeMap<String, u8>,
    pub steps: Vec<Step>,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Step {
    pub pin: String,
    pub level: u8,
    /// an output changes, or is unknown before or after the move
    pub moves_output: bool,
}

/// One edge of one input pin, from every steady state that holds the pin at
/// the edge's start level, as the switch-level model moves it.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct PinEdge {
    pub pin: String,
    pub edge: Edge,
    pub states: Vec<EdgeState>,
}

/// One state before a pin edge: where the edge leaves the cell, and whether an output moves.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct EdgeState {
    /// index in `Cell::states` of the state before the edge, and of the state it settles into
    pub before: usize,
    pub after: usize,
    /// an output moves, so the edge's energy in this state belongs to an output arc
    pub switches: bool,
    /// stage outputs other than the ports that the edge moves, kit names, with their edge
    #[serde(default)]
    pub moves: BTreeMap<String, Edge>,
    /// input moves into the state before the edge
    #[serde(default)]
    pub walk: Option<Walk>,
}

impl PinEdge {
    /// The pin and edge as the results and reports name them, e.g. "CLK rise".
    pub fn name(&self) -> String {
        format!("{} {}", self.pin, self.edge.name())
    }

    /// The states in which the edge leaves every output still.
    pub fn quiet(&self) -> impl Iterator<Item = &EdgeState> {
        self.states.iter().filter(|state| !state.switches)
    }
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Arc {
    pub related_pin: String,
    pub pin: String,
    /// Liberty timing_type: "rising_edge", "falling_edge", "clear", "preset", "combinational", ...
    pub timing_type: String,
    pub timing_sense: String,
    #[serde(default)]
    pub when: Option<String>,
    pub cases: Vec<Case>,
    /// set by confirmation: None before it ran, Some(true) when every output edge confirmed
    #[serde(default)]
    pub confirmed: Option<bool>,
    #[serde(default)]
    pub confirm_note: Option<String>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Finding {
    /// "group", "function", "pin", "arc", "timing_type", "timing_sense", "when", "tie", ...
    pub topic: String,
    pub item: String,
    pub ours: String,
    pub shipped: String,
    pub agrees: bool,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub kit: String,
    /// subcircuit port order of the kit netlist
    pub ports: Vec<String>,
    pub rails: Rails,
    pub pins: Vec<Pin>,
    pub stages: Vec<Stage>,
    pub loops: Vec<StorageLoop>,
    pub group: Group,
    pub arcs: Vec<Arc>,
    #[serde(default)]
    pub findings: Vec<Finding>,
    /// every steady state of the inputs and loops
    #[serde(default)]
    pub states: Vec<State>,
    /// both edges of every input pin from every state, as the switch-level model moves them
    #[serde(default)]
    pub edges: Vec<PinEdge>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Input)
    }

    /// The clock_gate_*_pin attribute that a pin of a clock gate carries, from its role.
    pub fn clock_gate_attribute(&self, pin: &Pin) -> Option<&'static str> {
        if self.group.kind != "clock_gating_integrated_cell" {
            return None;
        }
        match (pin.direction, pin.role) {
            (Direction::Input, Role::Clock) => Some("clock_gate_clock_pin"),
            (Direction::Input, Role::ClockGateEnable) => Some("clock_gate_enable_pin"),
            (Direction::Input, Role::ClockGateTest) => Some("clock_gate_test_pin"),
            (Direction::Output, _) => Some("clock_gate_out_pin"),
            _ => None,
        }
    }

    pub fn outputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Output)
    }

    /// The edges of one input pin, as discovery lists them.
    pub fn pin_edge(&self, pin: &str, edge: Edge) -> Option<&PinEdge> {
        self.edges.iter().find(|each| each.pin == pin && each.edge == edge)
    }

    /// The opposite edge of the same pin from the state that `entry` settles
    /// into, where it returns the cell to the state before `entry`.
    pub fn return_edge(&self, pin_edge: &PinEdge, entry: &EdgeState) -> Option<&EdgeState> {
        self.pin_edge(&pin_edge.pin, pin_edge.edge.opposite())?.states.iter().find(|back| back.before == entry.after && back.after == entry.before)
    }

    /// True when the outputs carry the stored state, as a flip-flop's or a
    /// latch's Q does. A clock gate's GCLK follows the clock, so it does not.
    pub fn outputs_store(&self) -> bool {
        self.group.kind != "clock_gating_integrated_cell"
    }

    pub fn load(path: &std::path::Path) -> Result<Cell, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
        serde_json::from_str(&text).map_err(|error| format!("{}: {}", path.display(), error))
    }
}

/// Net name in the Magic extraction, which drops the kit's '#'.
pub fn extracted_net(kit_net: &str) -> String {
    kit_net.replace('#', "")
}
