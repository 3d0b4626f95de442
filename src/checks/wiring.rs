// Rewired harness against a plain instance

use crate::characterise::grid::Grids;
use crate::characterise::plan::{settle_time, Bench, Figures, Point};
use crate::characterise::{benches, budget, run_points, stored_leakage};
use crate::checks::pending::Pending;
use crate::checks::unseen::written_cells;
use crate::checks::walk::difference_pct;
use crate::harness::SourceKind;
use crate::kit::Corner;
use std::path::{Path, PathBuf};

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
}

impl Verdict {
    pub fn delay_pct(&self) -> f64 {
        difference_pct(self.rewired.0, self.plain.0)
    }

    pub fn energy_pct(&self) -> f64 {
        difference_pct(self.rewired.1, self.plain.1)
    }

    pub fn passes(&self) -> bool {
        self.delay_pct().abs() <= DELAY_BOUND_PCT && self.energy_pct().abs() <= ENERGY_BOUND_PCT
    }

    pub fn key(&self, corner: &str) -> String {
        format!("miss:wiring:{}/{}", self.cell, corner)
    }
}

pub fn instance_deck_path(corner: &str, cell: &str) -> PathBuf {
    PathBuf::from("build/decks").join(corner).join(format!("{}.instance.sp", cell))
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
    let window = figures.window.as_ref().ok_or("the run has no energy window")?;
    let rail = sources.iter().position(|source| source.kind == SourceKind::Power).ok_or("the deck has no power rail source")?;
    Ok(vdd * window.delivered(rail, sources))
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
        let deck = instance_deck_path(corner.name, &cells[index].name);
        instance.write(corner, &crate::characterise::netlist_path(&cells[index].name), &deck)?;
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
            points.push((bench, Point { arc: arc_index, case: 0, slew, load, settle: settle_time(None, load), tries: 0 }));
        }
        keys.push((cell_index, arc_index, slew, load));
    }

    // Hold the runs to the CI plan
    let mut planned = 0;
    for cell in &cells {
        planned += budget::count(cell, &grids)?.wiring;
    }
    let (mut stage, plan, workers) = budget::hold_check("wiring check", points.len(), planned, all.len(), true)?;
    println!("wiring: {}", plan.summary(workers));
    let outcomes = run_points(&all, points, "wiring", &mut stage)?;

    let mut verdicts = Vec::new();
    let mut failures = Vec::new();
    for ((cell_index, arc_index, slew, load), pair) in keys.into_iter().zip(outcomes.chunks(2)) {
        let cell = &cells[cell_index];
        let arc = &cell.arcs[arc_index];
        match (&pair[0], &pair[1]) {
            (Ok(rewired), Ok(plain)) => {
                let energy = |figures: &Figures, bench: &Bench| rail_energy(figures, &bench.harness.sources(), thresholds.vdd);
                verdicts.push(Verdict {
                    cell: cell.name.clone(),
                    arc: format!("{}->{} {}", arc.related_pin, arc.pin, arc.cases[0].output_edge.name()),
                    case: 0,
                    slew,
                    load,
                    rewired: (rewired.delay, energy(rewired, &all[cell_index])?),
                    plain: (plain.delay, energy(plain, &all[rewired_count + cell_index])?),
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

/// Misses that the pending list does not hold, and listed rows that no miss needs.
pub fn judge(verdicts: &[Verdict], corner: &str, pending: &Pending) -> Vec<String> {
    let mut problems = Vec::new();
    for verdict in verdicts.iter().filter(|verdict| !verdict.passes()) {
        let key = verdict.key(corner);
        if !pending.lists(&key) {
            problems.push(format!(
                "{} {} differs by {:+.3}% in delay and {:+.3}% in rail energy, past {}% or {}%, and is not listed as {}",
                verdict.cell,
                verdict.arc,
                verdict.delay_pct(),
                verdict.energy_pct(),
                DELAY_BOUND_PCT,
                ENERGY_BOUND_PCT,
                key
            ));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:wiring:")) {
        let needed = verdicts.iter().any(|verdict| !verdict.passes() && crate::checks::pending::matches(&row.key, &verdict.key(corner)));
        if !needed {
            problems.push(format!("{} lists a wiring miss, but no cell misses", row.key));
        }
    }
    problems
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let verdicts = run(corner)?;
    if verdicts.is_empty() {
        return Err(crate::Failure::new("wiring: no cell was compared"));
    }
    println!(
        "{:<28} {:<18} {:>8} {:>9} {:>11} {:>11} {:>8} {:>11} {:>11} {:>8}",
        "cell", "arc", "slew ns", "load pF", "rewired ps", "plain ps", "delay%", "rewired fJ", "plain fJ", "energy%"
    );
    for verdict in &verdicts {
        println!(
            "{:<28} {:<18} {:>8.4} {:>9.5} {:>11.3} {:>11.3} {:>+8.4} {:>11.4} {:>11.4} {:>+8.4}{}",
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
            if verdict.passes() { "" } else { "  MISS" }
        );
    }
    println!("wiring: bounds {}% in delay and {}% in power-rail energy over {} cells", DELAY_BOUND_PCT, ENERGY_BOUND_PCT, verdicts.len());
    let pending = Pending::load(Path::new(crate::checks::pending::PENDING))?;
    let problems = judge(&verdicts, corner.name, &pending);
    if !problems.is_empty() {
        return Err(crate::Failure::new(format!("wiring: {}", problems.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn verdict(rewired: (f64, f64), plain: (f64, f64)) -> Verdict {
        Verdict { cell: "sky130_fd_sc_hd__dfrtp_1".into(), arc: "CLK->Q fall".into(), case: 0, slew: 0.28e-9, load: 9.35e-15, rewired, plain }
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
