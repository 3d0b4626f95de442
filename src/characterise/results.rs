// Raw figures of one cell at one corner
//
// Written by `uxar characterise` to build/results/CORNER/CELL.json. Times are in
// seconds and capacitances in farads; the Liberty writer scales them to the
// header's units.

use serde::{Deserialize, Serialize};

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct Table {
    /// input (related pin) transition, seconds
    pub index_1: Vec<f64>,
    /// output load, farads
    pub index_2: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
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
}

impl CellResults {
    pub fn load(path: &std::path::Path) -> Result<CellResults, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
        serde_json::from_str(&text).map_err(|error| format!("{}: {}", path.display(), error))
    }
}
