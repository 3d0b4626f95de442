// CI plan command without simulation

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use uxar::plan;

const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";

/// A scratch root with the corner's grids file and nothing else.
fn root(name: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&root);
    for folder in ["build/cells", "build/netlists", "grids"] {
        fs::create_dir_all(root.join(folder)).unwrap();
    }
    fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("grids/tt.json"), root.join("grids/tt.json")).unwrap();
    root
}

fn discover(root: &Path) {
    println!("plan: discovering {} into {}", CELL, root.display());
    uxar::discover::command(CELL, None, &root.join("build/cells"), false).unwrap();
}

/// A stand-in for the extracted netlist: the kit subcircuit with Magic's node
/// names, which is all that the plan reads of it.
fn stand_in_netlist(root: &Path) {
    let kit = fs::read_to_string(uxar::kit::kit_netlist().unwrap()).unwrap();
    let start = kit.find(&format!(".subckt {} ", CELL)).expect("the kit netlist holds the cell");
    let length = kit[start..].find(".ends").unwrap() + ".ends".len();
    let text = format!("* {} stand-in\n{}\n", CELL, kit[start..start + length].replace('#', ""));
    fs::write(root.join("build/netlists").join(format!("{}.spice", CELL)), text).unwrap();
}

fn uxar(root: &Path, arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_uxar")).args(arguments).current_dir(root).env("UXAR_WORKERS", "2").output().unwrap();
    println!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    output
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

#[test]
fn a_missing_cell_file_fails() {
    let root = root("plan_no_cell");
    println!("plan: planning {} with no cell file, which must fail", CELL);
    let output = uxar(&root, &["plan", "--corner", "tt", CELL]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cannot read build/cells/sky130_fd_sc_hd__dfrtp_1.json"), "{}", stderr(&output));
}

#[test]
fn a_garbled_grids_file_fails() {
    let root = root("plan_garbled_grids");
    discover(&root);
    stand_in_netlist(&root);
    fs::write(root.join("grids/tt.json"), "{\"extra\": [{\"cell\": ").unwrap();
    println!("plan: planning with a garbled grids file, which must fail");
    let output = uxar(&root, &["plan", "--corner", "tt", CELL]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("grids/tt.json"), "{}", stderr(&output));
}

#[test]
fn a_missing_netlist_fails() {
    let root = root("plan_no_netlist");
    discover(&root);
    println!("plan: planning with no extracted netlist, which must fail");
    let output = uxar(&root, &["plan", "--corner", "tt", CELL]);
    assert!(!output.status.success());
    assert!(stderr(&output).contains("build/netlists/sky130_fd_sc_hd__dfrtp_1.spice is missing"), "{}", stderr(&output));
}

#[test]
fn one_cell_passes_and_thirty_copies_fail() {
    let root = root("plan_budget");
    discover(&root);
    stand_in_netlist(&root);

    println!("plan: one {} on two workers", CELL);
    let output = uxar(&root, &["plan", "--corner", "tt", CELL]);
    assert!(output.status.success(), "{}", stderr(&output));
    let text = String::from_utf8_lossy(&output.stdout);
    for stage in ["characterise", "unseen check", "capacitance check", "walk check", "wiring check", "load check", "reproduce check", "leakage check", "sign-off", "total"] {
        assert!(text.lines().any(|line| line.starts_with(stage)), "no {} row:\n{}", stage, text);
    }

    // Check the expected runs, run limit, expected model loads and load limit of the characterise row:
    // 11 hidden power groups expected over 4 slews, against 30 states held, and 59 reruns
    let row: Vec<&str> = text.lines().find(|line| line.starts_with("characterise ")).unwrap().split_whitespace().collect();
    println!("plan: characterise row {:?}", row);
    assert_eq!(row[1..5], ["554", "1067", "23", "77"]);
    assert!(text.contains("runs by kind"), "{}", text);

    println!("plan: thirty copies of {}, which must fail", CELL);
    let mut arguments = vec!["plan", "--corner", "tt"];
    arguments.extend([CELL; 30]);
    let output = uxar(&root, &arguments);
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr(&output).contains("over the budget of 6500"), "{}", stderr(&output));
}

/// The characterise stage prints its plan before it looks for the netlist, so
/// a root without one gives the plan and stops before any simulation.
#[test]
fn the_plan_of_dfrtp_1_is_what_characterise_plans() {
    let root = root("plan_characterise");
    discover(&root);
    println!("plan: running characterise with no netlist for its printed plan");
    let output = uxar(&root, &["characterise", "--corner", "tt", CELL]);
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text.lines().find(|line| line.starts_with("characterise: planned ")).expect("characterise printed no plan");
    let number = |before: &str, after: &str| -> usize {
        let start = line.find(before).unwrap_or_else(|| panic!("{} lacks {:?}", line, before)) + before.len();
        let end = start + line[start..].find(after).unwrap_or_else(|| panic!("{} lacks {:?}", line, after));
        line[start..end].parse().unwrap()
    };
    let (transients, loads) = (number("planned ", " runs"), number(") and ", " model loads"));

    let cell = uxar::cell::Cell::load(&root.join("build/cells").join(format!("{}.json", CELL))).unwrap();
    let grids = uxar::characterise::grid::Grids::load(uxar::kit::corner("tt").unwrap()).unwrap();
    let counts = plan::count(&cell, &grids).unwrap();
    let plan = uxar::characterise::limits(std::slice::from_ref(&counts.characterise), 2);
    println!("plan: characterise planned {} transients and {} loads, the plan {:?}", transients, loads, plan);
    assert_eq!((transients, loads), (plan.expected.total(), plan.loads));
    let limits = format!("limits {} runs with {} reruns and {} points timed again, and {} model loads", plan.limit(), plan.reruns, plan.retimes(), plan.load_limit());
    assert!(line.contains(&limits), "{} lacks {}", line, limits);

    // The leakage deck, then the harness deck on each of two workers in each of 11 batches
    assert_eq!((plan.reruns, plan.loads), (59, 1 + 11 * 2));

    // Count CLK->Q and RESET_B->Q on the shipped 7 by 7 grids with two slews added
    assert_eq!(counts.characterise.confirmations, 2 + 4);
    assert_eq!(counts.characterise.delay, 63 * (2 + 4));
    assert_eq!(counts.unseen.total(), 48 * (2 + 4));
    assert_eq!(counts.walk.total(), 2 * (2 + 4));
    assert_eq!((counts.characterise.leakage, counts.leakage.total(), counts.wiring.total()), (12, 12, 2));

    // Count the 30 quiet states of the six pin edges at 3 slews, and their tables over the other 4
    assert_eq!((counts.characterise.hidden_states, counts.characterise.hidden_tables), (30 * 3, 30 * 4));
    assert_eq!(counts.characterise.hidden_expected_tables, 11 * 4);
    assert_eq!(counts.reproduce.total(), 5 * (2 + 4) + 12 + 30 * 3);
    assert_eq!(counts.reproduce_expected.total(), 5 * (2 + 4) + 12 + 11 * 3);
}
