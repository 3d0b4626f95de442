// Supply components

use crate::cell::{Cell, Direction, Role, extracted_net};
use crate::circuit::{Circuit, StageInfo, Structure};
use crate::spice;
use serde::{Deserialize, Serialize};
use std::collections::{HashMap, HashSet};
use std::path::Path;

const CLOCK_GATE: &str = "clock_gating_integrated_cell";

/// A stage that draws from the power rail, fed in the deck through its own zero-volt source.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Component {
    /// net that the stage drives, extracted name
    pub net: String,
    /// e.g. "clock buffer"; None when no rule names the stage
    pub role: Option<String>,
    /// devices whose drain or source is the power rail
    pub devices: Vec<String>,
    /// deck source name, lower case and unique in the cell
    pub source: String,
}

impl Component {
    pub fn label(&self) -> String {
        match &self.role {
            Some(role) => format!("{} {}", role, self.net),
            None => self.net.clone(),
        }
    }
}

/// Deck node on the power side of a component's source.
pub fn node(component: &Component) -> String {
    component.source.strip_prefix('v').unwrap_or(&component.source).to_string()
}

/// Stages of the extracted netlist that draw from the power rail, in netlist order.
pub fn find(cell: &Cell, netlist: &Path) -> Result<Vec<Component>, String> {
    let parsed = spice::read(netlist).map_err(|error| error.to_string())?;
    let flat = parsed.flatten(&cell.name).map_err(|error| format!("{}: {}", netlist.display(), error))?;
    let circuit = Circuit::build(&flat).map_err(|failure| failure.message)?;
    let structure = Structure::analyse(&circuit)?;

    // check the rail against the graph
    let rail = extracted_net(&cell.rails.power);
    let power = circuit
        .net(&rail)
        .ok_or_else(|| format!("{}: {} has no net {}, the power rail of the cell", netlist.display(), cell.name, rail))?;
    if power != structure.ports.power {
        return Err(format!(
            "{}: the power rail of {} is {}, but the netlist's graph makes {} the rail",
            netlist.display(),
            cell.name,
            rail,
            circuit.net_name(structure.ports.power)
        ));
    }

    // collect the rail devices of every stage
    let mut drawing: Vec<(usize, Vec<usize>)> = Vec::new();
    let mut owners: Vec<Vec<usize>> = vec![Vec::new(); circuit.transistors.len()];
    for (index, stage) in structure.stages.iter().enumerate() {
        if stage.kind.is_switch() {
            continue;
        }
        let devices: Vec<usize> = stage
            .devices
            .iter()
            .copied()
            .filter(|&device| circuit.transistors[device].channel().contains(&power))
            .collect();
        if devices.is_empty() {
            continue;
        }
        for &device in &devices {
            owners[device].push(index);
        }
        drawing.push((index, devices));
    }

    // check that every rail device has exactly one stage
    for (device, transistor) in circuit.transistors.iter().enumerate() {
        if !transistor.channel().contains(&power) {
            continue;
        }
        let nets: Vec<&str> = owners[device].iter().map(|&index| circuit.net_name(structure.stages[index].output)).collect();
        match nets.len() {
            1 => {}
            0 => {
                return Err(format!(
                    "{}: device {} touches {} but is in no stage that draws from it",
                    cell.name, transistor.name, rail
                ));
            }
            _ => {
                return Err(format!(
                    "{}: device {} on {} is in the stages of {}",
                    cell.name,
                    transistor.name,
                    rail,
                    nets.join(", ")
                ));
            }
        }
    }

    // name the components
    let roles = roles(cell, &circuit, &structure);
    let nets: Vec<String> =
        drawing.iter().map(|&(index, _)| circuit.net_name(structure.stages[index].output).to_string()).collect();
    let sources = sources(&nets);
    let components = drawing
        .into_iter()
        .zip(nets)
        .zip(sources)
        .map(|(((index, devices), net), source)| Component {
            net,
            role: roles[index].clone(),
            devices: devices.iter().map(|&device| circuit.transistors[device].name.clone()).collect(),
            source,
        })
        .collect();
    Ok(components)
}

/// Source names "vcomp_NET" in lower case, with "_2", "_3" and so on where two would clash.
pub fn sources(nets: &[String]) -> Vec<String> {
    let mut used: HashSet<String> = HashSet::new();
    let mut names = Vec::new();
    for net in nets {
        let base = format!("vcomp_{}", net.to_lowercase());
        let mut name = base.clone();
        let mut count = 2;
        while used.contains(&name) {
            name = format!("{}_{}", base, count);
            count += 1;
        }
        used.insert(name.clone());
        names.push(name);
    }
    names
}

// Role of every stage, by the first rule that names it.
fn roles(cell: &Cell, circuit: &Circuit, structure: &Structure) -> Vec<Option<String>> {
    let stages = &structure.stages;
    let name = |net: usize| circuit.net_name(net).to_string();
    let pins = |roles: &[Role]| -> HashSet<String> {
        cell.pins.iter().filter(|pin| roles.contains(&pin.role)).map(|pin| extracted_net(&pin.name)).collect()
    };
    let outputs: HashSet<String> =
        cell.pins.iter().filter(|pin| pin.direction == Direction::Output).map(|pin| extracted_net(&pin.name)).collect();
    let clocks = pins(&[Role::Clock]);
    let scan = pins(&[Role::ScanEnable, Role::ScanData]);
    let clock_gate = cell.group.kind == CLOCK_GATE;
    let enable = if clock_gate {
        pins(&[Role::DataEnable, Role::ClockGateEnable, Role::ClockGateTest])
    } else {
        pins(&[Role::DataEnable])
    };

    // name the storage nets by their loop
    let mut storage: HashMap<String, &str> = HashMap::new();
    for (index, each) in cell.loops.iter().enumerate() {
        let role = match (cell.group.kind.as_str(), index) {
            ("ff", 0) => "master",
            ("ff", 1) => "slave",
            ("latch", _) => "latch",
            (CLOCK_GATE, _) => "gate latch",
            _ => "storage",
        };
        for net in &each.nets {
            storage.entry(extracted_net(&net.net)).or_insert(role);
        }
    }

    // grow the clock buffers from the clock pins
    let plain = |stage: &StageInfo| {
        let output = name(stage.output);
        !stage.kind.is_switch() && !outputs.contains(&output) && !storage.contains_key(&output)
    };
    let mut buffers: HashSet<String> = HashSet::new();
    loop {
        let mut grown = false;
        for stage in stages.iter().filter(|stage| plain(stage)) {
            let output = name(stage.output);
            if buffers.contains(&output) {
                continue;
            }
            let fed = stage.inputs.iter().all(|&input| {
                let input = name(input);
                clocks.contains(&input) || buffers.contains(&input)
            });
            if fed {
                buffers.insert(output);
                grown = true;
            }
        }
        if !grown {
            break;
        }
    }

    // find the stages that a pin set selects through
    let selects = |set: &HashSet<String>| -> Vec<bool> {
        let decoded: HashSet<usize> = stages
            .iter()
            .filter(|stage| !stage.kind.is_switch() && stage.inputs.iter().all(|&input| set.contains(&name(input))))
            .map(|stage| stage.output)
            .collect();
        stages
            .iter()
            .map(|stage| stage.inputs.iter().any(|&input| set.contains(&name(input)) || decoded.contains(&input)))
            .collect()
    };
    let scan_selects = selects(&scan);
    let enable_selects = selects(&enable);

    stages
        .iter()
        .enumerate()
        .map(|(index, stage)| {
            if stage.kind.is_switch() {
                return None;
            }
            let output = name(stage.output);
            let inputs: Vec<String> = stage.inputs.iter().map(|&input| name(input)).collect();
            let role = if outputs.contains(&output) {
                "output driver"
            } else if let Some(role) = storage.get(&output) {
                role
            } else if buffers.contains(&output) {
                "clock buffer"
            } else if scan_selects[index] {
                "scan select"
            } else if enable_selects[index] {
                "enable select"
            } else if clock_gate
                && inputs.iter().any(|input| storage.contains_key(input))
                && inputs.iter().any(|input| clocks.contains(input) || buffers.contains(input))
            {
                "output gate"
            } else {
                return None;
            };
            Some(role.to_string())
        })
        .collect()
}

/// The cell's subcircuit as CELL_rewired, with one added port per component after the
/// cell's own. Every drain or source of a component device that is the power rail moves
/// to that component's node, and every other line is copied as it stands.
pub fn rewired(netlist: &Path, cell: &Cell, components: &[Component]) -> Result<String, String> {
    let text =
        std::fs::read_to_string(netlist).map_err(|error| format!("cannot read {}: {}", netlist.display(), error))?;
    let rail = extracted_net(&cell.rails.power);
    let at = |line: usize| format!("{}:{}", netlist.display(), line + 1);

    // map each device to the node of its component
    let mut moves: HashMap<String, String> = HashMap::new();
    for component in components {
        for device in &component.devices {
            if let Some(earlier) = moves.insert(device.to_lowercase(), node(component)) {
                return Err(format!("{}: device {} is in both {} and {}", cell.name, device, earlier, node(component)));
            }
        }
    }

    // find the subcircuit
    let lines: Vec<&str> = text.lines().collect();
    let words = |line: &str| line.split_whitespace().map(str::to_string).collect::<Vec<String>>();
    let start = lines
        .iter()
        .position(|line| {
            let words = words(line);
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1].eq_ignore_ascii_case(&cell.name)
        })
        .ok_or_else(|| format!("{} holds no subcircuit {}", netlist.display(), cell.name))?;
    let end = (start + 1..lines.len())
        .find(|&index| words(lines[index]).first().is_some_and(|word| word.eq_ignore_ascii_case(".ends")))
        .ok_or_else(|| format!("{}: .subckt {} has no .ends", at(start), cell.name))?;

    // rewrite the header with the component ports
    let mut header = words(lines[start]).split_off(2);
    let mut body = start + 1;
    while body < end {
        let Some(rest) = lines[body].trim_start().strip_prefix('+') else { break };
        header.extend(words(rest));
        body += 1;
    }
    let (parameters, ports): (Vec<String>, Vec<String>) = header.into_iter().partition(|word| word.contains('='));
    let nodes: Vec<String> = components.iter().map(node).collect();
    if let Some(clash) = nodes.iter().find(|node| ports.contains(node)) {
        return Err(format!("{}: component node {} is already a port of {}", at(start), clash, cell.name));
    }
    let mut out = format!(".subckt {}_rewired", cell.name);
    for word in ports.iter().chain(&nodes).chain(&parameters) {
        out.push(' ');
        out.push_str(word);
    }
    out.push('\n');

    // copy the body, moving the rail terminals of component devices
    let mut found: HashSet<String> = HashSet::new();
    let mut index = body;
    while index < end {
        let trimmed = lines[index].trim_start();
        let mut last = index + 1;
        while last < end && lines[last].trim_start().starts_with('+') {
            last += 1;
        }
        let group = &lines[index..last];
        let comment = trimmed.is_empty() || trimmed.starts_with('*');
        if comment && group.len() > 1 {
            return Err(format!("{}: continuation line follows a comment or blank line, which is not handled", at(index + 1)));
        }
        let device = trimmed.starts_with(['X', 'x', 'M', 'm']);
        if device {
            let name = trimmed.split_whitespace().next().unwrap_or_default().to_lowercase();
            let moved = move_rail(group, &rail, moves.get(&name).map(String::as_str))
                .map_err(|message| format!("{}: {}", at(index), message))?;
            for line in moved {
                out.push_str(&line);
                out.push('\n');
            }
            found.insert(name);
        } else {
            for line in group {
                out.push_str(line);
                out.push('\n');
            }
        }
        index = last;
    }

    // close under the new name where the .ends names the cell
    let closing = words(lines[end]);
    if closing.len() == 2 && closing[1].eq_ignore_ascii_case(&cell.name) {
        out.push_str(&format!(".ends {}_rewired\n", cell.name));
    } else {
        out.push_str(lines[end]);
        out.push('\n');
    }

    // check that no component device is missing
    for component in components {
        if let Some(device) = component.devices.iter().find(|device| !found.contains(&device.to_lowercase())) {
            return Err(format!(
                "{}: device {} of component {} is not in subcircuit {}",
                netlist.display(),
                device,
                component.label(),
                cell.name
            ));
        }
    }
    Ok(out)
}

// Rewrite one device over its physical lines, keeping their spacing. A device that is in no
// component must not have the rail on its channel, because its current would go uncounted.
fn move_rail(group: &[&str], rail: &str, node: Option<&str>) -> Result<Vec<String>, String> {
    let mut fields: Vec<(usize, usize, usize)> = Vec::new();
    for (line, text) in group.iter().enumerate() {
        let mut position = text.len() - text.trim_start().len();
        if line > 0 {
            position += 1;
        }
        let bytes = text.as_bytes();
        while position < bytes.len() {
            if bytes[position].is_ascii_whitespace() {
                position += 1;
                continue;
            }
            let begin = position;
            while position < bytes.len() && !bytes[position].is_ascii_whitespace() {
                position += 1;
            }
            fields.push((line, begin, position));
        }
    }
    let field = |index: usize| -> &str {
        let (line, begin, end) = fields[index];
        &group[line][begin..end]
    };

    // check for name, drain, gate, source and bulk
    let name = field(0).to_string();
    let terminals = (0..fields.len()).take_while(|&index| !field(index).contains('=')).count();
    if terminals < 5 {
        return Err(format!(
            "device {} has {} fields before its parameters, fewer than the 5 of name, drain, gate, source and bulk",
            name, terminals
        ));
    }

    let on_rail: Vec<usize> = [1, 3].into_iter().filter(|&index| field(index) == rail).collect();
    let Some(node) = node else {
        if on_rail.is_empty() {
            return Ok(group.iter().map(|line| line.to_string()).collect());
        }
        return Err(format!("device {} has its channel on {} but is in no component", name, rail));
    };

    // replace from the right so that earlier offsets stay valid
    let mut lines: Vec<String> = group.iter().map(|line| line.to_string()).collect();
    for &index in on_rail.iter().rev() {
        let (line, begin, end) = fields[index];
        lines[line].replace_range(begin..end, node);
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Group, Pin, Rails};
    use std::path::PathBuf;

    const NAME: &str = "sky130_fd_sc_hd__test_1";

    // The inverter's pull-up is written with its source on the rail and the NAND's second
    // pull-up runs over a continuation line, so both layouts are rewritten.
    const NETLIST: &str = "\
* test cells
.subckt sky130_fd_sc_hd__other_1 A VGND VPWR Y
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt sky130_fd_sc_hd__test_1 A B VGND
+ VPWR Y
X0 a_27_47 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 a_27_47 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y a_27_47 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VPWR B
+  Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y a_27_47 a_110_47 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 a_110_47 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 Y VPWR 1.2e-17
Cw1 A a_27_47 3.1e-17
.ends sky130_fd_sc_hd__test_1
";

    const REWIRED: &str = "\
.subckt sky130_fd_sc_hd__test_1_rewired A B VGND VPWR Y comp_a_27_47 comp_y
X0 a_27_47 A comp_a_27_47 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 a_27_47 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y a_27_47 comp_y VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 comp_y B
+  Y VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y a_27_47 a_110_47 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 a_110_47 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 Y VPWR 1.2e-17
Cw1 A a_27_47 3.1e-17
.ends sky130_fd_sc_hd__test_1_rewired
";

    // Start from the harness latch, so that new cell fields keep their defaults
    fn cell() -> Cell {
        let pin = |name: &str, direction, role| Pin { name: name.into(), direction, role, clock: false, function: None };
        let mut cell = crate::harness::tests::latch();
        cell.name = NAME.into();
        cell.rails = Rails { power: "VPWR".into(), ground: "VGND".into(), nwell: None, pwell: None };
        cell.pins = vec![
            pin("A", Direction::Input, Role::Clock),
            pin("B", Direction::Input, Role::Data),
            pin("Y", Direction::Output, Role::Output),
        ];
        cell.loops = vec![];
        cell.group = Group { kind: "latch".into(), ..Group::default() };
        cell
    }

    fn netlist(name: &str, text: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("uxar-components-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{}.spice", name));
        std::fs::write(&path, text).unwrap();
        path
    }

    fn component(net: &str, role: Option<&str>, devices: &[&str]) -> Component {
        Component {
            net: net.into(),
            role: role.map(str::to_string),
            devices: devices.iter().map(|device| device.to_string()).collect(),
            source: format!("vcomp_{}", net.to_lowercase()),
        }
    }

    #[test]
    fn inverter_and_nand_become_two_components() {
        println!("components: an inverter and a NAND each get a source, and the pull-ups move to their ports");
        let path = netlist("pair", NETLIST);
        let found = find(&cell(), &path).unwrap();
        for each in &found {
            println!("  {} {} {:?}", each.label(), each.source, each.devices);
        }
        assert_eq!(
            found,
            [component("a_27_47", Some("clock buffer"), &["X0"]), component("Y", Some("output driver"), &["X2", "X3"])]
        );
        assert_eq!(found[0].label(), "clock buffer a_27_47");
        assert_eq!(found.iter().map(node).collect::<Vec<_>>(), ["comp_a_27_47", "comp_y"]);

        let text = rewired(&path, &cell(), &found).unwrap();
        print!("{}", text);
        assert_eq!(text, REWIRED);
    }

    #[test]
    fn only_channel_terminals_move() {
        println!("components: a rail on the gate or bulk stays, a rail on the drain or source moves");
        let path = netlist(
            "terminals",
            ".subckt sky130_fd_sc_hd__test_1 A VGND VPWR Y\n\
             X7 VPWR VPWR VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
             Cw3 VPWR VGND 2e-17\n\
             .ends\n",
        );
        let text = rewired(&path, &cell(), &[component("odd", None, &["X7"])]).unwrap();
        print!("{}", text);
        assert!(text.contains("\nX7 comp_odd VPWR comp_odd VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"));
        assert!(text.contains("\nCw3 VPWR VGND 2e-17\n.ends\n"));
    }

    #[test]
    fn two_stages_on_one_net_get_unique_sources() {
        println!("components: sources stay unique when nets repeat or differ only in case");
        let nets: Vec<String> = ["a_27_47", "a_27_47", "a_27_47_2", "Q", "q"].iter().map(|net| net.to_string()).collect();
        let names = sources(&nets);
        println!("  {:?}", names);
        assert_eq!(names, ["vcomp_a_27_47", "vcomp_a_27_47_2", "vcomp_a_27_47_2_2", "vcomp_q", "vcomp_q_2"]);
    }

    #[test]
    fn missing_netlist_fails() {
        println!("components: a missing netlist is named");
        let path = Path::new("build/netlists/no_such_cell.spice");
        let error = find(&cell(), path).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("no_such_cell.spice"), "{}", error);
        let error = rewired(path, &cell(), &[]).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("cannot read build/netlists/no_such_cell.spice"), "{}", error);
    }

    #[test]
    fn missing_subcircuit_fails() {
        println!("components: a netlist without the cell's subcircuit is refused");
        let path = netlist("other", ".subckt sky130_fd_sc_hd__other_1 A VGND VPWR Y\n.ends\n");
        let error = find(&cell(), &path).unwrap_err();
        println!("  {}", error);
        assert!(error.contains(NAME), "{}", error);
        let error = rewired(&path, &cell(), &[]).unwrap_err();
        println!("  {}", error);
        assert!(error.contains(&format!("holds no subcircuit {}", NAME)), "{}", error);
    }

    #[test]
    fn short_device_line_fails() {
        println!("components: a device line without its four terminals is refused");
        let path = netlist("short", &NETLIST.replace("X5 a_110_47 B VGND VGND", "X5 a_110_47 B"));
        let components = [component("a_27_47", None, &["X0"]), component("Y", None, &["X2", "X3"])];
        let error = rewired(&path, &cell(), &components).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("short.spice:14: device X5 has 4 fields"), "{}", error);
        let error = find(&cell(), &path).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("X5"), "{}", error);
    }

    #[test]
    fn stray_continuation_fails() {
        println!("components: a continuation after a comment is refused with its line");
        let path = netlist("stray", &NETLIST.replace("A B VGND\n", "A B VGND\n* ports\n"));
        let error = rewired(&path, &cell(), &[]).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("stray.spice:8: continuation line"), "{}", error);
    }

    #[test]
    fn rail_device_outside_the_components_fails() {
        println!("components: a pull-up left out of every component is named");
        let path = netlist("outside", NETLIST);
        let error = rewired(&path, &cell(), &[component("a_27_47", None, &["X0"])]).unwrap_err();
        println!("  {}", error);
        assert!(error.contains("device X2 has its channel on VPWR but is in no component"), "{}", error);
        let error = rewired(&path, &cell(), &[component("a_27_47", None, &["X0", "X9"]), component("Y", None, &["X2", "X3"])])
            .unwrap_err();
        println!("  {}", error);
        assert!(error.contains("device X9 of component a_27_47"), "{}", error);
    }
}
