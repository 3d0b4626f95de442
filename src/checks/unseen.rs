// Unseen-point check

use crate::cell::{Cell, Edge};
use crate::characterise::bench::{settle_time, Point};
use crate::characterise::grid::{self, CellPlan, Grids};
use crate::characterise::power::{self, EnergyError, PowerGroup};
use crate::characterise::results::Table;
use crate::characterise::{benches, point_runs, run_points};
use crate::checks::interpolate::bilinear;
use crate::harness::Source;
use crate::kit::Corner;
use crate::paths::{cell_path, verdict_path};
use crate::pending::{arc_key, power_key};
use crate::pool::job::Kind;
use crate::pool::limits::{hold_batch, Runs};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// The specification's bound between grid points: 5% or 2 ps, whichever is larger.
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_PS: f64 = 2.0;

#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct TableVerdict {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    /// cell_rise, rise_transition, ... for timing; rise_power or fall_power for
    /// internal power, or internal_power for an arc whose groups could not be built
    pub table: String,
    /// `when` of an internal_power group
    #[serde(default)]
    pub when: Option<String>,
    pub points: usize,
    pub worst_pct: f64,
    /// worst error in `unit`: ps for timing, fJ for internal power
    pub worst: f64,
    pub unit: String,
    pub passes: bool,
}

impl TableVerdict {
    pub fn is_power(&self) -> bool {
        self.unit == "fJ"
    }
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Verdict {
    pub corner: String,
    pub complete: bool,
    pub tables: Vec<TableVerdict>,
}

/// Error of one interpolated value against its direct run, in ps and in percent.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointError {
    pub ps: f64,
    pub pct: f64,
}

impl PointError {
    pub fn new(interpolated: f64, direct: f64) -> PointError {
        let ps = (interpolated - direct).abs() * 1e12;
        let pct = if direct != 0.0 { 100.0 * (interpolated - direct).abs() / direct.abs() } else { f64::INFINITY };
        PointError { ps, pct }
    }

    pub fn passes(&self) -> bool {
        self.pct <= BOUND_PCT || self.ps <= BOUND_PS
    }
}

/// The worst point of a table: a failing point before a passing one, then the
/// larger error in percent. Empty input is an error, never a pass.
pub fn worst(errors: &[PointError]) -> Result<PointError, String> {
    let mut iter = errors.iter().copied();
    let first = iter.next().ok_or("a table has no unseen point")?;
    Ok(iter.fold(first, |worst, error| {
        let rank = |item: &PointError| (!item.passes(), item.pct);
        if rank(&error) > rank(&worst) { error } else { worst }
    }))
}

/// Off-grid points of a table: the middle of every interval, both axes off the
/// grid at once, so that every table value is a corner of some point and the
/// last interval of each axis is covered.
pub fn unseen_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    let middles = |index: &[f64]| -> Vec<f64> { index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect() };
    let (slews, loads) = (middles(index_1), middles(index_2));
    slews.iter().flat_map(|&slew| loads.iter().map(move |&load| (slew, load))).collect()
}

/// The slowest direct run at one point against the table's interpolation.
struct Comparison {
    delay: f64,
    transition: f64,
    expected_delay: f64,
    expected_transition: f64,
}

/// Off-grid runs of a cell's delay arcs: every case at every unseen point of
/// its grid, counted as if every delay arc confirms.
pub fn count(cell: &Cell, grids: &Grids) -> Result<Runs, String> {
    Ok(Runs::of(Kind::Delay, count_plan(&grid::plan_cell(cell, grids, true)?)))
}

/// Off-grid runs of the arcs of one grid plan.
pub fn count_plan(plan: &CellPlan) -> usize {
    plan.arcs.iter().map(|arc| unseen_points(&arc.slews, &arc.loads).len() * arc.cases).sum()
}

/// A timing group to judge, with its tables in seconds and farads, and its
/// internal_power groups in joules.
#[derive(Clone, Debug, Default)]
pub struct JudgedArc {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub tables: Vec<(String, Table)>,
    pub power: Vec<PowerGroup>,
    /// why the side states could not be put into power groups
    pub power_error: Option<String>,
    /// the largest spread between side states of one edge, where two exist
    pub spread: Option<EnergyError>,
    /// leakage power of the state that each side state's edge settles into, by case
    pub leakage: BTreeMap<usize, f64>,
    pub sources: Vec<Source>,
}

/// Pending key of a judged table.
pub fn table_key(table: &TableVerdict, corner: &str) -> String {
    if table.is_power() {
        power_key(&table.cell, corner, &table.related_pin, &table.pin, &table.timing_type)
    } else {
        arc_key(&table.cell, corner, &table.related_pin, &table.pin, &table.timing_type)
    }
}

/// Every delay, transition and internal power table that the writer takes,
/// from the raw figures of each characterised cell. The check judges these
/// rather than the written library, which leaves out what an earlier verdict failed.
pub fn tables_to_judge(root: &Path, corner: &str) -> Result<Vec<JudgedArc>, String> {
    let vdd = crate::kit::corner(corner)?.vdd;
    let folder = root.join(crate::paths::results_folder(corner));
    let mut arcs = Vec::new();
    for path in crate::paths::json_files(&folder)? {
        let results = crate::characterise::results::CellResults::load(&path)?;
        for arc in &results.arcs {
            let tables: Vec<(String, Table)> = [
                ("cell_rise", &arc.cell_rise),
                ("cell_fall", &arc.cell_fall),
                ("rise_transition", &arc.rise_transition),
                ("fall_transition", &arc.fall_transition),
            ]
            .into_iter()
            .filter_map(|(name, table)| table.clone().map(|table| (name.to_string(), table)))
            .collect();
            if tables.is_empty() {
                continue;
            }

            // Build the power groups as the writer does
            let states = power::state_energies(arc, &results, vdd)?;
            let (groups, power_error) = match power::groups(arc, &states) {
                Ok(groups) => (groups, None),
                Err(error) => (Vec::new(), Some(error)),
            };
            let mut leakage = BTreeMap::new();
            for case in &arc.energy {
                leakage.insert(case.case, power::leakage_of(&results, case.after)?);
            }
            arcs.push(JudgedArc {
                cell: results.cell.clone(),
                related_pin: arc.related_pin.clone(),
                pin: arc.pin.clone(),
                timing_type: arc.timing_type.clone(),
                tables,
                power: groups,
                power_error,
                spread: power::largest_spread(&states).map(|spread| spread.error),
                leakage,
                sources: results.sources.clone(),
            });
        }
    }
    if arcs.is_empty() {
        return Err(format!("{} holds no delay table", folder.display()));
    }
    Ok(arcs)
}

/// Where one direct run goes: the judged arc, its edge, the point, the side
/// state, and the interpolated delay and transition there.
pub type Key = (usize, Edge, usize, usize, f64, f64);

/// Direct runs of the check, each a cell index and a point, with their keys.
pub type PlannedPoints = (Vec<(usize, Point)>, Vec<Key>);

/// Every case at every unseen point of each judged delay table, for cells in
/// the order given, with the key of each run.
pub fn plan_points(cells: &[Cell], written: &[JudgedArc]) -> Result<PlannedPoints, String> {
    let mut points = Vec::new();
    let mut keys = Vec::new();
    for (cell_index, cell) in cells.iter().enumerate() {
        for (written_index, arc_tables) in written.iter().enumerate().filter(|(_, arc)| arc.cell == cell.name) {
            let arc_index = cell
                .arcs
                .iter()
                .position(|arc| arc.related_pin == arc_tables.related_pin && arc.pin == arc_tables.pin && arc.timing_type == arc_tables.timing_type)
                .ok_or_else(|| format!("{}: written arc {}->{} {} is not in the discovered cell", cell.name, arc_tables.related_pin, arc_tables.pin, arc_tables.timing_type))?;
            let arc = &cell.arcs[arc_index];
            for edge in [Edge::Rise, Edge::Fall] {
                let (delay_name, transition_name) = match edge {
                    Edge::Rise => ("cell_rise", "rise_transition"),
                    Edge::Fall => ("cell_fall", "fall_transition"),
                };
                let Some(delay) = table(arc_tables, delay_name) else { continue };
                let transition = table(arc_tables, transition_name)
                    .ok_or_else(|| format!("{}: {} has no {}", cell.name, delay_name, transition_name))?;
                for (point_index, (slew, load)) in unseen_points(&delay.index_1, &delay.index_2).into_iter().enumerate() {
                    let expected_delay = bilinear(&delay.index_1, &delay.index_2, &delay.values, slew, load)?;
                    let expected_transition = bilinear(&transition.index_1, &transition.index_2, &transition.values, slew, load)?;
                    for (case_index, _) in arc.cases.iter().enumerate().filter(|(_, case)| case.output_edge == edge) {
                        let settle = settle_time(Some((expected_delay, expected_transition, load)), load);
                        points.push((cell_index, Point { arc: arc_index, case: case_index, slew, load, settle, tries: 0, transition: Some(expected_transition) }));
                        keys.push((written_index, edge, point_index, case_index, expected_delay, expected_transition));
                    }
                }
            }
        }
    }
    Ok((points, keys))
}

/// The judged tables of the characterised cells, with the discovered cells in
/// the order of their tables.
pub fn written_cells(corner: &Corner) -> Result<(Vec<JudgedArc>, Vec<Cell>), String> {
    let written = tables_to_judge(Path::new("."), corner.name)?;
    let mut names: Vec<String> = written.iter().map(|arc| arc.cell.clone()).collect();
    names.dedup();
    let mut cells = Vec::new();
    for name in &names {
        cells.push(Cell::load(&cell_path(name))?);
    }
    Ok((written, cells))
}

pub fn run(corner: &Corner) -> Result<Verdict, String> {
    let (written, cells) = written_cells(corner)?;
    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;
    let benches = benches(&cells, corner, thresholds, &crate::characterise::stored_leakage(&cells, corner.name)?)?;
    let mut verdicts = Vec::new();

    // Plan every case at every unseen point of each delay table
    let (points, keys) = plan_points(&cells, &written)?;

    // Hold the points to the count of the CI plan, which counts every delay arc as written
    let counted: Runs = cells.iter().map(|cell| count(cell, &grids)).collect::<Result<Vec<Runs>, String>>()?.into_iter().sum();
    let (mut stage, plan, workers) = hold_batch("unseen check", point_runs(&benches, &points), &counted, cells.len(), true)?;
    println!("unseen: {}", plan.summary(workers));
    let outcomes = run_points(&benches, points, "unseen", &mut stage)?;

    // Take the slowest case at each point, and keep each case's internal energy
    let mut failures = Vec::new();
    let mut direct: BTreeMap<(usize, Edge, usize), Comparison> = BTreeMap::new();
    let mut energies: Energies = BTreeMap::new();
    for ((written_index, edge, point_index, case_index, expected_delay, expected_transition), outcome) in keys.into_iter().zip(outcomes) {
        match outcome {
            Ok(figures) => {
                let entry = direct.entry((written_index, edge, point_index)).or_insert(Comparison {
                    delay: f64::NEG_INFINITY,
                    transition: f64::NEG_INFINITY,
                    expected_delay,
                    expected_transition,
                });
                entry.delay = entry.delay.max(figures.delay);
                entry.transition = entry.transition.max(figures.transition);
                let arc = &written[written_index];
                let window = figures.window.as_ref().ok_or_else(|| format!("{} {}->{}: a direct run has no energy window", arc.cell, arc.related_pin, arc.pin))?;
                let leakage = arc.leakage.get(&case_index).ok_or_else(|| format!("{} {}->{} case {}: no leakage after the edge", arc.cell, arc.related_pin, arc.pin, case_index))?;
                energies.insert((written_index, edge, point_index, case_index), power::internal_energy(window, &arc.sources, corner.vdd, *leakage));
            }
            Err(message) => failures.push(message),
        }
    }
    if !failures.is_empty() {
        return Err(format!("the unseen check could not run: {}", failures.join("; ")));
    }
    for (written_index, arc_tables) in written.iter().enumerate() {
        for edge in [Edge::Rise, Edge::Fall] {
            let (delay_name, transition_name) = match edge {
                Edge::Rise => ("cell_rise", "rise_transition"),
                Edge::Fall => ("cell_fall", "fall_transition"),
            };
            let found: Vec<&Comparison> = direct
                .iter()
                .filter(|((index, point_edge, _), _)| *index == written_index && *point_edge == edge)
                .map(|(_, value)| value)
                .collect();
            if found.is_empty() {
                continue;
            }
            for (name, pick) in [(delay_name, 0usize), (transition_name, 1usize)] {
                let errors: Vec<PointError> = found
                    .iter()
                    .map(|point| {
                        if pick == 0 {
                            PointError::new(point.expected_delay, point.delay)
                        } else {
                            PointError::new(point.expected_transition, point.transition)
                        }
                    })
                    .collect();
                let worst_error = worst(&errors)?;
                verdicts.push(TableVerdict {
                    cell: arc_tables.cell.clone(),
                    related_pin: arc_tables.related_pin.clone(),
                    pin: arc_tables.pin.clone(),
                    timing_type: arc_tables.timing_type.clone(),
                    table: name.to_string(),
                    when: None,
                    points: errors.len(),
                    worst_pct: worst_error.pct,
                    worst: worst_error.ps,
                    unit: "ps".into(),
                    passes: errors.iter().all(PointError::passes),
                });
            }
        }
    }
    verdicts.extend(judge_power(&written, &energies)?);
    println!("unseen: {}", stage.totals());
    Ok(Verdict { corner: corner.name.to_string(), complete: true, tables: verdicts })
}

/// Internal energy of each direct run, by judged arc, edge, point and side state.
pub type Energies = BTreeMap<(usize, Edge, usize, usize), f64>;

/// Judge every internal power table at its unseen points: the table's
/// interpolation against the mean of the direct runs of the side states that
/// it holds. An arc whose groups could not be built is a miss.
pub fn judge_power(written: &[JudgedArc], energies: &Energies) -> Result<Vec<TableVerdict>, String> {
    let mut verdicts = Vec::new();
    for (written_index, arc) in written.iter().enumerate() {
        let verdict = |table: &str, when: Option<String>, points: usize, error: EnergyError, passes: bool| TableVerdict {
            cell: arc.cell.clone(),
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            table: table.to_string(),
            when,
            points,
            worst_pct: error.pct.min(f64::MAX),
            worst: error.fj.min(f64::MAX),
            unit: "fJ".into(),
            passes,
        };
        if let Some(reason) = &arc.power_error {
            println!("unseen: {} {}->{} {} has no power groups: {}", arc.cell, arc.related_pin, arc.pin, arc.timing_type, reason);
            let spread = arc.spread.ok_or_else(|| format!("{} {}->{} {}: {}", arc.cell, arc.related_pin, arc.pin, arc.timing_type, reason))?;
            verdicts.push(verdict("internal_power", None, 0, spread, false));
            continue;
        }
        if arc.power.is_empty() {
            return Err(format!("{} {}->{} {} has no internal power group to judge", arc.cell, arc.related_pin, arc.pin, arc.timing_type));
        }
        for group in &arc.power {
            for (edge, name) in [(Edge::Rise, "rise_power"), (Edge::Fall, "fall_power")] {
                let Some(table) = group.table(edge) else { continue };
                let mut errors = Vec::new();
                for (point_index, (slew, load)) in unseen_points(&table.index_1, &table.index_2).into_iter().enumerate() {
                    let interpolated = bilinear(&table.index_1, &table.index_2, &table.values, slew, load)?;
                    let mut sum = 0.0;
                    for case in group.cases(edge) {
                        sum += energies.get(&(written_index, edge, point_index, *case)).ok_or_else(|| {
                            format!("{} {}->{} {}: no direct run of case {} at unseen point {}", arc.cell, arc.related_pin, arc.pin, name, case, point_index)
                        })?;
                    }
                    let mean = sum / group.cases(edge).len() as f64;
                    errors.push((EnergyError::new(interpolated, mean), point_index));
                }
                let (worst_error, _) = power::worst(&errors).map_err(|error| format!("{} {}->{} {}: {}", arc.cell, arc.related_pin, arc.pin, name, error))?;
                verdicts.push(verdict(name, group.when.clone(), errors.len(), worst_error, errors.iter().all(|(error, _)| error.passes())));
            }
        }
    }
    Ok(verdicts)
}

fn table<'a>(arc: &'a JudgedArc, name: &str) -> Option<&'a Table> {
    arc.tables.iter().find(|(table_name, _)| table_name == name).map(|(_, table)| table)
}

/// Print the verdict, write it, and fail unless every missed arc is listed as pending.
pub fn command(corner: &Corner) -> crate::Outcome {
    let verdict = run(corner)?;
    println!("{:<28} {:<24} {:<28} {:>6} {:>9} {:>10}  verdict", "cell", "arc", "table", "points", "worst %", "worst");
    for table in &verdict.tables {
        let name = match &table.when {
            Some(when) => format!("{} when {}", table.table, when),
            None => table.table.clone(),
        };
        println!(
            "{:<28} {:<24} {:<28} {:>6} {:>9.2} {:>7.2} {:<2}  {}",
            table.cell,
            format!("{}->{} {}", table.related_pin, table.pin, table.timing_type),
            name,
            table.points,
            table.worst_pct,
            table.worst,
            table.unit,
            if table.passes { "pass" } else { "MISS" }
        );
    }
    for (power, bound) in [(false, format!("{}% or {} ps", BOUND_PCT, BOUND_PS)), (true, format!("{}% or {} fJ", power::BOUND_PCT, power::BOUND_FJ))] {
        let tables: Vec<&TableVerdict> = verdict.tables.iter().filter(|table| table.is_power() == power).collect();
        let worst_pct = tables.iter().map(|table| table.worst_pct).fold(0.0, f64::max);
        let worst = tables.iter().map(|table| table.worst).fold(0.0, f64::max);
        let unit = if power { "fJ" } else { "ps" };
        let what = if power { "energy" } else { "timing" };
        let missed = tables.iter().filter(|table| !table.passes).count();
        println!(
            "unseen: worst {} error {:.2}% and {:.2} {} over {} tables, {} past the bound of {}",
            what,
            worst_pct,
            worst,
            unit,
            tables.len(),
            missed,
            bound
        );
    }

    let path = verdict_path(corner.name);
    std::fs::create_dir_all(path.parent().unwrap()).map_err(|error| error.to_string())?;
    std::fs::write(&path, serde_json::to_string_pretty(&verdict).map_err(|error| error.to_string())?)
        .map_err(|error| format!("cannot write {}: {}", path.display(), error))?;

    let pending = crate::pending::Pending::load(Path::new(crate::pending::PENDING))?;
    let unlisted = unlisted_misses(&verdict, &pending);
    for key in &unlisted {
        eprintln!("unseen: {} missed its bound and is not listed in signoff/pending", key);
    }
    if unlisted.is_empty() {
        Ok(())
    } else {
        Err(crate::Failure::new(format!("{} arcs missed the unseen-point bound without a pending row", unlisted.len())))
    }
}

/// Keys of missed arcs that the pending list does not name.
pub fn unlisted_misses(verdict: &Verdict, pending: &crate::pending::Pending) -> Vec<String> {
    let mut keys: Vec<String> = verdict
        .tables
        .iter()
        .filter(|table| !table.passes)
        .map(|table| table_key(table, &verdict.corner))
        .filter(|key| !pending.lists(key))
        .collect();
    keys.dedup();
    keys
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_just_inside_and_just_past_in_percent() {
        println!("unseen: 4.99% and 5.01% of 200 ps");
        assert!(PointError::new(209.98e-12, 200e-12).passes());
        assert!(!PointError::new(210.02e-12, 200e-12).passes());
    }

    #[test]
    fn bound_just_inside_and_just_past_in_picoseconds() {
        println!("unseen: 1.99 ps and 2.01 ps on 20 ps (about 10%)");
        assert!(PointError::new(21.99e-12, 20e-12).passes());
        assert!(!PointError::new(22.01e-12, 20e-12).passes());
        assert!(!PointError::new(17.99e-12, 20e-12).passes());
    }

    #[test]
    fn worst_picks_the_same_point_in_either_order() {
        println!("unseen: worst of two unequal errors, both orders");
        let small = PointError::new(101e-12, 100e-12);
        let large = PointError::new(103e-12, 100e-12);
        assert_eq!(worst(&[small, large]).unwrap(), large);
        assert_eq!(worst(&[large, small]).unwrap(), large);
    }

    #[test]
    fn worst_prefers_a_failing_point_to_a_larger_percentage() {
        println!("unseen: a 5.5 ps miss at 5.5% outranks an 8% pass of 1.6 ps");
        let passing = PointError::new(21.6e-12, 20e-12);
        let failing = PointError::new(105.5e-12, 100e-12);
        assert!(passing.passes() && !failing.passes() && passing.pct > failing.pct);
        assert_eq!(worst(&[passing, failing]).unwrap(), failing);
        assert_eq!(worst(&[failing, passing]).unwrap(), failing);
    }

    #[test]
    fn no_points_is_an_error() {
        println!("unseen: a table with no point fails");
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn points_cover_every_interval_off_the_grid() {
        println!("unseen: 36 points of a 7 by 7 table, off the grid in both axes, last interval included");
        let slews = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
        let loads = [0.0005, 0.0013, 0.0035, 0.0094, 0.0248, 0.0659, 0.1749];
        let points = unseen_points(&slews, &loads);
        assert_eq!(points.len(), 36);
        for (slew, load) in &points {
            assert!(!slews.contains(slew) && !loads.contains(load));
        }
        assert_eq!(points[35], (0.5 * (0.651 + 1.5), 0.5 * (0.0659 + 0.1749)));
        assert_eq!(points[5], (0.5 * (0.01 + 0.023), 0.5 * (0.0659 + 0.1749)));
    }

    #[test]
    fn a_miss_must_be_listed() {
        println!("unseen: a missed arc without a pending row is reported");
        let table = |passes| TableVerdict {
            cell: "sky130_fd_sc_hd__dlxtp_1".into(),
            related_pin: "D".into(),
            pin: "Q".into(),
            timing_type: "combinational".into(),
            table: "cell_rise".into(),
            when: None,
            points: 3,
            worst_pct: 6.0,
            worst: 9.0,
            unit: "ps".into(),
            passes,
        };
        let verdict = Verdict { corner: "tt".into(), complete: true, tables: vec![table(false)] };
        let empty = crate::pending::Pending::parse("").unwrap();
        assert_eq!(unlisted_misses(&verdict, &empty), ["arc:sky130_fd_sc_hd__dlxtp_1/tt/D/Q/combinational"]);
        let listed = crate::pending::Pending::parse("arc:sky130_fd_sc_hd__dlxtp_1/tt/D/Q/combinational   unseen 6.0% (9.0 ps)\n").unwrap();
        assert!(unlisted_misses(&verdict, &listed).is_empty());
        let passing = Verdict { corner: "tt".into(), complete: true, tables: vec![table(true)] };
        assert!(unlisted_misses(&passing, &empty).is_empty());
    }

    /// An arc whose one fall group holds the mean of cases 0 and 1, on a 2 by 2
    /// grid whose four corners differ: 10, 20, 30 and 60 fJ.
    fn power_arc() -> JudgedArc {
        let table = Table { index_1: vec![0.01e-9, 0.5e-9], index_2: vec![1e-15, 100e-15], values: vec![vec![10e-15, 20e-15], vec![30e-15, 60e-15]] };
        JudgedArc {
            cell: "sky130_fd_sc_hd__dfrtp_1".into(),
            related_pin: "RESET_B".into(),
            pin: "Q".into(),
            timing_type: "clear".into(),
            power: vec![PowerGroup { when: Some("!CLK".into()), rise_cases: Vec::new(), fall_cases: vec![0, 1], rise_power: None, fall_power: Some(table) }],
            ..JudgedArc::default()
        }
    }

    #[test]
    fn power_is_judged_against_the_mean_of_its_states_off_the_grid() {
        println!("unseen: the middle of a 10, 20, 30, 60 fJ table is 30 fJ; states at 29 and 33 fJ give 31 fJ, 1 fJ off");
        let arc = power_arc();
        let run = |first: f64, second: f64| -> Energies { BTreeMap::from([((0, Edge::Fall, 0, 0), first * 1e-15), ((0, Edge::Fall, 0, 1), second * 1e-15)]) };
        let verdicts = judge_power(std::slice::from_ref(&arc), &run(29.0, 33.0)).unwrap();
        assert_eq!(verdicts.len(), 1);
        let verdict = &verdicts[0];
        assert_eq!((verdict.table.as_str(), verdict.when.as_deref(), verdict.unit.as_str(), verdict.points), ("fall_power", Some("!CLK"), "fJ", 1));
        assert!((verdict.worst - 1.0).abs() < 1e-9 && verdict.passes, "{:?}", verdict);

        println!("unseen: 1.6 fJ off the mean (5.1%) misses, 1.5 fJ off (4.76%) passes");
        assert!(!judge_power(std::slice::from_ref(&arc), &run(29.0, 34.2)).unwrap()[0].passes);
        assert!(judge_power(std::slice::from_ref(&arc), &run(29.0, 34.0)).unwrap()[0].passes);

        println!("unseen: a direct run missing for one of the states fails");
        let short: Energies = BTreeMap::from([((0, Edge::Fall, 0, 0), 30e-15)]);
        assert!(judge_power(std::slice::from_ref(&arc), &short).unwrap_err().contains("no direct run of case 1"));
    }

    #[test]
    fn an_arc_with_no_power_groups_is_a_miss_under_its_power_key() {
        println!("unseen: side states that no split reconciles stand as a missed internal_power table");
        let mut arc = power_arc();
        arc.power.clear();
        arc.power_error = Some("no split".into());
        arc.spread = Some(EnergyError::new(45e-15, 30e-15));
        let verdicts = judge_power(std::slice::from_ref(&arc), &Energies::new()).unwrap();
        assert_eq!(verdicts[0].table, "internal_power");
        assert!(!verdicts[0].passes);
        assert_eq!(table_key(&verdicts[0], "tt"), "arc:sky130_fd_sc_hd__dfrtp_1/tt/RESET_B/Q/clear/internal_power");
        let verdict = Verdict { corner: "tt".into(), complete: true, tables: verdicts };
        let listed = crate::pending::Pending::parse("arc:sky130_fd_sc_hd__dfrtp_1/tt/RESET_B/Q/clear/internal_power   states 15 fJ apart\n").unwrap();
        assert!(unlisted_misses(&verdict, &listed).is_empty());
        assert_eq!(unlisted_misses(&verdict, &crate::pending::Pending::default()).len(), 1);

        println!("unseen: an arc with neither groups nor a reason fails");
        arc.power_error = None;
        assert!(judge_power(std::slice::from_ref(&arc), &Energies::new()).is_err());
    }
}
