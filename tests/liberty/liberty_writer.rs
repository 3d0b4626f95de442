// Liberty writer tests

use crate::common::{self, dfrtp_cell, dfrtp_results, scratch, sdlclkp_cell, sdlclkp_results, shipped};
use std::path::{Path, PathBuf};
use std::process::Command;
use uxar::characterise::results::LeftOut;
use uxar::liberty::header::Header;
use uxar::liberty::parser;
use uxar::library::writer;

fn header() -> Header {
    Header::from_library(shipped()).unwrap()
}

fn lef() -> PathBuf {
    uxar::kit::lef().unwrap()
}

/// Lines of a tool's output that report a warning or an error.
fn complaints(output: &std::process::Output) -> Vec<String> {
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    text.lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .map(str::to_string)
        .collect()
}

fn run(program: &str, arguments: &[&str]) -> std::process::Output {
    let output = Command::new(program)
        .args(arguments)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {}: {}", program, error));
    println!("  {} exited with {}", program, output.status);
    output
}

fn read_in_opensta(library: &Path, folder: &Path) -> String {
    let script = folder.join("read.tcl");
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nputs \"uxar cells: [llength [get_lib_cells uxar_tt/*]]\"\n",
            library.display()
        ),
    )
    .unwrap();
    let output = run("sta", &["-no_init", "-exit", script.to_str().unwrap()]);
    let complaints = complaints(&output);
    assert!(output.status.success(), "OpenSTA failed: {:?}", output);
    assert!(complaints.is_empty(), "OpenSTA complained: {:#?}", complaints);
    String::from_utf8_lossy(&output.stdout).to_string()
}

fn read_in_yosys(library: &Path, blackbox: bool) -> String {
    let mode = if blackbox { "-lib " } else { "" };
    let command = format!("read_liberty {}{}; select -list =*", mode, library.display());
    let output = run("yosys", &["-p", &command]);
    let complaints = complaints(&output);
    assert!(output.status.success(), "Yosys failed: {:?}", output);
    assert!(complaints.is_empty(), "Yosys complained: {:#?}", complaints);
    String::from_utf8_lossy(&output.stdout).to_string()
}

#[test]
fn sample_reads_cleanly_in_opensta_and_yosys() {
    println!("writer: a hand-made dfrtp_1 with made-up tables");
    let folder = scratch("writer_sample");
    let written = writer::write(&header(), "tt", &[(dfrtp_cell(), dfrtp_results())], &lef()).unwrap();
    let path = folder.join("uxar_tt.lib");
    std::fs::write(&path, &written.text).unwrap();
    println!("  wrote {} ({} arcs)", path.display(), written.arcs.len());
    assert_eq!(written.arcs.len(), 2);

    println!("writer: reading it back with our parser");
    let library = parser::read(&path).unwrap();
    assert_eq!(library.args, vec!["uxar_tt"]);
    assert_eq!(library.text("switching_power_split_model"), Some("true"));
    assert_eq!(library.attributes().filter(|attribute| attribute.name == "define").count(), 1);
    assert!(library.groups_of("wire_load").next().is_none());
    let cell = library.cell("sky130_fd_sc_hd__dfrtp_1").unwrap();
    let area = cell.number("area").unwrap().unwrap();
    assert!((area - 9.2 * 2.72).abs() < 1e-6, "{}", area);
    let clock = cell.pin("CLK").unwrap();
    assert_eq!(clock.text("clock"), Some("true"));
    assert!((clock.number("capacitance").unwrap().unwrap() - 0.00125).abs() < 1e-12);
    assert!((clock.number("rise_capacitance").unwrap().unwrap() - 0.001).abs() < 1e-12);
    assert!((clock.number("fall_capacitance").unwrap().unwrap() - 0.0015).abs() < 1e-12);
    let q = cell.pin("Q").unwrap();
    assert!((q.number("max_capacitance").unwrap().unwrap() - 0.2).abs() < 1e-12);
    let timings = q.timings();
    assert_eq!(timings.len(), 2);
    let rise = timings[0].group.groups_of("cell_rise").next().unwrap();
    assert_eq!(rise.args, vec!["uxar_delay_3x3"]);
    let table = rise.table(&library).unwrap();
    assert!((table.index_1[1] - 0.1).abs() < 1e-12);
    assert!((table.index_2[2] - 0.1).abs() < 1e-12);
    let expected = 0.3 + 0.5 * 1.0 + 4e3 * 100e-15 * 1e9;
    assert!((table.values[2][2] - expected).abs() < 1e-9, "{}", table.values[2][2]);
    assert_eq!(timings[1].group.groups_of("cell_fall").next().unwrap().args, vec!["uxar_delay_2x4"]);
    assert!(timings[1].group.groups_of("cell_rise").next().is_none());

    println!("writer: CLK->Q internal power in pJ, 1.8 V times 26.81 fC of supply less 20 zJ of leakage and 1.62 fJ of load share");
    let powers: Vec<&parser::Group> = q.groups_of("internal_power").collect();
    assert_eq!(powers.iter().map(|group| group.text("related_pin").unwrap()).collect::<Vec<_>>(), ["CLK", "RESET_B"]);
    assert!(powers.iter().all(|group| group.text("when").is_none()));
    let rise_power = powers[0].groups_of("rise_power").next().unwrap();
    assert_eq!(rise_power.args, vec!["uxar_power_3x3"]);
    let table = rise_power.table(&library).unwrap();
    assert!((table.values[0][0] - 0.04663798).abs() < 1e-9, "{}", table.values[0][0]);
    let fall = powers[0].groups_of("fall_power").next().unwrap().table(&library).unwrap();
    assert!((fall.values[0][0] - (1.8 * 20.01 - 0.5 * 1.8 * 1.8 - 0.00002) * 1e-3).abs() < 1e-9, "{}", fall.values[0][0]);
    assert!(powers[1].groups_of("rise_power").next().is_none(), "RESET_B only takes Q low");

    println!("writer: OpenSTA reads it with no warning");
    let report = read_in_opensta(&path, &folder);
    assert!(report.contains("uxar cells: 1"), "{}", report);
    println!("writer: Yosys reads it with no warning, as black boxes and as cell models");
    for blackbox in [true, false] {
        let listing = read_in_yosys(&path, blackbox);
        assert!(listing.contains("Imported 1 cell types"), "{}", listing);
        assert!(listing.contains("sky130_fd_sc_hd__dfrtp_1/RESET_B"), "{}", listing);
    }
}

#[test]
fn opensta_times_a_path_through_the_sample() {
    println!("writer: OpenSTA times CLK->Q of the sample at 0.1 ns slew and 0.01 pF load");
    let folder = scratch("writer_timing");
    let written = writer::write(&header(), "tt", &[(dfrtp_cell(), dfrtp_results())], &lef()).unwrap();
    let library = folder.join("uxar_tt.lib");
    std::fs::write(&library, &written.text).unwrap();
    let netlist = folder.join("top.v");
    std::fs::write(
        &netlist,
        "module top (clk, d, rb, q);\n  input clk, d, rb;\n  output q;\n  \
         sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(d), .RESET_B(rb), .Q(q));\nendmodule\n",
    )
    .unwrap();
    let script = folder.join("time.tcl");
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nread_verilog {}\nlink_design top\n\
             create_clock -name clk -period 10 [get_ports clk]\nset_propagated_clock [all_clocks]\n\
             set_input_transition 0.1 [all_inputs]\nset_load 0.01 [get_ports q]\n\
             report_checks -unconstrained -to [get_ports q] -digits 4\n",
            library.display(),
            netlist.display()
        ),
    )
    .unwrap();
    let output = run("sta", &["-no_init", "-exit", script.to_str().unwrap()]);
    let report = String::from_utf8_lossy(&output.stdout).to_string();
    println!("{}", report);
    assert!(complaints(&output).is_empty(), "{}", report);

    // The made-up cell_fall is 0.4 ns + slew / 2 + 4 kohm * load, so the slower edge arrives at 0.49 ns.
    let arrival = report
        .lines()
        .find(|line| line.contains("data arrival time"))
        .and_then(|line| line.split_whitespace().next())
        .and_then(|value| value.parse::<f64>().ok())
        .expect("no arrival time in the report");
    assert!((arrival - 0.49).abs() < 1e-4, "arrival {}", arrival);
}

#[test]
fn complaint_filter_catches_a_warning() {
    println!("writer: an unknown timing type draws a complaint from OpenSTA");
    let folder = scratch("writer_complaint");
    let written = writer::write(&header(), "tt", &[(dfrtp_cell(), dfrtp_results())], &lef()).unwrap();
    let path = folder.join("uxar_tt.lib");
    let broken = written.text.replacen("timing_type : \"clear\"", "timing_type : \"no_such_type\"", 1);
    assert_ne!(broken, written.text);
    std::fs::write(&path, broken).unwrap();
    let script = folder.join("read.tcl");
    std::fs::write(&script, format!("read_liberty {}\n", path.display())).unwrap();
    let output = run("sta", &["-no_init", "-exit", script.to_str().unwrap()]);
    let found = complaints(&output);
    println!("  {:?}", found);
    assert!(!found.is_empty());
}

#[test]
fn left_out_arc_and_cell_are_not_written() {
    println!("writer: a left-out arc is dropped and noted");
    let mut results = dfrtp_results();
    results.left_out.push(LeftOut { item: "arc RESET_B->Q clear".into(), reason: "made-up reason".into() });
    let written = writer::write(&header(), "tt", &[(dfrtp_cell(), results.clone())], &lef()).unwrap();
    println!("  {:?}", written.notes);
    assert_eq!(written.arcs, vec!["sky130_fd_sc_hd__dfrtp_1 CLK->Q rising_edge"]);
    assert!(!written.text.contains("\"clear\""));
    assert!(written.notes[0].contains("made-up reason"));

    println!("writer: a left-out cell leaves nothing to write, which fails");
    results.left_out.push(LeftOut { item: "cell".into(), reason: "made-up reason".into() });
    let error = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap_err();
    println!("  {}", error);

    println!("writer: a left-out power item drops every power group of its arc, even one that names a when, and keeps its timing");
    let mut results = dfrtp_results();
    results.left_out.push(LeftOut { item: "power CLK->Q rising_edge when D".into(), reason: "made-up reason".into() });
    let written = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap();
    assert_eq!(written.arcs.len(), 2);
    assert_eq!(written.power, vec!["sky130_fd_sc_hd__dfrtp_1 RESET_B->Q clear"]);
    assert!(written.notes[0].contains("power of arc CLK->Q rising_edge: made-up reason"), "{:?}", written.notes);

    println!("writer: an item that is neither a cell nor an arc fails");
    let mut results = dfrtp_results();
    results.left_out.push(LeftOut { item: "pin D".into(), reason: "made-up reason".into() });
    assert!(writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).is_err());
}

#[test]
fn cell_without_macro_fails() {
    println!("writer: a cell missing from the LEF fails");
    let mut cell = dfrtp_cell();
    cell.name = "sky130_fd_sc_hd__nokit_1".into();
    let mut results = dfrtp_results();
    results.cell = cell.name.clone();
    let error = writer::write(&header(), "tt", &[(cell, results)], &lef()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("MACRO"));
}

#[test]
fn garbled_results_fail() {
    println!("writer: a missing capacitance, a falling, flat or negative index, a NaN, a short table and a wrong corner each fail");
    let mut results = dfrtp_results();
    results.capacitances.retain(|capacitance| capacitance.pin != "D");
    assert!(writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).is_err());

    let mut results = dfrtp_results();
    results.arcs[0].cell_rise.as_mut().unwrap().index_2.swap(0, 1);
    let error = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap_err();
    println!("  {}", error);

    let mut results = dfrtp_results();
    let loads = &mut results.arcs[0].cell_rise.as_mut().unwrap().index_2;
    loads[1] = loads[0];
    let error = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap_err();
    println!("  {}", error);

    let mut results = dfrtp_results();
    results.arcs[0].rise_transition.as_mut().unwrap().index_1[0] = -1e-12;
    assert!(writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).is_err());

    let mut results = dfrtp_results();
    results.arcs[1].fall_transition.as_mut().unwrap().values[1][3] = f64::NAN;
    assert!(writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).is_err());

    let mut results = dfrtp_results();
    results.arcs[0].cell_fall.as_mut().unwrap().values.pop();
    assert!(writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).is_err());

    let mut results = dfrtp_results();
    results.corner = "nokit".into();
    assert!(writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).is_err());
}

#[test]
fn garbled_or_foreign_functions_fail() {
    println!("writer: a garbled clear, an unknown name in a function or a when, and an ff without next_state fail");
    let mut cell = dfrtp_cell();
    cell.group.clear = Some("!RESET_B &".into());
    let error = writer::write(&header(), "tt", &[(cell, dfrtp_results())], &lef()).unwrap_err();
    println!("  {}", error);

    let mut cell = dfrtp_cell();
    cell.pins[3].function = Some("IQ & SE".into());
    let error = writer::write(&header(), "tt", &[(cell, dfrtp_results())], &lef()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("SE"));

    let mut results = dfrtp_results();
    results.arcs[0].when = Some("RESET_B & !SET_B".into());
    let error = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap_err();
    println!("  {}", error);

    let mut cell = dfrtp_cell();
    cell.group.next_state = None;
    let error = writer::write(&header(), "tt", &[(cell, dfrtp_results())], &lef()).unwrap_err();
    println!("  {}", error);

    println!("writer: a when over the cell's own pins is written");
    let mut results = dfrtp_results();
    results.arcs[0].when = Some("RESET_B".into());
    let written = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap();
    assert!(written.text.contains("when : \"RESET_B\";"));
}

#[test]
fn largest_load_is_found_in_either_order() {
    println!("writer: max_capacitance is the largest load whichever arc holds it");
    for reversed in [false, true] {
        let mut results = dfrtp_results();
        if reversed {
            results.arcs.reverse();
        }
        let written = writer::write(&header(), "tt", &[(dfrtp_cell(), results)], &lef()).unwrap();
        assert!(written.text.contains("max_capacitance : 0.2;"), "reversed {}", reversed);
    }
}

#[test]
fn clock_gate_reads_and_maps() {
    println!("writer: a hand-made sdlclkp_4 with made-up tables");
    let folder = scratch("writer_clock_gate");
    let written = writer::write(&header(), "tt", &[(sdlclkp_cell(), sdlclkp_results())], &lef()).unwrap();
    let path = folder.join("uxar_tt.lib");
    std::fs::write(&path, &written.text).unwrap();

    println!("writer: the gate kind, its latch and the four pin attributes");
    let library = parser::read(&path).unwrap();
    let cell = library.cell("sky130_fd_sc_hd__sdlclkp_4").unwrap();
    assert_eq!(cell.text("clock_gating_integrated_cell"), Some("latch_posedge_precontrol"));
    let latch = cell.groups_of("latch").next().expect("a latch group");
    assert_eq!(latch.text("enable"), Some("!CLK"));
    assert_eq!(latch.text("data_in"), Some("GATE | SCE"));
    for (pin, attribute) in [
        ("CLK", "clock_gate_clock_pin"),
        ("GATE", "clock_gate_enable_pin"),
        ("SCE", "clock_gate_test_pin"),
        ("GCLK", "clock_gate_out_pin"),
    ] {
        assert_eq!(cell.pin(pin).unwrap().text(attribute), Some("true"), "{} {}", pin, attribute);
    }
    assert_eq!(cell.pin("GCLK").unwrap().text("function"), Some("CLK&IQ"));

    println!("writer: OpenSTA and Yosys read it with no warning");
    let report = read_in_opensta(&path, &folder);
    assert!(report.contains("uxar cells: 1"), "{}", report);
    for blackbox in [true, false] {
        let listing = read_in_yosys(&path, blackbox);
        assert!(listing.contains("Imported 1 cell types"), "{}", listing);
    }

    println!("writer: Yosys clockgate picks the cell for a register with an enable");
    let design = folder.join("bank.v");
    std::fs::write(
        &design,
        "module bank (input clk, input load, input [3:0] d, output reg [3:0] q);\n  \
         always @(posedge clk) if (load) q <= d;\nendmodule\n",
    )
    .unwrap();
    let command = format!(
        "read_verilog {}; proc; opt_dff; clockgate -liberty {}; select -assert-count 1 t:sky130_fd_sc_hd__sdlclkp_4; select -assert-none t:$dffe",
        design.display(),
        path.display()
    );
    let output = run("yosys", &["-p", &command]);
    let log = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{}", log);
    assert!(log.contains("Selected rising edge ICG \\sky130_fd_sc_hd__sdlclkp_4"), "{}", log);
}

#[test]
fn clock_gate_without_its_kind_or_latch_fails() {
    println!("writer: a clock gate with no gating kind, and one with no data_in, fail");
    let mut cell = sdlclkp_cell();
    cell.group.clock_gating = None;
    let error = writer::write(&header(), "tt", &[(cell, sdlclkp_results())], &lef()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("clock gating kind"));

    let mut cell = sdlclkp_cell();
    cell.group.data_in = None;
    let error = writer::write(&header(), "tt", &[(cell, sdlclkp_results())], &lef()).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("data_in"));
}

#[test]
fn hidden_power_and_leakage_read_cleanly_in_opensta() {
    println!("writer: a made-up D rise of dfrtp_1, quiet in three states of 10, 10.5 and 20 fJ, with six leakage states");
    let folder = scratch("writer_hidden");
    let (cell, results) = common::dfrtp_with_hidden();
    let written = writer::write(&header(), "tt", &[(cell, results)], &lef()).unwrap();
    let path = folder.join("uxar_tt.lib");
    std::fs::write(&path, &written.text).unwrap();
    assert_eq!(written.hidden.len(), 2, "{:?}", written.hidden);
    assert_eq!(written.leakage.len(), 6);

    println!("writer: two D groups, 10 fJ less 5 pW over 1 ns written for both CLK-low states and the 20 fJ one on its own");
    let library = parser::read(&path).unwrap();
    let cell = library.cell("sky130_fd_sc_hd__dfrtp_1").unwrap();
    let groups: Vec<&parser::Group> = cell.pin("D").unwrap().groups_of("internal_power").collect();
    assert_eq!(groups.len(), 2);
    assert_eq!(groups.iter().map(|group| group.text("when").unwrap()).collect::<Vec<_>>(), ["!CLK", "CLK"]);
    let first = groups[0].groups_of("rise_power").next().unwrap();
    assert_eq!(first.args, vec!["uxar_hidden_3"]);
    let table = first.table(&library).unwrap();
    assert!(table.index_2.is_empty() && (table.index_1[2] - 1.0).abs() < 1e-12);
    let expected = (10e-15 - 5e-12 * 1e-9) / 1e-12;
    assert!(table.values[0].iter().all(|value| (value - expected).abs() < 1e-12), "{:?}", table.values);
    assert!(groups.iter().all(|group| group.groups_of("fall_power").next().is_none() && group.text("related_pin").is_none()));

    println!("writer: six leakage groups in nW with their full when, and cell_leakage_power the largest");
    let leakage: Vec<(&str, f64)> = cell.groups_of("leakage_power").map(|group| (group.text("when").unwrap(), group.number("value").unwrap().unwrap())).collect();
    assert_eq!(leakage[0], ("!CLK&!D&RESET_B&!Q", 0.005));
    assert_eq!(leakage.len(), 6);
    assert!((cell.number("cell_leakage_power").unwrap().unwrap() - 0.009).abs() < 1e-12);

    println!("writer: OpenSTA reads it with no warning");
    let report = read_in_opensta(&path, &folder);
    assert!(report.contains("uxar cells: 1"), "{}", report);
}

#[test]
fn a_hidden_edge_without_energy_or_leakage_of_a_state_is_refused_or_left_out() {
    println!("writer: results that lack a listed pin edge are refused; a missing leakage state leaves out every leakage group");
    let (cell, mut results) = common::dfrtp_with_hidden();
    let mut bare = results.clone();
    bare.hidden.clear();
    let error = writer::write(&header(), "tt", &[(cell.clone(), bare)], &lef()).unwrap_err();
    assert!(error.contains("hold no hidden power"), "{}", error);
    results.leakage.pop();
    let written = writer::write(&header(), "tt", &[(cell.clone(), results.clone())], &lef()).unwrap();
    assert!(written.leakage.is_empty() && !written.text.contains("cell_leakage_power"));
    assert!(written.notes.iter().any(|note| note.contains("leakage")), "{:?}", written.notes);

    println!("writer: a left-out pin edge is noted and not written");
    results.left_out.push(LeftOut { item: "hidden D rise".into(), reason: "a point failed to simulate".into() });
    let written = writer::write(&header(), "tt", &[(cell.clone(), results.clone())], &lef()).unwrap();
    assert!(written.hidden.is_empty() && written.notes.iter().any(|note| note.contains("D rise hidden power")), "{:?}", written.notes);
    results.left_out.push(LeftOut { item: "hidden D sideways".into(), reason: "garbled".into() });
    assert!(writer::write(&header(), "tt", &[(cell, results)], &lef()).is_err());
}
