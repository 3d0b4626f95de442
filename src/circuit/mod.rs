// Transistor graph

mod stages;

pub use stages::{Drive, GraphEdge, Literal, StageInfo, StageKind, Structure, strongly_connected};

use crate::Failure;
use crate::spice::{self, DeviceKind, Flat, Location};
use std::collections::HashMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Polarity {
    N,
    P,
}

/// Switch-level value of a net.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Level {
    Low,
    High,
    Unknown,
}

impl Level {
    pub fn from_bit(bit: u8) -> Level {
        if bit == 0 { Level::Low } else { Level::High }
    }

    pub fn bit(self) -> Option<u8> {
        match self {
            Level::Low => Some(0),
            Level::High => Some(1),
            Level::Unknown => None,
        }
    }

    pub fn symbol(self) -> char {
        match self {
            Level::Low => '0',
            Level::High => '1',
            Level::Unknown => 'X',
        }
    }
}

/// Whether a device conducts for a gate level.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Conduction {
    On,
    Off,
    Maybe,
}

#[derive(Clone, Debug)]
pub struct Transistor {
    pub name: String,
    pub polarity: Polarity,
    pub drain: usize,
    pub gate: usize,
    pub source: usize,
    pub bulk: usize,
    pub width: Option<f64>,
    pub length: Option<f64>,
    pub location: Location,
}

impl Transistor {
    pub fn channel(&self) -> [usize; 2] {
        [self.drain, self.source]
    }

    pub fn other(&self, net: usize) -> usize {
        if self.drain == net { self.source } else { self.drain }
    }

    pub fn conduction(&self, gate: Level) -> Conduction {
        match (self.polarity, gate) {
            (_, Level::Unknown) => Conduction::Maybe,
            (Polarity::N, Level::High) | (Polarity::P, Level::Low) => Conduction::On,
            _ => Conduction::Off,
        }
    }
}

#[derive(Clone, Debug)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub nets: Vec<String>,
    pub transistors: Vec<Transistor>,
    /// devices that the graph leaves out (diodes, capacitors)
    pub ignored: Vec<String>,
    index: HashMap<String, usize>,
}

/// What each net touches.
#[derive(Clone, Copy, Debug, Default)]
pub struct Touches {
    pub n_channel: usize,
    pub p_channel: usize,
    pub gate: usize,
    pub n_bulk: usize,
    pub p_bulk: usize,
}

impl Touches {
    pub fn channel(&self) -> usize {
        self.n_channel + self.p_channel
    }

    pub fn bulk(&self) -> usize {
        self.n_bulk + self.p_bulk
    }
}

/// Supply, body and signal ports found from the graph.
#[derive(Clone, Debug)]
pub struct PortMap {
    pub power: usize,
    pub ground: usize,
    pub nwell: Option<usize>,
    pub pwell: Option<usize>,
    /// input and output ports in port order
    pub inputs: Vec<usize>,
    pub outputs: Vec<usize>,
}

impl PortMap {
    pub fn is_rail(&self, net: usize) -> bool {
        net == self.power || net == self.ground
    }
}

impl Circuit {
    /// Transistor graph of a flattened subcircuit. A model that the kit device table does not
    /// hold stops with exit status 2.
    pub fn build(flat: &Flat) -> Result<Circuit, Failure> {
        let mut circuit = Circuit {
            name: flat.name.clone(),
            ports: flat.ports.clone(),
            nets: Vec::new(),
            transistors: Vec::new(),
            ignored: Vec::new(),
            index: HashMap::new(),
        };
        for port in &flat.ports {
            circuit.intern(port);
        }

        for device in &flat.devices {
            let Some(kind) = spice::classify(&device.model) else {
                let kit = match spice::kit_of(&device.model) {
                    Some(kit) => format!("kit {}", kit),
                    None => "a kit that cannot be told from its name".to_string(),
                };
                return Err(Failure::with_status(
                    2,
                    format!(
                        "{}: device {} uses model {} of {}, which is not in the {} device table",
                        device.location,
                        device.name,
                        device.model,
                        kit,
                        spice::TABLE_KIT
                    ),
                ));
            };
            let polarity = match kind {
                DeviceKind::NChannel => Polarity::N,
                DeviceKind::PChannel => Polarity::P,
                DeviceKind::Resistor => {
                    return Err(Failure::new(format!(
                        "{}: resistor {} is not handled by switch-level discovery",
                        device.location, device.name
                    )));
                }
                DeviceKind::Diode | DeviceKind::Capacitor => {
                    circuit.ignored.push(device.name.clone());
                    continue;
                }
            };
            if device.nodes.len() != 4 {
                return Err(Failure::new(format!(
                    "{}: transistor {} has {} nodes instead of drain, gate, source and bulk",
                    device.location,
                    device.name,
                    device.nodes.len()
                )));
            }
            let nodes: Vec<usize> = device.nodes.iter().map(|node| circuit.intern(node)).collect();
            circuit.transistors.push(Transistor {
                name: device.name.clone(),
                polarity,
                drain: nodes[0],
                gate: nodes[1],
                source: nodes[2],
                bulk: nodes[3],
                width: device.parameter("w"),
                length: device.parameter("l"),
                location: device.location.clone(),
            });
        }

        if circuit.transistors.is_empty() {
            return Err(Failure::new(format!("{}: subcircuit {} holds no transistors", flat.location, flat.name)));
        }
        Ok(circuit)
    }

    fn intern(&mut self, name: &str) -> usize {
        if let Some(&index) = self.index.get(name) {
            return index;
        }
        self.nets.push(name.to_string());
        self.index.insert(name.to_string(), self.nets.len() - 1);
        self.nets.len() - 1
    }

    pub fn net(&self, name: &str) -> Option<usize> {
        self.index.get(name).copied()
    }

    pub fn net_name(&self, net: usize) -> &str {
        &self.nets[net]
    }

    pub fn is_port(&self, net: usize) -> bool {
        net < self.ports.len()
    }

    pub fn touches(&self) -> Vec<Touches> {
        let mut touches = vec![Touches::default(); self.nets.len()];
        for transistor in &self.transistors {
            for net in transistor.channel() {
                match transistor.polarity {
                    Polarity::N => touches[net].n_channel += 1,
                    Polarity::P => touches[net].p_channel += 1,
                }
            }
            touches[transistor.gate].gate += 1;
            match transistor.polarity {
                Polarity::N => touches[transistor.bulk].n_bulk += 1,
                Polarity::P => touches[transistor.bulk].p_bulk += 1,
            }
        }
        touches
    }

    /// Rails, body pins, inputs and outputs. A rail touches channel terminals of one polarity
    /// only and no gate; an output touches both polarities, so it is never taken for a rail.
    pub fn port_map(&self) -> Result<PortMap, String> {
        let touches = self.touches();
        let mut power = Vec::new();
        let mut ground = Vec::new();
        let mut nwell = Vec::new();
        let mut pwell = Vec::new();
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();

        for port in 0..self.ports.len() {
            let touch = touches[port];
            let name = &self.ports[port];
            if touch.gate == 0 && touch.p_channel > 0 && touch.n_channel == 0 {
                power.push(port);
            } else if touch.gate == 0 && touch.n_channel > 0 && touch.p_channel == 0 {
                ground.push(port);
            } else if touch.channel() == 0 && touch.gate == 0 && touch.bulk() > 0 {
                match (touch.n_bulk > 0, touch.p_bulk > 0) {
                    (false, true) => nwell.push(port),
                    (true, false) => pwell.push(port),
                    _ => return Err(format!("{}: body pin {} is the bulk of both n and p devices", self.name, name)),
                }
            } else if touch.channel() == 0 && touch.gate > 0 {
                inputs.push(port);
            } else if touch.channel() > 0 {
                outputs.push(port);
            } else {
                return Err(format!("{}: port {} connects to no device", self.name, name));
            }
        }

        let names = |list: &[usize]| list.iter().map(|&net| self.ports[net].clone()).collect::<Vec<_>>().join(", ");
        let single = |list: &[usize], what: &str| -> Result<usize, String> {
            match list {
                [one] => Ok(*one),
                [] => Err(format!("{}: no port is the {} rail", self.name, what)),
                _ => Err(format!("{}: ports {} all look like the {} rail", self.name, names(list), what)),
            }
        };
        let power = single(&power, "power")?;
        let ground = single(&ground, "ground")?;
        let body = |list: &[usize], what: &str| -> Result<Option<usize>, String> {
            match list {
                [] => Ok(None),
                [one] => Ok(Some(*one)),
                _ => Err(format!("{}: ports {} are all {} body pins", self.name, names(list), what)),
            }
        };
        let nwell = body(&nwell, "nwell")?;
        let pwell = body(&pwell, "pwell")?;
        if outputs.is_empty() {
            return Err(format!("{}: no port is driven by a channel, so the cell has no output", self.name));
        }
        Ok(PortMap { power, ground, nwell, pwell, inputs, outputs })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub fn kit_circuit(cell: &str) -> Circuit {
        let path = crate::kit::kit_netlist().expect("PDK_ROOT must be set");
        let netlist = spice::read(&path).expect("the kit netlist must read");
        let flat = netlist.flatten(&crate::kit::full_name(cell)).expect("the cell must be in the kit netlist");
        Circuit::build(&flat).map_err(|failure| failure.message).unwrap()
    }

    #[test]
    fn dfrtp_rails_come_from_the_graph() {
        println!("finding the ports of dfrtp_1");
        let circuit = kit_circuit("dfrtp_1");
        let map = circuit.port_map().unwrap();
        let name = |net: usize| circuit.net_name(net).to_string();
        println!("  power {} ground {}", name(map.power), name(map.ground));
        assert_eq!(name(map.power), "VPWR");
        assert_eq!(name(map.ground), "VGND");
        assert_eq!(map.nwell.map(name).as_deref(), Some("VPB"));
        assert_eq!(map.pwell.map(name).as_deref(), Some("VNB"));
        let inputs: Vec<String> = map.inputs.iter().map(|&net| name(net)).collect();
        let outputs: Vec<String> = map.outputs.iter().map(|&net| name(net)).collect();
        println!("  inputs {:?} outputs {:?}", inputs, outputs);
        assert_eq!(inputs, ["CLK", "D", "RESET_B"]);
        assert_eq!(outputs, ["Q"]);
    }

    #[test]
    fn one_sided_output_is_not_a_rail() {
        println!("Q written as the source of a pull-up must still be an output");
        // write the p device as X19 of dfrtp_1 is written, with Q last
        let text = "\
.subckt inv A VGND VPWR Y
X0 VPWR A Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
.ends
";
        let netlist = spice::read_text(text, std::path::Path::new("inv.spice")).unwrap();
        let circuit = Circuit::build(&netlist.flatten("inv").unwrap()).map_err(|failure| failure.message).unwrap();
        let map = circuit.port_map().unwrap();
        assert_eq!(circuit.net_name(map.power), "VPWR");
        assert_eq!(circuit.net_name(map.ground), "VGND");
        assert_eq!(map.outputs, [circuit.net("Y").unwrap()]);
        assert_eq!(map.nwell, None);
    }

    #[test]
    fn two_power_candidates_fail() {
        println!("two ports that touch only p-channel terminals are both named");
        let text = "\
.subckt odd A VGND VPWR VALT Y
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
X1 Y A VALT VPWR sky130_fd_pr__pfet_01v8_hvt w=1u l=0.15u
X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
.ends
";
        let netlist = spice::read_text(text, std::path::Path::new("odd.spice")).unwrap();
        let circuit = Circuit::build(&netlist.flatten("odd").unwrap()).map_err(|failure| failure.message).unwrap();
        let error = circuit.port_map().unwrap_err();
        println!("  {}", error);
        assert!(error.contains("ports VPWR, VALT all look like the power rail"));
    }

    #[test]
    fn unknown_model_stops_with_status_two() {
        println!("a model outside the device table names its kit");
        let text = ".subckt inv A VGND VPWR Y\nX0 Y A VPWR VPWR nokit_fd_pr__pfet_01v8_hvt w=1u l=0.15u\n.ends\n";
        let netlist = spice::read_text(text, std::path::Path::new("inv.spice")).unwrap();
        let failure = Circuit::build(&netlist.flatten("inv").unwrap()).unwrap_err();
        println!("  {}", failure.message);
        assert_eq!(failure.status, 2);
        assert!(failure.message.contains("nokit_fd_pr__pfet_01v8_hvt"));
        assert!(failure.message.contains("kit nokit"));
    }
}
