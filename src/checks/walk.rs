// Walked-in check

use crate::cell::Cell;
use crate::characterise::bench::{settle_time, Bench, Point};
use crate::characterise::grid::Grids;
use crate::characterise::{benches, confirmation_count, point_runs, run_points};
use crate::checks::unseen::written_cells;
use crate::kit::Corner;
use crate::pending::Pending;
use crate::pool::job::Kind;
use crate::pool::limits::{hold_batch, Runs};
use std::path::Path;

/// Harness against the plain walked-in deck, in delay and in transition.
pub const BOUND_PCT: f64 = 0.5;

/// Difference of a plain run from the harness run, in percent of the plain run.
pub fn difference_pct(harness: f64, plain: f64) -> f64 {
    if plain != 0.0 { 100.0 * (harness - plain) / plain.abs() } else { f64::INFINITY }
}

/// One case of one arc at the check's point.
#[derive(Clone, Debug, PartialEq)]
pub struct CaseVerdict {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub case: usize,
    pub output_edge: String,
    /// delay and transition of the harness and of the plain deck, seconds
    pub harness: (f64, f64),
    pub plain: (f64, f64),
}

impl CaseVerdict {
    pub fn delay_pct(&self) -> f64 {
        difference_pct(self.harness.0, self.plain.0)
    }

    pub fn transition_pct(&self) -> f64 {
        difference_pct(self.harness.1, self.plain.1)
    }

    /// The larger difference of the two, without its sign.
    pub fn worst_pct(&self) -> f64 {
        self.delay_pct().abs().max(self.transition_pct().abs())
    }

    pub fn passes(&self) -> bool {
        self.worst_pct() <= BOUND_PCT
    }

    pub fn key(&self, corner: &str) -> String {
        format!("miss:walk:{}/{}/{}/{}/{}", self.cell, corner, self.related_pin, self.pin, self.timing_type)
    }
}

/// The case with the largest difference. Empty input is an error, never a pass.
pub fn worst(verdicts: &[CaseVerdict]) -> Result<&CaseVerdict, String> {
    let mut iter = verdicts.iter();
    let first = iter.next().ok_or("the walked-in check has no case")?;
    Ok(iter.fold(first, |worst, verdict| if verdict.worst_pct() > worst.worst_pct() { verdict } else { worst }))
}

/// The check's point of an arc: the middle slew and the smallest load of its grid.
pub fn point_of(index_1: &[f64], index_2: &[f64]) -> Result<(f64, f64), String> {
    if index_1.is_empty() || index_2.is_empty() {
        return Err("a table has an empty axis".into());
    }
    Ok((index_1[index_1.len() / 2], index_2[0]))
}

/// Run every case of every written delay arc on the harness and on the plain
/// deck, at one point of the arc's grid.
pub fn run(corner: &Corner) -> Result<Vec<CaseVerdict>, String> {
    let (written, cells) = written_cells(corner)?;
    let grids = Grids::load(corner)?;
    let thresholds = grids.thresholds()?;

    // Load each cell twice: the harness, then the plain deck
    let mut all: Vec<Bench> = benches(&cells, corner, thresholds, &crate::characterise::stored_leakage(&cells, corner.name)?)?;
    let harness_count = all.len();
    for index in 0..harness_count {
        let plain = all[index].harness.plain();
        let deck = crate::paths::walk_deck_path(corner.name, &cells[index].name);
        plain.write(corner, &crate::paths::netlist_path(&cells[index].name), &deck)?;
        all.push(Bench { cell: &cells[index], harness: plain, deck, thresholds, leakage: Vec::new() });
    }

    // Plan each case of each written delay arc on both decks
    let mut points = Vec::new();
    let mut keys = Vec::new();
    for (cell_index, cell) in cells.iter().enumerate() {
        for arc_tables in written.iter().filter(|arc| arc.cell == cell.name) {
            let arc_index = cell
                .arcs
                .iter()
                .position(|arc| arc.related_pin == arc_tables.related_pin && arc.pin == arc_tables.pin && arc.timing_type == arc_tables.timing_type)
                .ok_or_else(|| format!("{}: written arc {}->{} {} is not in the discovered cell", cell.name, arc_tables.related_pin, arc_tables.pin, arc_tables.timing_type))?;
            let (_, table) = &arc_tables.tables[0];
            let (slew, load) = point_of(&table.index_1, &table.index_2)?;
            for case_index in 0..cell.arcs[arc_index].cases.len() {
                for bench in [cell_index, harness_count + cell_index] {
                    points.push((bench, Point { arc: arc_index, case: case_index, slew, load, settle: settle_time(None, load), tries: 0, transition: None }));
                }
                keys.push((cell_index, arc_index, case_index));
            }
        }
    }

    // Hold the runs to the CI plan
    let counted: Runs = cells.iter().map(count).sum();
    let (mut stage, plan, workers) = hold_batch("walk check", point_runs(&all, &points), &counted, all.len(), true)?;
    println!("walk: {}", plan.summary(workers));
    let outcomes = run_points(&all, points, "walk", &mut stage)?;
    println!("walk: {}", stage.totals());

    // Pair each harness run with its plain run
    let mut failures = Vec::new();
    let mut verdicts = Vec::new();
    for ((cell_index, arc_index, case_index), pair) in keys.into_iter().zip(outcomes.chunks(2)) {
        let cell = &cells[cell_index];
        let arc = &cell.arcs[arc_index];
        match (&pair[0], &pair[1]) {
            (Ok(harness), Ok(plain)) => verdicts.push(CaseVerdict {
                cell: cell.name.clone(),
                related_pin: arc.related_pin.clone(),
                pin: arc.pin.clone(),
                timing_type: arc.timing_type.clone(),
                case: case_index,
                output_edge: arc.cases[case_index].output_edge.name().to_string(),
                harness: (harness.delay, harness.transition),
                plain: (plain.delay, plain.transition),
            }),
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
        return Err(format!("the walked-in check could not run: {}", failures.join("; ")));
    }
    Ok(verdicts)
}

/// Misses that the pending list does not hold, and listed rows that no miss needs.
pub fn judge(verdicts: &[CaseVerdict], corner: &str, pending: &Pending) -> Vec<String> {
    let mut problems = Vec::new();
    for verdict in verdicts.iter().filter(|verdict| !verdict.passes()) {
        let key = verdict.key(corner);
        if !pending.lists(&key) {
            problems.push(format!("{} case {} differs by {:.2}%, past {}%, and is not listed as {}", describe(verdict), verdict.case, verdict.worst_pct(), BOUND_PCT, key));
        }
    }
    for row in pending.rows.iter().filter(|row| row.key.starts_with("miss:walk:")) {
        let needed = verdicts.iter().any(|verdict| !verdict.passes() && crate::pending::matches(&row.key, &verdict.key(corner)));
        if !needed {
            problems.push(format!("{} lists a walked-in miss, but no case misses", row.key));
        }
    }
    problems
}

fn describe(verdict: &CaseVerdict) -> String {
    format!("{} {}->{} {}", verdict.cell, verdict.related_pin, verdict.pin, verdict.timing_type)
}

/// Runs of the check on a cell: each case of each delay arc on the harness and on the plain deck.
pub fn count(cell: &Cell) -> Runs {
    let mut runs = Runs::of(Kind::Delay, confirmation_count(cell));
    runs.add(Kind::Walk, confirmation_count(cell));
    runs
}

pub fn command(corner: &Corner) -> crate::Outcome {
    let verdicts = run(corner)?;
    println!(
        "{:<44} {:>4} {:>4} {:>10} {:>10} {:>7} {:>10} {:>10} {:>7}",
        "arc", "case", "edge", "harness ps", "walked ps", "delay%", "harness ps", "walked ps", "trans%"
    );
    for verdict in &verdicts {
        println!(
            "{:<44} {:>4} {:>4} {:>10.2} {:>10.2} {:>+7.3} {:>10.2} {:>10.2} {:>+7.3}{}",
            format!("{} {}->{}", verdict.cell.trim_start_matches("sky130_fd_sc_hd__"), verdict.related_pin, verdict.pin),
            verdict.case,
            verdict.output_edge,
            verdict.harness.0 * 1e12,
            verdict.plain.0 * 1e12,
            verdict.delay_pct(),
            verdict.harness.1 * 1e12,
            verdict.plain.1 * 1e12,
            verdict.transition_pct(),
            if verdict.passes() { "" } else { "  MISS" }
        );
    }
    let worst = worst(&verdicts)?;
    println!(
        "walk: worst {:.3}% ({} case {}) against {}% over {} cases",
        worst.worst_pct(),
        describe(worst),
        worst.case,
        BOUND_PCT,
        verdicts.len()
    );
    let pending = Pending::load(Path::new(crate::pending::PENDING))?;
    let problems = judge(&verdicts, corner.name, &pending);
    if !problems.is_empty() {
        return Err(crate::Failure::new(format!("walk: {}", problems.join("; "))));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn verdict(harness: (f64, f64), plain: (f64, f64)) -> CaseVerdict {
        CaseVerdict {
            cell: "sky130_fd_sc_hd__dlxtp_1".into(),
            related_pin: "GATE".into(),
            pin: "Q".into(),
            timing_type: "rising_edge".into(),
            case: 1,
            output_edge: "rise".into(),
            harness,
            plain,
        }
    }

    #[test]
    fn a_case_just_past_half_a_percent_misses_in_either_direction() {
        println!("walk: 0.49% passes, 0.51% misses, in delay and in transition, either sign");
        assert!(verdict((402.0e-12, 30e-12), (400.0e-12, 30e-12)).passes());
        assert!(verdict((401.96e-12, 30e-12), (400.0e-12, 30e-12)).passes());
        assert!(!verdict((402.04e-12, 30e-12), (400.0e-12, 30e-12)).passes());
        assert!(!verdict((397.96e-12, 30e-12), (400.0e-12, 30e-12)).passes());
        assert!(!verdict((400.0e-12, 30.153e-12), (400.0e-12, 30e-12)).passes());
        assert!(!verdict((400.0e-12, 29.847e-12), (400.0e-12, 30e-12)).passes());
        assert!(verdict((400.0e-12, 30.147e-12), (400.0e-12, 30e-12)).passes());
    }

    #[test]
    fn the_worst_case_is_found_in_either_order() {
        println!("walk: the larger difference wins whichever comes first");
        let small = verdict((400.4e-12, 30e-12), (400.0e-12, 30e-12));
        let large = verdict((400.0e-12, 30e-12), (404.0e-12, 30e-12));
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(worst(&[large.clone(), small.clone()]).unwrap(), &large);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn a_miss_fails_unless_listed_and_a_listed_row_must_be_needed() {
        println!("walk: an unlisted miss fails, a listed miss stands, a row with no miss fails");
        let miss = verdict((404.0e-12, 30e-12), (400.0e-12, 30e-12));
        let pass = verdict((400.0e-12, 30e-12), (400.0e-12, 30e-12));
        let empty = Pending::default();
        assert_eq!(judge(&[miss.clone()], "tt", &empty).len(), 1);
        assert!(judge(&[pass.clone()], "tt", &empty).is_empty());
        let listed = Pending::parse("miss:walk:sky130_fd_sc_hd__dlxtp_1/tt/GATE/Q/rising_edge   1.0% slow\n").unwrap();
        assert!(judge(&[miss], "tt", &listed).is_empty());
        let problems = judge(&[pass], "tt", &listed);
        assert_eq!(problems.len(), 1, "{:?}", problems);
        assert!(problems[0].contains("no case misses"));
    }

    #[test]
    fn a_zero_plain_value_never_passes() {
        println!("walk: a plain run of zero cannot pass");
        assert!(!verdict((400.0e-12, 30e-12), (0.0, 30e-12)).passes());
    }

    #[test]
    fn the_point_is_the_middle_slew_at_the_smallest_load() {
        println!("walk: point of a 7 by 7 grid, and an empty axis fails");
        let slews = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0];
        let loads = [0.5, 1.0, 2.0];
        assert_eq!(point_of(&slews, &loads).unwrap(), (4.0, 0.5));
        assert!(point_of(&[], &loads).is_err());
        assert!(point_of(&slews, &[]).is_err());
    }
}
