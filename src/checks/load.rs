// Internal power at the largest load against a hand figure of the load's share

use crate::cell::{Arc, Cell, Edge};
use crate::characterise::plan::{is_delay_arc, settle_time, Point};
use crate::characterise::power::{self, EnergyError};
use crate::characterise::results::CellResults;
use crate::characterise::grid::Grids;
use crate::characterise::{benches, budget, cell_path, results_path, run_points, stored_leakage};
use crate::checks::interpolate::bilinear;
use crate::checks::pending::{matches, Pending};
use crate::checks::unseen::{library_path, power_key};
use crate::kit::Corner;
use crate::liberty::function;
use crate::liberty::header::Header;
use crate::liberty::parser::Group;
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::path::Path;

/// One rise_power or fall_power table of the written library, read at its
/// smallest slew and largest load.
#[derive(Clone, Debug, PartialEq)]
pub struct PowerTable {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub when: Option<String>,
    pub edge: Edge,
    /// seconds and farads
    pub slew: f64,
    pub load: f64,
    /// the table's value there, joules
    pub energy: f64,
    /// delay and transition of the same edge at the next smaller load, and
    /// that load, where the timing group is written: the run's length is set
    /// from them as characterisation sets it
    pub timing: Option<(f64, f64, f64)>,
}

impl PowerTable {
    pub fn arc(&self) -> String {
        format!("{} {}->{}", self.cell, self.related_pin, self.pin)
    }
}

/// What the check reads from a written library: every power table, and
/// every output arc that has a delay group.
#[derive(Clone, Debug, Default)]
pub struct Written {
    pub tables: Vec<PowerTable>,
    /// cell, related pin, pin and timing type of every delay group
    pub timed: BTreeSet<(String, String, String, String)>,
}

fn number_at(group: &Group, library: &Group, slew: f64, load: f64) -> Result<f64, String> {
    let table = group.table(library)?;
    if table.index_1.len() < 2 || table.index_2.len() < 2 {
        return Err(format!("line {}: {} is not a table over slew and load", group.line, group.kind));
    }
    bilinear(&table.index_1, &table.index_2, &table.values, slew, load)
}

/// Read every internal power table of the output pins of a written library.
/// A table that is not over slew and load, or holds a value that is not a
/// number, fails.
pub fn read(library: &Group) -> Result<Written, String> {
    let header = Header::from_library(library)?;
    let (seconds, farads, joules) = (header.seconds_per_time_unit()?, header.farads_per_capacitance_unit()?, header.joules_per_energy_unit()?);
    let mut written = Written::default();
    for cell in library.groups_of("cell") {
        let cell_name = cell.args.first().cloned().ok_or_else(|| format!("line {}: a cell has no name", cell.line))?;
        for pin in cell.groups_of("pin") {
            if pin.text("direction") != Some("output") {
                continue;
            }
            let pin_name = pin.args.first().cloned().ok_or_else(|| format!("line {}: a pin of {} has no name", pin.line, cell_name))?;
            let timings = pin.timings();
            for timing in &timings {
                if is_delay_type(&timing.timing_type) {
                    written.timed.insert((cell_name.clone(), timing.related_pin.clone(), pin_name.clone(), timing.timing_type.clone()));
                }
            }
            for group in pin.groups_of("internal_power") {
                let related_pin = group
                    .text("related_pin")
                    .ok_or_else(|| format!("line {}: an internal_power group of {} {} has no related_pin", group.line, cell_name, pin_name))?
                    .to_string();
                let mut found = 0;
                for (edge, kind, delay, transition) in [(Edge::Rise, "rise_power", "cell_rise", "rise_transition"), (Edge::Fall, "fall_power", "cell_fall", "fall_transition")] {
                    let Some(table_group) = group.groups_of(kind).next() else { continue };
                    let table = table_group.table(library)?;
                    if table.index_1.is_empty() || table.index_2.is_empty() {
                        return Err(format!("line {}: {} of {} {}->{} is not a table over slew and load", table_group.line, kind, cell_name, related_pin, pin_name));
                    }
                    if table.values.iter().flatten().any(|value| !value.is_finite()) {
                        return Err(format!("line {}: {} of {} {}->{} holds a value that is not a number", table_group.line, kind, cell_name, related_pin, pin_name));
                    }
                    let last = table.index_2.len() - 1;
                    let (slew, load) = (table.index_1[0], table.index_2[last]);

                    // Read the same edge's delay and transition at the next smaller load, to set the run's length
                    let neighbour = table.index_2[last.saturating_sub(1)];
                    let timing = timings.iter().find(|timing| timing.related_pin == related_pin && is_delay_type(&timing.timing_type));
                    let timing = match timing.map(|timing| (timing.group.groups_of(delay).next(), timing.group.groups_of(transition).next())) {
                        Some((Some(delay), Some(transition))) => Some((
                            number_at(delay, library, slew, neighbour)? * seconds,
                            number_at(transition, library, slew, neighbour)? * seconds,
                            neighbour * farads,
                        )),
                        _ => None,
                    };
                    written.tables.push(PowerTable {
                        cell: cell_name.clone(),
                        related_pin: related_pin.clone(),
                        pin: pin_name.clone(),
                        when: group.text("when").map(str::to_string),
                        edge,
                        slew: slew * seconds,
                        load: load * farads,
                        energy: table.values[0][last] * joules,
                        timing,
                    });
                    found += 1;
                }
                if found == 0 {
                    return Err(format!("line {}: an internal_power group of {} {}->{} has neither rise_power nor fall_power", group.line, cell_name, related_pin, pin_name));
                }
            }
        }
    }
    Ok(written)
}

fn is_delay_type(timing_type: &str) -> bool {
    matches!(timing_type, "rising_edge" | "falling_edge" | "clear" | "preset" | "combinational" | "combinational_rise" | "combinational_fall")
}

/// The delay arc of a cell that an internal_power group relates to.
pub fn find_arc<'a>(cell: &'a Cell, related_pin: &str, pin: &str) -> Result<(usize, &'a Arc), String> {
    let found: Vec<(usize, &Arc)> = cell.arcs.iter().enumerate().filter(|(_, arc)| is_delay_arc(arc) && arc.related_pin == related_pin && arc.pin == pin).collect();
    match found.as_slice() {
        [one] => Ok(*one),
        [] => Err(format!("{}: no delay arc {}->{} was discovered", cell.name, related_pin, pin)),
        _ => Err(format!("{}: {} delay arcs run {}->{}, so an internal_power group cannot name one", cell.name, found.len(), related_pin, pin)),
    }
}

/// The side states whose mean a table holds: the arc's cases of its edge
/// that its `when` allows, or every case of the edge where the `when` allows
/// none, as the writer shares an edge whose states agree.
pub fn cases_of(arc: &Arc, edge: Edge, when: Option<&str>) -> Result<Vec<usize>, String> {
    let of_edge: Vec<usize> = (0..arc.cases.len()).filter(|&index| arc.cases[index].output_edge == edge).collect();
    if of_edge.is_empty() {
        return Err(format!("{}->{} has no side state whose output {}s", arc.related_pin, arc.pin, edge.name()));
    }
    let Some(when) = when else { return Ok(of_edge) };
    let expression = function::parse(when).map_err(|error| format!("{}->{} when \"{}\": {}", arc.related_pin, arc.pin, when, error))?;
    let mut names = BTreeSet::new();
    expression.names(&mut names);
    let mut allowed = Vec::new();
    for &index in &of_edge {
        let inputs = &arc.cases[index].inputs;
        if let Some(unknown) = names.iter().find(|name| !inputs.contains_key(*name)) {
            return Err(format!("{}->{} when \"{}\" names {}, which is not an input of its side states", arc.related_pin, arc.pin, when, unknown));
        }
        let levels: HashMap<String, bool> = inputs.iter().map(|(pin, level)| (pin.clone(), *level == 1)).collect();
        if expression.evaluate(&levels) {
            allowed.push(index);
        }
    }
    Ok(if allowed.is_empty() { of_edge } else { allowed })
}

/// One table against its hand figure: the mean over its side states of a
/// fresh run's supply energy less the leakage over the window and less
/// half of the load's capacitance times VDD squared.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub table: PowerTable,
    pub cases: Vec<usize>,
    pub supply: f64,
    pub leakage: f64,
    pub share: f64,
}

impl Verdict {
    pub fn expected(&self) -> f64 {
        self.supply - self.leakage - self.share
    }

    pub fn error(&self) -> EnergyError {
        EnergyError::new(self.table.energy, self.expected())
    }

    pub fn passes(&self) -> bool {
        self.error().passes()
    }
}

/// Half the load's capacitance times VDD squared.
pub fn load_share(load: f64, vdd: f64) -> f64 {
    0.5 * load * vdd * vdd
}

/// Pending key of an arc that misses the load check.
pub fn miss_key(cell: &str, corner: &str, related_pin: &str, pin: &str) -> String {
    format!("miss:load:{}/{}/{}/{}", cell, corner, related_pin, pin)
}

/// The check's finding over every arc: the arcs that failed, and what makes
/// the check fail (an unlisted miss, a listed row with no miss, or a timed
/// arc whose internal power is neither written nor listed as left out).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Judgement {
    pub arcs: Vec<String>,
    pub failed: Vec<String>,
    pub problems: Vec<String>,
}

pub fn judge(verdicts: &[Verdict], timed: &BTreeSet<(String, String, String, String)>, corner: &str, pending: &Pending) -> Judgement {
    let mut judgement = Judgement::default();
    let mut by_arc: BTreeMap<(String, String, String), Vec<&Verdict>> = BTreeMap::new();
    for verdict in verdicts {
        let table = &verdict.table;
        by_arc.entry((table.cell.clone(), table.related_pin.clone(), table.pin.clone())).or_default().push(verdict);
    }
    for ((cell, related_pin, pin), arc_verdicts) in &by_arc {
        let name = format!("{} {}->{}", cell, related_pin, pin);
        judgement.arcs.push(name.clone());
        if arc_verdicts.iter().all(|verdict| verdict.passes()) {
            continue;
        }
        judgement.failed.push(name.clone());
        let key = miss_key(cell, corner, related_pin, pin);
        if !pending.lists(&key) {
            judgement.problems.push(format!("{} misses the load check and is not listed as {}", name, key));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:load:")) {
        let needed = judgement.failed.iter().any(|name| {
            let (cell, arc) = name.split_once(' ').unwrap_or((name, ""));
            let (related_pin, pin) = arc.split_once("->").unwrap_or((arc, ""));
            matches(&row.key, &miss_key(cell, corner, related_pin, pin))
        });
        if !needed {
            judgement.problems.push(format!("{} lists a load miss, but no arc misses", row.key));
        }
    }
    for (cell, related_pin, pin, timing_type) in timed {
        if by_arc.contains_key(&(cell.clone(), related_pin.clone(), pin.clone())) {
            continue;
        }
        let key = power_key(cell, corner, related_pin, pin, timing_type);
        if !pending.lists(&key) {
            judgement.problems.push(format!("{} {}->{} has a timing group but no internal_power group, and is not listed as {}", cell, related_pin, pin, key));
        }
    }
    judgement
}

/// Run every side state of every written power table at the table's
/// smallest slew and largest load.
pub fn run(corner: &Corner, written: &Written) -> Result<Vec<Verdict>, String> {
    if written.tables.is_empty() {
        return Err("the library holds no internal_power table of an output".into());
    }
    let mut names: Vec<String> = written.tables.iter().map(|table| table.cell.clone()).collect();
    names.sort();
    names.dedup();
    let mut cells = Vec::new();
    let mut results = Vec::new();
    for name in &names {
        cells.push(Cell::load(&cell_path(name))?);
        results.push(CellResults::load(&results_path(corner.name, name))?);
    }
    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;
    let benches = benches(&cells, corner, thresholds, &stored_leakage(&cells, corner.name)?)?;

    // Plan one run of each side state of each table, shared between tables
    let mut plans = Vec::new();
    let mut runs: Vec<(usize, usize, usize, u64, u64)> = Vec::new();
    let mut points = Vec::new();
    for table in &written.tables {
        let cell_index = names.iter().position(|name| *name == table.cell).unwrap();
        let (arc_index, arc) = find_arc(&cells[cell_index], &table.related_pin, &table.pin)?;
        let cases = cases_of(arc, table.edge, table.when.as_deref()).map_err(|error| format!("{}: {}", table.cell, error))?;
        for &case in &cases {
            let key = (cell_index, arc_index, case, table.slew.to_bits(), table.load.to_bits());
            if !runs.contains(&key) {
                let settle = settle_time(table.timing, table.load);
                points.push((cell_index, Point { arc: arc_index, case, slew: table.slew, load: table.load, settle, tries: 0 }));
                runs.push(key);
            }
        }
        plans.push((cell_index, arc_index, cases));
    }

    // Hold the runs to the CI plan
    let planned = budget::planned(&cells, &grids, |counts| counts.load)?;
    let (mut stage, plan, workers) = budget::hold_check("load check", points.len(), planned, cells.len(), true)?;
    println!("load: {}", plan.summary(workers));
    let outcomes = run_points(&benches, points, "load", &mut stage)?;
    let failures: Vec<&String> = outcomes.iter().filter_map(|outcome| outcome.as_ref().err()).collect();
    if !failures.is_empty() {
        return Err(format!("the load check could not run: {}", failures.into_iter().cloned().collect::<Vec<_>>().join("; ")));
    }

    // Work out each table's hand figure from its side states' runs
    let mut verdicts = Vec::new();
    for (table, (cell_index, arc_index, cases)) in written.tables.iter().zip(plans) {
        let cell_results = &results[cell_index];
        let (mut supply, mut leakage) = (0.0, 0.0);
        for &case in &cases {
            let key = (cell_index, arc_index, case, table.slew.to_bits(), table.load.to_bits());
            let figures = outcomes[runs.iter().position(|run| *run == key).unwrap()].as_ref().unwrap();
            let window = figures.window.as_ref().ok_or_else(|| format!("{} case {}: the run has no energy window", table.arc(), case))?;
            let after = cells[cell_index].arcs[arc_index].cases[case].after.ok_or_else(|| format!("{} case {}: no state after the edge", table.arc(), case))?;
            supply += window.supply_energy(&cell_results.sources, corner.vdd);
            leakage += power::leakage_of(cell_results, after)? * (window.end - window.start);
        }
        let count = cases.len() as f64;
        verdicts.push(Verdict {
            table: table.clone(),
            cases,
            supply: supply / count,
            leakage: leakage / count,
            share: load_share(table.load, corner.vdd),
        });
    }
    println!("load: {} transients, {} model loads, {:.1} s of ngspice analysis", stage.transients, stage.loads, stage.analysis_seconds);
    Ok(verdicts)
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let path = library_path(corner.name);
    let library = crate::liberty::parser::read(&path)?;
    let written = read(&library)?;
    let verdicts = run(corner, &written)?;
    println!(
        "{:<36} {:<16} {:<5} {:>8} {:>9} {:>11} {:>11} {:>11} {:>11} {:>8} {:>8}",
        "arc", "when", "edge", "slew ns", "load pF", "table fJ", "supply fJ", "½CV² fJ", "hand fJ", "fJ off", "% off"
    );
    for verdict in &verdicts {
        let table = &verdict.table;
        let error = verdict.error();
        println!(
            "{:<36} {:<16} {:<5} {:>8.4} {:>9.5} {:>11.3} {:>11.3} {:>11.3} {:>11.3} {:>8.3} {:>8.2}  {}",
            table.arc(),
            table.when.as_deref().unwrap_or("-"),
            table.edge.name(),
            table.slew * 1e9,
            table.load * 1e12,
            table.energy * 1e15,
            verdict.supply * 1e15,
            verdict.share * 1e15,
            verdict.expected() * 1e15,
            error.fj,
            error.pct,
            if verdict.passes() { "pass" } else { "FAIL" }
        );
    }
    let pending = Pending::load(Path::new(crate::checks::pending::PENDING))?;
    let judgement = judge(&verdicts, &written.timed, corner.name, &pending);
    for name in &judgement.failed {
        println!("load: {} failed the load check", name);
    }
    let bound = format!("bound {}% or {} fJ against the supply energy less leakage less ½·C·VDD²", power::BOUND_PCT, power::BOUND_FJ);
    if judgement.failed.is_empty() {
        println!("load: none of the {} arcs missed ({})", judgement.arcs.len(), bound);
    } else {
        println!("load: {} of {} arcs failed the load check ({})", judgement.failed.len(), judgement.arcs.len(), bound);
    }
    if judgement.problems.is_empty() {
        Ok(())
    } else {
        Err(crate::Failure::new(format!("load: {}", judgement.problems.join("; "))))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FJ: f64 = 1e-15;

    fn table(cell: &str, related_pin: &str, edge: Edge, energy_fj: f64) -> PowerTable {
        PowerTable {
            cell: cell.into(),
            related_pin: related_pin.into(),
            pin: "Q".into(),
            when: None,
            edge,
            slew: 10e-12,
            load: 174.9e-15,
            energy: energy_fj * FJ,
            timing: None,
        }
    }

    /// A table against a hand figure of `supply` fJ with no leakage and no load share.
    fn verdict(cell: &str, related_pin: &str, edge: Edge, energy_fj: f64, supply_fj: f64) -> Verdict {
        Verdict { table: table(cell, related_pin, edge, energy_fj), cases: vec![0], supply: supply_fj * FJ, leakage: 0.0, share: 0.0 }
    }

    #[test]
    fn a_table_just_inside_and_just_past_each_bound() {
        println!("load: 5.01% and 4.99% off 300 fJ, 1.01 and 0.99 fJ off 10 fJ, above and below");
        assert!(verdict("a", "CLK", Edge::Rise, 314.97, 300.0).passes());
        assert!(!verdict("a", "CLK", Edge::Rise, 315.03, 300.0).passes());
        assert!(!verdict("a", "CLK", Edge::Fall, -315.03, -300.0).passes());
        assert!(verdict("a", "CLK", Edge::Fall, 10.99, 10.0).passes());
        assert!(!verdict("a", "CLK", Edge::Fall, 11.01, 10.0).passes());
        assert!(!verdict("a", "CLK", Edge::Fall, 8.99, 10.0).passes());
    }

    #[test]
    fn the_hand_figure_takes_half_c_v_squared_and_the_leakage_off_the_supply() {
        println!("load: 174.9 fF at 1.8 V is 283.3 fJ of load share");
        assert!((load_share(174.9e-15, 1.8) - 283.338e-15).abs() < 1e-19);
        let verdict = Verdict { table: table("a", "CLK", Edge::Rise, 36.7), cases: vec![0], supply: 320.0 * FJ, leakage: 0.01 * FJ, share: load_share(174.9e-15, 1.8) };
        assert!((verdict.expected() - (320.0 - 0.01 - 283.338) * FJ).abs() < 1e-19);
        assert!(verdict.passes());
    }

    #[test]
    fn failing_arcs_are_counted_once_and_must_be_listed() {
        println!("load: two arcs, one failing on both edges, in either order");
        let timed = BTreeSet::new();
        let empty = Pending::default();
        let failing = [verdict("dfrtp_1", "CLK", Edge::Rise, 600.0, 300.0), verdict("dfrtp_1", "CLK", Edge::Fall, 20.0, -260.0)];
        let passing = verdict("dfrtp_1", "RESET_B", Edge::Fall, -255.0, -255.5);
        for verdicts in [vec![failing[0].clone(), passing.clone(), failing[1].clone()], vec![passing.clone(), failing[1].clone(), failing[0].clone()]] {
            let judgement = judge(&verdicts, &timed, "tt", &empty);
            assert_eq!(judgement.arcs.len(), 2);
            assert_eq!(judgement.failed, ["dfrtp_1 CLK->Q"]);
            assert_eq!(judgement.problems.len(), 1, "{:?}", judgement.problems);
            assert!(judgement.problems[0].contains("miss:load:dfrtp_1/tt/CLK/Q"));
        }

        println!("load: a listed miss stands, and a listed row with no miss fails");
        let listed = Pending::parse("miss:load:dfrtp_1/tt/CLK/Q   rise 300 fJ over\n").unwrap();
        assert!(judge(&failing, &timed, "tt", &listed).problems.is_empty());
        let unneeded = judge(std::slice::from_ref(&passing), &timed, "tt", &listed);
        assert!(unneeded.problems[0].contains("no arc misses"), "{:?}", unneeded.problems);
    }

    #[test]
    fn a_timed_arc_without_power_fails_unless_listed() {
        println!("load: RESET_B->Q has a clear group and no internal_power group");
        let timed: BTreeSet<(String, String, String, String)> =
            [("dfrtp_1", "CLK", "rising_edge"), ("dfrtp_1", "RESET_B", "clear")].iter().map(|(cell, related, kind)| (cell.to_string(), related.to_string(), "Q".to_string(), kind.to_string())).collect();
        let verdicts = [verdict("dfrtp_1", "CLK", Edge::Rise, 300.0, 300.0)];
        let judgement = judge(&verdicts, &timed, "tt", &Pending::default());
        assert_eq!(judgement.problems.len(), 1);
        assert!(judgement.problems[0].contains("arc:dfrtp_1/tt/RESET_B/Q/clear/internal_power"), "{:?}", judgement.problems);
        let listed = Pending::parse("arc:dfrtp_1/tt/RESET_B/Q/clear/internal_power   unseen 6.2% (1.4 fJ)\n").unwrap();
        assert!(judge(&verdicts, &timed, "tt", &listed).problems.is_empty());
    }

    fn arc() -> Arc {
        let cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        cell.arcs[0].clone()
    }

    #[test]
    fn a_when_picks_its_side_states_or_shares_the_edge() {
        println!("load: the inverter's fall is its A=0 state; a when that allows no state takes every state of the edge");
        let arc = arc();
        assert_eq!(cases_of(&arc, Edge::Fall, None).unwrap(), vec![0]);
        assert_eq!(cases_of(&arc, Edge::Fall, Some("!A")).unwrap(), vec![0]);
        assert_eq!(cases_of(&arc, Edge::Fall, Some("A")).unwrap(), vec![0]);
        assert_eq!(cases_of(&arc, Edge::Rise, Some("A")).unwrap(), vec![1]);

        println!("load: a when that names no input, or does not parse, fails");
        assert!(cases_of(&arc, Edge::Fall, Some("GATE")).unwrap_err().contains("names GATE"));
        assert!(cases_of(&arc, Edge::Fall, Some("A&(")).is_err());
    }
}
