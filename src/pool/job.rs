// Worker job protocol
//
// The parent writes one Job as a JSON line on a worker's standard input and
// reads one JobResult line back. A job names its harness deck; a worker keeps
// the deck loaded until a job names another one.

use crate::measure::{Measure, Thresholds};
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

/// The analysis a job runs.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, Default, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Analysis {
    #[default]
    Transient,
    OperatingPoint,
}

/// What a run measures, by which the plan counts its cost.
#[derive(Serialize, Deserialize, Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    /// delay and transition with the edge's energy window
    #[default]
    Delay,
    /// one crossing of a delay arc, with no energy window
    Confirmation,
    /// a hidden power chain, one measured slew after another
    Hidden,
    /// pin capacitance from the input source's charge
    Capacitance,
    /// the capacitance check's step through a resistor
    Rc,
    /// a delay run on a deck with no forcing switches
    Walk,
    /// one run of a constraint search
    Constraint,
    /// the operating point of a leakage deck
    OperatingPoint,
}

impl Kind {
    /// Every kind, in the order the plan prints their rates.
    pub const ALL: [Kind; 8] = [Kind::Delay, Kind::Confirmation, Kind::Hidden, Kind::Capacitance, Kind::Rc, Kind::Walk, Kind::Constraint, Kind::OperatingPoint];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Confirmation => "confirmation",
            Kind::Hidden => "hidden",
            Kind::Capacitance => "capacitance",
            Kind::Rc => "rc",
            Kind::Walk => "walk",
            Kind::Constraint => "constraint",
            Kind::OperatingPoint => "operating point",
        }
    }
}

fn one() -> usize {
    1
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Job {
    pub id: u64,
    #[serde(default)]
    pub analysis: Analysis,
    /// kind of run, for the stage's totals and the plan's rates
    #[serde(default)]
    pub kind: Kind,
    /// runs that the plan counts for this job: the slews of a hidden power
    /// chain, the states of an operating point, else one
    #[serde(default = "one")]
    pub units: usize,
    /// harness deck for one cell and corner; the session key
    pub deck: PathBuf,
    /// interactive commands sent before the run, e.g. "alter vclk pwl = [ ... ]"
    pub commands: Vec<String>,
    /// transient step and stop time, seconds
    pub step: f64,
    pub stop: f64,
    /// accepted time points before the run is halted and failed
    pub max_points: usize,
    pub thresholds: Thresholds,
    pub measures: Vec<Measure>,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Failure {
    /// a waveform did not reach a crossing before the stop time; the parent may rerun longer
    Missed,
    /// an ngspice error line, a halted run or any other fault
    Error,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct JobResult {
    pub id: u64,
    /// one value per measure, in order; empty when the job failed
    pub values: Vec<f64>,
    pub failure: Option<Failure>,
    pub message: Option<String>,
    /// accepted time points of the transient
    pub points: usize,
    /// seconds spent in the analysis, as timed in the worker
    pub analysis_seconds: f64,
    /// true when this job loaded its deck (models and circuit)
    pub loaded: bool,
    /// seconds that loading the deck took, as timed in the worker; zero when it was loaded already
    #[serde(default)]
    pub load_seconds: f64,
    /// true when the job failed because its deck did not load, now or earlier
    #[serde(default)]
    pub load_failed: bool,
    /// number of plots that ngspice holds after the job's clean-up
    pub plots_after: usize,
    pub worker: usize,
}

impl JobResult {
    pub fn ok(&self) -> bool {
        self.failure.is_none() && !self.values.is_empty()
    }
}
