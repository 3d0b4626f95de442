// Discovered cell against the shipped library

use crate::cell::{Cell, Direction, Finding};
use crate::liberty::function::{self, Expression, MOST_INPUTS};
use crate::liberty::parser::{self, Group};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

const FUNCTION_FIELDS: [&str; 6] = ["clocked_on", "next_state", "clear", "preset", "enable", "data_in"];

const CLOCK_GATE_PINS: [&str; 4] =
    ["clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"];

pub fn compare(cell: &Cell, shipped: &Path) -> Result<Vec<Finding>, String> {
    let library = parser::read(shipped)?;
    compare_with(cell, &library).map_err(|error| format!("{}: {}", shipped.display(), error))
}

/// Compare against a library that is already parsed.
pub fn compare_with(cell: &Cell, library: &Group) -> Result<Vec<Finding>, String> {
    let shipped = library
        .cell(&cell.name)
        .ok_or_else(|| format!("the shipped library has no cell {}", cell.name))?;
    let mut comparison = Comparison::new(cell, shipped)?;
    comparison.group()?;
    comparison.storage()?;
    comparison.output_functions()?;
    comparison.pins()?;
    comparison.arcs()?;
    Ok(comparison.findings)
}

struct Comparison<'a> {
    cell: &'a Cell,
    shipped: &'a Group,
    shipped_group: Option<&'a Group>,
    statetable: Option<Statetable>,
    /// shipped state names to ours
    names: HashMap<String, String>,
    complements: Vec<(String, String)>,
    findings: Vec<Finding>,
}

fn shown(text: Option<&str>) -> String {
    text.unwrap_or("absent").to_string()
}

impl<'a> Comparison<'a> {
    fn new(cell: &'a Cell, shipped: &'a Group) -> Result<Comparison<'a>, String> {
        let shipped_group = shipped.groups().find(|group| group.kind == "ff" || group.kind == "latch");
        let statetable = match shipped.groups_of("statetable").collect::<Vec<_>>().as_slice() {
            [] => None,
            [group] => Some(Statetable::read(group).map_err(|error| format!("shipped {}: {}", cell.name, error))?),
            several => return Err(format!("shipped {} has {} statetable groups", cell.name, several.len())),
        };

        // map the shipped state names onto ours
        let mut names = HashMap::new();
        let state = if cell.group.state.is_empty() { "IQ" } else { cell.group.state.as_str() };
        let state_n = if cell.group.state_n.is_empty() { "IQ_N" } else { cell.group.state_n.as_str() };
        if let Some([shipped_state, shipped_state_n]) = shipped_group.map(|group| group.args.as_slice()) {
            names.insert(shipped_state.clone(), state.to_string());
            names.insert(shipped_state_n.clone(), state_n.to_string());
        }

        // let the statetable node and the internal pins that carry it stand for our state
        if let Some(table) = &statetable {
            names.insert(table.internal.clone(), state.to_string());
            for pin in shipped.groups_of("pin").filter(|pin| pin.text("direction") == Some("internal")) {
                for name in &pin.args {
                    if pin.text("internal_node").unwrap_or(name) == table.internal {
                        names.insert(name.clone(), state.to_string());
                    }
                }
            }
        }

        let complements = vec![(state_n.to_string(), state.to_string())];
        Ok(Comparison { cell, shipped, shipped_group, statetable, names, complements, findings: Vec::new() })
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
            None if self.statetable.is_some() => "statetable".to_string(),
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

        // A shipped cell that keeps its state in a statetable has no group functions to set ours
        // against field by field, so the storage finding compares the whole table instead.
        if self.shipped_group.is_none() && self.statetable.is_some() {
            return Ok(());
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

    fn storage(&mut self) -> Result<(), String> {
        let Some(table) = &self.statetable else {
            return Ok(());
        };
        let mut shipped = table.describe();
        let (ours, agrees) = match Storage::read(self.cell)? {
            Some(storage) => match table
                .first_difference(&storage)
                .map_err(|error| format!("shipped {}: {}", self.cell.name, error))?
            {
                None => (storage.text, true),
                Some(difference) => {
                    shipped = format!("{}; {}", shipped, difference);
                    (storage.text, false)
                }
            },
            None => ("none".to_string(), false),
        };
        self.add("function", "storage".into(), ours, shipped, agrees);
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
            let shipped =
                self.shipped.pin(&name).and_then(|pin| pin.text("function").or_else(|| pin.text("state_function")));
            if ours.is_none() && shipped.is_none() {
                continue;
            }
            let agrees = self.same_function(ours.as_deref(), shipped)?;
            self.add("function", name, shown(ours.as_deref()), shown(shipped), agrees);
        }
        Ok(())
    }

    fn pins(&mut self) -> Result<(), String> {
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

            // compare the clock gate flags that either side sets
            for attribute in CLOCK_GATE_PINS {
                let ours_flag = ours.map(|pin| self.cell.clock_gate_attribute(pin) == Some(attribute));
                let shipped_flag = match shipped.and_then(|pin| pin.attribute(attribute)) {
                    None => None,
                    Some(found) => match found.values.first().map(|value| value.text.as_str()) {
                        Some("true") => Some(true),
                        Some("false") => Some(false),
                        other => {
                            return Err(format!(
                                "shipped {}: line {}: {} of pin {} is {:?}, not true or false",
                                self.cell.name, found.line, attribute, name, other.unwrap_or("empty")
                            ));
                        }
                    },
                };
                if ours_flag != Some(true) && shipped_flag.is_none() {
                    continue;
                }
                let agrees = ours_flag.unwrap_or(false) == shipped_flag.unwrap_or(false);
                let text = |flag: Option<bool>| flag.map_or("absent".to_string(), |flag| flag.to_string());
                self.add("pin", format!("{} {}", name, attribute), text(ours_flag), text(shipped_flag), agrees);
            }
        }
        Ok(())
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

#[derive(Clone, Copy, Debug, PartialEq)]
enum Input {
    Low,
    High,
    Any,
    Rise,
    Fall,
    NotRise,
    NotFall,
}

impl Input {
    fn read(symbol: &str) -> Option<Input> {
        Some(match symbol {
            "L" => Input::Low,
            "H" => Input::High,
            "-" => Input::Any,
            "R" => Input::Rise,
            "F" => Input::Fall,
            "~R" => Input::NotRise,
            "~F" => Input::NotFall,
            _ => return None,
        })
    }

    fn matches(self, previous: bool, present: bool) -> bool {
        let rises = !previous && present;
        let falls = previous && !present;
        match self {
            Input::Low => !present,
            Input::High => present,
            Input::Any => true,
            Input::Rise => rises,
            Input::Fall => falls,
            Input::NotRise => !rises,
            Input::NotFall => !falls,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Next {
    Low,
    High,
    Hold,
    Unknown,
}

#[derive(Clone, Debug)]
struct Row {
    inputs: Vec<Input>,
    /// None where the row takes either stored value
    current: Option<bool>,
    next: Next,
}

/// A shipped statetable with one internal node.
#[derive(Clone, Debug)]
struct Statetable {
    inputs: Vec<String>,
    internal: String,
    rows: Vec<Row>,
    line: usize,
}

fn level(value: Option<bool>) -> &'static str {
    match value {
        Some(false) => "L",
        Some(true) => "H",
        None => "X",
    }
}

impl Statetable {
    fn read(group: &Group) -> Result<Statetable, String> {
        let line = group.line;
        let [inputs, internals] = group.args.as_slice() else {
            return Err(format!("statetable on line {} has {} arguments, not 2", line, group.args.len()));
        };
        let inputs: Vec<String> = inputs.split_whitespace().map(str::to_string).collect();
        let internals: Vec<&str> = internals.split_whitespace().collect();
        let [internal] = internals.as_slice() else {
            return Err(format!(
                "statetable on line {} has {} internal nodes, and only one stored bit can be compared",
                line,
                internals.len()
            ));
        };
        if inputs.is_empty() {
            return Err(format!("statetable on line {} has no inputs", line));
        }
        if let Some(name) = inputs
            .iter()
            .enumerate()
            .find_map(|(index, name)| (inputs[..index].contains(name) || name == internal).then_some(name))
        {
            return Err(format!("statetable on line {} names {} twice", line, name));
        }
        let table = group
            .attribute("table")
            .ok_or_else(|| format!("statetable on line {} has no table", line))?;
        let text = match table.values.as_slice() {
            [value] => value.text.as_str(),
            _ => return Err(format!("line {}: table has {} values, not 1", table.line, table.values.len())),
        };

        // read each row as inputs : current : next
        let mut rows = Vec::new();
        for (index, row) in text.split(',').enumerate() {
            let row = row.trim();
            let fail = |why: String| format!("line {}: statetable row {} \"{}\" {}", table.line, index + 1, row, why);
            if row.is_empty() {
                return Err(fail("is empty".into()));
            }
            let columns: Vec<Vec<&str>> = row.split(':').map(|column| column.split_whitespace().collect()).collect();
            let [given, current, next] = columns.as_slice() else {
                return Err(fail(format!("has {} columns, not 3", columns.len())));
            };
            if given.len() != inputs.len() || current.len() != 1 || next.len() != 1 {
                return Err(fail(format!(
                    "has {}, {} and {} symbols where {}, 1 and 1 belong",
                    given.len(),
                    current.len(),
                    next.len(),
                    inputs.len()
                )));
            }
            let inputs = given
                .iter()
                .map(|symbol| {
                    Input::read(symbol).ok_or_else(|| fail(format!("has input symbol '{}', which is not read", symbol)))
                })
                .collect::<Result<Vec<_>, _>>()?;
            let current = match current[0] {
                "L" => Some(false),
                "H" => Some(true),
                "-" => None,
                other => return Err(fail(format!("has current symbol '{}', which is not read", other))),
            };
            let next = match next[0] {
                "L" => Next::Low,
                "H" => Next::High,
                "N" => Next::Hold,
                "X" | "-" => Next::Unknown,
                other => return Err(fail(format!("has next symbol '{}', which is not read", other))),
            };
            rows.push(Row { inputs, current, next });
        }
        Ok(Statetable { inputs, internal: internal.to_string(), rows, line })
    }

    fn describe(&self) -> String {
        format!("statetable (\"{}\",\"{}\") of {} rows", self.inputs.join(" "), self.internal, self.rows.len())
    }

    /// Next state for one step, or the two rows that give different ones. `positions` places
    /// each statetable input among the levels.
    fn next(
        &self,
        positions: &[usize],
        previous: &[bool],
        present: &[bool],
        stored: bool,
    ) -> Result<Option<bool>, (usize, usize)> {
        let mut found: Option<(usize, Option<bool>)> = None;
        for (index, row) in self.rows.iter().enumerate() {
            let applies = row
                .inputs
                .iter()
                .zip(positions)
                .all(|(symbol, &position)| symbol.matches(previous[position], present[position]));
            if !applies || row.current.is_some_and(|current| current != stored) {
                continue;
            }
            let value = match row.next {
                Next::Low => Some(false),
                Next::High => Some(true),
                Next::Hold => Some(stored),
                Next::Unknown => None,
            };
            match found {
                None => found = Some((index, value)),
                Some((first, earlier)) if earlier != value => return Err((first + 1, index + 1)),
                Some(_) => {}
            }
        }
        Ok(found.and_then(|(_, value)| value))
    }

    /// Walk every input vector and stored value, each held or with one input just moved, and
    /// describe the first step where the table and our group give different next states.
    fn first_difference(&self, ours: &Storage) -> Result<Option<String>, String> {
        let mut names: BTreeSet<String> = self.inputs.iter().cloned().collect();
        for expression in ours.expressions() {
            expression.names(&mut names);
        }
        names.remove(&ours.state);
        names.remove(&ours.state_n);
        if self.inputs.iter().any(|input| *input == ours.state || *input == ours.state_n) {
            return Err(format!("statetable on line {} takes our state {} as an input", self.line, ours.state));
        }
        let variables: Vec<String> = names.into_iter().collect();
        if variables.len() > MOST_INPUTS {
            return Err(format!(
                "statetable on line {}: {} inputs are too many for a truth table",
                self.line,
                variables.len()
            ));
        }
        let positions: Vec<usize> =
            self.inputs.iter().map(|input| variables.iter().position(|name| name == input).unwrap()).collect();

        let step = |previous: &[bool], present: &[bool], stored: bool| {
            let mut parts: Vec<String> = variables
                .iter()
                .enumerate()
                .map(|(index, name)| {
                    let symbol = match (previous[index], present[index]) {
                        (false, true) => "R",
                        (true, false) => "F",
                        (_, true) => "H",
                        (_, false) => "L",
                    };
                    format!("{}={}", name, symbol)
                })
                .collect();
            parts.push(format!("{}={}", self.internal, level(Some(stored))));
            parts.join(" ")
        };

        for code in 0u32..(1 << variables.len()) {
            let present: Vec<bool> = (0..variables.len()).map(|bit| code >> bit & 1 == 1).collect();
            for stored in [false, true] {
                for moved in std::iter::once(None).chain((0..variables.len()).map(Some)) {
                    let mut previous = present.clone();
                    if let Some(variable) = moved {
                        previous[variable] = !previous[variable];
                    }
                    let shipped = self.next(&positions, &previous, &present, stored).map_err(|(first, second)| {
                        format!(
                            "statetable on line {}: rows {} and {} both apply at {} and give different next states",
                            self.line,
                            first,
                            second,
                            step(&previous, &present, stored)
                        )
                    })?;
                    let ours = ours.next(&variables, &previous, &present, stored);
                    if shipped != ours {
                        return Ok(Some(format!(
                            "at {} ours gives {}, the table {}",
                            step(&previous, &present, stored),
                            level(ours),
                            level(shipped)
                        )));
                    }
                }
            }
        }
        Ok(None)
    }
}

/// Our storage group as a next-state rule.
struct Storage {
    flop: bool,
    /// clocked_on of a flip-flop, enable of a latch or clock gate
    clock: Expression,
    /// next_state of a flip-flop, data_in of a latch or clock gate
    data: Expression,
    clear: Option<Expression>,
    preset: Option<Expression>,
    state: String,
    state_n: String,
    text: String,
}

impl Storage {
    /// None for a cell whose group lacks its clock or data function.
    fn read(cell: &Cell) -> Result<Option<Storage>, String> {
        let group = &cell.group;
        let (flop, clock, data) = match group.kind.as_str() {
            "ff" => (true, ("clocked_on", &group.clocked_on), ("next_state", &group.next_state)),
            "latch" | "clock_gating_integrated_cell" => (false, ("enable", &group.enable), ("data_in", &group.data_in)),
            _ => return Ok(None),
        };
        let (Some(clock_text), Some(data_text)) = (clock.1, data.1) else {
            return Ok(None);
        };
        let parse = |text: &str| function::parse(text).map_err(|error| format!("{}: {}", cell.name, error));

        let mut parts = vec![format!("{} {}", clock.0, clock_text), format!("{} {}", data.0, data_text)];
        for (name, text) in [("clear", &group.clear), ("preset", &group.preset)] {
            if let Some(text) = text {
                parts.push(format!("{} {}", name, text));
            }
        }
        Ok(Some(Storage {
            flop,
            clock: parse(clock_text)?,
            data: parse(data_text)?,
            clear: group.clear.as_deref().map(parse).transpose()?,
            preset: group.preset.as_deref().map(parse).transpose()?,
            state: if group.state.is_empty() { "IQ".into() } else { group.state.clone() },
            state_n: if group.state_n.is_empty() { "IQ_N".into() } else { group.state_n.clone() },
            text: parts.join(", "),
        }))
    }

    fn expressions(&self) -> impl Iterator<Item = &Expression> {
        [Some(&self.clock), Some(&self.data), self.clear.as_ref(), self.preset.as_ref()].into_iter().flatten()
    }

    /// Next stored value, X where clear and preset are asserted together because the group
    /// carries no clear_preset_var to settle it.
    fn next(&self, variables: &[String], previous: &[bool], present: &[bool], stored: bool) -> Option<bool> {
        let levels = |values: &[bool]| {
            let mut levels: HashMap<String, bool> = variables.iter().cloned().zip(values.iter().copied()).collect();
            levels.insert(self.state.clone(), stored);
            levels.insert(self.state_n.clone(), !stored);
            levels
        };
        let (before, after) = (levels(previous), levels(present));

        // let the asynchronous pins win
        let clear = self.clear.as_ref().is_some_and(|clear| clear.evaluate(&after));
        let preset = self.preset.as_ref().is_some_and(|preset| preset.evaluate(&after));
        match (clear, preset) {
            (true, true) => return None,
            (true, false) => return Some(false),
            (false, true) => return Some(true),
            (false, false) => {}
        }

        if self.flop {
            let edge = !self.clock.evaluate(&before) && self.clock.evaluate(&after);
            Some(if edge { self.data.evaluate(&before) } else { stored })
        } else {
            Some(if self.clock.evaluate(&after) { self.data.evaluate(&after) } else { stored })
        }
    }
}
