// Characterise command without simulation

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "sky130_fd_sc_hd__dlxtp_1";

fn root(name: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&root);
    for folder in ["build/results/tt", "grids"] {
        fs::create_dir_all(root.join(folder)).unwrap();
    }
    fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("grids/tt.json"), root.join("grids/tt.json")).unwrap();
    root
}

/// A run that fails before it simulates must not leave the figures of an
/// earlier run for the writer.
#[test]
fn a_failed_run_leaves_no_earlier_figures() {
    let root = root("characterise_stale");
    println!("characterise: discovering {} into a scratch root", CELL);
    uxar::discover::command(CELL, None, &root.join("build/cells"), false).unwrap();
    let stale = root.join("build/results/tt").join(format!("{}.json", CELL));
    fs::write(&stale, "{\"cell\": \"an earlier run\"}").unwrap();

    println!("characterise: running with no extracted netlist, which must fail");
    let output = Command::new(env!("CARGO_BIN_EXE_uxar"))
        .args(["characterise", "--corner", "tt", CELL])
        .current_dir(&root)
        .env("UXAR_WORKERS", "1")
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stderr);
    println!("characterise: {}", text.trim());
    assert!(!output.status.success());
    assert!(text.contains("build/netlists/sky130_fd_sc_hd__dlxtp_1.spice is missing"), "{}", text);
    assert!(!stale.exists(), "the figures of an earlier run were left for the writer");
}
