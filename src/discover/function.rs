// Pin roles and the cell function

use super::logic::Table;
use super::loops::{FoundLoop, names};
use super::machine::{Config, Machine};
use crate::cell::{Finding, Group, Role};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    FlipFlop,
    Latch,
    ClockGate,
}

/// An input that forces the stored bit whatever the clock does.
#[derive(Clone, Copy, Debug)]
pub struct Asynchronous {
    pub input: usize,
    pub active: u8,
    pub forces: u8,
}

#[derive(Clone, Debug)]
pub struct Behaviour {
    pub kind: Kind,
    pub clock: usize,
    /// the loop that the outputs do not follow directly
    pub master: Option<usize>,
    /// clock level that the capturing (flip-flop) or closing (latch) edge goes to
    pub capture: u8,
    pub asynchronous: Vec<Asynchronous>,
    /// one role for each input
    pub roles: Vec<Role>,
    /// one function for each output
    pub functions: Vec<String>,
    pub group: Group,
    pub ties: Vec<Finding>,
    pub notes: Vec<String>,
    pub stable: Vec<Config>,
}

pub const STATE: &str = "IQ";

fn literal(name: &str, level: u8) -> String {
    if level == 1 { name.to_string() } else { format!("!{}", name) }
}

fn looks_like_test(name: &str) -> bool {
    let upper = name.to_uppercase();
    matches!(upper.as_str(), "SCE" | "SE" | "TE" | "TEST") || upper.starts_with("SCAN") || upper.starts_with("TEST")
}

/// Roles, function and group from the switch-level evaluation over every input vector and
/// loop state. `reference` is the output whose value names the state bit.
pub fn analyse(machine: &Machine, loops: &[FoundLoop], reference: usize) -> Result<Behaviour, String> {
    let cell = machine.circuit.name.clone();
    let count = machine.inputs.len();
    let input_names: Vec<String> = (0..count).map(|input| machine.input_name(input).to_string()).collect();
    let mut notes: Vec<String> = Vec::new();
    if loops.is_empty() {
        return Err(format!("{}: no storage loop was found, so the cell is not sequential", cell));
    }

    let stable = machine.stable()?;
    if stable.is_empty() {
        return Err(format!("{}: no input vector and loop state is stable", cell));
    }

    // find the loop that the outputs follow
    let output_loop = if loops.len() == 1 {
        0
    } else {
        let matching: Vec<usize> = (0..loops.len())
            .filter(|&index| {
                stable.iter().all(|config| match config.values[reference].bit() {
                    Some(bit) => bit == config.state[index],
                    None => true,
                })
            })
            .collect();
        match matching.as_slice() {
            [one] => *one,
            _ => {
                return Err(format!(
                    "{}: {} does not follow exactly one loop in every stable state",
                    cell,
                    machine.circuit.net_name(reference)
                ));
            }
        }
    };

    // require one clock for every loop
    let clock = loops[0].clock;
    if let Some(other) = loops.iter().find(|found| found.clock != clock) {
        return Err(format!(
            "{}: loops close on both {} and {}, which is not handled",
            cell, input_names[clock], input_names[other.clock]
        ));
    }

    // tabulate the stored bit that each input vector forces from every loop state
    let vectors = machine.vectors();
    let mut outcomes: Vec<Option<u8>> = Vec::new();
    for vector in &vectors {
        let mut forced: Option<u8> = None;
        let mut constant = true;
        for state in machine.states() {
            let start: Vec<Option<u8>> = state.iter().map(|&bit| Some(bit)).collect();
            let values = machine.start(vector, &start)?;
            match (machine.bits(&values)[output_loop], forced) {
                (None, _) => constant = false,
                (Some(bit), None) => forced = Some(bit),
                (Some(bit), Some(earlier)) if bit != earlier => constant = false,
                _ => {}
            }
        }
        outcomes.push(if constant { forced } else { None });
    }
    let forces = |input: usize, active: u8, excused: Option<(usize, u8)>| -> Option<u8> {
        let mut value: Option<u8> = None;
        for (vector, outcome) in vectors.iter().zip(&outcomes) {
            if vector[input] != active || excused.is_some_and(|(other, level)| vector[other] == level) {
                continue;
            }
            match (outcome, value) {
                (None, _) => return None,
                (Some(bit), None) => value = Some(*bit),
                (Some(bit), Some(earlier)) if *bit != earlier => return None,
                _ => {}
            }
        }
        value
    };

    // find inputs that force the stored bit whatever the others do. A set pin and a reset pin
    // asserted together leave one of them the loser, so each may be excused the vectors where
    // an opposite asynchronous pin is asserted.
    let mut asynchronous: Vec<Asynchronous> = Vec::new();
    let mut excused: Vec<(Asynchronous, (usize, u8))> = Vec::new();
    for input in (0..count).filter(|&input| input != clock) {
        for active in 0..2u8 {
            if let Some(forces) = forces(input, active, None) {
                asynchronous.push(Asynchronous { input, active, forces });
                continue;
            }
            for other in (0..count).filter(|&other| other != clock && other != input) {
                for level in 0..2u8 {
                    if let Some(value) = forces(input, active, Some((other, level))) {
                        excused.push((Asynchronous { input, active, forces: value }, (other, level)));
                    }
                }
            }
        }
    }
    let both_forced = |first: (usize, u8), second: (usize, u8)| {
        vectors.iter().zip(&outcomes).all(|(vector, outcome)| {
            vector[first.0] != first.1 || vector[second.0] != second.1 || outcome.is_some()
        })
    };
    let mut accepted: Vec<Asynchronous> = Vec::new();
    for (pin, (other, level)) in &excused {
        let direct = asynchronous.iter().any(|found| found.input == *other && found.active == *level && found.forces != pin.forces);
        let mutual = excused.iter().any(|(found, excuse)| {
            found.input == *other
                && found.active == *level
                && found.forces != pin.forces
                && *excuse == (pin.input, pin.active)
        });
        let opposite = (direct || mutual) && both_forced((pin.input, pin.active), (*other, *level));
        if opposite && !accepted.iter().any(|found| found.input == pin.input) {
            accepted.push(*pin);
        }
    }
    asynchronous.extend(accepted);
    asynchronous.sort_by_key(|pin| pin.input);
    let asserted = |vector: &[u8]| asynchronous.iter().any(|pin| vector[pin.input] == pin.active);

    // each loop holds in its phase whatever the data inputs do
    for (index, found) in loops.iter().enumerate() {
        for config in stable.iter().filter(|config| config.vector[clock] == found.holds_at && !asserted(&config.vector)) {
            for other in (0..count).filter(|&other| other != clock && !asynchronous.iter().any(|pin| pin.input == other)) {
                let after = machine.apply(&config.values, other, 1 - config.vector[other])?;
                if machine.bits(&after)[index] != Some(config.state[index]) {
                    let nets: Vec<usize> = found.nets.iter().map(|&(net, _)| net).collect();
                    return Err(format!(
                        "{}: the loop through {} does not hold at {}={} when {} moves ({})",
                        cell,
                        names(machine.circuit, &nets),
                        input_names[clock],
                        found.holds_at,
                        input_names[other],
                        machine.describe(&config.values, None)
                    ));
                }
            }
        }
    }

    // tell a flip-flop, a latch and a clock gate apart
    let kind = match loops.len() {
        2 if loops[0].holds_at != loops[1].holds_at => Kind::FlipFlop,
        1 => {
            let mut direct = false;
            for config in stable.iter().filter(|config| !asserted(&config.vector)) {
                let after = machine.apply(&config.values, clock, 1 - config.vector[clock])?;
                let held = machine.bits(&after)[0] == Some(config.state[0]);
                let moved = machine.outputs.iter().any(|&output| {
                    matches!((config.values[output].bit(), after[output].bit()), (Some(a), Some(b)) if a != b)
                });
                if held && moved {
                    direct = true;
                    break;
                }
            }
            if direct { Kind::ClockGate } else { Kind::Latch }
        }
        _ => {
            return Err(format!(
                "{}: {} loops on {} do not form a flip-flop, a latch or a clock gate",
                cell,
                loops.len(),
                input_names[clock]
            ));
        }
    };
    let master = if kind == Kind::FlipFlop { Some(1 - output_loop) } else { None };
    let capture = match master {
        Some(master) => loops[master].holds_at,
        None => loops[0].holds_at,
    };

    // tabulate the stored bit after the clock event
    let data: Vec<usize> =
        (0..count).filter(|&input| input != clock && !asynchronous.iter().any(|pin| pin.input == input)).collect();
    let mut variables: Vec<String> = data.iter().map(|&input| input_names[input].clone()).collect();
    variables.push(STATE.to_string());
    let mut next = Table::new(variables);
    let mut record = |vector: &[u8], before: u8, after: Option<u8>, context: String| -> Result<(), String> {
        let Some(after) = after else {
            return Err(format!("{}: the stored bit is X after the clock event ({})", cell, context));
        };
        let mut bits: Vec<u8> = data.iter().map(|&input| vector[input]).collect();
        bits.push(before);
        next.set(Table::row(&bits), after == 1)
            .map_err(|_| format!("{}: the stored bit is not a function of the data inputs ({})", cell, context))
    };
    match kind {
        Kind::FlipFlop => {
            for config in stable.iter().filter(|config| config.vector[clock] != capture && !asserted(&config.vector)) {
                let after = machine.apply(&config.values, clock, capture)?;
                let context = machine.describe(&config.values, None);
                record(&config.vector, config.state[output_loop], machine.bits(&after)[output_loop], context)?;
            }
        }
        Kind::Latch | Kind::ClockGate => {
            for vector in machine.vectors().iter().filter(|vector| vector[clock] != capture && !asserted(vector)) {
                for state in machine.states() {
                    let start: Vec<Option<u8>> = state.iter().map(|&bit| Some(bit)).collect();
                    let values = machine.start(vector, &start)?;
                    let context = machine.describe(&values, Some(&start));
                    record(vector, state[0], machine.bits(&values)[0], context)?;
                }
            }
        }
    }
    let support = next.smallest_support(None);
    let state_function = next.project(&support).unwrap().minimise().format(
        &support.iter().map(|&variable| next.variables[variable].clone()).collect::<Vec<_>>(),
    );

    // take roles from the selects of the state function
    let mut roles = vec![Role::Unused; count];
    roles[clock] = Role::Clock;
    for pin in &asynchronous {
        roles[pin.input] = if pin.forces == 0 { Role::Clear } else { Role::Preset };
    }
    let by_name = |name: &str| input_names.iter().position(|input| input == name);
    let mut ties: Vec<Finding> = Vec::new();
    let data_role = if kind == Kind::ClockGate { Role::ClockGateEnable } else { Role::Data };
    select_roles(&next, &input_names, &mut roles, &mut notes);
    let state_variable = next.variable(STATE).unwrap();
    for &variable in support.iter().filter(|&&variable| variable != state_variable) {
        let input = by_name(&next.variables[variable]).unwrap();
        if roles[input] == Role::Unused {
            roles[input] = data_role;
        }
    }

    // break ties between inputs that play the same part
    if kind == Kind::ClockGate {
        let enables: Vec<usize> = support
            .iter()
            .copied()
            .filter(|&variable| variable != state_variable)
            .filter(|&variable| roles[by_name(&next.variables[variable]).unwrap()] == Role::ClockGateEnable)
            .collect();
        for (position, &first) in enables.iter().enumerate() {
            for &second in &enables[position + 1..] {
                if !next.symmetric(first, second) {
                    continue;
                }
                let (a, b) = (&next.variables[first], &next.variables[second]);
                let item = format!("{}, {}", a, b);
                let shipped = "compared as clock_gate_test_pin".to_string();
                match (looks_like_test(a), looks_like_test(b)) {
                    (true, false) | (false, true) => {
                        let test = if looks_like_test(a) { a } else { b };
                        roles[by_name(test).unwrap()] = Role::ClockGateTest;
                        ties.push(Finding {
                            topic: "tie".into(),
                            item,
                            ours: format!("symmetric in the function; {} taken as the test pin by its name", test),
                            shipped,
                            agrees: true,
                        });
                    }
                    _ => ties.push(Finding {
                        topic: "tie".into(),
                        item,
                        ours: "symmetric in the function; the names do not tell the test pin".into(),
                        shipped,
                        agrees: false,
                    }),
                }
            }
        }
    }

    // find output functions over the stable states
    let mut output_variables: Vec<String> = input_names.clone();
    output_variables.push(STATE.to_string());
    let state_position = output_variables.len() - 1;
    let mut functions = Vec::new();
    for &output in &machine.outputs {
        let mut table = Table::new(output_variables.clone());
        for config in &stable {
            let Some(bit) = config.values[output].bit() else { continue };
            let mut bits = config.vector.clone();
            bits.push(config.state[output_loop]);
            table.set(Table::row(&bits), bit == 1).map_err(|_| {
                format!("{}: {} is not a function of the inputs and the stored bit", cell, machine.circuit.net_name(output))
            })?;
        }
        let keep = table.smallest_support(Some(state_position));
        let narrowed = table.project(&keep).unwrap();
        let text = narrowed.minimise().format(&narrowed.variables);
        functions.push(if text == "!IQ" { "IQ_N".to_string() } else { text });
    }

    // write the group
    let join = |forces: u8| -> Option<String> {
        let terms: Vec<String> = asynchronous
            .iter()
            .filter(|pin| pin.forces == forces)
            .map(|pin| literal(&input_names[pin.input], pin.active))
            .collect();
        if terms.is_empty() { None } else { Some(terms.join(" | ")) }
    };
    let clock_name = &input_names[clock];
    let mut group = Group {
        kind: String::new(),
        state: STATE.into(),
        state_n: format!("{}_N", STATE),
        clear: join(0),
        preset: join(1),
        ..Group::default()
    };
    match kind {
        Kind::FlipFlop => {
            group.kind = "ff".into();
            group.clocked_on = Some(literal(clock_name, capture));
            group.next_state = Some(state_function);
        }
        Kind::Latch => {
            group.kind = "latch".into();
            group.enable = Some(literal(clock_name, 1 - capture));
            group.data_in = Some(state_function);
        }
        Kind::ClockGate => {
            group.kind = "clock_gating_integrated_cell".into();
            group.enable = Some(literal(clock_name, 1 - capture));
            group.data_in = Some(state_function);
            let edge = if capture == 1 { "posedge" } else { "negedge" };
            let control = if roles.contains(&Role::ClockGateTest) { "_precontrol" } else { "" };
            group.clock_gating = Some(format!("latch_{}{}", edge, control));
        }
    }

    Ok(Behaviour {
        kind,
        clock,
        master,
        capture,
        asynchronous,
        roles,
        functions,
        group,
        ties,
        notes,
        stable,
    })
}

// Find the selects of a state function: a data enable picks between data and the stored bit, and
// a scan enable between two data paths. The path that a scan enable selects at 1 is scan data,
// and the other path is searched again for a data enable.
fn select_roles(table: &Table, names: &[String], roles: &mut [Role], notes: &mut Vec<String>) {
    let by_name = |name: &str| names.iter().position(|input| input == name);
    let holds = |table: &Table| table.variable(STATE).is_some_and(|state| table.is_literal(state, true));
    let stored = |table: &Table| table.variable(STATE).is_some_and(|state| table.depends_on(state));
    let inputs_of = |table: &Table| -> Vec<usize> {
        table
            .support()
            .into_iter()
            .filter(|&other| table.variables[other] != STATE)
            .map(|other| by_name(&table.variables[other]).unwrap())
            .collect()
    };

    for variable in table.support() {
        if table.variables[variable] == STATE {
            continue;
        }
        let input = by_name(&table.variables[variable]).unwrap();
        if roles[input] != Role::Unused {
            continue;
        }
        let low = table.cofactor(variable, false);
        let high = table.cofactor(variable, true);

        if (holds(&low) && !stored(&high)) || (holds(&high) && !stored(&low)) {
            roles[input] = Role::DataEnable;
            return;
        }

        let (zero, one) = (inputs_of(&low), inputs_of(&high));
        let disjoint = zero.iter().all(|other| !one.contains(other));
        let one_path_stores = !(stored(&low) && stored(&high));
        if !zero.is_empty() && !one.is_empty() && disjoint && one_path_stores {
            roles[input] = Role::ScanEnable;
            let (scan, rest) = if stored(&high) { (&low, &high) } else { (&high, &low) };
            for other in inputs_of(scan) {
                if roles[other] == Role::Unused {
                    roles[other] = Role::ScanData;
                }
            }
            notes.push(format!(
                "{} selects between two data paths; the path it selects at {} is taken as scan data",
                names[input],
                if std::ptr::eq(scan, &high) { 1 } else { 0 }
            ));
            select_roles(rest, names, roles, notes);
            return;
        }
    }
}
