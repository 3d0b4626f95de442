// Hidden power and leakage groups of a written library

use crate::cell::{Cell, Edge};
use crate::liberty::function;
use crate::liberty::header::scaled_unit;
use crate::liberty::parser::Group;
use std::collections::{BTreeSet, HashMap};

/// Variable of a hidden power table, the only one it may lie over.
pub const HIDDEN_VARIABLE: &str = "input_transition_time";

/// One hidden power table, seconds and joules.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub slews: Vec<f64>,
    pub energy: Vec<f64>,
}

/// One internal_power group of an input pin.
#[derive(Clone, Debug, PartialEq)]
pub struct InputGroup {
    pub cell: String,
    pub pin: String,
    pub when: Option<String>,
    pub rise: Option<Curve>,
    pub fall: Option<Curve>,
    pub line: usize,
}

impl InputGroup {
    pub fn edge(&self, edge: Edge) -> Option<&Curve> {
        match edge {
            Edge::Rise => self.rise.as_ref(),
            Edge::Fall => self.fall.as_ref(),
        }
    }

    /// The group as reports name it, e.g. "sky130_fd_sc_hd__sdfxtp_1 CLK when !D&Q".
    pub fn name(&self) -> String {
        format!("{} {}{}", self.cell, self.pin, self.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default())
    }
}

/// One leakage_power group, watts.
#[derive(Clone, Debug, PartialEq)]
pub struct LeakageRow {
    pub when: String,
    pub power: f64,
    pub line: usize,
}

/// The hidden power and leakage of one cell of a written library.
#[derive(Clone, Debug, PartialEq, Default)]
pub struct CellPower {
    pub cell: String,
    pub groups: Vec<InputGroup>,
    pub leakage: Vec<LeakageRow>,
    /// cell_leakage_power, watts, where the cell has one
    pub cell_leakage: Option<f64>,
}

fn curve(table_group: &Group, library: &Group, what: &str, seconds: f64, joules: f64) -> Result<Curve, String> {
    let template = table_group
        .args
        .first()
        .and_then(|name| library.group("power_lut_template", name))
        .ok_or_else(|| format!("line {}: {} names no power_lut_template of the library", table_group.line, what))?;
    if template.text("variable_1") != Some(HIDDEN_VARIABLE) || template.text("variable_2").is_some() {
        return Err(format!("line {}: {} does not lie over {} alone", table_group.line, what, HIDDEN_VARIABLE));
    }
    let table = table_group.table(library)?;
    if table.index_1.is_empty() || !table.index_2.is_empty() || table.values.len() != 1 || table.values[0].len() != table.index_1.len() {
        return Err(format!("line {}: {} is not one row over its slews", table_group.line, what));
    }
    if table.values[0].iter().chain(&table.index_1).any(|value| !value.is_finite()) {
        return Err(format!("line {}: {} holds a value that is not a number", table_group.line, what));
    }
    Ok(Curve { slews: table.index_1.iter().map(|value| value * seconds).collect(), energy: table.values[0].iter().map(|value| value * joules).collect() })
}

/// Seconds, joules and watts in the library's time, energy (voltage times
/// capacitance) and leakage power units.
pub fn units(library: &Group) -> Result<(f64, f64, f64), String> {
    let unit = |name: &str, base: &str| -> Result<f64, String> {
        scaled_unit(library.text(name).ok_or_else(|| format!("the library has no {}", name))?, base).map_err(|error| format!("{}: {}", name, error))
    };
    let farads = match library.attribute("capacitive_load_unit").map(|attribute| attribute.values.as_slice()) {
        Some([scale, unit]) => {
            let base = match unit.text.to_lowercase().as_str() {
                "ff" => 1e-15,
                "pf" => 1e-12,
                other => return Err(format!("capacitive_load_unit '{}' is neither ff nor pf", other)),
            };
            scale.number()? * base
        }
        _ => return Err("the library has no capacitive_load_unit of a number and a unit".into()),
    };
    Ok((unit("time_unit", "s")?, unit("voltage_unit", "v")? * farads, unit("leakage_power_unit", "w")?))
}

/// Read the internal_power groups of every input pin and the leakage of
/// every cell. Fails on a group with no table or with a related_pin, a table
/// over anything but the input transition, a leakage group without its
/// `when` or value, and a value that is not a number.
pub fn read(library: &Group) -> Result<Vec<CellPower>, String> {
    let (seconds, joules, watts) = units(library)?;
    let mut cells = Vec::new();
    for cell in library.groups_of("cell") {
        let name = cell.args.first().cloned().ok_or_else(|| format!("line {}: a cell has no name", cell.line))?;
        let mut found = CellPower { cell: name.clone(), ..Default::default() };
        for pin in cell.groups_of("pin") {
            if pin.text("direction") != Some("input") {
                continue;
            }
            let pin_name = pin.args.first().cloned().ok_or_else(|| format!("line {}: a pin of {} has no name", pin.line, name))?;
            for group in pin.groups_of("internal_power") {
                if group.attribute("related_pin").is_some() {
                    return Err(format!("line {}: an internal_power group of input {} {} names a related_pin", group.line, name, pin_name));
                }
                let what = |kind: &str| format!("{} of {} {}", kind, name, pin_name);
                let rise = group.groups_of("rise_power").next().map(|table| curve(table, library, &what("rise_power"), seconds, joules)).transpose()?;
                let fall = group.groups_of("fall_power").next().map(|table| curve(table, library, &what("fall_power"), seconds, joules)).transpose()?;
                if rise.is_none() && fall.is_none() {
                    return Err(format!("line {}: an internal_power group of {} {} has neither rise_power nor fall_power", group.line, name, pin_name));
                }
                found.groups.push(InputGroup { cell: name.clone(), pin: pin_name.clone(), when: group.text("when").map(str::to_string), rise, fall, line: group.line });
            }
        }
        for group in cell.groups_of("leakage_power") {
            let when = group.text("when").ok_or_else(|| format!("line {}: a leakage_power group of {} has no when", group.line, name))?;
            let value = group
                .number("value")
                .ok_or_else(|| format!("line {}: a leakage_power group of {} has no value", group.line, name))?
                .map_err(|error| format!("line {}: {}", group.line, error))?;
            if !value.is_finite() {
                return Err(format!("line {}: a leakage_power value of {} is not a number", group.line, name));
            }
            found.leakage.push(LeakageRow { when: when.to_string(), power: value * watts, line: group.line });
        }
        if let Some(value) = cell.number("cell_leakage_power") {
            let value = value.map_err(|error| format!("{}: cell_leakage_power: {}", name, error))?;
            if !value.is_finite() {
                return Err(format!("{}: cell_leakage_power is not a number", name));
            }
            found.cell_leakage = Some(value * watts);
        }
        cells.push(found);
    }
    Ok(cells)
}

/// True when a `when` holds in a state of the cell, read from the levels of
/// its inputs and outputs. No `when` holds everywhere. A `when` that does not
/// parse, or names a pin that the state does not set, fails.
pub fn holds(cell: &Cell, when: Option<&str>, state: usize) -> Result<bool, String> {
    let Some(when) = when else { return Ok(true) };
    let levels = cell.states.get(state).ok_or_else(|| format!("{} has no state {}", cell.name, state))?;
    let expression = function::parse(when).map_err(|error| format!("{}: when \"{}\": {}", cell.name, when, error))?;
    let mut names = BTreeSet::new();
    expression.names(&mut names);
    let values: HashMap<String, bool> = levels.inputs.iter().chain(&levels.outputs).map(|(pin, level)| (pin.clone(), *level == 1)).collect();
    if let Some(unknown) = names.iter().find(|name| !values.contains_key(*name)) {
        return Err(format!("{}: when \"{}\" names {}, which is not a pin", cell.name, when, unknown));
    }
    Ok(expression.evaluate(&values))
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = r#"library (l) {
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; leakage_power_unit : "1nW"; pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  power_lut_template ("uxar_hidden_3") { variable_1 : "input_transition_time"; index_1 ("1, 2, 3"); }
  power_lut_template ("uxar_power_2x2") { variable_1 : "input_transition_time"; variable_2 : "total_output_net_capacitance"; index_1 ("1, 2"); index_2 ("1, 2"); }
"#;

    fn library(cell: &str) -> Group {
        crate::liberty::parser::parse(&format!("{}{}\n}}\n", HEADER, cell)).unwrap()
    }

    fn read_cell(cell: &str) -> Result<Vec<CellPower>, String> {
        read(&library(cell))
    }

    #[test]
    fn groups_and_leakage_read_in_joules_and_watts() {
        println!("state power: a CLK group with both tables and two leakage states read in SI units");
        let cells = read_cell(
            r#"cell (c) { cell_leakage_power : 12.5;
  leakage_power () { when : "CLK&!Q"; value : 12.5; }
  leakage_power () { when : "!CLK&!Q"; value : 3.25; }
  pin (CLK) { direction : input;
    internal_power () { when : "!D&!Q";
      rise_power ("uxar_hidden_3") { index_1 ("0.01, 0.1, 1.5"); values ("0.0162, 0.0161, 0.0163"); }
      fall_power ("uxar_hidden_3") { index_1 ("0.01, 0.1, 1.5"); values ("0.0248, 0.0247, 0.026"); } } } }"#,
        )
        .unwrap();
        let cell = &cells[0];
        assert_eq!(cell.groups.len(), 1);
        let group = &cell.groups[0];
        assert_eq!(group.when.as_deref(), Some("!D&!Q"));
        let rise = group.rise.as_ref().unwrap();
        assert!((rise.slews[2] - 1.5e-9).abs() < 1e-21 && (rise.energy[0] - 16.2e-15).abs() < 1e-24, "{:?}", rise);
        assert_eq!(cell.leakage.len(), 2);
        assert!((cell.leakage[1].power - 3.25e-9).abs() < 1e-20);
        assert!((cell.cell_leakage.unwrap() - 12.5e-9).abs() < 1e-20);
    }

    #[test]
    fn a_garbled_or_foreign_group_fails() {
        println!("state power: a table over slew and load, a group with no table, a related_pin, a leakage group without when or value, a NaN");
        let pin = |body: &str| format!("cell (c) {{ pin (CLK) {{ direction : input; internal_power () {{ {} }} }} }}", body);
        let two_axes = pin(r#"rise_power ("uxar_power_2x2") { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }"#);
        assert!(read_cell(&two_axes).unwrap_err().contains("alone"));
        assert!(read_cell(&pin(r#"when : "D";"#)).unwrap_err().contains("neither"));
        let related = pin(r#"related_pin : "D"; rise_power ("uxar_hidden_3") { index_1 ("1, 2, 3"); values ("1, 2, 3"); }"#);
        assert!(read_cell(&related).unwrap_err().contains("related_pin"));
        let short = pin(r#"rise_power ("uxar_hidden_3") { index_1 ("1, 2, 3"); values ("1, 2"); }"#);
        assert!(read_cell(&short).is_err());
        let nan = pin(r#"rise_power ("uxar_hidden_3") { index_1 ("1, 2, 3"); values ("1, nan, 3"); }"#);
        assert!(read_cell(&nan).is_err());
        assert!(read_cell(r#"cell (c) { leakage_power () { value : 1; } }"#).unwrap_err().contains("no when"));
        assert!(read_cell(r#"cell (c) { leakage_power () { when : "A"; } }"#).unwrap_err().contains("no value"));
    }

    #[test]
    fn a_when_holds_by_the_levels_of_the_state() {
        println!("state power: !D&Q holds in D=0 Q=1 and not in D=1 Q=1; no when holds; a foreign pin fails");
        let mut cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        let state = |d: u8, q: u8| crate::cell::State {
            inputs: [("D".to_string(), d), ("CLK".to_string(), 0)].into(),
            loop_nets: Default::default(),
            outputs: [("Q".to_string(), q)].into(),
        };
        cell.states = vec![state(0, 1), state(1, 1)];
        assert!(holds(&cell, Some("!D&Q"), 0).unwrap());
        assert!(!holds(&cell, Some("!D&Q"), 1).unwrap());
        assert!(holds(&cell, None, 1).unwrap());
        assert!(holds(&cell, Some("SCE"), 0).unwrap_err().contains("SCE"));
        assert!(holds(&cell, Some("D&"), 0).is_err());
        assert!(holds(&cell, Some("D"), 2).is_err());
    }
}
