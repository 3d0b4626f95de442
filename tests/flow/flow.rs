// Files that one stage leaves for the next

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELLS: [&str; 2] = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"];

fn here() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A build folder with the flow's cells and raw figures, and nothing else.
fn root(name: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&root);
    for folder in ["build/cells", "build/results/tt", "build/checks/unseen"] {
        fs::create_dir_all(root.join(folder)).unwrap();
    }
    for cell in CELLS {
        let cells = here().join("build/cells").join(format!("{}.json", cell));
        let results = here().join("build/results/tt").join(format!("{}.json", cell));
        assert!(results.exists(), "{} is missing: run the characterise stage first", results.display());
        fs::copy(&cells, root.join("build/cells").join(format!("{}.json", cell))).unwrap();
        fs::copy(&results, root.join("build/results/tt").join(format!("{}.json", cell))).unwrap();
    }
    root
}

/// A verdict on every table that the writer takes from `root`, passing but
/// for dlxtp_1 D->Q cell_rise, which misses by 12.24%.
fn verdict(root: &Path) -> String {
    use uxar::checks::unseen::{tables_to_judge, TableVerdict, Verdict};
    let row = |arc: &uxar::checks::unseen::JudgedArc, table: &str, when: Option<String>, unit: &str| {
        let missed = arc.cell == CELLS[1] && arc.related_pin == "D" && table == "cell_rise";
        TableVerdict {
            cell: arc.cell.clone(),
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.clone(),
            table: table.to_string(),
            when,
            points: 3,
            worst_pct: if missed { 12.24 } else { 0.4 },
            worst: if missed { 38.78 } else { 0.2 },
            unit: unit.to_string(),
            passes: !missed,
        }
    };
    let mut tables = Vec::new();
    for arc in tables_to_judge(root, "tt").unwrap() {
        for (name, _) in &arc.tables {
            tables.push(row(&arc, name, None, "ps"));
        }
        for group in &arc.power {
            for (edge, name) in [(uxar::cell::Edge::Rise, "rise_power"), (uxar::cell::Edge::Fall, "fall_power")] {
                if group.table(edge).is_some() {
                    tables.push(row(&arc, name, group.when.clone(), "fJ"));
                }
            }
        }
    }
    serde_json::to_string_pretty(&Verdict { corner: "tt".into(), complete: true, tables }).unwrap()
}

fn has_d_to_q(library: &Path) -> bool {
    fs::read_to_string(library).unwrap().contains("related_pin : \"D\"")
}

/// An arc that missed is left out of the written library, but the next check
/// must still judge it, or the write after that would put it back.
#[test]
#[ignore = "needs the characterised cells; make checks runs it"]
fn an_arc_that_missed_stays_out_after_the_next_check() {
    let root = root("flow_verdict");
    let verdict_path = root.join("build/checks/unseen/tt.json");

    println!("flow: the check finds D->Q cell_rise 12.24% off");
    fs::write(&verdict_path, verdict(&root)).unwrap();
    let library = uxar::library::run(&root, "tt").unwrap();
    assert!(!has_d_to_q(&library), "the missed arc was written");

    println!("flow: the next check takes its tables from the raw figures, D->Q among them");
    let judged = uxar::checks::unseen::tables_to_judge(&root, "tt").unwrap();
    let found = judged.iter().any(|arc| arc.cell == CELLS[1] && arc.related_pin == "D" && arc.pin == "Q");
    println!("flow: D->Q judged again: {}", found);
    assert!(found, "an arc that missed the unseen bound is no longer judged once it is left out");
}

/// Pin capacitance and unseen checks run transients, so they print a plan and
/// hold it as their limit before the first one, as characterise does.
#[test]
#[ignore = "needs the written library; make checks runs it"]
fn the_checks_print_a_plan_before_simulating() {
    use std::io::{BufRead, BufReader};
    use std::process::Stdio;

    let library = here().join("build/lib/tt/uxar_tt.lib");
    assert!(library.exists(), "{} is missing: run uxar liberty first", library.display());
    println!("flow: uxar check capacitance on two workers, stopped at its first progress line");

    // Merge both streams in one pipe, so that their lines keep their order
    let command = format!("exec {} check capacitance --corner tt 2>&1", env!("CARGO_BIN_EXE_uxar"));
    let mut child = Command::new("sh")
        .args(["-c", &command])
        .current_dir(here())
        .env("UXAR_WORKERS", "2")
        .stdout(Stdio::piped())
        .spawn()
        .unwrap();
    let mut lines = Vec::new();
    for line in BufReader::new(child.stdout.take().unwrap()).lines() {
        let line = line.unwrap();
        let progress = line.starts_with("capacitance check: ");
        lines.push(line);
        if progress {
            break;
        }
    }
    let _ = child.kill();
    let _ = child.wait();

    let plan = lines.iter().position(|line| line.contains("planned"));
    let first_run = lines.iter().position(|line| line.starts_with("capacitance check: "));
    println!("flow: plan line {:?}, first progress line {:?}", plan, first_run);
    assert!(plan.is_some() && first_run.is_some() && plan < first_run, "no plan printed before the first transient:\n{}", lines.join("\n"));
}

/// A build folder as `root` makes it, with the project's grids, the model set and the extracted netlists.
fn root_with_grids_and_netlists(name: &str) -> PathBuf {
    let root = root(name);
    fs::create_dir_all(root.join("grids")).unwrap();
    fs::copy(here().join("grids/tt.json"), root.join("grids/tt.json")).unwrap();
    fs::create_dir_all(root.join("build/models")).unwrap();
    fs::copy(here().join("build/models/tt.spice"), root.join("build/models/tt.spice")).unwrap();
    fs::create_dir_all(root.join("build/netlists")).unwrap();
    for cell in CELLS {
        let name = format!("{}.spice", cell);
        fs::copy(here().join("build/netlists").join(&name), root.join("build/netlists").join(&name)).unwrap();
    }
    root
}

/// A results table with more breakpoints than the grid would make the check
/// run more points than the CI plan judged, so it must stop before simulating.
#[test]
#[ignore = "needs the characterised cells; make checks runs it"]
fn an_unseen_check_past_the_plan_stops_before_simulating() {
    let root = root_with_grids_and_netlists("flow_unseen_plan");

    println!("flow: dlxtp_1 D->Q cell_rise and rise_transition, and the rising state's windows, get one more slew row");
    let path = root.join("build/results/tt").join(format!("{}.json", CELLS[1]));
    let mut results: serde_json::Value = serde_json::from_str(&fs::read_to_string(&path).unwrap()).unwrap();
    let arc = results["arcs"].as_array_mut().unwrap().iter_mut().find(|arc| arc["related_pin"] == "D").unwrap();
    for name in ["cell_rise", "rise_transition"] {
        let table = &mut arc[name];
        let last = table["index_1"].as_array().unwrap().last().unwrap().as_f64().unwrap();
        table["index_1"].as_array_mut().unwrap().push(serde_json::json!(last * 2.0));
        let row = table["values"].as_array().unwrap().last().unwrap().clone();
        table["values"].as_array_mut().unwrap().push(row);
    }
    for case in arc["energy"].as_array_mut().unwrap().iter_mut().filter(|case| case["output_edge"] == "rise") {
        let row = case["windows"].as_array().unwrap().last().unwrap().clone();
        case["windows"].as_array_mut().unwrap().push(row);
    }
    fs::write(&path, serde_json::to_string(&results).unwrap()).unwrap();

    let output = Command::new(env!("CARGO_BIN_EXE_uxar")).args(["check", "unseen", "--corner", "tt"]).current_dir(&root).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    println!("{}", text.lines().last().unwrap_or(""));
    assert!(!output.status.success());
    assert!(text.contains("against a CI plan of"), "{}", text);
    assert!(!text.contains("unseen: planned"), "the check went on to its own plan:\n{}", text);
}

/// A library that lists a pin twice would make the capacitance check run more
/// than the CI plan counts, so it must stop before simulating.
#[test]
#[ignore = "needs the written library; make checks runs it"]
fn a_capacitance_check_past_the_plan_stops_before_simulating() {
    let root = root_with_grids_and_netlists("flow_capacitance_plan");

    println!("flow: the written library with dfrtp_1's D pin listed twice");
    let written = uxar::library::run(&root, "tt").unwrap();
    let text = fs::read_to_string(&written).unwrap();
    let start = text.find("pin (\"D\")").expect("a D pin");
    let end = start + text[start..].find("\n    }\n").expect("the end of the D pin") + "\n    }\n".len();
    let doubled = format!("{}{}{}", &text[..end], &text[start..end], &text[end..]);
    fs::write(&written, doubled).unwrap();

    let output = Command::new(env!("CARGO_BIN_EXE_uxar")).args(["check", "capacitance", "--corner", "tt"]).current_dir(&root).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    println!("{}", text.lines().last().unwrap_or(""));
    assert!(!output.status.success());
    assert!(text.contains("against a CI plan of"), "{}", text);
    assert!(!text.contains("capacitance: planned"), "the check went on to its own plan:\n{}", text);
}

/// ngspice makes a new, floating node for a hierarchical name that the cell
/// does not hold, so a forcing switch on a renamed storage net forces nothing.
#[test]
#[ignore = "needs the extracted netlists; make checks runs it"]
fn a_storage_net_missing_from_the_netlist_is_refused() {
    let netlist = here().join("build/netlists/sky130_fd_sc_hd__dlxtp_1.spice");
    let cell = here().join("build/cells/sky130_fd_sc_hd__dlxtp_1.json");
    assert!(netlist.exists() && cell.exists(), "run make netlists discover first");
    let cell = uxar::cell::Cell::load(&cell).unwrap();
    let renamed = Path::new(env!("CARGO_TARGET_TMPDIR")).join("flow_renamed_dlxtp_1.spice");
    fs::write(&renamed, fs::read_to_string(&netlist).unwrap().replace("a_560_47", "a_560_48")).unwrap();
    let corner = uxar::kit::corner("tt").unwrap();
    let harness = uxar::harness::Harness::new(&cell, corner, &renamed);
    println!("flow: harness on a netlist without a_560_47: {:?}", harness.as_ref().map(|harness| &harness.storage_nets));
    assert!(harness.is_err(), "the deck would force a node that the cell does not have");
}
