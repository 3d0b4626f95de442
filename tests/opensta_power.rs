// OpenSTA's internal power against the written tables

use std::path::{Path, PathBuf};
use std::process::Command;
use uxar::liberty::parser;

/// Share that OpenSTA's figure may stray from the hand figure.
const WITHIN: f64 = 0.05;

const LIBRARY: &str = "build/lib/tt/uxar_tt.lib";

/// Mean of a group's rise_power and fall_power at their first grid point, in pJ.
fn mean_energy(cell: &str, pin: &str, related_pin: &str, when: Option<&str>) -> f64 {
    let library = parser::read(Path::new(LIBRARY)).unwrap();
    let group = library
        .cell(cell)
        .unwrap()
        .pin(pin)
        .unwrap()
        .groups_of("internal_power")
        .find(|group| group.text("related_pin") == Some(related_pin) && group.text("when") == when)
        .unwrap_or_else(|| panic!("{} {} has no internal_power group from {} when {:?}", cell, pin, related_pin, when));
    let first = |kind: &str| group.groups_of(kind).next().unwrap().table(&library).unwrap().values[0][0];
    0.5 * (first("rise_power") + first("fall_power"))
}

/// The library's text without the internal_power groups of input pins,
/// which carry no related_pin, so that OpenSTA's internal power is that of
/// the output pins alone.
fn output_power_only(text: &str) -> String {
    let mut kept = Vec::new();
    let mut block: Option<Vec<&str>> = None;
    for line in text.lines() {
        if let Some(lines) = block.as_mut() {
            lines.push(line);
            if line == "      }" {
                let lines = block.take().unwrap();
                if lines.iter().any(|line| line.trim_start().starts_with("related_pin")) {
                    kept.extend(lines);
                }
            }
        } else if line == "      internal_power () {" {
            block = Some(vec![line]);
        } else {
            kept.push(line);
        }
    }
    kept.join("\n") + "\n"
}

/// Internal power of one instance in watts, from OpenSTA's report_power on
/// the library's output-pin groups.
fn opensta_internal(name: &str, netlist: &str, activity: &str, instance: &str) -> f64 {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("top.v"), netlist).unwrap();
    let library = folder.join("outputs.lib");
    let text = std::fs::read_to_string(LIBRARY).unwrap();
    let stripped = output_power_only(&text);
    assert!(text.contains("_power (\"uxar_hidden_") && !stripped.contains("_power (\"uxar_hidden_"), "the input-pin groups must go");
    assert_eq!(stripped.matches("related_pin : \"CLK\";").count(), text.matches("related_pin : \"CLK\";").count());
    std::fs::write(&library, stripped).unwrap();
    let script = format!(
        "read_liberty {}\nread_verilog {}\nlink_design top\n\
         create_clock -name clk -period 10 [get_ports clk]\n\
         set_input_transition 0.01 [all_inputs]\nset_clock_transition 0.01 [get_clocks clk]\n\
         set_load 0.0005 [all_outputs]\n{}\nreport_power -instances [get_cells {}] -digits 6\n",
        library.display(),
        folder.join("top.v").display(),
        activity,
        instance
    );
    std::fs::write(folder.join("power.tcl"), script).unwrap();
    let output = Command::new("sta").args(["-no_init", "-exit"]).arg(folder.join("power.tcl")).output().expect("cannot run sta");
    let report = String::from_utf8_lossy(&output.stdout).to_string();
    println!("{}", report);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    report
        .lines()
        .find(|line| line.split_whitespace().last() == Some(instance))
        .and_then(|line| line.split_whitespace().next())
        .and_then(|value| value.parse().ok())
        .unwrap_or_else(|| panic!("no power row for {}", instance))
}

fn judge(found: f64, hand: f64) {
    let ratio = found / hand;
    println!("power: OpenSTA {:.4} uW against {:.4} uW from the tables, {:.4} of it", found * 1e6, hand * 1e6, ratio);
    assert!((ratio - 1.0).abs() <= WITHIN, "OpenSTA reads {:.4} of the hand figure", ratio);
}

#[test]
#[ignore = "needs the library that the flow writes to build/lib"]
fn opensta_reads_dfrtp_1_clock_to_q_power_as_its_tables() {
    println!("power: one dfrtp_1, D toggling once in ten clock periods, 10 ps edges and 0.5 fF");
    let netlist = "module top (clk, d, rstb, q);\n  input clk, d, rstb;\n  output q;\n  \
                   sky130_fd_sc_hd__dfrtp_1 f1 (.CLK(clk), .D(d), .RESET_B(rstb), .Q(q));\nendmodule\n";
    let activity = "set_power_activity -input_ports [get_ports d] -activity 0.1 -duty 0.5\n\
                    set_power_activity -input_ports [get_ports rstb] -activity 0 -duty 1";
    let found = opensta_internal("opensta_flop", netlist, activity, "f1");

    // Q toggles 0.1 times in a 10 ns period, each toggle the mean of the CLK group's edges
    let hand = 0.1 / 10e-9 * mean_energy("sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", None) * 1e-12;
    judge(found, hand);
}

#[test]
#[ignore = "fails: OpenSTA weights the GCLK groups equally; listed as miss:opensta_gclk_when"]
fn opensta_weights_a_gate_held_enabled_by_its_gate_group() {
    println!("power: one dlclkp_1 with GATE held high, 10 ns clock, 10 ps edges and 0.5 fF");
    let netlist = "module top (clk, gate, gclk);\n  input clk, gate;\n  output gclk;\n  \
                   sky130_fd_sc_hd__dlclkp_1 g1 (.CLK(clk), .GATE(gate), .GCLK(gclk));\nendmodule\n";
    let activity = "set_power_activity -input_ports [get_ports gate] -activity 0 -duty 1";
    let found = opensta_internal("opensta_gate", netlist, activity, "g1");

    // GCLK toggles twice a period, and with GATE high every fall is one of the GATE group's
    let hand = 2.0 / 10e-9 * mean_energy("sky130_fd_sc_hd__dlclkp_1", "GCLK", "CLK", Some("GATE")) * 1e-12;
    judge(found, hand);
}
