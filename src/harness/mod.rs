// Harness decks

pub mod components;

use crate::cell::{extracted_net, Cell, Direction};
use crate::kit::{Corner, Models};
use components::Component;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const TEMPLATE: &str = include_str!("../../decks/harness.sp");
const PLAIN: &str = include_str!("../../decks/walk.sp");

/// Start of every measured input edge. The storage nets are released at 20 ps
/// and settle before it.
pub const EDGE_START: f64 = 0.3e-9;

/// Series resistance of an input's source, small enough to leave the pin at the
/// source's voltage. The capacitance check raises it to see the pin's RC delay.
pub const DRIVE_OHMS: f64 = 1e-3;

/// What a source in the deck feeds.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum SourceKind {
    /// the power rail, components included
    Power,
    Ground,
    Nwell,
    Pwell,
    /// one component's share of the power rail
    Component,
    /// an output's load capacitor
    Load,
    /// an input's driver
    Input,
}

/// A source whose current a delay job integrates.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Source {
    /// current vector, e.g. "i(vcomp_a_27_47)"
    pub vector: String,
    pub kind: SourceKind,
    /// rail, component or output it feeds
    pub label: String,
}

impl Source {
    /// True for the sources whose energy is the supply energy: the power rail and the n-well.
    pub fn is_supply(&self) -> bool {
        matches!(self.kind, SourceKind::Power | SourceKind::Nwell)
    }
}

/// One harness deck: a cell with a PWL source on every input, a switched load
/// on every output and a forcing switch on every storage net. Each component
/// that draws from the power rail is fed through its own zero-volt source.
#[derive(Clone, Debug)]
pub struct Harness {
    pub cell: String,
    pub vdd: f64,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// kit names of the storage nets, in the order of their switches
    pub storage_nets: Vec<String>,
    /// components with their own supply; empty for a plain instance of the cell
    pub components: Vec<Component>,
    ports: Vec<String>,
    rails: Vec<(String, f64, SourceKind)>,
    /// the cell's subcircuit with its components on their own ports
    rewired: Option<String>,
    /// no forcing switches: the walk alone sets the storage
    plain: bool,
    /// the models the deck loads: the corner's model set, or the whole section for the models check
    pub models: Models,
}

impl Harness {
    pub fn new(cell: &Cell, corner: &Corner, netlist: &Path) -> Result<Harness, String> {
        let ports = subcircuit_ports(netlist, &cell.name)?;
        let nodes = subcircuit_nodes(netlist, &cell.name)?;

        // Check every port has a part
        let mut rails = vec![(cell.rails.power.clone(), corner.vdd, SourceKind::Power), (cell.rails.ground.clone(), 0.0, SourceKind::Ground)];
        if let Some(nwell) = &cell.rails.nwell {
            rails.push((nwell.clone(), corner.vdd, SourceKind::Nwell));
        }
        if let Some(pwell) = &cell.rails.pwell {
            rails.push((pwell.clone(), 0.0, SourceKind::Pwell));
        }
        for port in &ports {
            let known = rails.iter().any(|(name, _, _)| name == port) || cell.pin(port).is_some();
            if !known {
                return Err(format!("{}: port {} of {} is neither a rail nor a pin", netlist.display(), port, cell.name));
            }
        }

        // Refuse a storage net that the netlist lacks: ngspice would make a floating node of it
        let mut storage_nets: Vec<String> = Vec::new();
        for storage in &cell.loops {
            for net in &storage.nets {
                if !nodes.contains(&extracted_net(&net.net)) {
                    return Err(format!("{}: storage net {} of {} is not a node of the netlist", netlist.display(), net.net, cell.name));
                }
                if !storage_nets.contains(&net.net) {
                    storage_nets.push(net.net.clone());
                }
            }
        }
        Ok(Harness {
            cell: cell.name.clone(),
            vdd: corner.vdd,
            inputs: cell.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.clone()).collect(),
            outputs: cell.pins.iter().filter(|pin| pin.direction == Direction::Output).map(|pin| pin.name.clone()).collect(),
            storage_nets,
            components: Vec::new(),
            ports,
            rails,
            rewired: None,
            plain: false,
            models: Models::Set,
        })
    }

    /// The harness with each supply component on its own source, found on the
    /// netlist that the deck includes.
    pub fn rewired(cell: &Cell, corner: &Corner, netlist: &Path) -> Result<Harness, String> {
        let mut harness = Harness::new(cell, corner, netlist)?;
        harness.components = components::find(cell, netlist)?;
        harness.rewired = Some(components::rewired(netlist, cell, &harness.components)?);
        Ok(harness)
    }

    /// The same cell as a plain instance of its subcircuit, with no component sources.
    pub fn instance(&self) -> Harness {
        Harness { components: Vec::new(), rewired: None, ..self.clone() }
    }

    /// A plain instance with no forcing switches, for runs that walk in from an
    /// operating point of the cell's own choosing.
    pub fn plain(&self) -> Harness {
        Harness { storage_nets: Vec::new(), plain: true, ..self.instance() }
    }

    /// Every source whose current a job integrates: rails and body pins, components, loads, inputs.
    pub fn sources(&self) -> Vec<Source> {
        let mut sources: Vec<Source> = self
            .rails
            .iter()
            .map(|(name, _, kind)| Source { vector: format!("i(vrail_{})", name.to_lowercase()), kind: *kind, label: name.clone() })
            .collect();
        for component in &self.components {
            sources.push(Source { vector: format!("i({})", component.source), kind: SourceKind::Component, label: component.label() });
        }
        for pin in &self.outputs {
            sources.push(Source { vector: format!("i(vload_{})", pin.to_lowercase()), kind: SourceKind::Load, label: pin.clone() });
        }
        for pin in &self.inputs {
            sources.push(Source { vector: format!("i(v{})", pin.to_lowercase()), kind: SourceKind::Input, label: pin.clone() });
        }
        sources
    }

    pub fn is_plain(&self) -> bool {
        self.plain
    }

    pub fn deck(&self, corner: &Corner, netlist: &Path) -> Result<String, String> {
        let models = crate::kit::model_line(corner, self.models)?;
        if self.models == Models::Set {
            crate::spice::models::check_netlist(corner.name, netlist, &self.cell)?;
        }
        let rails: Vec<String> = self
            .rails
            .iter()
            .map(|(name, level, _)| format!("Vrail_{} {} 0 {}", name, name, level))
            .collect();
        let power = &self.rails[0].0;
        let nodes: Vec<String> = self.components.iter().map(components::node).collect();
        let supplies: Vec<String> = self
            .components
            .iter()
            .zip(&nodes)
            .map(|(component, node)| format!("{} {} {} 0", component.source, node, power))
            .collect();
        let (netlist_text, instance) = match &self.rewired {
            Some(text) => (text.clone(), format!("Xdut {} {} {}_rewired", self.ports.join(" "), nodes.join(" "), self.cell)),
            None => (format!(".include \"{}\"", absolute(netlist).display()), format!("Xdut {} {}", self.ports.join(" "), self.cell)),
        };
        let inputs: Vec<String> = self
            .inputs
            .iter()
            .map(|pin| format!("V{pin} drive_{pin} 0 PWL(0 0 1 0)\nRdrive_{pin} drive_{pin} {pin} {DRIVE_OHMS:e}"))
            .collect();
        let loads: Vec<String> = self
            .outputs
            .iter()
            .map(|pin| format!("Vload_{pin} {pin} load_{pin} 0\nCload_{pin} load_{pin} 0 1f"))
            .collect();
        let init: Vec<String> = self
            .storage_nets
            .iter()
            .enumerate()
            .map(|(index, net)| {
                format!(
                    "Sinit{index} xdut.{} init{index} uxar_release 0 uxar_init\nVinit{index} init{index} 0 0",
                    extracted_net(net)
                )
            })
            .collect();
        let template = if self.plain { PLAIN } else { TEMPLATE };
        Ok(template
            .replace("{cell}", &self.cell)
            .replace("{corner}", corner.name)
            .replace("{models}", &models)
            .replace("{netlist}", &netlist_text)
            .replace("{temp}", &format!("{}", corner.temp))
            .replace("{rails}", &rails.join("\n"))
            .replace("{components}", &supplies.join("\n"))
            .replace("{inputs}", &inputs.join("\n"))
            .replace("{instance}", &instance)
            .replace("{loads}", &loads.join("\n"))
            .replace("{init}", &init.join("\n")))
    }

    pub fn write(&self, corner: &Corner, netlist: &Path, path: &Path) -> Result<(), String> {
        let text = self.deck(corner, netlist)?;
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent).map_err(|error| format!("cannot make {}: {}", parent.display(), error))?;
        }
        std::fs::write(path, text).map_err(|error| format!("cannot write {}: {}", path.display(), error))
    }

    /// The alter commands that set every source, load and storage net of one job.
    /// Every job sets all of them, because an alter stays in force for the next job.
    pub fn commands(&self, stimulus: &Stimulus) -> Result<Vec<String>, String> {
        let mut commands = Vec::new();
        for pin in &self.inputs {
            let points = stimulus
                .waveforms
                .get(pin)
                .ok_or_else(|| format!("{}: the job sets no waveform on input {}", self.cell, pin))?;
            if points.is_empty() || points[0].0 != 0.0 || points.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
                return Err(format!("{}: the waveform of {} must start at 0 and rise in time", self.cell, pin));
            }
            let values: Vec<String> = points.iter().map(|(time, volts)| format!("{:e} {:e}", time, volts)).collect();
            commands.push(format!("alter @v{}[pwl] = [ {} ]", pin.to_lowercase(), values.join(" ")));
            let ohms = stimulus.drive.get(pin).copied().unwrap_or(DRIVE_OHMS);
            commands.push(format!("alter rdrive_{} = {:e}", pin.to_lowercase(), ohms));
        }
        for pin in &self.outputs {
            let load = stimulus.loads.get(pin).copied().unwrap_or(0.0);
            // A zero capacitor is legal, but keep one attofarad so the node stays a node
            commands.push(format!("alter cload_{} = {:e}", pin.to_lowercase(), load.max(1e-18)));
        }
        for (index, net) in self.storage_nets.iter().enumerate() {
            let level = stimulus
                .storage
                .get(net)
                .ok_or_else(|| format!("{}: the job sets no level on storage net {}", self.cell, net))?;
            commands.push(format!("alter vinit{} = {}", index, *level as f64 * self.vdd));
        }
        Ok(commands)
    }
}

/// Waveforms, loads and storage levels of one job.
#[derive(Clone, Debug, Default)]
pub struct Stimulus {
    /// PWL points (seconds, volts) of every input
    pub waveforms: BTreeMap<String, Vec<(f64, f64)>>,
    /// series resistance from each input's source to its pin, where it is not DRIVE_OHMS
    pub drive: BTreeMap<String, f64>,
    /// farads on each output
    pub loads: BTreeMap<String, f64>,
    /// level of each storage net before the edge, kit names
    pub storage: BTreeMap<String, u8>,
}

impl Stimulus {
    pub fn hold(&mut self, pin: &str, level: u8, vdd: f64) {
        self.waveforms.insert(pin.to_string(), vec![(0.0, level as f64 * vdd)]);
    }

    /// A full-swing linear ramp from `start`, `length` long, then held.
    pub fn ramp(&mut self, pin: &str, from: u8, start: f64, length: f64, vdd: f64) {
        let (low, high) = (from as f64 * vdd, (1 - from) as f64 * vdd);
        self.waveforms
            .insert(pin.to_string(), vec![(0.0, low), (start, low), (start + length, high)]);
    }

    /// A ramp away from `from` and, at `back`, the same ramp back.
    pub fn round_trip(&mut self, pin: &str, from: u8, start: f64, back: f64, length: f64, vdd: f64) {
        let (low, high) = (from as f64 * vdd, (1 - from) as f64 * vdd);
        self.waveforms.insert(
            pin.to_string(),
            vec![(0.0, low), (start, low), (start + length, high), (back, high), (back + length, low)],
        );
    }
}

/// Port order of a subcircuit's `.subckt` line, continuation lines included.
pub fn subcircuit_ports(netlist: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|error| format!("cannot read {}: {}", netlist.display(), error))?;
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut ports: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
            while let Some(next) = lines.peek() {
                let Some(rest) = next.trim_start().strip_prefix('+') else { break };
                ports.extend(rest.split_whitespace().map(|word| word.to_string()));
                lines.next();
            }
            ports.retain(|port| !port.contains('='));
            return Ok(ports);
        }
    }
    Err(format!("{} holds no subcircuit {}", netlist.display(), cell))
}

/// Nodes named in the element lines of a subcircuit, continuation lines included.
pub fn subcircuit_nodes(netlist: &Path, cell: &str) -> Result<std::collections::HashSet<String>, String> {
    let text = std::fs::read_to_string(netlist).map_err(|error| format!("cannot read {}: {}", netlist.display(), error))?;
    let mut nodes = std::collections::HashSet::new();
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if first.eq_ignore_ascii_case(".subckt") {
            inside = words.get(1) == Some(&cell);
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            inside = false;
            continue;
        }
        if !inside || first.starts_with('*') || first.starts_with('.') {
            continue;
        }
        let skip = usize::from(!first.starts_with('+'));
        nodes.extend(words.iter().skip(skip).map(|word| word.trim_start_matches('+')).filter(|word| !word.is_empty() && !word.contains('=')).map(str::to_string));
    }
    if nodes.is_empty() {
        return Err(format!("{} holds no elements of {}", netlist.display(), cell));
    }
    Ok(nodes)
}

/// A path made absolute from the working folder, as a deck includes it.
pub fn absolute(path: &Path) -> PathBuf {
    if path.is_absolute() {
        path.to_path_buf()
    } else {
        std::env::current_dir().map(|here| here.join(path)).unwrap_or_else(|_| path.to_path_buf())
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cell::{Group, LoopNet, Pin, Rails, Role, StorageLoop};

    pub(crate) fn latch() -> Cell {
        let pin = |name: &str, direction, role| Pin { name: name.into(), direction, role, clock: false, function: None };
        Cell {
            name: "sky130_fd_sc_hd__dlxtp_1".into(),
            kit: "sky130_fd_sc_hd".into(),
            ports: vec![],
            rails: Rails { power: "VPWR".into(), ground: "VGND".into(), nwell: Some("VPB".into()), pwell: Some("VNB".into()) },
            pins: vec![
                pin("D", Direction::Input, Role::Data),
                pin("GATE", Direction::Input, Role::Clock),
                pin("Q", Direction::Output, Role::Output),
            ],
            stages: vec![],
            loops: vec![StorageLoop {
                clock: "GATE".into(),
                holds_at: 0,
                nets: vec![
                    LoopNet { net: "a_560_47#".into(), polarity: false },
                    LoopNet { net: "a_713_21#".into(), polarity: true },
                ],
            }],
            group: Group::default(),
            arcs: vec![],
            findings: vec![],
            states: vec![],
            edges: Vec::new(),
        }
    }

    pub(crate) fn netlist(text: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("uxar-harness-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{}.spice", text.len()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn ports_come_from_the_subcircuit_line_with_continuations() {
        println!("harness: port order of a continued .subckt line");
        let path = netlist("* test\n.subckt other A Y\n.ends\n.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND\n+ VNB VPB VPWR Q\n.ends\n");
        let ports = subcircuit_ports(&path, "sky130_fd_sc_hd__dlxtp_1").unwrap();
        assert_eq!(ports, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        assert!(subcircuit_ports(&path, "sky130_fd_sc_hd__dfrtp_1").is_err());
        assert!(subcircuit_ports(Path::new("tests/cases/no_such_netlist.spice"), "x").is_err());
    }

    #[test]
    fn a_port_that_is_neither_rail_nor_pin_fails() {
        println!("harness: an unknown port stops the deck");
        let path = netlist(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q SLEEP\nX1 a_560_47 a_713_21 VGND VNB nfet w=1\n.ends\n");
        let error = Harness::new(&latch(), &crate::kit::CORNERS[0], &path).unwrap_err();
        assert!(error.contains("SLEEP"), "{}", error);
    }

    #[test]
    fn a_storage_net_missing_from_the_netlist_fails() {
        println!("harness: a storage net that the netlist lacks stops the deck");
        let path = netlist(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\nX1 a_560_48 a_713_21\n+ VGND VNB nfet w=1\n.ends\n");
        let error = Harness::new(&latch(), &crate::kit::CORNERS[0], &path).unwrap_err();
        assert!(error.contains("a_560_47#"), "{}", error);
        let nodes = subcircuit_nodes(&path, "sky130_fd_sc_hd__dlxtp_1").unwrap();
        assert!(nodes.contains("VNB") && nodes.contains("a_713_21") && !nodes.contains("w=1"));
    }

    #[test]
    fn commands_set_every_source_and_fail_on_a_missing_one() {
        println!("harness: every input, load and storage net is set in each job");
        let path = netlist(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\nX1 a_560_47 a_713_21 VGND VNB nfet w=1\n.ends\n");
        let harness = Harness::new(&latch(), &crate::kit::CORNERS[0], &path).unwrap();
        let mut stimulus = Stimulus::default();
        stimulus.hold("GATE", 1, 1.8);
        stimulus.ramp("D", 0, EDGE_START, 100e-12, 1.8);
        stimulus.loads.insert("Q".into(), 5e-15);
        stimulus.storage.insert("a_560_47#".into(), 1);
        assert!(harness.commands(&stimulus).unwrap_err().contains("a_713_21#"));
        stimulus.storage.insert("a_713_21#".into(), 0);
        let commands = harness.commands(&stimulus).unwrap();
        assert_eq!(commands.len(), 7);
        assert!(commands[0].starts_with("alter @vd[pwl] = [ 0e0 0e0 3e-10 0e0 4e-10 1.8e0 ]"), "{}", commands[0]);
        assert_eq!(commands[1], "alter rdrive_d = 1e-3");
        assert_eq!(commands[5], "alter vinit0 = 1.8");
        stimulus.waveforms.remove("GATE");
        assert!(harness.commands(&stimulus).unwrap_err().contains("GATE"));
    }
}
