// Energy breakdown by sub-circuit

use crate::cell::Cell;
use crate::characterise::power::internal_energy;
use crate::characterise::results::{CaseEnergy, CellResults, Window};
use crate::paths::{cell_path, results_path};
use crate::harness::{Source, SourceKind};
use crate::{Failure, Outcome};

/// One line of a breakdown: a source's energy and its share of the rail.
#[derive(Clone, Debug, PartialEq)]
pub struct Share {
    pub label: String,
    pub energy: f64,
    pub share: f64,
}

/// Energy of one window split by source.
#[derive(Clone, Debug, PartialEq)]
pub struct Breakdown {
    /// each component, then the wiring, in shares of the power rail
    pub components: Vec<Share>,
    pub wiring: f64,
    pub rail: f64,
    pub nwell: f64,
    pub supply: f64,
    pub leakage: f64,
    pub load: f64,
    pub internal: f64,
}

impl Breakdown {
    pub fn of(window: &Window, sources: &[Source], vdd: f64, leakage_power: f64) -> Result<Breakdown, String> {
        let rail = window.energy_of(SourceKind::Power, sources, vdd)?;
        if rail == 0.0 || !rail.is_finite() {
            return Err(format!("the power rail delivered {:e} J, so no share can be taken of it", rail));
        }
        let components: Vec<Share> = (0..sources.len())
            .filter(|&index| sources[index].kind == SourceKind::Component)
            .map(|index| {
                let energy = vdd * window.delivered(index, sources);
                Share { label: sources[index].label.clone(), energy, share: energy / rail }
            })
            .collect();
        let wiring = rail - components.iter().map(|component| component.energy).sum::<f64>();
        Ok(Breakdown {
            components,
            wiring,
            rail,
            nwell: if sources.iter().any(|source| source.kind == SourceKind::Nwell) { window.energy_of(SourceKind::Nwell, sources, vdd)? } else { 0.0 },
            supply: window.supply_energy(sources, vdd),
            leakage: leakage_power * (window.end - window.start),
            load: window.load_energy(sources, vdd),
            internal: internal_energy(window, sources, vdd, leakage_power),
        })
    }

    /// The breakdown as a table in femtojoules.
    pub fn table(&self) -> String {
        let fj = |joules: f64| joules * 1e15;
        let mut lines = vec![format!("  {:<32} {:>10} {:>9}", "source", "fJ", "of rail")];
        for component in &self.components {
            lines.push(format!("  {:<32} {:>10.3} {:>8.1}%", component.label, fj(component.energy), 100.0 * component.share));
        }
        lines.push(format!("  {:<32} {:>10.3} {:>8.1}%", "wiring", fj(self.wiring), 100.0 * self.wiring / self.rail));
        let sum = self.components.iter().map(|component| component.energy).sum::<f64>() + self.wiring;
        lines.push(format!("  {:<32} {:>10.3} {:>8.1}%", "components and wiring", fj(sum), 100.0 * sum / self.rail));
        lines.push(format!("  {:<32} {:>10.3} {:>8.1}%", "power rail", fj(self.rail), 100.0));
        lines.push(format!("  {:<32} {:>10.3} {:>8.1}%", "n-well", fj(self.nwell), 100.0 * self.nwell / self.rail));
        lines.push(format!("  {:<32} {:>10.3}", "supply (rail and n-well)", fj(self.supply)));
        lines.push(format!("  {:<32} {:>10.6}", "leakage over the window", fj(self.leakage)));
        lines.push(format!("  {:<32} {:>10.3}", "load share, half VDD times charge", fj(self.load)));
        lines.push(format!("  {:<32} {:>10.3}", "internal energy", fj(self.internal)));
        lines.join("\n")
    }
}

/// Leakage power of the state that a case's edge settles into.
pub fn leakage_power(results: &CellResults, case: &CaseEnergy) -> Result<f64, String> {
    results
        .leakage
        .iter()
        .find(|state| state.state == case.after)
        .map(|state| state.power)
        .ok_or_else(|| format!("{}: state {} after the edge has no leakage", results.cell, case.after))
}

/// Print the breakdown of every arc of a cell at the middle of its grid, then
/// the leakage of each of its states.
pub fn command(corner_name: &str, name: &str) -> Outcome {
    let corner = crate::kit::corner(corner_name)?;
    let name = crate::kit::full_name(name);
    let cell = Cell::load(&cell_path(&name))?;
    let results = CellResults::load(&results_path(corner.name, &name))?;
    if results.sources.is_empty() {
        return Err(Failure::new(format!("{}: the figures hold no sources; characterise the cell again", name)));
    }
    let mut printed = 0;
    for arc in &results.arcs {
        let Some(table) = arc.cell_rise.as_ref().or(arc.cell_fall.as_ref()) else { continue };
        let (slew, load) = (table.index_1.len() / 2, table.index_2.len() / 2);
        for case in &arc.energy {
            let window = case
                .windows
                .get(slew)
                .and_then(|row| row.get(load))
                .ok_or_else(|| format!("{} {}->{} case {}: no window at the middle of the grid", name, arc.related_pin, arc.pin, case.case))?;
            let breakdown = Breakdown::of(window, &results.sources, corner.vdd, leakage_power(&results, case)?)?;
            let state: Vec<String> = case.inputs.iter().map(|(pin, level)| format!("{}={}", pin, level)).collect();
            println!(
                "energy: {} {} -> {} {} case {} ({}) at {:.4} ns and {:.5} pF, window {:.3} to {:.3} ns",
                name,
                arc.related_pin,
                arc.pin,
                case.output_edge.name(),
                case.case,
                state.join(" "),
                table.index_1[slew] * 1e9,
                table.index_2[load] * 1e12,
                window.start * 1e9,
                window.end * 1e9
            );
            println!("{}", breakdown.table());
            printed += 1;
        }
    }
    if printed == 0 {
        return Err(Failure::new(format!("{}: no arc holds energy", name)));
    }

    // Leakage of every state
    println!("energy: {} leakage of {} states ({} steady states found)", name, results.leakage.len(), cell.states.len());
    println!("  {:<44} {:>10} {:>10} {:>10}", "state", "pW", "VPWR pA", "VPB pA");
    for state in &results.leakage {
        let current = |rail: &str| state.currents.get(rail).copied().unwrap_or(0.0) * 1e12;
        println!("  {:<44} {:>10.3} {:>10.3} {:>10.3}", state.levels, state.power * 1e12, current(&cell.rails.power), cell.rails.nwell.as_deref().map(current).unwrap_or(0.0));
    }
    if results.leakage.len() != cell.states.len() {
        return Err(Failure::new(format!("{}: {} of {} states have no leakage", name, cell.states.len() - results.leakage.len(), cell.states.len())));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn source(vector: &str, kind: SourceKind, label: &str) -> Source {
        Source { vector: vector.into(), kind, label: label.into() }
    }

    fn sources() -> Vec<Source> {
        vec![
            source("i(vrail_vpwr)", SourceKind::Power, "VPWR"),
            source("i(vrail_vgnd)", SourceKind::Ground, "VGND"),
            source("i(vrail_vpb)", SourceKind::Nwell, "VPB"),
            source("i(vcomp_a)", SourceKind::Component, "clock buffer a"),
            source("i(vcomp_q)", SourceKind::Component, "output driver Q"),
            source("i(vload_q)", SourceKind::Load, "Q"),
        ]
    }

    /// 20 fC from the rail, 12 through the clock buffer and 7 through the
    /// driver, 1 from the n-well and `load` into the load, over 2 ns.
    fn window(load: f64) -> Window {
        Window { start: 1e-9, end: 3e-9, charges: vec![-20e-15, 21e-15, -1e-15, -12e-15, -7e-15, load] }
    }

    #[test]
    fn internal_energy_takes_the_load_share_off_either_edge() {
        println!("energy: 21 fC supply at 1.8 V less 1 uW for 2 ns less half of 9 fC either way");
        for load in [9e-15, -9e-15] {
            let window = window(load);
            let supply = window.supply_energy(&sources(), 1.8);
            assert!((supply - 37.8e-15).abs() < 1e-21, "{}", supply);
            assert!((window.load_energy(&sources(), 1.8) - 8.1e-15).abs() < 1e-21);
            let internal = internal_energy(&window, &sources(), 1.8, 1e-6);
            assert!((internal - (37.8e-15 - 2e-15 - 8.1e-15)).abs() < 1e-21, "{}", internal);
        }
    }

    #[test]
    fn the_breakdown_shares_the_rail_and_keeps_the_wiring() {
        println!("energy: components 12 and 7 of 20 fC leave 1 fC of wiring, shares 60%, 35% and 5%");
        let breakdown = Breakdown::of(&window(9e-15), &sources(), 1.8, 0.0).unwrap();
        assert_eq!(breakdown.components.len(), 2);
        assert!((breakdown.components[0].share - 0.60).abs() < 1e-12);
        assert!((breakdown.components[1].share - 0.35).abs() < 1e-12);
        assert!((breakdown.wiring - 1.8e-15).abs() < 1e-21);
        assert!((breakdown.nwell - 1.8e-15).abs() < 1e-21);
        println!("{}", breakdown.table());
    }

    #[test]
    fn a_garbled_window_or_a_silent_rail_fails() {
        println!("energy: a window with too few charges, and a rail that delivered nothing, fail");
        let mut short = window(9e-15);
        short.charges.pop();
        assert!(Breakdown::of(&short, &sources(), 1.8, 0.0).unwrap_err().contains("5 charges for 6 sources"));
        let mut silent = window(9e-15);
        silent.charges[0] = 0.0;
        assert!(Breakdown::of(&silent, &sources(), 1.8, 0.0).is_err());
    }
}
