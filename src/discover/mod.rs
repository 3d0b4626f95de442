// Cell discovery

mod arcs;
mod evaluate;
pub mod findings;
mod function;
mod logic;
mod loops;
mod machine;
mod report;
mod states;
pub mod walk;

pub use evaluate::Evaluator;
pub use machine::{LoopNets, Machine};

use crate::cell::{Cell, Direction, LoopNet, Pin, Rails, Role, Stage, StorageLoop};
use crate::circuit::{Circuit, Structure};
use crate::{Failure, Outcome, kit, spice};
use std::path::{Path, PathBuf};

/// A discovered cell with what the tables print beside it.
#[derive(Clone, Debug)]
pub struct Discovery {
    pub cell: Cell,
    pub notes: Vec<String>,
    /// sets of nets that close only through a select
    pub select_paths: Vec<String>,
}

pub fn command(cell: &str, netlist: Option<&Path>, out: &Path, confirm: bool) -> Outcome {
    let name = kit::full_name(cell);
    let path = match netlist {
        Some(path) => path.to_path_buf(),
        None => kit::kit_netlist()?,
    };

    let mut discovery = discover(&name, &path)?;
    report::print(&discovery);

    // compare with the shipped library, and keep the cell when that cannot run
    let ties = std::mem::take(&mut discovery.cell.findings);
    let compared = kit::corner("tt")
        .and_then(kit::shipped_liberty)
        .and_then(|shipped| findings::compare(&discovery.cell, &shipped));
    match compared {
        Ok(found) => discovery.cell.findings = found,
        Err(message) => println!("\nfindings: {}", message),
    }
    discovery.cell.findings.extend(ties);
    report::print_findings(&discovery.cell.findings);

    // confirm each delay arc on the extracted netlist
    if confirm {
        let corner = kit::corner("tt")?;
        let mut cells = vec![discovery.cell.clone()];
        let count = crate::characterise::confirmation_count(&discovery.cell);
        let mut stage = crate::pool::Stage::default();
        let workers = stage.workers()?.count();
        let mut runs = crate::pool::limits::Runs::of(crate::pool::job::Kind::Confirmation, count);
        runs.add(crate::pool::job::Kind::OperatingPoint, discovery.cell.states.len());
        let plan = crate::pool::limits::batch("confirm", runs, 2, workers, false);
        println!("\nconfirm: {}", plan.summary(workers));
        stage.hold(&plan);
        let grids = crate::characterise::grid::Grids::load(corner)?;
        let thresholds = grids.thresholds()?;
        let mut leakage = crate::characterise::Leakages::new();
        let (states, _) = crate::characterise::leakage(&cells, corner, thresholds, &mut stage)?.remove(0);
        let cell = &cells[0];
        leakage.insert(cell.name.clone(), crate::characterise::supply_currents(&states, cell));
        crate::characterise::confirm(&mut cells, corner, &grids, &leakage, &mut stage)?;
        discovery.cell = cells.remove(0);
    }

    let written = write(&discovery.cell, out)?;
    println!("\nwrote {}", written.display());
    Ok(())
}

/// Write OUT/CELL.json through a temporary file, so that a failed write leaves an earlier file whole.
pub fn write(cell: &Cell, out: &Path) -> Result<PathBuf, Failure> {
    std::fs::create_dir_all(out).map_err(|error| Failure::new(format!("cannot create {}: {}", out.display(), error)))?;
    let path = out.join(format!("{}.json", cell.name));
    let partial = out.join(format!(".{}.json.partial", cell.name));
    let text = serde_json::to_string_pretty(cell).map_err(|error| Failure::new(error.to_string()))?;
    std::fs::write(&partial, text + "\n")
        .map_err(|error| Failure::new(format!("cannot write {}: {}", partial.display(), error)))?;
    std::fs::rename(&partial, &path)
        .map_err(|error| Failure::new(format!("cannot write {}: {}", path.display(), error)))?;
    Ok(path)
}

/// Kit name of a cell: `sky130` for `sky130_fd_sc_hd__dfrtp_1`.
fn kit_name(cell: &str) -> String {
    let library = cell.split("__").next().unwrap_or(cell);
    library.split("_fd_").next().unwrap_or(library).to_string()
}

/// Read the netlist and find the cell's rails, stages, loops, function and arcs.
pub fn discover(name: &str, netlist: &Path) -> Result<Discovery, Failure> {
    let parsed = spice::read(netlist).map_err(|error| Failure::new(error.to_string()))?;
    let flat = parsed.flatten(name).map_err(|error| Failure::new(error.to_string()))?;
    let circuit = Circuit::build(&flat)?;
    let structure = Structure::analyse(&circuit)?;

    // find loops, then give them the polarity of the output
    let mut machine = Machine::new(&circuit, &structure, Vec::new());
    let search = loops::find(&circuit, &structure, &machine)?;
    let mut found = search.loops.clone();
    let reference = structure
        .ports
        .outputs
        .iter()
        .copied()
        .find(|&net| {
            let upper = circuit.net_name(net).to_uppercase();
            !upper.ends_with("_N") && !upper.ends_with("_B")
        })
        .unwrap_or(structure.ports.outputs[0]);
    machine.loops = found.iter().map(|each| each.nets.clone()).collect();
    machine.anchors = loops::anchors(&circuit, &structure, &found, reference);
    if !found.is_empty() {
        loops::orient(&mut machine, &mut found, reference)?;
    }

    let behaviour = function::analyse(&machine, &found, reference)?;
    let (mut arcs, mut arc_notes) = arcs::find(&machine, &behaviour)?;

    // list the steady states, and the one each case's edge settles into
    let states = states::list(&machine, &behaviour.stable);
    for arc in arcs.iter_mut() {
        for (index, case) in arc.cases.iter_mut().enumerate() {
            case.after = Some(states::after(&machine, &states, case, &arc.related_pin).map_err(|message| {
                Failure::new(format!("{} {}->{} case {}: {}", circuit.name, arc.related_pin, arc.pin, index, message))
            })?);
        }
    }

    // find the walks into every side state
    let clocks: Vec<bool> = behaviour.roles.iter().map(|role| *role == Role::Clock).collect();
    let order = walk::order(&clocks);
    for arc in arcs.iter_mut() {
        let delay = crate::characterise::bench::is_delay_arc(arc);
        for (index, case) in arc.cases.iter_mut().enumerate() {
            match walk::find(&machine, case, &order) {
                Ok(walk) => case.walk = Some(walk),
                Err(message) if delay => {
                    return Err(Failure::new(format!("{} {}->{} case {}: {}", circuit.name, arc.related_pin, arc.pin, index, message)));
                }
                Err(message) => arc_notes.push(format!("{}->{} {} case {} has no walk: {}", arc.related_pin, arc.pin, arc.timing_type, index, message)),
            }
        }
    }

    // list both edges of every input from every state, and walk into each state
    let watched: Vec<usize> = structure.stages.iter().filter(|stage| !stage.kind.is_switch()).map(|stage| stage.output).collect();
    let mut edges = states::edges(&machine, &behaviour.stable, &states, &watched).map_err(|message| Failure::new(format!("{}: {}", circuit.name, message)))?;
    let mut walks: Vec<Option<crate::cell::Walk>> = vec![None; states.len()];
    for entry in edges.iter_mut().flat_map(|edge| edge.states.iter_mut()) {
        if walks[entry.before].is_none() {
            let walk = walk::find(&machine, &states::as_case(&states[entry.before]), &order)
                .map_err(|message| Failure::new(format!("{} state {}: {}", circuit.name, states[entry.before].describe(), message)))?;
            walks[entry.before] = Some(walk);
        }
        entry.walk = walks[entry.before].clone();
    }

    // assemble the cell
    let net = |index: usize| circuit.net_name(index).to_string();
    let ports = &structure.ports;
    let rails = Rails {
        power: net(ports.power),
        ground: net(ports.ground),
        nwell: ports.nwell.map(net),
        pwell: ports.pwell.map(net),
    };
    let mut pins = Vec::new();
    for port in 0..circuit.ports.len() {
        if let Some(input) = ports.inputs.iter().position(|&net| net == port) {
            let role = behaviour.roles[input];
            pins.push(Pin { name: net(port), direction: Direction::Input, role, clock: role == Role::Clock, function: None });
        } else if let Some(output) = ports.outputs.iter().position(|&net| net == port) {
            pins.push(Pin {
                name: net(port),
                direction: Direction::Output,
                role: Role::Output,
                clock: false,
                function: Some(behaviour.functions[output].clone()),
            });
        }
    }

    let clock_net = ports.inputs[behaviour.clock];
    let stages = structure
        .stages
        .iter()
        .map(|stage| {
            let clocked = !stage.kind.is_switch() && structure.clock_port(&circuit, stage) == Some(clock_net);
            Stage {
                output: net(stage.output),
                inputs: stage.inputs.iter().map(|&input| net(input)).collect(),
                devices: stage.devices.iter().map(|&device| circuit.transistors[device].name.clone()).collect(),
                kind: if clocked { "clocked_inverter".into() } else { stage.kind.name().into() },
            }
        })
        .collect();

    // list the master first, then the loop that the outputs follow
    let mut order: Vec<usize> = (0..found.len()).collect();
    order.sort_by_key(|&index| (Some(index) != behaviour.master, index));
    let storage = order
        .iter()
        .map(|&index| StorageLoop {
            clock: net(ports.inputs[found[index].clock]),
            holds_at: found[index].holds_at,
            nets: found[index].nets.iter().map(|&(each, polarity)| LoopNet { net: net(each), polarity }).collect(),
        })
        .collect();

    let select_paths = search
        .select_paths
        .iter()
        .map(|path| {
            format!(
                "{} closes at {}={} and breaks at {}={}",
                loops::names(&circuit, &path.nets),
                machine.input_name(path.clock),
                path.level,
                machine.input_name(path.broken_by.0),
                path.broken_by.1
            )
        })
        .collect();

    let mut notes = behaviour.notes.clone();
    notes.extend(arc_notes);
    if !circuit.ignored.is_empty() {
        notes.push(format!("left out of the graph: {}", circuit.ignored.join(" ")));
    }

    let cell = Cell {
        name: circuit.name.clone(),
        kit: kit_name(&circuit.name),
        ports: circuit.ports.clone(),
        rails,
        pins,
        stages,
        loops: storage,
        group: behaviour.group.clone(),
        arcs,
        findings: behaviour.ties.clone(),
        states,
        edges,
    };
    Ok(Discovery { cell, notes, select_paths })
}
