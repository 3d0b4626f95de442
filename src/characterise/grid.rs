// Table grids

use crate::cell::{Arc, Cell, Edge};
use crate::characterise::bench::is_delay_arc;
use crate::kit::Corner;
use crate::measure::Thresholds;
use serde::Deserialize;
use std::path::PathBuf;

/// Breakpoints added to one arc's shipped grid, in library units (ns, pF).
#[derive(Deserialize, Clone, Debug)]
#[serde(deny_unknown_fields)]
pub struct Extra {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    #[serde(default)]
    pub slews_ns: Vec<f64>,
    #[serde(default)]
    pub loads_pf: Vec<f64>,
}

#[derive(Deserialize, Clone, Debug, Default)]
#[serde(deny_unknown_fields)]
pub struct Grids {
    pub extra: Vec<Extra>,
    #[serde(skip)]
    shipped: Option<crate::liberty::parser::Group>,
    #[serde(skip)]
    thresholds: Option<Thresholds>,
}

pub fn grids_path(corner: &Corner) -> PathBuf {
    PathBuf::from("grids").join(format!("{}.json", corner.name))
}

impl Grids {
    pub fn load(corner: &Corner) -> Result<Grids, String> {
        let path = grids_path(corner);
        let text = std::fs::read_to_string(&path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
        let mut grids = Grids::parse(&text).map_err(|error| format!("{}: {}", path.display(), error))?;
        // Parse the shipped library once for its breakpoints and its thresholds
        let shipped = crate::liberty::parser::read(&crate::kit::shipped_liberty(corner)?)?;
        if let Some(extra) = grids.extra.iter().find(|extra| shipped.cell(&extra.cell).is_none()) {
            return Err(format!("{}: {} is not a cell of the shipped library", path.display(), extra.cell));
        }
        grids.thresholds = Some(crate::liberty::header::Header::from_library(&shipped)?.thresholds());
        grids.shipped = Some(shipped);
        Ok(grids)
    }

    /// Added breakpoints from the text of a grids file, each a positive number.
    pub fn parse(text: &str) -> Result<Grids, String> {
        let grids: Grids = serde_json::from_str(text).map_err(|error| error.to_string())?;
        for extra in &grids.extra {
            if extra.slews_ns.is_empty() && extra.loads_pf.is_empty() {
                return Err(format!("{} {}->{} adds no breakpoint", extra.cell, extra.related_pin, extra.pin));
            }
            if extra.slews_ns.iter().chain(&extra.loads_pf).any(|value| !value.is_finite() || *value <= 0.0) {
                return Err(format!("{} {}->{} has a breakpoint that is not a positive number", extra.cell, extra.related_pin, extra.pin));
            }
        }
        Ok(grids)
    }

    /// Thresholds of the shipped header, as fractions of its nominal supply.
    pub fn thresholds(&self) -> Result<Thresholds, String> {
        self.thresholds.ok_or_else(|| "grids were not loaded".to_string())
    }

    /// Slew and load axes of an arc, in seconds and farads: the shipped
    /// breakpoints of its table with any added points merged in.
    pub fn axes(&self, cell: &Cell, arc: &Arc) -> Result<(Vec<f64>, Vec<f64>), String> {
        let shipped = self.shipped.as_ref().ok_or("grids were not loaded")?;
        let table = if arc.cases.iter().any(|case| case.output_edge == Edge::Rise) { "cell_rise" } else { "cell_fall" };
        let (mut slews, mut loads) =
            crate::liberty::header::breakpoints(shipped, &cell.name, &arc.pin, &arc.related_pin, &arc.timing_type, table)?;
        for extra in &self.extra {
            if extra.cell == cell.name && extra.related_pin == arc.related_pin && extra.pin == arc.pin && extra.timing_type == arc.timing_type {
                slews.extend(extra.slews_ns.iter().map(|value| value * 1e-9));
                loads.extend(extra.loads_pf.iter().map(|value| value * 1e-12));
            }
        }
        Ok((merge(slews), merge(loads)))
    }
}

impl Grids {
    /// Slew axis of an input pin's hidden power, in seconds: the breakpoints
    /// of the shipped internal_power table of the pin.
    pub fn hidden_slews(&self, cell: &Cell, pin: &str) -> Result<Vec<f64>, String> {
        let shipped = self.shipped.as_ref().ok_or("grids were not loaded")?;
        let seconds = crate::liberty::header::scaled_unit(shipped.text("time_unit").ok_or("the library has no time_unit")?, "s")?;
        let pin_group = shipped
            .cell(&cell.name)
            .ok_or_else(|| format!("no cell {} in the shipped library", cell.name))?
            .pin(pin)
            .ok_or_else(|| format!("{} has no pin {} in the shipped library", cell.name, pin))?;
        let table = pin_group
            .groups_of("internal_power")
            .flat_map(|group| group.groups_of("rise_power").chain(group.groups_of("fall_power")))
            .next()
            .ok_or_else(|| format!("{} pin {} has no shipped hidden power table to take its slews from", cell.name, pin))?;
        let numbers = table.table(shipped)?;
        if numbers.index_1.len() < 3 || !numbers.index_2.is_empty() {
            return Err(format!("{} pin {}: the shipped hidden power table is not over at least three slews", cell.name, pin));
        }
        Ok(merge(numbers.index_1.iter().map(|value| value * seconds).collect()))
    }
}

/// Sorted breakpoints with near-duplicates (within 0.1%) dropped.
pub fn merge(mut values: Vec<f64>) -> Vec<f64> {
    values.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let mut merged: Vec<f64> = Vec::new();
    for value in values {
        if merged.last().is_none_or(|last| (value - last).abs() > 1e-3 * value.abs()) {
            merged.push(value);
        }
    }
    merged
}

pub struct ArcPlan {
    pub arc: usize,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub cases: usize,
}

pub struct CellPlan {
    pub arcs: Vec<ArcPlan>,
}

impl CellPlan {
    pub fn transients(&self) -> usize {
        self.arcs.iter().map(|arc| arc.cases * arc.slews.len() * arc.loads.len()).sum()
    }
}

/// Every confirmed delay arc of a cell with its grid, or every delay arc
/// when `unconfirmed` is set, for a plan made before confirmation.
pub fn plan_cell(cell: &Cell, grids: &Grids, unconfirmed: bool) -> Result<CellPlan, String> {
    // Refuse added points that would fall on no delay arc of the cell
    for extra in grids.extra.iter().filter(|extra| extra.cell == cell.name) {
        let matched = cell.arcs.iter().any(|arc| {
            is_delay_arc(arc) && arc.related_pin == extra.related_pin && arc.pin == extra.pin && arc.timing_type == extra.timing_type
        });
        if !matched {
            return Err(format!(
                "grids: {} {}->{} {} names no delay arc of the cell",
                cell.name, extra.related_pin, extra.pin, extra.timing_type
            ));
        }
    }

    let mut arcs = Vec::new();
    for (index, arc) in cell.arcs.iter().enumerate() {
        if !is_delay_arc(arc) || !(unconfirmed || arc.confirmed == Some(true)) {
            continue;
        }
        let (slews, loads) = grids.axes(cell, arc)?;
        arcs.push(ArcPlan { arc: index, slews, loads, cases: arc.cases.len() });
    }
    Ok(CellPlan { arcs })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn added_breakpoints_parse_and_bad_ones_fail() {
        println!("grid: one added slew parses; a zero load, a missing field and garbled text fail");
        let good = r#"{"extra": [{"cell": "c", "related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "slews_ns": [1.0]}]}"#;
        assert_eq!(Grids::parse(good).unwrap().extra[0].slews_ns, vec![1.0]);
        let zero = r#"{"extra": [{"cell": "c", "related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "loads_pf": [0.0]}]}"#;
        assert!(Grids::parse(zero).unwrap_err().contains("not a positive number"));
        assert!(Grids::parse(r#"{"extra": [{"cell": "c"}]}"#).is_err());
        assert!(Grids::parse("{extra: ").is_err());

        println!("grid: a misspelt key and a row with no breakpoint fail");
        let misspelt = r#"{"extra": [{"cell": "c", "related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "slew_ns": [1.0]}]}"#;
        assert!(Grids::parse(misspelt).unwrap_err().contains("slew_ns"));
        let empty = r#"{"extra": [{"cell": "c", "related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge"}]}"#;
        assert!(Grids::parse(empty).unwrap_err().contains("adds no breakpoint"));
        assert!(Grids::parse(r#"{"extra": [], "added": 1}"#).is_err());
    }

    #[test]
    fn added_points_on_no_delay_arc_fail() {
        println!("grid: a row on a constraint arc, on a missing arc and on another cell");
        let arc = |related: &str, timing_type: &str| crate::cell::Arc {
            related_pin: related.into(),
            pin: "Q".into(),
            timing_type: timing_type.into(),
            timing_sense: String::new(),
            when: None,
            cases: Vec::new(),
            confirmed: Some(true),
            confirm_note: None,
        };
        let cell = Cell {
            name: "c".into(),
            kit: "sky130_fd_sc_hd".into(),
            ports: Vec::new(),
            rails: crate::cell::Rails { power: "VPWR".into(), ground: "VGND".into(), nwell: None, pwell: None },
            pins: Vec::new(),
            stages: Vec::new(),
            loops: Vec::new(),
            group: crate::cell::Group::default(),
            arcs: vec![arc("CLK", "rising_edge"), arc("CLK", "setup_rising")],
            findings: Vec::new(),
            states: Vec::new(),
            edges: Vec::new(),
        };
        let row = |cell: &str, related: &str, timing_type: &str| {
            format!(r#"{{"extra": [{{"cell": "{}", "related_pin": "{}", "pin": "Q", "timing_type": "{}", "slews_ns": [1.0]}}]}}"#, cell, related, timing_type)
        };
        let constraint = Grids::parse(&row("c", "CLK", "setup_rising")).unwrap();
        assert!(plan_cell(&cell, &constraint, true).err().unwrap().contains("names no delay arc"));
        let missing = Grids::parse(&row("c", "D", "rising_edge")).unwrap();
        assert!(plan_cell(&cell, &missing, true).is_err());
        let other = Grids::parse(&row("d", "D", "rising_edge")).unwrap();
        assert!(plan_cell(&Cell { arcs: Vec::new(), ..cell }, &other, true).unwrap().arcs.is_empty());
    }

    #[test]
    fn merge_sorts_and_drops_near_duplicates() {
        println!("grid: merged breakpoints");
        let merged = merge(vec![1.5e-9, 0.01e-9, 1.0e-9, 1.5e-9 * (1.0 + 1e-5), 0.65e-9]);
        assert_eq!(merged, vec![0.01e-9, 0.65e-9, 1.0e-9, 1.5e-9]);
    }
}
