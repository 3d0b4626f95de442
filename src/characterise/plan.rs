// Jobs of one characterisation

use crate::cell::{Arc, Case, Cell, Edge};
use crate::characterise::job::Job;
use crate::harness::{Harness, Stimulus, EDGE_START};
use crate::measure::{Measure, Thresholds};
use std::path::PathBuf;

/// Accepted time points of one transient before it is halted.
pub const MAX_POINTS: usize = 200_000;

/// Longest run of one point: its first stop time doubled three times.
pub const RERUNS: usize = 3;

/// Input transition used for pin capacitance, seconds.
pub const CAPACITANCE_SLEW: f64 = 100e-12;

pub fn is_delay_arc(arc: &Arc) -> bool {
    matches!(
        arc.timing_type.as_str(),
        "rising_edge" | "falling_edge" | "clear" | "preset" | "combinational" | "combinational_rise" | "combinational_fall"
    )
}

/// One cell loaded for simulation.
pub struct Bench<'a> {
    pub cell: &'a Cell,
    pub harness: Harness,
    pub deck: PathBuf,
    pub thresholds: Thresholds,
}

/// Figures of one delay point: delay, transition, the stop time of its last
/// run and the reruns it took.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub transition: f64,
    pub stop: f64,
    pub reruns: usize,
}

/// Figures of a point, or the message that names why it failed.
pub type Outcome = Result<Figures, String>;

/// Where one delay job sits in its tables.
#[derive(Clone, Debug)]
pub struct Point {
    pub arc: usize,
    pub case: usize,
    pub slew: f64,
    pub load: f64,
    pub stop: f64,
    pub tries: usize,
}

impl Bench<'_> {
    fn base_stimulus(&self, case: &Case) -> Stimulus {
        let mut stimulus = Stimulus::default();
        for (pin, level) in &case.inputs {
            stimulus.hold(pin, *level, self.thresholds.vdd);
        }
        stimulus.storage = case.loop_nets.clone();
        stimulus
    }

    /// A delay and transition job: the related pin ramps from its start level,
    /// every other input holds, and the output is loaded.
    pub fn delay_job(&self, id: u64, arc: &Arc, case: &Case, slew: f64, load: f64, stop: f64) -> Result<Job, String> {
        let mut stimulus = self.base_stimulus(case);
        let length = self.thresholds.ramp_length(slew, case.related_edge);
        stimulus.ramp(&arc.related_pin, case.related_edge.start_level(), EDGE_START, length, self.thresholds.vdd);
        stimulus.loads.insert(arc.pin.clone(), load);
        let from = format!("v({})", arc.related_pin.to_lowercase());
        let to = format!("v({})", arc.pin.to_lowercase());
        Ok(Job {
            id,
            deck: self.deck.clone(),
            commands: self.harness.commands(&stimulus)?,
            step: step_for(length),
            stop,
            max_points: MAX_POINTS,
            thresholds: self.thresholds,
            measures: vec![
                Measure::Delay { from, from_edge: case.related_edge, to: to.clone(), to_edge: case.output_edge, after: EDGE_START },
                Measure::Slew { vector: to.clone(), edge: case.output_edge, after: EDGE_START },
                Measure::Settles { vector: to, level: case.output_edge.end_level() },
            ],
        })
    }

    /// A pin capacitance job: the pin ramps away and back from the state of `case`,
    /// and the output must stay where it started. Charge is taken over each ramp
    /// only, as a driver sees it; what internal nodes pull through the gate after
    /// the ramp has ended comes too late to slow the driver.
    pub fn capacitance_job(&self, id: u64, pin: &str, case: &Case, start_level: u8, output: &str, output_level: u8) -> Result<Job, String> {
        let mut stimulus = self.base_stimulus(case);
        let length = self.thresholds.ramp_length(CAPACITANCE_SLEW, Edge::Rise);
        let back = EDGE_START + length + 2e-9;
        stimulus.round_trip(pin, start_level, EDGE_START, back, length, self.thresholds.vdd);
        let current = format!("i(v{})", pin.to_lowercase());
        let watched = format!("v({})", output.to_lowercase());
        Ok(Job {
            id,
            deck: self.deck.clone(),
            commands: self.harness.commands(&stimulus)?,
            step: step_for(length),
            stop: back + length + 1e-9,
            max_points: MAX_POINTS,
            thresholds: self.thresholds,
            measures: vec![
                Measure::Charge { vector: current.clone(), start: EDGE_START, end: EDGE_START + length },
                Measure::Charge { vector: current, start: back, end: back + length },
                Measure::Quiet { vector: watched, level: output_level },
            ],
        })
    }
}

/// Print interval and largest step of a transient whose input ramps over `length`.
pub fn step_for(length: f64) -> f64 {
    (length / 100.0).clamp(1e-12, 5e-12)
}

/// First stop time of a point: the ramp, then twice the neighbour's delay and
/// transition scaled up by the load ratio, or 1 ns where there is no neighbour.
pub fn stop_time(length: f64, neighbour: Option<(f64, f64, f64)>, load: f64) -> f64 {
    let after_ramp = match neighbour {
        Some((delay, transition, neighbour_load)) if neighbour_load > 0.0 => {
            let scale = (load / neighbour_load).max(1.0);
            2.0 * (delay.max(0.0) + transition) * scale + 0.2e-9
        }
        _ => 1e-9,
    };
    EDGE_START + length + after_ramp
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stop_time_grows_with_the_neighbour_and_the_load() {
        println!("plan: stop time from the neighbouring point");
        let first = stop_time(2.5e-9, None, 0.5e-15);
        assert!((first - (EDGE_START + 3.5e-9)).abs() < 1e-15);
        let near = stop_time(2.5e-9, Some((1.0e-9, 0.5e-9, 65.9e-15)), 65.9e-15);
        let far = stop_time(2.5e-9, Some((1.0e-9, 0.5e-9, 65.9e-15)), 174.9e-15);
        assert!(far > near, "{} {}", near, far);
        assert!((near - (EDGE_START + 2.5e-9 + 3.2e-9)).abs() < 1e-15);
    }

    #[test]
    fn steps_stay_between_one_and_five_picoseconds() {
        println!("plan: step clamps");
        assert_eq!(step_for(16.7e-12), 1e-12);
        assert_eq!(step_for(2.5e-9), 5e-12);
        assert!((step_for(300e-12) - 3e-12).abs() < 1e-18);
    }
}
