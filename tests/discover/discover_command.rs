// The discover command: its failures and the file it writes

use std::path::{Path, PathBuf};
use std::process::Command;
use uxar::cell::Cell;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("discover-{}", name));
    std::fs::remove_dir_all(&folder).ok();
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn files(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

#[test]
fn nokit_stops_with_status_two_and_writes_nothing() {
    let out = scratch("nokit");
    let earlier = out.join("nokit_fd_sc_hd__dfrtp_1.json");
    std::fs::write(&earlier, "earlier run\n").unwrap();

    println!("discovering the nokit copy of dfrtp_1");
    let failure = uxar::discover::command("nokit_fd_sc_hd__dfrtp_1", Some(&case("nokit_dfrtp_1.spice")), &out, false)
        .expect_err("a model outside the device table must stop discovery");
    println!("  status {}: {}", failure.status, failure.message);
    assert_eq!(failure.status, 2);
    assert!(failure.message.contains("nokit_fd_pr__"), "the message names the model");
    assert!(failure.message.contains("kit nokit"), "the message names the kit");
    assert!(failure.message.contains("nokit_dfrtp_1.spice:"), "the message names the file and line");

    println!("the earlier file is left as it was");
    assert_eq!(std::fs::read_to_string(&earlier).unwrap(), "earlier run\n");
    assert_eq!(files(&out), ["nokit_fd_sc_hd__dfrtp_1.json"]);
}

#[test]
fn nokit_exit_status_from_the_binary() {
    let out = scratch("nokit-binary");
    println!("running uxar discover on the nokit copy");
    let result = Command::new(env!("CARGO_BIN_EXE_uxar"))
        .args(["discover", "nokit_fd_sc_hd__dfrtp_1", "--netlist"])
        .arg(case("nokit_dfrtp_1.spice"))
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&result.stderr);
    println!("  exit {:?}: {}", result.status.code(), stderr.trim());
    assert_eq!(result.status.code(), Some(2));
    assert!(stderr.contains("kit nokit"));
    assert!(files(&out).is_empty());
}

#[test]
fn garbled_line_names_file_and_line() {
    let out = scratch("garbled");
    println!("discovering from a netlist with a cut line");
    let failure = uxar::discover::command("dlxtp_1", Some(&case("garbled_dlxtp_1.spice")), &out, false).unwrap_err();
    println!("  status {}: {}", failure.status, failure.message);
    assert_eq!(failure.status, 1);
    assert!(failure.message.contains("garbled_dlxtp_1.spice:12: parameter l has no value"));
    assert!(files(&out).is_empty());
}

#[test]
fn missing_netlist_fails() {
    let out = scratch("missing");
    let absent = case("absent.spice");
    assert!(!absent.exists());
    println!("discovering from {}", absent.display());
    let failure = uxar::discover::command("dfrtp_1", Some(&absent), &out, false).unwrap_err();
    println!("  {}", failure.message);
    assert!(failure.message.starts_with("cannot read"));
    assert!(failure.message.contains("absent.spice"));
    assert!(files(&out).is_empty());
}

#[test]
fn subcircuit_without_devices_fails() {
    let out = scratch("empty");
    println!("discovering a subcircuit with no devices");
    let failure = uxar::discover::command("empty_1", Some(&case("empty_cell.spice")), &out, false).unwrap_err();
    println!("  {}", failure.message);
    assert!(failure.message.contains("empty_cell.spice:3: subcircuit sky130_fd_sc_hd__empty_1 holds no transistors"));
    assert!(files(&out).is_empty());
}

#[test]
fn unknown_cell_fails() {
    let out = scratch("unknown");
    println!("asking for a cell that the netlist does not hold");
    let failure = uxar::discover::command("dfrtp_1", Some(&case("empty_cell.spice")), &out, false).unwrap_err();
    println!("  {}", failure.message);
    assert!(failure.message.contains("has no subcircuit sky130_fd_sc_hd__dfrtp_1"));
}

#[test]
fn cell_without_storage_fails() {
    let out = scratch("ring");
    println!("discovering a ring oscillator, which stores nothing");
    let failure = uxar::discover::command("test__ring_3", Some(&case("ring_oscillator.spice")), &out, false).unwrap_err();
    println!("  {}", failure.message);
    assert!(failure.message.contains("the loop through a, c, b has an odd number of inversions"));
    assert!(files(&out).is_empty());
}

#[test]
fn confirmation_without_an_extracted_netlist_fails() {
    let out = scratch("confirm");
    println!("confirming a written latch that has no extracted netlist");
    let failure = uxar::discover::command("test__pass_latch", Some(&case("pass_latch.spice")), &out, true).unwrap_err();
    println!("  {}", failure.message);
    assert!(failure.message.contains("build/netlists/test__pass_latch.spice is missing"), "{}", failure.message);
    assert!(files(&out).is_empty());
}

#[test]
fn writes_a_cell_that_loads_back() {
    let out = scratch("write");
    println!("discovering dlxtp_1 by its short name");
    uxar::discover::command("dlxtp_1", None, &out, false).unwrap();
    assert_eq!(files(&out), ["sky130_fd_sc_hd__dlxtp_1.json"]);

    let cell = Cell::load(&out.join("sky130_fd_sc_hd__dlxtp_1.json")).unwrap();
    println!("  loaded {} with {} arcs", cell.name, cell.arcs.len());
    assert_eq!(cell.name, "sky130_fd_sc_hd__dlxtp_1");
    assert_eq!(cell.kit, "sky130");
    assert_eq!(cell.ports, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]);
    assert_eq!(cell.group.kind, "latch");
    assert!(cell.arcs.iter().all(|arc| arc.confirmed.is_none()));
}
