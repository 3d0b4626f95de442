// Rewired harness against a plain instance

use crate::cell::Cell;
use crate::characterise::bench::{settle_time, Bench, Figures, Point};
use crate::characterise::grid::Grids;
use crate::characterise::results::CellResults;
use crate::characterise::{benches, point_runs, run_points, stored_leakage};
use crate::checks::unseen::written_cells;
use crate::checks::walk::difference_pct;
use crate::harness::SourceKind;
use crate::kit::Corner;
use crate::pending::Pending;
use crate::pool::job::Kind;
use crate::pool::limits::{hold_batch, Runs};
use std::path::Path;

/// Delay of the rewired harness against the plain instance, percent.
pub const DELAY_BOUND_PCT: f64 = 0.1;

/// Energy drawn from the power rail, rewired against plain, percent.
pub const ENERGY_BOUND_PCT: f64 = 0.5;

/// One point of one arc of a cell on both decks.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub cell: String,
    pub arc: String,
    pub case: usize,
    pub slew: f64,
    pub load: f64,
    /// delay and power-rail energy, rewired then plain
    pub rewired: (f64, f64),
    pub plain: (f64, f64),
    /// n-well energy, rewired then plain
    pub nwell: (f64, f64),
}

impl Verdict {
    pub fn delay_pct(&self) -> f64 {
        difference_pct(self.rewired.0, self.plain.0)
    }

    pub fn energy_pct(&self) -> f64 {
        difference_pct(self.rewired.1, self.plain.1)
    }

    /// Difference of the n-well energy, in percent of the plain power-rail energy.
    pub fn nwell_pct(&self) -> f64 {
        if self.plain.1 != 0.0 { 100.0 * (self.nwell.0 - self.nwell.1) / self.plain.1.abs() } else { f64::INFINITY }
    }

    pub fn passes(&self) -> bool {
        self.delay_pct().abs() <= DELAY_BOUND_PCT && self.energy_pct().abs() <= ENERGY_BOUND_PCT && self.nwell_pct().abs() <= ENERGY_BOUND_PCT
    }

    pub fn key(&self, corner: &str) -> String {
        format!("miss:wiring:{}/{}", self.cell, corner)
    }
}

/// The middle point of a grid.
pub fn middle(index_1: &[f64], index_2: &[f64]) -> Result<(f64, f64), String> {
    if index_1.is_empty() || index_2.is_empty() {
        return Err("a table has an empty axis".into());
    }
    Ok((index_1[index_1.len() / 2], index_2[index_2.len() / 2]))
}

/// Energy drawn from the power rail over a point's window.
pub fn rail_energy(figures: &Figures, sources: &[crate::harness::Source], vdd: f64) -> Result<f64, String> {
    source_energy(figures, sources, vdd, SourceKind::Power)
}

/// Energy drawn from the sources of one kind over a point's window.
pub fn source_energy(figures: &Figures, sources: &[crate::harness::Source], vdd: f64, kind: SourceKind) -> Result<f64, String> {
    figures.window.as_ref().ok_or("the run has no energy window")?.energy_of(kind, sources, vdd)
}

/// Run the first case of the first written delay arc of each cell, at the
/// middle of its grid, on the rewired harness and on a plain instance.
pub fn run(corner: &Corner) -> Result<Vec<Verdict>, String> {
    let (written, cells) = written_cells(corner)?;
    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;
    let leakage = stored_leakage(&cells, corner.name)?;

    // Load each cell twice: rewired, then as a plain instance
    let mut all: Vec<Bench> = benches(&cells, corner, thresholds, &leakage)?;
    let rewired_count = all.len();
    for index in 0..rewired_count {
        let instance = all[index].harness.instance();
        let deck = crate::paths::instance_deck_path(corner.name, &cells[index].name);
        instance.write(corner, &crate::paths::netlist_path(&cells[index].name), &deck)?;
        let leakage = all[index].leakage.clone();
        all.push(Bench { cell: &cells[index], harness: instance, deck, thresholds, leakage });
    }

    // Plan one point of each cell on both decks
    let mut points = Vec::new();
    let mut keys = Vec::new();
    for (cell_index, cell) in cells.iter().enumerate() {
        let arc_tables = written.iter().find(|arc| arc.cell == cell.name).ok_or_else(|| format!("{} has no written delay arc", cell.name))?;
        let arc_index = cell
            .arcs
            .iter()
            .position(|arc| arc.related_pin == arc_tables.related_pin && arc.pin == arc_tables.pin && arc.timing_type == arc_tables.timing_type)
            .ok_or_else(|| format!("{}: written arc {}->{} is not in the discovered cell", cell.name, arc_tables.related_pin, arc_tables.pin))?;
        let (_, table) = &arc_tables.tables[0];
        let (slew, load) = middle(&table.index_1, &table.index_2)?;
        for bench in [cell_index, rewired_count + cell_index] {
            points.push((bench, Point { arc: arc_index, case: 0, slew, load, settle: settle_time(None, load), tries: 0, transition: None }));
        }
        keys.push((cell_index, arc_index, slew, load));
    }

    // Hold the runs to the CI plan
    let counted: Runs = cells.iter().map(count).sum();
    let (mut stage, plan, workers) = hold_batch("wiring check", point_runs(&all, &points), &counted, all.len(), true)?;
    println!("wiring: {}", plan.summary(workers));
    let outcomes = run_points(&all, points, "wiring", &mut stage)?;
    println!("wiring: {}", stage.totals());

    let mut verdicts = Vec::new();
    let mut failures = Vec::new();
    for ((cell_index, arc_index, slew, load), pair) in keys.into_iter().zip(outcomes.chunks(2)) {
        let cell = &cells[cell_index];
        let arc = &cell.arcs[arc_index];
        match (&pair[0], &pair[1]) {
            (Ok(rewired), Ok(plain)) => {
                let energy = |figures: &Figures, bench: &Bench| rail_energy(figures, &bench.harness.sources(), thresholds.vdd);
                let nwell = |figures: &Figures, bench: &Bench| source_energy(figures, &bench.harness.sources(), thresholds.vdd, SourceKind::Nwell);
                verdicts.push(Verdict {
                    cell: cell.name.clone(),
                    arc: format!("{}->{} {}", arc.related_pin, arc.pin, arc.cases[0].output_edge.name()),
                    case: 0,
                    slew,
                    load,
                    rewired: (rewired.delay, energy(rewired, &all[cell_index])?),
                    plain: (plain.delay, energy(plain, &all[rewired_count + cell_index])?),
                    nwell: (nwell(rewired, &all[cell_index])?, nwell(plain, &all[rewired_count + cell_index])?),
                });
            }
            (first, second) => {
                for outcome in [first, second] {
                    if let Err(message) = outcome {
                        failures.push(message.clone());
                    }
                }
            }
        }
    }
    if !failures.is_empty() {
        return Err(format!("the wiring check could not run: {}", failures.join("; ")));
    }
    Ok(verdicts)
}

/// One rising-output window: the output driver's charge against the load's.
#[derive(Clone, Debug, PartialEq)]
pub struct Attribution {
    pub cell: String,
    pub arc: String,
    pub case: usize,
    pub slew: usize,
    pub load: usize,
    pub driver: f64,
    pub charge: f64,
}

impl Attribution {
    pub fn ratio(&self) -> f64 {
        self.driver / self.charge
    }

    /// A rising output's load is charged through its driver's pull-up, so the
    /// driver's source must deliver at least the load's charge.
    pub fn passes(&self) -> bool {
        self.charge > 0.0 && self.driver >= self.charge
    }
}

/// Every rising-output window of the written arcs of one cell, with its
/// output driver's charge and its load's.
pub fn attributions(results: &CellResults, written: &[crate::checks::unseen::JudgedArc]) -> Result<Vec<Attribution>, String> {
    let mut found = Vec::new();
    for arc in results.arcs.iter().filter(|arc| written.iter().any(|each| each.cell == results.cell && each.related_pin == arc.related_pin && each.pin == arc.pin && each.timing_type == arc.timing_type)) {
        let driver = results
            .sources
            .iter()
            .position(|source| source.kind == SourceKind::Component && source.label == format!("output driver {}", arc.pin))
            .ok_or_else(|| format!("{}: no output driver of {} among the sources", results.cell, arc.pin))?;
        let load = results
            .sources
            .iter()
            .position(|source| source.kind == SourceKind::Load && source.label == arc.pin)
            .ok_or_else(|| format!("{}: no load source on {}", results.cell, arc.pin))?;
        for case in arc.energy.iter().filter(|case| case.output_edge == crate::cell::Edge::Rise) {
            for (slew, row) in case.windows.iter().enumerate() {
                for (index, window) in row.iter().enumerate() {
                    if window.charges.len() != results.sources.len() {
                        return Err(format!("{} {}->{}: a window holds {} charges for {} sources", results.cell, arc.related_pin, arc.pin, window.charges.len(), results.sources.len()));
                    }
                    found.push(Attribution {
                        cell: results.cell.clone(),
                        arc: format!("{}->{}", arc.related_pin, arc.pin),
                        case: case.case,
                        slew,
                        load: index,
                        driver: window.delivered(driver, &results.sources),
                        charge: window.delivered(load, &results.sources),
                    });
                }
            }
        }
    }
    Ok(found)
}

/// The window whose driver covers its load by the least margin. Empty input is an error.
pub fn least(found: &[Attribution]) -> Result<&Attribution, String> {
    let mut iter = found.iter();
    let first = iter.next().ok_or("no rising-output window to check")?;
    Ok(iter.fold(first, |least, each| if each.ratio() < least.ratio() { each } else { least }))
}

/// Misses that the pending list does not hold, and listed rows that no miss needs.
pub fn judge(verdicts: &[Verdict], corner: &str, pending: &Pending) -> Vec<String> {
    let mut problems = Vec::new();
    for verdict in verdicts.iter().filter(|verdict| !verdict.passes()) {
        let key = verdict.key(corner);
        if !pending.lists(&key) {
            problems.push(format!(
                "{} {} differs by {:+.3}% in delay, {:+.3}% in rail energy and {:+.3}% in n-well energy, past {}% or {}%, and is not listed as {}",
                verdict.cell,
                verdict.arc,
                verdict.delay_pct(),
                verdict.energy_pct(),
                verdict.nwell_pct(),
                DELAY_BOUND_PCT,
                ENERGY_BOUND_PCT,
                key
            ));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:wiring:")) {
        let needed = verdicts.iter().any(|verdict| !verdict.passes() && crate::pending::matches(&row.key, &verdict.key(corner)));
        if !needed {
            problems.push(format!("{} lists a wiring miss, but no cell misses", row.key));
        }
    }
    problems
}

/// Runs of the check on a cell: one point on the rewired harness and on a plain instance.
pub fn count(_cell: &Cell) -> Runs {
    Runs::of(Kind::Delay, 2)
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let verdicts = run(corner)?;
    if verdicts.is_empty() {
        return Err(crate::Failure::new("wiring: no cell was compared"));
    }
    println!(
        "{:<28} {:<16} {:>8} {:>9} {:>11} {:>11} {:>8} {:>11} {:>11} {:>8} {:>9}",
        "cell", "arc", "slew ns", "load pF", "rewired ps", "plain ps", "delay%", "rewired fJ", "plain fJ", "energy%", "n-well%"
    );
    for verdict in &verdicts {
        println!(
            "{:<28} {:<16} {:>8.4} {:>9.5} {:>11.3} {:>11.3} {:>+8.4} {:>11.4} {:>11.4} {:>+8.4} {:>+9.4}{}",
            verdict.cell,
            verdict.arc,
            verdict.slew * 1e9,
            verdict.load * 1e12,
            verdict.rewired.0 * 1e12,
            verdict.plain.0 * 1e12,
            verdict.delay_pct(),
            verdict.rewired.1 * 1e15,
            verdict.plain.1 * 1e15,
            verdict.energy_pct(),
            verdict.nwell_pct(),
            if verdict.passes() { "" } else { "  MISS" }
        );
    }
    println!("wiring: bounds {}% in delay, {}% in power-rail energy and n-well energy (of the rail) over {} cells", DELAY_BOUND_PCT, ENERGY_BOUND_PCT, verdicts.len());

    // Check that each rising output's charge came through its own driver
    let (written, cells) = written_cells(corner)?;
    let mut found = Vec::new();
    for cell in &cells {
        let results = CellResults::load(&crate::paths::results_path(corner.name, &cell.name))?;
        found.extend(attributions(&results, &written)?);
    }
    let least = least(&found)?;
    println!(
        "wiring: output driver against load charge over {} rising-output windows, least {:.4} ({} {} case {}), which must not be under 1",
        found.len(),
        least.ratio(),
        least.cell,
        least.arc,
        least.case
    );
    let pending = Pending::load(Path::new(crate::pending::PENDING))?;
    let mut problems = judge(&verdicts, corner.name, &pending);
    for each in found.iter().filter(|each| !each.passes()) {
        let key = format!("miss:wiring:{}/{}", each.cell, corner.name);
        if !pending.lists(&key) {
            problems.push(format!(
                "{} {} case {} at slew {} and load {}: the output driver delivered {:.4e} C of the load's {:.4e} C, and the cell is not listed as {}",
                each.cell, each.arc, each.case, each.slew, each.load, each.driver, each.charge, key
            ));
        }
    }
    if !problems.is_empty() {
        return Err(crate::Failure::new(format!("wiring: {}", problems.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn verdict(rewired: (f64, f64), plain: (f64, f64)) -> Verdict {
        Verdict { cell: "sky130_fd_sc_hd__dfrtp_1".into(), arc: "CLK->Q fall".into(), case: 0, slew: 0.28e-9, load: 9.35e-15, rewired, plain, nwell: (0.8e-15, 0.8e-15) }
    }

    #[test]
    fn delay_just_inside_and_just_past_a_tenth_of_a_percent() {
        println!("wiring: 0.099% in delay passes, 0.101% fails, either sign");
        assert!(verdict((400.396e-12, 66e-15), (400e-12, 66e-15)).passes());
        assert!(!verdict((400.404e-12, 66e-15), (400e-12, 66e-15)).passes());
        assert!(!verdict((399.596e-12, 66e-15), (400e-12, 66e-15)).passes());
    }

    #[test]
    fn energy_just_inside_and_just_past_half_a_percent() {
        println!("wiring: 0.49% in rail energy passes, 0.51% fails, either sign");
        assert!(verdict((400e-12, 66.32e-15), (400e-12, 66e-15)).passes());
        assert!(!verdict((400e-12, 66.34e-15), (400e-12, 66e-15)).passes());
        assert!(!verdict((400e-12, 65.66e-15), (400e-12, 66e-15)).passes());
        assert!(!verdict((400e-12, 66e-15), (400e-12, 0.0)).passes());

        println!("wiring: an n-well energy 0.49% of the rail apart passes, 0.51% fails, either sign");
        let with_nwell = |rewired: f64| Verdict { nwell: (rewired, 0.8e-15), ..verdict((400e-12, 66e-15), (400e-12, 66e-15)) };
        assert!(with_nwell(0.8e-15 + 0.3234e-15).passes());
        assert!(!with_nwell(0.8e-15 + 0.3366e-15).passes());
        assert!(!with_nwell(0.8e-15 - 0.3366e-15).passes());
    }

    #[test]
    fn a_miss_fails_unless_listed_and_a_listed_row_must_be_needed() {
        println!("wiring: an unlisted miss fails, a listed miss stands, a row with no miss fails");
        let miss = verdict((400e-12, 70e-15), (400e-12, 66e-15));
        let pass = verdict((400e-12, 66e-15), (400e-12, 66e-15));
        assert_eq!(judge(&[miss.clone()], "tt", &Pending::default()).len(), 1);
        let listed = Pending::parse("miss:wiring:sky130_fd_sc_hd__dfrtp_1/tt   6% apart\n").unwrap();
        assert!(judge(&[miss], "tt", &listed).is_empty());
        assert!(judge(&[pass], "tt", &listed)[0].contains("no cell misses"));
    }

    fn attribution(driver: f64, charge: f64) -> Attribution {
        Attribution { cell: "sky130_fd_sc_hd__dfrtp_1".into(), arc: "CLK->Q".into(), case: 1, slew: 0, load: 0, driver, charge }
    }

    #[test]
    fn a_driver_must_deliver_at_least_its_load_charge() {
        println!("wiring: a driver at 1.0001 of its load passes, at 0.9999 fails, and a load that took no charge fails");
        assert!(attribution(16.8217e-15, 16.82e-15).passes());
        assert!(!attribution(16.8183e-15, 16.82e-15).passes());
        assert!(!attribution(0.0, 0.0).passes());

        println!("wiring: the least margin is found in either order, and no window is an error");
        let (low, high) = (attribution(17.0e-15, 16.82e-15), attribution(21.1e-15, 16.82e-15));
        assert_eq!(least(&[low.clone(), high.clone()]).unwrap(), &low);
        assert_eq!(least(&[high, low.clone()]).unwrap(), &low);
        assert!(least(&[]).is_err());
    }

    #[test]
    fn attribution_needs_a_driver_and_a_load_source() {
        println!("wiring: figures without an output driver, or with a short window, fail");
        let source = |vector: &str, kind, label: &str| crate::harness::Source { vector: vector.into(), kind, label: label.into() };
        let window = crate::characterise::results::Window { start: 0.0, end: 1e-9, charges: vec![-20e-15, -19e-15, 16e-15] };
        let case = crate::characterise::results::CaseEnergy { case: 1, inputs: Default::default(), output_edge: crate::cell::Edge::Rise, after: 0, windows: vec![vec![window]] };
        let arc = crate::characterise::results::ArcTables { related_pin: "CLK".into(), pin: "Q".into(), timing_type: "rising_edge".into(), energy: vec![case], ..Default::default() };
        let written = vec![crate::checks::unseen::JudgedArc { cell: "sky130_fd_sc_hd__dfrtp_1".into(), related_pin: "CLK".into(), pin: "Q".into(), timing_type: "rising_edge".into(), tables: Vec::new(), ..Default::default() }];
        let mut results = CellResults {
            cell: "sky130_fd_sc_hd__dfrtp_1".into(),
            sources: vec![source("i(vrail_vpwr)", SourceKind::Power, "VPWR"), source("i(vcomp_q)", SourceKind::Component, "output driver Q"), source("i(vload_q)", SourceKind::Load, "Q")],
            arcs: vec![arc],
            ..Default::default()
        };
        let found = attributions(&results, &written).unwrap();
        assert_eq!(found.len(), 1);
        assert!(found[0].passes() && (found[0].ratio() - 19.0 / 16.0).abs() < 1e-12);
        results.arcs[0].energy[0].windows[0][0].charges.pop();
        assert!(attributions(&results, &written).unwrap_err().contains("2 charges for 3 sources"));
        results.sources[1].label = "clock buffer a_27_47".into();
        assert!(attributions(&results, &written).unwrap_err().contains("no output driver"));
    }

    #[test]
    fn a_run_without_a_window_or_a_rail_fails() {
        println!("wiring: no window, and no power-rail source, fail");
        let figures = Figures { delay: 1e-10, transition: 1e-11, settle: 1e-9, reruns: 0, window: None };
        assert!(rail_energy(&figures, &[], 1.8).is_err());
        let window = crate::characterise::results::Window { start: 0.0, end: 1e-9, charges: vec![-1e-15] };
        let figures = Figures { window: Some(window), ..figures };
        let load = crate::harness::Source { vector: "i(vload_q)".into(), kind: SourceKind::Load, label: "Q".into() };
        assert!(rail_energy(&figures, &[load.clone()], 1.8).is_err());
        let rail = crate::harness::Source { vector: "i(vrail_vpwr)".into(), kind: SourceKind::Power, label: "VPWR".into() };
        assert!((rail_energy(&figures, &[rail], 1.8).unwrap() - 1.8e-15).abs() < 1e-24);
    }
}
