// Raw figures of one cell at one corner
//
// Written by `uxar characterise` to build/results/CORNER/CELL.json. Times are in
// seconds and capacitances in farads; the Liberty writer scales them to the
// header's units.

use crate::cell::Edge;
use crate::characterise::leakage::StateLeakage;
use crate::harness::{Source, SourceKind};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Table {
    /// input (related pin) transition, seconds
    pub index_1: Vec<f64>,
    /// output load, farads
    pub index_2: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
}

/// Energy window of one delay point and the charge through each of the
/// cell's sources over it.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Window {
    /// start of the input ramp and end of the settled window, seconds
    pub start: f64,
    pub end: f64,
    /// integral of each source's current, coulombs, in the order of the
    /// cell's sources and signed as ngspice gives a source's current
    pub charges: Vec<f64>,
}

impl Window {
    /// Charge that each source delivers into the cell or its load: a rail
    /// source's current is negative while it supplies, and a load source's
    /// current is positive while it charges the load.
    pub fn delivered(&self, index: usize, sources: &[Source]) -> f64 {
        match sources[index].kind {
            SourceKind::Load => self.charges[index],
            _ => -self.charges[index],
        }
    }

    /// Energy delivered by every source of one kind, joules. Fails on a
    /// window whose charges do not match the sources, or with no such source.
    pub fn energy_of(&self, kind: SourceKind, sources: &[Source], vdd: f64) -> Result<f64, String> {
        if self.charges.len() != sources.len() {
            return Err(format!("a window holds {} charges for {} sources", self.charges.len(), sources.len()));
        }
        let indices: Vec<usize> = (0..sources.len()).filter(|&index| sources[index].kind == kind).collect();
        if indices.is_empty() {
            return Err(format!("the deck has no {:?} source", kind));
        }
        Ok(vdd * indices.into_iter().map(|index| self.delivered(index, sources)).sum::<f64>())
    }

    /// Energy drawn from the power rail and the n-well, joules.
    pub fn supply_energy(&self, sources: &[Source], vdd: f64) -> f64 {
        vdd * (0..sources.len()).filter(|&index| sources[index].is_supply()).map(|index| self.delivered(index, sources)).sum::<f64>()
    }

    /// The loads' share: half the supply times the charge moved through each load, whichever way.
    pub fn load_energy(&self, sources: &[Source], vdd: f64) -> f64 {
        0.5 * vdd * (0..sources.len()).filter(|&index| sources[index].kind == SourceKind::Load).map(|index| self.charges[index].abs()).sum::<f64>()
    }

    /// Charge left over when every source's charge is summed, components
    /// aside because the power rail carries them. Every source returns its
    /// current to the deck's ground, so the sum is zero but for solver error.
    pub fn imbalance(&self, sources: &[Source]) -> f64 {
        (0..sources.len()).filter(|&index| sources[index].kind != SourceKind::Component).map(|index| self.charges[index]).sum()
    }
}

/// Energy of every point of one side state of an arc.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct CaseEnergy {
    pub case: usize,
    /// input levels before the edge, and the steady state after it
    pub inputs: BTreeMap<String, u8>,
    pub output_edge: Edge,
    pub after: usize,
    /// windows[slew][load] on the arc's table axes
    pub windows: Vec<Vec<Window>>,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct ArcTables {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    #[serde(default)]
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    /// energy of every side state at every point of the delay tables
    #[serde(default)]
    pub energy: Vec<CaseEnergy>,
}

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub pin: String,
    /// farads, charge over swing on the rising and the falling input edge
    pub rise: f64,
    pub fall: f64,
}

/// A part that was measured but is not to be written, with its reason.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct LeftOut {
    pub item: String,
    pub reason: String,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct CellResults {
    pub cell: String,
    pub corner: String,
    pub capacitances: Vec<PinCapacitance>,
    pub arcs: Vec<ArcTables>,
    #[serde(default)]
    pub left_out: Vec<LeftOut>,
    /// sources that each energy window integrates, in the order of its charges
    #[serde(default)]
    pub sources: Vec<Source>,
    /// leakage of each steady state that solved
    #[serde(default)]
    pub leakage: Vec<StateLeakage>,
    /// energy of every pin edge in every state that leaves the outputs still
    #[serde(default)]
    pub hidden: Vec<crate::characterise::hidden::HiddenEdge>,
}

impl CellResults {
    pub fn load(path: &std::path::Path) -> Result<CellResults, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
        serde_json::from_str(&text).map_err(|error| format!("{}: {}", path.display(), error))
    }
}
