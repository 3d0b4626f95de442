// Supply components of the built cells

use std::path::Path;
use uxar::cell::Cell;
use uxar::harness::components::{self, Component};

const CELLS: [&str; 6] = ["dfrtp_1", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_4"];

fn components_of(short: &str) -> (Cell, Vec<Component>) {
    let name = uxar::kit::full_name(short);
    let cell = Cell::load(&Path::new("build/cells").join(format!("{}.json", name))).unwrap();
    let netlist = Path::new("build/netlists").join(format!("{}.spice", name));
    let found = components::find(&cell, &netlist).unwrap_or_else(|error| panic!("{}", error));
    println!("{}: {} components", name, found.len());
    for component in &found {
        println!("  {:<24} {:<20} {} devices", component.label(), component.source, component.devices.len());
    }

    // check the rewired copy moves every rail terminal
    let text = components::rewired(&netlist, &cell, &found).unwrap_or_else(|error| panic!("{}", error));
    for line in text.lines().filter(|line| line.starts_with('X')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert!(fields[1] != cell.rails.power && fields[3] != cell.rails.power, "{} still on the rail: {}", name, line);
    }
    (cell, found)
}

#[test]
#[ignore = "needs the discovered cells and extracted netlists that the flow writes to build/"]
fn components_of_the_built_cells() {
    let mut labels = Vec::new();
    for short in CELLS {
        let (_, found) = components_of(short);
        labels.push(found.iter().map(Component::label).collect::<Vec<String>>());
    }

    // check the flip-flop with reset by name
    println!("checking the roles of dfrtp_1");
    let dfrtp = &labels[0];
    for expected in [
        "clock buffer a_27_47",
        "clock buffer a_193_47",
        "master a_543_47",
        "master a_761_289",
        "slave a_1108_47",
        "slave a_1283_21",
        "output driver Q",
        "a_448_47",
    ] {
        assert!(dfrtp.iter().any(|label| label == expected), "dfrtp_1 has no {}: {:?}", expected, dfrtp);
    }
    assert_eq!(dfrtp.len(), 8, "{:?}", dfrtp);
}
