// Jobs of one characterisation

use crate::cell::{extracted_net, Arc, Case, Cell, Edge, EdgeState, PinEdge, Walk};
use crate::pool::job::{Job, Kind};
use crate::characterise::results::Window;
use crate::harness::{Harness, Stimulus, EDGE_START};
use crate::measure::{Measure, Thresholds};
use std::path::PathBuf;

/// Largest time step of a delay job whose output edge may be slow. The deck's
/// charge and truncation tolerances shorten the step wherever a node moves
/// fast, so the largest step holds in the gaps, the tails and the slow part of
/// a slow output edge, whose 20 to 80% times it then sets.
pub const DELAY_STEP: f64 = 20e-12;

/// Largest time step of a job whose timed edges are all fast, and of a hidden
/// power job, which times no edge. At 100 ps a 0.6 to 1 ns output transition
/// moved by up to 0.35% against the 20 ps step, and a faster one by no more
/// than 0.1 ps or 0.22%, in a four-worker library run of the tree before
/// fb92ea7 against the library of 550e936.
pub const QUIET_STEP: f64 = 100e-12;

/// Output transition from which a delay job keeps DELAY_STEP.
pub const SLOW_EDGE: f64 = 0.3e-9;

/// Largest time step of a delay job whose output transition is expected to be
/// `transition`: DELAY_STEP for a slow edge, else QUIET_STEP. A point run at
/// QUIET_STEP whose output edge turns out slow is run again at DELAY_STEP, so
/// an estimate that is missing or low costs a run and never a figure.
pub fn delay_step(transition: Option<f64>) -> f64 {
    match transition {
        Some(transition) if !(transition < SLOW_EDGE) => DELAY_STEP,
        _ => QUIET_STEP,
    }
}

/// True when a point timed at `step` gave a slow output edge that the
/// larger step may not have timed closely.
pub fn needs_finer_step(step: f64, transition: f64) -> bool {
    step > DELAY_STEP && !(transition < SLOW_EDGE)
}

/// Output transition expected at `load` from the points at the two next
/// smaller loads of the same row: a straight line through both, or, with one
/// point, its transition scaled up by the load ratio.
pub fn expected_transition(nearer: Option<(f64, f64)>, farther: Option<(f64, f64)>, load: f64) -> Option<f64> {
    let (near_load, near) = nearer?;
    match farther {
        Some((far_load, far)) if near_load > far_load => Some(near + (near - far) / (near_load - far_load) * (load - near_load)),
        _ => Some(near * (load / near_load).max(1.0)),
    }
}

/// Largest time step of a pin capacitance job, whose charge is integrated
/// over the input ramp alone.
pub const CAPACITANCE_STEP: f64 = 20e-12;

/// Full-swing ramp of each walk move, seconds.
pub const WALK_RAMP: f64 = 0.1e-9;

/// Time after a walk move that leaves every output still.
pub const WALK_QUIET: f64 = 0.5e-9;

/// Time after a walk move that can move an output, in settle times. The move
/// can be the opposite output edge, which may be over twice as slow as the
/// measured one (dlxtp_1 Q at 160 fF: 1.70 ns rising, 0.68 ns falling).
pub const MOVING_SETTLES: f64 = 3.0;

/// Least time after every move of a walk on a plain bench.
pub const PLAIN_GAP: f64 = 2e-9;

/// Least time after the last walk move, before the measured edge, so that
/// the walk's current is under 10 nA when the edge's energy window opens. A
/// quiet move still draws over 1 uA 0.5 ns later (dfrtp_1 D fall). Of 630
/// dfrtp_1 and dlxtp_1 points, 20 still drew up to 17 nA 2 ns after the last
/// move, and up to 12.5 nA 4 ns after it.
pub const WALK_LAST: f64 = 8e-9;

/// Least time after a measured ramp whose energy is integrated. A node left
/// floating by the edge can keep the supply current above 10 nA for over 2 ns
/// (dlxtp_1 GATE to Q fall at 5 fF: 28 nA 0.7 ns after Q falls, 10.7 nA after 2 ns).
pub const WINDOW_TAIL: f64 = 6e-9;

/// Time after a measured ramp whose energy is integrated, in settle times. A
/// rising output nears its rail slowly, and its load current falls under
/// 10 nA later than the output settles for a delay (dfrtp_1 CLK to Q rise at
/// 1.5 ns and 175 fF: a window of 11.6 ns from the ramp's start).
pub const WINDOW_SETTLES: f64 = 1.5;

/// How far a storage net may sit from its rail when the measured edge starts,
/// as a share of the supply: it must be on its own side of 40% and 60%.
pub const STORAGE_WITHIN: f64 = 0.4;

/// How far the output may sit from its rail when the measured edge starts.
pub const OUTPUT_WITHIN: f64 = 0.02;

/// Accepted time points of one transient before it is halted.
pub const MAX_POINTS: usize = 200_000;

/// Input transition used for pin capacitance, seconds.
pub const CAPACITANCE_SLEW: f64 = 100e-12;

/// Load on every output while an input's hidden power is measured: the
/// smallest load of the shipped tables. The output stays still, so the load
/// holds its charge.
pub const HIDDEN_LOAD: f64 = 0.5e-15;

/// Settle time of a hidden power job before any rerun: the time given after
/// each walk move that moves an output is MOVING_SETTLES of it.
pub const HIDDEN_SETTLE: f64 = 1e-9;

pub fn is_delay_arc(arc: &Arc) -> bool {
    is_delay_type(&arc.timing_type)
}

/// Timing types whose tables are delays and transitions.
pub fn is_delay_type(timing_type: &str) -> bool {
    matches!(timing_type, "rising_edge" | "falling_edge" | "clear" | "preset" | "combinational" | "combinational_rise" | "combinational_fall")
}

/// One cell loaded for simulation. A plain bench has no forcing switches and
/// leaves at least PLAIN_GAP after every walk move.
pub struct Bench<'a> {
    pub cell: &'a Cell,
    pub harness: Harness,
    pub deck: PathBuf,
    pub thresholds: Thresholds,
    /// supply current of each steady state of the cell, where it is known
    pub leakage: Vec<Option<f64>>,
}

/// Figures of one delay point: delay, transition, the settle time of its last
/// run, the reruns it took and its energy window.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub delay: f64,
    pub transition: f64,
    pub settle: f64,
    pub reruns: usize,
    pub window: Option<Window>,
}

/// Place of the window's values in a delay job's results: delay, transition
/// and the output's last level come first.
pub const WINDOW_VALUES: usize = 3;

/// Charge that the sources of a window may leave over, as a share of the
/// largest charge among them. A source missing from the sum leaves its whole charge.
pub const BALANCE_SHARE: f64 = 1e-3;

/// Refuse a window whose sources' charges do not sum to zero, which a source
/// that is wired or integrated wrongly would leave.
pub fn balanced(window: &Window, sources: &[crate::harness::Source]) -> Result<(), String> {
    if window.charges.len() != sources.len() {
        return Err(format!("the window holds {} charges for {} sources", window.charges.len(), sources.len()));
    }
    let largest = window.charges.iter().fold(0.0f64, |largest, charge| largest.max(charge.abs()));
    let left = window.imbalance(sources);
    if left.abs() <= BALANCE_SHARE * largest {
        Ok(())
    } else {
        Err(format!("the sources' charges leave {:.3e} C over, more than {}% of the largest, {:.3e} C", left, BALANCE_SHARE * 100.0, largest))
    }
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
    /// time given after the measured ramp, and after each walk move that moves an output
    pub settle: f64,
    pub tries: usize,
    /// output transition expected from the neighbouring point or the written
    /// table, which sets the largest step; None where there is no estimate
    pub transition: Option<f64>,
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

    /// A delay and transition job: the case's walk takes the cell into its
    /// state with real edges, then the related pin ramps from its start level
    /// and the output is loaded. A walk move that can move an output is given
    /// MOVING_SETTLES times `settle`, the last move at least WALK_LAST, and the
    /// measured ramp its `tail`, long enough for the energy window to close.
    /// On a plain bench the job integrates no window and runs as a walk check run.
    pub fn delay_job(&self, id: u64, arc: &Arc, case: &Case, slew: f64, load: f64, settle: f64) -> Result<Job, String> {
        let window = !self.harness.is_plain();
        let mut job = self.timed_job(id, arc, case, slew, load, settle, window)?;
        job.kind = if window { Kind::Delay } else { Kind::Walk };
        Ok(job)
    }

    /// A confirmation job: the delay job's walk and edge with no energy
    /// window, so the last walk move and the measured ramp are each given the
    /// settle time alone. It only needs the output to cross and settle, so it
    /// takes the larger step.
    pub fn confirm_job(&self, id: u64, arc: &Arc, case: &Case, slew: f64, load: f64, settle: f64) -> Result<Job, String> {
        let mut job = self.timed_job(id, arc, case, slew, load, settle, false)?;
        job.kind = Kind::Confirmation;
        job.step = QUIET_STEP;
        Ok(job)
    }

    #[allow(clippy::too_many_arguments)]
    fn timed_job(&self, id: u64, arc: &Arc, case: &Case, slew: f64, load: f64, settle: f64, window: bool) -> Result<Job, String> {
        let walk = case
            .walk
            .as_ref()
            .ok_or_else(|| format!("{} {}->{}: a case has no walk; run uxar discover again", self.cell.name, arc.related_pin, arc.pin))?;
        let name = format!("{} {}->{}", self.cell.name, arc.related_pin, arc.pin);
        let (mut stimulus, edge, length) = self.walk_then_ramp(walk, settle, window, &arc.related_pin, case.related_edge, slew, &name)?;
        stimulus.loads.insert(arc.pin.clone(), load);

        // Check the state that the walk reached, then measure from the edge
        let from = format!("v({})", arc.related_pin.to_lowercase());
        let to = format!("v({})", arc.pin.to_lowercase());
        let mut measures = vec![
            Measure::Delay { from, from_edge: case.related_edge, to: to.clone(), to_edge: case.output_edge, after: edge },
            Measure::Slew { vector: to.clone(), edge: case.output_edge, after: edge },
            Measure::Settles { vector: to.clone(), level: case.output_edge.end_level() },
        ];

        // Integrate every source over the edge's window
        if window {
            let leakage = case
                .after
                .and_then(|state| self.leakage.get(state).copied().flatten())
                .ok_or_else(|| format!("{} {}->{}: the state after the edge has no leakage to settle to", self.cell.name, arc.related_pin, arc.pin))?;
            measures.push(self.window(edge, edge + length, vec![(to.clone(), case.output_edge)], leakage, None));
        }
        for (net, level) in &case.loop_nets {
            measures.push(Measure::Level { vector: format!("v(xdut.{})", extracted_net(net)), at: edge, level: *level, within: STORAGE_WITHIN });
        }
        measures.push(Measure::Level { vector: to, at: edge, level: case.output_edge.start_level(), within: OUTPUT_WITHIN });
        Ok(Job {
            id,
            analysis: Default::default(),
            kind: Kind::Delay,
            units: 1,
            deck: self.deck.clone(),
            commands: self.harness.commands(&stimulus)?,
            step: DELAY_STEP,
            stop: edge + length + tail(settle, window),
            max_points: MAX_POINTS,
            thresholds: self.thresholds,
            measures,
        })
    }

    /// A hidden power job: the walk takes the cell into the state before the
    /// pin edge with real edges, then the pin ramps at each of `slews` in turn
    /// with every output loaded by HIDDEN_LOAD. Where moving the pin back
    /// returns the cell to the state, the walk is followed by the pin's edge at
    /// WALK_RAMP, and every edge, measured or not, is held for the window's
    /// tail, moved back at WALK_RAMP and followed by at least WALK_LAST before
    /// the next. Every measured ramp then follows the same history, and one
    /// walk serves every slew. Each window must close before its pin moves
    /// back. Each loop net and output must hold its level when each ramp
    /// starts, and each output before each return and at the end. The windows
    /// come first among the job's values.
    pub fn hidden_job(&self, id: u64, pin_edge: &PinEdge, entry: &EdgeState, slews: &[f64], settle: f64) -> Result<Job, String> {
        let vdd = self.thresholds.vdd;
        let name = format!("{} {} from state {}", self.cell.name, pin_edge.name(), entry.before);
        if self.harness.is_plain() {
            return Err(format!("{}: a hidden power job integrates its window, which a plain bench does not", name));
        }
        if entry.switches {
            return Err(format!("{}: the edge moves an output, so its energy belongs to an output arc", name));
        }
        if slews.is_empty() {
            return Err(format!("{}: no slew to run", name));
        }
        let back = self.cell.return_edge(pin_edge, entry);
        if slews.len() > 1 && back.is_none() {
            return Err(format!("{}: moving the pin back does not return the cell to the state, so its slews cannot share a run", name));
        }
        let state = self.cell.states.get(entry.before).ok_or_else(|| format!("{}: no such state", name))?;
        let walk = entry.walk.as_ref().ok_or_else(|| format!("{}: the state has no walk; run uxar discover again", name))?;

        // Walk in, then the first ramp: an unmeasured edge at WALK_RAMP where the pin returns
        let (lower, upper) = self.thresholds.slew(pin_edge.edge);
        let first = if back.is_some() { WALK_RAMP * (upper - lower) / self.thresholds.slew_derate } else { slews[0] };
        let (mut stimulus, start, length) = self.walk_then_ramp(walk, settle, true, &pin_edge.pin, pin_edge.edge, first, &name)?;
        let mut ramps: Vec<(f64, f64, bool)> = vec![(start, length, back.is_none())];
        for pin in state.outputs.keys() {
            stimulus.loads.insert(pin.clone(), HIDDEN_LOAD);
        }

        // Hold each edge for the window's tail, move the pin back, then ramp it again
        let measured_after: &[f64] = if back.is_some() { slews } else { &[] };
        let mut returns = Vec::new();
        for slew in measured_after {
            let (last_start, last_length, _) = *ramps.last().unwrap();
            let back_at = last_start + last_length + tail(settle, true);
            let gap = if back.is_some_and(|back| back.switches) { (MOVING_SETTLES * settle).max(WALK_LAST) } else { WALK_LAST.max(settle) };
            let next = back_at + WALK_RAMP + gap;
            let next_length = self.thresholds.ramp_length(*slew, pin_edge.edge);
            let waveform = stimulus.waveforms.get_mut(&pin_edge.pin).unwrap();
            let (start_level, end_level) = (pin_edge.edge.start_level() as f64 * vdd, pin_edge.edge.end_level() as f64 * vdd);
            waveform.extend([(back_at, end_level), (back_at + WALK_RAMP, start_level), (next, start_level), (next + next_length, end_level)]);
            returns.push(back_at);
            ramps.push((next, next_length, true));
        }

        // Measure each window before its return, then the levels
        let leakage = self.leakage.get(entry.after).copied().flatten().ok_or_else(|| format!("{}: the state after the edge has no leakage to settle to", name))?;
        let crossings: Vec<(String, Edge)> = entry.moves.iter().map(|(net, edge)| (format!("v(xdut.{})", extracted_net(net)), *edge)).collect();
        let mut measures = Vec::new();
        for (index, &(start, length, measured)) in ramps.iter().enumerate() {
            if measured {
                measures.push(self.window(start, start + length, crossings.clone(), leakage, returns.get(index).copied()));
            }
        }
        for &(start, _, measured) in &ramps {
            if !measured {
                continue;
            }
            for (net, level) in &state.loop_nets {
                measures.push(Measure::Level { vector: format!("v(xdut.{})", extracted_net(net)), at: start, level: *level, within: STORAGE_WITHIN });
            }
            for (pin, level) in &state.outputs {
                measures.push(Measure::Level { vector: format!("v({})", pin.to_lowercase()), at: start, level: *level, within: OUTPUT_WITHIN });
            }
        }
        for (pin, level) in &state.outputs {
            for &back_at in &returns {
                measures.push(Measure::Level { vector: format!("v({})", pin.to_lowercase()), at: back_at, level: *level, within: OUTPUT_WITHIN });
            }
            measures.push(Measure::Settles { vector: format!("v({})", pin.to_lowercase()), level: *level });
        }
        let (last_start, last_length, _) = *ramps.last().unwrap();
        Ok(Job {
            id,
            analysis: Default::default(),
            kind: Kind::Hidden,
            units: measured_after.len().max(1),
            deck: self.deck.clone(),
            commands: self.harness.commands(&stimulus)?,
            step: QUIET_STEP,
            stop: last_start + last_length + tail(settle, true),
            max_points: MAX_POINTS,
            thresholds: self.thresholds,
            measures,
        })
    }

    /// Waveforms of a walk into a state, then a ramp of `pin` on `edge`. A walk
    /// move that can move an output is given MOVING_SETTLES times `settle`,
    /// and the last move at least WALK_LAST before a ramp whose energy is
    /// integrated, `settle` before one that is only timed, or PLAIN_GAP on a
    /// plain bench. Returns the waveforms, the ramp's start and its length.
    #[allow(clippy::too_many_arguments)]
    fn walk_then_ramp(&self, walk: &Walk, settle: f64, window: bool, pin: &str, edge: Edge, slew: f64, name: &str) -> Result<(Stimulus, f64, f64), String> {
        let vdd = self.thresholds.vdd;
        let moving = MOVING_SETTLES * settle;
        let last = if window { WALK_LAST.max(settle) } else { settle };
        let (mut stimulus, start) = if self.harness.is_plain() {
            walked(walk, PLAIN_GAP, moving.max(PLAIN_GAP), PLAIN_GAP, vdd)?
        } else {
            let (mut stimulus, start) = walked(walk, WALK_QUIET, moving, last, vdd)?;
            stimulus.storage = walk.loop_nets.clone();
            (stimulus, start)
        };

        // Add the measured ramp to the pin's waveform
        let length = self.thresholds.ramp_length(slew, edge);
        let waveform = stimulus.waveforms.get_mut(pin).ok_or_else(|| format!("{}: no input {}", self.cell.name, pin))?;
        let (_, last) = *waveform.last().unwrap();
        if (last - edge.start_level() as f64 * vdd).abs() > 1e-9 {
            return Err(format!("{}: the walk leaves {} at {} V, not at its start level", name, pin, last));
        }
        waveform.push((start, last));
        waveform.push((start + length, edge.end_level() as f64 * vdd));
        Ok((stimulus, start, length))
    }

    /// The energy window of an edge over every source of the harness.
    fn window(&self, start: f64, ramp_end: f64, crossings: Vec<(String, Edge)>, leakage: f64, until: Option<f64>) -> Measure {
        let sources = self.harness.sources();
        Measure::Window {
            start,
            ramp_end,
            crossings,
            supply: sources.iter().filter(|source| source.is_supply()).map(|source| source.vector.clone()).collect(),
            leakage,
            sources: sources.into_iter().map(|source| source.vector).collect(),
            until,
        }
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
            analysis: Default::default(),
            kind: Kind::Capacitance,
            units: 1,
            deck: self.deck.clone(),
            commands: self.harness.commands(&stimulus)?,
            step: CAPACITANCE_STEP,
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

/// Time a delay job runs after its measured ramp: the settle time, or for a
/// job that integrates energy, WINDOW_SETTLES of it and at least WINDOW_TAIL.
pub fn tail(settle: f64, window: bool) -> f64 {
    if window { (WINDOW_SETTLES * settle).max(WINDOW_TAIL) } else { settle }
}

/// Settle time of a point's rerun. It doubles from at least WINDOW_TAIL, so
/// that the time after the ramp at least doubles on every rerun, the energy
/// window's included.
pub fn rerun_settle(settle: f64) -> f64 {
    settle.max(WINDOW_TAIL) * 2.0
}

/// Input waveforms of a walk, each move a WALK_RAMP ramp, the first at
/// EDGE_START. A move that can move an output is followed by `moving`, any
/// other by `quiet`, and the last by at least `last`. Returns the waveforms
/// and the time the measured edge starts.
pub fn walked(walk: &Walk, quiet: f64, moving: f64, last: f64, vdd: f64) -> Result<(Stimulus, f64), String> {
    let mut stimulus = Stimulus::default();
    for (pin, level) in &walk.start {
        stimulus.hold(pin, *level, vdd);
    }
    let mut time = EDGE_START;
    for (index, step) in walk.steps.iter().enumerate() {
        let waveform = stimulus.waveforms.get_mut(&step.pin).ok_or_else(|| format!("the walk moves {}, which has no start level", step.pin))?;
        let (_, level) = *waveform.last().unwrap();
        let target = step.level as f64 * vdd;
        if (level - target).abs() < 1e-9 {
            return Err(format!("the walk moves {} to {}, where it already is", step.pin, step.level));
        }
        waveform.push((time, level));
        waveform.push((time + WALK_RAMP, target));
        let gap = if step.moves_output { moving } else { quiet };
        time += if index + 1 == walk.steps.len() { gap.max(last) } else { gap };
    }
    Ok((stimulus, time))
}

/// First settle time of a point: twice the neighbour's delay and transition
/// scaled up by the load ratio, or 1 ns where there is no neighbour.
pub fn settle_time(neighbour: Option<(f64, f64, f64)>, load: f64) -> f64 {
    match neighbour {
        Some((delay, transition, neighbour_load)) if neighbour_load > 0.0 => {
            let scale = (load / neighbour_load).max(1.0);
            2.0 * (delay.max(0.0) + transition) * scale + 0.2e-9
        }
        _ => 1e-9,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pool::limits::RERUNS;

    #[test]
    fn settle_time_grows_with_the_neighbour_and_the_load() {
        println!("plan: settle time from the neighbouring point");
        let first = settle_time(None, 0.5e-15);
        assert!((first - 1e-9).abs() < 1e-15);
        let near = settle_time(Some((1.0e-9, 0.5e-9, 65.9e-15)), 65.9e-15);
        let far = settle_time(Some((1.0e-9, 0.5e-9, 65.9e-15)), 174.9e-15);
        assert!(far > near, "{} {}", near, far);
        assert!((near - 3.2e-9).abs() < 1e-15);
    }

    fn walk(steps: &[(&str, u8, bool)]) -> Walk {
        Walk {
            start: [("D".to_string(), 1), ("GATE".to_string(), 1)].into(),
            loop_nets: [("a_560_47#".to_string(), 1)].into(),
            steps: steps.iter().map(|&(pin, level, moves_output)| crate::cell::Step { pin: pin.into(), level, moves_output }).collect(),
        }
    }

    #[test]
    fn a_walk_gives_quiet_and_moving_moves_their_own_gaps() {
        println!("plan: D falls and moves Q, GATE falls, D rises and is given the last gap, then the edge");
        let (stimulus, edge) = walked(&walk(&[("D", 0, true), ("GATE", 0, false), ("D", 1, false)]), 0.5e-9, 3e-9, 2e-9, 1.8).unwrap();
        assert!((edge - (EDGE_START + 3e-9 + 0.5e-9 + 2e-9)).abs() < 1e-15, "{}", edge);
        let d = &stimulus.waveforms["D"];
        assert_eq!(d.len(), 5);
        assert_eq!(d[1], (EDGE_START, 1.8));
        assert_eq!(d[2], (EDGE_START + WALK_RAMP, 0.0));
        assert!((d[3].0 - (EDGE_START + 3.5e-9)).abs() < 1e-15 && d[4].1 == 1.8);
        let gate = &stimulus.waveforms["GATE"];
        assert!((gate[1].0 - (EDGE_START + 3e-9)).abs() < 1e-15 && gate[2].1 == 0.0);
    }

    #[test]
    fn an_empty_walk_puts_the_edge_at_the_start() {
        println!("plan: no moves, the edge starts at EDGE_START");
        let (stimulus, edge) = walked(&walk(&[]), 0.5e-9, 3e-9, 2e-9, 1.8).unwrap();
        assert_eq!(edge, EDGE_START);
        assert_eq!(stimulus.waveforms["D"], vec![(0.0, 1.8)]);
    }

    #[test]
    fn a_garbled_walk_fails() {
        println!("plan: a move to the level a pin holds, and a move of an unknown pin, fail");
        assert!(walked(&walk(&[("D", 1, false)]), 0.5e-9, 3e-9, 2e-9, 1.8).unwrap_err().contains("already"));
        assert!(walked(&walk(&[("SCE", 1, false)]), 0.5e-9, 3e-9, 2e-9, 1.8).unwrap_err().contains("SCE"));
    }

    #[test]
    fn a_case_without_a_walk_or_with_a_wrong_one_fails() {
        println!("plan: no walk, and a walk that leaves GATE high before its rise, both fail");
        let mut cell = crate::harness::tests::latch();
        let path = crate::harness::tests::netlist(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\nX1 a_560_47 a_713_21 VGND VNB nfet w=1\n.ends\n");
        let corner = &crate::kit::CORNERS[0];
        let case = Case {
            related_edge: Edge::Rise,
            output_edge: Edge::Rise,
            inputs: [("D".to_string(), 1), ("GATE".to_string(), 0)].into(),
            loop_nets: [("a_560_47#".to_string(), 0), ("a_713_21#".to_string(), 1)].into(),
            walk: None,
            after: None,
        };
        let arc = Arc {
            related_pin: "GATE".into(),
            pin: "Q".into(),
            timing_type: "rising_edge".into(),
            timing_sense: "positive_unate".into(),
            when: None,
            cases: vec![case.clone()],
            confirmed: None,
            confirm_note: None,
        };
        cell.arcs.push(arc.clone());
        let bench = Bench {
            cell: &cell,
            harness: Harness::new(&cell, corner, &path).unwrap(),
            deck: path.clone(),
            thresholds: Thresholds::symmetric(1.8),
            leakage: Vec::new(),
        };
        let error = bench.delay_job(0, &arc, &case, 100e-12, 1e-15, 1e-9).unwrap_err();
        assert!(error.contains("no walk"), "{}", error);

        let mut wrong = case.clone();
        let mut walk = walk(&[("D", 0, true), ("D", 1, false)]);
        walk.loop_nets.insert("a_713_21#".into(), 0);
        wrong.walk = Some(walk.clone());
        let error = bench.delay_job(0, &arc, &wrong, 100e-12, 1e-15, 1e-9).unwrap_err();
        assert!(error.contains("not at its start level"), "{}", error);

        walk.steps.push(crate::cell::Step { pin: "GATE".into(), level: 0, moves_output: false });
        wrong.walk = Some(walk);
        let error = bench.delay_job(0, &arc, &wrong, 100e-12, 1e-15, 1e-9).unwrap_err();
        assert!(error.contains("no leakage"), "{}", error);

        println!("plan: with the leakage of the state after the edge, the job integrates its window");
        wrong.after = Some(1);
        let bench = Bench { leakage: vec![None, Some(5e-12)], ..bench };
        let job = bench.delay_job(0, &arc, &wrong, 100e-12, 1e-15, 1e-9).unwrap();
        let levels = job.measures.iter().filter(|measure| matches!(measure, Measure::Level { .. })).count();
        assert_eq!(levels, 3, "two storage nets and the output are checked at the edge");
        let Measure::Window { leakage, sources, supply, .. } = &job.measures[WINDOW_VALUES] else { panic!("no window after the delay measures") };
        assert_eq!(*leakage, 5e-12);
        assert_eq!(supply, &["i(vrail_vpwr)", "i(vrail_vpb)"]);
        assert!(sources.contains(&"i(vload_q)".to_string()) && sources.contains(&"i(vrail_vgnd)".to_string()));
        assert!(job.stop >= WINDOW_TAIL, "the window is given its least tail");
    }

    /// The latch fixture with D edges from two states: D rises with GATE low
    /// (Q still, and D's fall returns the latch there) and D falls with GATE
    /// high (Q moves).
    fn latch_with_edges() -> (Cell, PathBuf) {
        use crate::cell::{EdgeState, PinEdge, State};
        let mut cell = crate::harness::tests::latch();
        let path = crate::harness::tests::netlist("* latch with pin edges\n.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\nX1 a_560_47 a_713_21 VGND VNB nfet w=1\n.ends\n");
        let state = |d: u8, gate: u8, q: u8| State {
            inputs: [("D".to_string(), d), ("GATE".to_string(), gate)].into(),
            loop_nets: [("a_560_47#".to_string(), 1 - q), ("a_713_21#".to_string(), q)].into(),
            outputs: [("Q".to_string(), q)].into(),
        };
        cell.states = vec![state(0, 0, 0), state(1, 0, 0), state(1, 1, 1), state(0, 1, 0)];
        let walk = Walk { start: [("D".to_string(), 0), ("GATE".to_string(), 0)].into(), loop_nets: [("a_560_47#".to_string(), 1), ("a_713_21#".to_string(), 0)].into(), steps: Vec::new() };
        let entry = |before: usize, after: usize, switches: bool| EdgeState { before, after, switches, moves: Default::default(), walk: Some(walk.clone()) };
        cell.edges = vec![
            PinEdge { pin: "D".into(), edge: Edge::Rise, states: vec![entry(0, 1, false)] },
            PinEdge { pin: "D".into(), edge: Edge::Fall, states: vec![entry(1, 0, false), entry(2, 3, true)] },
        ];
        (cell, path)
    }

    #[test]
    fn the_slews_of_one_state_share_a_run_with_the_pin_moved_back_between_them() {
        println!("plan: D rises from state 0 at 10 ps, 100 ps and 1 ns in one run, falling back to state 0 between them");
        let (cell, path) = latch_with_edges();
        let bench = Bench {
            cell: &cell,
            harness: Harness::new(&cell, &crate::kit::CORNERS[0], &path).unwrap(),
            deck: path.clone(),
            thresholds: Thresholds::symmetric(1.8),
            leakage: vec![Some(5e-12); 4],
        };
        let rise = &cell.edges[0];
        let job = bench.hidden_job(0, rise, &rise.states[0], &[10e-12, 100e-12, 1e-9], HIDDEN_SETTLE).unwrap();
        let windows: Vec<(f64, Option<f64>)> =
            job.measures.iter().filter_map(|measure| if let Measure::Window { start, until, .. } = measure { Some((*start, *until)) } else { None }).collect();
        assert_eq!(windows.len(), 3, "one window for each slew");
        assert!(job.measures[..3].iter().all(|measure| matches!(measure, Measure::Window { .. })), "the windows come first");
        let length = |slew: f64| Thresholds::symmetric(1.8).ramp_length(slew, Edge::Rise);

        println!("plan: the empty walk is followed by an unmeasured 0.1 ns rise and its return, held as a measured one is");
        let primed = EDGE_START;
        assert!((windows[0].0 - (primed + WALK_RAMP + WINDOW_TAIL + WALK_RAMP + WALK_LAST)).abs() < 1e-15, "{:?}", windows);
        for (pair, slew) in windows.windows(2).zip([10e-12, 100e-12]) {
            let back_at = pair[0].0 + length(slew) + WINDOW_TAIL;
            assert_eq!(pair[0].1, Some(back_at), "a window must close before its pin moves back");
            assert!((pair[1].0 - (back_at + WALK_RAMP + WALK_LAST)).abs() < 1e-15, "{} {}", pair[1].0, back_at);
        }
        assert_eq!(windows[2].1, None, "the last window runs to the end");
        assert!((job.stop - (windows[2].0 + length(1e-9) + WINDOW_TAIL)).abs() < 1e-15);
        let levels = job.measures.iter().filter(|measure| matches!(measure, Measure::Level { .. })).count();
        assert_eq!(levels, 3 * 3 + 3, "two loop nets and Q at each ramp, and Q before each of the three returns");

        println!("plan: one slew of an edge that moves Q is refused, and so are two slews of an edge whose return misses the state");
        let fall = &cell.edges[1];
        assert!(bench.hidden_job(0, fall, &fall.states[1], &[10e-12], HIDDEN_SETTLE).unwrap_err().contains("moves an output"));
        let mut one_way = cell.clone();
        one_way.edges[1].states[0].after = 3;
        let bench = Bench { cell: &one_way, ..bench };
        let rise = &one_way.edges[0];
        assert!(bench.hidden_job(0, rise, &rise.states[0], &[10e-12, 1e-9], HIDDEN_SETTLE).unwrap_err().contains("cannot share a run"));
        assert!(bench.hidden_job(0, rise, &rise.states[0], &[10e-12], HIDDEN_SETTLE).is_ok());
        assert!(bench.hidden_job(0, rise, &rise.states[0], &[], HIDDEN_SETTLE).is_err());
    }

    #[test]
    fn a_slow_edge_takes_the_smaller_step() {
        println!("plan: transitions of 0.2999 and 0.3 ns, none, and a garbled one choose their steps");
        assert_eq!(delay_step(Some(0.2999e-9)), QUIET_STEP);
        assert_eq!(delay_step(Some(SLOW_EDGE)), DELAY_STEP);
        assert_eq!(delay_step(Some(1.2e-9)), DELAY_STEP);
        assert_eq!(delay_step(None), QUIET_STEP);
        assert_eq!(delay_step(Some(f64::NAN)), DELAY_STEP);

        println!("plan: a slow edge timed at 100 ps runs again, one timed at 20 ps or a fast one does not");
        assert!(needs_finer_step(QUIET_STEP, SLOW_EDGE));
        assert!(!needs_finer_step(QUIET_STEP, 0.2999e-9));
        assert!(!needs_finer_step(DELAY_STEP, 1.2e-9));
        assert!(needs_finer_step(QUIET_STEP, f64::NAN));
    }

    #[test]
    fn the_expected_transition_follows_the_two_smaller_loads() {
        println!("plan: 100 ps at 10 fF and 60 ps at 5 fF give 180 ps at 20 fF, whichever point comes first");
        let line = expected_transition(Some((10e-15, 100e-12)), Some((5e-15, 60e-12)), 20e-15).unwrap();
        assert!((line - 180e-12).abs() < 1e-18, "{}", line);
        let swapped = expected_transition(Some((5e-15, 60e-12)), Some((10e-15, 100e-12)), 20e-15).unwrap();
        assert!((swapped - 240e-12).abs() < 1e-18, "the nearer point alone scales by the load ratio: {}", swapped);

        println!("plan: the load check's dfrtp_1 CLK to Q fall, 293.4 ps at 65.9 fF, is slow at 174.9 fF and starts at 20 ps");
        let scaled = expected_transition(Some((65.9e-15, 293.4e-12)), None, 174.9e-15).unwrap();
        assert!((scaled - 778.7e-12).abs() < 0.1e-12, "{}", scaled);
        assert_eq!(delay_step(Some(scaled)), DELAY_STEP);
        assert_eq!(delay_step(Some(293.4e-12)), QUIET_STEP, "the neighbour's own transition would have started it at 100 ps");

        println!("plan: one point scales by the load ratio, none gives no estimate");
        let one = expected_transition(Some((10e-15, 100e-12)), None, 40e-15).unwrap();
        assert!((one - 400e-12).abs() < 1e-18, "{}", one);
        assert_eq!(expected_transition(None, Some((5e-15, 60e-12)), 20e-15), None);
    }

    #[test]
    fn every_rerun_at_least_doubles_the_time_after_the_ramp() {
        println!("plan: from a 1 ns settle time the window tails are 6, 18, 36 and 72 ns; the delay tails 1, 12, 24 and 48 ns");
        let mut settle = 1e-9;
        let mut tails = vec![(tail(settle, true), tail(settle, false))];
        for _ in 0..RERUNS {
            settle = rerun_settle(settle);
            tails.push((tail(settle, true), tail(settle, false)));
        }
        let expected = [(6e-9, 1e-9), (18e-9, 12e-9), (36e-9, 24e-9), (72e-9, 48e-9)];
        for ((window, delay), (want_window, want_delay)) in tails.iter().zip(expected) {
            assert!((window - want_window).abs() < 1e-15 && (delay - want_delay).abs() < 1e-15, "{:?}", tails);
        }
        assert!(tails.windows(2).all(|pair| pair[1].0 >= 2.0 * pair[0].0 && pair[1].1 >= 2.0 * pair[0].1));
    }

    #[test]
    fn charges_must_sum_to_zero_within_a_thousandth() {
        println!("plan: 0.099 fC left over of 100 fC passes, 0.101 fC fails, in either sign; a short window fails");
        let source = |kind| crate::harness::Source { vector: String::new(), kind, label: String::new() };
        use crate::harness::SourceKind::{Component, Ground, Load, Power};
        let sources = [source(Power), source(Component), source(Ground), source(Load)];
        let window = |left: f64| Window { start: 0.0, end: 1e-9, charges: vec![-100e-15, -60e-15, 90e-15, 10e-15 + left] };
        assert!(balanced(&window(0.099e-15), &sources).is_ok());
        assert!(balanced(&window(-0.099e-15), &sources).is_ok());
        assert!(balanced(&window(0.101e-15), &sources).is_err());
        assert!(balanced(&window(-0.101e-15), &sources).is_err());
        assert!(balanced(&window(0.0), &sources[..3]).unwrap_err().contains("4 charges for 3 sources"));
    }
}
