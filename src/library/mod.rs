// The library command: write the Liberty of the characterised cells, leaving out what the unseen check failed

pub mod writer;

use crate::cell::Cell;
use crate::characterise::results::{CellResults, LeftOut};
use crate::kit;
use crate::liberty::header;
use crate::Outcome;
use std::path::{Path, PathBuf};

pub use crate::checks::unseen::{TableVerdict as VerdictTable, Verdict};

pub fn read_verdict(path: &Path, corner: &str) -> Result<Verdict, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
    let verdict: Verdict = serde_json::from_str(&text).map_err(|error| format!("{}: {}", path.display(), error))?;
    if verdict.corner != corner {
        return Err(format!("{} is the verdict of corner {}, not {}", path.display(), verdict.corner, corner));
    }
    for table in &verdict.tables {
        if !table.worst_pct.is_finite() || !table.worst.is_finite() {
            return Err(format!("{}: {} {} has a non-finite error", path.display(), table.cell, table.table));
        }
        if table.unit != "ps" && table.unit != "fJ" {
            return Err(format!("{}: {} {} has an error in '{}', neither ps nor fJ", path.display(), table.cell, table.table, table.unit));
        }
    }
    Ok(verdict)
}

/// Turn every failed table of a verdict into a left-out arc of its cell.
pub fn apply_verdict(verdict: &Verdict, cells: &mut [(Cell, CellResults)]) -> Vec<String> {
    let mut notes = Vec::new();
    if !verdict.complete {
        notes.push(format!("the unseen check of {} did not cover every table", verdict.corner));
    }
    for table in verdict.tables.iter().filter(|table| !table.passes) {
        let Some((_, results)) = cells.iter_mut().find(|(cell, _)| cell.name == table.cell) else {
            notes.push(format!("the unseen verdict names {}, which has no results here", table.cell));
            continue;
        };
        let when = table.when.as_ref().map(|when| format!(" when {}", when)).unwrap_or_default();
        let item = if table.is_power() {
            writer::power_item(&table.related_pin, &table.pin, &table.timing_type)
        } else {
            writer::arc_item(&table.related_pin, &table.pin, &table.timing_type)
        };
        results.left_out.push(LeftOut {
            item,
            reason: format!(
                "unseen check: {}{} off by {:.2}% ({:.2} {}) at worst over {} points",
                table.table, when, table.worst_pct, table.worst, table.unit, table.points
            ),
        });
    }
    notes
}

/// Written tables, by `writer::table_key`, that the verdict has no row for.
pub fn unjudged(verdict: &Verdict, written: &[String]) -> Vec<String> {
    let judged: std::collections::BTreeSet<String> = verdict
        .tables
        .iter()
        .map(|table| writer::table_key(&table.cell, &table.related_pin, &table.pin, &table.timing_type, &table.table, table.when.as_deref()))
        .collect();
    written.iter().filter(|key| !judged.contains(*key)).cloned().collect()
}

pub fn command(corner: &str) -> Outcome {
    run(Path::new(""), corner)?;
    Ok(())
}

/// Write build/lib/CORNER/uxar_CORNER.lib under `root` and return its path.
pub fn run(root: &Path, corner_name: &str) -> Result<PathBuf, String> {
    let corner = kit::corner(corner_name)?;

    // read the cells and their results
    let cells_folder = root.join(crate::paths::CELLS);
    let cell_files = crate::paths::json_files(&cells_folder)?;
    let mut cells = Vec::new();
    for path in &cell_files {
        let cell = Cell::load(path)?;
        let results_path = root.join(crate::paths::results_path(corner.name, &cell.name));
        if !results_path.exists() {
            println!("skipped {}: no results at {}", cell.name, results_path.display());
            continue;
        }
        let results = CellResults::load(&results_path)?;
        cells.push((cell, results));
    }
    if cells.is_empty() {
        return Err(format!("no cell in {} has results for corner {}", cells_folder.display(), corner.name));
    }

    // leave out the arcs that failed the unseen check
    let verdict_path = root.join(crate::paths::verdict_path(corner.name));
    let verdict = if verdict_path.exists() {
        let verdict = read_verdict(&verdict_path, corner.name)?;
        for note in apply_verdict(&verdict, &mut cells) {
            println!("{}", note);
        }
        Some(verdict)
    } else {
        println!("no unseen check verdict at {}", verdict_path.display());
        None
    };

    let shipped = kit::shipped_liberty(corner)?;
    let header = header::Header::read(&shipped)?;
    let written = writer::write(&header, corner.name, &cells, &kit::lef()?)?;
    for note in &written.notes {
        println!("{}", note);
    }

    // Refuse a verdict that did not judge every table written, such as one
    // left from grouping the side states another way
    if let Some(verdict) = &verdict {
        let unjudged = unjudged(verdict, &written.tables);
        if !unjudged.is_empty() {
            return Err(format!(
                "{} does not judge {} of the {} tables written, among them {}; run uxar check unseen again",
                verdict_path.display(),
                unjudged.len(),
                written.tables.len(),
                unjudged[0]
            ));
        }
    }

    let path = root.join(crate::paths::library_path(corner.name));
    let folder = path.parent().ok_or_else(|| format!("{} has no folder", path.display()))?;
    std::fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {}", folder.display(), error))?;
    std::fs::write(&path, &written.text).map_err(|error| format!("cannot write {}: {}", path.display(), error))?;
    for cell in &written.cells {
        println!("wrote cell {}", cell);
    }
    for arc in &written.arcs {
        println!("wrote arc {}", arc);
    }
    for group in &written.power {
        println!("wrote internal power {}", group);
    }
    for group in &written.hidden {
        println!("wrote hidden power {}", group);
    }
    for group in &written.leakage {
        println!("wrote leakage {}", group);
    }
    println!(
        "wrote {} ({} cells, {} arcs, {} internal_power groups on outputs and {} on inputs, {} leakage_power groups)",
        path.display(),
        written.cells.len(),
        written.arcs.len(),
        written.power.len(),
        written.hidden.len(),
        written.leakage.len()
    );
    Ok(path)
}
