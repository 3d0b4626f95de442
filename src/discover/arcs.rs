// Timing arcs and their side states

use super::function::{Behaviour, Kind};
use super::logic::Table;
use super::machine::Machine;
use crate::cell::{Arc, Case, Edge, Role};
use crate::circuit::Level;
use std::collections::BTreeMap;

fn edge_from(before: u8) -> Edge {
    if before == 0 { Edge::Rise } else { Edge::Fall }
}

fn case(machine: &Machine, values: &[Level], related_edge: Edge, output_edge: Edge) -> Case {
    let inputs = machine
        .inputs
        .iter()
        .map(|&net| (machine.circuit.net_name(net).to_string(), values[net].bit().unwrap_or(0)))
        .collect();
    let mut loop_nets = BTreeMap::new();
    for nets in &machine.loops {
        for &(net, _) in nets {
            if let Some(bit) = values[net].bit() {
                loop_nets.insert(machine.circuit.net_name(net).to_string(), bit);
            }
        }
    }
    Case { related_edge, output_edge, inputs, loop_nets, walk: None, after: None }
}

/// positive_unate when the output follows the related edge in every case, negative_unate when
/// it opposes it in every case, and non_unate otherwise.
pub fn sense(cases: &[Case]) -> &'static str {
    if cases.iter().all(|case| case.output_edge == case.related_edge) {
        "positive_unate"
    } else if cases.iter().all(|case| case.output_edge != case.related_edge) {
        "negative_unate"
    } else {
        "non_unate"
    }
}

fn arc(related: &str, pin: &str, timing_type: &str, timing_sense: &str, when: Option<String>, cases: Vec<Case>) -> Arc {
    Arc {
        related_pin: related.to_string(),
        pin: pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: timing_sense.to_string(),
        when,
        cases,
        confirmed: None,
        confirm_note: None,
    }
}

/// Delay arcs, then constraint arcs, each with every side state that lets it through.
pub fn find(machine: &Machine, behaviour: &Behaviour) -> Result<(Vec<Arc>, Vec<String>), String> {
    let mut arcs = Vec::new();
    let mut notes = Vec::new();
    let names: Vec<String> = (0..machine.inputs.len()).map(|input| machine.input_name(input).to_string()).collect();
    let stable = &behaviour.stable;

    // move one input from every stable state and watch the outputs
    let mut unknown = 0;
    for input in 0..machine.inputs.len() {
        let mut events: Vec<Vec<Case>> = vec![Vec::new(); machine.outputs.len()];
        for config in stable {
            let before = config.vector[input];
            let after = machine.apply(&config.values, input, 1 - before)?;
            for (position, &output) in machine.outputs.iter().enumerate() {
                match (config.values[output].bit(), after[output].bit()) {
                    (Some(old), Some(new)) if old != new => {
                        events[position].push(case(machine, &config.values, edge_from(before), edge_from(old)))
                    }
                    (Some(_), None) => unknown += 1,
                    _ => {}
                }
            }
        }

        for (position, cases) in events.into_iter().enumerate() {
            if cases.is_empty() {
                continue;
            }
            let pin = machine.circuit.net_name(machine.outputs[position]);
            let related = &names[input];
            let of_edge = |edge: Edge| -> Vec<Case> { cases.iter().filter(|case| case.related_edge == edge).cloned().collect() };
            match behaviour.roles[input] {
                Role::Clock => {
                    let both = !of_edge(Edge::Rise).is_empty() && !of_edge(Edge::Fall).is_empty();
                    if behaviour.kind == Kind::ClockGate && both {
                        arcs.push(arc(related, pin, "combinational", sense(&cases), None, cases));
                    } else {
                        for edge in [Edge::Rise, Edge::Fall] {
                            let chosen = of_edge(edge);
                            if chosen.is_empty() {
                                continue;
                            }
                            let timing_type = if edge == Edge::Rise { "rising_edge" } else { "falling_edge" };
                            arcs.push(arc(related, pin, timing_type, sense(&chosen), None, chosen));
                        }
                    }
                }
                Role::Clear | Role::Preset => {
                    let pin_role = behaviour.asynchronous.iter().find(|pin| pin.input == input).unwrap();
                    let asserting = edge_from(1 - pin_role.active);
                    let chosen = of_edge(asserting);
                    if chosen.len() < cases.len() {
                        notes.push(format!("{} also moves {} when it is released", related, pin));
                    }
                    if !chosen.is_empty() {
                        // name the arc by what it does to this output, so Q_N of a clear pin is preset
                        let timing_type = if chosen.iter().all(|case| case.output_edge == Edge::Fall) {
                            "clear"
                        } else if chosen.iter().all(|case| case.output_edge == Edge::Rise) {
                            "preset"
                        } else if behaviour.roles[input] == Role::Clear {
                            "clear"
                        } else {
                            "preset"
                        };
                        arcs.push(arc(related, pin, timing_type, sense(&chosen), None, chosen));
                    }
                }
                _ => {
                    for (when, timing_sense, chosen) in split(&cases, related, &names) {
                        arcs.push(arc(related, pin, "combinational", timing_sense, when, chosen));
                    }
                }
            }
        }
    }
    if unknown > 0 {
        notes.push(format!("{} input moves left an output at X", unknown));
    }

    // find setup, hold, recovery and removal against the capturing or closing clock edge
    let clock = behaviour.clock;
    let capture = behaviour.capture;
    let suffix = if capture == 1 { "rising" } else { "falling" };
    let clock_edge = edge_from(1 - capture);
    for input in 0..machine.inputs.len() {
        let role = behaviour.roles[input];
        let (first, second) = match role {
            Role::Data | Role::ScanData | Role::ScanEnable | Role::DataEnable | Role::ClockGateEnable | Role::ClockGateTest => {
                ("setup", "hold")
            }
            Role::Clear | Role::Preset => ("recovery", "removal"),
            _ => continue,
        };
        let asynchronous = behaviour.asynchronous.iter().find(|pin| pin.input == input);
        let mut met: Vec<Case> = Vec::new();
        let mut violated: Vec<Case> = Vec::new();
        for config in stable.iter().filter(|config| config.vector[clock] != capture) {
            let others_asserted = behaviour
                .asynchronous
                .iter()
                .any(|pin| pin.input != input && config.vector[pin.input] == pin.active);
            if others_asserted {
                continue;
            }
            if asynchronous.is_some_and(|pin| config.vector[input] != pin.active) {
                continue;
            }
            let moved = 1 - config.vector[input];
            let early = machine.apply(&machine.apply(&config.values, input, moved)?, clock, capture)?;
            let late = machine.apply(&machine.apply(&config.values, clock, capture)?, input, moved)?;
            for &output in &machine.outputs {
                let (Some(before), Some(on_time), Some(too_late)) =
                    (config.values[output].bit(), early[output].bit(), late[output].bit())
                else {
                    continue;
                };
                if on_time == too_late {
                    continue;
                }
                if on_time != before {
                    met.push(case(machine, &config.values, clock_edge, edge_from(before)));
                } else {
                    violated.push(case(machine, &config.values, clock_edge, edge_from(before)));
                }
            }
        }

        // keep a case that only a violation shows where the met order leaves the output still
        let mut cases = met.clone();
        for edge in [Edge::Rise, Edge::Fall] {
            let moving = |case: &Case| edge_from(case.inputs[&names[input]]) == edge;
            if !met.iter().any(moving) {
                cases.extend(violated.iter().filter(|case| moving(case)).cloned());
            }
        }
        if cases.is_empty() {
            notes.push(format!("{} never decides what {} captures", names[input], names[clock]));
            continue;
        }
        for kind in [first, second] {
            arcs.push(arc(&names[clock], &names[input], &format!("{}_{}", kind, suffix), "", None, cases.clone()));
        }
    }

    // find pulse widths of the clock and of asserted asynchronous pins
    for input in 0..machine.inputs.len() {
        let asynchronous = behaviour.asynchronous.iter().find(|pin| pin.input == input);
        if behaviour.roles[input] != Role::Clock && asynchronous.is_none() {
            continue;
        }
        let mut cases: Vec<Case> = Vec::new();
        for config in stable {
            let others_asserted = behaviour
                .asynchronous
                .iter()
                .any(|pin| pin.input != input && config.vector[pin.input] == pin.active);
            if others_asserted {
                continue;
            }
            if asynchronous.is_some_and(|pin| config.vector[input] == pin.active) {
                continue;
            }
            let start = config.vector[input];
            let first = machine.apply(&config.values, input, 1 - start)?;
            let second = machine.apply(&first, input, start)?;
            for &output in &machine.outputs {
                let (Some(before), Some(middle), Some(end)) =
                    (config.values[output].bit(), first[output].bit(), second[output].bit())
                else {
                    continue;
                };
                if middle != before || end != before {
                    cases.push(case(machine, &config.values, edge_from(start), edge_from(before)));
                }
            }
        }
        if !cases.is_empty() {
            arcs.push(arc(&names[input], &names[input], "min_pulse_width", "", None, cases));
        }
    }
    Ok((arcs, notes))
}

// Split a non-unate combinational arc by the side inputs that make it unate.
fn split(cases: &[Case], related: &str, names: &[String]) -> Vec<(Option<String>, &'static str, Vec<Case>)> {
    let overall = sense(cases);
    if overall != "non_unate" {
        return vec![(None, overall, cases.to_vec())];
    }
    let side: Vec<String> = names.iter().filter(|name| name.as_str() != related).cloned().collect();
    let key = |case: &Case| -> Vec<u8> { side.iter().map(|name| case.inputs[name]).collect() };
    let mut groups: BTreeMap<Vec<u8>, Vec<Case>> = BTreeMap::new();
    for case in cases {
        groups.entry(key(case)).or_default().push(case.clone());
    }
    if groups.values().any(|group| sense(group) == "non_unate") {
        return vec![(None, overall, cases.to_vec())];
    }
    let mut found = Vec::new();
    for wanted in ["positive_unate", "negative_unate"] {
        let mut table = Table::new(side.clone());
        let mut chosen = Vec::new();
        for (vector, group) in &groups {
            let hit = sense(group) == wanted;
            table.set(Table::row(vector), hit).ok();
            if hit {
                chosen.extend(group.iter().cloned());
            }
        }
        if !chosen.is_empty() {
            found.push((Some(table.minimise().format(&side)), wanted, chosen));
        }
    }
    found
}
