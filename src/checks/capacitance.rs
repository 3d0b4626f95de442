// Pin capacitance by RC delay

use crate::cell::{Cell, Edge};
use crate::characterise::bench::{Bench, CAPACITANCE_STEP, MAX_POINTS};
use crate::characterise::grid::Grids;
use crate::characterise::{benches, pin_transients, quiet_candidates};
use crate::harness::{Stimulus, EDGE_START};
use crate::kit::Corner;
use crate::measure::Measure;
use crate::paths::cell_path;
use crate::pool::job::{Job, Kind};
use crate::pool::limits::{hold_batch, Runs};
use crate::pool::simulate;

/// Series resistance that the check drives each pin through.
pub const DRIVE_OHMS: f64 = 50e3;

/// Largest ratio, either way, between the RC capacitance and the written one.
/// The two methods weigh a voltage-dependent capacitance differently, so they
/// agree only roughly, but a factor of 2 must never pass.
pub const BOUND_RATIO: f64 = 1.3;

/// Length of the source step, short beside the pin's RC time.
const STEP: f64 = 1e-12;

#[derive(Clone, Debug, PartialEq)]
pub struct PinVerdict {
    pub cell: String,
    pub pin: String,
    pub edge: Edge,
    pub written: f64,
    pub measured: f64,
}

impl PinVerdict {
    pub fn ratio(&self) -> f64 {
        self.measured / self.written
    }

    pub fn passes(&self) -> bool {
        let ratio = self.ratio();
        ratio.is_finite() && ratio > 0.0 && ratio <= BOUND_RATIO && 1.0 / ratio <= BOUND_RATIO
    }
}

/// The verdict furthest from agreement, in either order of the input.
pub fn worst(verdicts: &[PinVerdict]) -> Option<&PinVerdict> {
    verdicts
        .iter()
        .max_by(|first, second| first.ratio().ln().abs().total_cmp(&second.ratio().ln().abs()))
}

/// Capacitance from the 50% delay of a step through DRIVE_OHMS.
pub fn rc_capacitance(delay: f64) -> f64 {
    delay / (DRIVE_OHMS * std::f64::consts::LN_2)
}

/// Written rise and fall capacitance of every input pin, in farads.
pub fn written_capacitances(path: &std::path::Path) -> Result<Vec<(String, String, f64, f64)>, String> {
    let library = crate::liberty::parser::read(path)?;
    let header = crate::liberty::header::Header::from_library(&library)?;
    let farads = header.farads_per_capacitance_unit()?;
    let mut found = Vec::new();
    for cell in library.groups_of("cell") {
        let cell_name = cell.args.first().cloned().unwrap_or_default();
        for pin in cell.groups_of("pin") {
            if pin.text("direction") != Some("input") {
                continue;
            }
            let pin_name = pin.args.first().cloned().unwrap_or_default();
            let value = |name: &str| -> Result<f64, String> {
                pin.number(name)
                    .ok_or_else(|| format!("{} pin {} has no {}", cell_name, pin_name, name))?
                    .map(|number| number * farads)
            };
            found.push((cell_name.clone(), pin_name.clone(), value("rise_capacitance")?, value("fall_capacitance")?));
        }
    }
    if found.is_empty() {
        return Err(format!("{} has no input pin", path.display()));
    }
    Ok(found)
}

impl Bench<'_> {
    /// A step away from the case's level of `pin` and back, each through DRIVE_OHMS.
    fn rc_job(&self, id: u64, pin: &str, case: &crate::cell::Case, output: &str) -> Result<(Job, Edge), String> {
        let level = *case.inputs.get(pin).ok_or_else(|| format!("{}: a case lacks input {}", self.cell.name, pin))?;
        let mut stimulus = Stimulus::default();
        for (name, held) in &case.inputs {
            stimulus.hold(name, *held, self.thresholds.vdd);
        }
        stimulus.storage = case.loop_nets.clone();
        let back = EDGE_START + 2e-9;
        stimulus.round_trip(pin, level, EDGE_START, back, STEP, self.thresholds.vdd);
        stimulus.drive.insert(pin.to_string(), DRIVE_OHMS);
        let first = if level == 0 { Edge::Rise } else { Edge::Fall };
        let source = format!("v(drive_{})", pin.to_lowercase());
        let node = format!("v({})", pin.to_lowercase());
        let job = Job {
            id,
            analysis: Default::default(),
            kind: Kind::Rc,
            units: 1,
            deck: self.deck.clone(),
            commands: self.harness.commands(&stimulus)?,
            step: CAPACITANCE_STEP,
            stop: back + 2e-9,
            max_points: MAX_POINTS,
            thresholds: self.thresholds,
            measures: vec![
                Measure::Delay { from: source.clone(), from_edge: first, to: node.clone(), to_edge: first, after: EDGE_START },
                Measure::Delay { from: source, from_edge: first.opposite(), to: node, to_edge: first.opposite(), after: back },
                Measure::Quiet { vector: format!("v({})", output.to_lowercase()), level: case.output_edge.start_level() },
            ],
        };
        Ok((job, first))
    }
}

pub fn run(corner: &Corner) -> Result<Vec<PinVerdict>, String> {
    let library = crate::paths::library_path(corner.name);
    let written = written_capacitances(&library)?;
    let mut names: Vec<String> = written.iter().map(|(cell, ..)| cell.clone()).collect();
    names.dedup();
    let cells = names.iter().map(|name| Cell::load(&cell_path(name))).collect::<Result<Vec<_>, _>>()?;
    let benches = benches(&cells, corner, Grids::load(corner)?.thresholds()?, &Default::default())?;

    // Try each pin from every candidate state; the output must stay still
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for (cell, pin, rise, fall) in &written {
        let bench = benches.iter().find(|bench| &bench.cell.name == cell).unwrap();
        let output = bench.harness.outputs.first().ok_or_else(|| format!("{} has no output", cell))?;
        for case in quiet_candidates(bench.cell) {
            let (job, first) = bench.rc_job(jobs.len() as u64, pin, case, output)?;
            jobs.push(job);
            keys.push((cell.clone(), pin.clone(), *rise, *fall, first));
        }
    }

    // Hold the jobs to the count of the CI plan, which counts every input of each cell
    let counted: Runs = cells.iter().map(count).sum();
    let (mut stage, plan, workers) = hold_batch("capacitance check", Runs::of(Kind::Rc, jobs.len()), &counted, cells.len(), false)?;
    println!(
        "capacitance: planned {} transients and {} model loads ({:.0} core-seconds) on {} pins and {} workers",
        plan.transients(),
        plan.loads,
        plan.core_seconds(),
        written.len(),
        workers
    );
    let results = simulate(jobs, "capacitance check", &mut stage)?;
    println!("capacitance: {}", stage.totals());

    let mut verdicts = Vec::new();
    for (cell, pin, rise, fall) in &written {
        let quiet = keys
            .iter()
            .zip(&results)
            .find(|((key_cell, key_pin, ..), result)| key_cell == cell && key_pin == pin && result.ok());
        let Some(((.., first), result)) = quiet else {
            return Err(format!("{}: no state leaves the output still while {} steps", cell, pin));
        };
        let (rise_delay, fall_delay) = match first {
            Edge::Rise => (result.values[0], result.values[1]),
            Edge::Fall => (result.values[1], result.values[0]),
        };
        verdicts.push(PinVerdict { cell: cell.clone(), pin: pin.clone(), edge: Edge::Rise, written: *rise, measured: rc_capacitance(rise_delay) });
        verdicts.push(PinVerdict { cell: cell.clone(), pin: pin.clone(), edge: Edge::Fall, written: *fall, measured: rc_capacitance(fall_delay) });
    }
    Ok(verdicts)
}

/// Pin transients of the check on a cell, as many as characterisation runs:
/// each input from every quiet candidate state.
pub fn count(cell: &Cell) -> Runs {
    Runs::of(Kind::Rc, pin_transients(cell, cell.inputs().count()))
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let verdicts = run(corner)?;
    println!("{:<28} {:<8} {:<5} {:>12} {:>12} {:>7}  verdict", "cell", "pin", "edge", "written fF", "RC fF", "ratio");
    for verdict in &verdicts {
        println!(
            "{:<28} {:<8} {:<5} {:>12.4} {:>12.4} {:>7.3}  {}",
            verdict.cell,
            verdict.pin,
            verdict.edge.name(),
            verdict.written * 1e15,
            verdict.measured * 1e15,
            verdict.ratio(),
            if verdict.passes() { "pass" } else { "MISS" }
        );
    }
    if let Some(worst) = worst(&verdicts) {
        println!("capacitance: worst ratio {:.3} on {} {} {} (bound {} either way)", worst.ratio(), worst.cell, worst.pin, worst.edge.name(), BOUND_RATIO);
    }
    let misses = verdicts.iter().filter(|verdict| !verdict.passes()).count();
    if misses == 0 {
        Ok(())
    } else {
        Err(crate::Failure::new(format!("{} pin capacitances disagree with their RC delay by more than {}", misses, BOUND_RATIO)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn verdict(written: f64, measured: f64) -> PinVerdict {
        PinVerdict { cell: "sky130_fd_sc_hd__dfrtp_1".into(), pin: "CLK".into(), edge: Edge::Rise, written, measured }
    }

    #[test]
    fn bound_just_inside_and_just_past_both_ways() {
        println!("capacitance: ratios 1.299 and 1/1.299 pass, 1.301 and 1/1.301 fail");
        assert!(verdict(1.0e-15, 1.299e-15).passes());
        assert!(!verdict(1.0e-15, 1.301e-15).passes());
        assert!(verdict(1.299e-15, 1.0e-15).passes());
        assert!(!verdict(1.301e-15, 1.0e-15).passes());
        assert!(!verdict(1.0e-15, 2.0e-15).passes());
        assert!(!verdict(2.0e-15, 1.0e-15).passes());
    }

    #[test]
    fn zero_or_missing_values_fail() {
        println!("capacitance: a zero written value and a zero measurement fail");
        assert!(!verdict(0.0, 1.0e-15).passes());
        assert!(!verdict(1.0e-15, 0.0).passes());
    }

    #[test]
    fn worst_is_the_same_in_either_order() {
        println!("capacitance: worst of a 1.1 ratio and a 1/1.2 ratio, both orders");
        let small = verdict(1.0e-15, 1.1e-15);
        let large = verdict(1.2e-15, 1.0e-15);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst(&[large.clone(), small]), Some(&large));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn rc_delay_of_two_femtofarads() {
        println!("capacitance: 50 kOhm and 2 fF reach 50% after 69.3 ps");
        let delay = 50e3 * 2e-15 * std::f64::consts::LN_2;
        assert!((rc_capacitance(delay) - 2e-15).abs() < 1e-24);
    }

    #[test]
    fn a_library_without_pin_capacitance_fails() {
        println!("capacitance: a missing file and a pin without rise_capacitance fail");
        assert!(written_capacitances(std::path::Path::new("tests/cases/no_such.lib")).is_err());
        assert!(written_capacitances(std::path::Path::new("tests/cases/small.lib")).is_err());
    }
}
