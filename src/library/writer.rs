// Liberty writer

use crate::cell::{Cell, Direction, Edge};
use crate::characterise::hidden::{self, LeakageGroup, PinGroup};
use crate::characterise::power::{self, PowerGroup};
use crate::characterise::results::{ArcTables, CellResults, Table};
use crate::liberty::function;
use crate::liberty::header::Header;
use std::collections::{BTreeSet, HashMap};
use std::fmt::Write as _;
use std::path::Path;

/// A written library with what went into it and what was left out.
#[derive(Clone, Debug, Default)]
pub struct Written {
    pub text: String,
    pub cells: Vec<String>,
    /// "CELL R->P TYPE", one for each timing group written
    pub arcs: Vec<String>,
    /// "CELL R->P TYPE", with " when W" for a conditional group, one for each internal_power group written
    pub power: Vec<String>,
    /// every table of an output pin written, by `table_key`
    pub tables: Vec<String>,
    /// every hidden power table written, by `hidden_table_key`
    pub hidden_tables: Vec<String>,
    /// "CELL PIN", with " when W" for a conditional group, one for each input pin's internal_power group written
    pub hidden: Vec<String>,
    /// "CELL when W", one for each leakage_power group written
    pub leakage: Vec<String>,
    /// one line for each cell or arc left out, with its reason
    pub notes: Vec<String>,
}

/// Item name under which an arc is left out.
pub fn arc_item(related_pin: &str, pin: &str, timing_type: &str) -> String {
    format!("arc {}->{} {}", related_pin, pin, timing_type)
}

/// Name of one written table: "CELL R->P TYPE TABLE", with " when W" for a conditional power group.
pub fn table_key(cell: &str, related_pin: &str, pin: &str, timing_type: &str, table: &str, when: Option<&str>) -> String {
    let when = when.map(|when| format!(" when {}", when)).unwrap_or_default();
    format!("{} {}->{} {} {}{}", cell, related_pin, pin, timing_type, table, when)
}

/// Name of one written hidden power table: "CELL PIN hidden TABLE", with " when W" for a conditional group.
pub fn hidden_table_key(cell: &str, pin: &str, table: &str, when: Option<&str>) -> String {
    let when = when.map(|when| format!(" when {}", when)).unwrap_or_default();
    format!("{} {} hidden {}{}", cell, pin, table, when)
}

/// Item name under which the internal power of an arc is left out.
pub fn power_item(related_pin: &str, pin: &str, timing_type: &str) -> String {
    format!("power {}->{} {}", related_pin, pin, timing_type)
}

/// A number with at least eight significant digits, in plain notation where that is short.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let magnitude = value.abs().log10().floor() as i32;
    if !(-4..=6).contains(&magnitude) {
        return format!("{:.7e}", value);
    }
    let decimals = (7 - magnitude).max(0) as usize;
    let text = format!("{:.*}", decimals, value);
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// Width times height of every MACRO of a LEF file, in square microns.
pub fn macro_areas(lef: &Path) -> Result<HashMap<String, f64>, String> {
    let text = std::fs::read_to_string(lef).map_err(|error| format!("cannot read {}: {}", lef.display(), error))?;
    let mut areas = HashMap::new();
    let mut current: Option<String> = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => current = Some(name.to_string()),
            ["END", name, ..] if current.as_deref() == Some(*name) => current = None,
            ["SIZE", width, "BY", height, ..] => {
                let Some(name) = &current else { continue };
                let parse = |text: &str| -> Result<f64, String> {
                    text.trim_end_matches(';')
                        .parse::<f64>()
                        .map_err(|_| format!("{} line {}: SIZE '{}' is not a number", lef.display(), index + 1, text))
                };
                areas.insert(name.clone(), parse(width)? * parse(height)?);
            }
            _ => {}
        }
    }
    Ok(areas)
}

struct Scale {
    seconds: f64,
    farads: f64,
    joules: f64,
    watts: f64,
}

/// A left-out item: the "R->P TYPE" key of an arc, the `when` it names, if
/// any, and the reason.
type LeftOutArc = (String, Option<String>, String);

/// Which arcs and power groups of a cell are written, read from its left-out entries.
enum Plan {
    Cell(String),
    Arcs { arcs: Vec<LeftOutArc>, power: Vec<LeftOutArc>, hidden: Vec<(String, Edge, String)>, leakage: Vec<String> },
}

fn plan(results: &CellResults) -> Result<Plan, String> {
    let mut arcs = Vec::new();
    let mut power = Vec::new();
    let mut hidden = Vec::new();
    let mut leakage = Vec::new();
    for entry in &results.left_out {
        if entry.item == "cell" {
            return Ok(Plan::Cell(entry.reason.clone()));
        }
        if entry.item == "leakage" {
            leakage.push(entry.reason.clone());
            continue;
        }
        if let Some(rest) = entry.item.strip_prefix("hidden ") {
            let edge = match rest.rsplit_once(' ') {
                Some((pin, "rise")) => (pin.to_string(), Edge::Rise),
                Some((pin, "fall")) => (pin.to_string(), Edge::Fall),
                _ => return Err(format!("{}: cannot leave out '{}': hidden power is left out as 'hidden PIN rise' or 'hidden PIN fall'", results.cell, entry.item)),
            };
            hidden.push((edge.0, edge.1, entry.reason.clone()));
            continue;
        }
        let (list, rest) = if let Some(rest) = entry.item.strip_prefix("arc ") {
            (&mut arcs, rest)
        } else if let Some(rest) = entry.item.strip_prefix("power ") {
            (&mut power, rest)
        } else {
            return Err(format!(
                "{}: cannot leave out '{}': only a cell, an arc, an arc's power, a pin edge's hidden power or the leakage can be",
                results.cell, entry.item
            ));
        };
        let (key, when) = match rest.split_once(" when ") {
            Some((key, when)) => (key.to_string(), Some(when.to_string())),
            None => (rest.to_string(), None),
        };
        list.push((key, when, entry.reason.clone()));
    }
    Ok(Plan::Arcs { arcs, power, hidden, leakage })
}

/// Reasons that the left-out list gives for one key and `when`; an entry with no `when` covers every one.
fn reasons<'a>(left_out: &'a [LeftOutArc], key: &str, when: &Option<String>) -> Vec<&'a str> {
    left_out
        .iter()
        .filter(|(left_key, left_when, _)| left_key == key && (left_when.is_none() || left_when == when))
        .map(|(_, _, reason)| reason.as_str())
        .collect()
}

fn table_names(arc: &ArcTables) -> Vec<(&'static str, &Table)> {
    [
        ("cell_rise", &arc.cell_rise),
        ("cell_fall", &arc.cell_fall),
        ("rise_transition", &arc.rise_transition),
        ("fall_transition", &arc.fall_transition),
    ]
    .into_iter()
    .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
    .collect()
}

fn check_table(table: &Table, what: &str) -> Result<(), String> {
    if table.index_1.is_empty() || table.index_2.is_empty() {
        return Err(format!("{} has no breakpoints", what));
    }
    if table.values.len() != table.index_1.len() || table.values.iter().any(|row| row.len() != table.index_2.len()) {
        return Err(format!(
            "{} holds {} rows against {} by {} breakpoints",
            what,
            table.values.len(),
            table.index_1.len(),
            table.index_2.len()
        ));
    }
    for (name, index) in [("index_1", &table.index_1), ("index_2", &table.index_2)] {
        if index.iter().any(|value| !value.is_finite() || *value < 0.0) {
            return Err(format!("{} {} has a negative or non-finite breakpoint", what, name));
        }
        if index.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!("{} {} does not rise strictly", what, name));
        }
    }
    if table.values.iter().flatten().any(|value| !value.is_finite()) {
        return Err(format!("{} has a non-finite value", what));
    }
    Ok(())
}

fn template_name(table: &Table) -> String {
    format!("uxar_delay_{}x{}", table.index_1.len(), table.index_2.len())
}

fn power_template_name(table: &Table) -> String {
    format!("uxar_power_{}x{}", table.index_1.len(), table.index_2.len())
}

fn list(values: impl Iterator<Item = f64>) -> String {
    values.map(number).collect::<Vec<_>>().join(", ")
}

struct Text {
    text: String,
}

impl Text {
    fn line(&mut self, depth: usize, content: &str) {
        let _ = writeln!(self.text, "{}{}", "  ".repeat(depth), content);
    }

    fn simple(&mut self, depth: usize, name: &str, value: &str) {
        self.line(depth, &format!("{} : {};", name, value));
    }

    fn quoted(&mut self, depth: usize, name: &str, value: &str) {
        self.line(depth, &format!("{} : \"{}\";", name, value));
    }

    fn rows(&mut self, depth: usize, rows: &[String]) {
        let quoted: Vec<String> = rows.iter().map(|row| format!("\"{}\"", row)).collect();
        let joiner = format!(", \\\n{}", "  ".repeat(depth + 4));
        self.line(depth, &format!("values ({});", quoted.join(&joiner)));
    }
}

/// Write the library of a corner from the header and the measured cells.
pub fn write(header: &Header, corner: &str, cells: &[(Cell, CellResults)], lef: &Path) -> Result<Written, String> {
    let scale = Scale {
        seconds: header.seconds_per_time_unit()?,
        farads: header.farads_per_capacitance_unit()?,
        joules: header.joules_per_energy_unit()?,
        watts: header.watts_per_leakage_unit()?,
    };
    let vdd = crate::kit::corner(corner)?.vdd;
    let mut written = Written::default();

    // choose the cells, arcs and power groups to write
    let mut chosen: Vec<(&Cell, &CellResults, Vec<ChosenArc>, Power)> = Vec::new();
    for (cell, results) in cells {
        if results.cell != cell.name {
            return Err(format!("results of {} were given for cell {}", results.cell, cell.name));
        }
        if results.corner != corner {
            return Err(format!("results of {} are for corner {}, not {}", cell.name, results.corner, corner));
        }
        let (left_out, left_out_power, left_out_hidden, left_out_leakage) = match plan(results)? {
            Plan::Cell(reason) => {
                written.notes.push(format!("left out cell {}: {}", cell.name, reason));
                continue;
            }
            Plan::Arcs { arcs, power, hidden, leakage } => (arcs, power, hidden, leakage),
        };
        let mut arcs = Vec::new();
        for arc in &results.arcs {
            let key = format!("{}->{} {}", arc.related_pin, arc.pin, arc.timing_type);
            let arc_reasons = reasons(&left_out, &key, &arc.when);
            if !arc_reasons.is_empty() {
                for reason in arc_reasons {
                    written.notes.push(format!("left out {} arc {}: {}", cell.name, key, reason));
                }
                continue;
            }

            // Build the arc's power groups from the windows of every discovered side state
            let discovered = cell
                .arcs
                .iter()
                .find(|found| found.related_pin == arc.related_pin && found.pin == arc.pin && found.timing_type == arc.timing_type)
                .ok_or_else(|| format!("{}: arc {} was not discovered", cell.name, key))?;
            let stored: Vec<usize> = arc.energy.iter().map(|case| case.case).collect();
            if stored != (0..discovered.cases.len()).collect::<Vec<usize>>() {
                return Err(format!("{}: arc {} holds the energy of side states {:?} of its {}", cell.name, key, stored, discovered.cases.len()));
            }
            let states = power::state_energies(arc, results, vdd)?;
            let groups = match power::groups(arc, &states) {
                Ok(groups) => groups,
                Err(error) => {
                    written.notes.push(format!("left out {} power of arc {}: {}", cell.name, key, error));
                    Vec::new()
                }
            };

            // Leave out every group of an arc whose power is listed, whatever
            // `when` the entry names, as OpenSTA would give the groups that
            // stay the weight of those that went
            let power_reasons: Vec<&str> = left_out_power.iter().filter(|(left_key, _, _)| *left_key == key).map(|(_, _, reason)| reason.as_str()).collect();
            for reason in &power_reasons {
                written.notes.push(format!("left out {} power of arc {}: {}", cell.name, key, reason));
            }
            let kept = if power_reasons.is_empty() { groups } else { Vec::new() };
            arcs.push(ChosenArc { arc, power: kept });
        }
        let power = choose_power(cell, results, vdd, &left_out_hidden, &left_out_leakage, &mut written.notes)?;
        chosen.push((cell, results, arcs, power));
    }
    if chosen.is_empty() {
        return Err("no cell is left to write".into());
    }

    // gather the table shapes and the areas
    let mut shapes = BTreeSet::new();
    let mut power_shapes = BTreeSet::new();
    let mut hidden_shapes = BTreeSet::new();
    for (cell, _, _, power) in &chosen {
        for group in &power.hidden {
            for edge in [&group.rise, &group.fall].into_iter().flatten() {
                check_axis(&edge.slews, &edge.energy, &format!("{} pin {} hidden power", cell.name, group.pin))?;
                hidden_shapes.insert(edge.slews.len());
            }
        }
    }
    for (cell, _, arcs, _) in &chosen {
        for chosen_arc in arcs {
            let arc = chosen_arc.arc;
            let tables = table_names(arc);
            if tables.is_empty() {
                return Err(format!("{} arc {}->{} {} has no table", cell.name, arc.related_pin, arc.pin, arc.timing_type));
            }
            for (name, table) in tables {
                let what = format!("{} arc {}->{} {} {}", cell.name, arc.related_pin, arc.pin, arc.timing_type, name);
                check_table(table, &what)?;
                shapes.insert((table.index_1.len(), table.index_2.len()));
            }
            for group in &chosen_arc.power {
                for (name, table) in power_tables(group) {
                    let what = format!("{} arc {}->{} {} {}", cell.name, arc.related_pin, arc.pin, arc.timing_type, name);
                    check_table(table, &what)?;
                    power_shapes.insert((table.index_1.len(), table.index_2.len()));
                }
            }
        }
    }
    let areas = macro_areas(lef)?;

    let mut out = Text { text: String::new() };
    write_header(&mut out, header, corner, &shapes, &power_shapes, &hidden_shapes);
    for (cell, results, arcs, power) in &chosen {
        let area = *areas
            .get(&cell.name)
            .ok_or_else(|| format!("{} has no MACRO {}", lef.display(), cell.name))?;
        write_cell(&mut out, header, &scale, cell, results, arcs, power, area)?;
        written.cells.push(cell.name.clone());
        for group in &power.hidden {
            let when = group.when.as_deref();
            written.hidden.push(format!("{} {}{}", cell.name, group.pin, when.map(|when| format!(" when {}", when)).unwrap_or_default()));
            for (table, edge) in [("rise_power", &group.rise), ("fall_power", &group.fall)] {
                if edge.is_some() {
                    written.hidden_tables.push(hidden_table_key(&cell.name, &group.pin, table, when));
                }
            }
        }
        for group in &power.leakage {
            written.leakage.push(format!("{} when {}", cell.name, group.when));
        }
        for chosen_arc in arcs {
            let arc = chosen_arc.arc;
            let name = format!("{} {}->{} {}", cell.name, arc.related_pin, arc.pin, arc.timing_type);
            let key = |table: &str, when: Option<&str>| table_key(&cell.name, &arc.related_pin, &arc.pin, &arc.timing_type, table, when);
            for (table, _) in table_names(arc) {
                written.tables.push(key(table, None));
            }
            for group in &chosen_arc.power {
                written.power.push(format!("{}{}", name, group.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default()));
                for (table, _) in power_tables(group) {
                    written.tables.push(key(table, group.when.as_deref()));
                }
            }
            written.arcs.push(name);
        }
    }
    out.line(0, "}");
    written.text = out.text;
    Ok(written)
}

/// Hidden power groups of a cell's input pins, and its leakage groups.
#[derive(Default)]
struct Power {
    hidden: Vec<PinGroup>,
    leakage: Vec<LeakageGroup>,
}

/// The hidden power groups and leakage groups to write. A pin edge whose
/// states leave the outputs still must have stored energy or be left out,
/// and a pin edge that cannot be grouped is left out with a note. A
/// leakage state that failed leaves out every leakage group, as
/// cell_leakage_power is the largest of them.
fn choose_power(cell: &Cell, results: &CellResults, vdd: f64, left_out: &[(String, Edge, String)], leakage_left_out: &[String], notes: &mut Vec<String>) -> Result<Power, String> {
    let mut power = Power::default();
    let mut by_pin: Vec<(String, Vec<hidden::WrittenEdge>)> = Vec::new();
    for pin_edge in &cell.edges {
        if pin_edge.quiet().next().is_none() {
            continue;
        }
        let name = format!("{} {}", cell.name, pin_edge.name());
        let reasons: Vec<&String> = left_out.iter().filter(|(pin, edge, _)| *pin == pin_edge.pin && *edge == pin_edge.edge).map(|(_, _, reason)| reason).collect();
        if !reasons.is_empty() {
            for reason in reasons {
                notes.push(format!("left out {} hidden power: {}", name, reason));
            }
            continue;
        }
        let stored = results
            .hidden
            .iter()
            .find(|each| each.pin == pin_edge.pin && each.edge == pin_edge.edge)
            .ok_or_else(|| format!("{}: the results hold no hidden power of this edge and do not leave it out; characterise the cell again", name))?;
        match hidden::written_edge(cell, stored, results, vdd) {
            Ok(edges) => match by_pin.iter_mut().find(|(pin, _)| *pin == pin_edge.pin) {
                Some((_, list)) => list.extend(edges),
                None => by_pin.push((pin_edge.pin.clone(), edges)),
            },
            Err(error) => notes.push(format!("left out {} hidden power: {}", name, error)),
        }
    }
    for (pin, edges) in by_pin {
        power.hidden.extend(hidden::pin_groups(&pin, edges));
    }
    if let Some(reason) = leakage_left_out.first() {
        notes.push(format!("left out {} leakage: {}", cell.name, reason));
    } else {
        match hidden::leakage_groups(cell, results) {
            Ok(groups) => power.leakage = groups,
            Err(error) => notes.push(format!("left out {} leakage: {}", cell.name, error)),
        }
    }
    Ok(power)
}

/// Refuse a hidden power axis that is empty, does not rise strictly or does not fit its values.
fn check_axis(slews: &[f64], values: &[f64], what: &str) -> Result<(), String> {
    if slews.is_empty() || slews.len() != values.len() {
        return Err(format!("{} holds {} values on {} breakpoints", what, values.len(), slews.len()));
    }
    if slews.iter().any(|value| !value.is_finite() || *value < 0.0) || slews.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("{} has breakpoints that do not rise strictly from zero or more", what));
    }
    if values.iter().any(|value| !value.is_finite()) {
        return Err(format!("{} has a non-finite value", what));
    }
    Ok(())
}

/// An arc to write with the internal_power groups that are kept.
struct ChosenArc<'a> {
    arc: &'a ArcTables,
    power: Vec<PowerGroup>,
}

fn power_tables(group: &PowerGroup) -> Vec<(&'static str, &Table)> {
    [("rise_power", &group.rise_power), ("fall_power", &group.fall_power)]
        .into_iter()
        .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
        .collect()
}

fn write_header(out: &mut Text, header: &Header, corner: &str, shapes: &BTreeSet<(usize, usize)>, power_shapes: &BTreeSet<(usize, usize)>, hidden_shapes: &BTreeSet<usize>) {
    out.line(0, &format!("library (\"{}\") {{", crate::paths::library_name(corner)));
    out.line(1, &format!("technology (\"{}\");", header.technology));
    out.quoted(1, "delay_model", "table_lookup");

    // Every power table has the load's share taken off each output edge
    out.line(1, "define (switching_power_split_model, library, string);");
    out.quoted(1, "switching_power_split_model", "true");

    // write the units
    out.quoted(1, "time_unit", &header.time_unit);
    out.quoted(1, "voltage_unit", &header.voltage_unit);
    out.quoted(1, "current_unit", &header.current_unit);
    out.quoted(1, "leakage_power_unit", &header.leakage_power_unit);
    out.quoted(1, "pulling_resistance_unit", &header.pulling_resistance_unit);
    let (capacitance_scale, capacitance_unit) = &header.capacitive_load_unit;
    out.line(1, &format!("capacitive_load_unit ({}, \"{}\");", number(*capacitance_scale), capacitance_unit));

    // write the operating point
    out.simple(1, "nom_process", &number(header.nom_process));
    out.simple(1, "nom_temperature", &number(header.nom_temperature));
    out.simple(1, "nom_voltage", &number(header.nom_voltage));
    let conditions = &header.operating_conditions;
    out.line(1, &format!("operating_conditions (\"{}\") {{", conditions.name));
    out.simple(2, "process", &number(conditions.process));
    out.simple(2, "temperature", &number(conditions.temperature));
    out.simple(2, "voltage", &number(conditions.voltage));
    if let Some(tree_type) = &conditions.tree_type {
        out.quoted(2, "tree_type", tree_type);
    }
    out.line(1, "}");
    out.quoted(1, "default_operating_conditions", &header.default_operating_conditions);

    // write the thresholds and supplies
    let shares = &header.percentages;
    for (name, value) in [
        ("input_threshold_pct_rise", shares.input_rise),
        ("input_threshold_pct_fall", shares.input_fall),
        ("output_threshold_pct_rise", shares.output_rise),
        ("output_threshold_pct_fall", shares.output_fall),
        ("slew_lower_threshold_pct_rise", shares.slew_lower_rise),
        ("slew_upper_threshold_pct_rise", shares.slew_upper_rise),
        ("slew_lower_threshold_pct_fall", shares.slew_lower_fall),
        ("slew_upper_threshold_pct_fall", shares.slew_upper_fall),
        ("slew_derate_from_library", header.slew_derate),
    ] {
        out.simple(1, name, &number(value));
    }
    for (name, volts) in &header.voltage_map {
        out.line(1, &format!("voltage_map (\"{}\", {});", name, number(*volts)));
    }

    // copy the driver waveform
    let waveform = &header.driver_waveform;
    let template = &waveform.template;
    out.line(1, &format!("lu_table_template (\"{}\") {{", template.name));
    out.quoted(2, "variable_1", &template.variable_1);
    if let Some(variable_2) = &template.variable_2 {
        out.quoted(2, "variable_2", variable_2);
    }
    if !template.index_1.is_empty() {
        out.line(2, &format!("index_1 (\"{}\");", list(template.index_1.iter().copied())));
    }
    if !template.index_2.is_empty() {
        out.line(2, &format!("index_2 (\"{}\");", list(template.index_2.iter().copied())));
    }
    out.line(1, "}");
    out.line(1, &format!("normalized_driver_waveform (\"{}\") {{", template.name));
    if let Some(name) = &waveform.name {
        out.quoted(2, "driver_waveform_name", name);
    }
    out.line(2, &format!("index_1 (\"{}\");", list(waveform.index_1.iter().copied())));
    out.line(2, &format!("index_2 (\"{}\");", list(waveform.index_2.iter().copied())));
    let rows: Vec<String> = waveform.values.iter().map(|row| list(row.iter().copied())).collect();
    out.rows(2, &rows);
    out.line(1, "}");

    // add one template for each table shape
    let kinds = [("lu_table_template", "uxar_delay", "input_net_transition", shapes), ("power_lut_template", "uxar_power", "input_transition_time", power_shapes)];
    for (kind, prefix, slew, shapes) in kinds {
        for (rows, columns) in shapes {
            out.line(1, &format!("{} (\"{}_{}x{}\") {{", kind, prefix, rows, columns));
            out.quoted(2, "variable_1", slew);
            out.quoted(2, "variable_2", "total_output_net_capacitance");
            out.line(2, &format!("index_1 (\"{}\");", list((1..=*rows).map(|place| place as f64))));
            out.line(2, &format!("index_2 (\"{}\");", list((1..=*columns).map(|place| place as f64))));
            out.line(1, "}");
        }
    }
    for rows in hidden_shapes {
        out.line(1, &format!("power_lut_template (\"{}\") {{", hidden_template_name(*rows)));
        out.quoted(2, "variable_1", "input_transition_time");
        out.line(2, &format!("index_1 (\"{}\");", list((1..=*rows).map(|place| place as f64))));
        out.line(1, "}");
    }
}

fn hidden_template_name(rows: usize) -> String {
    format!("uxar_hidden_{}", rows)
}

/// Check that every function of a cell parses and names only its pins and state.
fn check_functions(cell: &Cell, arcs: &[ChosenArc], power: &Power) -> Result<(), String> {
    let group = &cell.group;
    let mut known: BTreeSet<String> = cell.pins.iter().map(|pin| pin.name.clone()).collect();
    let required: &[(&str, &Option<String>)] = match group.kind.as_str() {
        "ff" => &[("clocked_on", &group.clocked_on), ("next_state", &group.next_state)],
        "latch" | "clock_gating_integrated_cell" => &[("enable", &group.enable), ("data_in", &group.data_in)],
        _ => &[],
    };
    for (name, value) in required {
        if value.is_none() {
            return Err(format!("{}: the {} group has no {}", cell.name, group.kind, name));
        }
    }
    if !required.is_empty() {
        known.insert(if group.state.is_empty() { "IQ".into() } else { group.state.clone() });
        known.insert(if group.state_n.is_empty() { "IQ_N".into() } else { group.state_n.clone() });
    }

    let mut functions: Vec<(String, &str)> = Vec::new();
    for (name, value) in group.functions() {
        if let Some(value) = value {
            functions.push((name.to_string(), value));
        }
    }
    for pin in &cell.pins {
        if let Some(function) = &pin.function {
            functions.push((format!("function of {}", pin.name), function));
        }
    }
    for chosen in arcs {
        let arc = chosen.arc;
        if let Some(when) = &arc.when {
            functions.push((format!("when of {}->{} {}", arc.related_pin, arc.pin, arc.timing_type), when));
        }
        for group in &chosen.power {
            if let Some(when) = &group.when {
                functions.push((format!("when of the power of {}->{} {}", arc.related_pin, arc.pin, arc.timing_type), when));
            }
        }
    }
    for group in &power.hidden {
        if let Some(when) = &group.when {
            functions.push((format!("when of the hidden power of {}", group.pin), when));
        }
    }
    for group in &power.leakage {
        functions.push((format!("when of the leakage of state {}", group.state), &group.when));
    }
    for (what, text) in functions {
        let expression = function::parse(text).map_err(|error| format!("{}: {}: {}", cell.name, what, error))?;
        let mut names = BTreeSet::new();
        expression.names(&mut names);
        if let Some(unknown) = names.iter().find(|name| !known.contains(*name)) {
            return Err(format!("{}: {} \"{}\" names {}, which is neither a pin nor the state", cell.name, what, text, unknown));
        }
    }
    Ok(())
}

fn write_cell(
    out: &mut Text,
    header: &Header,
    scale: &Scale,
    cell: &Cell,
    results: &CellResults,
    arcs: &[ChosenArc],
    power: &Power,
    area: f64,
) -> Result<(), String> {
    check_functions(cell, arcs, power)?;
    out.line(1, &format!("cell (\"{}\") {{", cell.name));
    out.simple(2, "area", &number(area));

    // write the leakage of every state, and the largest as the cell's
    if !power.leakage.is_empty() {
        out.simple(2, "cell_leakage_power", &number(hidden::largest_leakage(&power.leakage)? / scale.watts));
        for group in &power.leakage {
            out.line(2, "leakage_power () {");
            out.quoted(3, "when", &group.when);
            out.simple(3, "value", &number(group.power / scale.watts));
            out.line(2, "}");
        }
    }
    out.quoted(2, "driver_waveform_rise", &header.driver_waveform.cell_rise);
    out.quoted(2, "driver_waveform_fall", &header.driver_waveform.cell_fall);

    // write the storage group
    let group = &cell.group;
    let gate = group.kind == "clock_gating_integrated_cell";
    if gate {
        let kind = group
            .clock_gating
            .as_deref()
            .ok_or_else(|| format!("{}: the clock gating cell has no clock gating kind", cell.name))?;
        out.quoted(2, "clock_gating_integrated_cell", kind);
    }
    match group.kind.as_str() {
        "ff" | "latch" | "clock_gating_integrated_cell" => {
            // A clock gate's storage is the latch that holds its enable
            let kind = if gate { "latch" } else { group.kind.as_str() };
            let state = if group.state.is_empty() { "IQ" } else { group.state.as_str() };
            let state_n = if group.state_n.is_empty() { "IQ_N" } else { group.state_n.as_str() };
            out.line(2, &format!("{} (\"{}\", \"{}\") {{", kind, state, state_n));
            for (name, value) in group.functions() {
                if let Some(value) = value {
                    out.quoted(3, name, value);
                }
            }
            out.line(2, "}");
        }
        "" => {}
        other => return Err(format!("{}: unknown storage group '{}'", cell.name, other)),
    }

    // write the supply pins
    let rails = &cell.rails;
    let supplies = [
        (Some(&rails.power), "primary_power"),
        (Some(&rails.ground), "primary_ground"),
        (rails.nwell.as_ref(), "nwell"),
        (rails.pwell.as_ref(), "pwell"),
    ];
    for (name, pg_type) in supplies {
        let Some(name) = name else { continue };
        if !header.voltage_map.iter().any(|(voltage, _)| voltage == name) {
            return Err(format!("{}: rail {} has no voltage_map entry in the header", cell.name, name));
        }
        out.line(2, &format!("pg_pin (\"{}\") {{", name));
        out.quoted(3, "pg_type", pg_type);
        out.quoted(3, "voltage_name", name);
        out.line(2, "}");
    }

    // check that every arc and capacitance names a pin of the cell
    for arc in arcs.iter().map(|chosen| chosen.arc) {
        let related = cell.pin(&arc.related_pin).map(|pin| pin.direction);
        let output = cell.pin(&arc.pin).map(|pin| pin.direction);
        if related != Some(Direction::Input) || output != Some(Direction::Output) {
            return Err(format!(
                "{}: arc {}->{} does not run from an input to an output of the cell",
                cell.name, arc.related_pin, arc.pin
            ));
        }
    }
    for capacitance in &results.capacitances {
        if cell.pin(&capacitance.pin).map(|pin| pin.direction) != Some(Direction::Input) {
            return Err(format!("{}: capacitance of {}, which is not an input", cell.name, capacitance.pin));
        }
    }

    for pin in &cell.pins {
        out.line(2, &format!("pin (\"{}\") {{", pin.name));
        match pin.direction {
            Direction::Input => {
                out.quoted(3, "direction", "input");
                if let Some(attribute) = cell.clock_gate_attribute(pin) {
                    out.quoted(3, attribute, "true");
                }
                if pin.clock {
                    out.simple(3, "clock", "true");
                }
                let capacitance = results
                    .capacitances
                    .iter()
                    .find(|capacitance| capacitance.pin == pin.name)
                    .ok_or_else(|| format!("{}: no capacitance was measured for input {}", cell.name, pin.name))?;
                if !capacitance.rise.is_finite() || !capacitance.fall.is_finite() {
                    return Err(format!("{}: capacitance of {} is not finite", cell.name, pin.name));
                }
                let mean = 0.5 * (capacitance.rise + capacitance.fall);
                out.simple(3, "capacitance", &number(mean / scale.farads));
                out.simple(3, "rise_capacitance", &number(capacitance.rise / scale.farads));
                out.simple(3, "fall_capacitance", &number(capacitance.fall / scale.farads));
                out.quoted(3, "related_power_pin", &rails.power);
                out.quoted(3, "related_ground_pin", &rails.ground);
                for group in power.hidden.iter().filter(|group| group.pin == pin.name) {
                    write_hidden(out, scale, group);
                }
            }
            Direction::Output => {
                out.quoted(3, "direction", "output");
                if let Some(attribute) = cell.clock_gate_attribute(pin) {
                    out.quoted(3, attribute, "true");
                }
                if let Some(function) = &pin.function {
                    out.quoted(3, "function", function);
                }
                let pin_arcs: Vec<&ChosenArc> = arcs.iter().filter(|chosen| chosen.arc.pin == pin.name).collect();
                let largest_load = pin_arcs
                    .iter()
                    .flat_map(|chosen| table_names(chosen.arc))
                    .flat_map(|(_, table)| table.index_2.iter().copied())
                    .fold(None, |largest: Option<f64>, load| Some(largest.map_or(load, |known| known.max(load))));
                if let Some(load) = largest_load {
                    out.simple(3, "max_capacitance", &number(load / scale.farads));
                }
                out.quoted(3, "related_power_pin", &rails.power);
                out.quoted(3, "related_ground_pin", &rails.ground);
                for chosen in &pin_arcs {
                    for group in &chosen.power {
                        write_power(out, scale, chosen.arc, group);
                    }
                }
                for chosen in pin_arcs {
                    write_timing(out, scale, chosen.arc);
                }
            }
        }
        out.line(2, "}");
    }
    out.line(1, "}");
    Ok(())
}

fn write_power(out: &mut Text, scale: &Scale, arc: &ArcTables, group: &PowerGroup) {
    out.line(3, "internal_power () {");
    out.quoted(4, "related_pin", &arc.related_pin);
    if let Some(when) = &group.when {
        out.quoted(4, "when", when);
    }
    for (name, table) in power_tables(group) {
        write_table(out, scale, name, &power_template_name(table), table, scale.joules);
    }
    out.line(3, "}");
}

fn write_hidden(out: &mut Text, scale: &Scale, group: &PinGroup) {
    out.line(3, "internal_power () {");
    if let Some(when) = &group.when {
        out.quoted(4, "when", when);
    }
    for (name, edge) in [("rise_power", &group.rise), ("fall_power", &group.fall)] {
        let Some(edge) = edge else { continue };
        out.line(4, &format!("{} (\"{}\") {{", name, hidden_template_name(edge.slews.len())));
        out.line(5, &format!("index_1 (\"{}\");", list(edge.slews.iter().map(|slew| slew / scale.seconds))));
        out.line(5, &format!("values (\"{}\");", list(edge.energy.iter().map(|value| value / scale.joules))));
        out.line(4, "}");
    }
    out.line(3, "}");
}

/// One table group over slew and load, its values divided by `unit`.
fn write_table(out: &mut Text, scale: &Scale, name: &str, template: &str, table: &Table, unit: f64) {
    out.line(4, &format!("{} (\"{}\") {{", name, template));
    out.line(5, &format!("index_1 (\"{}\");", list(table.index_1.iter().map(|slew| slew / scale.seconds))));
    out.line(5, &format!("index_2 (\"{}\");", list(table.index_2.iter().map(|load| load / scale.farads))));
    let rows: Vec<String> = table.values.iter().map(|row| list(row.iter().map(|value| value / unit))).collect();
    out.rows(5, &rows);
    out.line(4, "}");
}

fn write_timing(out: &mut Text, scale: &Scale, arc: &ArcTables) {
    out.line(3, "timing () {");
    out.quoted(4, "related_pin", &arc.related_pin);
    out.quoted(4, "timing_type", &arc.timing_type);
    out.quoted(4, "timing_sense", &arc.timing_sense);
    if let Some(when) = &arc.when {
        out.quoted(4, "when", when);
    }
    for (name, table) in table_names(arc) {
        write_table(out, scale, name, &template_name(table), table, scale.seconds);
    }
    out.line(3, "}");
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_eight_digits() {
        println!("writer: numbers in plain and exponent notation");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.123456789), "0.12345679");
        assert_eq!(number(-0.0012345678), "-0.0012345678");
        assert_eq!(number(1.5e-12), "1.5000000e-12");
        for value in [3.14159265e-5, 0.9999999999, 123456.789, 2.5e-15, 7.0e9] {
            let back: f64 = number(value).parse().unwrap();
            assert!(((back - value) / value).abs() < 1e-7, "{} -> {}", value, number(value));
        }
    }
}
