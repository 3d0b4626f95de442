// Shared test helpers

#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use uxar::cell::Edge;
use uxar::pool::job::Job;
use uxar::measure::{Measure, MeasureError, Thresholds};
use uxar::ngspice::Session;

pub const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

/// A scratch folder of its own for each test, emptied first.
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// The `.subckt` block of one cell, copied from the kit netlist.
pub fn kit_subcircuit(cell: &str) -> String {
    let netlist = uxar::kit::kit_netlist().expect("kit netlist path");
    let text = fs::read_to_string(&netlist).unwrap_or_else(|error| panic!("{}: {}", netlist.display(), error));
    let header = format!(".subckt {} ", cell);
    let start = text.find(&header).unwrap_or_else(|| panic!("no {} in {}", cell, netlist.display()));
    let length = text[start..].find("\n.ends").expect("an .ends after the subcircuit");
    format!("{}\n.ends", &text[start..start + length])
}

/// The model set of the devices that subcircuit `cell` of `netlist` names,
/// built from the kit's tt section into `folder`.
pub fn model_set(netlist: &Path, cell: &str, folder: &Path) -> PathBuf {
    let library = uxar::kit::models().expect("model library path");
    assert!(library.is_file(), "no model library at {}", library.display());
    let devices = uxar::spice::models::netlist_devices(netlist, cell).unwrap();
    let set = uxar::spice::models::build(&library, "tt", &devices).unwrap();
    let path = folder.join("models.spice");
    fs::write(&path, &set.text).unwrap();
    println!("models: {} for {}", path.display(), devices.iter().cloned().collect::<Vec<_>>().join(", "));
    path
}

/// Write a testbench from a template in tests/cases with the inverter's model set and the inverter filled in.
pub fn kit_deck(template: &str, folder: &Path) -> PathBuf {
    let subcircuit = kit_subcircuit(INVERTER);
    let netlist = folder.join("kit_inverter.spice");
    fs::write(&netlist, format!("* kit inverter\n{}\n", subcircuit)).unwrap();
    let models = model_set(&netlist, INVERTER, folder);
    let text = fs::read_to_string(case(template)).unwrap();
    let deck = text
        .replace("{models}", models.to_str().unwrap())
        .replace("{subcircuits}", &subcircuit);
    let path = folder.join(template);
    fs::write(&path, deck).unwrap();
    path
}

pub fn thresholds(vdd: f64) -> Thresholds {
    Thresholds::symmetric(vdd)
}

pub fn delay(from: &str, from_edge: Edge, to: &str, to_edge: Edge, after: f64) -> Measure {
    Measure::Delay { from: from.into(), from_edge, to: to.into(), to_edge, after }
}

pub fn slew(vector: &str, edge: Edge, after: f64) -> Measure {
    Measure::Slew { vector: vector.into(), edge, after }
}

/// A 1 ns transient at 1 ps steps with room for 5000 points.
pub fn job(id: u64, deck: &Path, commands: &[String], vdd: f64, measures: Vec<Measure>) -> Job {
    Job {
        id,
        analysis: Default::default(),
        kind: Default::default(),
        units: 1,
        deck: deck.to_path_buf(),
        commands: commands.to_vec(),
        step: 1e-12,
        stop: 1e-9,
        max_points: 5000,
        thresholds: thresholds(vdd),
        measures,
    }
}

/// A job on the RC testbench: input rise to output rise.
pub fn rc_job(id: u64, deck: &Path) -> Job {
    job(id, deck, &[], 1.0, vec![delay("v(in)", Edge::Rise, "v(out)", Edge::Rise, 0.0)])
}

/// PWL points of a full-swing input: a rise starting at `start` lasting `ramp`,
/// and a fall after `width` when given.
pub fn pwl(start: f64, ramp: f64, width: Option<f64>, vdd: f64) -> String {
    let mut points = vec![(0.0, 0.0), (start, 0.0), (start + ramp, vdd)];
    if let Some(width) = width {
        let fall = start + ramp + width;
        points.push((fall, vdd));
        points.push((fall + ramp, 0.0));
    }
    let text: Vec<String> = points.iter().map(|(time, value)| format!("{:e} {}", time, value)).collect();
    format!("alter @vin[pwl] = [ {} ]", text.join(" "))
}

/// Run one job in an in-process session, loading its deck unless it is
/// loaded, and evaluate its measures.
pub fn run_job(session: &mut Session, job: &Job) -> Result<Vec<f64>, MeasureError> {
    if session.deck() != Some(job.deck.as_path()) {
        session.load(&job.deck).unwrap();
    }
    for command in &job.commands {
        session.command(command).unwrap();
    }
    session.transient(job.step, job.stop, job.max_points, std::time::Duration::from_secs(120)).unwrap();
    let names = uxar::pool::worker::vector_names(&job.measures);
    let waves = session.waveforms(&names).unwrap();
    session.clear().unwrap();
    uxar::measure::evaluate(&job.measures, &waves, &job.thresholds)
}
