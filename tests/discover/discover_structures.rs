// Discovery of written netlists and of further kit cells

use std::path::{Path, PathBuf};
use uxar::cell::{Cell, Role};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn discover(name: &str, netlist: &Path) -> Cell {
    println!("discovering {} from {}", name, netlist.display());
    match uxar::discover::discover(name, netlist) {
        Ok(discovery) => discovery.cell,
        Err(failure) => panic!("discovery of {} failed: {}", name, failure.message),
    }
}

fn kit(short: &str) -> Cell {
    discover(&uxar::kit::full_name(short), &uxar::kit::kit_netlist().expect("PDK_ROOT must be set"))
}

fn summary(cell: &Cell) -> String {
    let mut loops: Vec<String> = cell
        .loops
        .iter()
        .map(|found| {
            let mut nets: Vec<String> =
                found.nets.iter().map(|net| format!("{}{}", net.net, if net.polarity { "+" } else { "-" })).collect();
            nets.sort();
            format!("{}={} {}", found.clock, found.holds_at, nets.join(" "))
        })
        .collect();
    loops.sort();
    let mut stages: Vec<String> = cell
        .stages
        .iter()
        .map(|stage| {
            let mut devices = stage.devices.clone();
            devices.sort();
            format!("{} {} {:?} {:?}", stage.kind, stage.output, stage.inputs.first(), devices)
        })
        .collect();
    stages.sort();
    format!(
        "{}\n{}\n{}\n{}",
        serde_json::to_string(&cell.group).unwrap(),
        loops.join("\n"),
        stages.join("\n"),
        serde_json::to_string(&cell.arcs).unwrap()
    )
}

#[test]
fn pass_device_latch_in_both_device_orders() {
    let forward = discover("test__pass_latch", &case("pass_latch.spice"));

    println!("the pass device is cut and carries D's inverse into the storage node");
    let pass = forward.stages.iter().find(|stage| stage.kind == "pass").expect("a pass stage");
    assert_eq!(pass.output, "s");
    assert_eq!(pass.inputs[0], "dn");
    assert_eq!(pass.devices, ["X4"]);
    assert!(forward.stages.iter().any(|stage| stage.kind == "clocked_inverter" && stage.output == "s"));

    println!("one loop held while EN is low, an inverting latch");
    assert_eq!(forward.loops.len(), 1);
    assert_eq!((forward.loops[0].clock.as_str(), forward.loops[0].holds_at), ("EN", 0));
    assert_eq!(forward.group.kind, "latch");
    assert_eq!(forward.group.enable.as_deref(), Some("EN"));
    assert_eq!(forward.group.data_in.as_deref(), Some("!D"));
    assert_eq!(forward.pin("Q").unwrap().function.as_deref(), Some("IQ"));
    assert_eq!(forward.pin("D").unwrap().role, Role::Data);

    println!("the same netlist with its device lines reversed gives the same cell");
    let text = std::fs::read_to_string(case("pass_latch.spice")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let devices: Vec<&str> = lines.iter().copied().filter(|line| line.starts_with('X')).collect();
    let mut reversed: Vec<&str> = lines.iter().copied().filter(|line| !line.starts_with('X') && *line != ".ends").collect();
    reversed.extend(devices.iter().rev());
    reversed.push(".ends");
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pass_latch_reversed.spice");
    std::fs::write(&copy, reversed.join("\n") + "\n").unwrap();
    let backward = discover("test__pass_latch", &copy);
    assert_eq!(summary(&forward), summary(&backward));
}

#[test]
fn latch_with_reset() {
    let cell = kit("dlrtp_1");
    println!("dlrtp_1 resets through a NAND inside its loop");
    assert_eq!(cell.group.kind, "latch");
    assert_eq!(cell.group.enable.as_deref(), Some("GATE"));
    assert_eq!(cell.group.clear.as_deref(), Some("!RESET_B"));
    assert_eq!(cell.pin("RESET_B").unwrap().role, Role::Clear);
    assert!(cell.arcs.iter().any(|arc| arc.related_pin == "GATE" && arc.timing_type == "recovery_falling"));
}

#[test]
fn flip_flop_with_set_and_reset() {
    let cell = kit("dfbbp_1");
    println!("dfbbp_1 has both asynchronous pins, each excused where the other wins");
    assert_eq!(cell.group.next_state.as_deref(), Some("D"));
    assert_eq!(cell.group.clear.as_deref(), Some("!RESET_B"));
    assert_eq!(cell.group.preset.as_deref(), Some("!SET_B"));
    let types: Vec<(&str, &str, &str)> = cell
        .arcs
        .iter()
        .filter(|arc| arc.pin.starts_with('Q'))
        .map(|arc| (arc.related_pin.as_str(), arc.pin.as_str(), arc.timing_type.as_str()))
        .collect();
    println!("  {:?}", types);
    assert!(types.contains(&("RESET_B", "Q", "clear")));
    assert!(types.contains(&("RESET_B", "Q_N", "preset")));
    assert!(types.contains(&("SET_B", "Q", "preset")));
    assert!(types.contains(&("SET_B", "Q_N", "clear")));
}

#[test]
fn scan_flip_flop_with_data_enable() {
    let cell = kit("sedfxtp_1");
    println!("sedfxtp_1 drives its master gate from a tristate and a scan transmission gate");
    assert_eq!(cell.loops.len(), 2);
    assert_eq!(cell.group.next_state.as_deref(), Some("(D&DE&!SCE) | (!DE&!SCE&IQ) | (SCD&SCE)"));
    assert_eq!(cell.pin("SCE").unwrap().role, Role::ScanEnable);
    assert_eq!(cell.pin("SCD").unwrap().role, Role::ScanData);
    assert_eq!(cell.pin("DE").unwrap().role, Role::DataEnable);
}
