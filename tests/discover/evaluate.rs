// Switch-level evaluation

use std::path::Path;
use uxar::circuit::{Circuit, Level, Structure};
use uxar::discover::Machine;

fn circuit(netlist: &Path, name: &str) -> Circuit {
    let parsed = uxar::spice::read(netlist).unwrap();
    let flat = parsed.flatten(name).unwrap();
    Circuit::build(&flat).map_err(|failure| failure.message).unwrap()
}

fn kit_circuit(short: &str) -> Circuit {
    circuit(&uxar::kit::kit_netlist().expect("PDK_ROOT must be set"), &uxar::kit::full_name(short))
}

fn set(circuit: &Circuit, values: &mut [Level], pairs: &[(&str, Level)]) {
    for &(name, level) in pairs {
        values[circuit.net(name).unwrap_or_else(|| panic!("no net {}", name))] = level;
    }
}

fn level(circuit: &Circuit, values: &[Level], name: &str) -> Level {
    values[circuit.net(name).unwrap()]
}

#[test]
fn dlxtp_from_an_inconsistent_loop_state() {
    let circuit = kit_circuit("dlxtp_1");
    let structure = Structure::analyse(&circuit).unwrap();
    let machine = Machine::new(&circuit, &structure, Vec::new());
    println!("limit {} rounds for {} nets", machine.evaluator.limit(), circuit.nets.len());
    assert_eq!(machine.evaluator.limit(), 4 * circuit.nets.len());

    for (gate, start) in [(Level::Low, Level::High), (Level::Low, Level::Low), (Level::High, Level::High)] {
        let mut values = machine.blank();
        set(&circuit, &mut values, &[("GATE", gate), ("D", Level::Low), ("a_560_47#", start), ("a_713_21#", start)]);
        println!("GATE={} with both loop nets at {}", gate.symbol(), start.symbol());
        match machine.evaluator.settle(&mut values, "GATE and D held, loop nets equal") {
            Ok(rounds) => {
                let storage = level(&circuit, &values, "a_560_47#");
                let feedback = level(&circuit, &values, "a_713_21#");
                let output = level(&circuit, &values, "Q");
                println!("  settled in {} rounds: a_560_47#={} a_713_21#={} Q={}", rounds, storage.symbol(), feedback.symbol(), output.symbol());
                assert!(rounds <= machine.evaluator.limit());
                assert_ne!(storage, Level::Unknown);
                assert_ne!(storage, feedback, "the loop must come out consistent");
                assert_eq!(output, storage, "Q follows the storage node through two inversions");
                if gate == Level::High {
                    assert_eq!(output, Level::Low, "an open latch passes D");
                }
            }
            Err(message) => {
                println!("  stopped: {}", message);
                assert!(message.contains("sky130_fd_sc_hd__dlxtp_1"));
                assert!(message.contains("GATE and D held"));
            }
        }
    }
}

#[test]
fn ring_stops_past_the_round_limit() {
    let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ring_oscillator.spice");
    let circuit = circuit(&netlist, "test__ring_3");
    let structure = Structure::analyse(&circuit).unwrap();
    let machine = Machine::new(&circuit, &structure, Vec::new());

    println!("enable low: the ring settles");
    let mut values = machine.blank();
    set(&circuit, &mut values, &[("EN", Level::Low), ("a", Level::High), ("b", Level::High), ("c", Level::High)]);
    let rounds = machine.evaluator.settle(&mut values, "EN=0").unwrap();
    println!("  {} rounds, Y={}", rounds, level(&circuit, &values, "Y").symbol());
    assert_eq!(level(&circuit, &values, "a"), Level::High);
    assert_eq!(level(&circuit, &values, "Y"), Level::Low);

    println!("enable high from a known start: three inversions never settle");
    let mut values = machine.blank();
    set(&circuit, &mut values, &[("EN", Level::High), ("a", Level::High), ("b", Level::High), ("c", Level::High)]);
    let context = machine.describe(&values, None);
    let message = machine.evaluator.settle(&mut values, &context).unwrap_err();
    println!("  {}", message);
    assert!(message.starts_with("test__ring_3: "));
    assert!(message.contains("EN=1"));
    assert!(message.contains(&format!("after {} rounds", machine.evaluator.limit())));

    println!("enable high from X: the ring stays X and settles");
    let mut values = machine.blank();
    set(&circuit, &mut values, &[("EN", Level::High)]);
    machine.evaluator.settle(&mut values, "EN=1").unwrap();
    assert_eq!(level(&circuit, &values, "a"), Level::Unknown);
}

#[test]
fn unknown_gate_gives_x_only_where_it_matters() {
    let circuit = kit_circuit("dfrtp_1");
    let structure = Structure::analyse(&circuit).unwrap();
    let machine = Machine::new(&circuit, &structure, Vec::new());

    println!("RESET_B low forces the slave whatever CLK and D are");
    let mut values = machine.blank();
    set(&circuit, &mut values, &[("RESET_B", Level::Low)]);
    machine.evaluator.settle(&mut values, "RESET_B=0").unwrap();
    assert_eq!(level(&circuit, &values, "a_1283_21#"), Level::High);
    assert_eq!(level(&circuit, &values, "Q"), Level::Low);
    assert_eq!(level(&circuit, &values, "a_27_47#"), Level::Unknown);
}
