// Leakage by operating point against the tail of an edge

#[path = "common/simulation.rs"]
mod common;

use std::time::Duration;
use uxar::cell::{Cell, Edge};
use uxar::pool::job::JobResult;
use uxar::characterise::leakage::Leakage;
use uxar::characterise::{benches, Leakages};
use uxar::paths::{cell_path, netlist_path};
use uxar::measure::{value_at, Measure};
use uxar::ngspice::Session;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";

/// Supply current of one state of the extracted cell, from a batch run of
/// ngspice on a deck of that state alone.
fn batch_supply_current(folder: &std::path::Path, cell: &Cell, index: &usize) -> f64 {
    let state = &cell.states[*index];
    let models = uxar::kit::models().unwrap();
    let netlist = std::fs::canonicalize(netlist_path(CELL)).unwrap();
    let mut deck = vec![
        format!("* {} alone", state.describe()),
        format!(".lib \"{}\" tt", models.display()),
        format!(".include \"{}\"", netlist.display()),
        ".option scale=1e-6 gmin=1e-15".to_string(),
        "vpwr vpwr 0 1.8".to_string(),
        "vpb vpb 0 1.8".to_string(),
        "vgnd vgnd 0 0".to_string(),
        "vnb vnb 0 0".to_string(),
    ];
    for (pin, level) in &state.inputs {
        deck.push(format!("v{} {} 0 {}", pin, pin, *level as f64 * 1.8));
    }
    deck.push("xcell CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfrtp_1".to_string());
    let nodesets: Vec<String> = state.loop_nets.iter().map(|(net, level)| format!("v(xcell.{})={}", net.replace('#', ""), *level as f64 * 1.8)).collect();
    deck.push(format!(".nodeset {}", nodesets.join(" ")));
    deck.extend([".control".to_string(), "set ngbehavior=hsa".to_string(), "op".to_string(), "print i(vpwr) i(vpb)".to_string(), ".endc".to_string(), ".end".to_string()]);
    let path = folder.join("alone.sp");
    std::fs::write(&path, deck.join("\n") + "\n").unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg(&path).output().expect("ngspice must be on the PATH");
    let text = String::from_utf8_lossy(&output.stdout);
    let current = |name: &str| -> f64 {
        let line = text.lines().find(|line| line.trim_start().starts_with(&format!("{} = ", name))).unwrap_or_else(|| panic!("no {} in\n{}", name, text));
        line.split('=').nth(1).unwrap().trim().parse::<f64>().unwrap()
    };
    -(current("i(vpwr)") + current("i(vpb)"))
}

/// Q falls into the largest load of the kit's grid.
const LOAD: f64 = 174.9e-15;

/// The dfrtp_1 state after a CLK rise that takes Q low, by its operating
/// point and by the tail of the run that holds the rise. One session loads
/// both decks, because each further deck of a process loads more slowly.
#[test]
#[ignore = "needs the discovered and extracted cells; run by make checks"]
fn a_clock_rise_leaves_a_tail_a_hundred_times_the_leakage() {
    let path = cell_path(CELL);
    assert!(path.exists(), "{} is missing: run make netlists discover first", path.display());
    let cells = vec![Cell::load(&path).unwrap()];
    let cell = &cells[0];
    let corner = uxar::kit::corner("tt").unwrap();
    let thresholds = uxar::characterise::grid::Grids::load(corner).unwrap().thresholds().unwrap();
    let folder = common::scratch("leakage_tail");
    let mut session = Session::start().unwrap();

    println!("leakage: operating point of every dfrtp_1 state");
    let leakage = Leakage::new(&[cell], &[netlist_path(CELL)], corner, &folder.join("leakage.sp"), thresholds, uxar::kit::Models::Set).unwrap();
    session.load(&leakage.deck).unwrap();
    session.operating_point(Duration::from_secs(60)).unwrap();
    let names = uxar::pool::worker::vector_names(&leakage.job.measures);
    let values = uxar::measure::evaluate_point(&leakage.job.measures, &session.point(&names).unwrap(), &thresholds).unwrap();
    let states: Vec<_> = leakage.read(&[cell], &JobResult { values, ..Default::default() }, corner.vdd).remove(0).into_iter().map(Result::unwrap).collect();
    let state = states.iter().find(|state| state.levels == "CLK=1 D=0 RESET_B=1 Q=0").expect("the state after the rise");
    let point = state.supply_current(cell);
    println!("  {}: {:.3} pA, {:.3} pA of it through VPB", state.levels, point * 1e12, state.currents["VPB"] * 1e12);
    assert!((6.0e-12..7.6e-12).contains(&point), "the operating point is {} A", point);
    assert!(state.currents["VPB"] > 0.9 * point, "the n-well carries most of the leakage");

    println!("leakage: the same state alone in a batch run of ngspice");
    let alone = batch_supply_current(&folder, cell, &cell.states.iter().position(|each| each.describe() == state.levels).unwrap());
    println!("  {:.3} pA alone against {:.3} pA among the twelve states ({:+.3}%)", alone * 1e12, point * 1e12, 100.0 * (point - alone) / alone);
    assert!((point - alone).abs() <= 0.01 * alone, "the leakage deck and a batch run of one state disagree");

    println!("leakage: CLK rises with D=0 and Q falls into {:.1} fF; the supply current 26 ns after the ramp", LOAD * 1e15);
    let mut currents = Leakages::new();
    currents.insert(CELL.to_string(), states.iter().map(|state| Some(state.supply_current(cell))).collect());
    let bench = benches(&cells, corner, thresholds, &currents).unwrap().remove(0);
    let arc = cell.arcs.iter().find(|arc| arc.related_pin == "CLK" && arc.timing_type == "rising_edge").unwrap();
    let case = arc.cases.iter().find(|case| case.output_edge == Edge::Fall).unwrap();
    assert_eq!(cell.states[case.after.unwrap()].describe(), state.levels);
    let mut job = bench.delay_job(0, arc, case, 0.1e-9, LOAD, 2e-9).unwrap();
    let (start, ramp_end) = job
        .measures
        .iter()
        .find_map(|measure| match measure {
            Measure::Window { start, ramp_end, .. } => Some((*start, *ramp_end)),
            _ => None,
        })
        .unwrap();
    let at = ramp_end + 26e-9;
    job.stop = at + 1e-9;
    session.load(&job.deck).unwrap();
    for command in &job.commands {
        session.command(command).unwrap();
    }
    session.transient(job.step, job.stop, job.max_points, Duration::from_secs(120)).unwrap();
    let waves = session.waveforms(&["i(vrail_vpwr)".to_string(), "i(vrail_vpb)".to_string()]).unwrap();
    let supply = |time: f64| -> f64 {
        -["i(vrail_vpwr)", "i(vrail_vpb)"].iter().map(|name| value_at(&waves.time, &waves.vectors[*name], time).unwrap()).sum::<f64>()
    };
    let (early, tail) = (supply(ramp_end + 6e-9), supply(at));
    println!("  {:.3} nA 6 ns after the ramp, {:.3} nA at 26 ns, {:.0} times the operating point", early * 1e9, tail * 1e9, tail / point);
    assert!(start < ramp_end && tail > 50.0 * point, "the tail must stand far above the leakage");
    assert!(early > tail, "the tail still falls at 26 ns");
}

/// Share by which a written leakage state may differ from the plain kit cell.
const PLAIN_WITHIN: f64 = 0.05;

/// One written leakage state of dfrtp_1 against a separate batch run of
/// ngspice on the plain kit netlist of the cell held in the same state: the
/// supply times the current from the power rail, the n-well and every input
/// held high.
#[test]
#[ignore = "needs the library that the flow writes to build/lib"]
fn a_written_leakage_state_against_the_plain_kit_cell() {
    let cell = Cell::load(&cell_path(CELL)).unwrap();
    let state_index = cell.states.iter().position(|state| state.describe() == "CLK=1 D=0 RESET_B=1 Q=0").expect("the state after a CLK rise with D=0");
    let state = &cell.states[state_index];

    println!("leakage: the written group of {}", state.describe());
    let library = uxar::liberty::parser::read(std::path::Path::new("build/lib/tt/uxar_tt.lib")).unwrap();
    let written = uxar::checks::state_power::read(&library).unwrap().into_iter().find(|each| each.cell == CELL).expect("dfrtp_1 in the library");
    let rows: Vec<&uxar::checks::state_power::LeakageRow> =
        written.leakage.iter().filter(|row| uxar::checks::state_power::holds(&cell, Some(&row.when), state_index).unwrap()).collect();
    assert_eq!(rows.len(), 1, "one leakage group holds the state");

    println!("leakage: the plain kit cell in a batch run of ngspice");
    let folder = common::scratch("leakage_plain_kit");
    let models = uxar::kit::models().unwrap();
    let kit = uxar::kit::kit_netlist().unwrap();
    let mut deck = vec![
        format!("* {} held in {}", CELL, state.describe()),
        format!(".lib \"{}\" tt", models.display()),
        format!(".include \"{}\"", kit.display()),
        ".option scale=1e-6 gmin=1e-15".to_string(),
        ".temp 25".to_string(),
        "vpwr vpwr 0 1.8".to_string(),
        "vpb vpb 0 1.8".to_string(),
        "vgnd vgnd 0 0".to_string(),
        "vnb vnb 0 0".to_string(),
    ];
    let mut high = vec!["vpwr".to_string(), "vpb".to_string()];
    for (pin, level) in &state.inputs {
        deck.push(format!("v{} {} 0 {}", pin.to_lowercase(), pin, *level as f64 * 1.8));
        if *level == 1 {
            high.push(format!("v{}", pin.to_lowercase()));
        }
    }
    deck.push(format!("xcell {} {}", cell.ports.join(" "), CELL));
    let nodesets: Vec<String> = state.loop_nets.iter().map(|(net, level)| format!("v(xcell.{})={}", net, *level as f64 * 1.8)).collect();
    deck.push(format!(".nodeset {}", nodesets.join(" ")));
    let printed: Vec<String> = high.iter().map(|source| format!("i({})", source)).collect();
    deck.extend([".control".to_string(), "op".to_string(), format!("print {}", printed.join(" ")), ".endc".to_string(), ".end".to_string()]);
    let path = folder.join("plain_kit.sp");
    std::fs::write(&path, deck.join("\n") + "\n").unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg(&path).output().expect("ngspice must be on the PATH");
    let text = String::from_utf8_lossy(&output.stdout);
    let mut current = 0.0;
    for name in &printed {
        let line = text.lines().find(|line| line.trim_start().starts_with(&format!("{} = ", name))).unwrap_or_else(|| panic!("no {} in\n{}", name, text));
        current -= line.split('=').nth(1).unwrap().trim().parse::<f64>().unwrap();
    }
    let plain = 1.8 * current;
    let error = (rows[0].power - plain) / plain;
    println!("  written {:.3} pW, plain kit cell {:.3} pW ({:+.2}%)", rows[0].power * 1e12, plain * 1e12, 100.0 * error);
    assert!(plain > 0.0 && error.abs() <= PLAIN_WITHIN, "the written leakage is {:+.2}% from the plain kit cell", 100.0 * error);
}
