// Energy of the kit inverter driving a known capacitor

#[path = "common/simulation.rs"]
mod common;

use common::{case, kit_subcircuit, scratch, INVERTER};
use uxar::cell::{Cell, Edge};
use uxar::characterise::bench::{Bench, WINDOW_VALUES};
use uxar::characterise::results::Window;
use uxar::harness::Harness;
use uxar::ngspice::Session;

/// The load and a capacitor from Y to the n-well, farads, as the extraction places them.
const LOAD: f64 = 10e-15;
const WELL: f64 = 5e-15;
const VDD: f64 = 1.8;

#[test]
fn the_load_takes_half_of_c_v_squared_on_each_edge() {
    let cell: Cell = serde_json::from_str(&std::fs::read_to_string(case("inverter_cell.json")).unwrap()).unwrap();
    let folder = scratch("energy_inverter");
    let netlist = folder.join("inverter.spice");
    let well = kit_subcircuit(INVERTER).replace("\n.ends", &format!("\nCwell Y VPB {:e}\n.ends", WELL));
    std::fs::write(&netlist, format!("* kit inverter with a capacitor from Y to the n-well\n{}\n", well)).unwrap();
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = common::thresholds(VDD);
    let mut session = Session::start().unwrap();

    println!("energy: A rises and falls into {} fF on the rewired harness", LOAD * 1e15);
    let mut harness = Harness::rewired(&cell, corner, &netlist).unwrap();
    harness.models = uxar::kit::Models::Section;
    assert_eq!(harness.components.len(), 1, "the inverter is one component");
    let deck = folder.join("harness.sp");
    harness.write(corner, &netlist, &deck).unwrap();

    // Load the inverter's model set in place of the kit's whole section, which takes 8 s and gives the same waveforms
    let section = uxar::kit::model_line(corner, uxar::kit::Models::Section).unwrap();
    let models = common::model_set(&netlist, INVERTER, &folder);
    let text = std::fs::read_to_string(&deck).unwrap();
    assert_eq!(text.matches(&section).count(), 1, "the harness loads the section once");
    std::fs::write(&deck, text.replace(&section, &format!(".include \"{}\"", models.display()))).unwrap();

    let sources = harness.sources();
    // Settle to zero leakage: the inverter leaks a few pA, far inside the 10 nA band
    let bench = Bench { cell: &cell, harness, deck, thresholds, leakage: vec![Some(0.0); cell.states.len()] };
    let arc = &cell.arcs[0];
    let half = 0.5 * LOAD * VDD * VDD;
    for (index, case) in arc.cases.iter().enumerate() {
        let job = bench.delay_job(index as u64, arc, case, 0.1e-9, LOAD, 1e-9).unwrap();
        let values = common::run_job(&mut session, &job).unwrap();
        let start = job.measures.iter().find_map(|measure| match measure {
            uxar::measure::Measure::Window { start, .. } => Some(*start),
            _ => None,
        });
        let window = Window { start: start.unwrap(), end: values[WINDOW_VALUES], charges: values[WINDOW_VALUES + 1..WINDOW_VALUES + 1 + sources.len()].to_vec() };
        let load = window.load_energy(&sources, VDD);
        let supply = window.supply_energy(&sources, VDD);
        let well = VDD * window.delivered(sources.iter().position(|source| source.label == "VPB").unwrap(), &sources);
        let imbalance = window.imbalance(&sources);
        println!("  n-well {:.3} fJ, charge left over {:.3e} C", well * 1e15, imbalance);
        assert!(imbalance.abs() < 1e-3 * load / VDD, "the sources' charges do not sum to zero");
        println!(
            "  Y {}: load share {:.3} fJ against half C VDD squared, {:.3} fJ ({:+.2}%), supply {:.3} fJ, window {:.2} ns",
            case.output_edge.name(),
            load * 1e15,
            half * 1e15,
            100.0 * (load - half) / half,
            supply * 1e15,
            (window.end - window.start) * 1e9
        );
        assert!((load - half).abs() <= 0.01 * half, "the load share is more than 1% from half C V squared");

        // The well capacitor returns C V to VPB as Y rises and draws it back as Y falls
        let cycle = WELL * VDD * VDD;
        match case.output_edge {
            Edge::Rise => {
                assert!(supply > 2.0 * half, "a rising output draws at least C V squared from the supply");
                assert!(supply < 2.0 * half + 0.5 * cycle, "the well's charge came back through VPB, not the rail");
                assert!((well + cycle).abs() < 0.15 * cycle, "VPB takes back C V squared of the well");
            }
            Edge::Fall => {
                assert!((supply - cycle).abs() < 0.15 * cycle, "a falling output draws the well's C V squared from VPB");
                assert!((well - cycle).abs() < 0.15 * cycle, "VPB delivers C V squared to the well");
            }
        }
    }
}
