// Library header

use super::parser::{self, Group};
use crate::measure::Thresholds;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

/// The normalized driver waveform and the name that cells give it.
#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub template: Template,
    pub name: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub cell_rise: String,
    pub cell_fall: String,
}

/// Threshold percentages as the header gives them.
#[derive(Clone, Debug, PartialEq)]
pub struct Percentages {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library: String,
    pub technology: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub leakage_power_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    /// multiplier and unit, e.g. (1.0, "pf")
    pub capacitive_load_unit: (f64, String),
    pub percentages: Percentages,
    pub slew_derate: f64,
    pub operating_conditions: OperatingConditions,
    pub default_operating_conditions: String,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub driver_waveform: DriverWaveform,
}

/// Collects what a header lacks so that one message can name all of it.
struct Reader<'a> {
    library: &'a Group,
    missing: Vec<String>,
    errors: Vec<String>,
}

impl<'a> Reader<'a> {
    fn text(&mut self, group: &Group, name: &str, owner: &str) -> String {
        match group.text(name) {
            Some(text) => text.to_string(),
            None => {
                self.missing.push(format!("{}{}", owner, name));
                String::new()
            }
        }
    }

    fn number(&mut self, group: &Group, name: &str, owner: &str) -> f64 {
        match group.number(name) {
            Some(Ok(value)) => value,
            Some(Err(error)) => {
                self.errors.push(error);
                0.0
            }
            None => {
                self.missing.push(format!("{}{}", owner, name));
                0.0
            }
        }
    }

    fn template(&mut self, name: &str) -> Option<Template> {
        let Some(group) = self.library.group("lu_table_template", name) else {
            self.missing.push(format!("lu_table_template ({})", name));
            return None;
        };
        let owner = format!("lu_table_template ({}) ", name);
        let variable_1 = self.text(group, "variable_1", &owner);
        let index_1 = self.numbers(group, "index_1");
        let index_2 = self.numbers(group, "index_2");
        Some(Template {
            name: name.to_string(),
            variable_1,
            variable_2: group.text("variable_2").map(str::to_string),
            index_1,
            index_2,
        })
    }

    fn numbers(&mut self, group: &Group, name: &str) -> Vec<f64> {
        let Some(attribute) = group.attribute(name) else {
            return Vec::new();
        };
        match attribute.values.first().map(|value| value.numbers()) {
            Some(Ok(numbers)) => numbers,
            Some(Err(error)) => {
                self.errors.push(format!("line {}: {}: {}", attribute.line, name, error));
                Vec::new()
            }
            None => Vec::new(),
        }
    }

    fn driver_waveform(&mut self) -> Option<DriverWaveform> {
        let Some(group) = self.library.groups_of("normalized_driver_waveform").next() else {
            self.missing.push("normalized_driver_waveform".into());
            return None;
        };
        let Some(template_name) = group.args.first().cloned() else {
            self.missing.push("template of normalized_driver_waveform".into());
            return None;
        };
        let template = self.template(&template_name)?;
        let table = match group.table(self.library) {
            Ok(table) => table,
            Err(error) => {
                self.errors.push(error);
                return None;
            }
        };

        // take the waveform names that cells refer to
        let cell = self
            .library
            .groups_of("cell")
            .find(|cell| cell.attribute("driver_waveform_rise").is_some() || cell.attribute("driver_waveform_fall").is_some());
        let (cell_rise, cell_fall) = match cell {
            Some(cell) => (
                self.text(cell, "driver_waveform_rise", "cell "),
                self.text(cell, "driver_waveform_fall", "cell "),
            ),
            None => {
                self.missing.push("driver_waveform_rise and driver_waveform_fall on cells".into());
                return None;
            }
        };
        Some(DriverWaveform {
            template,
            name: group.text("driver_waveform_name").map(str::to_string),
            index_1: table.index_1,
            index_2: table.index_2,
            values: table.values,
            cell_rise,
            cell_fall,
        })
    }
}

impl Header {
    pub fn read(path: &Path) -> Result<Header, String> {
        let library = parser::read(path)?;
        Header::from_library(&library).map_err(|error| format!("{}: {}", path.display(), error))
    }

    pub fn from_library(library: &Group) -> Result<Header, String> {
        let mut reader = Reader { library, missing: Vec::new(), errors: Vec::new() };

        // read the units
        let time_unit = reader.text(library, "time_unit", "");
        let voltage_unit = reader.text(library, "voltage_unit", "");
        let leakage_power_unit = reader.text(library, "leakage_power_unit", "");
        let current_unit = reader.text(library, "current_unit", "");
        let pulling_resistance_unit = reader.text(library, "pulling_resistance_unit", "");
        let capacitive_load_unit = match library.attribute("capacitive_load_unit") {
            Some(attribute) if attribute.values.len() == 2 => match attribute.values[0].number() {
                Ok(scale) => (scale, attribute.values[1].text.clone()),
                Err(error) => {
                    reader.errors.push(format!("line {}: capacitive_load_unit: {}", attribute.line, error));
                    (0.0, String::new())
                }
            },
            Some(attribute) => {
                reader.errors.push(format!("line {}: capacitive_load_unit needs a number and a unit", attribute.line));
                (0.0, String::new())
            }
            None => {
                reader.missing.push("capacitive_load_unit".into());
                (0.0, String::new())
            }
        };

        // read the thresholds
        let percentages = Percentages {
            input_rise: reader.number(library, "input_threshold_pct_rise", ""),
            input_fall: reader.number(library, "input_threshold_pct_fall", ""),
            output_rise: reader.number(library, "output_threshold_pct_rise", ""),
            output_fall: reader.number(library, "output_threshold_pct_fall", ""),
            slew_lower_rise: reader.number(library, "slew_lower_threshold_pct_rise", ""),
            slew_upper_rise: reader.number(library, "slew_upper_threshold_pct_rise", ""),
            slew_lower_fall: reader.number(library, "slew_lower_threshold_pct_fall", ""),
            slew_upper_fall: reader.number(library, "slew_upper_threshold_pct_fall", ""),
        };
        let slew_derate = reader.number(library, "slew_derate_from_library", "");

        // read the operating point
        let nom_process = reader.number(library, "nom_process", "");
        let nom_temperature = reader.number(library, "nom_temperature", "");
        let nom_voltage = reader.number(library, "nom_voltage", "");
        let default_operating_conditions = reader.text(library, "default_operating_conditions", "");
        let operating_conditions = if default_operating_conditions.is_empty() {
            None
        } else {
            match library.group("operating_conditions", &default_operating_conditions) {
                Some(group) => {
                    let owner = format!("operating_conditions ({}) ", default_operating_conditions);
                    Some(OperatingConditions {
                        name: default_operating_conditions.clone(),
                        process: reader.number(group, "process", &owner),
                        voltage: reader.number(group, "voltage", &owner),
                        temperature: reader.number(group, "temperature", &owner),
                        tree_type: group.text("tree_type").map(str::to_string),
                    })
                }
                None => {
                    reader.missing.push(format!("operating_conditions ({})", default_operating_conditions));
                    None
                }
            }
        };

        // read the voltage map
        let mut voltage_map = Vec::new();
        for attribute in library.attributes().filter(|attribute| attribute.name == "voltage_map") {
            match attribute.values.as_slice() {
                [name, voltage] => match voltage.number() {
                    Ok(volts) => voltage_map.push((name.text.clone(), volts)),
                    Err(error) => reader.errors.push(format!("line {}: voltage_map: {}", attribute.line, error)),
                },
                _ => reader.errors.push(format!("line {}: voltage_map needs a name and a voltage", attribute.line)),
            }
        }
        if voltage_map.is_empty() {
            reader.missing.push("voltage_map".into());
        }

        let driver_waveform = reader.driver_waveform();

        let mut problems = Vec::new();
        if !reader.missing.is_empty() {
            problems.push(format!("the header lacks {}", reader.missing.join(", ")));
        }
        problems.extend(reader.errors);
        if !problems.is_empty() {
            return Err(problems.join("; "));
        }
        let header = Header {
            library: library.args.first().cloned().unwrap_or_default(),
            technology: library.text("technology").unwrap_or("cmos").to_string(),
            time_unit,
            voltage_unit,
            leakage_power_unit,
            current_unit,
            pulling_resistance_unit,
            capacitive_load_unit,
            percentages,
            slew_derate,
            operating_conditions: operating_conditions.expect("checked above"),
            default_operating_conditions,
            nom_process,
            nom_temperature,
            nom_voltage,
            voltage_map,
            driver_waveform: driver_waveform.expect("checked above"),
        };

        // check that the units and thresholds make sense
        header.seconds_per_time_unit()?;
        header.farads_per_capacitance_unit()?;
        header.volts_per_voltage_unit()?;
        header.check_thresholds()?;
        Ok(header)
    }

    pub fn seconds_per_time_unit(&self) -> Result<f64, String> {
        scaled_unit(&self.time_unit, "s").map_err(|error| format!("time_unit {}", error))
    }

    pub fn volts_per_voltage_unit(&self) -> Result<f64, String> {
        scaled_unit(&self.voltage_unit, "v").map_err(|error| format!("voltage_unit {}", error))
    }

    pub fn farads_per_capacitance_unit(&self) -> Result<f64, String> {
        let (scale, unit) = &self.capacitive_load_unit;
        capacitance_farads(*scale, unit)
    }

    /// Joules in one unit of internal power: the voltage unit times the capacitance unit.
    /// Watts in one leakage_power_unit, e.g. 1e-9 for "1nW".
    pub fn watts_per_leakage_unit(&self) -> Result<f64, String> {
        scaled_unit(&self.leakage_power_unit, "w")
    }

    pub fn joules_per_energy_unit(&self) -> Result<f64, String> {
        Ok(self.volts_per_voltage_unit()? * self.farads_per_capacitance_unit()?)
    }

    fn check_thresholds(&self) -> Result<(), String> {
        let shares = &self.percentages;
        let all = [
            shares.input_rise,
            shares.input_fall,
            shares.output_rise,
            shares.output_fall,
            shares.slew_lower_rise,
            shares.slew_upper_rise,
            shares.slew_lower_fall,
            shares.slew_upper_fall,
        ];
        if all.iter().any(|&share| !(0.0..=100.0).contains(&share)) {
            return Err(format!("a threshold lies outside 0..100%: {:?}", shares));
        }
        if shares.slew_lower_rise >= shares.slew_upper_rise || shares.slew_lower_fall >= shares.slew_upper_fall {
            return Err(format!("a lower slew threshold is not below its upper one: {:?}", shares));
        }
        if !positive(self.slew_derate) || !positive(self.nom_voltage) {
            return Err(format!(
                "slew_derate_from_library {} and nom_voltage {} must be positive",
                self.slew_derate, self.nom_voltage
            ));
        }
        Ok(())
    }

    /// Thresholds as fractions of the supply, with the supply in volts.
    pub fn thresholds(&self) -> Thresholds {
        let shares = &self.percentages;
        Thresholds {
            vdd: self.nom_voltage * self.volts_per_voltage_unit().unwrap_or(1.0),
            input_rise: shares.input_rise / 100.0,
            input_fall: shares.input_fall / 100.0,
            output_rise: shares.output_rise / 100.0,
            output_fall: shares.output_fall / 100.0,
            slew_lower_rise: shares.slew_lower_rise / 100.0,
            slew_upper_rise: shares.slew_upper_rise / 100.0,
            slew_lower_fall: shares.slew_lower_fall / 100.0,
            slew_upper_fall: shares.slew_upper_fall / 100.0,
            slew_derate: self.slew_derate,
        }
    }
}

fn positive(value: f64) -> bool {
    value.is_finite() && value > 0.0
}

/// Size of a unit such as "1ns", "10ps" or "1mV" in its base unit.
pub fn scaled_unit(text: &str, base: &str) -> Result<f64, String> {
    let lower = text.trim().to_lowercase();
    let split = lower
        .find(|c: char| c.is_ascii_alphabetic())
        .ok_or_else(|| format!("'{}' has no unit", text))?;
    let (number, unit) = lower.split_at(split);
    let scale: f64 = if number.trim().is_empty() {
        1.0
    } else {
        number.trim().parse().map_err(|_| format!("'{}' has no number", text))?
    };
    let prefix = unit
        .strip_suffix(base)
        .ok_or_else(|| format!("'{}' is not in {}", text, base))?;
    let factor = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return Err(format!("'{}' has an unknown prefix", text)),
    };
    if !positive(scale) {
        return Err(format!("'{}' is not positive", text));
    }
    Ok(scale * factor)
}

fn capacitance_farads(scale: f64, unit: &str) -> Result<f64, String> {
    let farads = match unit.to_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        other => return Err(format!("capacitive_load_unit '{}' is neither ff nor pf", other)),
    };
    if !positive(scale) {
        return Err(format!("capacitive_load_unit scale {} is not positive", scale));
    }
    Ok(scale * farads)
}

/// Breakpoints of one table of the shipped library, in seconds and farads.
pub fn breakpoints(
    library: &Group,
    cell: &str,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    table: &str,
) -> Result<(Vec<f64>, Vec<f64>), String> {
    let seconds = scaled_unit(library.text("time_unit").ok_or("the library has no time_unit")?, "s")?;
    let farads = match library.attribute("capacitive_load_unit").map(|attribute| attribute.values.as_slice()) {
        Some([scale, unit]) => capacitance_farads(scale.number()?, &unit.text)?,
        _ => return Err("the library has no capacitive_load_unit of a number and a unit".into()),
    };

    // find the table
    let cell_group = library.cell(cell).ok_or_else(|| format!("no cell {}", cell))?;
    let pin_group = cell_group.pin(pin).ok_or_else(|| format!("{} has no pin {}", cell, pin))?;
    let timing = pin_group
        .timings()
        .into_iter()
        .find(|timing| timing.related_pin == related_pin && timing.timing_type == timing_type)
        .ok_or_else(|| format!("{} has no {} arc {}->{}", cell, timing_type, related_pin, pin))?;
    let table_group = timing
        .group
        .groups_of(table)
        .next()
        .ok_or_else(|| format!("{} arc {}->{} {} has no {}", cell, related_pin, pin, timing_type, table))?;
    let numbers = table_group.table(library)?;

    // scale each index by the variable its template names
    let template_name = table_group.args.first().map(String::as_str).unwrap_or("");
    let template = library
        .group("lu_table_template", template_name)
        .ok_or_else(|| format!("no lu_table_template ({}) for {}", template_name, table))?;
    let scale = |variable: &str| -> Result<f64, String> {
        match template.text(variable) {
            Some(name) if name.ends_with("_transition") || name.ends_with("_transition_time") => Ok(seconds),
            Some(name) if name.ends_with("_capacitance") => Ok(farads),
            Some(name) => Err(format!("template {} has variable {} of unknown unit", template_name, name)),
            None => Err(format!("template {} has no {}", template_name, variable)),
        }
    };
    if numbers.index_1.is_empty() {
        return Err(format!("{} of {} arc {}->{} has no breakpoints", table, cell, related_pin, pin));
    }
    let factor_1 = scale("variable_1")?;
    let index_1 = numbers.index_1.iter().map(|value| value * factor_1).collect();
    let index_2 = if numbers.index_2.is_empty() {
        Vec::new()
    } else {
        let factor_2 = scale("variable_2")?;
        numbers.index_2.iter().map(|value| value * factor_2).collect()
    };
    Ok((index_1, index_2))
}
