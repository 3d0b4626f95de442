// Discovered cell against the shipped library

use crate::cell::{Cell, Direction, Finding};
use crate::liberty::function;
use crate::liberty::parser::{self, Group};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

const FUNCTION_FIELDS: [&str; 6] = ["clocked_on", "next_state", "clear", "preset", "enable", "data_in"];

pub fn compare(cell: &Cell, shipped: &Path) -> Result<Vec<Finding>, String> {
    let library = parser::read(shipped)?;
    compare_with(cell, &library).map_err(|error| format!("{}: {}", shipped.display(), error))
}

/// Compare against a library that is already parsed.
pub fn compare_with(cell: &Cell, library: &Group) -> Result<Vec<Finding>, String> {
    let shipped = library
        .cell(&cell.name)
        .ok_or_else(|| format!("the shipped library has no cell {}", cell.name))?;
    let mut comparison = Comparison::new(cell, shipped);
    comparison.group()?;
    comparison.output_functions()?;
    comparison.pins();
    comparison.arcs()?;
    Ok(comparison.findings)
}

struct Comparison<'a> {
    cell: &'a Cell,
    shipped: &'a Group,
    shipped_group: Option<&'a Group>,
    /// shipped state names to ours
    names: HashMap<String, String>,
    complements: Vec<(String, String)>,
    findings: Vec<Finding>,
}

fn shown(text: Option<&str>) -> String {
    text.unwrap_or("absent").to_string()
}

impl<'a> Comparison<'a> {
    fn new(cell: &'a Cell, shipped: &'a Group) -> Comparison<'a> {
        let shipped_group = shipped.groups().find(|group| group.kind == "ff" || group.kind == "latch");

        // map the shipped state names onto ours
        let mut names = HashMap::new();
        let state = if cell.group.state.is_empty() { "IQ" } else { cell.group.state.as_str() };
        let state_n = if cell.group.state_n.is_empty() { "IQ_N" } else { cell.group.state_n.as_str() };
        if let Some([shipped_state, shipped_state_n]) = shipped_group.map(|group| group.args.as_slice()) {
            names.insert(shipped_state.clone(), state.to_string());
            names.insert(shipped_state_n.clone(), state_n.to_string());
        }
        let complements = vec![(state_n.to_string(), state.to_string())];
        Comparison { cell, shipped, shipped_group, names, complements, findings: Vec::new() }
    }

    fn add(&mut self, topic: &str, item: String, ours: String, shipped: String, agrees: bool) {
        self.findings.push(Finding { topic: topic.to_string(), item, ours, shipped, agrees });
    }

    /// Compare two optional functions logically, the shipped one in our state names.
    fn same_function(&self, ours: Option<&str>, shipped: Option<&str>) -> Result<bool, String> {
        match (ours, shipped) {
            (Some(ours), Some(shipped)) => {
                let ours = function::parse(ours).map_err(|error| format!("{}: {}", self.cell.name, error))?;
                let shipped = function::parse(shipped)
                    .map_err(|error| format!("shipped {}: {}", self.cell.name, error))?
                    .rename(&self.names);
                function::equivalent(&ours, &shipped, &self.complements)
            }
            (None, None) => Ok(true),
            _ => Ok(false),
        }
    }

    fn group(&mut self) -> Result<(), String> {
        let shipped_kind = match self.shipped_group {
            Some(group) => group.kind.clone(),
            None if self.shipped.attribute("clock_gating_integrated_cell").is_some() => {
                "clock_gating_integrated_cell".to_string()
            }
            None => "none".to_string(),
        };
        let ours_kind = if self.cell.group.kind.is_empty() { "none".to_string() } else { self.cell.group.kind.clone() };
        let agrees = ours_kind == shipped_kind;
        self.add("group", "kind".into(), ours_kind, shipped_kind, agrees);

        // compare the clock gating kind as text
        let ours_gating = self.cell.group.clock_gating.clone();
        let shipped_gating = self.shipped.text("clock_gating_integrated_cell").map(str::to_string);
        if ours_gating.is_some() || shipped_gating.is_some() {
            let agrees = ours_gating == shipped_gating;
            self.add("group", "clock_gating".into(), shown(ours_gating.as_deref()), shown(shipped_gating.as_deref()), agrees);
        }

        // compare the storage functions
        let group = &self.cell.group;
        for field in FUNCTION_FIELDS {
            let ours = match field {
                "clocked_on" => group.clocked_on.as_deref(),
                "next_state" => group.next_state.as_deref(),
                "clear" => group.clear.as_deref(),
                "preset" => group.preset.as_deref(),
                "enable" => group.enable.as_deref(),
                _ => group.data_in.as_deref(),
            };
            let shipped = self.shipped_group.and_then(|group| group.text(field));
            if ours.is_none() && shipped.is_none() {
                continue;
            }
            let agrees = self.same_function(ours, shipped)?;
            self.add("function", field.to_string(), shown(ours), shown(shipped), agrees);
        }
        Ok(())
    }

    fn output_functions(&mut self) -> Result<(), String> {
        let mut outputs: BTreeSet<String> = self.cell.outputs().map(|pin| pin.name.clone()).collect();
        outputs.extend(
            self.shipped
                .groups_of("pin")
                .filter(|pin| pin.text("direction") == Some("output"))
                .flat_map(|pin| pin.args.iter().cloned()),
        );
        for name in outputs {
            let ours = self.cell.pin(&name).and_then(|pin| pin.function.clone());
            let shipped = self.shipped.pin(&name).and_then(|pin| pin.text("function"));
            if ours.is_none() && shipped.is_none() {
                continue;
            }
            let agrees = self.same_function(ours.as_deref(), shipped)?;
            self.add("function", name, shown(ours.as_deref()), shown(shipped), agrees);
        }
        Ok(())
    }

    fn pins(&mut self) {
        // Internal pins of the shipped cell (the latch node of a clock gate) have no discovered counterpart.
        let mut names: BTreeSet<String> = self.cell.pins.iter().map(|pin| pin.name.clone()).collect();
        names.extend(
            self.shipped
                .groups_of("pin")
                .filter(|pin| pin.text("direction") != Some("internal"))
                .flat_map(|pin| pin.args.iter().cloned()),
        );
        for name in names {
            let ours = self.cell.pin(&name);
            let shipped = self.shipped.pin(&name);
            let ours_direction = ours.map(|pin| match pin.direction {
                Direction::Input => "input".to_string(),
                Direction::Output => "output".to_string(),
            });
            let shipped_direction = shipped.and_then(|pin| pin.text("direction")).map(str::to_string);
            let agrees = ours_direction.is_some() && ours_direction == shipped_direction;
            self.add(
                "pin",
                format!("{} direction", name),
                shown(ours_direction.as_deref()),
                shown(shipped_direction.as_deref()),
                agrees,
            );

            let ours_clock = ours.map(|pin| pin.clock.to_string());
            let shipped_clock = shipped.map(|pin| (pin.text("clock") == Some("true")).to_string());
            let agrees = ours_clock.is_some() && ours_clock == shipped_clock;
            self.add("pin", format!("{} clock", name), shown(ours_clock.as_deref()), shown(shipped_clock.as_deref()), agrees);
        }
    }

    fn arcs(&mut self) -> Result<(), String> {
        // gather the delay and constraint arcs of both sides by related pin, pin and timing type
        type Key = (String, String, String);
        let mut ours: BTreeMap<Key, Vec<(String, Option<String>)>> = BTreeMap::new();
        for arc in &self.cell.arcs {
            let sense = if arc.timing_sense.is_empty() { "absent".to_string() } else { arc.timing_sense.clone() };
            ours.entry((arc.related_pin.clone(), arc.pin.clone(), arc.timing_type.clone()))
                .or_default()
                .push((sense, arc.when.clone()));
        }
        let mut shipped: BTreeMap<Key, Vec<(String, Option<String>)>> = BTreeMap::new();
        for pin in self.shipped.groups_of("pin") {
            for timing in pin.timings() {
                for name in &pin.args {
                    shipped
                        .entry((timing.related_pin.clone(), name.clone(), timing.timing_type.clone()))
                        .or_default()
                        .push((timing.timing_sense.clone().unwrap_or_else(|| "absent".into()), timing.when.clone()));
                }
            }
        }

        let keys: BTreeSet<Key> = ours.keys().chain(shipped.keys()).cloned().collect();
        for key in keys {
            let item = format!("{}->{} {}", key.0, key.1, key.2);
            let (Some(ours), Some(shipped)) = (ours.get(&key), shipped.get(&key)) else {
                let present = |found: bool| if found { "present" } else { "absent" }.to_string();
                self.add("arc", item, present(ours.contains_key(&key)), present(shipped.contains_key(&key)), false);
                continue;
            };
            self.add("arc", item.clone(), "present".into(), "present".into(), true);

            let ours_senses: BTreeSet<&str> = ours.iter().map(|(sense, _)| sense.as_str()).collect();
            let shipped_senses: BTreeSet<&str> = shipped.iter().map(|(sense, _)| sense.as_str()).collect();
            let agrees = ours_senses == shipped_senses;
            self.add(
                "timing_sense",
                item.clone(),
                ours_senses.into_iter().collect::<Vec<_>>().join(" "),
                shipped_senses.into_iter().collect::<Vec<_>>().join(" "),
                agrees,
            );

            // match each condition with a logical equal on the other side
            let ours_whens: Vec<Option<&str>> = ours.iter().map(|(_, when)| when.as_deref()).collect();
            let shipped_whens: Vec<Option<&str>> = shipped.iter().map(|(_, when)| when.as_deref()).collect();
            if ours_whens.iter().chain(&shipped_whens).all(Option::is_none) {
                continue;
            }
            let mut agrees = true;
            for when in &ours_whens {
                agrees &= self.any_same(*when, &shipped_whens)?;
            }
            for when in &shipped_whens {
                agrees &= self.any_same_shipped(*when, &ours_whens)?;
            }
            let list = |whens: &[Option<&str>]| whens.iter().map(|when| shown(*when)).collect::<Vec<_>>().join("; ");
            self.add("when", item, list(&ours_whens), list(&shipped_whens), agrees);
        }
        Ok(())
    }

    fn any_same(&self, ours: Option<&str>, shipped: &[Option<&str>]) -> Result<bool, String> {
        for candidate in shipped {
            if self.same_function(ours, *candidate)? {
                return Ok(true);
            }
        }
        Ok(false)
    }

    fn any_same_shipped(&self, shipped: Option<&str>, ours: &[Option<&str>]) -> Result<bool, String> {
        for candidate in ours {
            if self.same_function(*candidate, shipped)? {
                return Ok(true);
            }
        }
        Ok(false)
    }
}
