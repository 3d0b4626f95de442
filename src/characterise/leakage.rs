// Leakage of every steady state

use crate::cell::{extracted_net, Cell};
use crate::pool::job::{Analysis, Job, JobResult, Kind};
use crate::harness::{absolute, subcircuit_ports};
use crate::kit::{Corner, Models};
use crate::measure::{Measure, Thresholds};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const TEMPLATE: &str = include_str!("../../decks/leakage.sp");

/// How far a solved loop net may sit from its rail, as a share of the supply.
pub const HELD_WITHIN: f64 = 0.1;

/// Leakage of one steady state, from its operating point.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq)]
pub struct StateLeakage {
    /// index in the cell's steady states
    pub state: usize,
    /// pin levels, e.g. "CLK=1 D=0 RESET_B=1 Q=0"
    pub levels: String,
    /// current drawn from each source held at the supply, amperes: the power
    /// rail, the n-well and every input held high
    pub currents: BTreeMap<String, f64>,
    /// solved voltage of each storage loop net, kit names
    pub loop_volts: BTreeMap<String, f64>,
    /// supply times the sum of the currents, watts
    pub power: f64,
}

impl StateLeakage {
    /// Current drawn from the power rail and the n-well, which a settled window returns to.
    pub fn supply_current(&self, cell: &Cell) -> f64 {
        let mut rails = vec![cell.rails.power.as_str()];
        rails.extend(cell.rails.nwell.as_deref());
        rails.iter().filter_map(|rail| self.currents.get(*rail)).sum()
    }
}

/// One instance of the leakage deck: a cell held in one state.
#[derive(Clone, Debug)]
struct Instance {
    cell: usize,
    state: usize,
    /// vectors read for the sources at the supply, by port
    sources: Vec<(String, String)>,
    /// vectors read for the loop nets, by kit name, with their intended level
    loop_nets: Vec<(String, String, u8)>,
}

/// The leakage deck of several cells and the one operating-point job that reads it.
pub struct Leakage {
    pub deck: PathBuf,
    pub job: Job,
    instances: Vec<Instance>,
}

impl Leakage {
    /// Write a deck that holds every steady state of every cell as its own
    /// instance with its own sources, the loop nets set by nodesets.
    pub fn new(cells: &[&Cell], netlists: &[PathBuf], corner: &Corner, deck: &Path, thresholds: Thresholds, models: Models) -> Result<Leakage, String> {
        let vdd = corner.vdd;
        let mut text = Vec::new();
        let mut instances = Vec::new();
        let mut measures = Vec::new();
        for (cell_index, (cell, netlist)) in cells.iter().zip(netlists).enumerate() {
            if cell.states.is_empty() {
                return Err(format!("{} lists no steady states; run uxar discover again", cell.name));
            }
            let ports = subcircuit_ports(netlist, &cell.name)?;
            for (state_index, state) in cell.states.iter().enumerate() {
                let tag = format!("s{}", instances.len());
                let mut instance = Instance { cell: cell_index, state: state_index, sources: Vec::new(), loop_nets: Vec::new() };
                text.push(format!("* {} state {}: {}", cell.name, state_index, state.describe()));

                // Hold every rail, body pin and input at its level
                let mut nodes = Vec::new();
                for port in &ports {
                    let node = format!("{}_{}", tag, port);
                    let level = if *port == cell.rails.power || Some(port) == cell.rails.nwell.as_ref() {
                        Some(vdd)
                    } else if *port == cell.rails.ground || Some(port) == cell.rails.pwell.as_ref() {
                        Some(0.0)
                    } else if let Some(level) = state.inputs.get(port) {
                        Some(*level as f64 * vdd)
                    } else if cell.pin(port).is_some() {
                        None
                    } else {
                        return Err(format!("{}: port {} of {} is neither a rail nor a pin", netlist.display(), port, cell.name));
                    };
                    if let Some(level) = level {
                        let source = format!("v{}_{}", tag, port).to_lowercase();
                        text.push(format!("{} {} 0 {}", source, node, level));
                        if level > 0.0 {
                            instance.sources.push((port.clone(), format!("i({})", source)));
                        }
                    }
                    nodes.push(node);
                }
                text.push(format!("x{} {} {}", tag, nodes.join(" "), cell.name));

                // Start each loop net on its side
                let mut nodesets = Vec::new();
                for (net, level) in &state.loop_nets {
                    let vector = format!("v(x{}.{})", tag, extracted_net(net)).to_lowercase();
                    nodesets.push(format!("{}={}", vector, *level as f64 * vdd));
                    instance.loop_nets.push((net.clone(), vector, *level));
                }
                if !nodesets.is_empty() {
                    text.push(format!(".nodeset {}", nodesets.join(" ")));
                }
                text.push(String::new());

                for (_, vector) in &instance.sources {
                    measures.push(Measure::Value { vector: vector.clone() });
                }
                for (_, vector, _) in &instance.loop_nets {
                    measures.push(Measure::Value { vector: vector.clone() });
                }
                instances.push(instance);
            }
        }

        let model_line = crate::kit::model_line(corner, models)?;
        if models == Models::Set {
            for (cell, netlist) in cells.iter().zip(netlists) {
                crate::spice::models::check_netlist(corner.name, netlist, &cell.name)?;
            }
        }
        let includes: Vec<String> = netlists.iter().map(|netlist| format!(".include \"{}\"", absolute(netlist).display())).collect();
        let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
        let deck_text = TEMPLATE
            .replace("{cells}", &names.join(" "))
            .replace("{corner}", corner.name)
            .replace("{models}", &model_line)
            .replace("{includes}", &includes.join("\n"))
            .replace("{temp}", &format!("{}", corner.temp))
            .replace("{instances}", &text.join("\n"));
        if let Some(parent) = deck.parent() {
            std::fs::create_dir_all(parent).map_err(|error| format!("cannot make {}: {}", parent.display(), error))?;
        }
        std::fs::write(deck, deck_text).map_err(|error| format!("cannot write {}: {}", deck.display(), error))?;

        let job = Job {
            id: 0,
            analysis: Analysis::OperatingPoint,
            kind: Kind::OperatingPoint,
            units: instances.len(),
            deck: deck.to_path_buf(),
            commands: Vec::new(),
            step: 0.0,
            stop: 0.0,
            max_points: 1,
            thresholds,
            measures,
        };
        Ok(Leakage { deck: deck.to_path_buf(), job, instances })
    }

    /// Leakage of every state of each cell, or the message that names why a
    /// state failed. A job that failed fails every state.
    pub fn read(&self, cells: &[&Cell], result: &JobResult, vdd: f64) -> Vec<Vec<Result<StateLeakage, String>>> {
        let mut all: Vec<Vec<Result<StateLeakage, String>>> = cells.iter().map(|_| Vec::new()).collect();
        let expected: usize = self.instances.iter().map(|instance| instance.sources.len() + instance.loop_nets.len()).sum();
        let mut values = result.values.iter().copied();
        for instance in &self.instances {
            let cell = cells[instance.cell];
            let state = &cell.states[instance.state];
            let name = format!("{} state {} ({})", cell.name, instance.state, state.describe());
            if !result.ok() || result.values.len() != expected {
                let reason = result.message.clone().unwrap_or_else(|| format!("{} values against {} expected", result.values.len(), expected));
                all[instance.cell].push(Err(format!("{}: the operating point failed: {}", name, reason)));
                continue;
            }
            let currents: BTreeMap<String, f64> = instance.sources.iter().map(|(port, _)| (port.clone(), -values.next().unwrap())).collect();
            let loop_volts: BTreeMap<String, f64> = instance.loop_nets.iter().map(|(net, _, _)| (net.clone(), values.next().unwrap())).collect();
            all[instance.cell].push(judge(&name, instance.state, state.describe(), currents, loop_volts, &instance.loop_nets, vdd));
        }
        all
    }
}

/// A state's leakage, once each loop net is found on its intended side.
fn judge(
    name: &str,
    state: usize,
    levels: String,
    currents: BTreeMap<String, f64>,
    loop_volts: BTreeMap<String, f64>,
    intended: &[(String, String, u8)],
    vdd: f64,
) -> Result<StateLeakage, String> {
    for (net, _, level) in intended {
        let volts = loop_volts[net];
        if !held(volts, *level, vdd) {
            return Err(format!(
                "{}: loop net {} solved to {:.3} V, not within {:.0}% of {:.2} V",
                name,
                net,
                volts,
                HELD_WITHIN * 100.0,
                *level as f64 * vdd
            ));
        }
    }
    if let Some((port, current)) = currents.iter().find(|(_, current)| !current.is_finite()) {
        return Err(format!("{}: the current of {} is {}", name, port, current));
    }
    let power = vdd * currents.values().sum::<f64>();
    Ok(StateLeakage { state, levels, currents, loop_volts, power })
}

/// True when a solved loop net sits within HELD_WITHIN of its level's rail.
pub fn held(volts: f64, level: u8, vdd: f64) -> bool {
    (volts - level as f64 * vdd).abs() <= HELD_WITHIN * vdd
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_loop_net_just_inside_and_just_past_its_band() {
        println!("leakage: 0.17 V holds a low net, 0.19 V does not; 1.63 V holds a high net, 1.61 V does not");
        assert!(held(0.17, 0, 1.8));
        assert!(!held(0.19, 0, 1.8));
        assert!(held(1.63, 1, 1.8));
        assert!(!held(1.61, 1, 1.8));
    }

    fn judged(volts: f64, current: f64) -> Result<StateLeakage, String> {
        let intended = vec![("a_543_47#".to_string(), "v(xs0.a_543_47)".to_string(), 1)];
        let currents = BTreeMap::from([("VPWR".to_string(), 0.14e-12), ("VPB".to_string(), current)]);
        let loop_volts = BTreeMap::from([("a_543_47#".to_string(), volts)]);
        judge("dfrtp_1 state 3", 3, "CLK=1 D=0 RESET_B=1 Q=0".into(), currents, loop_volts, &intended, 1.8)
    }

    #[test]
    fn a_state_whose_loop_flipped_fails_by_name() {
        println!("leakage: a master net solved at 0.2 V for a high state fails naming the state and the net");
        let error = judged(0.2, 6.66e-12).unwrap_err();
        assert!(error.contains("state 3") && error.contains("a_543_47#") && error.contains("0.200 V"), "{}", error);

        println!("leakage: the held state sums every source at the supply");
        let leakage = judged(1.79, 6.66e-12).unwrap();
        assert!((leakage.power - 1.8 * 6.80e-12).abs() < 1e-18, "{}", leakage.power);
        assert!(judged(1.79, f64::NAN).unwrap_err().contains("VPB"));
    }

    fn inverter() -> (Cell, PathBuf) {
        let cell: Cell = serde_json::from_str(include_str!("../../tests/cases/inverter_cell.json")).unwrap();
        let netlist = crate::harness::tests::netlist(
            ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n",
        );
        (cell, netlist)
    }

    #[test]
    fn a_failed_or_short_operating_point_fails_every_state() {
        println!("leakage: a failed job, and a job with too few values, leave no state a value");
        let (cell, netlist) = inverter();
        let deck = std::env::temp_dir().join(format!("uxar-leakage-{}.sp", std::process::id()));
        let leakage = Leakage::new(&[&cell], &[netlist], &crate::kit::CORNERS[0], &deck, Thresholds::symmetric(1.8), Models::Section).unwrap();
        let text = std::fs::read_to_string(&deck).unwrap();
        assert!(text.contains("xs0 ") && text.contains("xs1 "), "one instance for each state");
        assert_eq!(leakage.job.analysis, Analysis::OperatingPoint);

        let failed = JobResult { failure: Some(crate::pool::job::Failure::Error), message: Some("no convergence".into()), ..Default::default() };
        let states = leakage.read(&[&cell], &failed, 1.8).remove(0);
        assert_eq!(states.len(), 2);
        assert!(states.iter().all(|state| state.as_ref().unwrap_err().contains("no convergence")));
        let short = JobResult { values: vec![-1e-12], ..Default::default() };
        assert!(leakage.read(&[&cell], &short, 1.8).remove(0).iter().all(|state| state.as_ref().unwrap_err().contains("1 values")));

        println!("leakage: whole values give each state VDD times the current of every source at VDD");
        let whole = JobResult { values: vec![-0.1e-12, -2e-12, -0.5e-12, -1e-12, -1.5e-12], ..Default::default() };
        let states: Vec<StateLeakage> = leakage.read(&[&cell], &whole, 1.8).remove(0).into_iter().map(Result::unwrap).collect();
        assert!((states[0].power - 1.8 * 2.1e-12).abs() < 1e-20, "{:?}", states[0]);
        assert!((states[1].power - 1.8 * 3.0e-12).abs() < 1e-20, "{:?}", states[1]);
        assert!(states[1].currents.contains_key("A"), "an input held high is counted");
    }
}
