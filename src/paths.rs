// Build paths that several stages name
//
// Every stage reads and writes files under build/, relative to the folder it
// runs in, so that any stage can be run again alone.

use std::path::{Path, PathBuf};

/// Folder of the discovered cell descriptions.
pub const CELLS: &str = "build/cells";

/// Folder of the extracted netlists that characterisation simulates.
pub const NETLISTS: &str = "build/netlists";

/// Folder of the workers' run folders, one for each worker.
pub const RUNS: &str = "build/runs";

/// The `.json` files of a folder, sorted by name.
pub fn json_files(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(folder)
        .map_err(|error| format!("cannot read {}: {}", folder.display(), error))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "json"))
        .collect();
    paths.sort();
    Ok(paths)
}

/// Discovered description of a cell.
pub fn cell_path(cell: &str) -> PathBuf {
    Path::new(CELLS).join(format!("{}.json", cell))
}

/// Extracted netlist of a cell.
pub fn netlist_path(cell: &str) -> PathBuf {
    Path::new(NETLISTS).join(format!("{}.spice", cell))
}

/// Folder of the decks written for one corner.
pub fn decks_folder(corner: &str) -> PathBuf {
    PathBuf::from("build/decks").join(corner)
}

/// Harness deck of a cell.
pub fn deck_path(corner: &str, cell: &str) -> PathBuf {
    decks_folder(corner).join(format!("{}.sp", cell))
}

/// Leakage deck of one cell, every state an instance.
pub fn leakage_deck_path(corner: &str, cell: &str) -> PathBuf {
    decks_folder(corner).join(format!("{}.leakage.sp", cell))
}

/// Leakage deck of one cell in the models check, every state an instance.
pub fn models_leakage_deck_path(corner: &str, cell: &str) -> PathBuf {
    decks_folder(corner).join(format!("models_check.{}.leakage.sp", cell))
}

/// Plain deck of the walked-in check.
pub fn walk_deck_path(corner: &str, cell: &str) -> PathBuf {
    decks_folder(corner).join(format!("{}.walk.sp", cell))
}

/// Plain instance of the wiring check.
pub fn instance_deck_path(corner: &str, cell: &str) -> PathBuf {
    decks_folder(corner).join(format!("{}.instance.sp", cell))
}

/// Model set of one corner, built from the kit at build time.
pub fn models_path(corner: &str) -> PathBuf {
    PathBuf::from("build/models").join(format!("{}.spice", corner))
}

/// A deck that loads the kit's whole corner section in place of the model set.
pub fn section_deck_path(deck: &Path) -> PathBuf {
    deck.with_extension("section.sp")
}

/// Folder of the raw figures of one corner.
pub fn results_folder(corner: &str) -> PathBuf {
    PathBuf::from("build/results").join(corner)
}

/// Raw figures of a characterised cell.
pub fn results_path(corner: &str, cell: &str) -> PathBuf {
    results_folder(corner).join(format!("{}.json", cell))
}

/// Verdict of the unseen-point check, which the writer reads.
pub fn verdict_path(corner: &str) -> PathBuf {
    PathBuf::from("build/checks/unseen").join(format!("{}.json", corner))
}

/// Name of the library of one corner, which is also its file name.
pub fn library_name(corner: &str) -> String {
    format!("uxar_{}", corner)
}

/// The written library of one corner.
pub fn library_path(corner: &str) -> PathBuf {
    PathBuf::from("build/lib").join(corner).join(format!("{}.lib", library_name(corner)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn paths_of_one_cell_and_corner() {
        println!("paths: the files of dfrtp_1 at tt");
        let cell = "sky130_fd_sc_hd__dfrtp_1";
        assert_eq!(cell_path(cell), Path::new("build/cells/sky130_fd_sc_hd__dfrtp_1.json"));
        assert_eq!(netlist_path(cell), Path::new("build/netlists/sky130_fd_sc_hd__dfrtp_1.spice"));
        assert_eq!(deck_path("tt", cell), Path::new("build/decks/tt/sky130_fd_sc_hd__dfrtp_1.sp"));
        assert_eq!(leakage_deck_path("tt", cell), Path::new("build/decks/tt/sky130_fd_sc_hd__dfrtp_1.leakage.sp"));
        assert_eq!(results_path("tt", cell), Path::new("build/results/tt/sky130_fd_sc_hd__dfrtp_1.json"));
        assert_eq!(verdict_path("tt"), Path::new("build/checks/unseen/tt.json"));
        assert_eq!(library_path("tt"), Path::new("build/lib/tt/uxar_tt.lib"));
        assert_eq!(models_path("tt"), Path::new("build/models/tt.spice"));
        assert_eq!(section_deck_path(&leakage_deck_path("tt", cell)), Path::new("build/decks/tt/sky130_fd_sc_hd__dfrtp_1.leakage.section.sp"));
    }

    #[test]
    fn json_files_are_sorted_and_a_missing_folder_fails() {
        println!("paths: two json files and a text file, and a folder that is not there");
        let folder = std::env::temp_dir().join(format!("uxar_paths_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        for name in ["b.json", "a.json", "c.txt"] {
            std::fs::write(folder.join(name), "{}").unwrap();
        }
        assert_eq!(json_files(&folder).unwrap(), vec![folder.join("a.json"), folder.join("b.json")]);
        assert!(json_files(&folder.join("missing")).is_err());
    }
}
