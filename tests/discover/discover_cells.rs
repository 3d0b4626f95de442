// Discovery of the kit's sequential cells

use std::collections::BTreeMap;
use uxar::cell::{Arc, Case, Cell, Direction, Edge, Role};

fn discover(short: &str) -> Cell {
    let netlist = uxar::kit::kit_netlist().expect("PDK_ROOT must be set");
    let name = uxar::kit::full_name(short);
    println!("discovering {} from {}", name, netlist.display());
    match uxar::discover::discover(&name, &netlist) {
        Ok(discovery) => discovery.cell,
        Err(failure) => panic!("discovery of {} failed: {}", name, failure.message),
    }
}

fn arc<'a>(cell: &'a Cell, related: &str, pin: &str, timing_type: &str) -> &'a Arc {
    cell.arcs
        .iter()
        .find(|arc| arc.related_pin == related && arc.pin == pin && arc.timing_type == timing_type)
        .unwrap_or_else(|| panic!("{} has no {} arc from {} to {}", cell.name, timing_type, related, pin))
}

fn role(cell: &Cell, pin: &str) -> Role {
    cell.pin(pin).unwrap_or_else(|| panic!("{} has no pin {}", cell.name, pin)).role
}

fn levels(pairs: &[(&str, u8)]) -> BTreeMap<String, u8> {
    pairs.iter().map(|&(name, level)| (name.to_string(), level)).collect()
}

fn loop_level(case: &Case, net: &str) -> u8 {
    *case.loop_nets.get(net).unwrap_or_else(|| panic!("case has no level for {}", net))
}

fn timing_types(cell: &Cell) -> Vec<String> {
    cell.arcs.iter().map(|arc| format!("{}>{} {}", arc.related_pin, arc.pin, arc.timing_type)).collect()
}

#[test]
fn dfrtp_1() {
    let cell = discover("dfrtp_1");

    println!("rails and pins");
    assert_eq!(cell.rails.power, "VPWR");
    assert_eq!(cell.rails.ground, "VGND");
    assert_eq!(cell.rails.nwell.as_deref(), Some("VPB"));
    assert_eq!(cell.rails.pwell.as_deref(), Some("VNB"));
    assert_eq!(cell.pin("Q").unwrap().direction, Direction::Output);
    assert_eq!(cell.pin("Q").unwrap().function.as_deref(), Some("IQ"));
    assert_eq!(role(&cell, "CLK"), Role::Clock);
    assert!(cell.pin("CLK").unwrap().clock);
    assert_eq!(role(&cell, "D"), Role::Data);
    assert_eq!(role(&cell, "RESET_B"), Role::Clear);
    assert!(cell.pin("VPWR").is_none(), "rails are not signal pins");

    println!("stages: two transmission gates cut, two clocked inverters");
    let kinds: Vec<&str> = cell.stages.iter().map(|stage| stage.kind.as_str()).collect();
    assert_eq!(kinds.iter().filter(|&&kind| kind == "transmission_gate").count(), 2);
    assert_eq!(kinds.iter().filter(|&&kind| kind == "clocked_inverter").count(), 2);

    println!("two loops on opposite phases of CLK, master and slave apart");
    assert_eq!(cell.loops.len(), 2);
    assert!(cell.loops.iter().all(|found| found.clock == "CLK"));
    assert_ne!(cell.loops[0].holds_at, cell.loops[1].holds_at);
    let master: Vec<&str> = cell.loops[0].nets.iter().map(|net| net.net.as_str()).collect();
    let slave: Vec<&str> = cell.loops[1].nets.iter().map(|net| net.net.as_str()).collect();
    println!("  master {:?} slave {:?}", master, slave);
    assert!(master.contains(&"a_543_47#") && !master.contains(&"a_1108_47#"));
    assert!(slave.contains(&"a_1108_47#") && !slave.contains(&"a_543_47#"));
    assert_eq!(cell.loops[0].holds_at, 1);

    println!("ff group");
    assert_eq!(cell.group.kind, "ff");
    assert_eq!((cell.group.state.as_str(), cell.group.state_n.as_str()), ("IQ", "IQ_N"));
    assert_eq!(cell.group.clocked_on.as_deref(), Some("CLK"));
    assert_eq!(cell.group.next_state.as_deref(), Some("D"));
    assert_eq!(cell.group.clear.as_deref(), Some("!RESET_B"));
    assert_eq!(cell.group.preset, None);

    println!("CLK to Q: one rise and one fall case");
    let clock = arc(&cell, "CLK", "Q", "rising_edge");
    assert_eq!(clock.timing_sense, "non_unate");
    assert_eq!(clock.cases.len(), 2);
    let rise = clock.cases.iter().find(|case| case.output_edge == Edge::Rise).unwrap();
    assert_eq!(rise.related_edge, Edge::Rise);
    assert_eq!(rise.inputs, levels(&[("CLK", 0), ("D", 1), ("RESET_B", 1)]));
    assert_eq!(loop_level(rise, "a_1108_47#"), 0, "Q is 0 before the rise");
    let fall = clock.cases.iter().find(|case| case.output_edge == Edge::Fall).unwrap();
    assert_eq!(fall.inputs, levels(&[("CLK", 0), ("D", 0), ("RESET_B", 1)]));
    assert_eq!(loop_level(fall, "a_1108_47#"), 1);
    assert!(!cell.arcs.iter().any(|arc| arc.timing_type == "falling_edge"));

    println!("RESET_B to Q: clear from Q=1 with CLK and D at either level");
    let clear = arc(&cell, "RESET_B", "Q", "clear");
    assert_eq!(clear.timing_sense, "positive_unate");
    assert_eq!(clear.cases.len(), 4);
    let mut sides: Vec<(u8, u8)> = clear.cases.iter().map(|case| (case.inputs["CLK"], case.inputs["D"])).collect();
    sides.sort();
    assert_eq!(sides, [(0, 0), (0, 1), (1, 0), (1, 1)]);
    for case in &clear.cases {
        assert_eq!((case.related_edge, case.output_edge), (Edge::Fall, Edge::Fall));
        assert_eq!(case.inputs["RESET_B"], 1);
        assert_eq!(loop_level(case, "a_1108_47#"), 1);
        assert_eq!(case.loop_nets.len(), 4, "every loop net has its level");
    }

    println!("constraint arcs: {:?}", timing_types(&cell));
    for (related, pin, timing_type) in [
        ("CLK", "D", "setup_rising"),
        ("CLK", "D", "hold_rising"),
        ("CLK", "RESET_B", "recovery_rising"),
        ("CLK", "RESET_B", "removal_rising"),
        ("CLK", "CLK", "min_pulse_width"),
        ("RESET_B", "RESET_B", "min_pulse_width"),
    ] {
        assert!(!arc(&cell, related, pin, timing_type).cases.is_empty());
    }
    let setup = arc(&cell, "CLK", "D", "setup_rising");
    assert_eq!(setup.cases.len(), 2);
    let recovery = arc(&cell, "CLK", "RESET_B", "recovery_rising");
    assert!(recovery.cases.iter().all(|case| case.inputs["RESET_B"] == 0 && case.inputs["D"] == 1));
    assert_eq!(cell.arcs.len(), 8);
}

#[test]
fn dlxtp_1() {
    let cell = discover("dlxtp_1");

    println!("one loop, held while GATE is low");
    assert_eq!(cell.rails.power, "VPWR");
    assert_eq!(cell.rails.ground, "VGND");
    assert_eq!(cell.loops.len(), 1);
    assert_eq!(cell.loops[0].clock, "GATE");
    assert_eq!(cell.loops[0].holds_at, 0);
    assert_eq!(role(&cell, "GATE"), Role::Clock);
    assert_eq!(role(&cell, "D"), Role::Data);

    println!("latch group enabled by GATE");
    assert_eq!(cell.group.kind, "latch");
    assert_eq!(cell.group.enable.as_deref(), Some("GATE"));
    assert_eq!(cell.group.data_in.as_deref(), Some("D"));
    assert_eq!(cell.group.clocked_on, None);
    assert_eq!(cell.pin("Q").unwrap().function.as_deref(), Some("IQ"));

    println!("GATE to Q on the rising edge, rise and fall");
    let gate = arc(&cell, "GATE", "Q", "rising_edge");
    assert_eq!(gate.timing_sense, "non_unate");
    let mut edges: Vec<Edge> = gate.cases.iter().map(|case| case.output_edge).collect();
    edges.sort();
    assert_eq!(edges, [Edge::Rise, Edge::Fall]);

    println!("D to Q through the open latch");
    let data = arc(&cell, "D", "Q", "combinational");
    assert_eq!(data.timing_sense, "positive_unate");
    assert_eq!(data.cases.len(), 2);
    assert!(data.cases.iter().all(|case| case.inputs["GATE"] == 1));
    assert!(data.cases.iter().all(|case| case.related_edge == case.output_edge));

    println!("constraints against the closing edge: {:?}", timing_types(&cell));
    arc(&cell, "GATE", "D", "setup_falling");
    arc(&cell, "GATE", "D", "hold_falling");
    arc(&cell, "GATE", "GATE", "min_pulse_width");
    assert_eq!(cell.arcs.len(), 5);
}

#[test]
fn sdfxtp_1() {
    let cell = discover("sdfxtp_1");
    println!("scan flip-flop: {:?}", timing_types(&cell));
    assert_eq!(cell.loops.len(), 2);
    assert_eq!(cell.group.kind, "ff");
    assert_eq!(cell.group.clocked_on.as_deref(), Some("CLK"));
    assert_eq!(cell.group.next_state.as_deref(), Some("(D&!SCE) | (SCD&SCE)"));
    assert_eq!(role(&cell, "SCE"), Role::ScanEnable);
    assert_eq!(role(&cell, "SCD"), Role::ScanData);
    assert_eq!(role(&cell, "D"), Role::Data);

    let clock = arc(&cell, "CLK", "Q", "rising_edge");
    let rises = clock.cases.iter().filter(|case| case.output_edge == Edge::Rise).count();
    println!("  CLK to Q: {} cases, {} rising", clock.cases.len(), rises);
    assert_eq!((clock.cases.len(), rises), (8, 4));
    for pin in ["D", "SCD", "SCE"] {
        arc(&cell, "CLK", pin, "setup_rising");
        arc(&cell, "CLK", pin, "hold_rising");
    }
}

#[test]
fn edfxtp_1() {
    let cell = discover("edfxtp_1");
    println!("enable flip-flop: {:?}", timing_types(&cell));
    assert_eq!(cell.loops.len(), 2, "the hold path through the multiplexer is not a loop");
    assert_ne!(cell.loops[0].holds_at, cell.loops[1].holds_at);
    assert_eq!(cell.group.kind, "ff");
    assert_eq!(cell.group.clocked_on.as_deref(), Some("CLK"));
    assert_eq!(cell.group.next_state.as_deref(), Some("(D&DE) | (!DE&IQ)"));
    assert_eq!(role(&cell, "DE"), Role::DataEnable);
    assert_eq!(role(&cell, "D"), Role::Data);
    let clock = arc(&cell, "CLK", "Q", "rising_edge");
    assert!(clock.cases.iter().all(|case| case.inputs["DE"] == 1));
}

#[test]
fn dlclkp_1() {
    let cell = discover("dlclkp_1");
    println!("clock gate: {:?}", timing_types(&cell));
    assert_eq!(cell.loops.len(), 1);
    assert_eq!((cell.loops[0].clock.as_str(), cell.loops[0].holds_at), ("CLK", 1));
    assert_eq!(cell.group.kind, "clock_gating_integrated_cell");
    assert_eq!(cell.group.clock_gating.as_deref(), Some("latch_posedge"));
    assert_eq!(cell.group.data_in.as_deref(), Some("GATE"));
    assert_eq!(role(&cell, "GATE"), Role::ClockGateEnable);
    assert_eq!(cell.pin("GCLK").unwrap().function.as_deref(), Some("CLK&IQ"));
    let clock = arc(&cell, "CLK", "GCLK", "combinational");
    assert_eq!(clock.timing_sense, "positive_unate");
    arc(&cell, "CLK", "GATE", "setup_rising");
    arc(&cell, "CLK", "GATE", "hold_rising");
}

#[test]
fn sdlclkp_4() {
    let cell = discover("sdlclkp_4");
    println!("clock gate with test pin: {:?}", timing_types(&cell));
    assert_eq!(cell.group.clock_gating.as_deref(), Some("latch_posedge_precontrol"));
    assert_eq!(cell.group.data_in.as_deref(), Some("GATE | SCE"));
    assert_eq!(role(&cell, "GATE"), Role::ClockGateEnable);
    assert_eq!(role(&cell, "SCE"), Role::ClockGateTest);

    println!("the symmetric pair is tied by name, and the findings say so");
    let tie = cell.findings.iter().find(|finding| finding.topic == "tie").expect("a tie finding");
    println!("  {} {}: {}", tie.topic, tie.item, tie.ours);
    assert_eq!(tie.item, "GATE, SCE");
    assert!(tie.ours.contains("SCE"));
}

/// Input levels at the end of a case's walk.
fn walked_levels(case: &Case) -> BTreeMap<String, u8> {
    let walk = case.walk.as_ref().expect("every case has a walk");
    let mut levels = walk.start.clone();
    for step in &walk.steps {
        assert_ne!(levels[&step.pin], step.level, "a walk move changes its pin");
        levels.insert(step.pin.clone(), step.level);
    }
    levels
}

#[test]
fn every_delay_case_is_walked_into_through_the_opposite_output() {
    for short in ["dfrtp_1", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_4"] {
        let cell = discover(short);
        for arc in cell.arcs.iter().filter(|arc| uxar::characterise::bench::is_delay_arc(arc)) {
            for (index, case) in arc.cases.iter().enumerate() {
                println!("{} {}->{} case {}: walk ends at the case's inputs and moves the output", cell.name, arc.related_pin, arc.pin, index);
                assert_eq!(walked_levels(case), case.inputs);
                let walk = case.walk.as_ref().unwrap();
                assert!(walk.steps.iter().any(|step| step.moves_output), "the output switches into the case");
                for net in case.loop_nets.keys() {
                    assert!(walk.loop_nets.contains_key(net), "the harness forces {} at the start", net);
                }
            }
        }
    }
}

#[test]
fn dlxtp_1_gate_rise_walks_in_through_a_transparent_fall() {
    let cell = discover("dlxtp_1");
    let gate = arc(&cell, "GATE", "Q", "rising_edge");
    let case = gate.cases.iter().find(|case| case.output_edge == Edge::Rise).unwrap();
    let walk = case.walk.as_ref().unwrap();
    let moves: Vec<(String, u8, bool)> = walk.steps.iter().map(|step| (step.pin.clone(), step.level, step.moves_output)).collect();
    println!("GATE->Q rise: start {:?}, moves {:?}", walk.start, moves);
    assert_eq!(walk.start, levels(&[("D", 1), ("GATE", 1)]));
    assert_eq!(moves, [("D".to_string(), 0, true), ("GATE".to_string(), 0, false), ("D".to_string(), 1, false)]);
    assert_eq!(walk.loop_nets, levels(&[("a_560_47#", 1), ("a_713_21#", 0)]));
}

#[test]
fn edfxtp_1_slave_left_unknown_is_forced_opposite_and_written_by_the_clock() {
    let cell = discover("edfxtp_1");
    let clock = arc(&cell, "CLK", "Q", "rising_edge");
    for case in &clock.cases {
        let walk = case.walk.as_ref().unwrap();
        let moves: Vec<String> = walk.steps.iter().map(|step| format!("{}{}", step.pin, step.level)).collect();
        println!("CLK->Q {}: start {:?} {:?}, moves {:?}", case.output_edge.name(), walk.start, walk.loop_nets, moves);
        let captures = walk.steps.iter().filter(|step| step.pin == "CLK" && step.level == 1).count();
        assert!(captures >= 1, "the clock writes the slave");
        let moving: Vec<&uxar::cell::Step> = walk.steps.iter().filter(|step| step.moves_output).collect();
        assert_eq!(moving.len(), 1, "Q switches once, on the capture that writes the case's level");
        assert_eq!((moving[0].pin.as_str(), moving[0].level), ("CLK", 1));
    }
}

#[test]
fn every_pin_edge_lists_each_state_once_and_marks_the_moving_ones() {
    let cell = discover("dfrtp_1");
    println!("pin edges: both edges of CLK, D and RESET_B, each from every state with the pin at its start level");
    assert_eq!(cell.edges.len(), 6);
    for pin_edge in &cell.edges {
        let expected: Vec<usize> = (0..cell.states.len()).filter(|&state| cell.states[state].inputs[&pin_edge.pin] == pin_edge.edge.start_level()).collect();
        let listed: Vec<usize> = pin_edge.states.iter().map(|entry| entry.before).collect();
        assert_eq!(listed, expected, "{}", pin_edge.name());
        for entry in &pin_edge.states {
            let (before, after) = (&cell.states[entry.before], &cell.states[entry.after]);
            assert_eq!(after.inputs[&pin_edge.pin], pin_edge.edge.end_level(), "{} ends with the pin moved", pin_edge.name());
            assert_eq!(entry.switches, before.outputs != after.outputs, "{} from {}", pin_edge.name(), before.describe());
            assert!(entry.walk.is_some(), "{} from {} has a walk", pin_edge.name(), before.describe());
        }
    }

    println!("pin edges: the CLK rise moves Q exactly where RESET_B is high and D differs from Q");
    let rise = cell.pin_edge("CLK", Edge::Rise).unwrap();
    for entry in &rise.states {
        let state = &cell.states[entry.before];
        assert_eq!(entry.switches, state.inputs["RESET_B"] == 1 && state.inputs["D"] != state.outputs["Q"], "{}", state.describe());
        assert!(!entry.moves.is_empty(), "the clock buffers move on every CLK rise");
    }

    println!("pin edges: no CLK fall or D edge moves Q, and RESET_B falls move Q only where it is high");
    for (pin, edge) in [("CLK", Edge::Fall), ("D", Edge::Rise), ("D", Edge::Fall), ("RESET_B", Edge::Rise)] {
        assert!(cell.pin_edge(pin, edge).unwrap().states.iter().all(|entry| !entry.switches), "{} {}", pin, edge.name());
    }
    let reset = cell.pin_edge("RESET_B", Edge::Fall).unwrap();
    assert!(reset.states.iter().all(|entry| entry.switches == (cell.states[entry.before].outputs["Q"] == 1)));
}

#[test]
fn the_clock_fall_of_sdfxtp_1_flips_the_master_where_the_next_state_differs_from_q() {
    let cell = discover("sdfxtp_1");
    println!("pin edges: sdfxtp_1 CLK falls leave Q still in all 16 states, and move the master where the selected data differs from Q");
    let fall = cell.pin_edge("CLK", Edge::Fall).unwrap();
    assert_eq!(fall.states.len(), 16);
    let master: Vec<&str> = cell.loops[0].nets.iter().map(|net| net.net.as_str()).collect();
    for entry in &fall.states {
        assert!(!entry.switches);
        let state = &cell.states[entry.before];
        let next = if state.inputs["SCE"] == 1 { state.inputs["SCD"] } else { state.inputs["D"] };
        let flips = master.iter().any(|net| entry.moves.contains_key(*net));
        assert_eq!(flips, next != state.outputs["Q"], "{}", state.describe());
    }
}
