// Discovery tables

use super::Discovery;
use crate::cell::{Arc, Case, Finding};

struct TextTable {
    headers: Vec<String>,
    rows: Vec<Vec<String>>,
}

impl TextTable {
    fn new(headers: &[&str]) -> TextTable {
        TextTable { headers: headers.iter().map(|header| header.to_string()).collect(), rows: Vec::new() }
    }

    fn row(&mut self, cells: Vec<String>) {
        self.rows.push(cells);
    }

    fn render(&self) -> String {
        let mut widths: Vec<usize> = self.headers.iter().map(|header| header.len()).collect();
        for row in &self.rows {
            for (column, cell) in row.iter().enumerate() {
                widths[column] = widths[column].max(cell.chars().count());
            }
        }
        let line = |cells: &[String]| -> String {
            let padded: Vec<String> =
                cells.iter().enumerate().map(|(column, cell)| format!("{:width$}", cell, width = widths[column])).collect();
            padded.join("  ").trim_end().to_string()
        };
        let mut text = vec![line(&self.headers)];
        text.push(widths.iter().map(|&width| "-".repeat(width)).collect::<Vec<_>>().join("  "));
        for row in &self.rows {
            text.push(line(row));
        }
        text.join("\n")
    }
}

fn label<T: serde::Serialize>(value: &T) -> String {
    serde_json::to_string(value).unwrap_or_default().trim_matches('"').to_string()
}

fn levels(map: &std::collections::BTreeMap<String, u8>) -> String {
    map.iter().map(|(name, level)| format!("{}={}", name, level)).collect::<Vec<_>>().join(" ")
}

fn arc_name(arc: &Arc) -> String {
    format!("{} -> {} {}", arc.related_pin, arc.pin, arc.timing_type)
}

fn case_row(name: &str, case: &Case) -> Vec<String> {
    vec![
        name.to_string(),
        case.related_edge.name().to_string(),
        case.output_edge.name().to_string(),
        levels(&case.inputs),
        levels(&case.loop_nets),
    ]
}

pub fn print(discovery: &Discovery) {
    let cell = &discovery.cell;
    println!("cell {} (kit {})", cell.name, cell.kit);
    println!(
        "rails: power {}, ground {}, nwell {}, pwell {}",
        cell.rails.power,
        cell.rails.ground,
        cell.rails.nwell.as_deref().unwrap_or("none"),
        cell.rails.pwell.as_deref().unwrap_or("none")
    );

    let mut pins = TextTable::new(&["pin", "direction", "role", "clock", "function"]);
    for pin in &cell.pins {
        pins.row(vec![
            pin.name.clone(),
            label(&pin.direction),
            label(&pin.role),
            if pin.clock { "true".into() } else { String::new() },
            pin.function.clone().unwrap_or_default(),
        ]);
    }
    println!("\npins\n{}", pins.render());

    let mut stages = TextTable::new(&["output", "kind", "inputs", "devices"]);
    for stage in &cell.stages {
        stages.row(vec![stage.output.clone(), stage.kind.clone(), stage.inputs.join(" "), stage.devices.join(" ")]);
    }
    println!("\nstages\n{}", stages.render());

    let mut loops = TextTable::new(&["clock", "holds at", "nets (state bit +, complement -)"]);
    for found in &cell.loops {
        let nets: Vec<String> = found
            .nets
            .iter()
            .map(|net| format!("{}{}", net.net, if net.polarity { "+" } else { "-" }))
            .collect();
        loops.row(vec![found.clock.clone(), found.holds_at.to_string(), nets.join(" ")]);
    }
    println!("\nstorage loops\n{}", loops.render());
    for path in &discovery.select_paths {
        println!("data path, not a loop: {}", path);
    }

    let group = &cell.group;
    let mut function = TextTable::new(&["attribute", "value"]);
    function.row(vec!["group".into(), format!("{} (\"{}\",\"{}\")", group.kind, group.state, group.state_n)]);
    let clock_gating = [("clock_gating", &group.clock_gating)];
    for (name, value) in group.functions().into_iter().chain(clock_gating) {
        if let Some(value) = value {
            function.row(vec![name.to_string(), value.clone()]);
        }
    }
    println!("\nfunction\n{}", function.render());

    let mut arcs = TextTable::new(&["related", "pin", "timing_type", "timing_sense", "when", "cases"]);
    for arc in &cell.arcs {
        arcs.row(vec![
            arc.related_pin.clone(),
            arc.pin.clone(),
            arc.timing_type.clone(),
            arc.timing_sense.clone(),
            arc.when.clone().unwrap_or_default(),
            arc.cases.len().to_string(),
        ]);
    }
    println!("\narcs\n{}", arcs.render());

    let mut cases = TextTable::new(&["arc", "related", "output", "inputs before", "loop nets before"]);
    for arc in &cell.arcs {
        for case in &arc.cases {
            cases.row(case_row(&arc_name(arc), case));
        }
    }
    println!("\ncases\n{}", cases.render());

    for note in &discovery.notes {
        println!("note: {}", note);
    }
}

pub fn print_findings(findings: &[Finding]) {
    let mut table = TextTable::new(&["topic", "item", "ours", "shipped", "agrees"]);
    for finding in findings {
        table.row(vec![
            finding.topic.clone(),
            finding.item.clone(),
            finding.ours.clone(),
            finding.shipped.clone(),
            if finding.agrees { "yes".into() } else { "no".into() },
        ]);
    }
    println!("\nfindings\n{}", table.render());
}
