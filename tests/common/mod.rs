// Shared test pieces
#![allow(dead_code)]

use std::path::PathBuf;
use std::sync::OnceLock;
use uxar::cell::{Arc, Case, Cell, Direction, Group, Pin, Rails, Role};
use std::collections::BTreeMap;
use uxar::cell::Edge;
use uxar::characterise::leakage::StateLeakage;
use uxar::characterise::results::{ArcTables, CaseEnergy, CellResults, PinCapacitance, Table, Window};
use uxar::harness::{Source, SourceKind};
use uxar::liberty::parser;

pub fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

pub fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn shipped_path() -> PathBuf {
    let corner = uxar::kit::corner("tt").unwrap();
    uxar::kit::shipped_liberty(corner).expect("PDK_ROOT must point at the kit")
}

/// The shipped tt library, parsed once for each test binary.
pub fn shipped() -> &'static parser::Group {
    static LIBRARY: OnceLock<parser::Group> = OnceLock::new();
    LIBRARY.get_or_init(|| {
        let start = std::time::Instant::now();
        let library = parser::read(&shipped_path()).unwrap();
        println!("parsed the shipped library in {:.2} s", start.elapsed().as_secs_f64());
        library
    })
}

fn pin(name: &str, direction: Direction, role: Role, clock: bool, function: Option<&str>) -> Pin {
    Pin { name: name.into(), direction, role, clock, function: function.map(str::to_string) }
}

fn arc(related_pin: &str, timing_type: &str, timing_sense: &str, cases: Vec<Case>) -> Arc {
    Arc {
        related_pin: related_pin.into(),
        pin: "Q".into(),
        timing_type: timing_type.into(),
        timing_sense: timing_sense.into(),
        when: None,
        cases,
        confirmed: Some(true),
        confirm_note: None,
    }
}

/// A side state of a made-up arc, with no loop nets and no walk.
fn side_state(related_edge: Edge, output_edge: Edge, inputs: &[(&str, u8)]) -> Case {
    Case {
        related_edge,
        output_edge,
        inputs: inputs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
        loop_nets: BTreeMap::new(),
        walk: None,
        after: None,
    }
}

/// The rails of every kit cell.
fn kit_rails() -> Rails {
    Rails { power: "VPWR".into(), ground: "VGND".into(), nwell: Some("VPB".into()), pwell: Some("VNB".into()) }
}

/// A cell written out in the test to match the kit's function of dfrtp_1.
pub fn dfrtp_cell() -> Cell {
    Cell {
        name: "sky130_fd_sc_hd__dfrtp_1".into(),
        kit: "sky130_fd_sc_hd".into(),
        ports: ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"].map(String::from).to_vec(),
        rails: kit_rails(),
        pins: vec![
            pin("CLK", Direction::Input, Role::Clock, true, None),
            pin("D", Direction::Input, Role::Data, false, None),
            pin("RESET_B", Direction::Input, Role::Clear, false, None),
            pin("Q", Direction::Output, Role::Output, false, Some("IQ")),
        ],
        stages: Vec::new(),
        loops: Vec::new(),
        group: Group {
            kind: "ff".into(),
            state: "IQ".into(),
            state_n: "IQ_N".into(),
            clocked_on: Some("CLK".into()),
            next_state: Some("D".into()),
            clear: Some("(!RESET_B)".into()),
            ..Group::default()
        },
        arcs: vec![
            arc(
                "CLK",
                "rising_edge",
                "non_unate",
                vec![
                    side_state(Edge::Rise, Edge::Fall, &[("CLK", 0), ("D", 0), ("RESET_B", 1)]),
                    side_state(Edge::Rise, Edge::Rise, &[("CLK", 0), ("D", 1), ("RESET_B", 1)]),
                ],
            ),
            arc("RESET_B", "clear", "positive_unate", vec![side_state(Edge::Fall, Edge::Fall, &[("CLK", 0), ("D", 0), ("RESET_B", 1)])]),
        ],
        findings: Vec::new(),
        states: Vec::new(),
        edges: Vec::new(),
    }
}

/// A made-up table: delay grows by half the slew and 4 kohm times the load over a 0.3 ns base.
/// None of it is measured and none of it is taken from a shipped library.
pub fn made_up_table(slews: &[f64], loads: &[f64], base: f64) -> Table {
    Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: slews
            .iter()
            .map(|slew| loads.iter().map(|load| base + 0.5 * slew + 4e3 * load).collect())
            .collect(),
    }
}

/// Sources of the made-up windows: the power rail, the n-well and the load on `output`.
pub fn made_up_sources(output: &str) -> Vec<Source> {
    vec![
        Source { vector: "i(vrail_vpwr)".into(), kind: SourceKind::Power, label: "VPWR".into() },
        Source { vector: "i(vrail_vpb)".into(), kind: SourceKind::Nwell, label: "VPB".into() },
        Source { vector: format!("i(vload_{})", output.to_lowercase()), kind: SourceKind::Load, label: output.into() },
    ]
}

/// Made-up leakage of 10 pW for each of `states` states.
pub fn made_up_leakage(states: usize) -> Vec<StateLeakage> {
    (0..states)
        .map(|state| StateLeakage { state, levels: format!("state {}", state), currents: BTreeMap::new(), loop_volts: BTreeMap::new(), power: 10e-12 })
        .collect()
}

/// Made-up windows of one side state at 1.8 V: the rail gives `base` fC and
/// a rising output's load charge, and the load takes C·VDD on either edge.
pub fn made_up_energy(case: usize, inputs: &[(&str, u8)], edge: Edge, slews: &[f64], loads: &[f64], base: f64) -> CaseEnergy {
    let windows = slews
        .iter()
        .map(|slew| {
            loads
                .iter()
                .map(|load| {
                    let charge = load * 1.8;
                    let rail = base * 1e-15 + 1e-6 * slew + if edge == Edge::Rise { charge } else { 0.0 };
                    let through_load = if edge == Edge::Rise { charge } else { -charge };
                    Window { start: 1e-9, end: 3e-9, charges: vec![-rail, 0.0, through_load] }
                })
                .collect()
        })
        .collect();
    CaseEnergy {
        case,
        inputs: inputs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
        output_edge: edge,
        after: case,
        windows,
    }
}

/// Made-up results for `dfrtp_cell`, round numbers that no simulation gave.
pub fn dfrtp_results() -> CellResults {
    let slews = [10e-12, 100e-12, 1e-9];
    let loads = [1e-15, 10e-15, 100e-15];
    let clear_slews = [50e-12, 500e-12];
    let clear_loads = [2e-15, 20e-15, 80e-15, 200e-15];
    CellResults {
        cell: "sky130_fd_sc_hd__dfrtp_1".into(),
        corner: "tt".into(),
        capacitances: vec![
            PinCapacitance { pin: "CLK".into(), rise: 1.0e-15, fall: 1.5e-15 },
            PinCapacitance { pin: "D".into(), rise: 2.0e-15, fall: 2.5e-15 },
            PinCapacitance { pin: "RESET_B".into(), rise: 3.0e-15, fall: 3.5e-15 },
        ],
        arcs: vec![
            ArcTables {
                related_pin: "CLK".into(),
                pin: "Q".into(),
                timing_type: "rising_edge".into(),
                timing_sense: "non_unate".into(),
                when: None,
                cell_rise: Some(made_up_table(&slews, &loads, 300e-12)),
                cell_fall: Some(made_up_table(&slews, &loads, 400e-12)),
                rise_transition: Some(made_up_table(&slews, &loads, 20e-12)),
                fall_transition: Some(made_up_table(&slews, &loads, 30e-12)),
                energy: vec![
                    made_up_energy(0, &[("CLK", 0), ("D", 0), ("RESET_B", 1)], Edge::Fall, &slews, &loads, 20.0),
                    made_up_energy(1, &[("CLK", 0), ("D", 1), ("RESET_B", 1)], Edge::Rise, &slews, &loads, 25.0),
                ],
            },
            ArcTables {
                related_pin: "RESET_B".into(),
                pin: "Q".into(),
                timing_type: "clear".into(),
                timing_sense: "positive_unate".into(),
                when: None,
                cell_rise: None,
                cell_fall: Some(made_up_table(&clear_slews, &clear_loads, 200e-12)),
                rise_transition: None,
                fall_transition: Some(made_up_table(&clear_slews, &clear_loads, 25e-12)),
                energy: vec![made_up_energy(0, &[("CLK", 0), ("D", 0), ("RESET_B", 1)], Edge::Fall, &clear_slews, &clear_loads, 15.0)],
            },
        ],
        left_out: Vec::new(),
        sources: made_up_sources("Q"),
        leakage: made_up_leakage(3),
        hidden: Vec::new(),
    }
}

/// A cell written out in the test to match the kit's function of sdlclkp_4.
pub fn sdlclkp_cell() -> Cell {
    let mut clock = arc(
        "CLK",
        "combinational",
        "positive_unate",
        vec![
            side_state(Edge::Fall, Edge::Fall, &[("CLK", 1), ("GATE", 0), ("SCE", 0)]),
            side_state(Edge::Rise, Edge::Rise, &[("CLK", 0), ("GATE", 1), ("SCE", 0)]),
        ],
    );
    clock.pin = "GCLK".into();
    Cell {
        name: "sky130_fd_sc_hd__sdlclkp_4".into(),
        kit: "sky130_fd_sc_hd".into(),
        ports: ["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"].map(String::from).to_vec(),
        rails: kit_rails(),
        pins: vec![
            pin("CLK", Direction::Input, Role::Clock, true, None),
            pin("GATE", Direction::Input, Role::ClockGateEnable, false, None),
            pin("SCE", Direction::Input, Role::ClockGateTest, false, None),
            pin("GCLK", Direction::Output, Role::Output, false, Some("CLK&IQ")),
        ],
        stages: Vec::new(),
        loops: Vec::new(),
        group: Group {
            kind: "clock_gating_integrated_cell".into(),
            state: "IQ".into(),
            state_n: "IQ_N".into(),
            enable: Some("!CLK".into()),
            data_in: Some("GATE | SCE".into()),
            clock_gating: Some("latch_posedge_precontrol".into()),
            ..Group::default()
        },
        arcs: vec![clock],
        findings: Vec::new(),
        states: Vec::new(),
        edges: Vec::new(),
    }
}

/// Made-up results for `sdlclkp_cell`, round numbers that no simulation gave.
pub fn sdlclkp_results() -> CellResults {
    let slews = [10e-12, 100e-12, 1e-9];
    let loads = [2e-15, 20e-15, 200e-15];
    CellResults {
        cell: "sky130_fd_sc_hd__sdlclkp_4".into(),
        corner: "tt".into(),
        capacitances: vec![
            PinCapacitance { pin: "CLK".into(), rise: 4.0e-15, fall: 4.5e-15 },
            PinCapacitance { pin: "GATE".into(), rise: 2.0e-15, fall: 1.5e-15 },
            PinCapacitance { pin: "SCE".into(), rise: 2.0e-15, fall: 1.5e-15 },
        ],
        arcs: vec![ArcTables {
            related_pin: "CLK".into(),
            pin: "GCLK".into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: None,
            cell_rise: Some(made_up_table(&slews, &loads, 150e-12)),
            cell_fall: Some(made_up_table(&slews, &loads, 200e-12)),
            rise_transition: Some(made_up_table(&slews, &loads, 20e-12)),
            fall_transition: Some(made_up_table(&slews, &loads, 30e-12)),
            energy: vec![
                made_up_energy(0, &[("CLK", 1), ("GATE", 0), ("SCE", 0)], Edge::Fall, &slews, &loads, 30.0),
                made_up_energy(1, &[("CLK", 0), ("GATE", 1), ("SCE", 0)], Edge::Rise, &slews, &loads, 40.0),
            ],
        }],
        left_out: Vec::new(),
        sources: made_up_sources("GCLK"),
        leakage: made_up_leakage(2),
        hidden: Vec::new(),
    }
}

/// `dfrtp_cell` and its results with three made-up states and the D rise:
/// quiet from all three, which draw 10 fJ, 10.5 fJ and 20 fJ at every slew,
/// and 5, 9 and 7 pW of leakage. None of it is measured.
pub fn dfrtp_with_hidden() -> (Cell, CellResults) {
    use uxar::cell::{EdgeState, PinEdge, State};
    use uxar::characterise::hidden::{HiddenEdge, HiddenState};
    let mut cell = dfrtp_cell();
    let state = |clock: u8, data: u8, q: u8| State {
        inputs: [("CLK".to_string(), clock), ("D".to_string(), data), ("RESET_B".to_string(), 1)].into(),
        loop_nets: BTreeMap::new(),
        outputs: [("Q".to_string(), q)].into(),
    };
    cell.states = vec![state(0, 0, 0), state(0, 0, 1), state(1, 0, 0), state(0, 1, 0), state(0, 1, 1), state(1, 1, 0)];
    let entry = |before: usize| EdgeState { before, after: before + 3, switches: false, moves: BTreeMap::new(), walk: None };
    cell.edges = vec![PinEdge { pin: "D".into(), edge: Edge::Rise, states: vec![entry(0), entry(1), entry(2)] }];

    let mut results = dfrtp_results();
    let slews = vec![10e-12, 100e-12, 1e-9];
    let window = |fj: f64| Window { start: 1e-9, end: 2e-9, charges: vec![-fj * 1e-15 / 1.8, 0.0, 0.0] };
    results.hidden = vec![HiddenEdge {
        pin: "D".into(),
        edge: Edge::Rise,
        slews: slews.clone(),
        states: [10.0, 10.5, 20.0]
            .iter()
            .enumerate()
            .map(|(before, fj)| HiddenState { before, after: before + 3, windows: slews.iter().map(|_| Some(window(*fj))).collect() })
            .collect(),
    }];
    results.leakage = [5e-12, 9e-12, 7e-12, 5e-12, 9e-12, 7e-12]
        .iter()
        .enumerate()
        .map(|(state, power)| StateLeakage { state, levels: String::new(), currents: BTreeMap::new(), loop_volts: BTreeMap::new(), power: *power })
        .collect();
    (cell, results)
}
