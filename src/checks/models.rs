// Models check: the model set against the kit's whole corner section
//
// Every characterised cell is run twice at one point, once on its harness deck
// with the corner's model set and once on the same deck with the kit's whole
// corner section: the first case of its first delay arc at the middle of the
// arc's table. Both sides also solve the operating point of every steady state
// of every cell, on one leakage deck a cell. Every figure must agree.
//
// ngspice loads a further deck of the whole section in one process more
// slowly (9.2 s, then 36.3 s), so each deck of the whole section is loaded by a
// worker of its own, started for it and stopped after it.

use crate::cell::Cell;
use crate::characterise::bench::{settle_time, Bench, Figures, Point};
use crate::characterise::grid::Grids;
use crate::characterise::leakage::{Leakage, StateLeakage};
use crate::characterise::results::{CellResults, Table};
use crate::characterise::{benches, run_points, stored_leakage};
use crate::harness::Harness;
use crate::kit::{Corner, Models};
use crate::paths::{cell_path, deck_path, netlist_path, results_folder, section_deck_path};
use crate::pool::job::Kind;
use crate::pool::limits::{load_bound, loads, Limits, Runs};
use crate::pool::{simulate, Stage};

/// Two figures agree when they differ by no more than this part of the larger...
pub const RELATIVE: f64 = 1e-9;

/// ...or by no more than this, in the figure's own unit (seconds, coulombs, amperes, volts or watts).
pub const ABSOLUTE: f64 = 1e-21;

/// One figure of one cell on both sides.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub cell: String,
    pub name: String,
    pub set: f64,
    pub section: f64,
}

impl Figure {
    pub fn absolute(&self) -> f64 {
        (self.set - self.section).abs()
    }

    /// Difference as a part of the larger figure; zero when both are zero.
    pub fn relative(&self) -> f64 {
        let larger = self.set.abs().max(self.section.abs());
        if larger == 0.0 { 0.0 } else { self.absolute() / larger }
    }

    /// Within either tolerance; a figure that is not a number never agrees.
    pub fn agrees(&self) -> bool {
        let difference = self.absolute();
        difference.is_finite() && (difference <= ABSOLUTE || difference <= RELATIVE * self.set.abs().max(self.section.abs()))
    }
}

/// The figure with the largest relative difference. An empty sample is an error.
pub fn largest(figures: &[Figure]) -> Result<&Figure, String> {
    let mut iter = figures.iter();
    let first = iter.next().ok_or("the models check compared no figure")?;
    Ok(iter.fold(first, |largest, figure| if figure.relative() > largest.relative() { figure } else { largest }))
}

/// Figures that disagree, named.
pub fn disagreements(figures: &[Figure]) -> Vec<String> {
    figures
        .iter()
        .filter(|figure| !figure.agrees())
        .map(|figure| format!("{} {}: {:e} with the model set, {:e} with the whole section", figure.cell, figure.name, figure.set, figure.section))
        .collect()
}

/// Figures of one point on both sides: delay, transition, the window's ends
/// and the charge of every source over it.
pub fn point_figures(cell: &str, set: &Figures, section: &Figures, sources: &[String]) -> Result<Vec<Figure>, String> {
    let figure = |name: String, set: f64, section: f64| Figure { cell: cell.to_string(), name, set, section };
    let mut figures = vec![figure("delay".into(), set.delay, section.delay), figure("transition".into(), set.transition, section.transition)];
    if set.settle != section.settle {
        return Err(format!("{}: the point settled in {:e} s with the model set and {:e} s with the whole section", cell, set.settle, section.settle));
    }
    match (&set.window, &section.window) {
        (Some(one), Some(other)) => {
            if one.charges.len() != sources.len() || other.charges.len() != sources.len() {
                return Err(format!("{}: a window holds {} and {} charges for {} sources", cell, one.charges.len(), other.charges.len(), sources.len()));
            }
            figures.push(figure("window start".into(), one.start, other.start));
            figures.push(figure("window end".into(), one.end, other.end));
            for ((source, a), b) in sources.iter().zip(&one.charges).zip(&other.charges) {
                figures.push(figure(format!("charge of {}", source), *a, *b));
            }
        }
        _ => return Err(format!("{}: the point has no energy window on one side", cell)),
    }
    Ok(figures)
}

/// Figures of one steady state on both sides: each source's current, each loop net's voltage and the power.
pub fn state_figures(cell: &str, set: &StateLeakage, section: &StateLeakage) -> Result<Vec<Figure>, String> {
    let name = |what: String| format!("state {} ({}) {}", set.state, set.levels, what);
    if set.state != section.state || set.currents.keys().ne(section.currents.keys()) || set.loop_volts.keys().ne(section.loop_volts.keys()) {
        return Err(format!("{}: state {} does not hold the same figures on both sides", cell, set.state));
    }
    let mut figures = Vec::new();
    for ((source, a), b) in set.currents.iter().zip(section.currents.values()) {
        figures.push(Figure { cell: cell.to_string(), name: name(format!("current of {}", source)), set: *a, section: *b });
    }
    for ((net, a), b) in set.loop_volts.iter().zip(section.loop_volts.values()) {
        figures.push(Figure { cell: cell.to_string(), name: name(format!("voltage of {}", net)), set: *a, section: *b });
    }
    figures.push(Figure { cell: cell.to_string(), name: name("power".into()), set: set.power, section: section.power });
    Ok(figures)
}

/// Runs of the check on a cell: its point on both sides, and its states in
/// the operating point of both sides, counted as one transient for each.
pub fn count(cell: &Cell) -> Runs {
    let mut runs = Runs::of(Kind::Delay, 2);
    runs.add(Kind::OperatingPoint, 2 * cell.states.len());
    runs
}

/// Limits of the check on `cells` cells with `states` states in all: a batch
/// of points and a batch of operating points on the model set's decks, one
/// job a deck, and each deck of the whole section once.
pub fn limits(cells: usize, states: usize, workers: usize) -> Limits {
    let mut runs = Runs::of(Kind::Delay, 2 * cells);
    runs.add(Kind::OperatingPoint, 2 * states);
    let loads = 2 * loads(cells, workers, cells);
    Limits { stage: "models check", expected: runs.clone(), runs, reruns: 0, loads, load_bound: 2 * load_bound(cells, workers, cells), section_loads: 2 * cells }
}

/// Work on the whole section in chunks of as many items as the stage has
/// workers, each chunk on fresh workers of its own, one a deck.
fn on_fresh_workers<T: Clone, R>(items: &[T], workers: usize, stage: &mut Stage, mut run: impl FnMut(Vec<T>, &mut Stage) -> Result<Vec<R>, String>) -> Result<Vec<R>, String> {
    let mut outcomes = Vec::new();
    for chunk in items.chunks(workers.max(1)) {
        let pool = crate::pool::Pool { workers: chunk.len(), ..crate::pool::Pool::from_env()? };
        stage.pool = Some(crate::pool::Workers::start(pool)?);
        outcomes.extend(run(chunk.to_vec(), stage)?);
    }
    stage.pool = None;
    Ok(outcomes)
}

/// The point of a cell: the first case of its first characterised delay arc
/// at the middle of that arc's table, with a settle time from the table's own
/// delay and transition there.
fn point(cell: &Cell, results: &CellResults) -> Result<Point, String> {
    for arc_tables in &results.arcs {
        let Some(arc) = cell
            .arcs
            .iter()
            .position(|arc| arc.related_pin == arc_tables.related_pin && arc.pin == arc_tables.pin && arc.timing_type == arc_tables.timing_type)
        else {
            return Err(format!("{}: arc {}->{} {} is not in the discovered cell", cell.name, arc_tables.related_pin, arc_tables.pin, arc_tables.timing_type));
        };
        let Some(case) = cell.arcs[arc].cases.first() else { continue };
        let (delay, transition): (Option<&Table>, Option<&Table>) = match case.output_edge {
            crate::cell::Edge::Rise => (arc_tables.cell_rise.as_ref(), arc_tables.rise_transition.as_ref()),
            crate::cell::Edge::Fall => (arc_tables.cell_fall.as_ref(), arc_tables.fall_transition.as_ref()),
        };
        let (Some(delay), Some(transition)) = (delay, transition) else { continue };
        let (row, column) = (delay.index_1.len() / 2, delay.index_2.len() / 2);
        let at = |table: &Table| table.values.get(row).and_then(|values| values.get(column)).copied();
        let (Some(slew), Some(load), Some(delay_value), Some(transition_value)) = (delay.index_1.get(row).copied(), delay.index_2.get(column).copied(), at(delay), at(transition)) else {
            return Err(format!("{}: the table of {}->{} has no middle", cell.name, arc_tables.related_pin, arc_tables.pin));
        };
        let settle = settle_time(Some((delay_value, transition_value, load)), load);
        return Ok(Point { arc, case: 0, slew, load, settle, tries: 0, transition: Some(transition_value) });
    }
    Err(format!("{}: no characterised delay arc", cell.name))
}

/// The characterised cells of a corner, with their figures.
fn characterised(corner: &Corner) -> Result<(Vec<Cell>, Vec<CellResults>), String> {
    let folder = results_folder(corner.name);
    let (mut cells, mut all) = (Vec::new(), Vec::new());
    for path in crate::paths::json_files(&folder)? {
        let results = CellResults::load(&path)?;
        cells.push(Cell::load(&cell_path(&results.cell))?);
        all.push(results);
    }
    if cells.is_empty() {
        return Err(format!("the models check has no characterised cell in {}", folder.display()));
    }
    Ok((cells, all))
}

/// Leakage decks of the cells with the models given, one a cell, every state
/// of the cell an instance. One deck for all the cells would solve more slowly
/// than its parts, because ngspice applies each nodeset by a pass over every
/// node (on both sides, 84 states in one deck took 101.8 s of analysis, and a
/// deck for each cell 5.1 s).
fn leakage_decks(cells: &[Cell], corner: &Corner, thresholds: crate::measure::Thresholds, models: Models) -> Result<Vec<Leakage>, String> {
    let mut decks = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let set = crate::paths::models_leakage_deck_path(corner.name, &cell.name);
        let deck = if models == Models::Section { section_deck_path(&set) } else { set };
        let mut leakage = Leakage::new(&[cell], &[netlist_path(&cell.name)], corner, &deck, thresholds, models)?;
        leakage.job.id = index as u64;
        decks.push(leakage);
    }
    Ok(decks)
}

/// Every state of each cell from the results of its leakage deck.
fn solved(cells: &[Cell], decks: &[Leakage], results: &[crate::pool::job::JobResult], vdd: f64) -> Result<Vec<Vec<StateLeakage>>, String> {
    let mut all = Vec::new();
    for ((cell, deck), result) in cells.iter().zip(decks).zip(results) {
        let states = deck.read(&[cell], result, vdd).remove(0);
        all.push(states.into_iter().collect::<Result<Vec<_>, _>>().map_err(|error| format!("{}: {}", cell.name, error))?);
    }
    Ok(all)
}

/// Run the sample on both sides and give every figure.
pub fn run(corner: &Corner) -> Result<Vec<Figure>, String> {
    let (cells, all) = characterised(corner)?;
    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;

    // The harness decks on the model set, and the same decks on the whole section
    let set = benches(&cells, corner, thresholds, &stored_leakage(&cells, corner.name)?)?;
    let mut section = Vec::new();
    for bench in &set {
        let mut harness: Harness = bench.harness.clone();
        harness.models = Models::Section;
        let netlist = netlist_path(&bench.cell.name);
        let deck = section_deck_path(&deck_path(corner.name, &bench.cell.name));
        harness.write(corner, &netlist, &deck)?;
        section.push(Bench { cell: bench.cell, harness, deck, thresholds, leakage: bench.leakage.clone() });
    }
    let points: Vec<(usize, Point)> = cells.iter().zip(&all).enumerate().map(|(index, (cell, results))| point(cell, results).map(|point| (index, point))).collect::<Result<_, _>>()?;

    // Hold the runs to the check's count
    let states: usize = cells.iter().map(|cell| cell.states.len()).sum();
    let mut stage = Stage::default();
    let workers = stage.workers()?.count();
    let limits = limits(cells.len(), states, workers);
    stage.hold(&limits);
    println!("models: {}", limits.summary(workers));

    let on_set = run_points(&set, points.clone(), "models check", &mut stage)?;
    let set_decks = leakage_decks(&cells, corner, thresholds, Models::Set)?;
    let results = simulate(set_decks.iter().map(|deck| deck.job.clone()).collect(), "models check leakage", &mut stage)?;
    let solved_set = solved(&cells, &set_decks, &results, corner.vdd)?;
    let (loads, seconds) = (stage.loads, stage.load_seconds);
    let on_section = on_fresh_workers(&points, workers, &mut stage, |chunk, stage| run_points(&section, chunk, "models check on the whole section", stage))?;
    let section_decks = leakage_decks(&cells, corner, thresholds, Models::Section)?;
    let jobs: Vec<crate::pool::job::Job> = section_decks.iter().map(|deck| deck.job.clone()).collect();
    let results = on_fresh_workers(&jobs, workers, &mut stage, |chunk, stage| simulate(chunk, "models check leakage on the whole section", stage))?;
    let solved_section = solved(&cells, &section_decks, &results, corner.vdd)?;
    let (section_loads, section_seconds) = (stage.loads - loads, stage.load_seconds - seconds);
    println!("models: {}", stage.totals());
    println!(
        "models: {} loads of the model set took {:.3} s each, {} loads of the whole section {:.3} s each",
        loads,
        if loads > 0 { seconds / loads as f64 } else { 0.0 },
        section_loads,
        if section_loads > 0 { section_seconds / section_loads as f64 } else { 0.0 }
    );

    let mut figures = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let (one, other) = match (&on_set[index], &on_section[index]) {
            (Ok(one), Ok(other)) => (one, other),
            (Err(message), _) | (_, Err(message)) => return Err(format!("the models check could not run: {}", message)),
        };
        let sources: Vec<String> = set[index].harness.sources().iter().map(|source| source.label.clone()).collect();
        figures.extend(point_figures(&cell.name, one, other, &sources)?);
        if solved_set[index].len() != solved_section[index].len() {
            return Err(format!("{}: {} states solved with the model set and {} with the whole section", cell.name, solved_set[index].len(), solved_section[index].len()));
        }
        for (one, other) in solved_set[index].iter().zip(&solved_section[index]) {
            figures.extend(state_figures(&cell.name, one, other)?);
        }
    }
    Ok(figures)
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let figures = run(corner)?;
    let largest = largest(&figures)?;
    let absolute = figures.iter().map(Figure::absolute).fold(0.0, f64::max);
    println!(
        "models: {} figures of {} cells compared; largest difference {:e} relative ({} {}: {:e} against {:e}), largest absolute {:e}, against {:e} relative or {:e} absolute",
        figures.len(),
        figures.iter().map(|figure| figure.cell.as_str()).collect::<std::collections::BTreeSet<_>>().len(),
        largest.relative(),
        largest.cell,
        largest.name,
        largest.set,
        largest.section,
        absolute,
        RELATIVE,
        ABSOLUTE
    );
    let problems = disagreements(&figures);
    if !problems.is_empty() {
        return Err(crate::Failure::new(format!("models: {} of {} figures differ: {}", problems.len(), figures.len(), problems.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(set: f64, section: f64) -> Figure {
        Figure { cell: "sky130_fd_sc_hd__dfrtp_1".into(), name: "delay".into(), set, section }
    }

    #[test]
    fn figures_just_inside_and_just_past_each_tolerance_in_either_order() {
        println!("models: 1e-9 relative and 1e-21 absolute, each just inside and just past, set first and section first");
        let base = 3.0e-10;
        for (set, section) in [(base, base * (1.0 + 0.9e-9)), (base * (1.0 + 0.9e-9), base)] {
            assert!(figure(set, section).agrees(), "{} {}", set, section);
        }
        for (set, section) in [(base, base * (1.0 + 1.1e-9)), (base * (1.0 + 1.1e-9), base)] {
            assert!(!figure(set, section).agrees(), "{} {}", set, section);
        }
        // a figure near zero, where only the absolute tolerance can hold
        for (set, section) in [(0.0, 0.9e-21), (0.9e-21, 0.0), (2.0e-21, 2.9e-21)] {
            assert!(figure(set, section).agrees(), "{} {}", set, section);
        }
        for (set, section) in [(0.0, 1.1e-21), (1.1e-21, 0.0), (2.0e-21, 3.2e-21)] {
            assert!(!figure(set, section).agrees(), "{} {}", set, section);
        }
        assert!(!figure(f64::NAN, 1.0).agrees());
        assert!(!figure(1.0, f64::INFINITY).agrees());
    }

    #[test]
    fn the_largest_difference_is_found_in_either_order_and_an_empty_sample_fails() {
        println!("models: two unequal differences in both orders; no figure at all");
        let small = figure(1.0, 1.0 + 1e-12);
        let large = Figure { name: "transition".into(), ..figure(1.0, 1.0 + 1e-10) };
        assert_eq!(largest(&[small.clone(), large.clone()]).unwrap().name, "transition");
        assert_eq!(largest(&[large.clone(), small.clone()]).unwrap().name, "transition");
        assert!(largest(&[]).is_err());
        assert!(disagreements(&[small, large]).is_empty());
        let past = disagreements(&[figure(1.0, 1.01)]);
        assert_eq!(past.len(), 1);
        assert!(past[0].contains("sky130_fd_sc_hd__dfrtp_1 delay"), "{}", past[0]);
    }

    #[test]
    fn points_that_settle_apart_or_lack_a_window_fail() {
        println!("models: a point whose sides settled at different times, or with no window, or with a short window, fails");
        let window = crate::characterise::results::Window { start: 1e-10, end: 2e-9, charges: vec![1e-15, -1e-15] };
        let one = Figures { delay: 1e-10, transition: 2e-10, settle: 1e-9, reruns: 0, window: Some(window.clone()) };
        let sources = vec!["VPWR".to_string(), "VGND".to_string()];
        assert_eq!(point_figures("cell", &one, &one, &sources).unwrap().len(), 6);
        let later = Figures { settle: 2e-9, ..one.clone() };
        assert!(point_figures("cell", &one, &later, &sources).unwrap_err().contains("settled"));
        let bare = Figures { window: None, ..one.clone() };
        assert!(point_figures("cell", &one, &bare, &sources).unwrap_err().contains("no energy window"));
        assert!(point_figures("cell", &one, &one, &sources[..1]).unwrap_err().contains("charges"));
    }

    #[test]
    fn states_that_hold_other_figures_fail() {
        println!("models: a state solved with other sources on one side fails; equal states give every figure");
        let state = StateLeakage {
            state: 0,
            levels: "A=0 Y=1".into(),
            currents: [("VPWR".to_string(), 1e-12), ("VPB".to_string(), 2e-13)].into_iter().collect(),
            loop_volts: Default::default(),
            power: 2.16e-12,
        };
        assert_eq!(state_figures("cell", &state, &state).unwrap().len(), 3);
        let other = StateLeakage { currents: [("VPWR".to_string(), 1e-12)].into_iter().collect(), ..state.clone() };
        assert!(state_figures("cell", &state, &other).is_err());
    }

    #[test]
    fn the_limits_count_both_sides() {
        println!("models: six cells of 84 states on 2 workers");
        let limits = limits(6, 84, 2);
        assert_eq!((limits.transients(), limits.loads, limits.section_loads, limits.load_limit()), (12 + 168, 12, 12, 24));
        assert_eq!((limits.runs.get(Kind::Delay), limits.runs.get(Kind::OperatingPoint)), (12, 168));
    }
}
