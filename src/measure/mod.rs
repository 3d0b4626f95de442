// Waveform measurements

use crate::cell::Edge;
use serde::{Deserialize, Serialize};
use std::collections::HashMap;

/// Thresholds as fractions of the supply, read from the library header.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub vdd: f64,
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    /// Delays at 50% and slews from 20% to 80% of `vdd`, with no derating.
    pub fn symmetric(vdd: f64) -> Thresholds {
        Thresholds {
            vdd,
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    /// Lower and upper slew thresholds of an edge, as fractions of the supply.
    pub fn slew(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_lower_fall, self.slew_upper_fall),
        }
    }

    /// Length of a full-swing linear ramp whose threshold-to-threshold time is the table slew.
    pub fn ramp_length(&self, slew: f64, edge: Edge) -> f64 {
        let (lower, upper) = self.slew(edge);
        slew * self.slew_derate / (upper - lower)
    }
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
#[serde(rename_all = "snake_case")]
pub enum Measure {
    /// `from` crossing its input threshold to `to` crossing its output threshold, seconds
    Delay {
        from: String,
        from_edge: Edge,
        to: String,
        to_edge: Edge,
        after: f64,
    },
    /// threshold-to-threshold time of `vector` around its first output crossing after `after`
    Slew {
        vector: String,
        edge: Edge,
        after: f64,
    },
    /// integral of a current vector over [start, end], coulombs
    Charge {
        vector: String,
        start: f64,
        end: f64,
    },
    /// value at the last time point; fails unless within 10% of the supply of `level`
    Settles { vector: String, level: u8 },
    /// largest distance from `level` over the whole transient; fails past 10% of the supply
    Quiet { vector: String, level: u8 },
    /// value at time `at`; a miss unless within `within` of the supply of `level`
    Level { vector: String, at: f64, level: u8, within: f64 },
    /// value at the last point, as an operating point gives it
    Value { vector: String },
    /// energy window of one edge: gives its end, then the integral of each of
    /// `sources` from `start` to that end
    Window {
        /// start and end of the measured input ramp
        start: f64,
        ramp_end: f64,
        /// settling is tested once every one of these nets has crossed its
        /// threshold on its edge: the output of a delay job, or the internal
        /// nets that a pin edge moves while the output stays still
        crossings: Vec<(String, Edge)>,
        /// sources that feed the cell from the supply; their current, negated, is the supply current
        supply: Vec<String>,
        /// supply current of the state that the edge settles into, amperes
        leakage: f64,
        sources: Vec<String>,
        /// time by which the window must have closed, where another edge follows
        #[serde(default)]
        until: Option<f64>,
    },
}

/// The window closes once the supply current has stayed within this share of
/// the state's leakage, or within SETTLED_FLOOR of it, for SETTLED_HOLD.
pub const SETTLED_SHARE: f64 = 0.01;
pub const SETTLED_FLOOR: f64 = 10e-9;
pub const SETTLED_HOLD: f64 = 200e-12;

impl Measure {
    /// Values that the measure gives.
    pub fn width(&self) -> usize {
        match self {
            Measure::Window { sources, .. } => 1 + sources.len(),
            _ => 1,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum MeasureError {
    /// the waveform did not cross before the stop time
    Missed(String),
    /// a vector is missing, empty or malformed
    Invalid(String),
}

impl std::fmt::Display for MeasureError {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            MeasureError::Missed(text) => write!(formatter, "missed crossing: {}", text),
            MeasureError::Invalid(text) => write!(formatter, "invalid waveform: {}", text),
        }
    }
}

/// Vectors of one transient, keyed by lower-case ngspice name, with the time axis.
#[derive(Debug, Clone, Default)]
pub struct Waveforms {
    pub time: Vec<f64>,
    pub vectors: HashMap<String, Vec<f64>>,
}

impl Waveforms {
    pub fn get(&self, name: &str) -> Result<&[f64], MeasureError> {
        let values = self
            .vectors
            .get(&name.to_lowercase())
            .ok_or_else(|| MeasureError::Invalid(format!("no vector {}", name)))?;
        if values.len() != self.time.len() || values.is_empty() {
            return Err(MeasureError::Invalid(format!(
                "vector {} has {} points against {} times",
                name,
                values.len(),
                self.time.len()
            )));
        }
        if values.iter().any(|value| !value.is_finite()) {
            return Err(MeasureError::Invalid(format!("vector {} is not finite", name)));
        }
        Ok(values)
    }
}

/// First time after `after` at which `values` crosses `level` in the direction of `edge`.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Option<f64> {
    (1..time.len()).find_map(|index| {
        if time[index] < after {
            return None;
        }
        let (before, now) = (values[index - 1], values[index]);
        let crossed = match edge {
            Edge::Rise => before < level && now >= level,
            Edge::Fall => before > level && now <= level,
        };
        crossed.then(|| interpolate_time(time, values, index, level))
    })
}

/// Last time at or before `until` at which `values` crosses `level` in the direction of `edge`.
pub fn last_crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, until: f64) -> Option<f64> {
    (1..time.len()).rev().find_map(|index| {
        if time[index - 1] > until {
            return None;
        }
        let (before, now) = (values[index - 1], values[index]);
        let crossed = match edge {
            Edge::Rise => before < level && now >= level,
            Edge::Fall => before > level && now <= level,
        };
        crossed
            .then(|| interpolate_time(time, values, index, level))
            .filter(|&at| at <= until)
    })
}

fn interpolate_time(time: &[f64], values: &[f64], index: usize, level: f64) -> f64 {
    let (t0, t1) = (time[index - 1], time[index]);
    let (v0, v1) = (values[index - 1], values[index]);
    if v1 == v0 {
        return t1;
    }
    t0 + (level - v0) * (t1 - t0) / (v1 - v0)
}

pub fn delay(
    waves: &Waveforms,
    thresholds: &Thresholds,
    from: &str,
    from_edge: Edge,
    to: &str,
    to_edge: Edge,
    after: f64,
) -> Result<f64, MeasureError> {
    let input = waves.get(from)?;
    let output = waves.get(to)?;
    let input_level = thresholds.input(from_edge) * thresholds.vdd;
    let output_level = thresholds.output(to_edge) * thresholds.vdd;
    let start = crossing(&waves.time, input, input_level, from_edge, after)
        .ok_or_else(|| MeasureError::Missed(format!("{} {} at {:.3} V", from, from_edge.name(), input_level)))?;
    let end = crossing(&waves.time, output, output_level, to_edge, after)
        .ok_or_else(|| MeasureError::Missed(format!("{} {} at {:.3} V", to, to_edge.name(), output_level)))?;
    Ok(end - start)
}

pub fn slew(waves: &Waveforms, thresholds: &Thresholds, vector: &str, edge: Edge, after: f64) -> Result<f64, MeasureError> {
    let values = waves.get(vector)?;
    let (lower, upper) = thresholds.slew(edge);
    let (first, second) = match edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let middle_level = thresholds.output(edge) * thresholds.vdd;
    let middle = crossing(&waves.time, values, middle_level, edge, after)
        .ok_or_else(|| MeasureError::Missed(format!("{} {} at {:.3} V", vector, edge.name(), middle_level)))?;
    let start = last_crossing(&waves.time, values, first * thresholds.vdd, edge, middle)
        .ok_or_else(|| MeasureError::Invalid(format!("{} has no {:.0}% crossing before its middle", vector, first * 100.0)))?;
    let end = crossing(&waves.time, values, second * thresholds.vdd, edge, middle)
        .ok_or_else(|| MeasureError::Missed(format!("{} {} at {:.0}%", vector, edge.name(), second * 100.0)))?;
    Ok((end - start) / thresholds.slew_derate)
}

/// Value of a vector at one time, between its two nearest points.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> Result<f64, MeasureError> {
    if time.is_empty() || at < time[0] || at > time[time.len() - 1] {
        return Err(MeasureError::Missed(format!("{:e} s is outside the transient", at)));
    }
    if time.len() == 1 {
        return Ok(values[0]);
    }
    let index = time.partition_point(|&t| t < at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[index - 1], time[index]);
    if t1 == t0 {
        return Ok(values[index]);
    }
    Ok(values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0))
}

/// Trapezoidal integral of `values` over [start, end], with the end points interpolated.
pub fn integral(time: &[f64], values: &[f64], start: f64, end: f64) -> Result<f64, MeasureError> {
    if time.len() < 2 || end <= start {
        return Err(MeasureError::Invalid(format!("cannot integrate over [{:e}, {:e}]", start, end)));
    }
    if start < time[0] || end > time[time.len() - 1] {
        return Err(MeasureError::Missed(format!(
            "window [{:e}, {:e}] runs past the transient [{:e}, {:e}]",
            start,
            end,
            time[0],
            time[time.len() - 1]
        )));
    }
    let mut total = 0.0;
    let mut previous_time = start;
    let mut previous_value = value_at(time, values, start)?;
    for (index, &at) in time.iter().enumerate() {
        if at <= start || at >= end {
            continue;
        }
        total += 0.5 * (values[index] + previous_value) * (at - previous_time);
        previous_time = at;
        previous_value = values[index];
    }
    total += 0.5 * (value_at(time, values, end)? + previous_value) * (end - previous_time);
    Ok(total)
}

/// Evaluate every measure of a job on its waveforms. A level that misses is
/// reported ahead of any other failure, because a wrong state spoils the
/// crossings that follow it.
pub fn evaluate(measures: &[Measure], waves: &Waveforms, thresholds: &Thresholds) -> Result<Vec<f64>, MeasureError> {
    if waves.time.len() < 2 {
        return Err(MeasureError::Invalid("the transient has fewer than two points".into()));
    }
    let results: Vec<Result<Vec<f64>, MeasureError>> = measures.iter().map(|measure| evaluate_one(measure, waves, thresholds)).collect();
    let level_miss = measures.iter().zip(&results).find(|(measure, result)| matches!(measure, Measure::Level { .. }) && result.is_err());
    if let Some((_, Err(error))) = level_miss {
        return Err(error.clone());
    }
    let mut values = Vec::new();
    for result in results {
        values.extend(result?);
    }
    Ok(values)
}

/// Evaluate the measures of an operating point, whose vectors hold one value each.
pub fn evaluate_point(measures: &[Measure], waves: &Waveforms, thresholds: &Thresholds) -> Result<Vec<f64>, MeasureError> {
    if waves.time.len() != 1 {
        return Err(MeasureError::Invalid(format!("an operating point has one point, not {}", waves.time.len())));
    }
    let mut values = Vec::new();
    for measure in measures {
        match measure {
            Measure::Value { .. } | Measure::Level { at: 0.0, .. } => values.extend(evaluate_one(measure, waves, thresholds)?),
            other => return Err(MeasureError::Invalid(format!("{:?} cannot be read from an operating point", other))),
        }
    }
    Ok(values)
}

/// True when a supply current lies in the settled band around a leakage current.
pub fn settled(current: f64, leakage: f64) -> bool {
    (current - leakage).abs() <= (SETTLED_SHARE * leakage.abs()).max(SETTLED_FLOOR)
}

/// End of the energy window in a supply current trace: the first time after
/// `from` by which the current has stayed within the settled band around
/// `leakage` for SETTLED_HOLD. None when the trace ends first.
pub fn window_end(time: &[f64], current: &[f64], from: f64, leakage: f64) -> Option<f64> {
    let within = |value: f64| settled(value, leakage);
    let mut quiet_since = value_at(time, current, from).ok().filter(|&value| within(value)).map(|_| from);
    for (index, &at) in time.iter().enumerate() {
        if at <= from {
            continue;
        }
        if !within(current[index]) {
            quiet_since = None;
            continue;
        }
        let since = *quiet_since.get_or_insert(at);
        if at - since >= SETTLED_HOLD {
            return Some(since + SETTLED_HOLD);
        }
    }
    None
}

fn evaluate_window(measure: &Measure, waves: &Waveforms, thresholds: &Thresholds) -> Result<Vec<f64>, MeasureError> {
    let Measure::Window { start, ramp_end, crossings, supply, leakage, sources, until } = measure else {
        unreachable!("only windows come here");
    };
    if supply.is_empty() || sources.is_empty() || !leakage.is_finite() || ramp_end < start {
        return Err(MeasureError::Invalid(format!("the window from {:.3} ns has no supply, no sources or a garbled ramp", start * 1e9)));
    }

    // Test settling once the ramp has ended and every net has crossed
    let mut from = *ramp_end;
    for (net, edge) in crossings {
        let level = thresholds.output(*edge) * thresholds.vdd;
        let crossed = crossing(&waves.time, waves.get(net)?, level, *edge, *start)
            .ok_or_else(|| MeasureError::Missed(format!("{} {} at {:.3} V", net, edge.name(), level)))?;
        from = from.max(crossed);
    }

    // Sum the supply current, drawn from the supply as positive
    let mut current = vec![0.0; waves.time.len()];
    for name in supply {
        for (total, value) in current.iter_mut().zip(waves.get(name)?) {
            *total -= value;
        }
    }

    // Refuse a window that opens while the walk into the state still draws current
    let opening = value_at(&waves.time, &current, *start)?;
    if !settled(opening, *leakage) {
        return Err(MeasureError::Missed(format!(
            "the supply current is {:.3e} A when the ramp starts at {:.3} ns, outside {:.0}% of the leakage or {:.0} nA",
            opening,
            start * 1e9,
            SETTLED_SHARE * 100.0,
            SETTLED_FLOOR * 1e9
        )));
    }
    let end = window_end(&waves.time, &current, from, *leakage).ok_or_else(|| {
        let last = current[current.len() - 1];
        MeasureError::Missed(format!(
            "the supply current did not stay within {:.0}% of the leakage ({:.3e} A) or {:.0} nA for {:.0} ps after {:.3} ns; it ends at {:.3e} A at {:.3} ns",
            SETTLED_SHARE * 100.0,
            leakage,
            SETTLED_FLOOR * 1e9,
            SETTLED_HOLD * 1e12,
            from * 1e9,
            last,
            waves.time[waves.time.len() - 1] * 1e9
        ))
    })?;

    if let Some(until) = until.filter(|until| end > *until) {
        return Err(MeasureError::Missed(format!(
            "the window from {:.3} ns closes at {:.3} ns, after the next edge at {:.3} ns",
            start * 1e9,
            end * 1e9,
            until * 1e9
        )));
    }

    let mut values = vec![end];
    for name in sources {
        values.push(integral(&waves.time, waves.get(name)?, *start, end)?);
    }
    Ok(values)
}

fn evaluate_one(measure: &Measure, waves: &Waveforms, thresholds: &Thresholds) -> Result<Vec<f64>, MeasureError> {
    if matches!(measure, Measure::Window { .. }) {
        return evaluate_window(measure, waves, thresholds);
    }
    evaluate_single(measure, waves, thresholds).map(|value| vec![value])
}

fn evaluate_single(measure: &Measure, waves: &Waveforms, thresholds: &Thresholds) -> Result<f64, MeasureError> {
    match measure {
        Measure::Window { .. } => unreachable!("a window gives several values"),
        Measure::Value { vector } => {
            let values = waves.get(vector)?;
            Ok(values[values.len() - 1])
        }
        Measure::Delay { from, from_edge, to, to_edge, after } => {
            delay(waves, thresholds, from, *from_edge, to, *to_edge, *after)
        }
        Measure::Slew { vector, edge, after } => slew(waves, thresholds, vector, *edge, *after),
        Measure::Charge { vector, start, end } => integral(&waves.time, waves.get(vector)?, *start, *end),
        Measure::Settles { vector, level } => {
            let values = waves.get(vector)?;
            let last = values[values.len() - 1];
            let target = *level as f64 * thresholds.vdd;
            if (last - target).abs() <= 0.1 * thresholds.vdd {
                Ok(last)
            } else {
                Err(MeasureError::Missed(format!(
                    "{} ends at {:.3} V, not within 10% of {:.3} V",
                    vector, last, target
                )))
            }
        }
        Measure::Level { vector, at, level, within } => {
            let values = waves.get(vector)?;
            let value = value_at(&waves.time, values, *at)?;
            let target = *level as f64 * thresholds.vdd;
            if (value - target).abs() <= within * thresholds.vdd {
                Ok(value)
            } else {
                Err(MeasureError::Missed(format!(
                    "{} is at {:.3} V at {:.3} ns, not within {:.0}% of {:.3} V",
                    vector,
                    value,
                    at * 1e9,
                    within * 100.0,
                    target
                )))
            }
        }
        Measure::Quiet { vector, level } => {
            let values = waves.get(vector)?;
            let target = *level as f64 * thresholds.vdd;
            let worst = values.iter().map(|value| (value - target).abs()).fold(0.0, f64::max);
            if worst <= 0.1 * thresholds.vdd {
                Ok(worst)
            } else {
                Err(MeasureError::Invalid(format!(
                    "{} moves {:.3} V away from {:.3} V",
                    vector, worst, target
                )))
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sky130_thresholds() -> Thresholds {
        Thresholds::symmetric(1.8)
    }

    /// A ramp from `from` to `to` volts between `start` and `start + length`, sampled every ps.
    fn ramp(start: f64, length: f64, from: f64, to: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        let count = (stop / 1e-12).round() as usize + 1;
        let time: Vec<f64> = (0..count).map(|index| index as f64 * 1e-12).collect();
        let values = time
            .iter()
            .map(|&at| {
                let share = ((at - start) / length).clamp(0.0, 1.0);
                from + (to - from) * share
            })
            .collect();
        (time, values)
    }

    fn waves(pairs: &[(&str, Vec<f64>)], time: Vec<f64>) -> Waveforms {
        Waveforms {
            time,
            vectors: pairs.iter().map(|(name, values)| (name.to_string(), values.clone())).collect(),
        }
    }

    #[test]
    fn level_at_a_time_within_and_past_its_share() {
        println!("level: 1.77 V at 0.5 ns is within 2% of 1.8 V, 1.75 V is not, and a time past the end fails");
        let (time, values) = ramp(0.0, 1e-9, 1.8, 1.7, 2e-9);
        let vectors = waves(&[("v(q)", values)], time);
        let thresholds = sky130_thresholds();
        let at = |at: f64, within: f64| {
            evaluate(&[Measure::Level { vector: "v(q)".into(), at, level: 1, within }], &vectors, &thresholds)
        };
        assert!(at(0.3e-9, 0.02).is_ok());
        assert!(matches!(at(0.5e-9, 0.02), Err(MeasureError::Missed(_))));
        assert!(at(0.5e-9, 0.04).is_ok());
        assert!(matches!(at(3e-9, 0.5), Err(MeasureError::Missed(_))));
        let missing = evaluate(&[Measure::Level { vector: "v(x)".into(), at: 0.1e-9, level: 1, within: 0.5 }], &vectors, &thresholds);
        assert!(matches!(missing, Err(MeasureError::Invalid(_))));
    }

    #[test]
    fn delay_of_two_ramps_is_their_midpoint_distance() {
        println!("delay: input ramp 100 ps at 0, output fall 200 ps at 150 ps");
        let (time, input) = ramp(0.0, 100e-12, 0.0, 1.8, 1e-9);
        let (_, output) = ramp(150e-12, 200e-12, 1.8, 0.0, 1e-9);
        let waves = waves(&[("v(clk)", input), ("v(q)", output)], time);
        let found = delay(&waves, &sky130_thresholds(), "v(clk)", Edge::Rise, "v(q)", Edge::Fall, 0.0).unwrap();
        assert!((found - 200e-12).abs() < 1e-15, "{}", found);
    }

    #[test]
    fn delay_fails_on_the_wrong_edge() {
        println!("delay: a falling output searched as a rise is missed");
        let (time, input) = ramp(0.0, 100e-12, 0.0, 1.8, 1e-9);
        let (_, output) = ramp(150e-12, 200e-12, 1.8, 0.0, 1e-9);
        let waves = waves(&[("v(clk)", input), ("v(q)", output)], time);
        let result = delay(&waves, &sky130_thresholds(), "v(clk)", Edge::Rise, "v(q)", Edge::Rise, 0.0);
        assert!(matches!(result, Err(MeasureError::Missed(_))));
    }

    #[test]
    fn slew_of_a_ramp_is_sixty_percent_of_its_length() {
        println!("slew: 20-80% of a 500 ps ramp, both edges");
        for (from, to, edge) in [(0.0, 1.8, Edge::Rise), (1.8, 0.0, Edge::Fall)] {
            let (time, values) = ramp(100e-12, 500e-12, from, to, 1e-9);
            let waves = waves(&[("v(q)", values)], time);
            let found = slew(&waves, &sky130_thresholds(), "v(q)", edge, 0.0).unwrap();
            assert!((found - 300e-12).abs() < 1e-15, "{:?} {}", edge, found);
        }
    }

    #[test]
    fn slew_missed_when_the_transient_stops_early() {
        println!("slew: a ramp cut at 70% misses its upper threshold");
        let (time, values) = ramp(100e-12, 500e-12, 0.0, 1.8, 450e-12);
        let waves = waves(&[("v(q)", values)], time);
        assert!(matches!(
            slew(&waves, &sky130_thresholds(), "v(q)", Edge::Rise, 0.0),
            Err(MeasureError::Missed(_))
        ));
    }

    #[test]
    fn ramp_length_of_the_table_slew() {
        println!("ramp: 20-80% slew of 1.5 ns is a 2.5 ns full swing");
        let length = sky130_thresholds().ramp_length(1.5e-9, Edge::Rise);
        assert!((length - 2.5e-9).abs() < 1e-18);
    }

    #[test]
    fn integral_of_a_constant_with_cut_ends() {
        println!("integral: 1 mA over 0.25..0.75 ns is 0.5 pC");
        let time: Vec<f64> = (0..=10).map(|index| index as f64 * 0.1e-9).collect();
        let values = vec![1e-3; time.len()];
        let found = integral(&time, &values, 0.25e-9, 0.75e-9).unwrap();
        assert!((found - 0.5e-12).abs() < 1e-20, "{}", found);
    }

    #[test]
    fn integral_past_the_end_fails() {
        println!("integral: a window past the transient fails");
        let time = vec![0.0, 1e-9];
        let values = vec![1.0, 1.0];
        assert!(integral(&time, &values, 0.0, 2e-9).is_err());
        assert!(integral(&time, &values, 1e-9, 0.5e-9).is_err());
    }

    #[test]
    fn missing_or_garbled_vectors_fail() {
        println!("evaluate: a missing vector, a short vector and a NaN all fail");
        let (time, values) = ramp(0.0, 100e-12, 0.0, 1.8, 1e-9);
        let measure = vec![Measure::Settles { vector: "v(q)".into(), level: 1 }];
        let absent = waves(&[("v(d)", values.clone())], time.clone());
        assert!(matches!(evaluate(&measure, &absent, &sky130_thresholds()), Err(MeasureError::Invalid(_))));
        let short = waves(&[("v(q)", values[..10].to_vec())], time.clone());
        assert!(matches!(evaluate(&measure, &short, &sky130_thresholds()), Err(MeasureError::Invalid(_))));
        let mut garbled = values.clone();
        garbled[5] = f64::NAN;
        let nan = waves(&[("v(q)", garbled)], time.clone());
        assert!(matches!(evaluate(&measure, &nan, &sky130_thresholds()), Err(MeasureError::Invalid(_))));
        let good = waves(&[("v(q)", values)], time);
        assert!(evaluate(&measure, &good, &sky130_thresholds()).is_ok());
    }

    #[test]
    fn quiet_just_inside_and_just_past_ten_percent() {
        println!("quiet: a 0.17 V blip on a low output passes, 0.19 V fails");
        let time = vec![0.0, 1e-9, 2e-9];
        let measure = vec![Measure::Quiet { vector: "v(q)".into(), level: 0 }];
        let inside = waves(&[("v(q)", vec![0.0, 0.17, 0.0])], time.clone());
        assert!(evaluate(&measure, &inside, &sky130_thresholds()).is_ok());
        let outside = waves(&[("v(q)", vec![0.0, 0.19, 0.0])], time);
        assert!(evaluate(&measure, &outside, &sky130_thresholds()).is_err());
    }

    #[test]
    fn settles_just_inside_and_just_past_ten_percent() {
        println!("settles: 1.63 V passes for 1, 1.61 V fails");
        let time = vec![0.0, 1e-9];
        let measure = vec![Measure::Settles { vector: "v(q)".into(), level: 1 }];
        let inside = waves(&[("v(q)", vec![0.0, 1.63])], time.clone());
        assert!(evaluate(&measure, &inside, &sky130_thresholds()).is_ok());
        let outside = waves(&[("v(q)", vec![0.0, 1.61])], time);
        assert!(evaluate(&measure, &outside, &sky130_thresholds()).is_err());
    }

    /// A trace sampled every picosecond from 0 to `stop`, its value from `value`.
    fn trace(stop: f64, value: impl Fn(f64) -> f64) -> (Vec<f64>, Vec<f64>) {
        let count = (stop / 1e-12).round() as usize + 1;
        let time: Vec<f64> = (0..count).map(|index| index as f64 * 1e-12).collect();
        let values = time.iter().map(|&at| value(at)).collect();
        (time, values)
    }

    #[test]
    fn the_band_is_a_percent_of_the_leakage_or_ten_nanoamps() {
        println!("window: 2 uA leakage allows 19.9 nA off and not 20.1 nA; 5 pA allows 9.9 nA and not 10.1 nA");
        for (leakage, inside, outside) in [(2e-6, 19.9e-9, 20.1e-9), (5e-12, 9.9e-9, 10.1e-9)] {
            let (time, current) = trace(1e-9, |_| leakage + inside);
            assert!(window_end(&time, &current, 0.1e-9, leakage).is_some(), "{} A", leakage);
            let (time, current) = trace(1e-9, |_| leakage - outside);
            assert!(window_end(&time, &current, 0.1e-9, leakage).is_none(), "{} A", leakage);
        }
    }

    #[test]
    fn the_current_must_stay_in_the_band_for_two_hundred_picoseconds() {
        println!("window: 199 ps of quiet before a blip does not close it, 200 ps after it does");
        let blip = |at: f64| if (0.299e-9..0.3e-9).contains(&at) { 1e-6 } else { 0.0 };
        let (time, current) = trace(1e-9, blip);
        let end = window_end(&time, &current, 0.1e-9, 0.0).unwrap();
        assert!((end - 0.5e-9).abs() < 1.5e-12, "{}", end);
        let (time, current) = trace(0.499e-9, blip);
        assert!(window_end(&time, &current, 0.1e-9, 0.0).is_none());
    }

    #[test]
    fn the_window_ends_after_the_last_excursion_in_either_order() {
        println!("window: a large then a small excursion, and a small then a large one, both end 200 ps after the second");
        for (first, second) in [(1e-6, 20e-9), (20e-9, 1e-6)] {
            let current = |at: f64| if (0.2e-9..0.25e-9).contains(&at) { first } else if (0.35e-9..0.4e-9).contains(&at) { second } else { 0.0 };
            let (time, values) = trace(1e-9, current);
            let end = window_end(&time, &values, 0.0, 0.0).unwrap();
            assert!((end - 0.6e-9).abs() < 1.5e-12, "{} {}: {}", first, second, end);
        }
    }

    fn window_waves(crossing: f64, stop: f64, current: impl Fn(f64) -> f64) -> Waveforms {
        let (time, supply) = trace(stop, |at| -current(at));
        let output = time.iter().map(|&at| if at < crossing { 0.0 } else { 1.8 }).collect();
        let load = vec![0.0; time.len()];
        waves(&[("i(vrail_vpwr)", supply), ("v(q)", output), ("i(vload_q)", load)], time)
    }

    fn window(start: f64, ramp_end: f64, leakage: f64) -> Measure {
        Measure::Window {
            start,
            ramp_end,
            crossings: vec![("v(q)".into(), Edge::Rise)],
            supply: vec!["i(vrail_vpwr)".into()],
            leakage,
            sources: vec!["i(vrail_vpwr)".into(), "i(vload_q)".into()],
            until: None,
        }
    }

    #[test]
    fn settling_waits_for_the_later_of_the_ramp_end_and_the_crossing() {
        println!("window: crossing at 0.5 ns with the ramp ending at 1 ns, and the other way round, both end at 1.2 ns");
        for (crossing, ramp_end) in [(0.5e-9, 1.0e-9), (1.0e-9, 0.5e-9)] {
            let waves = window_waves(crossing, 2e-9, |_| 0.0);
            let values = evaluate(&[window(0.1e-9, ramp_end, 0.0)], &waves, &sky130_thresholds()).unwrap();
            assert_eq!(values.len(), 3);
            assert!((values[0] - 1.2e-9).abs() < 1.5e-12, "{:?}", values);
        }
    }

    #[test]
    fn settling_waits_for_the_last_of_several_crossings_in_either_order() {
        println!("window: nets crossing at 0.5 and 1.5 ns, listed either way, end the window at 1.7 ns; with none it ends 0.2 ns after the ramp");
        let waves = window_waves(0.5e-9, 3e-9, |_| 0.0);
        let mut vectors = waves.vectors.clone();
        vectors.insert("v(late)".into(), waves.time.iter().map(|&at| if at < 1.5e-9 { 1.8 } else { 0.0 }).collect());
        let waves = Waveforms { time: waves.time.clone(), vectors };
        let both = [("v(q)".to_string(), Edge::Rise), ("v(late)".to_string(), Edge::Fall)];
        for crossings in [both.to_vec(), both.iter().rev().cloned().collect()] {
            let mut measure = window(0.1e-9, 0.3e-9, 0.0);
            if let Measure::Window { crossings: listed, .. } = &mut measure {
                *listed = crossings;
            }
            let values = evaluate(&[measure], &waves, &sky130_thresholds()).unwrap();
            assert!((values[0] - 1.7e-9).abs() < 1.5e-12, "{:?}", values);
        }
        let mut measure = window(0.1e-9, 0.3e-9, 0.0);
        if let Measure::Window { crossings, .. } = &mut measure {
            crossings.clear();
        }
        let values = evaluate(&[measure], &waves, &sky130_thresholds()).unwrap();
        assert!((values[0] - 0.5e-9).abs() < 1.5e-12, "{:?}", values);

        println!("window: a listed net that never crosses misses by name");
        let mut measure = window(0.1e-9, 0.3e-9, 0.0);
        if let Measure::Window { crossings, .. } = &mut measure {
            crossings.push(("v(late)".into(), Edge::Rise));
        }
        let error = evaluate(&[measure], &waves, &sky130_thresholds()).unwrap_err();
        assert!(matches!(&error, MeasureError::Missed(text) if text.contains("v(late) rise")), "{}", error);
    }

    #[test]
    fn a_window_must_close_before_the_next_edge() {
        println!("window: a window that closes at 1.2 ns passes with the next edge at 1.21 ns and misses with it at 1.19 ns");
        let waves = window_waves(0.5e-9, 2e-9, |_| 0.0);
        for (until, closes) in [(1.21e-9, true), (1.19e-9, false)] {
            let mut measure = window(0.1e-9, 1.0e-9, 0.0);
            if let Measure::Window { until: limit, .. } = &mut measure {
                *limit = Some(until);
            }
            let result = evaluate(&[measure], &waves, &sky130_thresholds());
            assert_eq!(result.is_ok(), closes, "{:?}", result);
            if let Err(error) = result {
                assert!(matches!(&error, MeasureError::Missed(text) if text.contains("after the next edge")), "{}", error);
            }
        }
    }

    #[test]
    fn a_slow_ramp_keeps_its_late_charge() {
        println!("window: 1.5 ns slew, 400 ps quiet, then 16 fC; the window holds the whole charge less leakage within 1 fJ");
        let leakage = 6.8e-12;
        let pulse = |at: f64| leakage + if (0.4e-9..0.6e-9).contains(&at) { 80e-6 } else { 0.0 };
        let waves = window_waves(2.8e-9, 8e-9, pulse);
        let values = evaluate(&[window(0.0, 2.5e-9, leakage)], &waves, &sky130_thresholds()).unwrap();
        let (end, charge) = (values[0], -values[1]);
        let windowed = 1.8 * (charge - leakage * end);
        let whole = 1.8 * (integral(&waves.time, &waves.vectors["i(vrail_vpwr)"], 0.0, 8e-9).unwrap().abs() - leakage * 8e-9);
        println!("  window ends at {:.3} ns, {:.3} fJ against {:.3} fJ", end * 1e9, windowed * 1e15, whole * 1e15);
        assert!((windowed - whole).abs() < 1e-15 && windowed > 28e-15);
    }

    #[test]
    fn a_window_that_never_settles_or_lacks_a_vector_fails() {
        println!("window: a current that never returns misses by name; a missing or garbled vector, and no supply, are invalid");
        let waves = window_waves(0.5e-9, 2e-9, |at| if at < 0.2e-9 { 0.0 } else { 50e-9 });
        let error = evaluate(&[window(0.1e-9, 0.3e-9, 6.8e-12)], &waves, &sky130_thresholds()).unwrap_err();
        assert!(matches!(&error, MeasureError::Missed(text) if text.contains("did not stay") && text.contains("10 nA")), "{}", error);
        let mut missing = window_waves(0.5e-9, 2e-9, |_| 0.0);
        missing.vectors.remove("i(vload_q)");
        assert!(matches!(evaluate(&[window(0.1e-9, 0.3e-9, 0.0)], &missing, &sky130_thresholds()), Err(MeasureError::Invalid(_))));
        let mut garbled = window_waves(0.5e-9, 2e-9, |_| 0.0);
        garbled.vectors.get_mut("i(vrail_vpwr)").unwrap()[1500] = f64::NAN;
        assert!(matches!(evaluate(&[window(0.1e-9, 0.3e-9, 0.0)], &garbled, &sky130_thresholds()), Err(MeasureError::Invalid(_))));
        let mut bare = window(0.1e-9, 0.3e-9, 0.0);
        if let Measure::Window { supply, .. } = &mut bare {
            supply.clear();
        }
        assert!(matches!(evaluate(&[bare], &window_waves(0.5e-9, 2e-9, |_| 0.0), &sky130_thresholds()), Err(MeasureError::Invalid(_))));
    }

    #[test]
    fn a_window_that_opens_on_an_unsettled_supply_misses() {
        println!("window: 10.1 nA at the ramp's start misses, 9.9 nA does not");
        for (opening, opens) in [(9.9e-9, true), (10.1e-9, false)] {
            let waves = window_waves(0.5e-9, 2e-9, |at| if at < 0.15e-9 { opening } else { 0.0 });
            let result = evaluate(&[window(0.1e-9, 0.3e-9, 0.0)], &waves, &sky130_thresholds());
            assert_eq!(result.is_ok(), opens, "{:?}", result);
            if let Err(error) = result {
                assert!(matches!(&error, MeasureError::Missed(text) if text.contains("when the ramp starts")), "{}", error);
            }
        }
    }

    #[test]
    fn an_operating_point_reads_values_and_levels_only() {
        println!("point: a value and a level read, a delay refused, two points refused");
        let point = waves(&[("v(a)", vec![1.79]), ("i(vdd)", vec![-6.8e-12])], vec![0.0]);
        let measures = [Measure::Value { vector: "i(vdd)".into() }, Measure::Level { vector: "v(a)".into(), at: 0.0, level: 1, within: 0.1 }];
        assert_eq!(evaluate_point(&measures, &point, &sky130_thresholds()).unwrap(), vec![-6.8e-12, 1.79]);
        let delay = [Measure::Delay { from: "v(a)".into(), from_edge: Edge::Rise, to: "v(a)".into(), to_edge: Edge::Rise, after: 0.0 }];
        assert!(evaluate_point(&delay, &point, &sky130_thresholds()).is_err());
        let two = waves(&[("i(vdd)", vec![0.0, 1.0])], vec![0.0, 1.0]);
        assert!(evaluate_point(&measures[..1], &two, &sky130_thresholds()).is_err());
    }
}
